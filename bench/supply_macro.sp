* ocalock running current of the analog macro at band override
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

.control
set num_threads=1
save i(vsupply)
tran 2p 60n 0 2p
meas tran idd_avg avg i(vsupply) from=40n to=60n
let idd_macro_ma = -idd_avg*1e3
echo "idd_macro_ma = $&idd_macro_ma"
.endc
.end
