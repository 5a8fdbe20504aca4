* ocalock LO macro
.subckt ocalock vdd vss iref enable clk_ref rst_n band_ovr_en
+ band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ vtune lo_p lo_n clk_count band_3 band_2 band_1 band_0 ready

* LOGIC
* The enables leave the logic combinationally, so enable never waits for clk_ref.
xctrl vdd vss enable rst_n clk_ref clk_count band_ovr_en band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ en enb band_3 band_2 band_1 band_0 mid ready ocalock_ctrl
xmidinv mid vss vss vdd vdd midb sky130_fd_sc_hd__inv_2

* BIAS
xbias vdd vss iref en enb ib_vco ib_buf ib_ilfd ib_cml1 ib_cml2 ib_cml3 ib_c2c ib_tune bias

* FINE TUNE
xtune vdd vss vtune vctl mid midb en ib_tune tune_hold

* VCO, BUFFER AND DIVIDER
xcore vdd vss vctl lo_p lo_n ib_vco ib_buf ib_ilfd en enb band_0 band_1 band_2 band_3 lo_core

* COUNTER CLOCK
xdiv vdd vss lo_p lo_n clk_count ib_cml1 ib_cml2 ib_cml3 ib_c2c en enb divider_chain

* WIRE ESTIMATES
* Bias lines cross the macro, about 300 um of metal 2 each.
cw_ib_vco ib_vco vss 15f
cw_ib_buf ib_buf vss 15f
cw_ib_ilfd ib_ilfd vss 15f
cw_ib_cml1 ib_cml1 vss 15f
cw_ib_cml2 ib_cml2 vss 15f
cw_ib_cml3 ib_cml3 vss 15f
cw_ib_c2c ib_c2c vss 15f
cw_ib_tune ib_tune vss 15f
cw_vctl vctl vss 20f
cw_en en vss 40f
cw_enb enb vss 40f
cw_band0 band_0 vss 20f
cw_band1 band_1 vss 20f
cw_band2 band_2 vss 20f
cw_band3 band_3 vss 20f
cw_clk_count clk_count vss 10f
.ends ocalock
