* run at ss, 1.62 V, 125 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp 125.0
.param vdd=1.62
.include cells.spice
.param vdd=1.8
.subckt row_decoder a0 a1 a2 a3 read_pulse write_pulse clamp rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vss
Xpredecode_low a0 a1 select_a0 select_a1 select_a2 select_a3 vddp vss predecoder
Xpredecode_high a2 a3 select_b0 select_b1 select_b2 select_b3 vddp vss predecoder
Xrow0 select_a0 select_b0 read_pulse write_pulse clamp rwl0 wwl0 vddp vss wordline_driver
Xrow1 select_a1 select_b0 read_pulse write_pulse clamp rwl1 wwl1 vddp vss wordline_driver
Xrow2 select_a2 select_b0 read_pulse write_pulse clamp rwl2 wwl2 vddp vss wordline_driver
Xrow3 select_a3 select_b0 read_pulse write_pulse clamp rwl3 wwl3 vddp vss wordline_driver
Xrow4 select_a0 select_b1 read_pulse write_pulse clamp rwl4 wwl4 vddp vss wordline_driver
Xrow5 select_a1 select_b1 read_pulse write_pulse clamp rwl5 wwl5 vddp vss wordline_driver
Xrow6 select_a2 select_b1 read_pulse write_pulse clamp rwl6 wwl6 vddp vss wordline_driver
Xrow7 select_a3 select_b1 read_pulse write_pulse clamp rwl7 wwl7 vddp vss wordline_driver
Xrow8 select_a0 select_b2 read_pulse write_pulse clamp rwl8 wwl8 vddp vss wordline_driver
Xrow9 select_a1 select_b2 read_pulse write_pulse clamp rwl9 wwl9 vddp vss wordline_driver
Xrow10 select_a2 select_b2 read_pulse write_pulse clamp rwl10 wwl10 vddp vss wordline_driver
Xrow11 select_a3 select_b2 read_pulse write_pulse clamp rwl11 wwl11 vddp vss wordline_driver
Xrow12 select_a0 select_b3 read_pulse write_pulse clamp rwl12 wwl12 vddp vss wordline_driver
Xrow13 select_a1 select_b3 read_pulse write_pulse clamp rwl13 wwl13 vddp vss wordline_driver
Xrow14 select_a2 select_b3 read_pulse write_pulse clamp rwl14 wwl14 vddp vss wordline_driver
Xrow15 select_a3 select_b3 read_pulse write_pulse clamp rwl15 wwl15 vddp vss wordline_driver
.ends
Vvddp vddp 0 {vdd}
Vbench vbench 0 {vdd}
Va0_in a0_in 0 pwl(0 0 0.3n 0 8.2n 0 8.3n {vdd} 16.2n {vdd} 16.3n 0) r=0.3n
Va1_in a1_in 0 pwl(0 0 0.3n 0 16.2n 0 16.3n {vdd} 32.2n {vdd} 32.3n 0) r=0.3n
Va2_in a2_in 0 pwl(0 0 0.3n 0 32.2n 0 32.3n {vdd} 64.2n {vdd} 64.3n 0) r=0.3n
Va3_in a3_in 0 pwl(0 0 64.2n 0 64.3n {vdd})
Vread_in read_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.0n {vdd} 3.1n 0 9.5n 0) r=1.5n
Vwrite_in write_in 0 pwl(0 0 5.5n 0 5.6n {vdd} 7.0n {vdd} 7.1n 0 13.5n 0) r=5.5n
Vclamp_in clamp_in 0 pwl(0 0 1n 0)
Xbuf_a0 a0_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_4
Xbuf_a1 a1_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_4
Xbuf_a2 a2_in 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_4
Xbuf_a3 a3_in 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_4
Xbuf_read read_in 0 0 vbench vbench read_pulse sky130_fd_sc_hd__buf_4
Xbuf_write write_in 0 0 vbench vbench write_pulse sky130_fd_sc_hd__buf_4
Xbuf_clamp clamp_in 0 0 vbench vbench clamp sky130_fd_sc_hd__buf_4
Xdut a0 a1 a2 a3 read_pulse write_pulse clamp  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  vddp 0 row_decoder
Crwl0 rwl0 0 35f
Crwl1 rwl1 0 35f
Crwl2 rwl2 0 35f
Crwl3 rwl3 0 35f
Crwl4 rwl4 0 35f
Crwl5 rwl5 0 35f
Crwl6 rwl6 0 35f
Crwl7 rwl7 0 35f
Crwl8 rwl8 0 35f
Crwl9 rwl9 0 35f
Crwl10 rwl10 0 35f
Crwl11 rwl11 0 35f
Crwl12 rwl12 0 35f
Crwl13 rwl13 0 35f
Crwl14 rwl14 0 35f
Crwl15 rwl15 0 35f
Cwwl0 wwl0 0 35f
Cwwl1 wwl1 0 35f
Cwwl2 wwl2 0 35f
Cwwl3 wwl3 0 35f
Cwwl4 wwl4 0 35f
Cwwl5 wwl5 0 35f
Cwwl6 wwl6 0 35f
Cwwl7 wwl7 0 35f
Cwwl8 wwl8 0 35f
Cwwl9 wwl9 0 35f
Cwwl10 wwl10 0 35f
Cwwl11 wwl11 0 35f
Cwwl12 wwl12 0 35f
Cwwl13 wwl13 0 35f
Cwwl14 wwl14 0 35f
Cwwl15 wwl15 0 35f
.control
save read_pulse rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
tran 5p 128.2n 0 200p
linearize
let half = vecmax(v(read_pulse)) / 2
let slot_ns = 4
let wrong_lines = 0
let rwl_delay_ns = 0
let s = 0
while s lt 32
let window = (time gt (s*slot_ns + 0.1)*1e-9) * (time lt ((s + 1)*slot_ns + 0.1)*1e-9)
let expected = (s % 2)*16 + floor(s/2)
let bad = 0
let j = 0
foreach line rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
let high = vecmax(v($line)*window) gt half
if j = expected
let bad = bad + (1 - high)
if s % 2 = 0
let t_pulse = vecmin(time + 1*(1 - (v(read_pulse) gt half)*window))
let t_line = vecmin(time + 1*(1 - (v($line) gt half)*window))
let delay = (t_line - t_pulse)*1e9
if delay gt rwl_delay_ns
let rwl_delay_ns = delay
end
end
else
let bad = bad + high
end
let j = j + 1
end
if bad gt 0
let wrong_lines = wrong_lines + 1
end
let s = s + 1
end
print wrong_lines
print rwl_delay_ns
.endc
.param vdd=1.62
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
