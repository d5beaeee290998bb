.subckt truncation truncate pchb clamp discharge truncate_on truncate_off pchb_truncated clamp_truncated hold_truncated clamp_sense_truncated vdd vddp vss

* truncate in the vddp domain
XMon1 truncate_off truncate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMop1 truncate_off truncate vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMon2 truncate_on truncate_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMop2 truncate_on truncate_off vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static

* pchb of the truncated columns
* A transfer gate in place of an or gate keeps these five precharge gates within a transfer
* gate's delay of the other eleven.
XMpn pchb truncate_off pchb_truncated vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five precharge gates and wire behind it
XMpp pchb truncate_on pchb_truncated vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ five precharge gates, high before rwl
XMpu pchb_truncated truncate_off vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, holds the precharge off while truncated

* latch clear of the truncated columns, on vdd like clamp
XMcn1 clamp_truncated_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMcn2 clamp_truncated_b truncate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMcp2 clamp_mid truncate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series
XMcp1 clamp_truncated_b clamp clamp_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMcn3 clamp_truncated clamp_truncated_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five output stages
XMcp3 clamp_truncated clamp_truncated_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five output stages, q low at power-down entry

* rbl hold of the truncated columns, on vdd
* Taken from truncate on vdd rather than from truncate_on, which rises behind vddp at wake-up, so
* that these rbls are held before the precharge and keepers are powered.
XMhn1 hold_truncated_b truncate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMhp1 hold_truncated_b truncate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMhn2 hold_truncated hold_truncated_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMhp2 hold_truncated hold_truncated_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, five hold gates that never switch in use

* sense output clamp of the truncated columns, on vdd like clamp
* Released while truncated, because a clamped sn holds the keeper on against the rbl hold through
* the wake-up, which lifted those rbls by 42 mV at ff_1v98_125.
XMsn1 clamp_sense_b clamp clamp_sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ two in series
XMsn2 clamp_sense_mid hold_truncated_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ two in series, static
XMsp1 clamp_sense_b clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMsp2 clamp_sense_b hold_truncated_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
XMsn3 clamp_sense_truncated clamp_sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, five sense output holds
XMsp3 clamp_sense_truncated clamp_sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, five sense output holds

* power-down holds
* These nodes sit low with vddp discharged, and discharge holds them at vss as in control.
XMhold_on truncate_on discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds a node that is already low
XMhold_pchb pchb_truncated discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
.ends
