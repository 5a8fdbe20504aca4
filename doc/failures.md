# Design failures

Each entry is a failure met while the macro was built, with its cause and the fix that went in. The first sections come from the first cut at the typical corner, the last ones from the work that closed the corners and drew the VCO core.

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

- At 85 C and 1.62 V the held level sat at 60% (ss) and 65% (ff) of the fine-tune span. The varactor's step sits at a gate-to-well voltage that VDD does not move, so the ideal level follows VDD at 0.8 to 1.0 V per volt, and the replica had been fitted at tt, slow and fast only, where low supply always comes with slow devices. A wider replica diode (W = 60) and longer resistors bring those crossings to 57.5% and 62.7%. A full fix needs a fixed offset of about 1.3 V below VDD, which a mix of VDD and diodes cannot make.
- Replicas judged on linear fits of diode voltages at a fixed current density predicted 4 to 7% worst error, and the circuits gave 13 to 17%, because the diode currents move with the corner. Replicas are now compared as whole circuits over every corner in one batched DC deck.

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

## VCO at every corner

- Coverage at slow had no room for the wire estimate. With 60 fF differential of estimated wiring, f_max at slow fell to 4.855 GHz. About 85 fF of the fixed MIM came out, and the bank unit (4.25 to 4.36 um) and the varactor (W = 140 to 170) grew, which gave 5.079 GHz at slow and 4.674 GHz at fast on the schematic.
- A thick-oxide pfet accumulation capacitor cut the tank swing by about 25%. Its model gives a Q of about 5.7 at 5 GHz. The fixed MOS capacitors are nfet_g5v0d10v5 in inversion instead (Q about 660), and a .noise check shows no negative noise from them.
- The span at tt was only 2.96 band steps at first. The varactor went to W = 170 and the fixed MIM down a little more.
- The off bank plates peaked at 2.34 V at the fast corner. The plate bias now comes from nfet followers that rest the off plates at VDD - Vt (about 1.56 V), which costs 0.13% of f_max at slow.
- The held level was still moving 130 ns after the hold began at slow, because standard-Vt transmission gates measure 18 to 89 kOhm near mid-rail there. The hold and vtune gates are low-Vt now (under 1.2 kOhm), and the replica network runs at a third of its first resistance.
- A VDD-minus-Vsg replica moved the wrong way over corners, because the varactor's C-V step sits near 0.93 to 0.97 V at every corner while Vsg moves. The held level now mixes about 0.39 of VDD with 0.30 of the Vsg of a varactor-like pfet diode.
- Code 0 at slow fitted too few cycles into the coverage window. The window is now 20 cycles from 8 ns.

## Drawn VCO core

- Tail fingers were left floating in LVS. A cell centre off the 5 nm grid made minimum vias too narrow and Magic wrote no cut. Cell centres sit on a 10 nm grid now, and coordinates go to Magic in internal units.
- Magic's minimum contacts lack the end-of-line enclosure of via.5a, m2.5 and via2.4a. Every via gets its own metal pads.
- The bank switches were more than 15 um from a tap (LU.2). A p-tap strip runs under every channel.
- Magic counts metal 4 over a MIM's bottom plate as wiring even inside capm, which added 22.5 fF across C1. The top contacts cover half of each plate, which halves the effect.
- The first drawn core lost 4% of f_max at slow (5.096 to 4.886 GHz) and shrank the coarse range at tt from 17.2 to 13.9%. Each bit's plate nets ran across the common-centroid array and carried 21 to 72 fF, in series with the off units. Every unit now has its own plates, switch and plate resistors (2.4 to 3.4 fF a plate), the bank unit went to 4.6 um and the fixed MIM became two mirrored halves of 9.75 um. f_max at slow is 5.104 GHz on the extracted core.
- The layout still drew the bias-line pull-ups as pfets after the schematic moved to nfet followers, and LVS failed. The script draws the nfets now.
- An on bank switch saw 2.13 V (VCO) and 2.19 V (ILFD) from gate to plate at fast, over the 1.98 V supply maximum. The worst case was not the steady tank ripple but the moment a bit turns off, when its b edge kicks its gate about 0.14 V above the supply as its plates swing below vss. The bank inverters now run from a gate rail at 0.87 of VDD, made by a resistor divider that opens in power-down, and the peaks are 1.86 V and 1.91 V.
- The gate rail shorted to vdd in the first layout, because a resistor's head metal overlapped the rail passing over it. LVS caught it, and the heads sit 1.5 um below the rail now.
- The first gate-rail divider (24 k and 180 k) was too weak. When three inverters switched at once their pfet charge kicked the rail to 2.43 V (VCO) and 2.68 V (ILFD), and the on gates settled with a 14 ns time constant that stretched the wake's lock at fast from 21.1 to 29.2 ns. A 3.8 k and 23 k divider with a 0.2 pF rail capacitor holds the rail under 1.81 V.
- The rail capacitor, drawn at first with the generator's default gate contacts and guard ring, shorted the gate rail to vss. It has its top gate contact alone and no guard ring now.
- A stale GDS was checked once without notice, because Magic keeps the old file after a script error. The Makefile deletes the GDS first and checks that a new one was written.
- Benches ran two to five times slower on the extracted core, because Magic writes every finger as a device (184 MOS devices in the core). scripts/merge_fingers.py merges the fingers of each device into one instance with m and drops shorted dummies, which keeps every wiring capacitor and halves the run time.

