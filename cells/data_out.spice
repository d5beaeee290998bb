.subckt data_out read_data sample sample_b clamp q vddp vdd vss

* output latch
XM11 bit sample read_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, open while sample is high
XM12 bit sample_b read_data vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, minimum because sample_b is one line from control to all 16 latches
XM13 bit_b bit vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the nor input, sample to q path
XM14 bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ its fall starts the slow rise of q
XM15 hold_up bit_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ feedback, minimum so the input gate wins
XM16 clear_up clamp hold_up vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ breaks the feedback pull-up while clamp is high
XM17 bit sample clear_up vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ feedback off while sample is high
XM18 bit sample_b hold_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ feedback off while sample is high
XM19 hold_down bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ feedback, minimum
XM20 bit clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the latch while clamp is high

* input hold
* The latch input is low in power-down and would be coupled below vss as vddp discharges.
XM25 read_data clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, the input is already low whenever clamp is high

* isolation nor on vdd
XM21 nor_up clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ long l keeps the power-down leakage of the isolation low
XM22 q bit_b nor_up vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ wide for the rise of q into buf_1 and 5 fF at ss
XM23 q bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down
XM24 q clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q low while clamp is high
.ends
