.subckt read_decode sn code select select_b pass pass_b clamp read_data vddp vss

* complement of sn, held high in code 0
* A plain inverter would switch in every non-probable read although its output is only used in
* code 1, so code gates it.
XMin1 sn_b sn sn_b_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ two in series, sn on top
XMin2 sn_b_mid code vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ two in series, static
XMip1 sn_b sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch input when decoding
XMip2 sn_b code vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static

* sn or its complement
* select only moves in code 1, so in code 0 sn reaches the latch through transfer gates alone.
XMpn sn select_b mux vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMpp sn select mux vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMnn sn_b select mux vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load
XMnp sn_b select_b mux vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, a light select load

* truncation gate, on unless truncated
XMgn mux pass read_data vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, in series with the select gates
XMgp mux pass_b read_data vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, in series with the select gates

* sense output hold
* sn is low in power-down and would be coupled below vss as vddp discharges.
XMh sn clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, sn is already low whenever clamp is high
.ends
