* mim_array, written by kadcell.build from kadcell/catalog.py
.subckt mim_array sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cpfp cnfp cpfn cnfn cpc cnc vss
Xp0 sump cp0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn0 sumn cn0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp1 sump cp1 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn1 sumn cn1 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp2 sump cp2 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn2 sumn cn2 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp3 sump cp3 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn3 sumn cn3 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp4 sump cp4 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn4 sumn cn4 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp5 sump cp5 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn5 sumn cn5 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xp6 sump cp6 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xn6 sumn cn6 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5
Xpfp sump cpfp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2
Xnfp sumn cnfp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2
Xpfn sump cpfn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2
Xnfn sumn cnfn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2
Xpc sump cpc sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=10 mult=10
Xnc sumn cnc sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=10 mult=10
Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=55 mult=55
.ends
