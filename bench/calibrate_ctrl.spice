* ocalock_ctrl inside the calibration wrapper, in Icarus through d_cosim, with kit buffer cells at every analog pin
.include ../spice/ocalock_ctrl_pins.spice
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

* PRESETS
* Bench pins of the wrapper, set by the run's parameters; no product pin carries them.
vpe pe 0 {vdd*preset_en}
vpc3 pc3 0 {vdd*(floor(preset_code/8)-2*floor(preset_code/16))}
vpc2 pc2 0 {vdd*(floor(preset_code/4)-2*floor(preset_code/8))}
vpc1 pc1 0 {vdd*(floor(preset_code/2)-2*floor(preset_code/4))}
vpc0 pc0 0 {vdd*(floor(preset_code/1)-2*floor(preset_code/2))}
vps3 ps3 0 {vdd*(floor(preset_step/8)-2*floor(preset_step/16))}
vps2 ps2 0 {vdd*(floor(preset_step/4)-2*floor(preset_step/8))}
vps1 ps1 0 {vdd*(floor(preset_step/2)-2*floor(preset_step/4))}
vps0 ps0 0 {vdd*(floor(preset_step/1)-2*floor(preset_step/2))}
vpb10 pb10 0 {vdd*(floor(preset_below/1024)-2*floor(preset_below/2048))}
vpb9 pb9 0 {vdd*(floor(preset_below/512)-2*floor(preset_below/1024))}
vpb8 pb8 0 {vdd*(floor(preset_below/256)-2*floor(preset_below/512))}
vpb7 pb7 0 {vdd*(floor(preset_below/128)-2*floor(preset_below/256))}
vpb6 pb6 0 {vdd*(floor(preset_below/64)-2*floor(preset_below/128))}
vpb5 pb5 0 {vdd*(floor(preset_below/32)-2*floor(preset_below/64))}
vpb4 pb4 0 {vdd*(floor(preset_below/16)-2*floor(preset_below/32))}
vpb3 pb3 0 {vdd*(floor(preset_below/8)-2*floor(preset_below/16))}
vpb2 pb2 0 {vdd*(floor(preset_below/4)-2*floor(preset_below/8))}
vpb1 pb1 0 {vdd*(floor(preset_below/2)-2*floor(preset_below/4))}
vpb0 pb0 0 {vdd*(floor(preset_below/1)-2*floor(preset_below/2))}
vpa10 pa10 0 {vdd*(floor(preset_above/1024)-2*floor(preset_above/2048))}
vpa9 pa9 0 {vdd*(floor(preset_above/512)-2*floor(preset_above/1024))}
vpa8 pa8 0 {vdd*(floor(preset_above/256)-2*floor(preset_above/512))}
vpa7 pa7 0 {vdd*(floor(preset_above/128)-2*floor(preset_above/256))}
vpa6 pa6 0 {vdd*(floor(preset_above/64)-2*floor(preset_above/128))}
vpa5 pa5 0 {vdd*(floor(preset_above/32)-2*floor(preset_above/64))}
vpa4 pa4 0 {vdd*(floor(preset_above/16)-2*floor(preset_above/32))}
vpa3 pa3 0 {vdd*(floor(preset_above/8)-2*floor(preset_above/16))}
vpa2 pa2 0 {vdd*(floor(preset_above/4)-2*floor(preset_above/8))}
vpa1 pa1 0 {vdd*(floor(preset_above/2)-2*floor(preset_above/4))}
vpa0 pa0 0 {vdd*(floor(preset_above/1)-2*floor(preset_above/2))}

* LOGIC
ain [pe pc3 pc2 pc1 pc0 ps3 ps2 ps1 ps0 pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 pa10 pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 in20 in19 in18 in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0]
+ [preset30 preset29 preset28 preset27 preset26 preset25 preset24 preset23 preset22 preset21 preset20 preset19 preset18 preset17 preset16 preset15 preset14 preset13 preset12 preset11 preset10 preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] ctrl_in
actrl [preset30 preset29 preset28 preset27 preset26 preset25 preset24 preset23 preset22 preset21 preset20 preset19 preset18 preset17 preset16 preset15 preset14 preset13 preset12 preset11 preset10 preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] ctrl_logic
aout [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [out7 out6 out5 out4 out3 out2 out1 out0] ctrl_out

.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/calibrate/calibrate_chain.vvp"] delay=1p
.ends ocalock_ctrl
