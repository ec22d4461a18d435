* cmfb, written by kadcell.build from kadcell/catalog.py
.subckt cmfb outp outn vocm vcm_bias vcmfb phi1 phi2 vdd vss
Xphi1_inv_n phi1_bar phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xphi1_inv_p phi1_bar phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xcc_p0 vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_p1 vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_p2 vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_p3 vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xccm_p ccm_ctl_p ccm_out_p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xshare_out_p outp ccm_out_p phi1 vdd vss bootstrap_switch_small
Xshare_ctl_p_n ccm_ctl_p phi1 vcmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xshare_ctl_p_p ccm_ctl_p phi1_bar vcmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xcharge_out_p vocm ccm_out_p phi2 vdd vss bootstrap_switch_small
Xcharge_ctl_p vcm_bias ccm_ctl_p phi2 vdd vss bootstrap_switch_small
Xcc_n0 vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_n1 vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_n2 vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xcc_n3 vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xccm_n ccm_ctl_n ccm_out_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
Xshare_out_n outn ccm_out_n phi1 vdd vss bootstrap_switch_small
Xshare_ctl_n_n ccm_ctl_n phi1 vcmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xshare_ctl_n_p ccm_ctl_n phi1_bar vcmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xcharge_out_n vocm ccm_out_n phi2 vdd vss bootstrap_switch_small
Xcharge_ctl_n vcm_bias ccm_ctl_n phi2 vdd vss bootstrap_switch_small
.ends
