* ocalock divider lock edge past a fine-tune end
* scripts/lockedges.py sets band_code, tune, tank and the corner before including this deck.
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.include core_fixture.spice

* ENABLE
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
renable en_drive en 300
venb enb_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
renb enb_drive enb 300

* BAND CODE AND FINE TUNE
.include band_code.spice
vctl vctl_drive 0 {tune}
rctl vctl_drive vctl 1k

* DETUNING
* A bench capacitance across one tank grows from zero once the divider has locked.
* Across the VCO it lowers the injection, across the ILFD it lowers the divider,
* so the two runs find the edges on either side of the operating point. The
* capacitance is a fixed capacitor whose current a controlled source cancels in
* part, because a ramped charge source needs picosecond steps. The ramp detunes
* the divider by about 4% at slow and code 0, past its widest lock edge.
.param ramp_start=60n ramp_stop=151n detune_max=0.117p
.param ramp_top={detune_max*1e12} on_vco={tank == 1 ? 1 : 0} on_lo={tank == 2 ? 1 : 0}
vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {ramp_top})
cdetune_vco xcore.vco_p detune_vco {detune_max}
vdetune_vco detune_vco xcore.vco_n 0
bdetune_vco xcore.vco_p xcore.vco_n i=-(1 - on_vco * v(ramp) / ramp_top) * i(vdetune_vco)
cdetune_lo lo_p detune_lo {detune_max}
vdetune_lo detune_lo lo_n 0
bdetune_lo lo_p lo_n i=-(1 - on_lo * v(ramp) / ramp_top) * i(vdetune_lo)

.control
set num_threads=1
save xcore.vco_p xcore.vco_n lo_p lo_n ramp
* At 5 ps the trapezoidal rule slowed the VCO tank more than the ILFD's, which
* moved the centre of the edges by about 0.075% against the model's 2 ps points.
tran 2p 151n 0 2p
let vco = v(xcore.vco_p) - v(xcore.vco_n)
let lo = v(lo_p) - v(lo_n)
let detune_pf = v(ramp)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lockedges.txt vco lo detune_pf
.endc
.end
