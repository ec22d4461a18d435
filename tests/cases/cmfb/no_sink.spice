* ota_core with its sinks tied to vbn instead of vcmfb
.subckt ota_core inp inn outp outn vcmfb vbn vdd vss
Xsink_p sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 m=18
Xsink_n sink_n vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 m=18
.ends
