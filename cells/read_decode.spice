.subckt read_decode sn sn_pass select select_b select_pass clamp read_data vddp vss

* sn passed, while select is low
* In code 0 sn reaches the latch through these two gates, which never switch. A truncated column
* takes sn_pass through read_truncation and select_pass from read_code, so both devices are off
* while truncate is high. The pfet is cut at its gate, not in series, because it carries the
* rising read_data of a code 0 read.
XMpn sn_pass select_b read_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, a light select_b load, drain shared with XMin2
XMpp sn select_pass read_data vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, a light select load, drain shared with XMip2

* sn inverted, while select is high
* select sits next to read_data and sn next to the rail. Both stack nodes then stay still in code
* 0, and the select gates draw less charge in a decoding than with sn next to read_data.
XMin2 read_data select down_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ min, a light select load
XMin1 down_mid sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, a light sn load
XMip2 read_data select_b up_mid vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ min, a light select_b load
XMip1 up_mid sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, a light sn load

* sense output hold
* sn is low in power-down and would be coupled below vss as vddp discharges.
XMh sn clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, sn is already low whenever clamp is high
.ends
