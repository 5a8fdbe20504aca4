# ocalock datasheet

ocalock is the LO generator of a SKY130 2.4 GHz transmitter that sleeps between packets. An NMOS cross-coupled LC VCO near 4.9 GHz drives, through a common-source buffer, the PMOS tail of an injection-locked divide-by-2 (ILFD), which gives a differential LO from 2.400 to 2.4835 GHz. Three CML divide-by-2 stages and a CML-to-CMOS converter bring the LO down to a counter clock at f_VCO/16. The VCO and the ILFD each have a 4-bit MIM bank on one shared band code. At each wake-up the calibration logic counts the counter clock against a 32 MHz reference and binary-searches the code, with the fine tune held near the middle of its span. The macro runs from one supply of 1.62 to 1.98 V over -40 to 85 C, and powers down completely when enable is low.

## Block diagram

```
 iref ──> [bias] ──> one current to each block (all off when enable is low)

 vtune ──> [tune_hold] ──> vctl   (a varactor replica's level while the search counts)
                            │
 band ─┬──> [vco_core + vco_varactor + coil 1 nH] ──> [vco_buffer] ──┐
       │                    vctl                                    │ injection gate
       └──> [ilfd + fine-tune copy + coil 4 nH, centre tap at vss] <─┘
                   │
                   └──> lo_p, lo_n ──> [cml_div2] x 3 ──> [cml_to_cmos] ──> clk_count
                                                                              │
 enable, rst_n, clk_ref, band_ovr_en, band_ovr, lo_mhz ──> [ocalock_ctrl] <───┘
                                                               └──> band, ready, analog enables, tune_hold select
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | one supply for the analog blocks and the logic |
| iref | in | 100 uA reference current sunk into the macro while enable is high; the pin is opened and rests high while enable is low |
| enable | in | high runs the macro; low powers it down and resets the logic asynchronously |
| rst_n | in | asynchronous reset of the logic, active low |
| clk_ref | in | 32 MHz reference; may run in power-down |
| band_ovr_en | in | high forces band_ovr onto both banks at once, without a clock, and no search runs |
| band_ovr[3:0] | in | forced band code |
| lo_mhz[11:0] | in | wanted LO frequency in MHz, the target of the search |
| vtune | in | fine tune, 0.2 V to vdd - 0.2 V |
| lo_p, lo_n | out | differential LO, to be AC-coupled by the user |
| clk_count | out | f_VCO/16, CMOS, low while disabled |
| band[3:0] | out | band code in use |
| ready | out | the band is set: after the search, or at once with the override; low whenever enable is low |

Code 0 switches every bank unit on and gives the lowest frequency; code 15 gives the highest.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference current iref | 100 uA, from a source of 1 MOhm or more |
| Reference clock clk_ref | 32 MHz |
| Fine tune vtune | 0.2 V to vdd - 0.2 V |
| Target lo_mhz | 2400 to 2483 |
| LO load | 50 fF on each of lo_p and lo_n |
| clk_count load | 10 fF |

The benches drive every input through 200 Ohm to 1 kOhm with real edges, and check the macro at three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).

## Operation

### Wake with a forced code

With band_ovr_en high, the code on band_ovr reaches both banks combinationally, and ready follows enable. enable reaches the analog enables without passing through a register, so the bias, VCO and divider start at once, and the LO is locked at exactly half the VCO within 34 ns at every corner. tune_hold passes vtune to the varactors.

### Band search

With band_ovr_en low, every wake starts a fresh search. The logic releases its reset through a two-flop synchroniser on clk_ref and waits 4 reference cycles, so that the LO has started and the CML chain no longer runs free. tune_hold then holds vctl at a level made by a replica of the varactor's C-V step, VDD less the Vsg gap of a pfet in strong inversion and a follower of the varactor's fingers in weak inversion, scaled by 0.913. It sits at 48 to 54% of the fine-tune span at every corner and crossing, and vctl settles on it with a time constant of about 17 ns. Each of 4 binary-search steps applies a trial code, waits 2 cycles, counts clk_count for exactly 100 cycles of clk_ref (3.125 us), and waits 3 cycles for the count to cross back. A bit is kept when 256 x count is at most 100 x lo_mhz, since the count is 0.390625 times the LO in MHz. Both codes that bracket the target are counted during the search, so the search ends on the nearer of the two. Code 0 is never counted when every trial lies above the target, and it is chosen when the target lies below code 1 by more than half of the step from code 1 to code 2.

| Phase | Reference cycles | Time |
|---|---|---|
| Reset release and start-up wait | 2 + 4 | 0.19 us |
| 4 steps of 2 + 100 + 3 | 420 | 13.13 us |
| Decision | 1 | 0.03 us |
| Enable to ready | 427 | 13.32 us |

ready rises when the band is set, and tune_hold returns vctl to vtune. A target below the band ends on code 0 and a target above it on code 15, and ready rises as usual. The logic bench checks both.

The counter has 11 bits and stops at 2047. The carry out of its low 4 bits is registered one cycle early, so that no path of the clk_count domain crosses more than a few gates at 2.9 ns.

### Power-down

enable low holds every register in reset and stops clk_ref at an AND gate, so nothing toggles while clk_ref runs. Every block sits at a rail, the bias and gate-rail dividers are opened, clk_count is held low and ready is low. tune_hold's replica takes its current from the bias block, so it stops too.

### Power-up

enable or rst_n must be low while the supply comes up. Either holds every register in reset by its level, and the first wake then searches from reset. The model does the same from time zero for a testbench that sets enable or rst_n low by its declaration, and warns when both are high from time zero, since silicon would then start from random registers.

## Specification

Each row holds at every corner unless the row names fewer. The source says how the figure was made:
- extracted: transistors, with the drawn cells named in the row (the VCO core, the ILFD or both) as Magic extracts them (capacitance only) and every other block a schematic. Every transistor bench of the macro carries both tanks;
- model: the real-number SystemVerilog model, fitted at the same corner;
- logic: the RTL in Icarus around the model;
- routed: the logic after the stock OpenROAD flow.

The figures come from the quiet clean-clone CI run of commit db56e89 on 2026-12-22 (`.ci/run`, which runs `signoff run` of signoff/ocalock.toml, signoff/vco_core.toml and signoff/ilfd.toml, signoff 1.6c). Where a row has several band codes or mismatch samples, the figure is the worst of them at that corner. A blank cell is a corner that the row does not name.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| lo_locked_typical (wake, band 8) | at most 100 ppm | 15.4 | | | VCO core and ILFD extracted |
| lo_locked (wake, bands 0, 8, 15) | at most 100 ppm | 21.5 | 23.4 | 7.2 | VCO core and ILFD extracted |
| enable_to_lock (wake, bands 0, 8, 15) | at most 50 ns | 23.4 | 29.7 | 23.5 | VCO core and ILFD extracted |
| vco_startup | at most 25 ns | 9.71 | 11.73 | 10.53 | VCO core and ILFD extracted |
| coverage_low (code 0, vctl 0.2 V) | at most 4.78 GHz | 4.494 | 4.313 | 4.676 | VCO core and ILFD extracted |
| coverage_high (code 15, vctl vdd - 0.2 V) | at least 4.99 GHz | 5.272 | 5.103 | 5.426 | VCO core and ILFD extracted |
| coverage_overlap (codes 7 and 8) | at least 30% | 74.1 | 67.1 | 78.8 | VCO core and ILFD extracted |
| model_coverage_low | at most 4.78 GHz | 4.494 | 4.313 | 4.676 | model |
| model_coverage_high | at least 4.99 GHz | 5.272 | 5.102 | 5.427 | model |
| model_overlap (every adjacent pair) | at least 30% | 73.3 | 66.1 | 78.3 | model |
| divider_lock (codes 0, 8, 15, both ends) | at most 100 ppm | 14.6 | 13.7 | 27.4 | VCO core and ILFD extracted |
| divider_lock_mismatch (5 samples a corner) | at most 100 ppm | 16.4 | 28.3 | 15.0 | VCO core and ILFD extracted |
| search_time (every target 2400 to 2483 MHz) | at most 16 us | 13.32 | 13.32 | 13.32 | model |
| search_margin (every target) | at least 15% | 35.5 | 32.1 | 36.2 | model |
| supply_current | at most 24 mA | 12.67 | | | VCO core and ILFD extracted |
| powerdown_current | at most 5 uA | | | 0.303 | VCO core and ILFD extracted |
| model_agreement (48 points) | at most 0.5% | 0.022 | 0.030 | 0.027 | model |
| logic_bench (failed checks, power-up case included) | 0 | 0 | | | logic |
| logic_reset (unknown outputs) | 0 | 0 | | | logic |
| flow_setup (slow and fast Liberty, 5% derate) | at least 0 ns | 0.063 | | | routed |
| flow_hold | at least 0 ns | 0.220 | | | routed |
| flow_drc | 0 | 0 | | | routed |
| flow_antenna | 0 | 0 | | | routed |
| phase_noise (stretch, 1 MHz offset) | at most -110 dBc/Hz | -119.6 | | | VCO core and ILFD extracted, Leeson estimate |
| core_startup (vco_core alone, code 0, vctl 0.2 V) | at most 25 ns | 7.24 | 7.30 | 8.65 | VCO core extracted |
| ilfd_hold (ilfd alone, codes 0 and 15, 1.5% above and below) | at most 100 ppm | 1.16 | 1.29 | 0.00 | ILFD extracted |

The logic and flow rows are given in the tt column because they depend on no analog corner: the logic bench runs at the model's typical parameters, and the flow times the routed logic at its own slow and fast Liberty corners. core_startup is the one row of signoff/vco_core.toml and ilfd_hold the one row of signoff/ilfd.toml, which also check each drawn cell's DRC and LVS.

The stretch row phase_noise gates nothing. Its figure is a Leeson estimate from .noise figures, because ngspice has no periodic noise analysis.

### Tuning

The model bench simulates 48 points of the VCO on transistors at each corner (every code at vctl = 0.2 V, the held level and vdd - 0.2 V), fits f = 1/(2π·sqrt(L·(C0 + bank(code) + Cvar(vctl)))) to codes 0, 1, 2, 4, 8 and 15, and compares the model with all 48 points. It fits the ILFD's own tank in the same way to its free-running frequency with the injection opened, at codes 0, 8 and 15 and the same three levels, and its injection (Iinj/Iosc) to the divider lock edges below. The curves are the model's at each corner, from the model bench in the clean-clone CI run of commit db56e89, whose fit equals `make model-params` on commit ac0e39e.

![Model tuning curves, tt](tuning_tt.png)
![Model tuning curves, slow](tuning_slow.png)
![Model tuning curves, fast](tuning_fast.png)

| Corner | Held level | VCO agreement (48) | ILFD agreement (9) | Iinj/Iosc (lock range) | Lock edges, worst difference | f_min / f_max | Least overlap | Search time | Least margin (target, band) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.962 V | 0.022% | 0.019% | 0.832 (±2.65%) | 0.21% | 4.494 / 5.272 GHz | 73.3% | 13.32 us | 35.5% (2482 MHz, band 11) |
| slow | 0.936 V | 0.030% | 0.012% | 0.832 (±2.65%) | 0.20% | 4.313 / 5.102 GHz | 66.1% | 13.32 us | 32.1% (2421 MHz, band 12) |
| fast | 0.999 V | 0.027% | 0.030% | 0.752 (±2.39%) | 0.33% | 4.676 / 5.427 GHz | 78.3% | 13.32 us | 36.2% (2471 MHz, band 5) |

The model's bands overlap by 73 to 75% at every adjacent pair at tt, and the step between codes grows from 33 MHz at code 0 to 46 MHz at code 15. The parameter sets are model/params_tt.txt, params_slow.txt and params_fast.txt.

### Supply pushing

The macro has no regulator. The varactor sits between the tank, which is centred at VDD through its coil, and vctl, which is referred to ground, so a rise of VDD acts on the VCO as a fall of vtune does. `make pushing` wakes the macro at band 8 with vtune at VDD/2, steps the supply by 50 mV towards 1.8 V 300 ns after enable, and steps vtune by 20 mV 60 ns later (bench/pushing.sp, outside CI). Each frequency is taken over the last 20 ns of its plateau. The table is `make pushing` on commit 1251cf2, 2026-12-21 (13.6 CPU minutes for the three corners). The ILFD was then a schematic with its wire estimates, and the table has not been made again with the drawn ILFD.

| Corner | Code | VDD before / after (V) | f_VCO before / after (GHz) | Pushing (MHz/V) | Tuning gain (MHz/V) | Pushing / tuning gain |
|---|---|---|---|---|---|---|
| tt | 8 | 1.800 / 1.850 | 4.8481 / 4.8405 | -151.7 | 162.4 | -0.93 |
| slow | 8 | 1.620 / 1.670 | 4.6606 / 4.6541 | -130.6 | 138.4 | -0.94 |
| fast | 8 | 1.980 / 1.930 | 5.0323 / 5.0404 | -161.7 | 164.4 | -0.98 |

- The varactor accounts for 93 to 98% of the pushing. The small remainder of the opposite sign is most likely the junction capacitances and the off bank plates, which follow VDD.
- A supply that moves by 10 mV moves the VCO by about 1.5 MHz, the LO by about 0.75 MHz. A fine tune referred to VDD, or a regulated tank supply, would remove most of it.
- The off bank plates are charged through source followers that end in subthreshold, so they creep upwards for microseconds after a wake: 100 ns after enable the VCO still drifted by about 3 kHz/ns at tt, and about a third of that at 300 ns. The pushing figures carry about 1% of that drift.
- The tuning gain is the local slope at VDD/2. The transistor tuning curve is S-shaped (at code 8 and fast, about 58 MHz/V at both fine-tune ends and 168 MHz/V in the middle, from a vtune sweep in a scratch deck), while the model joins its three fitted levels by a quadratic, whose slope at VDD/2 is about 110 MHz/V at every corner. The model's frequency between its fitted levels is off by up to about 0.3% (-0.31% at 0.6 V, +0.25% at 1.4 V at fast, code 8), inside the specification's 0.5% but larger than the agreement at the fitted levels, and its tuning gain at mid-span reads about two thirds of the transistors'.

### Wake

![Wake at band 8, typical corner](wake_tt_band8.png)

The wake plot is the tt, band 8 run of the wake bench in the clean-clone CI run of commit db56e89. lock_ns is the time from enable after which the LO phase, taken against half the VCO phase at every LO edge, stays within 0.02 LO cycles of its final value until the record ends.

### Divider lock edges

`make lockedges` locks the divider at each fine-tune end of codes 0, 8 and 15, then ramps a bench capacitance across the ILFD tank (pushing the ILFD low) or across the VCO tank (pushing it high) until the LO slips by a quarter cycle. The edge is given in % of f_VCO/2, and the margin is the nearer edge. The plan asks for at least 0.7%. The table is `make lockedges` on commit f0784f3, 2026-12-22, with both tanks extracted, at a 2 ps step (38.1 CPU minutes, 9.7 minutes on 4 cores). It is kept as model/lock_edges.md, to which the model bench fits each corner's Iinj/Iosc.

| Code | Corner | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |
|---|---|---|---|---|---|
| 0 | fast | high | 1.68 | 3.03 | 1.68 |
| 0 | fast | low | 1.98 | 2.45 | 1.98 |
| 0 | slow | high | 3.21 | 1.96 | 1.96 |
| 0 | slow | low | 3.34 | 1.73 | 1.73 |
| 0 | tt | high | 2.60 | 2.65 | 2.60 |
| 0 | tt | low | 2.79 | 2.26 | 2.26 |
| 8 | fast | high | 1.63 | 3.37 | 1.63 |
| 8 | fast | low | 1.98 | 2.66 | 1.98 |
| 8 | slow | high | 3.41 | 1.99 | 1.99 |
| 8 | slow | low | 3.55 | 1.70 | 1.70 |
| 8 | tt | high | 2.64 | 2.78 | 2.64 |
| 8 | tt | low | 2.89 | 2.33 | 2.33 |
| 15 | fast | high | 1.51 | 3.76 | 1.51 |
| 15 | fast | low | 1.94 | 2.91 | 1.94 |
| 15 | slow | high | 3.57 | 1.87 | 1.87 |
| 15 | slow | low | 3.70 | 1.54 | 1.54 |
| 15 | tt | high | 2.60 | 2.96 | 2.60 |
| 15 | tt | low | 2.93 | 2.38 | 2.38 |

The least margin is 1.51% (fast, code 15, high end). Before the ILFD was drawn it was 1.92% (commit c1a3116, fast, code 0, low end), and 1.90% at fast on the floorplan's wiring estimate. The extracted wiring is the same capacitance at every corner while the MIM and MOS capacitance moves with it, so the divider now sits about 1% below the middle of its lock range at fast and about 1% above it at slow, with tt in the middle. The model's own edges at each corner, printed by the model bench beside these, differ from them by at most 0.21% (tt), 0.20% (slow) and 0.33% (fast). The README gives the typical comparison row by row.

![Divider lock range](lockedges.png)

### Crossed corners

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow, outside CI (bench/crossings.toml adds them to the sign-off configuration for `signoff sim` only): startup (VCO and bias), coverage (VCO, varactor, tune_hold), lockrange (buffer, ILFD, first CML stage, nominal only), powerdown (every block and the logic on kit-cell transistors), wake at band 15 (the whole macro, the CML chain at its fastest) and, at 85 C and 1.62 V, the model bench. The model bench there takes the recorded lock time and lock edges of the locked corner of the same process. The locked corners stay as they are. The table is `make crossings` on commit 17cefa0, 2026-12-21 (20.3 CPU minutes, 4.5 minutes on 8 cores, quiet machine), with the ILFD still a schematic with its wire estimates. It has not been run again with the drawn ILFD.

| Crossing | start_ns | f_min / f_max (GHz) | Overlap 7/8 | Held level in span (7 / 8) | Lockrange (ppm) | Power-down (uA) | Wake band 15: lock_ns / ppm | Model: search margin |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 12.2 | 4.500 / 5.259 | 70.2% | 51.4% / 51.5% | 35.5 | 0.157 | 21.6 / 39.1 | 32.3% |
| ss, 85 C, 1.62 V | 11.9 | 4.509 / 5.280 | 73.4% | 48.2% / 48.3% | 38.4 | 0.009 | 22.4 / 39.9 | 34.6% |
| ss, -40 C, 1.62 V, R and C low | 9.5 | 4.697 / 5.429 | 77.4% | 49.1% / 49.2% | 36.9 | 0.005 | 19.0 / 4.8 | |
| ff, 85 C, 1.98 V, R and C high | 11.7 | 4.298 / 5.102 | 69.6% | 53.4% / 53.5% | 38.1 | 0.302 | 17.4 / 87.8 | |
| sf, 27 C, 1.8 V | 9.1 | 4.492 / 5.276 | 73.3% | 47.8% / 47.9% | 32.8 | 0.008 | 17.8 / 18.5 | |
| fs, 27 C, 1.8 V | 9.5 | 4.495 / 5.266 | 74.7% | 53.8% / 53.8% | 41.0 | 0.011 | 17.1 / 36.0 | |

Every block works at every crossing: start-up at most 12.2 ns (25 ns), coverage from at most 4.697 GHz to at least 5.102 GHz, overlap at least 69.6% (30%), lockrange at most 41.0 ppm (100 ppm), power-down at most 0.302 uA (5 uA), and the macro wakes and locks within 22.4 ns with at most 87.8 ppm of divide error (100 ppm). The 87.8 ppm at ff, 85 C, 1.98 V with R and C high is the least margin of the table. It is clk_count's error over the settled part of the record, while the LO's phase still drifts slowly against the VCO; the run of commit 24ed65c read 76.2 ppm there, with the drift at about 24 ppm over the last 8 ns. The held level sits at 47.8 to 53.8% of the fine-tune span at every crossing, and at 85 C and 1.62 V, where the earlier replica held it at 62.7% (ff) and 57.5% (ss), the model's search keeps 32.3% (ff) and 34.6% (ss) of the span from the band edges. With the earlier replica the same model bench gave 20.7% (ff) and 28.3% (ss) there (`signoff sim bench/crossings.toml model` on commit fdafb5b, whose tree differed only in scripts outside the model bench), where 18% had been estimated.

### Power-down by block

The powerdown bench gives 0.303 uA for the whole macro at the fast corner (1.98 V, 85 C), with enable low, clk_ref running and the logic on kit-cell transistors (clean-clone CI run of commit db56e89, both tanks extracted; 0.302 uA on commit dff9977; 0.315 uA on commit 7171aa4, with the earlier tune_hold). The logic alone, with its input and output buffer cells, draws 0.050 uA in a scratch deck at the same corner with enable low and clk_ref running (2026-12-21, on the netlist of commit 7171aa4).

The analog split below was measured earlier at the same corner, with one supply source per block, in scratch decks on 2026-12-21, before the ILFD's last re-centring (its bank unit, fixed MIM and MOS capacitors changed, not its tail), before the bank gate rails were added (their dividers are opened in power-down) and before tune_hold's replica was re-sized and then replaced by the present one, whose current comes from the bias block and stops with it. It was not measured again by block, nor with the drawn ILFD.

| Block | Power-down current (uA) |
|---|---|
| VCO core | 0.0005 |
| Varactor | 0.000 |
| Buffer | 0.0019 |
| ILFD | 0.0054 (0.0104 in a scratch deck of the final ILFD) |
| Bias | 0.0001 |
| tune_hold | 0.0127 |
| CML chain | 0.0004 |
| cml_to_cmos | 0.242 |
| Reference source (1 MOhm to VDD) | 0.00005 |
| Analog sum | 0.263 |
| Logic with its pin buffers (new scratch deck) | 0.050 |
| Total | 0.313, against 0.315 from the bench on commit 7171aa4 |

In power-down the iref pin is disconnected from the bias diode by a series switch and rests high, so the reference source no longer sinks its 1.98 uA into the macro. Before the counter and search, the macro read 0.820 uA, of which 0.557 uA was put down to the earlier, smaller logic and the hold inverter. Why that logic drew more than the present one was not looked into.

### Peak device voltages

The lockrange bench (both fine-tune ends of codes 0, 8 and 15) and the wake bench print the peak voltages across the tank devices at every corner, from node voltages after start-up. The worst figures at the fast corner (1.98 V, 85 C) in the clean-clone CI run of commit db56e89, with both tanks extracted:

| Device | Peak | Across | Where |
|---|---|---|---|
| VCO pair | 1.14 V | gate to source | lockrange |
| VCO pair | 0.82 V | gate to drain | lockrange |
| VCO pair, drains and gates | 2.38 V | to the substrate | lockrange |
| VCO MOS capacitors (thick oxide) | 2.38 V | gate to body | lockrange |
| VCO varactor | 2.12 V | gate to well | lockrange, vctl 0.2 V |
| VCO bank switches | 1.85 V / 0.61 V | gate to plate / drain to source | lockrange |
| ILFD fine-tune copy | 2.26 V | gate to well | lockrange, vctl 0.2 V |
| ILFD MOS capacitors (thick oxide) | 2.49 V | gate to well | wake, band 15 |
| ILFD pair | 1.35 V / 1.15 V | source to gate / gate to drain | wake, band 15, and lockrange |
| ILFD bank switches | 1.88 V / 0.87 V | gate to plate / drain to source | lockrange |

The fixed MOS capacitors of both tanks are thick-oxide devices (nfet_g5v0d10v5 in the VCO, pfet_g5v0d10v5 in the ILFD), so their peaks are within their rating. Three thin-oxide devices exceed the 1.98 V supply maximum, and each is a stated exception:
- The VCO pair's gate and drain reach VDD plus the swing against the substrate, 2.38 V. The tank is centred on VDD, and gate-to-source and gate-to-drain stay under 1.2 V, so the oxide is not stressed across the channel.
- The varactor's gate reaches VDD plus the swing against a well at vctl = 0.2 V, 2.12 V. The fine tune needs exactly that range.
- The ILFD's fine-tune copy sees the same, 2.26 V at vctl = 0.2 V, because it copies the varactor's bias.

The VCO's off bank plates rest at VDD - Vt instead of VDD. The bank inverters of both tanks run from a gate rail at 0.87 of VDD (1.72 V at fast), made by a resistor divider (3.8 kOhm over 23 kOhm, 68 uA at fast) that a switch opens in power-down, with a 0.2 pF gate capacitor to hold it while the inverters switch. With the gates at VDD an on switch saw 2.13 V (VCO) and 2.19 V (ILFD) at fast, mostly when its bit turned off and the b edge kicked the gate above the supply as the plates swung below vss. The cost is gate drive at slow, where the on switches see 1.41 V instead of 1.62 V.

### Transistor calibration

`make calibrate` runs the band search of the whole macro on transistors at tt, target 2440 MHz, outside CI: every block as in the wake bench, the logic in Icarus through d_cosim, band_ovr_en low, vtune = 0.9 V and a 3 ps trapezoidal step. The tank noise is silenced with `alter` after 150 ns, once both oscillators run. The search runs as four chained count windows, each a wake of its own in which the bench's wrapper of the logic presets the search registers to what the earlier windows left; the chain holds only if every window ends with the registers that the next one preset.

Record of `make calibrate` on commit ed87796, 2026-12-21 (four runs side by side on 8 cores, 25 CPU minutes for each of windows 0 to 2 and 27 for window 3, 27 minutes of wall time). The ILFD was then a schematic with its wire estimates; the calibration has not been run again with the drawn ILFD:

| Window | Trial code | Count | Decision | Margin (counts) | f_VCO (GHz) | Model trial, count |
|---|---|---|---|---|---|---|
| 0 | 8 | 948 | kept | 5.125 | 4.85198 | 8, 949 |
| 1 | 12 | 981 | rejected | 27.875 | 5.02570 | 12, 983 |
| 2 | 10 | 964 | rejected | 10.875 | 4.93686 | 10, 966 |
| 3 | 9 | 956 | rejected | 2.875 | 4.89384 | 9, 956 |

- The search ends on band 9, as the model's: the nearer-code decision reads 948 + 956 = 1904 counts against 1906.25, a margin of 2.25 counts.
- Search time 13.3147 us from enable: the last window's ready at 3.4710 us plus three steps of 105 reference cycles. The model bench gives 13.32 us for every target (clean-clone CI run of commit 7171aa4).
- LO 2444.27 MHz at vtune = 0.9 V on band 9, 0.084% below the model's 2446.32 MHz (the model's equation with model/params_tt.txt, computed here), and clk_count x 8 equals the LO to the measurement's resolution.
- The 3 ps step reads the VCO 0.055% low, 0.52 of a count (the step study below). Every decision lies further than that from its threshold.
- The chain held: each window's registers at its end equal those that the next window preset, and the last window's decision is the one that its registers give.

The step comes from `make calibrate-step` on commit bc6e462: a 60 ns wake at band 8 and tt, VCO frequency over 36 to 57 ns against a 1 ps trapezoidal reference (eight runs side by side on 8 cores, so the times are only relative):

| Method and step | f_VCO (GHz) | Error | In counts | Lock (ns) | Time of run |
|---|---|---|---|---|---|
| trapezoidal 1 ps (reference) | 4.84878 | | | 20.25 | 530 s |
| trapezoidal 2 ps | 4.84769 | -0.023% | -0.21 | 21.07 | 261 s |
| trapezoidal 3 ps (chosen) | 4.84613 | -0.055% | -0.52 | 19.98 | 212 s |
| trapezoidal 4 ps | 4.84332 | -0.113% | -1.07 | 21.50 | 167 s |
| Gear order 3, 3 ps | 4.83763 | -0.230% | -2.19 | 19.59 | 202 s |
| Gear order 3, 4 ps | 4.82566 | -0.477% | -4.54 | 22.57 | 156 s |

The README gives the first chained run, whose chain broke at one preset, and the proof of the chained wrapper around the model at every target and corner.

## CPU time of each bench

Single-thread CPU time of one run of each bench, taken with `/usr/bin/time` around `signoff sim ... -j 1`, one bench at a time with nothing else running, in a clean clone of commit db56e89 on 2026-12-22 (8-core AMD EPYC), with both tanks extracted. The flow is the figure of a clean clone of commit dff9977, from an empty build folder with NUM_CORES left at 8, as CI leaves it; the logic has not changed since.

| Bench | CPU time a run | Runs in CI | CPU minutes in CI |
|---|---|---|---|
| wake | 1 min 42 s | 9 | 15.3 |
| lockrange | 46.9 s | 18 | 14.1 |
| model | 3 min 26 s | 3 | 10.3 |
| ilfd_hold | 1 min 38 s | 3 | 4.9 |
| supply | 3 min 22 s | 1 | 3.4 |
| coverage | 59.1 s | 3 | 3.0 |
| flow | 2 min 45 s | 1 | 2.8 |
| startup | 17.7 s | 9, with the two circuit faults | 2.7 |
| powerdown | 1 min 19 s | 1 | 1.3 |
| logic | 8.0 s | 3, with the two logic faults | 0.4 |
| core_startup | 7.8 s | 3 | 0.4 |
| noise | 15.2 s | 1 | 0.3 |
| DRC, LVS and extraction of ilfd and vco_core | 15.9 s | 1 each, and LVS again for each layout fault | 0.3 |

The benches add up to about 59 CPU minutes. The quiet clean-clone CI run of the same commit took 53.1 CPU minutes and 11 min 35 s; the README's CPU section gives the two-core run and what the drawn ILFD added.

## Drawn VCO core

The VCO core (the cross-coupled pair, its tail and the switched bank as a common-centroid unit array) is drawn in Magic by layout/vco_core.tcl. It passes the kit's DRC and LVS in `signoff run signoff/vco_core.toml`, and every transistor bench of the macro simulates it as extracted.

![Drawn VCO core](vco_core_layout.png)

## Drawn ILFD

The ILFD (the PMOS pair, its DC tail and injection device, the switched bank as a common-centroid unit array, the fine-tune copy and the fixed capacitors) is drawn in Magic by layout/ilfd.tcl, 240 x 141 um. It passes the kit's DRC and LVS in `signoff run signoff/ilfd.toml`, and every transistor bench of the macro simulates it as extracted. Magic's extraction puts 44 to 47 fF from each LO net to vss, 39 fF between them, 115 fF on the tail node and 10 fF on the injection gate (whose coupling to each LO net is 0.04 fF).

Alone with its coil, its LO load, the bias cell and tune_hold, and injected through the buffer at the VCO's amplitude at each corner, the extracted ILFD divides by exactly 2 at 1.5% above and below twice its free-running frequency at codes 0 and 15 (ilfd_hold, at most 1.29 ppm). At fast it loses lock at 1.75% on both sides (copies of the bench at 1.75% and 2%, run with `signoff sim` at fast on the extraction of commit 79d6d77), so the row has less than 0.25% of detuning to spare there. The figures are the clean-clone CI run of commit db56e89.

| Corner | Free-running, code 0 / 15 (GHz) | Held vctl | ilfd_hold (ppm) |
|---|---|---|---|
| tt | 2.281 / 2.592 | 0.953 V | 1.16 |
| slow | 2.198 / 2.537 | 0.928 V | 1.29 |
| fast | 2.364 / 2.645 | 0.993 V | 0.00 |

![Drawn ILFD](ilfd_layout.png)
