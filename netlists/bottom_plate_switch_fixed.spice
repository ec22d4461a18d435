* bottom_plate_switch_fixed, written by kadcell.build from kadcell/catalog.py
.subckt bottom_plate_switch_fixed vin bpp bpn vrefp vrefn phi1 phi2 vdd vss
Xinv6n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv6p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phi2b vss phi2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
Xcapp_phi2b vdd phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2.5
Xinv7n ngate phi2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv7p ngate phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_ngate vss ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcapp_ngate vdd ngate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xinv1n phib phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv1p phib phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phib vss phib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
Xcapp_phib vdd phib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2.5
Xadownnb adownmid phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xadownna adown phif adownmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xadownpa adown phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xadownpb adown phif vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcapn_adown vss adown vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcapp_adown vdd adown vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xinv2n phid phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv2p phid phib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phid vss phid vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2.2
Xcapp_phid vdd phid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2.2
Xinv3n phie phid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv3p phie phid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phie vss phie vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2.2
Xcapp_phie vdd phie vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2.2
Xinv4n phif phie vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv4p phif phie vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phif vss phif vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2.2
Xcapp_phif vdd phif vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2.2
Xholdnb holdmid phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xholdna hold phie holdmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xholdpa hold phib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xholdpb hold phie vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcapn_hold vss hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcapp_hold vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xinv5n gdown hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xinv5p gdown hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xcapn_gdown vss gdown vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcapp_gdown vdd gdown vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xrefn bpn ngate vrefn vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 m=2 mult=2
Xrefp bpp phi2b vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=6 mult=6
Xdischarge mid gdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xprotect gate vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xrelease pgate hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xground bottom adown vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 mult=3
Xstart pgate phid bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
Xswitch0 vin gate bpp vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15
Xswitch1 vin gate bpn vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15
Xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xconnect gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
