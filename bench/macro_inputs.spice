* Supply, inputs and loads of the whole macro, shared by its benches.
* Parameters: t_en (enable edge; past the record end for power-down), band, override, vtune_level.

* SUPPLY
vsupply vdd 0 {vdd}

* MACRO
xdut vdd 0 iref enable clk_ref rst_n band_ovr_en
+ band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ vtune lo_p lo_n clk_count band_3 band_2 band_1 band_0 ready ocalock

* REFERENCE CURRENT
* The source turns on with enable and has 1 MOhm and 100 fF of its own.
iref vdd iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
rref vdd iref 1meg
cref iref 0 100f

* CONTROLS
venable enable_drive 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
renable enable_drive enable 200
vclk clk_drive 0 pulse(0 {vdd} 4n 200p 200p 15.425n 31.25n)
rclk clk_drive clk_ref 200
vrst rst_drive 0 {vdd}
rrst rst_drive rst_n 1k
vovr ovr_drive 0 {vdd*override}
rovr ovr_drive band_ovr_en 1k
vband3 band3_drive 0 {vdd*floor(band/8)}
vband2 band2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0_drive 0 {vdd*(band-2*floor(band/2))}
rband3 band3_drive band_ovr_3 1k
rband2 band2_drive band_ovr_2 1k
rband1 band1_drive band_ovr_1 1k
rband0 band0_drive band_ovr_0 1k

* TARGET 2440 MHz
vmhz11 lo_mhz_11 0 {vdd}
vmhz10 lo_mhz_10 0 0
vmhz9 lo_mhz_9 0 0
vmhz8 lo_mhz_8 0 {vdd}
vmhz7 lo_mhz_7 0 {vdd}
vmhz6 lo_mhz_6 0 0
vmhz5 lo_mhz_5 0 0
vmhz4 lo_mhz_4 0 0
vmhz3 lo_mhz_3 0 {vdd}
vmhz2 lo_mhz_2 0 0
vmhz1 lo_mhz_1 0 0
vmhz0 lo_mhz_0 0 0

* FINE TUNE
vtune tune_drive 0 {vtune_level}
rtune tune_drive vtune 1k

* LOADS
clo_p lo_p 0 50f
clo_n lo_n 0 50f
cclk clk_count 0 10f
