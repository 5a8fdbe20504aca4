* Tank noise of the whole macro, shared by its oscillating benches.
* Seeded white current across each tank for the whole run, sigma = sqrt(S/(2 Ts)) with Ts = 10 ps.
* VCO: S = 2.55e-22 A^2/Hz (.noise, code 0, vctl 0.2 V, tt). ILFD: S = 9.7e-23 A^2/Hz (.noise, code 0, tt).
inoise_vco xdut.xcore.vco_p xdut.xcore.vco_n dc 0 trrandom(2 10p 0 3.6u 0)
inoise_ilfd lo_p lo_n dc 0 trrandom(2 10p 0 2.2u 0)
.ic v(xdut.xcore.vco_p)={vdd+0.5m} v(xdut.xcore.vco_n)={vdd-0.5m} v(lo_p)=0.5m v(lo_n)=-0.5m
