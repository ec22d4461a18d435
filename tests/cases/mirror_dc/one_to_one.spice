* a 1:1 cascoded mirror in the form that signoff extract writes, for the mirror_dc tests
.subckt one_to_one in out1 vcasc vss
X0 in vcasc n1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.5
X1 n1 in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=1
X2 n2 vcasc in vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.5
X3 vss in n2 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=1
X4 out1 vcasc n3 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.5
X5 n3 in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=1
X6 n4 vcasc out1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.5
X7 vss in n4 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=1
Cw0 in vss 1.2e-15
Cw1 out1 vss 0.8e-15
Rsubstrate untied_substrate 0 1m
.ends one_to_one
