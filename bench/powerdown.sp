* ocalock power-down current with clk_ref running
.include ../spice/vco.spice
.include ../spice/lo_core.spice
.include ../spice/divider_chain.spice
.include ../spice/ocalock.spice
.include ../build/logic/ocalock_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Enable stays low for the whole record, so the reference current never turns on.
.param t_en=1
.param band=5
.param override=1
.param vtune_level={vdd/2}
.include macro_inputs.spice

.control
set num_threads=1
save i(vsupply) v(clk_count) v(ready)
* The logic's cells make this a large circuit, so the step may grow to 400 ps
* between clock edges: 100 ps gave the same current to four digits, and a
* fixed 20 ps step had not finished after 30 CPU minutes.
tran 20p 400n 0 400p
* Four whole reference cycles after the first 250 ns, so the average holds the clock edges.
meas tran ipd_avg avg i(vsupply) from=271.25n to=396.25n
meas tran ready_max max v(ready) from=250n to=400n
meas tran clk_count_max max v(clk_count) from=250n to=400n
let ipd_ua = -ipd_avg*1e6
echo "ipd_ua = $&ipd_ua"
echo "ready_max_v = $&ready_max"
echo "clk_count_max_v = $&clk_count_max"
.endc
.end
