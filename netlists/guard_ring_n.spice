* guard_ring_n, written by kadcell.build from kadcell/catalog.py
.subckt guard_ring_n d g s vdd
X1 d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
