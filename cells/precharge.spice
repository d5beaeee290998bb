.subckt precharge pchb rbl sn vddp
XM1 rbl pchb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pchb is a clock load and the low phase is long
XM2 rbl sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long l so one read stack wins at ss
.ends
