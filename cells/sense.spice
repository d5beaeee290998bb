.subckt sense rbl sn vddp vss
XM1 sn rbl vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the pull-down, enough now that the keeper gate on sn is minimum
XM2 sn rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down
.ends
