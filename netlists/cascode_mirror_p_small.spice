* cascode_mirror_p_small, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_p_small in out1 vcasc vdd
XMin_0 in_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCin_0 in vcasc in_m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMin_1 in_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCin_1 in vcasc in_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_0 out1_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_0 out1 vcasc out1_m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_1 out1_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_1 out1 vcasc out1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_2 out1_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_2 out1 vcasc out1_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_3 out1_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_3 out1 vcasc out1_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_4 out1_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_4 out1 vcasc out1_m4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMout1_5 out1_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCout1_5 out1 vcasc out1_m5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
