output stage from sample and read_data to q
* run time about 2 s a run, one thread
.param vdd=1.8
.option klu
.include ../cells/data_out.spice

* supplies
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}

* a 1 latched by a sample pulse from 2 ns, then a 0 that arrives 0.3 ns into the pulse from 5 ns
vsource_clamp source_clamp 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xdrive_clamp source_clamp 0 0 bench bench clamp sky130_fd_sc_hd__buf_4
vsource_data source_data 0 pwl(0 0 1.4n 0 1.5n {vdd} 5.2n {vdd} 5.3n 0)
xdrive_data source_data 0 0 bench bench read_data sky130_fd_sc_hd__buf_2
vsource_sample source_sample 0 pwl(0 0 1.9n 0 2n {vdd} 2.9n {vdd} 3n 0 4.9n 0 5n {vdd} 6.4n {vdd} 6.5n 0)
xdrive_sample source_sample 0 0 bench bench sample sky130_fd_sc_hd__buf_4
xinvert_sample sample 0 0 bench bench sample_b sky130_fd_sc_hd__clkinv_1

xdut read_data sample sample_b clamp q vdd vdd 0 data_out

* specified load
xload q 0 0 bench bench sink sky130_fd_sc_hd__buf_1
cload q 0 5f

* delay to q at half supply, from the sample edge for the 1 and from read_data for the 0
.control
tran 10p 8n
meas tran level find v(bench) at=1n
let half = level / 2
meas tran sampled when v(sample)=$&half rise=1
meas tran raised when v(q)=$&half rise=1
meas tran arrived when v(read_data)=$&half fall=1
meas tran lowered when v(q)=$&half fall=1
let delay_ns = max(raised - sampled, lowered - arrived) * 1e9
print delay_ns
.endc
.end
