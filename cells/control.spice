.subckt control clk en we pd addr0 addr1 addr2 addr3 ready discharge a0 a1 a2 a3 pchb read_pulse write_pulse data_gate data_gate_b sample sample_b vddp vss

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

* input latches
Xlatch_en en open open_b en_latched en_latched_b vddp vss input_latch
Xlatch_we we open open_b we_latched we_latched_b vddp vss input_latch
Xlatch_pd pd open open_b pd_latched pd_latched_b vddp vss input_latch
* ready is latched as well as used directly. The latch keeps a rise of ready near the
* falling edge from starting a late pulse, and the direct input ends a pulse at once
* if ready falls on a reset.
Xlatch_ready ready open open_b ready_latched ready_latched_b vddp vss input_latch
Xlatch_addr0 addr0 open open_b addr0_latched addr0_latched_b vddp vss input_latch
Xlatch_addr1 addr1 open open_b addr1_latched addr1_latched_b vddp vss input_latch
Xlatch_addr2 addr2 open open_b addr2_latched addr2_latched_b vddp vss input_latch
Xlatch_addr3 addr3 open open_b addr3_latched addr3_latched_b vddp vss input_latch

* address drivers
XMaddr07n a0 addr0_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr07p a0 addr0_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input
XMaddr17n a1 addr1_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr17p a1 addr1_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input
XMaddr27n a2 addr2_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one predecoder input
XMaddr27p a2 addr2_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one predecoder input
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
XMsa1 sample_drive_b read_pulse sample_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series, closes at the pulse end
XMsa2 sample_mid sample_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMsa3 sample_drive_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMsa4 sample_drive_b sample_delay4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
XMsa5 sample sample_drive_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 latch input gates and wire
XMsa6 sample sample_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 latch input gates and wire

* sample complement
XMsb1 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 latch input gates and wire
XMsb2 sample_b sample vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 latch input gates and wire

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

* power-down holds
* These nodes sit low when vddp is discharged, and their drivers lose their gate drive
* with vddp, so the gates that they drive would couple them below vss. discharge comes
* from the vdd domain and holds them at vss exactly while the header is off.
XMhold_pchb pchb discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds a node that is already low
XMhold_read read_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_write write_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_sample sample discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above

.ends
