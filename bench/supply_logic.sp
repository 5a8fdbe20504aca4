* ocalock_ctrl alone on kit-cell transistors, counting at the highest clk_count
.include ../build/logic/ocalock_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
xctrl vdd 0 enable rst_n clk_ref clk_count band_ovr_en band_ovr_3 band_ovr_2 band_ovr_1 band_ovr_0
+ lo_mhz_11 lo_mhz_10 lo_mhz_9 lo_mhz_8 lo_mhz_7 lo_mhz_6 lo_mhz_5 lo_mhz_4 lo_mhz_3 lo_mhz_2 lo_mhz_1 lo_mhz_0
+ analog_en analog_en_b band_3 band_2 band_1 band_0 tune_mid ready ocalock_ctrl

* INPUTS
* clk_count at 5.4 GHz / 16, the fastest the counter sees. It starts a few
* cycles before the first count window opens (222.9 ns), because each of its
* edges costs as much CPU time as the whole lead-in without it.
venable enable_drive 0 pwl(0 0 2n 0 2.1n {vdd})
renable enable_drive enable 200
vclk clk_drive 0 pulse(0 {vdd} 4n 200p 200p 15.425n 31.25n)
rclk clk_drive clk_ref 200
vcount count_drive 0 pulse(0 {vdd} 210n 50p 50p 1.3315n 2.963n)
rcount count_drive clk_count 200
vrst rst_n 0 {vdd}
vovr band_ovr_en 0 0
vband3 band_ovr_3 0 {vdd}
vband2 band_ovr_2 0 0
vband1 band_ovr_1 0 0
vband0 band_ovr_0 0 0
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

* LOADS
* Each output drives about 100 fF of analog gates and wire.
cen analog_en 0 100f
cenb analog_en_b 0 100f
cb3 band_3 0 100f
cb2 band_2 0 100f
cb1 band_1 0 100f
cb0 band_0 0 100f
cmid tune_mid 0 20f
cready ready 0 20f

.control
set num_threads=1
save i(vsupply)
* The step may grow to 500 ps, which read 0.108 mA where 100 ps read 0.107 mA
* in 40% less CPU time.
tran 10p 286n 0 500p
* One whole reference cycle inside the first count window, which opens on the
* 8th reference edge (222.9 ns). It holds about 10 clk_count cycles and the
* reference-domain step of the search.
meas tran idd_avg avg i(vsupply) from=254.1n to=285.35n
let idd_logic_ma = -idd_avg*1e3
echo "idd_logic_ma = $&idd_logic_ma"
.endc
.end
