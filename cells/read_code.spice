.subckt read_code sn code truncate_off select select_b select_truncated vddp vss

* buffer of the MSB's sn, gated by code
* The nand keeps the select load of the byte's decoders off sn, which carries two gates here as
* well as the polarity inverter.
XMbn1 select_b sn select_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series, sn on top
XMbn2 select_mid code vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series, static
XMbp1 select_b sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, its rise is in the precharge phase
XMbp2 select_b code vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static

* select
XMsn select select_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, its fall is in the precharge phase
XMsp select select_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the byte's decoders, ahead of the sample

* select of the truncated columns' pass pfets, held high while truncated
XMtn1 select_truncated select_b truncated_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min, two in series, its fall is in the precharge phase
XMtn2 truncated_mid truncate_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, static
XMtp1 select_truncated select_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, two or three pass pfets, rises with select
XMtp2 select_truncated truncate_off vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static

.ends
