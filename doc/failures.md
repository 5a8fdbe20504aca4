# Design failures

Each entry is a failure met while the first cut was built at the typical corner, with its cause and the fix that went in.

## Bias

- The 200 uA outputs came out 12% low with L = 0.5 devices of 4 and 8 um. PMOS |Vth| near 1 V put the diode's Vsg (1.1 to 1.4 V) far from the outputs' Vsd. The NMOS went to W = 16, L = 1, the PMOS to W = 16, L = 0.35, and the 200 uA outputs to W = 34 (2.125:1).

## VCO

- Fine tune bunched at the top of vctl. With an L = 0.5 varactor, f at vdd/2 sat at 14% of the span, because that device's C-V step lies near vctl = vdd. L = 0.18 spreads the curve, and f at vdd/2 now sits at 43% of the span at typical.
- The range moved too far at the cap corners. With the fixed capacitance all MIM, the range moved about 5.5%, and f_max at slow came out near 4.96 GHz. Part of it was replaced by NMOS capacitors and the pair widened from 40 to 60 um, which brought slow f_max to 5.017 GHz.
- Power-down leakage of the bank drivers. Minimum-length pfets in the bank-bit inverters leaked 97 nA each at the fast corner and 85 C. L = 1 pfets and L = 0.5 nfets bring the whole VCO to 0.52 nA.
- The fine tune is still off centre. At typical, f at vctl = vdd/2 sits at 43% of the span (about 33% at slow) against the 45 to 55% planned. This stays open, because it bears on the search margin once the model exists.
- The coverage loop ran every case at code 0. Vectors do not survive into the next run's plot, so the `alter` lines read undefined values. The loop now keeps its values in string variables.
- The .noise result was empty, because the transient's `save` list carried over. `delete all` before the noise analysis fixes it.

## CML divider chain

- The first cml_div2 did not divide. Its tail sat in triode (0.04 to 0.22 V) because the clock common mode (diode Vgs plus 0.2 V) was too low. A wider diode (W = 8), a 3 kOhm offset resistor and a W = 8 clock pair give about 0.3 V across the tail.
- At the fast corner with a 0.25 V input, stage 2 sat balanced. Its swing was only 0.34 V peak to peak and the hold loop gain was below 1. The data and hold pairs were widened from 2 to 4 um.
- The CML stages oscillate on their own when there is no LO, so clk_count runs at about 0.88 GHz at typical before the ILFD starts. This is faster than the 2.9 ns that the counter is timed for. The counter and search are not built yet, and their start-up wait must cover it.

## tune_hold

- The mid-supply point was 9.8 mV low because of the drop across the series switches. The lower divider resistor was lengthened to L = 43 against 42.

## Buffer and ILFD

- The lock range fell short of the plan. The plan's (w0/2Q)(4/pi)(Iinj/Iosc) overstates tail injection by about two, because the pair mixes the 2f tail current down as I2/(2 I0). With an injected-to-tail ratio of 0.9 to 1.0 the first cut reaches about +/-2.5%, not +/-3.8%. A smaller DC tail device, 400 Ohm buffer loads and a W = 45 injection device helped. Biasing the injection gate lower (class C) slowed start-up too much and was taken out. This stays open: the divider loses lock at the fast corner.
- The ILFD barely oscillated without injection, because the pair's gm was too low against the tank loss and short-channel gds. The pair went to W = 100 and the DC tail device to W = 20, at some cost in injection ratio.
- The free-running frequency came out 12 to 16% high, because the fixed MIM was too small. It was trimmed twice, to 17.68 um.
- Lock settles slowly, 10 to 25 ns after each step, because the injection is weak. This also eats into the wake budget.
- The ILFD leaks 1.8 uA in power-down at the fast corner and 85 C, over its share of the analog budget. The source is not found yet. The whole macro still meets the row (4.66 uA).

## Benches

- lockrange first read 85 to 217 ppm at typical while the divider held lock in every case. The LO phase against half the VCO phase showed a slow creep after each band step, because the off bank plates settle through their 40 kOhm bias resistors (about 12 ns for the top bit) and the lock phase follows them. Start-up and each band step now get 50 ns before the measurement window.
- The supply bench's macro run took over 12 CPU minutes for 60 ns, because its tank noise sources stepped every 2 ps and each step is a breakpoint. The noise sources of the macro benches now step every 10 ps, with sigma sized for that step.
- The powerdown bench took 16 CPU minutes once the tank noise sources were shared with it, for the same reason. Power-down has no oscillation to seed, so it no longer includes them.
