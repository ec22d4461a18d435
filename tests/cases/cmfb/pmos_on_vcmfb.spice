* ota_core with a PMOS gate on vcmfb
.subckt ota_core inp inn outp outn vcmfb vbn vdd vss
Xsink_p sink_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 m=18
Xload load vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
