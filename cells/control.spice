.subckt control clk en we pd addr0 addr1 addr2 addr3 ready discharge a0 a1 a2 a3 pchb read_pulse write_pulse data_gate data_gate_b sample sample_b vddp vss

* en latch enable
* The latches open only once both pulses have fallen, so a new address or we never reaches a
* wordline gate while its pulse is still high. clk drives the gates here and in the pulse nands
* directly, with no buffer that would switch in every cycle.
XMen_open1 open_en clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one latch, closes fast at the clk rise
XMen_open2 open_en read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, opening is not critical
XMen_open3 open_en write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, opening is not critical
XMen_open4 en_open_mid1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ three in series, slow open is fine
XMen_open5 en_open_mid2 read_pulse en_open_mid1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ three in series
XMen_open6 open_en write_pulse en_open_mid2 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ three in series
XMen_open7 open_en_b open_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one latch
XMen_open8 open_en_b open_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one latch, fast close

* access latch enable
* The other seven latches close only at an edge that takes en high. In a cycle with en low
* they stay open, so a clock with no access pending moves none of their gates.
XMopen1 open clk open_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ fast close at the clk rise
XMopen2 open read_pulse open_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min, opening is not critical
XMopen3 open write_pulse open_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ min, opening is not critical
XMopen4 open_mid en_latched vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ static within a cycle, in series with the clock
XMopen5 open en_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latches open while en is low
XMopen6 open_mid1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ three in series, slow open is fine
XMopen7 open_mid2 read_pulse open_mid1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ three in series
XMopen8 open write_pulse open_mid2 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ three in series
XMopen9 open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ seven latches
XMopen10 open_b open vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ seven latches, fast close

* input latches
Xlatch_en en open_en open_en_b en_latched en_latched_b vddp vss input_latch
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
XMacc5 access_b ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, fast end of a pulse when ready falls
XMacc6 access_b ready_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc7 access_b pd_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMacc8 access_b en_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* read and write enables
XMre1 read_enable access_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one nand2 input
XMre2 read_enable we_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one nand2 input
XMre3 read_enable_mid access_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMre4 read_enable we_latched read_enable_mid vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series
XMwe1 write_enable access_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one nand2 input
XMwe2 write_enable we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one nand2 input
XMwe3 write_enable_mid access_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMwe4 write_enable we_latched_b write_enable_mid vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series

* read pulse
XMrp1 read_go_b clk read_go_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ clock input on top, fast rise of the pulse
XMrp2 read_go_mid read_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMrp3 read_go_b clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast end of the pulse
XMrp4 read_go_b read_enable vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMrp5 read_pulse read_go_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four select nands, the sample nand and two latch enables
XMrp6 read_pulse read_go_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four select nands, the sample nand and two latch enables

* write pulse
XMwp1 write_go_b clk write_go_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ clock input on top, fast rise of the pulse
XMwp2 write_go_mid write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series
XMwp3 write_go_b clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, ends the pulse
XMwp4 write_go_b write_enable vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMwp5 write_pulse write_go_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 nand3 inputs, 32 pull-downs and wire
XMwp6 write_pulse write_go_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 nand3 inputs, 32 pull-downs and wire

* precharge gate
* pchb rises only in a read, from read_go_b, two stages ahead of rwl. sample_b holds it high
* until sample has fallen, so the precharge opens two stages after every rwl is low.
XMpc1 pchb_early read_go_b pchb_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ two in series, leads rwl by two stages
XMpc2 pchb_mid sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ two in series
XMpc3 pchb_early read_go_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one inverter load
XMpc4 pchb_early sample_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one inverter load
XMpc5 pchb_early_b pchb_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper to the pchb driver
XMpc6 pchb_early_b pchb_early vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper to the pchb driver
XMpc7 pchb pchb_early_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 precharge gates and wire, a slow fall lets the sense inverters conduct
XMpc8 pchb pchb_early_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 16 precharge gates and wire, high before rwl

* sample delay
* Long-channel devices set the delay from read_go_b to sample. In each stage only the device
* that moves on the rising edge of sample is long, and the other, which resets the stage in the
* low phase, stays short to keep the gate load down. The nfet stage is the longer one so that
* the chain slows with the nfets as the read stack does. The sample margin is smallest at fs
* 1.98 V -40 C, where the pfets are fast and the nfets slow.
XMsd1p sample_delay1 read_go_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd1n sample_delay1 read_go_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only
XMsd2n sample_delay2 sample_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay, longer than the pfets
XMsd2p sample_delay2 sample_delay1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only
XMsd3p sample_delay3 sample_delay2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the delay
XMsd3n sample_delay3 sample_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only

* sample
XMsa1 sample_drive_b sample_delay3 sample_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ two in series, delayed input on top
XMsa2 sample_mid read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ two in series
XMsa3 sample_drive_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes at the pulse end
XMsa4 sample_drive_b sample_delay3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMsa5 sample sample_drive_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 16 latch input gates
XMsa6 sample sample_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 16 latch input gates

* sample complement
XMsb1 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 16 latch input gates and the pchb nand
XMsb2 sample_b sample vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 latch input gates and the pchb nand

* data gate
* data_gate closes at the edge of a write only and opens after write_pulse has fallen, to avoid
* writing the next word into the row that is still selected.
XMdg1 write_pulse_b write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMdg2 write_pulse_b write_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMdg3 data_gate_b write_pulse_b data_gate_mid1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ three in series, open within the setup time of a we that rises
XMdg4 data_gate_mid1 we_latched data_gate_mid2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97 $ three in series
XMdg5 data_gate_mid2 write_go_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ three in series
XMdg6 data_gate_b write_go_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ closes the d latches before d_delayed moves after the hold time
XMdg7 data_gate_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, moves only when we changes
XMdg8 data_gate_b write_pulse_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as long as write_go_b is high
XMdg9 data_gate data_gate_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 latch gates and their rail
XMdg10 data_gate data_gate_b vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 latch gates and their rail

* power-down holds
* These nodes sit low when vddp is discharged, and their drivers lose their gate drive
* with vddp, so the gates that they drive would couple them below vss. discharge comes
* from the vdd domain and holds them at vss exactly while the header is off.
XMhold_pchb pchb discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, only holds a node that is already low
XMhold_read read_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_write write_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_sample sample discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_read_enable read_enable discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_write_enable write_enable discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_pchb_early pchb_early discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_delay1 sample_delay1 discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above
XMhold_delay3 sample_delay3 discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, as above

.ends
