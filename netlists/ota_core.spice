* ota_core, written by kadcell.build from kadcell/catalog.py
.subckt ota_core inp inn outp outn vcmfb vbn vbp vbp_boost vbp_casc_boost vref_fold vref_sink vdd vss
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=44 mult=44
Xpair_p fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.5 m=28 mult=28
Xsource_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=1 m=46 mult=46
Xpcascode_p outp pgate_p fold_p vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=24 mult=24
Xncascode_p outp ngate_p sink_p vss sky130_fd_pr__nfet_01v8 w=5.9 l=0.5 m=62 mult=62
Xsink_p sink_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=1 m=40 mult=40
Xpb_tail_p pb_tail_p vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 m=2 mult=2
Xpb_input_out_p pb_fold_out_p fold_p pb_tail_p vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.5 m=6 mult=6
Xpb_source_out_p pb_fold_out_p vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=2 m=8 mult=8
Xpb_cascode_out_p pgate_p vbp_casc_boost pb_fold_out_p vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 m=2 mult=2
Xpb_sink_out_p pgate_p pb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 m=2 mult=2
Xpb_input_diode_p pb_fold_diode_p vref_fold pb_tail_p vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.5 m=6 mult=6
Xpb_source_diode_p pb_fold_diode_p vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=2 m=8 mult=8
Xpb_cascode_diode_p pb_diode_p vbp_casc_boost pb_fold_diode_p vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 m=2 mult=2
Xpb_sink_diode_p pb_diode_p pb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 m=2 mult=2
Xnb_tail_p nb_tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 m=6 mult=6
Xnb_input_out_p ngate_p sink_p nb_tail_p vdd sky130_fd_pr__pfet_01v8 w=5.95 l=0.35 m=26 mult=26
Xnb_load_out_p ngate_p nb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=4 mult=4
Xnb_input_diode_p nb_diode_p vref_sink nb_tail_p vdd sky130_fd_pr__pfet_01v8 w=5.95 l=0.35 m=26 mult=26
Xnb_load_diode_p nb_diode_p nb_diode_p vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=4 mult=4
Xpb_comp_p pgate_p vss sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63
Xpair_n fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.5 m=28 mult=28
Xsource_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=1 m=46 mult=46
Xpcascode_n outn pgate_n fold_n vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=24 mult=24
Xncascode_n outn ngate_n sink_n vss sky130_fd_pr__nfet_01v8 w=5.9 l=0.5 m=62 mult=62
Xsink_n sink_n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=1 m=40 mult=40
Xpb_tail_n pb_tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 m=2 mult=2
Xpb_input_out_n pb_fold_out_n fold_n pb_tail_n vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.5 m=6 mult=6
Xpb_source_out_n pb_fold_out_n vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=2 m=8 mult=8
Xpb_cascode_out_n pgate_n vbp_casc_boost pb_fold_out_n vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 m=2 mult=2
Xpb_sink_out_n pgate_n pb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 m=2 mult=2
Xpb_input_diode_n pb_fold_diode_n vref_fold pb_tail_n vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.5 m=6 mult=6
Xpb_source_diode_n pb_fold_diode_n vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=2 m=8 mult=8
Xpb_cascode_diode_n pb_diode_n vbp_casc_boost pb_fold_diode_n vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 m=2 mult=2
Xpb_sink_diode_n pb_diode_n pb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 m=2 mult=2
Xnb_tail_n nb_tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 m=6 mult=6
Xnb_input_out_n ngate_n sink_n nb_tail_n vdd sky130_fd_pr__pfet_01v8 w=5.95 l=0.35 m=26 mult=26
Xnb_load_out_n ngate_n nb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=4 mult=4
Xnb_input_diode_n nb_diode_n vref_sink nb_tail_n vdd sky130_fd_pr__pfet_01v8 w=5.95 l=0.35 m=26 mult=26
Xnb_load_diode_n nb_diode_n nb_diode_n vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=4 mult=4
Xpb_comp_n pgate_n vss sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63
.ends
