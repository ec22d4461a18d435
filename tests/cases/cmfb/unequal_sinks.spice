* ota_core with sinks of two lengths on vcmfb
.subckt ota_core inp inn outp outn vcmfb vbn vdd vss
Xsink_p sink_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 m=18
Xsink_n sink_n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=2 m=18
.ends
