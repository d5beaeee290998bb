* row decoder: one pulse on each wordline, rwl delay
* measured CPU time 9 s at tt

.param vdd=1.8
.include ../cells/row_decoder.spice

* supplies
Vvddp vddp 0 {vdd}
Vbench vbench 0 {vdd}

* stimulus, a read and a write at each address in turn, 4 ns slots
Va0_in a0_in 0 pwl(0 0 0.3n 0 8.2n 0 8.3n {vdd} 16.2n {vdd} 16.3n 0) r=0.3n
Va1_in a1_in 0 pwl(0 0 0.3n 0 16.2n 0 16.3n {vdd} 32.2n {vdd} 32.3n 0) r=0.3n
Va2_in a2_in 0 pwl(0 0 0.3n 0 32.2n 0 32.3n {vdd} 64.2n {vdd} 64.3n 0) r=0.3n
Va3_in a3_in 0 pwl(0 0 64.2n 0 64.3n {vdd})
Vread_in read_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.0n {vdd} 3.1n 0 9.5n 0) r=1.5n
Vwrite_in write_in 0 pwl(0 0 5.5n 0 5.6n {vdd} 7.0n {vdd} 7.1n 0 13.5n 0) r=5.5n
Vclamp_in clamp_in 0 pwl(0 0 1n 0)

* input drivers
Xbuf_a0 a0_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_4
Xbuf_a1 a1_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_4
Xbuf_a2 a2_in 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_4
Xbuf_a3 a3_in 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_4
Xbuf_read read_in 0 0 vbench vbench read_pulse sky130_fd_sc_hd__buf_4
Xbuf_write write_in 0 0 vbench vbench write_pulse sky130_fd_sc_hd__buf_4
Xbuf_clamp clamp_in 0 0 vbench vbench clamp sky130_fd_sc_hd__buf_4

Xdut a0 a1 a2 a3 read_pulse write_pulse clamp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vddp 0 row_decoder

* wordline loads
* Each line carries 16 columns: 16 read gates (or 32 write gates) of about 1.5 fF (0.75 fF)
* and about 50 um of met1 at 0.2 fF/um, so 35 fF a line.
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
save read_pulse rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
tran 5p 128.2n 0 200p
linearize

* slot s reads row s/2 when even and writes it when odd, so its line is number (s % 2)*16 + s/2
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

.end
