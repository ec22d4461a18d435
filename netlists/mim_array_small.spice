* mim_array_small, written by kadcell.build from kadcell/catalog.py
.subckt mim_array_small sump sumn cpa cna cpb cnb vss
Xpa sump cpa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xna sumn cna sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xpb sump cpb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xnb sumn cnb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=20 mult=20
.ends
