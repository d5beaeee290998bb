read column with its control, decoder, write driver and output
* run time about 11 s a run, one thread, and 28 minutes of CPU for the 155 runs at the five corners
.param vdd=1.8
.option klu
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense.spice
.include ../cells/read_column.spice
.include ../cells/input_latch.spice
.include ../cells/control.spice
.include ../cells/predecoder.spice
.include ../cells/wordline_driver.spice
.include ../cells/row_decoder.spice
.include ../cells/write_driver.spice
.include ../cells/data_out.spice
.include ../cells/polarity.spice
.include ../cells/read_code.spice
.include ../cells/read_decode.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vbench bench 0 {vdd}

* cycles at 100 MHz from 2 ns: write 1 to row 0, read it, write 0, read it
* Inputs are valid from 1.0 ns before to 0.1 ns after each rising edge and take the next
* cycle's value, which is also the complement, right after that window.
vsource_clk source_clk 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 11.95n 0 12.05n {vdd} 16.95n {vdd}
+ 17.05n 0 21.95n 0 22.05n {vdd} 26.95n {vdd} 27.05n 0 31.95n 0 32.05n {vdd} 36.95n {vdd} 37.05n 0)
xdrive_clk source_clk 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
vsource_we source_we 0 pwl(0 {vdd} 2.05n {vdd} 2.15n 0 12.05n 0 12.15n {vdd} 22.05n {vdd} 22.15n 0 32.05n 0 32.15n {vdd})
xdrive_we source_we 0 0 bench bench we sky130_fd_sc_hd__buf_4
vsource_d source_d 0 pwl(0 {vdd} 2.05n {vdd} 2.15n 0 22.05n 0 22.15n {vdd})
xdrive_d source_d 0 0 bench bench d sky130_fd_sc_hd__buf_4

* clamp clears the output latch before the first edge
vsource_clamp source_clamp 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xdrive_clamp source_clamp 0 0 bench bench clamp sky130_fd_sc_hd__buf_4

* static inputs: row 0, enabled, awake
xcontrol clk vddp we 0 0 0 0 0 vddp 0 a0 a1 a2 a3 pchb read_pulse write_pulse data_gate data_gate_b sample sample_b vddp 0 control
xdecoder a0 a1 a2 a3 read_pulse write_pulse clamp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp 0 row_decoder

* byte's MSB column, code 1
* The write driver is left unswapped, so d is the cell's q and a 1 is the non-probable read that
* discharges rbl. The swap of wbl and wblb in a type-1 column only renames the data. code is tied
* to vddp, which loads sn a little more than code 0, where the nand's series device is off.
xcolumn wbl wblb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb 0 sn vdd vddp 0 read_column
xwrite d 0 vddp 0 vddp data_gate data_gate_b write_pulse wbl wblb vddp 0 write_driver
xpolarity sn clamp read_data vddp 0 polarity
xread_code sn vddp vddp select select_b select_truncated vddp 0 read_code
xoutput read_data sample sample_b clamp q vddp vdd 0 data_out
xload q 0 0 bench bench sink sky130_fd_sc_hd__buf_1
cload q 0 5f

* decoded bit in code 1
* Its own column reads the probable 0, so rbl is tied high as the precharge holds it, and the
* extra pfet stands for the keeper gate that the column hangs on sn.
xsense_decoded vddp sn_decoded vddp 0 sense
xkeeper_decoded vddp sn_decoded vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecode sn_decoded sn_decoded select select_b select clamp read_data_decoded vddp 0 read_decode
xoutput_decoded read_data_decoded sample sample_b clamp q_decoded vddp vdd 0 data_out
cload_decoded q_decoded 0 5f

