* bootstrap_switch_large, written by kadcell.build from kadcell/catalog.py
.subckt bootstrap_switch_large vin out phi vdd vss
Xinv1n phib phi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xinv1p phib phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_phib vss phib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
Xcapp_phib vdd phib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2.5
Xadownnb adownmid phi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xadownna adown phif adownmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xadownpa adown phi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=2 mult=2
Xadownpb adown phif vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_adown vss adown vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xcapp_adown vdd adown vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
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
Xholdnb holdmid phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xholdna hold phie holdmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xholdpa hold phib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xholdpb hold phie vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
Xcapn_hold vss hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xcapp_hold vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Xinv5n gdown hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
Xinv5p gdown hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4
Xcapn_gdown vss gdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xcapp_gdown vdd gdown vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Xdischarge mid gdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xprotect gate vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
Xrelease pgate hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4
Xground bottom adown vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=12 mult=12
Xstart pgate phid bottom vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
Xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
Xinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
Xswitch vin gate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 mult=16
Xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4
Xconnect gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 mult=8
Xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
