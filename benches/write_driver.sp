write driver pulling the bitlines of one drawn column
* run time about 10 s a run, one thread
.param vdd=1.8
.option klu
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense.spice
.include ../cells/read_column.spice
.include ../cells/write_driver.spice

* supplies
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}

* two writes, a 1 from 3 ns and a 0 from 9 ns
* d changes while the latch is open and data_gate closes 0.5 ns before each write pulse,
* as control orders them in the macro.
vsource_d source_d 0 pwl(0 {vdd} 5.9n {vdd} 6n 0)
xdrive_d source_d 0 0 bench bench d sky130_fd_sc_hd__buf_4
vsource_gate source_gate 0 pwl(0 {vdd} 2.4n {vdd} 2.5n 0 5.9n 0 6n {vdd} 8.4n {vdd} 8.5n 0)
xdrive_gate source_gate 0 0 bench bench data_gate sky130_fd_sc_hd__buf_4
xinvert_gate data_gate 0 0 bench bench data_gate_b sky130_fd_sc_hd__clkinv_1
vsource_pulse source_pulse 0 pwl(0 0 2.9n 0 3n {vdd} 4.9n {vdd} 5n 0 8.9n 0 9n {vdd} 10.9n {vdd} 11n 0)
xdrive_pulse source_pulse 0 0 bench bench write_pulse sky130_fd_sc_hd__buf_4

* coding off, truncated for the first nanosecond so that both bitlines start high
vsource_truncate source_truncate 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)
xdrive_truncate source_truncate 0 0 bench bench truncate sky130_fd_sc_hd__buf_4
xinvert_truncate truncate 0 0 bench bench truncate_b sky130_fd_sc_hd__clkinv_1
xdut d 0 vdd truncate truncate_b data_gate data_gate_b write_pulse wbl wblb vdd 0 write_driver

* the drawn column as load, every wordline low
xcolumn wbl wblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sn vdd vdd 0 read_column

* pull time, from write_pulse at half supply to the pulled bitline at a tenth, worse write
.control
tran 10p 12n
meas tran level find v(bench) at=1n
let half = level / 2
let tenth = level / 10
meas tran pulse_one when v(write_pulse)=$&half rise=1
meas tran pulled_one when v(wblb)=$&tenth fall=1
meas tran pulse_zero when v(write_pulse)=$&half rise=2
meas tran pulled_zero when v(wbl)=$&tenth fall=1
let pull_ns = max(pulled_one - pulse_one, pulled_zero - pulse_zero) * 1e9
print pull_ns
.endc
.end
