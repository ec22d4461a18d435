* cascode_mirror_n_small, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_n_small in out1 vcasc vss
XMin_0 in_m0 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCin_0 in vcasc in_m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMin_1 in_m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCin_1 in vcasc in_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMout1_0 out1_m0 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCout1_0 out1 vcasc out1_m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMout1_1 out1_m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCout1_1 out1 vcasc out1_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMout1_2 out1_m2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCout1_2 out1 vcasc out1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMout1_3 out1_m3 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCout1_3 out1 vcasc out1_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
