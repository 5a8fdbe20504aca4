* ocalock_ctrl in Icarus through d_cosim, with kit buffer cells at every analog pin
.include ocalock_ctrl_pins.spice
.subckt ocalock_ctrl vdd vss enable rst_n clk_ref clk_count band_ovr_en
+ band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ analog_en analog_en_b band_3 band_2 band_1 band_0 tune_mid ready

* PINS
xpins vdd vss enable rst_n clk_ref clk_count band_ovr_en
+ band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ analog_en analog_en_b band_3 band_2 band_1 band_0 tune_mid ready
+ in20 in19 in18 in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out7 out6 out5 out4 out3 out2 out1 out0 ocalock_ctrl_pins

* LOGIC
ain [in20 in19 in18 in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0]
+ [din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] ctrl_in
actrl [din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] ctrl_logic
aout [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [out7 out6 out5 out4 out3 out2 out1 out0] ctrl_out

.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ocalock_ctrl.vvp"] delay=1p
.ends ocalock_ctrl
