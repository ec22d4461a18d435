* mim_array_large, written by kadcell.build from kadcell/catalog.py
.subckt mim_array_large sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cp7 cn7 cpfp cnfp cpfn cnfn cpc cnc vss
Xp0 sump cp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn0 sumn cn0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp1 sump cp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn1 sumn cn1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp2 sump cp2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn2 sumn cn2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp3 sump cp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn3 sumn cn3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp4 sump cp4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn4 sumn cn4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp5 sump cp5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn5 sumn cn5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp6 sump cp6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn6 sumn cn6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xp7 sump cp7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xn7 sumn cn7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
Xpfp sump cpfp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
Xnfp sumn cnfp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
Xpfn sump cpfn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
Xnfn sumn cnfn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
Xpc sump cpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12 mult=12
Xnc sumn cnc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12 mult=12
Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=65 mult=65
.ends
