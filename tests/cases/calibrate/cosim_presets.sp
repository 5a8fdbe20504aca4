* calibration wrapper through d_cosim alone, with ideal buffers in place of the kit cells
.param vdd=1.8
.param preset_en=1 preset_code=8 preset_step=4 preset_below=947 preset_above=1234

.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
bx x vgnd v={v(a)}
.ends
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bx x vgnd v={v(a)}
.ends
.subckt sky130_fd_sc_hd__buf_4 a vgnd vnb vpb vpwr x
bx x vgnd v={v(a)}
.ends
.subckt sky130_fd_sc_hd__buf_8 a vgnd vnb vpb vpwr x
bx x vgnd v={v(a)}
.ends

.include calibrate_ctrl.spice

* 2440 MHz, enable at 2 ns, clk_ref from 4 ns, no clk_count
xctrl vdd 0 enable rst_n clk_ref 0 0 0 0 0 0
+ vdd 0 0 vdd vdd 0 0 0 vdd 0 0 0
+ analog_en analog_en_b band_3 band_2 band_1 band_0 tune_mid ready ocalock_ctrl
vsupply vdd 0 {vdd}
venable enable 0 pwl(0 0 2n 0 2.1n {vdd})
vrst rst_n 0 {vdd}
vclk clk_ref 0 pulse(0 {vdd} 4n 200p 200p 15.425n 31.25n)

.control
tran 100p 200n
meas tran band3 find v(band_3) at=40n
meas tran band2_early find v(band_2) at=40n
meas tran band2 find v(band_2) at=190n
meas tran band1 find v(band_1) at=190n
meas tran band0 find v(band_0) at=190n
.endc
.end
