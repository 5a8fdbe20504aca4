* VCO, buffer and divider with their bias, LO load and tank noise, shared by the block benches.
* Each bench drives en, enb, b0 to b3 and vctl.

.include bias_fixture.spice

* VCO, BUFFER AND DIVIDER
xcore vdd 0 vctl lo_p lo_n ib_vco ib_buf ib_ilfd en enb b0 b1 b2 b3 lo_core

* LO LOAD
.include lo_load.spice

* TANK NOISE
.include tank_noise.spice
inoise_vco xcore.vco_p xcore.vco_n dc 0 trrandom(2 {noise_step} 0 {vco_noise_sigma} 0)
inoise_ilfd lo_p lo_n dc 0 trrandom(2 {noise_step} 0 {ilfd_noise_sigma} 0)
.ic v(xcore.vco_p)={vdd+0.5m} v(xcore.vco_n)={vdd-0.5m} v(lo_p)=0.5m v(lo_n)=-0.5m
