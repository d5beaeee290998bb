wordline driver into the sixteen drawn columns of its row
* run time about 60 s a run, one thread
.param vdd=1.8
.option klu
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense.spice
.include ../cells/read_column.spice
.include ../cells/wordline_driver.spice

* supplies
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}

* row selected, a read pulse from 2 ns and a write pulse from 6 ns
vsource_read source_read 0 pwl(0 0 1.9n 0 2n {vdd} 3.9n {vdd} 4n 0)
xdrive_read source_read 0 0 bench bench read_select sky130_fd_sc_hd__buf_2
vsource_pulse source_pulse 0 pwl(0 0 5.9n 0 6n {vdd} 7.9n {vdd} 8n 0)
xdrive_pulse source_pulse 0 0 bench bench write_pulse sky130_fd_sc_hd__buf_4

xdut read_select vdd vdd write_pulse 0 rwl wwl vdd 0 wordline_driver

* the row's sixteen drawn columns, their bitlines high and every other row off
xcolumn0 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn0 vdd vdd 0 read_column
xcolumn1 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn1 vdd vdd 0 read_column
xcolumn2 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn2 vdd vdd 0 read_column
xcolumn3 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn3 vdd vdd 0 read_column
xcolumn4 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn4 vdd vdd 0 read_column
xcolumn5 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn5 vdd vdd 0 read_column
xcolumn6 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn6 vdd vdd 0 read_column
xcolumn7 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn7 vdd vdd 0 read_column
xcolumn8 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn8 vdd vdd 0 read_column
xcolumn9 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn9 vdd vdd 0 read_column
xcolumn10 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn10 vdd vdd 0 read_column
xcolumn11 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn11 vdd vdd 0 read_column
xcolumn12 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn12 vdd vdd 0 read_column
xcolumn13 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn13 vdd vdd 0 read_column
xcolumn14 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn14 vdd vdd 0 read_column
xcolumn15 vdd vdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sn15 vdd vdd 0 read_column

* delays at half supply, worst of the rise and fall of rwl and wwl
.control
tran 10p 10n
meas tran level find v(bench) at=1n
let half = level / 2
meas tran read_rise when v(read_select)=$&half rise=1
meas tran read_fall when v(read_select)=$&half fall=1
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran rwl_fall when v(rwl)=$&half fall=1
meas tran write_rise when v(write_pulse)=$&half rise=1
meas tran write_fall when v(write_pulse)=$&half fall=1
meas tran wwl_rise when v(wwl)=$&half rise=1
meas tran wwl_fall when v(wwl)=$&half fall=1
let delay = max(max(rwl_rise - read_rise, rwl_fall - read_fall), max(wwl_rise - write_rise, wwl_fall - write_fall))
let delay_ns = delay * 1e9
print delay_ns
.endc
.end
