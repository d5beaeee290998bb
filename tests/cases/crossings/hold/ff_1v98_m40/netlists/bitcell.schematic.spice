* bitcell
.subckt bitcell wbl wblb wwl rwl rbl q qb vdd vss
XM1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 stack q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78
XM8 rbl rwl stack vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.087 pd=1.78 ps=0.89
.ends bitcell
