.subckt polarity sn clamp read_data vddp vss

* inverter, held low by clamp
* A plain inverter would fight the latch input hold of data_out while vddp ramps up at
* wake-up, so clamp takes part as a nor input.
XM1 pull_mid clamp vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, the rise is in the precharge phase and not timed
XM2 read_data sn pull_mid vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ as XM1, and a light load on sn
XM3 read_data sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fall follows the sense trip, one latch input
XM4 read_data clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, holds only

* sense output hold
* sn is low in power-down and would be coupled below vss as vddp discharges.
XM5 sn clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, sn is already low whenever clamp is high
.ends
