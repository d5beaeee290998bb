.subckt read_decode sn code plain plain_b invert invert_b clamp read_data vddp vss

* complement of sn, held high in code 0
* A plain inverter would switch in every non-probable read although its output is only used in
* code 1, so code gates it.
XMin1 sn_b sn sn_b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min, two in series, sn on top
XMin2 sn_b_mid code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, static
XMip1 sn_b sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, its rise is in the precharge phase
XMip2 sn_b code vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static

* sn or its complement
* The gates come from the byte's select, and in a truncated column both are off while truncate
* is high. In code 0 sn reaches the latch through one transfer gate that never switches.
XMpn sn plain read_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMpp sn plain_b read_data vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMnn sn_b invert read_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMnp sn_b invert_b read_data vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load

* sense output hold
* sn is low in power-down and would be coupled below vss as vddp discharges.
XMh sn clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, sn is already low whenever clamp is high
.ends
