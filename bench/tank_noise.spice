* Tank noise sizes, shared by every oscillating bench.
* Seeded white current across each tank for the whole run, sigma = sqrt(S/(2 Ts)) with Ts = 10 ps.
* VCO: S = 2.55e-22 A^2/Hz (.noise, code 0, vctl 0.2 V, tt). ILFD: S = 9.7e-23 A^2/Hz (.noise, code 0, tt).
.param vco_noise_sigma=3.6u ilfd_noise_sigma=2.2u
