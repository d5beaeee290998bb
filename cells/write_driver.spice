.subckt write_driver d data_gate data_gate_b write_pulse wbl wblb vddp vss

* input delay
* Two slow inverters delay d until data_gate has closed, so a flip-flop on the same clock
* can change d right after the rising edge.
XMi1n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for hold delay
XMi1p d_b d vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for hold delay
XMi2n d_delayed d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for hold delay
XMi2p d_delayed d_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for hold delay

* data latch
XMtn d_delayed data_gate stored vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMtp d_delayed data_gate_b stored vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMsn stored_b stored vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one pull-down gate
XMsp stored_b stored vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pull-down gate
XMfp1 hold_p stored_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min keeper
XMfp2 stored data_gate hold_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ keeper off while open
XMfn2 stored data_gate_b hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMfn1 hold_n stored_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper

* pull-downs, wblb for a 1 and wbl for a 0
XMpb2 wblb write_pulse pull_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ overpowers the cell and the pfet pair
XMpb1 pull_b stored vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ overpowers the cell and the pfet pair
XMpt2 wbl write_pulse pull_t vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ overpowers the cell and the pfet pair
XMpt1 pull_t stored_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ overpowers the cell and the pfet pair

* high side restore
XMrt wbl wblb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF in about 0.3 ns, loses to the pull-down
XMrb wblb wbl vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF in about 0.3 ns, loses to the pull-down

.ends
