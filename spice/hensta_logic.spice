* hensta_logic, generated from rtl/hensta_logic.sv by python3 scripts/gen_logic_spice.py, do not edit
.subckt hensta_logic VDD VSS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE T1 T2 T3 T4 T5 T6 T7 T1_B T2_B T3_B T4_B T5_B T6_B T7_B B0 B1 B2 B3 B4 B0_B B1_B B2_B B3_B B4_B GAIN4 GAIN4_B

* register, drive 2 because each flop drives a DAC switch line
XB0 CLK_buffered CODE0 RST_N_buffered VSS VSS VDD VDD B0 sky130_fd_sc_hd__dfrtp_2
XB0_B CLK_buffered B0_B_next RST_N_buffered VSS VSS VDD VDD B0_B sky130_fd_sc_hd__dfstp_2
XB1 CLK_buffered CODE1 RST_N_buffered VSS VSS VDD VDD B1 sky130_fd_sc_hd__dfrtp_2
XB1_B CLK_buffered B1_B_next RST_N_buffered VSS VSS VDD VDD B1_B sky130_fd_sc_hd__dfstp_2
XB2 CLK_buffered CODE2 RST_N_buffered VSS VSS VDD VDD B2 sky130_fd_sc_hd__dfrtp_2
XB2_B CLK_buffered B2_B_next RST_N_buffered VSS VSS VDD VDD B2_B sky130_fd_sc_hd__dfstp_2
XB3 CLK_buffered CODE3 RST_N_buffered VSS VSS VDD VDD B3 sky130_fd_sc_hd__dfrtp_2
XB3_B CLK_buffered B3_B_next RST_N_buffered VSS VSS VDD VDD B3_B sky130_fd_sc_hd__dfstp_2
XB4 CLK_buffered CODE4 RST_N_buffered VSS VSS VDD VDD B4 sky130_fd_sc_hd__dfrtp_2
XB4_B CLK_buffered B4_B_next RST_N_buffered VSS VSS VDD VDD B4_B sky130_fd_sc_hd__dfstp_2
XGAIN4 CLK_buffered RANGE RST_N_buffered VSS VSS VDD VDD GAIN4 sky130_fd_sc_hd__dfrtp_2
XGAIN4_B CLK_buffered GAIN4_B_next RST_N_buffered VSS VSS VDD VDD GAIN4_B sky130_fd_sc_hd__dfstp_2
XT1 CLK_buffered thermometer1 RST_N_buffered VSS VSS VDD VDD T1 sky130_fd_sc_hd__dfrtp_2
XT1_B CLK_buffered T1_B_next RST_N_buffered VSS VSS VDD VDD T1_B sky130_fd_sc_hd__dfstp_2
XT2 CLK_buffered thermometer2 RST_N_buffered VSS VSS VDD VDD T2 sky130_fd_sc_hd__dfrtp_2
XT2_B CLK_buffered T2_B_next RST_N_buffered VSS VSS VDD VDD T2_B sky130_fd_sc_hd__dfstp_2
XT3 CLK_buffered thermometer3 RST_N_buffered VSS VSS VDD VDD T3 sky130_fd_sc_hd__dfrtp_2
XT3_B CLK_buffered T3_B_next RST_N_buffered VSS VSS VDD VDD T3_B sky130_fd_sc_hd__dfstp_2
XT4 CLK_buffered CODE7 RST_N_buffered VSS VSS VDD VDD T4 sky130_fd_sc_hd__dfrtp_2
XT4_B CLK_buffered T4_B_next RST_N_buffered VSS VSS VDD VDD T4_B sky130_fd_sc_hd__dfstp_2
XT5 CLK_buffered thermometer5 RST_N_buffered VSS VSS VDD VDD T5 sky130_fd_sc_hd__dfrtp_2
XT5_B CLK_buffered T5_B_next RST_N_buffered VSS VSS VDD VDD T5_B sky130_fd_sc_hd__dfstp_2
XT6 CLK_buffered thermometer6 RST_N_buffered VSS VSS VDD VDD T6 sky130_fd_sc_hd__dfrtp_2
XT6_B CLK_buffered T6_B_next RST_N_buffered VSS VSS VDD VDD T6_B sky130_fd_sc_hd__dfstp_2
XT7 CLK_buffered thermometer7 RST_N_buffered VSS VSS VDD VDD T7 sky130_fd_sc_hd__dfrtp_2
XT7_B CLK_buffered T7_B_next RST_N_buffered VSS VSS VDD VDD T7_B sky130_fd_sc_hd__dfstp_2

* clock and reset buffers, drive 4 for 26 flops
XCLK_buffered CLK VSS VSS VDD VDD CLK_buffered sky130_fd_sc_hd__clkbuf_4
XRST_N_buffered RST_N VSS VSS VDD VDD RST_N_buffered sky130_fd_sc_hd__clkbuf_4

