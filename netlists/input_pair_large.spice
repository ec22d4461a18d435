* input_pair_large, written by kadcell.build from kadcell/catalog.py
.subckt input_pair_large da db ga gb s vss
XA da ga s vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=32 mult=32
XB db gb s vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=32 mult=32
XDS vss vss s vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 mult=2
XDT vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 mult=2
.ends
