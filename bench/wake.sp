* ocalock wake at a forced band code
.include ../spice/vco.spice
.include ../spice/lo_core.spice
.include ../spice/divider_chain.spice
.include ../spice/ocalock.spice
.include ../spice/ocalock_ctrl_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=2n
.param vtune_level={vdd/2}
.include macro_inputs.spice
.include macro_noise.spice

.control
set num_threads=1
save v(xdut.xcore.vco_p) v(xdut.xcore.vco_n) v(lo_p) v(lo_n) v(clk_count) v(enable)
tran 2p 80n 0 2p
let vco = v(xdut.xcore.vco_p) - v(xdut.xcore.vco_n)
let lo = v(lo_p) - v(lo_n)
let clk = v(clk_count)
let enable = v(enable)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt vco lo clk enable
.endc
.end
