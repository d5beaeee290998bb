.subckt control clk en we pd addr0 addr1 addr2 addr3 ready a0 a1 a2 a3 pchb read_pulse write_pulse data_gate data_gate_b sample vddp vss

* clock buffer
XMclk1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three gate loads
XMclk1p clk_n clk vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three gate loads
XMclk2n clk_internal clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two nand3 inputs
XMclk2p clk_internal clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two nand3 inputs

* latch enable
* The input latches open only once both pulses have fallen, so a new address or
* we never reaches a wordline gate while its pulse is still high.
XMopen1 open clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast close at the clk rise
XMopen2 open read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, opening is not critical
XMopen3 open write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, opening is not critical
XMopen4 open_mid1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ three in series, slow open is fine
XMopen5 open_mid2 read_pulse open_mid1 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ three in series
XMopen6 open write_pulse open_mid2 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ three in series
XMopen7 open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight latches
XMopen8 open_b open vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight latches

* en latch
XMen1n en_in_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMen1p en_in_b en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMen2n en_delayed en_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMen2p en_delayed en_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMen3n en_delayed open en_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMen3p en_delayed open_b en_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMen4n en_latched_b en_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMen4p en_latched_b en_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMen5p en_keep_p en_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMen6p en_latched open en_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMen6n en_latched open_b en_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMen5n en_keep_n en_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper

* we latch
XMwe1n we_in_b we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMwe1p we_in_b we vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMwe2n we_delayed we_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMwe2p we_delayed we_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMwe3n we_delayed open we_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMwe3p we_delayed open_b we_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMwe4n we_latched_b we_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMwe4p we_latched_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMwe5p we_keep_p we_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMwe6p we_latched open we_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMwe6n we_latched open_b we_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMwe5n we_keep_n we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper

* pd latch
XMpd1n pd_in_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMpd1p pd_in_b pd vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMpd2n pd_delayed pd_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMpd2p pd_delayed pd_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMpd3n pd_delayed open pd_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMpd3p pd_delayed open_b pd_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMpd4n pd_latched_b pd_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMpd4p pd_latched_b pd_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMpd5p pd_keep_p pd_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMpd6p pd_latched open pd_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMpd6n pd_latched open_b pd_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMpd5n pd_keep_n pd_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper

* ready latch
* ready is latched as well as used directly. The latch keeps a rise of ready near the
* falling edge from starting a late pulse, and the direct input ends a pulse at once
* if ready falls on a reset.
XMready1n ready_in_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMready1p ready_in_b ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMready2n ready_delayed ready_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMready2p ready_delayed ready_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMready3n ready_delayed open ready_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMready3p ready_delayed open_b ready_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMready4n ready_latched_b ready_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMready4p ready_latched_b ready_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMready5p ready_keep_p ready_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMready6p ready_latched open ready_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMready6n ready_latched open_b ready_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMready5n ready_keep_n ready_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper

* addr0 latch
XMaddr01n addr0_in_b addr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr01p addr0_in_b addr0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr02n addr0_delayed addr0_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr02p addr0_delayed addr0_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr03n addr0_delayed open addr0_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr03p addr0_delayed open_b addr0_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr04n addr0_latched_b addr0_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMaddr04p addr0_latched_b addr0_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMaddr05p addr0_keep_p addr0_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr06p addr0_latched open addr0_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr06n addr0_latched open_b addr0_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr05n addr0_keep_n addr0_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr07n a0 addr0_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr07p a0 addr0_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input

* addr1 latch
XMaddr11n addr1_in_b addr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr11p addr1_in_b addr1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr12n addr1_delayed addr1_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr12p addr1_delayed addr1_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr13n addr1_delayed open addr1_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr13p addr1_delayed open_b addr1_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr14n addr1_latched_b addr1_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMaddr14p addr1_latched_b addr1_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMaddr15p addr1_keep_p addr1_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr16p addr1_latched open addr1_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr16n addr1_latched open_b addr1_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr15n addr1_keep_n addr1_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr17n a1 addr1_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr17p a1 addr1_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input

* addr2 latch
XMaddr21n addr2_in_b addr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr21p addr2_in_b addr2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr22n addr2_delayed addr2_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr22p addr2_delayed addr2_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr23n addr2_delayed open addr2_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr23p addr2_delayed open_b addr2_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr24n addr2_latched_b addr2_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMaddr24p addr2_latched_b addr2_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMaddr25p addr2_keep_p addr2_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr26p addr2_latched open addr2_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr26n addr2_latched open_b addr2_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr25n addr2_keep_n addr2_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr27n a2 addr2_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr27p a2 addr2_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input

