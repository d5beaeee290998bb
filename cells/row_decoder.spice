.subckt row_decoder a0 a1 a2 a3 read_pulse write_pulse clamp rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vss

* static predecoders
Xpredecode_low a0 a1 vddp vss select_a0 select_a1 select_a2 select_a3 vddp vss predecoder
Xpredecode_high a2 a3 vddp vss select_b0 select_b1 select_b2 select_b3 vddp vss predecoder

* pulsed predecoder for reads
* read_pulse drives four gates here in place of one in every row, and one line moves a read.
Xpredecode_read a0 a1 read_pulse clamp read_a0 read_a1 read_a2 read_a3 vddp vss predecoder

* row r = 4*b + a
Xrow0 read_a0 select_a0 select_b0 write_pulse clamp rwl0 wwl0 vddp vss wordline_driver
Xrow1 read_a1 select_a1 select_b0 write_pulse clamp rwl1 wwl1 vddp vss wordline_driver
Xrow2 read_a2 select_a2 select_b0 write_pulse clamp rwl2 wwl2 vddp vss wordline_driver
Xrow3 read_a3 select_a3 select_b0 write_pulse clamp rwl3 wwl3 vddp vss wordline_driver
Xrow4 read_a0 select_a0 select_b1 write_pulse clamp rwl4 wwl4 vddp vss wordline_driver
Xrow5 read_a1 select_a1 select_b1 write_pulse clamp rwl5 wwl5 vddp vss wordline_driver
Xrow6 read_a2 select_a2 select_b1 write_pulse clamp rwl6 wwl6 vddp vss wordline_driver
Xrow7 read_a3 select_a3 select_b1 write_pulse clamp rwl7 wwl7 vddp vss wordline_driver
Xrow8 read_a0 select_a0 select_b2 write_pulse clamp rwl8 wwl8 vddp vss wordline_driver
Xrow9 read_a1 select_a1 select_b2 write_pulse clamp rwl9 wwl9 vddp vss wordline_driver
Xrow10 read_a2 select_a2 select_b2 write_pulse clamp rwl10 wwl10 vddp vss wordline_driver
Xrow11 read_a3 select_a3 select_b2 write_pulse clamp rwl11 wwl11 vddp vss wordline_driver
Xrow12 read_a0 select_a0 select_b3 write_pulse clamp rwl12 wwl12 vddp vss wordline_driver
Xrow13 read_a1 select_a1 select_b3 write_pulse clamp rwl13 wwl13 vddp vss wordline_driver
Xrow14 read_a2 select_a2 select_b3 write_pulse clamp rwl14 wwl14 vddp vss wordline_driver
Xrow15 read_a3 select_a3 select_b3 write_pulse clamp rwl15 wwl15 vddp vss wordline_driver

.ends
