* cascode_mirror_p_large, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_p_large in out1 out2 out3 vcasc vdd
XMin_0 in_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_0 in vcasc in_m0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMin_1 in_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_1 in vcasc in_m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMin_2 in_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_2 in vcasc in_m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMin_3 in_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_3 in vcasc in_m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMin_4 in_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_4 in vcasc in_m4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMin_5 in_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCin_5 in vcasc in_m5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_0 out1_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_0 out1 vcasc out1_m0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_1 out1_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_1 out1 vcasc out1_m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_2 out1_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_2 out1 vcasc out1_m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_3 out1_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_3 out1 vcasc out1_m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_4 out1_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_4 out1 vcasc out1_m4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_5 out1_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_5 out1 vcasc out1_m5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_6 out1_m6 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_6 out1 vcasc out1_m6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_7 out1_m7 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_7 out1 vcasc out1_m7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_8 out1_m8 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_8 out1 vcasc out1_m8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_9 out1_m9 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_9 out1 vcasc out1_m9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_10 out1_m10 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_10 out1 vcasc out1_m10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout1_11 out1_m11 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout1_11 out1 vcasc out1_m11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_0 out2_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_0 out2 vcasc out2_m0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_1 out2_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_1 out2 vcasc out2_m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_2 out2_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_2 out2 vcasc out2_m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_3 out2_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_3 out2 vcasc out2_m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_4 out2_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_4 out2 vcasc out2_m4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_5 out2_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_5 out2 vcasc out2_m5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_6 out2_m6 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_6 out2 vcasc out2_m6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_7 out2_m7 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_7 out2 vcasc out2_m7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_8 out2_m8 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_8 out2 vcasc out2_m8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_9 out2_m9 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_9 out2 vcasc out2_m9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_10 out2_m10 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_10 out2 vcasc out2_m10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_11 out2_m11 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_11 out2 vcasc out2_m11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_12 out2_m12 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_12 out2 vcasc out2_m12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_13 out2_m13 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_13 out2 vcasc out2_m13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_14 out2_m14 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_14 out2 vcasc out2_m14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_15 out2_m15 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_15 out2 vcasc out2_m15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_16 out2_m16 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_16 out2 vcasc out2_m16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_17 out2_m17 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_17 out2 vcasc out2_m17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_18 out2_m18 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_18 out2 vcasc out2_m18 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_19 out2_m19 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_19 out2 vcasc out2_m19 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_20 out2_m20 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_20 out2 vcasc out2_m20 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_21 out2_m21 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_21 out2 vcasc out2_m21 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_22 out2_m22 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_22 out2 vcasc out2_m22 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout2_23 out2_m23 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout2_23 out2 vcasc out2_m23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_0 out3_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_0 out3 vcasc out3_m0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_1 out3_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_1 out3 vcasc out3_m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_2 out3_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_2 out3 vcasc out3_m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_3 out3_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_3 out3 vcasc out3_m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_4 out3_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_4 out3 vcasc out3_m4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_5 out3_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_5 out3 vcasc out3_m5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_6 out3_m6 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_6 out3 vcasc out3_m6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_7 out3_m7 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_7 out3 vcasc out3_m7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_8 out3_m8 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_8 out3 vcasc out3_m8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_9 out3_m9 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_9 out3 vcasc out3_m9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_10 out3_m10 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_10 out3 vcasc out3_m10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_11 out3_m11 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_11 out3 vcasc out3_m11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_12 out3_m12 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_12 out3 vcasc out3_m12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_13 out3_m13 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_13 out3 vcasc out3_m13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_14 out3_m14 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_14 out3 vcasc out3_m14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_15 out3_m15 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_15 out3 vcasc out3_m15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_16 out3_m16 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_16 out3 vcasc out3_m16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMout3_17 out3_m17 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
XCout3_17 out3 vcasc out3_m17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends
