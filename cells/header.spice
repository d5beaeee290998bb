.subckt header enable discharge vdd vddp vss

* discharge gate, nor of enable and header on
XMnor_p1 nor_mid enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ series stack, slow rise is fine
XMnor_p2 discharge header_on nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ series stack, slow rise is fine
XMnor_n1 discharge enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the discharge off first on wake
XMnor_n2 discharge header_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdis_inv_p discharge_off discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down, l=0.25 cuts its hot leakage
XMdis_inv_n discharge_off discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load

* header gate, nand of enable and discharge off
XMnand_p1 header_gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header off within about 1 ns, 1.2 ns at ss
XMnand_p2 header_gate discharge_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate high in power-down
XMramp_n1 header_gate enable ramp_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ sets the gate ramp, vddp up in about 1.3 ns at tt for a vdd dip near 1%
XMramp_n2 ramp_mid discharge_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ sets the gate ramp, as above

* header on sense, high trip
XMsense_p header_on header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up raises the trip point, l=0.25 against leakage
XMsense_n header_on header_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, trips near vdd

* header and discharge
XMheader vddp header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 $ 300 um, 24 ohm at ss, vddp 40 mV low at its 1.7 mA write peaks there, l=0.25 leaks 1.4 nA at ff 125 C where l=0.15 leaks 55 uA
XMdischarge vddp discharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties vddp and its decap in tens of ns

* decoupling
* Source, drain and body sit at vss, so these gate capacitors carry no junction bias. Gate
* tunnelling is not in the kit's models and is left out of the power-down figure.
XCdecap_vdd vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 $ 500 um2, about 4 pF, carries the inrush edge that the 1 nH feed cannot
XCdecap_vddp vss vddp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 $ 500 um2, about 4 pF, holds vddp through the 200 ps load pulses

.ends
