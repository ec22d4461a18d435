* ota_core, written by kadcell.build from kadcell/catalog.py
.subckt ota_core inp inn outp outn vcmfb vbn vbp vbp_boost vbp_casc_boost vref_fold vref_sink vdd vss
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5.9 l=1 m=48 mult=48
Xpair_p fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.5 m=20 mult=20
Xsource_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=60 mult=60
Xpcascode_p outp pgate_p fold_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=16 mult=16
Xncascode_p outp ngate_p sink_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=40 mult=40
Xsink_p sink_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=54 mult=54
Xpb_tail_p pb_tail_p vbn vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=1 m=5 mult=5
Xpb_input_out_p pb_fold_out_p fold_p pb_tail_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=13 mult=13
Xpb_source_out_p pb_fold_out_p vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=2 m=19 mult=19
Xpb_cascode_out_p pgate_p vbp_casc_boost pb_fold_out_p vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 m=4 mult=4
Xpb_sink_out_p pgate_p pb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 m=4 mult=4
Xpb_input_diode_p pb_fold_diode_p vref_fold pb_tail_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=13 mult=13
Xpb_source_diode_p pb_fold_diode_p vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=2 m=19 mult=19
Xpb_cascode_diode_p pb_diode_p vbp_casc_boost pb_fold_diode_p vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 m=4 mult=4
Xpb_sink_diode_p pb_diode_p pb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 m=4 mult=4
Xnb_tail_p nb_tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.85 l=1 m=5 mult=5
Xnb_input_out_p ngate_p sink_p nb_tail_p vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.35 m=17 mult=17
Xnb_load_out_p ngate_p nb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 mult=3
Xnb_input_diode_p nb_diode_p vref_sink nb_tail_p vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.35 m=17 mult=17
Xnb_load_diode_p nb_diode_p nb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 mult=3
Xpb_comp_p pgate_p vss sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
Xnb_comp_p ngate_p vss sky130_fd_pr__cap_mim_m3_1 w=5.29 l=5.29
Xpair_n fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.5 m=20 mult=20
Xsource_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=60 mult=60
Xpcascode_n outn pgate_n fold_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=16 mult=16
Xncascode_n outn ngate_n sink_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=40 mult=40
Xsink_n sink_n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=54 mult=54
Xpb_tail_n pb_tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=1 m=5 mult=5
Xpb_input_out_n pb_fold_out_n fold_n pb_tail_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=13 mult=13
Xpb_source_out_n pb_fold_out_n vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=2 m=19 mult=19
Xpb_cascode_out_n pgate_n vbp_casc_boost pb_fold_out_n vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 m=4 mult=4
Xpb_sink_out_n pgate_n pb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 m=4 mult=4
Xpb_input_diode_n pb_fold_diode_n vref_fold pb_tail_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=13 mult=13
Xpb_source_diode_n pb_fold_diode_n vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=2 m=19 mult=19
Xpb_cascode_diode_n pb_diode_n vbp_casc_boost pb_fold_diode_n vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 m=4 mult=4
Xpb_sink_diode_n pb_diode_n pb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 m=4 mult=4
Xnb_tail_n nb_tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.85 l=1 m=5 mult=5
Xnb_input_out_n ngate_n sink_n nb_tail_n vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.35 m=17 mult=17
Xnb_load_out_n ngate_n nb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 mult=3
Xnb_input_diode_n nb_diode_n vref_sink nb_tail_n vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.35 m=17 mult=17
Xnb_load_diode_n nb_diode_n nb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 mult=3
Xpb_comp_n pgate_n vss sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
Xnb_comp_n ngate_n vss sky130_fd_pr__cap_mim_m3_1 w=5.29 l=5.29
.ends
