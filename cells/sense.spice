.subckt sense rbl sn vddp vss
XM1 sn rbl vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the pull-down, trip near half vddp when cold and above it when hot
XM2 sn rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down
.ends
