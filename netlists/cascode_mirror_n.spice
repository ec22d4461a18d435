* cascode_mirror_n, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_n in out1 out2 out3 out4 vcasc vss
XMin_0 in_m0 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCin_0 in vcasc in_m0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMin_1 in_m1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCin_1 in vcasc in_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMin_2 in_m2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCin_2 in vcasc in_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMin_3 in_m3 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCin_3 in vcasc in_m3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_0 out1_m0 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_0 out1 vcasc out1_m0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_1 out1_m1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_1 out1 vcasc out1_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_2 out1_m2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_2 out1 vcasc out1_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_3 out1_m3 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_3 out1 vcasc out1_m3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_4 out1_m4 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_4 out1 vcasc out1_m4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_5 out1_m5 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_5 out1 vcasc out1_m5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_6 out1_m6 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_6 out1 vcasc out1_m6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_7 out1_m7 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_7 out1 vcasc out1_m7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_8 out1_m8 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_8 out1 vcasc out1_m8 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_9 out1_m9 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_9 out1 vcasc out1_m9 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_10 out1_m10 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_10 out1 vcasc out1_m10 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_11 out1_m11 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_11 out1 vcasc out1_m11 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_12 out1_m12 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_12 out1 vcasc out1_m12 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_13 out1_m13 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_13 out1 vcasc out1_m13 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_14 out1_m14 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_14 out1 vcasc out1_m14 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_15 out1_m15 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_15 out1 vcasc out1_m15 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_16 out1_m16 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_16 out1 vcasc out1_m16 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_17 out1_m17 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_17 out1 vcasc out1_m17 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_18 out1_m18 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_18 out1 vcasc out1_m18 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_19 out1_m19 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_19 out1 vcasc out1_m19 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_20 out1_m20 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_20 out1 vcasc out1_m20 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_21 out1_m21 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_21 out1 vcasc out1_m21 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_22 out1_m22 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_22 out1 vcasc out1_m22 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_23 out1_m23 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_23 out1 vcasc out1_m23 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_24 out1_m24 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_24 out1 vcasc out1_m24 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_25 out1_m25 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_25 out1 vcasc out1_m25 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_26 out1_m26 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_26 out1 vcasc out1_m26 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_27 out1_m27 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_27 out1 vcasc out1_m27 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_28 out1_m28 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_28 out1 vcasc out1_m28 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_29 out1_m29 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_29 out1 vcasc out1_m29 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_30 out1_m30 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_30 out1 vcasc out1_m30 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_31 out1_m31 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_31 out1 vcasc out1_m31 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_32 out1_m32 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_32 out1 vcasc out1_m32 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_33 out1_m33 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_33 out1 vcasc out1_m33 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_34 out1_m34 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_34 out1 vcasc out1_m34 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_35 out1_m35 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_35 out1 vcasc out1_m35 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_36 out1_m36 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_36 out1 vcasc out1_m36 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_37 out1_m37 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_37 out1 vcasc out1_m37 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_38 out1_m38 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_38 out1 vcasc out1_m38 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_39 out1_m39 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_39 out1 vcasc out1_m39 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_40 out1_m40 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_40 out1 vcasc out1_m40 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_41 out1_m41 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_41 out1 vcasc out1_m41 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_42 out1_m42 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_42 out1 vcasc out1_m42 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_43 out1_m43 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_43 out1 vcasc out1_m43 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_44 out1_m44 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_44 out1 vcasc out1_m44 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_45 out1_m45 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_45 out1 vcasc out1_m45 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_46 out1_m46 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_46 out1 vcasc out1_m46 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_47 out1_m47 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_47 out1 vcasc out1_m47 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_48 out1_m48 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_48 out1 vcasc out1_m48 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_49 out1_m49 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_49 out1 vcasc out1_m49 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_50 out1_m50 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_50 out1 vcasc out1_m50 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_51 out1_m51 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_51 out1 vcasc out1_m51 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_52 out1_m52 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_52 out1 vcasc out1_m52 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_53 out1_m53 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_53 out1 vcasc out1_m53 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_54 out1_m54 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_54 out1 vcasc out1_m54 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_55 out1_m55 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_55 out1 vcasc out1_m55 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_56 out1_m56 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_56 out1 vcasc out1_m56 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_57 out1_m57 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_57 out1 vcasc out1_m57 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_58 out1_m58 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_58 out1 vcasc out1_m58 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_59 out1_m59 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_59 out1 vcasc out1_m59 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_60 out1_m60 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_60 out1 vcasc out1_m60 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_61 out1_m61 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_61 out1 vcasc out1_m61 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_62 out1_m62 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_62 out1 vcasc out1_m62 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_63 out1_m63 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_63 out1 vcasc out1_m63 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_64 out1_m64 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_64 out1 vcasc out1_m64 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_65 out1_m65 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_65 out1 vcasc out1_m65 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_66 out1_m66 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_66 out1 vcasc out1_m66 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_67 out1_m67 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_67 out1 vcasc out1_m67 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_68 out1_m68 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_68 out1 vcasc out1_m68 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_69 out1_m69 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_69 out1 vcasc out1_m69 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_70 out1_m70 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_70 out1 vcasc out1_m70 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_71 out1_m71 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_71 out1 vcasc out1_m71 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_72 out1_m72 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_72 out1 vcasc out1_m72 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_73 out1_m73 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_73 out1 vcasc out1_m73 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_74 out1_m74 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_74 out1 vcasc out1_m74 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_75 out1_m75 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_75 out1 vcasc out1_m75 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_76 out1_m76 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_76 out1 vcasc out1_m76 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_77 out1_m77 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_77 out1 vcasc out1_m77 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_78 out1_m78 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_78 out1 vcasc out1_m78 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_79 out1_m79 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_79 out1 vcasc out1_m79 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_80 out1_m80 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_80 out1 vcasc out1_m80 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_81 out1_m81 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_81 out1 vcasc out1_m81 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_82 out1_m82 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_82 out1 vcasc out1_m82 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_83 out1_m83 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_83 out1 vcasc out1_m83 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_84 out1_m84 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_84 out1 vcasc out1_m84 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_85 out1_m85 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_85 out1 vcasc out1_m85 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_86 out1_m86 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_86 out1 vcasc out1_m86 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_87 out1_m87 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_87 out1 vcasc out1_m87 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_88 out1_m88 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_88 out1 vcasc out1_m88 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_89 out1_m89 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_89 out1 vcasc out1_m89 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_90 out1_m90 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_90 out1 vcasc out1_m90 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_91 out1_m91 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_91 out1 vcasc out1_m91 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_92 out1_m92 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_92 out1 vcasc out1_m92 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_93 out1_m93 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_93 out1 vcasc out1_m93 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_94 out1_m94 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_94 out1 vcasc out1_m94 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_95 out1_m95 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_95 out1 vcasc out1_m95 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_96 out1_m96 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_96 out1 vcasc out1_m96 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_97 out1_m97 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_97 out1 vcasc out1_m97 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_98 out1_m98 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_98 out1 vcasc out1_m98 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_99 out1_m99 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_99 out1 vcasc out1_m99 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_100 out1_m100 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_100 out1 vcasc out1_m100 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_101 out1_m101 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_101 out1 vcasc out1_m101 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_102 out1_m102 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_102 out1 vcasc out1_m102 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_103 out1_m103 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_103 out1 vcasc out1_m103 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_104 out1_m104 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_104 out1 vcasc out1_m104 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_105 out1_m105 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_105 out1 vcasc out1_m105 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_106 out1_m106 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_106 out1 vcasc out1_m106 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_107 out1_m107 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_107 out1 vcasc out1_m107 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_108 out1_m108 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_108 out1 vcasc out1_m108 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_109 out1_m109 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_109 out1 vcasc out1_m109 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_110 out1_m110 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_110 out1 vcasc out1_m110 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_111 out1_m111 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_111 out1 vcasc out1_m111 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_112 out1_m112 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_112 out1 vcasc out1_m112 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_113 out1_m113 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_113 out1 vcasc out1_m113 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_114 out1_m114 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_114 out1 vcasc out1_m114 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_115 out1_m115 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_115 out1 vcasc out1_m115 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_116 out1_m116 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_116 out1 vcasc out1_m116 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_117 out1_m117 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_117 out1 vcasc out1_m117 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_118 out1_m118 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_118 out1 vcasc out1_m118 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_119 out1_m119 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_119 out1 vcasc out1_m119 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_120 out1_m120 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_120 out1 vcasc out1_m120 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_121 out1_m121 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_121 out1 vcasc out1_m121 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_122 out1_m122 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_122 out1 vcasc out1_m122 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_123 out1_m123 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_123 out1 vcasc out1_m123 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_124 out1_m124 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_124 out1 vcasc out1_m124 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_125 out1_m125 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_125 out1 vcasc out1_m125 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_126 out1_m126 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_126 out1 vcasc out1_m126 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_127 out1_m127 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_127 out1 vcasc out1_m127 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_128 out1_m128 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_128 out1 vcasc out1_m128 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_129 out1_m129 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_129 out1 vcasc out1_m129 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_130 out1_m130 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_130 out1 vcasc out1_m130 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_131 out1_m131 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_131 out1 vcasc out1_m131 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_132 out1_m132 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_132 out1 vcasc out1_m132 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_133 out1_m133 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_133 out1 vcasc out1_m133 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_134 out1_m134 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_134 out1 vcasc out1_m134 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_135 out1_m135 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_135 out1 vcasc out1_m135 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_136 out1_m136 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_136 out1 vcasc out1_m136 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_137 out1_m137 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_137 out1 vcasc out1_m137 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_138 out1_m138 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_138 out1 vcasc out1_m138 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_139 out1_m139 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_139 out1 vcasc out1_m139 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_140 out1_m140 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_140 out1 vcasc out1_m140 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_141 out1_m141 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_141 out1 vcasc out1_m141 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_142 out1_m142 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_142 out1 vcasc out1_m142 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_143 out1_m143 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_143 out1 vcasc out1_m143 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_144 out1_m144 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_144 out1 vcasc out1_m144 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_145 out1_m145 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_145 out1 vcasc out1_m145 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_146 out1_m146 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_146 out1 vcasc out1_m146 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_147 out1_m147 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_147 out1 vcasc out1_m147 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_148 out1_m148 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_148 out1 vcasc out1_m148 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_149 out1_m149 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_149 out1 vcasc out1_m149 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_150 out1_m150 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_150 out1 vcasc out1_m150 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_151 out1_m151 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_151 out1 vcasc out1_m151 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_152 out1_m152 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_152 out1 vcasc out1_m152 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_153 out1_m153 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_153 out1 vcasc out1_m153 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_154 out1_m154 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_154 out1 vcasc out1_m154 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_155 out1_m155 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_155 out1 vcasc out1_m155 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_156 out1_m156 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_156 out1 vcasc out1_m156 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_157 out1_m157 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_157 out1 vcasc out1_m157 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_158 out1_m158 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_158 out1 vcasc out1_m158 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout1_159 out1_m159 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout1_159 out1 vcasc out1_m159 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_0 out2_m0 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_0 out2 vcasc out2_m0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_1 out2_m1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_1 out2 vcasc out2_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_2 out2_m2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_2 out2 vcasc out2_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_3 out2_m3 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_3 out2 vcasc out2_m3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_4 out2_m4 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_4 out2 vcasc out2_m4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_5 out2_m5 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_5 out2 vcasc out2_m5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_6 out2_m6 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_6 out2 vcasc out2_m6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_7 out2_m7 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_7 out2 vcasc out2_m7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_8 out2_m8 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_8 out2 vcasc out2_m8 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_9 out2_m9 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_9 out2 vcasc out2_m9 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_10 out2_m10 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_10 out2 vcasc out2_m10 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_11 out2_m11 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_11 out2 vcasc out2_m11 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_12 out2_m12 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_12 out2 vcasc out2_m12 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_13 out2_m13 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_13 out2 vcasc out2_m13 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_14 out2_m14 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_14 out2 vcasc out2_m14 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_15 out2_m15 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_15 out2 vcasc out2_m15 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_16 out2_m16 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_16 out2 vcasc out2_m16 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_17 out2_m17 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_17 out2 vcasc out2_m17 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_18 out2_m18 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_18 out2 vcasc out2_m18 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_19 out2_m19 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_19 out2 vcasc out2_m19 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_20 out2_m20 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_20 out2 vcasc out2_m20 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_21 out2_m21 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_21 out2 vcasc out2_m21 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_22 out2_m22 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_22 out2 vcasc out2_m22 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_23 out2_m23 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_23 out2 vcasc out2_m23 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_24 out2_m24 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_24 out2 vcasc out2_m24 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_25 out2_m25 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_25 out2 vcasc out2_m25 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_26 out2_m26 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_26 out2 vcasc out2_m26 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_27 out2_m27 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_27 out2 vcasc out2_m27 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_28 out2_m28 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_28 out2 vcasc out2_m28 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout2_29 out2_m29 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout2_29 out2 vcasc out2_m29 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_0 out3_m0 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_0 out3 vcasc out3_m0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_1 out3_m1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_1 out3 vcasc out3_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_2 out3_m2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_2 out3 vcasc out3_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_3 out3_m3 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_3 out3 vcasc out3_m3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_4 out3_m4 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_4 out3 vcasc out3_m4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_5 out3_m5 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_5 out3 vcasc out3_m5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_6 out3_m6 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_6 out3 vcasc out3_m6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_7 out3_m7 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_7 out3 vcasc out3_m7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_8 out3_m8 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_8 out3 vcasc out3_m8 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_9 out3_m9 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_9 out3 vcasc out3_m9 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_10 out3_m10 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_10 out3 vcasc out3_m10 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_11 out3_m11 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_11 out3 vcasc out3_m11 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_12 out3_m12 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_12 out3 vcasc out3_m12 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_13 out3_m13 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_13 out3 vcasc out3_m13 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_14 out3_m14 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_14 out3 vcasc out3_m14 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_15 out3_m15 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_15 out3 vcasc out3_m15 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_16 out3_m16 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_16 out3 vcasc out3_m16 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_17 out3_m17 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_17 out3 vcasc out3_m17 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_18 out3_m18 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_18 out3 vcasc out3_m18 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_19 out3_m19 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_19 out3 vcasc out3_m19 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_20 out3_m20 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_20 out3 vcasc out3_m20 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_21 out3_m21 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_21 out3 vcasc out3_m21 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_22 out3_m22 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_22 out3 vcasc out3_m22 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_23 out3_m23 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_23 out3 vcasc out3_m23 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_24 out3_m24 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_24 out3 vcasc out3_m24 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_25 out3_m25 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_25 out3 vcasc out3_m25 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_26 out3_m26 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_26 out3 vcasc out3_m26 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_27 out3_m27 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_27 out3 vcasc out3_m27 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_28 out3_m28 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_28 out3 vcasc out3_m28 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout3_29 out3_m29 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout3_29 out3 vcasc out3_m29 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout4_0 out4_m0 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout4_0 out4 vcasc out4_m0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout4_1 out4_m1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout4_1 out4 vcasc out4_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout4_2 out4_m2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout4_2 out4 vcasc out4_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
XMout4_3 out4_m3 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XCout4_3 out4 vcasc out4_m3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
.ends
