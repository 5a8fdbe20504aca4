* ocalock supply pushing and fine-tune gain at band 8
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

* STEPS
* The supply steps by 50 mV towards 1.8 V, so it stays inside 1.62 to 1.98 V at every
* corner: up at tt (1.85 V) and slow (1.67 V), down at fast (1.93 V). vtune is held at
* the corner's VDD/2 against ground through the supply step, then rises by 20 mV.
.param supply_step={vdd > 1.9 ? -50m : 50m}
.param tune_step=20m
.param step_edge=1n

* TIMES
* The supply steps 300 ns after enable, long after lock (34 ns at worst). The off bank
* plates are charged through a source follower that ends in subthreshold, so they creep
* upwards for microseconds and pull the VCO up with them. 100 ns after enable the VCO
* still drifted by about 3 kHz/ns at tt, which over one plateau is 2% of the supply
* step's shift and 3% of the vtune step's. By 300 ns the creep has slowed about
* threefold. Every other bias that moves the VCO settles within 15 ns of a step (gate
* rail, vctl through tune_hold, buffer and injection bias, the plates' own jump), so the
* later plateaus last 60 ns. pushing.py measures each plateau over its last 20 ns and
* prints the drift across those windows as settling_mhz. The fine-tune copy's gates
* follow VDD with a 1.2 us time constant, but they move only the locked ILFD, never the
* VCO, so no plateau waits for them.
* Keep the run under 480 ns. A version that stepped at 1 us, and kept its record from
* 900 ns only, stopped at 488.375 ns (a clk_ref edge) with a time step too small in an
* ILFD bank switch, at both tt and slow. The cause was not found.
.param t_supply=300n
.param t_tune=360n
.param t_stop=420n

.csparam supply_before={vdd}
.csparam supply_after={vdd + supply_step}
.csparam tune_before={vtune_level}
.csparam tune_after={vtune_level + tune_step}
.csparam supply_start={t_supply}
.csparam supply_end={t_supply + step_edge}
.csparam tune_start={t_tune}
.csparam tune_end={t_tune + step_edge}
.csparam stop_at={t_stop}
.csparam logic_mid={vdd / 2}

.control
set num_threads=1
save v(xdut.xcore.vco_p) v(xdut.xcore.vco_n) v(vdd) v(vtune) v(band_3) v(band_2) v(band_1) v(band_0)

* SUPPLY AND FINE-TUNE STEPS
* The fixture's sources are turned into steps here, so that its instance lines stay shared.
alter @vsupply[pwl] = [ 0 $&supply_before $&supply_start $&supply_before $&supply_end $&supply_after ]
alter @vtune[pwl] = [ 0 $&tune_before $&tune_start $&tune_before $&tune_end $&tune_after ]

* WAKE
* The tank noise is silenced once the divider has locked, because each of its held
* values is a breakpoint, and the plateaus need none of it.
stop when time > 60n
tran 2p $&stop_at 0 2p
alter @inoise_vco[trrandom] = [ 2 1 0 0 0 ]
alter @inoise_ilfd[trrandom] = [ 2 1 0 0 0 ]
delete all
resume

* RECORD
let vco = v(xdut.xcore.vco_p) - v(xdut.xcore.vco_n)
let code = 8 * (v(band_3) gt logic_mid) + 4 * (v(band_2) gt logic_mid) + 2 * (v(band_1) gt logic_mid) + (v(band_0) gt logic_mid)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pushing.txt vco v(vdd) v(vtune) code
.endc
.end