## Divider at every corner

- The ILFD did not follow the fine tune, so the divider lost lock at the high ends at the fast corner. An AC-coupled copy of the varactor (gate through a 31 um MIM, held at VDD through 0.6 MOhm, tau 1.1 to 1.6 us) now makes its free-running frequency follow vctl within about 0.3%.
- Replacing the ILFD's MOS capacitors with MIM broke the corner tracking (+1.15% at fast, -0.9% at slow), because the VCO's tank is partly MOS. Thick-oxide pfet MOS capacitors in the same share as the VCO's bring the spread to about 0.2%.
- The first bank copy kept the old pfet plate drivers, so the two banks drifted apart across the codes. The ILFD copies the VCO's nfet followers now.
- Scratch free-running decks read a false 0.35% code offset, because a failed operating point left the slow follower-biased plates at different voltages. The decks step the band bits after t = 0, as the benches do.
- The slow c0_low case read 249 ppm, because the ILFD starts about 30 ns after enable at code 0 and the VCO and on plates settle with time constants near 15 ns. The lockrange cases were re-timed (95 ns start-up, 24 ns fine-tune steps, 36 ns band steps).
- The ILFD leaked 2.3 uA in power-down at fast and 85 C. Its minimum-length PMOS tail devices leak 23.5 nA/um with about 1.7 V across them, against 0.1 nA/um at L = 0.18. The tail devices are L = 0.18 now, and the ILFD leaks 0.01 uA.
- In ngspice's control language `>` inside `let` is an output redirection and `max(a, b)` is not elementwise. The peak measures use `gt` and abs() forms.
- On the extracted VCO the ILFD was off centre by up to 0.47% and its bank no longer copied the VCO's. Its bank unit went to 4.47 um, its fixed MIM to 15.05 um and its thick-oxide MOS capacitors to W = 280, and its bank plates carry a 3 fF a unit wire estimate like the drawn VCO's; the mid-tune offset is now within 0.1% at codes 0, 8 and 15 at every corner.
- Free-running offsets read about 1.2% low at first, because a 24 to 36 ns window came before the divider's start-up and the plates' settling. The scratch decks measure at 63 to 75 ns.
- Every lockrange run on the extracted core was voided, because the bench's lo_core instance and the VCO core's instance inside the vco level were both named xcore, and signoff rewrote the bench's probes under xcore as probes into the drawn cell. The core's instance is named xvco_core now.
- The drawn core labels only bit 0's plates, so the peak measures read the VCO bank through that unit, which is on at codes 0 and 8 and off at 15.
- The lock-edge bench first applied no detuning, because parameter braces inside a behavioural expression were evaluated once. It uses a fixed capacitor whose current a controlled source partly cancels, with named parameters.

## Benches on the extracted core

