* pair, a cut-down switch cell for the bench tests
.subckt pair vin out phi vdd vss
Xswitch vin gate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2
Xinv1n phib phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xinv1p phib phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
