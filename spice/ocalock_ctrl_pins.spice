* The logic's analog boundary: a kit buffer cell at every pin of ocalock_ctrl,
* shared by its d_cosim view and by the calibration bench's wrapper of it.
.subckt ocalock_ctrl_pins vdd vss enable rst_n clk_ref clk_count band_ovr_en
+ band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ analog_en analog_en_b band_3 band_2 band_1 band_0 tune_mid ready
+ in20 in19 in18 in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out7 out6 out5 out4 out3 out2 out1 out0

* INPUT BUFFERS
xin20 enable vss vss vdd vdd in20 sky130_fd_sc_hd__buf_1
xin19 rst_n vss vss vdd vdd in19 sky130_fd_sc_hd__buf_1
xin18 clk_ref vss vss vdd vdd in18 sky130_fd_sc_hd__buf_1
xin17 clk_count vss vss vdd vdd in17 sky130_fd_sc_hd__buf_1
xin16 band_ovr_en vss vss vdd vdd in16 sky130_fd_sc_hd__buf_1
xin15 band_ovr_3 vss vss vdd vdd in15 sky130_fd_sc_hd__buf_1
xin14 band_ovr_2 vss vss vdd vdd in14 sky130_fd_sc_hd__buf_1
xin13 band_ovr_1 vss vss vdd vdd in13 sky130_fd_sc_hd__buf_1
xin12 band_ovr_0 vss vss vdd vdd in12 sky130_fd_sc_hd__buf_1
xin11 lo_mhz_11 vss vss vdd vdd in11 sky130_fd_sc_hd__buf_1
xin10 lo_mhz_10 vss vss vdd vdd in10 sky130_fd_sc_hd__buf_1
xin9 lo_mhz_9 vss vss vdd vdd in9 sky130_fd_sc_hd__buf_1
xin8 lo_mhz_8 vss vss vdd vdd in8 sky130_fd_sc_hd__buf_1
xin7 lo_mhz_7 vss vss vdd vdd in7 sky130_fd_sc_hd__buf_1
xin6 lo_mhz_6 vss vss vdd vdd in6 sky130_fd_sc_hd__buf_1
xin5 lo_mhz_5 vss vss vdd vdd in5 sky130_fd_sc_hd__buf_1
xin4 lo_mhz_4 vss vss vdd vdd in4 sky130_fd_sc_hd__buf_1
xin3 lo_mhz_3 vss vss vdd vdd in3 sky130_fd_sc_hd__buf_1
xin2 lo_mhz_2 vss vss vdd vdd in2 sky130_fd_sc_hd__buf_1
xin1 lo_mhz_1 vss vss vdd vdd in1 sky130_fd_sc_hd__buf_1
xin0 lo_mhz_0 vss vss vdd vdd in0 sky130_fd_sc_hd__buf_1

* OUTPUT BUFFERS
xout7 out7 vss vss vdd vdd analog_en sky130_fd_sc_hd__buf_8
xout6 out6 vss vss vdd vdd analog_en_b sky130_fd_sc_hd__buf_8
xout5 out5 vss vss vdd vdd band_3 sky130_fd_sc_hd__buf_4
xout4 out4 vss vss vdd vdd band_2 sky130_fd_sc_hd__buf_4
xout3 out3 vss vss vdd vdd band_1 sky130_fd_sc_hd__buf_4
xout2 out2 vss vss vdd vdd band_0 sky130_fd_sc_hd__buf_4
xout1 out1 vss vss vdd vdd tune_mid sky130_fd_sc_hd__buf_2
xout0 out0 vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends ocalock_ctrl_pins

* Bridge thresholds sit at mid-supply after the kit buffers, so the bridges
* add 1 ps and the buffers carry the real delay and edges.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