- A 4 ps step in the wake bench, tried to save CPU time, moved the divide error by tens of ppm and read 114.7 ppm at slow and band 15 in a clean-clone CI run. The wake bench is back at 2 ps.
- The whole CI took about 263 CPU minutes on the extracted core, over the 150 budgeted. The benches now use ngspice's KLU solver, the tank noise holds each value for 40 ps instead of 10 ps (each value is a breakpoint), and lockrange starts enabled from its operating point, so the benches take about 124 CPU minutes.
- The budget had been taken from runs beside up to five other simulations, which read up to 1.6 times the time of the same run with one other beside it. The CPU table is now taken two benches at a time.
- The noise bench failed once KLU was set for every bench, because ngspice's KLU has no .noise analysis. That bench asks for the default solver again.

## Power-down

- The bias pulled the iref pin to vss in power-down, so the bench's reference source sank 1.98 uA into the macro. A series switch now disconnects the pin from the diode, and the pin rests high.

## Counter, search and model

- The first synthesis of the counter and search came to about 700 cells, 163 of them buffers that `insbuf` put on nets that were only aliases of others. `opt_clean -purge` now runs before `insbuf`. A single comparator, shared between the trial, the nearer-code choice and the code-0 rule, brought the logic to about 540 cells.
- In the stock flow the kit's half-adder cells made the counter's high bits a chain with 0.83 ns of clock-to-Q, and the routed setup slack at the slow Liberty corner was -0.48 ns. The flow leaves the incrementers to ABC, which gives +0.09 ns.
- The first model-bench deck stepped the code through all 16 values in one transient, and its frequencies did not settle. A bank unit that turns on stays off for 7 to 10 ns while its plates drain through the bias resistors, and a bit-3 unit that turns off drifts by about 0.25% for more than 6 ns. The deck now starts each even code from its own operating point and only turns bit 0 off.
- The powerdown bench had not finished after 30 CPU minutes once the whole counter and search were on kit-cell transistors, at its fixed 20 ps step. The step may now grow to 400 ps between clock edges, and 100 ps gave the same current to four digits.
- Shortening the wake record from 80 to 66 ns, to save CPU time, raised clk_count's divide error at slow from 49.7 to 115.3 ppm at band 15 and from 27.8 to 102.4 ppm at band 0, because fewer counter edges remain after lock. The record stays at 80 ns.

## Transistor calibration

- The tank noise of the long calibration record was first written as PWL sources that end after 150 ns. ngspice searches a PWL source's points at every evaluation, and the run took about 3.5 CPU seconds for each ns. The bench now keeps the shared trrandom sources and silences them with `alter` once both oscillators run, which also removes their breakpoints.
- The step was chosen from the VCO frequency of a wake at band 8 and tt: against 2 ps, 3 ps read 0.033% low, 4 ps 0.09% and 6 ps 0.24%. One count is about 0.1%, so the calibration runs at 3 ps.
- One continuous run of the whole 13.45 us search was estimated at 11 to 13 CPU hours at 3 ps, from a rate of 3.6 CPU seconds a ns, more than a working session, and the first run closed only its first window after about 170 CPU minutes. The search now runs as four count windows side by side, each a wake of its own in which the bench's wrapper of the logic presets the search registers that the earlier windows leave. On the present deck a window of 3.48 us took 29 CPU minutes (about 0.5 CPU seconds a ns) on 2026-12-21; why the earlier runs were about six times slower was not found, and a continuous run on the present deck was not made.
- The step had been judged against 2 ps, which is itself slow. Against a 1 ps trapezoidal run of a 60 ns wake at band 8, 3 ps reads the VCO 0.055% low (0.52 of a count), not a third of a count. Gear of order 3 read lower still (0.23% at 3 ps and 0.48% at 4 ps), so the calibration stays on the trapezoidal rule at 3 ps.
- The first calibration wrapper took its 31 preset bits and the logic's 21 inputs in one 52-bit input port, and the presets never reached the logic: the Icarus bridge of d_cosim set the bits above 32 to x and z. The presets now come in a port of their own, and tests/test_calibrate_cosim.py runs the wrapper alone through d_cosim and checks the preset band.
- The first chained run (commit 1b32e8a) broke its chain. Its path preset count_below to 947, the count of code 8 in the earlier continuous run, but window 0 from reset counted 948: the VCO ran at 4.85198 GHz, 947.65 edges a window, and a window counts the lower or the higher whole number with the phase at which it opens. The path now takes each preset from what the window before it left in that run (948, 981 and 964), and all four windows were run again.
- `make calibrate` stopped before its record: it compiled the model's path into a folder given relative to the project, while iverilog ran inside that folder. The chain script now makes every folder absolute, and a script test runs the model's path from a relative folder.
- The script tests of the calibration record read run logs named window_N.log from tests/cases, which the project's `*.log` ignore rule kept out of git, so 27 tests passed only in the tree that wrote them. The cases are now .txt files.

