hold butterfly of one bitcell
* measured CPU time 16 s for 30 mismatch samples at tt, 1.62 V, 125 C
.param vdd=1.8

* supplies and idle bitlines
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vwbl wbl 0 {vdd}
Vwblb wblb 0 {vdd}
Vrbl rbl 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 0

xcell wbl wblb wwl rwl rbl q qb vdd vss bitcell

* storage node forcing
* Each node is forced through its own resistor. 1 mohm makes a force, 1 Tohm lets
* the node go, so alter can swap the two in one run and keep the mismatch sample.
Vsweep sweep 0 0
Eforce_q force_q 0 sweep 0 {vdd}
Eforce_qb force_qb 0 sweep 0 {vdd}
Rforce_q force_q q 1m
Rforce_qb force_qb qb 1T

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

dc Vsweep 0 1 0.002
wrdata hold_q.txt v(q) v(qb)

alter Rforce_q resistance=1T
alter Rforce_qb resistance=1m
dc Vsweep 0 1 0.002
wrdata hold_qb.txt v(qb) v(q)
.endc
.end
