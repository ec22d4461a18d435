* cascode_mirror_p, written by kadcell.build from kadcell/catalog.py
.subckt cascode_mirror_p in out1 out2 vcasc vdd
XMin_0 in_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCin_0 in vcasc in_m0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMin_1 in_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCin_1 in vcasc in_m1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMin_2 in_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCin_2 in vcasc in_m2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMin_3 in_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCin_3 in vcasc in_m3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_0 out1_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_0 out1 vcasc out1_m0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_1 out1_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_1 out1 vcasc out1_m1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_2 out1_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_2 out1 vcasc out1_m2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_3 out1_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_3 out1 vcasc out1_m3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_4 out1_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_4 out1 vcasc out1_m4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_5 out1_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_5 out1 vcasc out1_m5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_6 out1_m6 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_6 out1 vcasc out1_m6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_7 out1_m7 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_7 out1 vcasc out1_m7 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_8 out1_m8 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_8 out1 vcasc out1_m8 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_9 out1_m9 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_9 out1 vcasc out1_m9 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_10 out1_m10 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_10 out1 vcasc out1_m10 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_11 out1_m11 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_11 out1 vcasc out1_m11 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_12 out1_m12 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_12 out1 vcasc out1_m12 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_13 out1_m13 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_13 out1 vcasc out1_m13 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_14 out1_m14 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_14 out1 vcasc out1_m14 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_15 out1_m15 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_15 out1 vcasc out1_m15 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_16 out1_m16 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_16 out1 vcasc out1_m16 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_17 out1_m17 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_17 out1 vcasc out1_m17 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_18 out1_m18 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_18 out1 vcasc out1_m18 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_19 out1_m19 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_19 out1 vcasc out1_m19 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_20 out1_m20 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_20 out1 vcasc out1_m20 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_21 out1_m21 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_21 out1 vcasc out1_m21 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_22 out1_m22 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_22 out1 vcasc out1_m22 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_23 out1_m23 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_23 out1 vcasc out1_m23 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_24 out1_m24 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_24 out1 vcasc out1_m24 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_25 out1_m25 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_25 out1 vcasc out1_m25 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_26 out1_m26 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_26 out1 vcasc out1_m26 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_27 out1_m27 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_27 out1 vcasc out1_m27 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_28 out1_m28 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_28 out1 vcasc out1_m28 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_29 out1_m29 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_29 out1 vcasc out1_m29 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_30 out1_m30 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_30 out1 vcasc out1_m30 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_31 out1_m31 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_31 out1 vcasc out1_m31 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_32 out1_m32 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_32 out1 vcasc out1_m32 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_33 out1_m33 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_33 out1 vcasc out1_m33 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_34 out1_m34 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_34 out1 vcasc out1_m34 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_35 out1_m35 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_35 out1 vcasc out1_m35 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_36 out1_m36 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_36 out1 vcasc out1_m36 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_37 out1_m37 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_37 out1 vcasc out1_m37 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_38 out1_m38 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_38 out1 vcasc out1_m38 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_39 out1_m39 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_39 out1 vcasc out1_m39 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_40 out1_m40 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_40 out1 vcasc out1_m40 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_41 out1_m41 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_41 out1 vcasc out1_m41 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_42 out1_m42 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_42 out1 vcasc out1_m42 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_43 out1_m43 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_43 out1 vcasc out1_m43 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_44 out1_m44 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_44 out1 vcasc out1_m44 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_45 out1_m45 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_45 out1 vcasc out1_m45 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_46 out1_m46 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_46 out1 vcasc out1_m46 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_47 out1_m47 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_47 out1 vcasc out1_m47 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_48 out1_m48 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_48 out1 vcasc out1_m48 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_49 out1_m49 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_49 out1 vcasc out1_m49 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_50 out1_m50 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_50 out1 vcasc out1_m50 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_51 out1_m51 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_51 out1 vcasc out1_m51 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_52 out1_m52 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_52 out1 vcasc out1_m52 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_53 out1_m53 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_53 out1 vcasc out1_m53 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_54 out1_m54 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_54 out1 vcasc out1_m54 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_55 out1_m55 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_55 out1 vcasc out1_m55 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_56 out1_m56 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_56 out1 vcasc out1_m56 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_57 out1_m57 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_57 out1 vcasc out1_m57 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_58 out1_m58 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_58 out1 vcasc out1_m58 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_59 out1_m59 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_59 out1 vcasc out1_m59 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_60 out1_m60 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_60 out1 vcasc out1_m60 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_61 out1_m61 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_61 out1 vcasc out1_m61 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_62 out1_m62 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_62 out1 vcasc out1_m62 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_63 out1_m63 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_63 out1 vcasc out1_m63 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_64 out1_m64 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_64 out1 vcasc out1_m64 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_65 out1_m65 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_65 out1 vcasc out1_m65 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_66 out1_m66 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_66 out1 vcasc out1_m66 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_67 out1_m67 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_67 out1 vcasc out1_m67 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_68 out1_m68 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_68 out1 vcasc out1_m68 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_69 out1_m69 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_69 out1 vcasc out1_m69 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_70 out1_m70 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_70 out1 vcasc out1_m70 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_71 out1_m71 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_71 out1 vcasc out1_m71 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_72 out1_m72 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_72 out1 vcasc out1_m72 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_73 out1_m73 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_73 out1 vcasc out1_m73 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_74 out1_m74 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_74 out1 vcasc out1_m74 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_75 out1_m75 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_75 out1 vcasc out1_m75 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_76 out1_m76 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_76 out1 vcasc out1_m76 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_77 out1_m77 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_77 out1 vcasc out1_m77 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_78 out1_m78 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_78 out1 vcasc out1_m78 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_79 out1_m79 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_79 out1 vcasc out1_m79 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_80 out1_m80 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_80 out1 vcasc out1_m80 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_81 out1_m81 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_81 out1 vcasc out1_m81 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_82 out1_m82 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_82 out1 vcasc out1_m82 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_83 out1_m83 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_83 out1 vcasc out1_m83 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_84 out1_m84 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_84 out1 vcasc out1_m84 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_85 out1_m85 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_85 out1 vcasc out1_m85 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_86 out1_m86 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_86 out1 vcasc out1_m86 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_87 out1_m87 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_87 out1 vcasc out1_m87 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_88 out1_m88 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_88 out1 vcasc out1_m88 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_89 out1_m89 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_89 out1 vcasc out1_m89 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_90 out1_m90 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_90 out1 vcasc out1_m90 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_91 out1_m91 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_91 out1 vcasc out1_m91 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_92 out1_m92 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_92 out1 vcasc out1_m92 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_93 out1_m93 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_93 out1 vcasc out1_m93 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_94 out1_m94 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_94 out1 vcasc out1_m94 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_95 out1_m95 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_95 out1 vcasc out1_m95 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_96 out1_m96 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_96 out1 vcasc out1_m96 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_97 out1_m97 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_97 out1 vcasc out1_m97 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_98 out1_m98 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_98 out1 vcasc out1_m98 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_99 out1_m99 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_99 out1 vcasc out1_m99 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_100 out1_m100 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_100 out1 vcasc out1_m100 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_101 out1_m101 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_101 out1 vcasc out1_m101 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_102 out1_m102 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_102 out1 vcasc out1_m102 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_103 out1_m103 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_103 out1 vcasc out1_m103 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_104 out1_m104 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_104 out1 vcasc out1_m104 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_105 out1_m105 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_105 out1 vcasc out1_m105 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_106 out1_m106 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_106 out1 vcasc out1_m106 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_107 out1_m107 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_107 out1 vcasc out1_m107 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_108 out1_m108 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_108 out1 vcasc out1_m108 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout1_109 out1_m109 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout1_109 out1 vcasc out1_m109 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_0 out2_m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_0 out2 vcasc out2_m0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_1 out2_m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_1 out2 vcasc out2_m1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_2 out2_m2 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_2 out2 vcasc out2_m2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_3 out2_m3 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_3 out2 vcasc out2_m3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_4 out2_m4 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_4 out2 vcasc out2_m4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_5 out2_m5 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_5 out2 vcasc out2_m5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_6 out2_m6 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_6 out2 vcasc out2_m6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_7 out2_m7 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_7 out2 vcasc out2_m7 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_8 out2_m8 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_8 out2 vcasc out2_m8 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_9 out2_m9 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_9 out2 vcasc out2_m9 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_10 out2_m10 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_10 out2 vcasc out2_m10 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_11 out2_m11 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_11 out2 vcasc out2_m11 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_12 out2_m12 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_12 out2 vcasc out2_m12 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_13 out2_m13 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_13 out2 vcasc out2_m13 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_14 out2_m14 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_14 out2 vcasc out2_m14 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_15 out2_m15 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_15 out2 vcasc out2_m15 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_16 out2_m16 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_16 out2 vcasc out2_m16 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_17 out2_m17 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_17 out2 vcasc out2_m17 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_18 out2_m18 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_18 out2 vcasc out2_m18 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_19 out2_m19 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_19 out2 vcasc out2_m19 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_20 out2_m20 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_20 out2 vcasc out2_m20 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_21 out2_m21 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_21 out2 vcasc out2_m21 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_22 out2_m22 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_22 out2 vcasc out2_m22 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_23 out2_m23 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_23 out2 vcasc out2_m23 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_24 out2_m24 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_24 out2 vcasc out2_m24 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_25 out2_m25 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_25 out2 vcasc out2_m25 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_26 out2_m26 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_26 out2 vcasc out2_m26 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_27 out2_m27 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_27 out2 vcasc out2_m27 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_28 out2_m28 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_28 out2 vcasc out2_m28 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_29 out2_m29 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_29 out2 vcasc out2_m29 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_30 out2_m30 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_30 out2 vcasc out2_m30 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_31 out2_m31 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_31 out2 vcasc out2_m31 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_32 out2_m32 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_32 out2 vcasc out2_m32 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_33 out2_m33 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_33 out2 vcasc out2_m33 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_34 out2_m34 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_34 out2 vcasc out2_m34 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_35 out2_m35 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_35 out2 vcasc out2_m35 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_36 out2_m36 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_36 out2 vcasc out2_m36 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_37 out2_m37 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_37 out2 vcasc out2_m37 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_38 out2_m38 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_38 out2 vcasc out2_m38 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_39 out2_m39 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_39 out2 vcasc out2_m39 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_40 out2_m40 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_40 out2 vcasc out2_m40 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_41 out2_m41 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_41 out2 vcasc out2_m41 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_42 out2_m42 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_42 out2 vcasc out2_m42 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_43 out2_m43 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_43 out2 vcasc out2_m43 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_44 out2_m44 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_44 out2 vcasc out2_m44 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_45 out2_m45 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_45 out2 vcasc out2_m45 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_46 out2_m46 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_46 out2 vcasc out2_m46 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_47 out2_m47 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_47 out2 vcasc out2_m47 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_48 out2_m48 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_48 out2 vcasc out2_m48 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_49 out2_m49 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_49 out2 vcasc out2_m49 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_50 out2_m50 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_50 out2 vcasc out2_m50 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_51 out2_m51 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_51 out2 vcasc out2_m51 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_52 out2_m52 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_52 out2 vcasc out2_m52 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_53 out2_m53 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_53 out2 vcasc out2_m53 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_54 out2_m54 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_54 out2 vcasc out2_m54 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_55 out2_m55 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_55 out2 vcasc out2_m55 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_56 out2_m56 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_56 out2 vcasc out2_m56 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_57 out2_m57 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_57 out2 vcasc out2_m57 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_58 out2_m58 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_58 out2 vcasc out2_m58 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_59 out2_m59 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_59 out2 vcasc out2_m59 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_60 out2_m60 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_60 out2 vcasc out2_m60 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_61 out2_m61 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_61 out2 vcasc out2_m61 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_62 out2_m62 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_62 out2 vcasc out2_m62 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_63 out2_m63 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_63 out2 vcasc out2_m63 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_64 out2_m64 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_64 out2 vcasc out2_m64 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_65 out2_m65 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_65 out2 vcasc out2_m65 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_66 out2_m66 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_66 out2 vcasc out2_m66 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_67 out2_m67 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_67 out2 vcasc out2_m67 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_68 out2_m68 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_68 out2 vcasc out2_m68 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_69 out2_m69 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_69 out2 vcasc out2_m69 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_70 out2_m70 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_70 out2 vcasc out2_m70 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_71 out2_m71 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_71 out2 vcasc out2_m71 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_72 out2_m72 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_72 out2 vcasc out2_m72 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_73 out2_m73 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_73 out2 vcasc out2_m73 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_74 out2_m74 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_74 out2 vcasc out2_m74 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_75 out2_m75 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_75 out2 vcasc out2_m75 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_76 out2_m76 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_76 out2 vcasc out2_m76 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_77 out2_m77 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_77 out2 vcasc out2_m77 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_78 out2_m78 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_78 out2 vcasc out2_m78 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_79 out2_m79 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_79 out2 vcasc out2_m79 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_80 out2_m80 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_80 out2 vcasc out2_m80 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_81 out2_m81 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_81 out2 vcasc out2_m81 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_82 out2_m82 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_82 out2 vcasc out2_m82 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_83 out2_m83 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_83 out2 vcasc out2_m83 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_84 out2_m84 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_84 out2 vcasc out2_m84 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_85 out2_m85 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_85 out2 vcasc out2_m85 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_86 out2_m86 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_86 out2 vcasc out2_m86 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_87 out2_m87 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_87 out2 vcasc out2_m87 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_88 out2_m88 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_88 out2 vcasc out2_m88 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_89 out2_m89 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_89 out2 vcasc out2_m89 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_90 out2_m90 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_90 out2 vcasc out2_m90 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_91 out2_m91 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_91 out2 vcasc out2_m91 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_92 out2_m92 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_92 out2 vcasc out2_m92 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_93 out2_m93 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_93 out2 vcasc out2_m93 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_94 out2_m94 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_94 out2 vcasc out2_m94 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_95 out2_m95 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_95 out2 vcasc out2_m95 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_96 out2_m96 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_96 out2 vcasc out2_m96 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_97 out2_m97 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_97 out2 vcasc out2_m97 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_98 out2_m98 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_98 out2 vcasc out2_m98 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_99 out2_m99 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_99 out2 vcasc out2_m99 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_100 out2_m100 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_100 out2 vcasc out2_m100 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_101 out2_m101 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_101 out2 vcasc out2_m101 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_102 out2_m102 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_102 out2 vcasc out2_m102 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_103 out2_m103 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_103 out2 vcasc out2_m103 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_104 out2_m104 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_104 out2 vcasc out2_m104 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_105 out2_m105 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_105 out2 vcasc out2_m105 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_106 out2_m106 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_106 out2 vcasc out2_m106 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_107 out2_m107 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_107 out2 vcasc out2_m107 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_108 out2_m108 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_108 out2 vcasc out2_m108 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMout2_109 out2_m109 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XCout2_109 out2 vcasc out2_m109 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
.ends
