* Tank noise of the whole macro, shared by its oscillating benches.
.include tank_noise.spice
inoise_vco xdut.xcore.vco_p xdut.xcore.vco_n dc 0 trrandom(2 {noise_step} 0 {vco_noise_sigma} 0)
inoise_ilfd lo_p lo_n dc 0 trrandom(2 {noise_step} 0 {ilfd_noise_sigma} 0)
.ic v(xdut.xcore.vco_p)={vdd+0.5m} v(xdut.xcore.vco_n)={vdd-0.5m} v(lo_p)=0.5m v(lo_n)=-0.5m
