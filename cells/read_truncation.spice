.subckt read_truncation sn truncate_off clamp sn_kept vss

* sn to the decoder's pass nfet, cut while truncated
XMn sn truncate_off sn_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min, static, in series with the pass nfet only, sn_kept shared with XMh

* cut node hold
* The cut node would float while truncated, and select_b would couple it below vss at every
* decoded read. clamp is the truncated columns' latch clear, which is high while truncated and in
* power-down, so that truncate_on, which rises behind vddp at wake-up, carries no more gates.
XMh sn_kept clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min, static
.ends
