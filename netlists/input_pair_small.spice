* input_pair_small, written by kadcell.build from kadcell/catalog.py
.subckt input_pair_small da db ga gb s vss
XA da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XB db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XDS vss vss s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
.ends
