* guard_ring_p, written by kadcell.build from kadcell/catalog.py
.subckt guard_ring_p d g s vss
X1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
