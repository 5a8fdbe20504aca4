* ocalock integration step study: wake at band 8, step and method from the parameters
.include ../spice/vco.spice
.include ../spice/lo_core.spice
.include ../spice/divider_chain.spice
.include ../spice/ocalock.spice
.include ../spice/ocalock_ctrl_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=2n
.param band=8
.param override=1
.param vtune_level={vdd/2}
.include macro_inputs.spice
.include macro_noise.spice

* The step (s) and order come from the run: order 0 is the trapezoidal rule, 3 is Gear of order 3.
.csparam step_s={step}
.csparam gear_order={order}

.control
set num_threads=1
save v(xdut.xcore.vco_p) v(xdut.xcore.vco_n) v(lo_p) v(lo_n) v(clk_count) v(enable)
if gear_order > 2.5
  option method=gear maxord=3
end
tran $&step_s 60n 0 $&step_s
let vco = v(xdut.xcore.vco_p) - v(xdut.xcore.vco_n)
let lo = v(lo_p) - v(lo_n)
let clk = v(clk_count)
let enable = v(enable)

* VCO FREQUENCY AND SWING AFTER LOCK
meas tran vco_first when vco=0 rise=1 from=36n
meas tran vco_last when vco=0 rise=101 from=36n
let f_vco_ghz = 100 / (vco_last - vco_first) / 1e9
meas tran vco_high max vco from=50n to=60n
meas tran vco_low min vco from=50n to=60n
let vco_swing_v = (vco_high - vco_low) / 2
echo "f_vco_ghz = $&f_vco_ghz"
echo "vco_swing_v = $&vco_swing_v"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt vco lo clk enable
.endc
.end
