.subckt read_truncation sn truncate_on truncate_off sn_kept vss

* sn to the decoder's pass nfet, cut while truncated
XMn sn truncate_off sn_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static, in series with the pass nfet only

* cut node hold
* The cut node would float while truncated, and select_b would couple it below vss at every
* decoded read.
XMh sn_kept truncate_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
.ends
