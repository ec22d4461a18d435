* input_pair, written by kadcell.build from kadcell/catalog.py
.subckt input_pair da db ga gb s vss
XA da ga s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16
XB db gb s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16
XDS vss vss s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=2 mult=2
.ends