* addr3 latch
XMaddr31n addr3_in_b addr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr31p addr3_in_b addr3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr32n addr3_delayed addr3_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr32p addr3_delayed addr3_in_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, input delay for hold
XMaddr33n addr3_delayed open addr3_latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr33p addr3_delayed open_b addr3_latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min transfer gate
XMaddr34n addr3_latched_b addr3_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMaddr34p addr3_latched_b addr3_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nfet
XMaddr35p addr3_keep_p addr3_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr36p addr3_latched open addr3_keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr36n addr3_latched open_b addr3_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ keeper off while open
XMaddr35n addr3_keep_n addr3_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ min keeper
XMaddr37n a3 addr3_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr37p a3 addr3_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input

* access qualification
XMacc1 access_b ready access_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ four in series, settles in the low phase
XMacc2 access_mid1 ready_latched access_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ four in series
XMacc3 access_mid2 pd_latched_b access_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ four in series
XMacc4 access_mid3 en_latched vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ four in series
XMacc5 access_b ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc6 access_b ready_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc7 access_b pd_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc8 access_b en_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc9 access access_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two nand3 inputs
XMacc10 access access_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two nand3 inputs

* read pulse
XMrp1 read_drive_b clk_internal read_drive_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ clock input on top, fast rise of the pulse
XMrp2 read_drive_mid1 access read_drive_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ three in series
XMrp3 read_drive_mid2 we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ three in series
XMrp4 read_drive_b clk_internal vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast end of the pulse
XMrp5 read_drive_b access vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMrp6 read_drive_b we_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMrp7 read_pulse read_drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 nand3 inputs and wire
XMrp8 read_pulse read_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 nand3 inputs and wire

* write pulse
XMwp1 write_drive_b clk_internal write_drive_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ clock input on top, fast rise of the pulse
XMwp2 write_drive_mid1 access write_drive_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ three in series
XMwp3 write_drive_mid2 we_latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ three in series
XMwp4 write_drive_b clk_internal vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast end of the pulse
XMwp5 write_drive_b access vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMwp6 write_drive_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMwp7 write_pulse write_drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 nand3 inputs and wire
XMwp8 write_pulse write_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 nand3 inputs and wire

* precharge gate
* pchb rises from clk_n, ahead of the pulses. It falls four stages after read_pulse, one of
* them slow, so every rwl and sample are low before the precharge opens.
XMpc1 read_pulse_b read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l holds pchb until rwl and sample fall
XMpc2 read_pulse_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l holds pchb until rwl and sample fall
XMpc3 pchb_early clk_n pchb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series
XMpc4 pchb_mid read_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMpc5 pchb_early clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMpc6 pchb_early read_pulse_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMpc7 pchb_early_b pchb_early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper to the pchb driver
XMpc8 pchb_early_b pchb_early vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper to the pchb driver
XMpc9 pchb pchb_early_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 precharge gates and wire
XMpc10 pchb pchb_early_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 precharge gates and wire

* sample delay
* Long-channel inverters set the delay from read_pulse to sample. It is sized to cover the
* slowest rbl fall and sense trip with 0.3 ns to spare at ss 1.62 V -40 C.
XMsd1n sample_delay1 read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd1p sample_delay1 read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd2n sample_delay2 sample_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd2p sample_delay2 sample_delay1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd3n sample_delay3 sample_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd3p sample_delay3 sample_delay2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd4n sample_delay4 sample_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd4p sample_delay4 sample_delay3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay

* sample
XMsa1 sample_b read_pulse sample_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series, closes at the pulse end
XMsa2 sample_mid sample_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMsa3 sample_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMsa4 sample_b sample_delay4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMsa5 sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 latches and wire
XMsa6 sample sample_b vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 latches and wire

* data gate
* data_gate opens only after write_pulse has fallen, to avoid writing the next word
* into the row that is still selected.
XMdg1 write_pulse_b write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMdg2 write_pulse_b write_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMdg3 data_gate_b write_pulse_b data_gate_mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ three in series
XMdg4 data_gate_mid1 we_latched data_gate_mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 $ three in series
XMdg5 data_gate_mid2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ three in series
XMdg6 data_gate_b clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the d latches at the clk rise
XMdg7 data_gate_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 latch gates
XMdg8 data_gate_b write_pulse_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 latch gates
XMdg9 data_gate data_gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 latch gates
XMdg10 data_gate data_gate_b vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 latch gates

.ends
