* pair, extracted by Magic
.subckt pair vin out phi vdd vss
X0 out gate vin vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X1 vin gate out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X2 phib phi vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 vdd phi phib vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 gate vss 1.2e-15
Cw1 phib out 0.3e-15
.ends