## Model divider, power-up and fine-tune reference

- A chip-level testbench that held enable low from time zero, with every input set by its declaration and no reset edge, read an unknown band on its first wake. The logic resets on an edge of enable AND rst_n, and a level set by a declaration makes none. The model now hands the logic enable and rst_n as unknown for the first femtosecond, so the level present at time zero arrives as an edge.
- The first version of that repair delayed enable and rst_n into the logic by 1 fs for the whole run. The logic bench then failed 196 checks, because every register moved 1 fs after enable fell, which its power-down check rightly counts as a register moving in power-down. Only time zero is treated now.
- The recorded lock edges came from runs at a 5 ps step, where the trapezoidal rule slows the VCO tank more than the ILFD's, and the model's tanks are fitted at 2 ps. Against the model, the edges' centre sat about 0.075% high. make lockedges now runs at 2 ps. Its least margin moved from 1.83% to 1.92% (fast, code 0, low end, make lockedges on commit c1a3116).
- One Iinj/Iosc a corner leaves up to about 0.4% between the model's lock edges and the recorded ones. The recorded lock range grows from code 0 to code 15 (4.97% to 5.82% in all at slow), which one ratio cannot follow, and the locked divider's centre sits up to about 0.2% above its free-running frequency with the injection opened. The worst difference is printed by the model bench at every corner.
- The fine-tune level that tune_hold held sat at 62.7% (ff) and 57.5% (ss) of the span at 85 C and 1.62 V. The varactor's step moves by 0.79 to 0.87 V per volt of VDD with an offset near -1.1 V and falls 1.3 mV/K, and a resistor mix of VDD and a bias-fed diode can only give weights that add up to 1 or less, with no negative offset: its best fit still missed by 130 mV, and 66 mV with an iref·R offset, because the resistors move by 14% over the corners. The replica is now VDD less the Vsg gap of a long pfet in strong inversion and a follower of the varactor's fingers in weak inversion, scaled by 0.913, at 47.8 to 53.8% over the three corners and six crossings.
- The first sizing of that replica was centred on DC operating points and read 54.3% at ff, 85 C, 1.98 V with R and C high on the coverage bench, which reads the held level while vctl still recovers from the varactors' charge at VCO start, about 10 mV high. R1 went from L = 7.5 to 8.5.
- The redrawn tune_hold did not netlist (xschem: undriven node rep), because the net name sat only on the follower's body stub. The output net carries its own label now.
- Redrawing bias and vco_varactor moved the lines that two fault patches match (vco_bias_decimal and varactor_length), and neither applied any more. Both patches were made again against the drawings, with the same header and the same slip.
- The first supply pushing runs stepped at 1 us and stopped at 488.375 ns, on a clk_ref edge, with a time step too small in an ILFD bank switch, at tt and slow. The cause was not found. The steps now come at 300 and 360 ns and the run ends at 420 ns.
- The pushing script first read the steps in the wrong order: vtune carries about 100 mV peak to peak of tank ripple through the varactors, and the supply step kicks it by about 65 mV, because vctl is held only through 1 kOhm and the transmission gate. The script now finds each step on a smoothed signal and averages each level over whole VCO cycles.
- The off bank plates are charged through source followers that end in subthreshold, so they creep upwards for microseconds after a wake (bit 3's plate rose from 0.91 to 1.07 V between 40 and 215 ns at tt, about 6 kHz of VCO a mV). The plan's 12 ns for the bank plates covers their jump, not this tail. The pushing bench steps late enough to keep the creep near 1% of each step's shift; over a search it was estimated at a few tenths of a count at most, and not measured.
- The model's varactor is a quadratic through three levels, while the transistor tuning curve is S-shaped (at code 8 and fast, 58 MHz/V at both ends and 168 MHz/V in the middle). Between its fitted levels the model is off by up to about 0.3%, and its tuning gain at mid-span reads about two thirds of the transistors'. This is not repaired; the datasheet states it.
- The first clean-clone CI after the parameter sets were made again (commit 0158c39) failed 5 script tests of the calibration chain. Their targets and counts had been chosen on the typical set of commit 7171aa4, which the tests read from model/. The chain and calibration scripts now take the folder of parameter sets as an option, and the tests use a set of their own in tests/cases.

## Drawn ILFD

- The floorplan's wiring estimate (90 fF from each LO net to vss, 40 fF between them, 30 fF on the tail, 20 fF on each copy gate and 3 fF on each bank plate) fell well short of what Magic extracted from the drawn ILFD: about 222 fF on each LO net in all (44 to 47 fF to vss, 39 fF to the other side, 34 fF to the tail, 30 fF to vdd, 45 fF to its copy gate), 115 fF on the tail and about 7 fF on each bank plate. The ILFD schematic had been re-centred on the estimate (fixed MIM halves of 9.4 um, bank units of 4.54 um). Extracted, its free-running frequency at tt and the held level fell from 2279.5, 2431.4 and 2592.7 MHz at codes 0, 8 and 15 to 2254.1, 2393.7 and 2539.3 MHz, and its span shrank with the larger plates. Fixed halves of 8.88 um and units of 4.62 um put it back within 0.1% of its centring on the schematic.
- Extracted, the divider's centring against half the VCO spreads by corner, because the wiring capacitance is the same at every corner while the MIM and MOS capacitance moves. At fast the divider sits about 1% below the middle of its lock range and at slow about 1% above, with tt in the middle. The least lock-edge margin fell from 1.90% at fast on the floorplan estimate to 1.29% (slow, code 15, low end) on the first drawn ILFD (make lockedges on commit 8535b78). This is not repaired; it stays above the planned 0.7%.
- ilfd_hold missed at fast on the first drawn ILFD: 1263 ppm at code 0, where the divider slipped a cycle about every 40 ns at 1.5% from its free-running frequency on either side. The lock range had narrowed, since the tail node's 115 fF takes part of the injected current (Iinj/Iosc of the model's fit fell from 0.764 to 0.695 at fast). With M4 widened alone to 55 um the case still read 858 ppm, and with the LO-to-tail coupling cut to a third in a copy of the netlist 47 ppm, still drifting. The DC tail M3 went from 20 to 10 um and the injection device M4 from 45 to 55 um, so the tail current stays the same and the injection device carries 85% of it; the free-running frequency moved by under 0.1 MHz and every case locks. At fast the divider alone still loses lock at 1.75% on both sides.
- The lock-edge ramp ended at 3.25% of the divider's frequency, and at slow, code 0, low end the divider held to its end. The model bench refuses an edge that is only a bound, so the ramp now runs to about 4% at the same rate.
- R1's lower end touched the tap rings of M3 and M4 (poly.5), because its head sits 1.08 um above the poly end. The ib line moved to 1.8 um above the tail row.
- The lower gate pads of the single-finger pfets M1 and M2 were under met1's minimum area. They are stretched by 0.3 um, as the VCO core's pull-down is.
- The 0.30 um vctl strap over M50 and M51, on their 0.48 um pitch, left met2 notches under 0.14 um between its via pads. It is 0.4 um wide now.
- The shared source/drain pitch gave 0.51 um at L = 0.18 um with interleaved gate contacts, but the generator draws 0.48 um, since it stretches gates under 0.19 um. The pitch is now max(L, 0.19) + 0.29 with interleaved contacts, unchanged at L = 0.15 um. The gates at L = 0.18 um have contacts on both sides whatever the generator's options say, so M3, M4, M50 and M51 have both gate bars, joined on m3.
- Moving the bank's straps into the shared drawing file moved the strap_via_missing fault from layout/vco_core.tcl to layout/draw.tcl. The patch was made again with the same slip; the VCO core's LVS still fails on it.
- The first ilfd_hold deck measured the free-running frequency over the first 6 to 15 ns, and 20 LO cycles did not fit at slow. Each free-running run now lasts 20 ns and is measured from 9 ns, within 0.01% of a window from 30 ns.
- At fast and code 0 the locked phase still drifted by about 150 ppm at 20 ns and 46 ppm at 30 ns. Each injected case now runs 72 ns and is measured from 60 ns.
