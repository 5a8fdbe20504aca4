* VCO, buffer and divider with their bias, LO load and tank noise, shared by the block benches.
* Each bench drives en, enb, b0 to b3 and vctl.

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 100u
riref vdd iref 1meg
ciref iref 0 100f

* BIAS, VCO, BUFFER AND DIVIDER
xbias vdd 0 iref en enb ib_vco ib_buf ib_ilfd ib_cml1 ib_cml2 ib_cml3 ib_c2c ib_tune bias
xcore vdd 0 vctl lo_p lo_n ib_vco ib_buf ib_ilfd en enb b0 b1 b2 b3 lo_core

* LO LOAD
* The second CML stage is stood in for by its input capacitance and wire.
clo_p lo_p 0 50f
clo_n lo_n 0 50f
xdiv1 vdd 0 lo_p lo_n div1p div1n ib_cml1 en enb cml_div2
cnext_p div1p 0 20f
cnext_n div1n 0 20f

* TANK NOISE
.include tank_noise.spice
inoise_vco xcore.vco_p xcore.vco_n dc 0 trrandom(2 {noise_step} 0 {vco_noise_sigma} 0)
inoise_ilfd lo_p lo_n dc 0 trrandom(2 {noise_step} 0 {ilfd_noise_sigma} 0)
.ic v(xcore.vco_p)={vdd+0.5m} v(xcore.vco_n)={vdd-0.5m} v(lo_p)=0.5m v(lo_n)=-0.5m
