.subckt precharge pchb hold rbl sn vddp vss
XM1 rbl pchb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pchb is a clock load and the low phase is long

* keeper
* The keeper is split so that sn sees only a minimum gate. The long device, held on, sets the
* strength, which is within 20% of the first release's single l = 1.0 keeper at every corner.
XM2 keep sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum gate load on sn
XM3 rbl vss keep vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ long l so one read stack wins at ss

* hold
XM4 rbl hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds a truncated rbl against the off precharge's leakage
.ends