* decoder and complement inputs, each drives flop D pins only
XB0_B_next CODE0 VSS VSS VDD VDD B0_B_next sky130_fd_sc_hd__clkinv_1
XB1_B_next CODE1 VSS VSS VDD VDD B1_B_next sky130_fd_sc_hd__clkinv_1
XB2_B_next CODE2 VSS VSS VDD VDD B2_B_next sky130_fd_sc_hd__clkinv_1
XB3_B_next CODE3 VSS VSS VDD VDD B3_B_next sky130_fd_sc_hd__clkinv_1
XB4_B_next CODE4 VSS VSS VDD VDD B4_B_next sky130_fd_sc_hd__clkinv_1
XGAIN4_B_next RANGE VSS VSS VDD VDD GAIN4_B_next sky130_fd_sc_hd__clkinv_1
XT1_B_next CODE6 CODE7 CODE5 VSS VSS VDD VDD T1_B_next sky130_fd_sc_hd__nor3_1
XT2_B_next CODE6 CODE7 VSS VSS VDD VDD T2_B_next sky130_fd_sc_hd__nor2_1
XT3_B_next CODE6 CODE5 CODE7 VSS VSS VDD VDD T3_B_next sky130_fd_sc_hd__a21oi_1
XT4_B_next CODE7 VSS VSS VDD VDD T4_B_next sky130_fd_sc_hd__clkinv_1
XT5_B_next CODE6 CODE5 CODE7 VSS VSS VDD VDD T5_B_next sky130_fd_sc_hd__o21ai_0
XT6_B_next CODE6 CODE7 VSS VSS VDD VDD T6_B_next sky130_fd_sc_hd__nand2_1
XT7_B_next CODE6 CODE7 CODE5 VSS VSS VDD VDD T7_B_next sky130_fd_sc_hd__nand3_1
Xthermometer1 CODE6 CODE7 CODE5 VSS VSS VDD VDD thermometer1 sky130_fd_sc_hd__or3_1
Xthermometer2 CODE6 CODE7 VSS VSS VDD VDD thermometer2 sky130_fd_sc_hd__or2_0
Xthermometer3 CODE6 CODE5 CODE7 VSS VSS VDD VDD thermometer3 sky130_fd_sc_hd__a21o_1
Xthermometer5 CODE6 CODE5 CODE7 VSS VSS VDD VDD thermometer5 sky130_fd_sc_hd__o21a_1
Xthermometer6 CODE6 CODE7 VSS VSS VDD VDD thermometer6 sky130_fd_sc_hd__and2_0
Xthermometer7 CODE6 CODE7 CODE5 VSS VSS VDD VDD thermometer7 sky130_fd_sc_hd__and3_1

* wire load, estimated
Cwire_B0 B0 VSS 1f
Cwire_B0_B B0_B VSS 1f
Cwire_B0_B_next B0_B_next VSS 2f
Cwire_B1 B1 VSS 1f
Cwire_B1_B B1_B VSS 1f
Cwire_B1_B_next B1_B_next VSS 2f
Cwire_B2 B2 VSS 1f
Cwire_B2_B B2_B VSS 1f
Cwire_B2_B_next B2_B_next VSS 2f
Cwire_B3 B3 VSS 1f
Cwire_B3_B B3_B VSS 1f
Cwire_B3_B_next B3_B_next VSS 2f
Cwire_B4 B4 VSS 1f
Cwire_B4_B B4_B VSS 1f
Cwire_B4_B_next B4_B_next VSS 2f
Cwire_CLK CLK VSS 1f
Cwire_CLK_buffered CLK_buffered VSS 27f
Cwire_CODE0 CODE0 VSS 2f
Cwire_CODE1 CODE1 VSS 2f
Cwire_CODE2 CODE2 VSS 2f
Cwire_CODE3 CODE3 VSS 2f
Cwire_CODE4 CODE4 VSS 2f
Cwire_CODE5 CODE5 VSS 8f
Cwire_CODE6 CODE6 VSS 12f
Cwire_CODE7 CODE7 VSS 14f
Cwire_GAIN4 GAIN4 VSS 1f
Cwire_GAIN4_B GAIN4_B VSS 1f
Cwire_GAIN4_B_next GAIN4_B_next VSS 2f
Cwire_RANGE RANGE VSS 2f
Cwire_RST_N RST_N VSS 1f
Cwire_RST_N_buffered RST_N_buffered VSS 27f
Cwire_T1 T1 VSS 1f
Cwire_T1_B T1_B VSS 1f
Cwire_T1_B_next T1_B_next VSS 2f
Cwire_T2 T2 VSS 1f
Cwire_T2_B T2_B VSS 1f
Cwire_T2_B_next T2_B_next VSS 2f
Cwire_T3 T3 VSS 1f
Cwire_T3_B T3_B VSS 1f
Cwire_T3_B_next T3_B_next VSS 2f
Cwire_T4 T4 VSS 1f
Cwire_T4_B T4_B VSS 1f
Cwire_T4_B_next T4_B_next VSS 2f
Cwire_T5 T5 VSS 1f
Cwire_T5_B T5_B VSS 1f
Cwire_T5_B_next T5_B_next VSS 2f
Cwire_T6 T6 VSS 1f
Cwire_T6_B T6_B VSS 1f
Cwire_T6_B_next T6_B_next VSS 2f
Cwire_T7 T7 VSS 1f
Cwire_T7_B T7_B VSS 1f
Cwire_T7_B_next T7_B_next VSS 2f
Cwire_thermometer1 thermometer1 VSS 2f
Cwire_thermometer2 thermometer2 VSS 2f
Cwire_thermometer3 thermometer3 VSS 2f
Cwire_thermometer5 thermometer5 VSS 2f
Cwire_thermometer6 thermometer6 VSS 2f
Cwire_thermometer7 thermometer7 VSS 2f
.ends