* the fifteen other columns
* Each line that moves carries one kit device for each kind of gate that the other fifteen
* columns hang on it, with m for their count. Source, drain and body sit on the rail, so the
* channel charge is the largest that those gates see. sample and sample_b count fourteen,
* because the decoded bit's output stage is one of the fifteen.
xother_rwl 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ read stack gates
xother_wwl 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two access gates a cell
xother_pchb vddp pchb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge gates
xother_sample_n 0 sample 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data_out input gate
xother_sample_p vddp sample vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data_out feedback gate
xother_sample_b_n 0 sample_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data_out feedback gate
xother_sample_b_p vddp sample_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data_out input gate
xother_write_pulse 0 write_pulse 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=30 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ write driver pull-downs
xother_gate_n 0 data_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d latch transfer gates
xother_gate_p vddp data_gate vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d latch keepers
xother_gate_b_p vddp data_gate_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d latch transfer gates
xother_gate_b_n 0 data_gate_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d latch keepers

* the byte's other decoders
* Bits 8 to 14 share select15, so six more read_decode hang on select and select_b besides the
* one above. The two truncated ones, bits 8 and 9, take their pass pfets from select_truncated.
xother_select_n 0 select 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ invert stack gates
xother_select_p vddp select vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass pfets
xother_select_b_n 0 select_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass nfets
xother_select_b_p vddp select_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ invert stack gates
xother_select_truncated vddp select_truncated vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ truncated pass pfets

* wiring of the fifteen other columns
* rwl0, wwl0 and pchb get 15 times one column's wiring as extracted from the drawn column
* (0.7076, 0.8679 and 0.6243 fF in build/extracted/read_column.spice).
cwire_rwl rwl0 0 10.614f
cwire_wwl wwl0 0 13.018f
cwire_pchb pchb 0 9.365f

* periphery wire estimates
* sample gets none, as in the top netlist, because a lighter sample rises earlier and leaves
* less margin. The write lines keep 8 fF, which only slows the write. select and select_b run
* across one byte, half the width of the write lines, and get half their estimate.
cwire_write_pulse write_pulse 0 8f
cwire_data_gate data_gate 0 8f
cwire_data_gate_b data_gate_b 0 8f
cwire_select select 0 4f
cwire_select_b select_b 0 4f
cwire_clk clk 0 3f

* array contents
* Row 0 starts at the probable 0. The other rows hold the non-probable 1, so their read
* stacks are on and leak through their off rwl device.
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd}
.ic v(xcolumn.xcell1_q)={vdd} v(xcolumn.xcell1_qb)=0
.ic v(xcolumn.xcell2_q)={vdd} v(xcolumn.xcell2_qb)=0
.ic v(xcolumn.xcell3_q)={vdd} v(xcolumn.xcell3_qb)=0
.ic v(xcolumn.xcell4_q)={vdd} v(xcolumn.xcell4_qb)=0
.ic v(xcolumn.xcell5_q)={vdd} v(xcolumn.xcell5_qb)=0
.ic v(xcolumn.xcell6_q)={vdd} v(xcolumn.xcell6_qb)=0
.ic v(xcolumn.xcell7_q)={vdd} v(xcolumn.xcell7_qb)=0
.ic v(xcolumn.xcell8_q)={vdd} v(xcolumn.xcell8_qb)=0
.ic v(xcolumn.xcell9_q)={vdd} v(xcolumn.xcell9_qb)=0
.ic v(xcolumn.xcell10_q)={vdd} v(xcolumn.xcell10_qb)=0
.ic v(xcolumn.xcell11_q)={vdd} v(xcolumn.xcell11_qb)=0
.ic v(xcolumn.xcell12_q)={vdd} v(xcolumn.xcell12_qb)=0
.ic v(xcolumn.xcell13_q)={vdd} v(xcolumn.xcell13_qb)=0
.ic v(xcolumn.xcell14_q)={vdd} v(xcolumn.xcell14_qb)=0
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0

* waveforms for benches/column.py
* The 0.1 ns step limit keeps enough points on the tail of sn. At ss_1v62_m40 the sample margin
* came out 69 ps below that of a 20 ps limit with 0.5 ns, and 17 ps below with 0.1 ns.
.control
save vddp rwl0 wwl0 pchb sample sn xcolumn.xcell0_q xcolumn.xcell0_qb select read_data_decoded
tran 20p 38.5n 0 0.1n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.txt v(vddp) v(rwl0) v(wwl0) v(pchb) v(sample) v(sn) v(xcolumn.xcell0_q) v(xcolumn.xcell0_qb) v(select) v(read_data_decoded)
.endc
.end
