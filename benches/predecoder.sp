predecoder into four wordline drivers a line
* run time about 5 s a run, one thread
.param vdd=1.8
.option klu
.include ../cells/wordline_driver.spice
.include ../cells/predecoder.spice

* supplies
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}

* line3 pulsed by enable from 2 ns, then enable held high and the address moved to line0 at 8 ns
vsource_enable source_enable 0 pwl(0 0 1.9n 0 2n {vdd} 3.9n {vdd} 4n 0 5.9n 0 6n {vdd})
xdrive_enable source_enable 0 0 bench bench enable sky130_fd_sc_hd__buf_4
vsource_address source_address 0 pwl(0 {vdd} 7.9n {vdd} 8n 0)
xdrive_a0 source_address 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
xdrive_a1 source_address 0 0 bench bench a1 sky130_fd_sc_hd__buf_2

xdut a0 a1 enable 0 line0 line1 line2 line3 vdd 0 predecoder

* each line on the select_b inputs of four wordline drivers, as in the row predecoder
xrow0_0 0 vdd line0 0 0 rwl0_0 wwl0_0 vdd 0 wordline_driver
xrow0_1 0 vdd line0 0 0 rwl0_1 wwl0_1 vdd 0 wordline_driver
xrow0_2 0 vdd line0 0 0 rwl0_2 wwl0_2 vdd 0 wordline_driver
xrow0_3 0 vdd line0 0 0 rwl0_3 wwl0_3 vdd 0 wordline_driver
xrow1_0 0 vdd line1 0 0 rwl1_0 wwl1_0 vdd 0 wordline_driver
xrow1_1 0 vdd line1 0 0 rwl1_1 wwl1_1 vdd 0 wordline_driver
xrow1_2 0 vdd line1 0 0 rwl1_2 wwl1_2 vdd 0 wordline_driver
xrow1_3 0 vdd line1 0 0 rwl1_3 wwl1_3 vdd 0 wordline_driver
xrow2_0 0 vdd line2 0 0 rwl2_0 wwl2_0 vdd 0 wordline_driver
xrow2_1 0 vdd line2 0 0 rwl2_1 wwl2_1 vdd 0 wordline_driver
xrow2_2 0 vdd line2 0 0 rwl2_2 wwl2_2 vdd 0 wordline_driver
xrow2_3 0 vdd line2 0 0 rwl2_3 wwl2_3 vdd 0 wordline_driver
xrow3_0 0 vdd line3 0 0 rwl3_0 wwl3_0 vdd 0 wordline_driver
xrow3_1 0 vdd line3 0 0 rwl3_1 wwl3_1 vdd 0 wordline_driver
xrow3_2 0 vdd line3 0 0 rwl3_2 wwl3_2 vdd 0 wordline_driver
xrow3_3 0 vdd line3 0 0 rwl3_3 wwl3_3 vdd 0 wordline_driver

* delays at half supply, worst of the enable and the address paths
.control
tran 10p 11n
meas tran level find v(bench) at=1n
let half = level / 2
meas tran enable_rise when v(enable)=$&half rise=1
meas tran enable_fall when v(enable)=$&half fall=1
meas tran pulse_rise when v(line3)=$&half rise=1
meas tran pulse_fall when v(line3)=$&half fall=1
meas tran address_fall when v(a0)=$&half fall=1
meas tran moved_fall when v(line3)=$&half fall=2
meas tran moved_rise when v(line0)=$&half rise=1
let delay = max(max(pulse_rise - enable_rise, pulse_fall - enable_fall), max(moved_fall - address_fall, moved_rise - address_fall))
let delay_ns = delay * 1e9
print delay_ns
.endc
.end
