* control
.subckt input_latch d open open_b latched latched_b vddp vss
XMin1n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin1p d_b d vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin2n d_delayed d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin2p d_delayed d_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn d_delayed open latched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp d_delayed open_b latched vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon latched_b latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMop latched_b latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp1 keep_p latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMkp2 latched open keep_p vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMkn2 latched open_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMkn1 keep_n latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends input_latch

.subckt control clk en we pd addr0 addr1 addr2 addr3 ready discharge a0 a1 a2 a3 pchb read_pulse write_pulse data_gate data_gate_b sample vddp vss
XMclk1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclk1p clk_n clk vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMclk2n clk_internal clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclk2p clk_internal clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMopen1 open clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMopen2 open read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMopen3 open write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMopen4 open_mid1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMopen5 open_mid2 read_pulse open_mid1 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMopen6 open write_pulse open_mid2 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMopen7 open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMopen8 open_b open vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlatch_en en open open_b en_latched en_latched_b vddp vss input_latch
Xlatch_we we open open_b we_latched we_latched_b vddp vss input_latch
Xlatch_pd pd open open_b pd_latched pd_latched_b vddp vss input_latch
Xlatch_ready ready open open_b ready_latched ready_latched_b vddp vss input_latch
Xlatch_addr0 addr0 open open_b addr0_latched addr0_latched_b vddp vss input_latch
Xlatch_addr1 addr1 open open_b addr1_latched addr1_latched_b vddp vss input_latch
Xlatch_addr2 addr2 open open_b addr2_latched addr2_latched_b vddp vss input_latch
Xlatch_addr3 addr3 open open_b addr3_latched addr3_latched_b vddp vss input_latch
XMaddr07n a0 addr0_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaddr07p a0 addr0_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMaddr17n a1 addr1_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaddr17p a1 addr1_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMaddr27n a2 addr2_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaddr27p a2 addr2_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMaddr37n a3 addr3_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaddr37p a3 addr3_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMacc1 access_b ready access_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMacc2 access_mid1 ready_latched access_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMacc3 access_mid2 pd_latched_b access_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMacc4 access_mid3 en_latched vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMacc5 access_b ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacc6 access_b ready_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacc7 access_b pd_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacc8 access_b en_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacc9 access access_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacc10 access access_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrp1 read_drive_b clk_internal read_drive_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMrp2 read_drive_mid1 access read_drive_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMrp3 read_drive_mid2 we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMrp4 read_drive_b clk_internal vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrp5 read_drive_b access vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp6 read_drive_b we_latched_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp7 read_pulse read_drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrp8 read_pulse read_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwp1 write_drive_b clk_internal write_drive_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMwp2 write_drive_mid1 access write_drive_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMwp3 write_drive_mid2 we_latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMwp4 write_drive_b clk_internal vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwp5 write_drive_b access vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwp6 write_drive_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwp7 write_pulse write_drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwp8 write_pulse write_drive_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpc1 read_pulse_b read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc2 read_pulse_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc3 pchb_early clk_n pchb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMpc4 pchb_mid read_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMpc5 pchb_early clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpc6 pchb_early read_pulse_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpc7 pchb_early_b pchb_early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpc8 pchb_early_b pchb_early vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpc9 pchb pchb_early_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpc10 pchb pchb_early_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsd1n sample_delay1 read_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd1p sample_delay1 read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd2n sample_delay2 sample_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd2p sample_delay2 sample_delay1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd3n sample_delay3 sample_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd3p sample_delay3 sample_delay2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd4n sample_delay4 sample_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd4p sample_delay4 sample_delay3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsa1 sample_b read_pulse sample_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMsa2 sample_mid sample_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMsa3 sample_b read_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsa4 sample_b sample_delay4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsa5 sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa6 sample sample_b vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdg1 write_pulse_b write_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdg2 write_pulse_b write_pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdg3 data_gate_b write_pulse_b data_gate_mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMdg4 data_gate_mid1 we_latched data_gate_mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMdg5 data_gate_mid2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XMdg6 data_gate_b clk_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdg7 data_gate_b we_latched vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdg8 data_gate_b write_pulse_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdg9 data_gate data_gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdg10 data_gate data_gate_b vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold_pchb pchb discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_read read_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_write write_pulse discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_sample sample discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends control
