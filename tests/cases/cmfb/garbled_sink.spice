* ota_core with a sink width that is not a number
.subckt ota_core inp inn outp outn vcmfb vbn vdd vss
Xsink_p sink_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.4u0 l=1 m=18
Xsink_n sink_n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 m=18
.ends
