* cascode_mirror_n_large, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_n_large in out1 out2 out3 vcasc vss
XMin_0 in_m0 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_0 in vcasc in_m0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_1 in_m1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_1 in vcasc in_m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_2 in_m2 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_2 in vcasc in_m2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_3 in_m3 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_3 in vcasc in_m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_4 in_m4 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_4 in vcasc in_m4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_5 in_m5 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_5 in vcasc in_m5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_6 in_m6 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_6 in vcasc in_m6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMin_7 in_m7 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCin_7 in vcasc in_m7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_0 out1_m0 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_0 out1 vcasc out1_m0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_1 out1_m1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_1 out1 vcasc out1_m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_2 out1_m2 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_2 out1 vcasc out1_m2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_3 out1_m3 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_3 out1 vcasc out1_m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_4 out1_m4 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_4 out1 vcasc out1_m4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_5 out1_m5 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_5 out1 vcasc out1_m5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_6 out1_m6 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_6 out1 vcasc out1_m6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_7 out1_m7 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_7 out1 vcasc out1_m7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_8 out1_m8 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_8 out1 vcasc out1_m8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_9 out1_m9 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_9 out1 vcasc out1_m9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_10 out1_m10 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_10 out1 vcasc out1_m10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_11 out1_m11 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_11 out1 vcasc out1_m11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_12 out1_m12 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_12 out1 vcasc out1_m12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_13 out1_m13 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_13 out1 vcasc out1_m13 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_14 out1_m14 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_14 out1 vcasc out1_m14 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout1_15 out1_m15 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout1_15 out1 vcasc out1_m15 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_0 out2_m0 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_0 out2 vcasc out2_m0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_1 out2_m1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_1 out2 vcasc out2_m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_2 out2_m2 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_2 out2 vcasc out2_m2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_3 out2_m3 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_3 out2 vcasc out2_m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_4 out2_m4 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_4 out2 vcasc out2_m4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_5 out2_m5 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_5 out2 vcasc out2_m5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_6 out2_m6 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_6 out2 vcasc out2_m6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_7 out2_m7 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_7 out2 vcasc out2_m7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_8 out2_m8 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_8 out2 vcasc out2_m8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_9 out2_m9 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_9 out2 vcasc out2_m9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_10 out2_m10 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_10 out2 vcasc out2_m10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_11 out2_m11 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_11 out2 vcasc out2_m11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_12 out2_m12 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_12 out2 vcasc out2_m12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_13 out2_m13 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_13 out2 vcasc out2_m13 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_14 out2_m14 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_14 out2 vcasc out2_m14 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout2_15 out2_m15 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout2_15 out2 vcasc out2_m15 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_0 out3_m0 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_0 out3 vcasc out3_m0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_1 out3_m1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_1 out3 vcasc out3_m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_2 out3_m2 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_2 out3 vcasc out3_m2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_3 out3_m3 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_3 out3 vcasc out3_m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_4 out3_m4 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_4 out3 vcasc out3_m4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_5 out3_m5 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_5 out3 vcasc out3_m5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_6 out3_m6 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_6 out3 vcasc out3_m6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_7 out3_m7 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_7 out3 vcasc out3_m7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_8 out3_m8 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_8 out3 vcasc out3_m8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_9 out3_m9 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_9 out3 vcasc out3_m9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_10 out3_m10 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_10 out3 vcasc out3_m10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_11 out3_m11 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_11 out3 vcasc out3_m11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_12 out3_m12 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_12 out3 vcasc out3_m12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_13 out3_m13 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_13 out3 vcasc out3_m13 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_14 out3_m14 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_14 out3 vcasc out3_m14 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_15 out3_m15 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_15 out3 vcasc out3_m15 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_16 out3_m16 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_16 out3 vcasc out3_m16 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_17 out3_m17 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_17 out3 vcasc out3_m17 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_18 out3_m18 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_18 out3 vcasc out3_m18 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_19 out3_m19 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_19 out3 vcasc out3_m19 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_20 out3_m20 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_20 out3 vcasc out3_m20 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_21 out3_m21 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_21 out3 vcasc out3_m21 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_22 out3_m22 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_22 out3 vcasc out3_m22 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
XMout3_23 out3_m23 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XCout3_23 out3 vcasc out3_m23 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
.ends
