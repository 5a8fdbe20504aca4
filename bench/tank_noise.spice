* Tank noise sizes, shared by every oscillating bench.
* Seeded white current across each tank for the whole run, held for noise_step between values.
* Held values of sigma have the one-sided density 2 sigma^2 Ts sinc^2(f Ts), so
* sigma = sqrt(S/(2 Ts)) / sinc(f0 Ts) gives each tank its density S at its own frequency f0.
* VCO: S = 2.55e-22 A^2/Hz (.noise, code 0, vctl 0.2 V, tt), f0 = 4.9 GHz, sinc = 0.938.
* ILFD: S = 9.7e-23 A^2/Hz (.noise, code 0, tt), f0 = 2.45 GHz, sinc = 0.984.
* Every value is a breakpoint of the transient: 40 ps took about a fifth less CPU time than
* 10 ps in lockrange and wake, and still places the Nyquist frequency, 12.5 GHz, well above the VCO.
.param noise_step=40p
.param vco_noise_sigma=1.90u ilfd_noise_sigma=1.12u
