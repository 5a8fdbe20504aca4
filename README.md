# ocalock

ocalock is the LO macro of a SKY130 2.4 GHz transmitter that sleeps between packets. An NMOS cross-coupled LC VCO near 4.9 GHz drives, through a common-source buffer, the PMOS tail of an injection-locked divide-by-2 (ILFD), which gives a differential LO from 2.400 to 2.4835 GHz. Three resistor-loaded CML divide-by-2 stages and a CML-to-CMOS converter bring the LO down to a counter clock at f_VCO/16. The VCO and the ILFD each have a 4-bit MIM bank on one shared band code, so the divider's free-running frequency tracks half the VCO across the band. The macro runs from one supply of 1.62 to 1.98 V over -40 to 85 C and powers down completely when enable is low.

The analog macro is built on transistors and meets its rows at the tt, slow and fast corners, with mismatch where the specification asks for it. The VCO core (the cross-coupled pair, its tail and the switched bank) is drawn in Magic, and every macro bench simulates it as extracted. The counter and band search, the real-number model, the logic's flow and the datasheet are not built yet, and every row that depends on them stands open in `signoff/pending`.

## Block diagram

```
 iref ──> [bias] ──> one current to each block (all off when enable is low)

 vtune ──> [tune_hold] ──> vctl   (a varactor replica's level while the search counts)
                            │
 band ─┬──> [vco_core + vco_varactor + coil_1n] ──> [vco_buffer] ──┐
       │                    vctl                                   │ injection gate
       └──> [ilfd + fine-tune copy + coil_4n, centre tap at vss] <─┘
                   │
                   └──> lo_p, lo_n ──> [cml_div2] ──> [cml_div2] ──> [cml_div2] ──> [cml_to_cmos] ──> clk_count
                                                                                                        │
 enable, rst_n, clk_ref, band_ovr_en, band_ovr, lo_mhz ──> [ocalock_ctrl] <─────────────────────────────┘
                                                                 └──> band, ready, analog enables, tune_hold select
 enable reaches the analog enables combinationally, never through a register.
```

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| iref | in | 100 uA reference current sunk into the macro while enable is high; open (the pin rests high) while enable is low |
| enable | in | high runs the macro, low powers it down and resets the logic |
| clk_ref | in | 32 MHz reference, may run in power-down |
| rst_n | in | asynchronous reset of the logic |
| band_ovr_en, band_ovr_3..0 | in | forced band code, applied to both banks without a clock |
| lo_mhz_11..0 | in | wanted LO frequency in MHz, target of the search |
| vtune | in | fine tune, 0.2 V to vdd - 0.2 V |
| lo_p, lo_n | out | LO, 50 fF each side, AC-coupled by the user |
| clk_count | out | f_VCO/16, CMOS, low when disabled |
| band_3..0 | out | band code in use |
| ready | out | band set (at once with override), low whenever enable is low |

Code 0 switches every bank unit on (lowest frequency) and code 15 switches them all off.

## Results

The figures below come from `signoff run signoff/ocalock.toml -j 4` and `signoff run signoff/vco_core.toml` on commit 24ed65c, 2026-12-21 (signoff 1.6c). The typical figure is the tt corner, and the worst figure is the worst over the tt, slow and fast corners (and mismatch samples where the row has them). "Extracted" means that the VCO core was simulated as Magic extracts it from the drawn layout (capacitance only, fingers merged); every other block is a schematic with its wire estimates.

| Row | Limit | Typical | Worst | VCO core | Status |
|---|---|---|---|---|---|
| lo_locked_typical (wake, band 8) | at most 100 ppm | 22.2 ppm | | extracted | met |
| lo_locked (wake, bands 0, 8, 15) | at most 100 ppm | 32.1 ppm | 49.7 ppm (slow, band 15) | extracted | met |
| enable_to_lock (wake, bands 0, 8, 15) | at most 50 ns | 24.8 ns | 33.9 ns (slow, band 0) | extracted | met |
| vco_startup | at most 25 ns | 9.05 ns | 11.47 ns (slow) | extracted | met |
| coverage_low | at most 4.78 GHz | 4.493 GHz | 4.675 GHz (fast) | extracted | met, 2.2% margin |
| coverage_high | at least 4.99 GHz | 5.271 GHz | 5.101 GHz (slow) | extracted | met, 2.2% margin |
| coverage_overlap (codes 7 and 8) | at least 30% | 74.1% | 67.1% (slow) | extracted | met |
| divider_lock | at most 100 ppm | 35.6 ppm | 35.6 ppm (tt) | extracted | met |
| divider_lock_mismatch (5 samples a corner) | at most 100 ppm | 34.2 to 38.3 ppm | 38.3 ppm (tt) | extracted | met |
| supply_current (tt only) | at most 24 mA | 12.47 mA | | extracted | met |
| powerdown_current (fast only) | at most 5 uA | | 0.82 uA | extracted | met, 84% margin |
| phase_noise (stretch, tt only) | at most -110 dBc/Hz | -119.6 dBc/Hz | | extracted | met, Leeson estimate from .noise figures |
| core_startup (vco_core alone) | at most 25 ns | 7.24 ns | 8.65 ns (fast) | extracted | met |
| model_coverage_low, model_coverage_high, model_overlap, model_agreement | | | | | open, model not built |
| search_time, search_margin | | | | | open, counter, search and model not built |
| logic_bench, logic_reset | | | | | open, logic bench not built |
| flow_setup, flow_hold, flow_drc, flow_antenna | | | | | open, flow not built |

The wake bench records the whole macro, with the logic in Icarus, from enable to 78 ns later at a 2 ps step. lock_ns is the time from enable after which the LO phase, taken against half the VCO phase at every LO edge, stays within 0.02 LO cycles of its final value until the record ends. divide_error_ppm is the worse of the LO's error against f_VCO/2 and clk_count's error against f_VCO/16, both over the settled part of the record. A 4 ps step was tried to save CPU time: at the fast corner and band 15 it moved the divide error from 13.6 to 29.9 ppm and the lock time from 16.9 to 20.4 ns, and at slow and band 15 it read 114.7 ppm, so the bench stays at 2 ps. The bank switch gates' rail (see the peak voltages) lowers the on switches' gate drive at slow, which moved the slow lock time at band 0 from 27.5 to 33.9 ns.

![Wake at band 8, typical corner](doc/wake_tt_band8.png)

The wake plot is drawn by scripts/plot_wake.py (`make plots`) from the record of the tt, band 8 run of the results above.

### Fine tune and coverage

The coverage bench runs the extracted VCO core with its varactor, buffer and ILFD load, at codes 0, 7, 8 and 15. tune_hold holds vctl, while the search counts, at a level made by a replica of the varactor's C-V step: a share of VDD mixed with a share of the Vsg of a wide pfet diode with the varactor's fingers. Its place in the fine-tune span is printed at codes 7 and 8. The table is the signoff run of commit 24ed65c.

| Corner | f_min (GHz) | f_max (GHz) | Overlap 7/8 | Span / band step | Held level | Place in span (7 / 8) |
|---|---|---|---|---|---|---|
| tt | 4.493 | 5.271 | 74.1% | 3.52 | 0.945 V | 48.9% / 48.9% |
| slow | 4.312 | 5.101 | 67.1% | 2.80 | 0.928 V | 49.3% / 49.3% |
| fast | 4.675 | 5.426 | 78.9% | 4.27 | 0.958 V | 48.4% / 48.4% |

The span is the smaller of the spans at codes 7 and 8, in steps of the larger of the two band steps. The plan wants at least 3 steps at tt and 2.1 at slow, and f_max(slow) >= 5.04 GHz and f_min(fast) <= 4.73 GHz, which leaves 1% at each band edge after layout.

### Divider lock edges

`make lockedges` locks the divider at each fine-tune end of codes 0, 8 and 15, then ramps a bench capacitance across the ILFD tank (pushing the ILFD low) or across the VCO tank (pushing it high) until the LO slips by a quarter cycle. The edge is given in % of f_VCO/2, and the margin is the nearer edge. These are the divider's real margins; the plan asks for 0.7% or more.

| Code | Corner | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |
|---|---|---|---|---|---|
| 0 | fast | high | 2.41 | 2.29 | 2.29 |
| 0 | fast | low | 2.57 | 1.83 | 1.83 |
| 0 | slow | high | 2.71 | 2.25 | 2.25 |
| 0 | slow | low | 2.85 | 2.16 | 2.16 |
| 0 | tt | high | 2.73 | 2.53 | 2.53 |
| 0 | tt | low | 2.86 | 2.27 | 2.27 |
| 8 | fast | high | 2.49 | 2.54 | 2.49 |
| 8 | fast | low | 2.72 | 1.95 | 1.95 |
| 8 | slow | high | 3.01 | 2.44 | 2.44 |
| 8 | slow | low | 3.12 | 2.33 | 2.33 |
| 8 | tt | high | 2.85 | 2.69 | 2.69 |
| 8 | tt | low | 3.04 | 2.40 | 2.40 |
| 15 | fast | high | 2.45 | 2.89 | 2.45 |
| 15 | fast | low | 2.78 | 2.15 | 2.15 |
| 15 | slow | high | 3.14 | 2.65 | 2.65 |
| 15 | slow | low | 3.27 | 2.52 | 2.52 |
| 15 | tt | high | 2.81 | 2.89 | 2.81 |
| 15 | tt | low | 3.10 | 2.57 | 2.57 |

The table is `scripts/lockedges.py --corners tt,slow,fast` on commit 24ed65c (drawn core extracted, fingers merged), 2026-12-21, 53 CPU minutes. The least margin is 1.83%, at the fast corner, code 0, low end.

The lockrange bench's phase tracks at the slow corner, from the nominal slow run of the results above (extracted core), show every case settled inside its measuring window (shaded). The bench starts enabled from its operating point, so the first case counts from t = 0:

![Lockrange phase tracks, slow corner](doc/lockrange_slow.png)

### Crossed corners

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow, outside CI (bench/crossings.toml adds them to the sign-off configuration for `signoff sim` only): startup (VCO and bias), coverage (VCO, varactor, tune_hold), lockrange (buffer, ILFD, first CML stage, nominal only), powerdown (every block and the logic) and wake at band 15 (the whole macro, the CML chain at its fastest). The locked corners stay as they are. The table is `make crossings` on commit 24ed65c, 2026-12-21, 90 CPU minutes.

| Crossing | start_ns | f_min / f_max (GHz) | Overlap 7/8 | Held level in span (7 / 8) | Lockrange (ppm) | Power-down (uA) | Wake band 15: lock_ns / ppm |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 11.9 | 4.500 / 5.259 | 70.2% | 62.7% / 62.7% | 35.5 | 0.53 | 22.0 / 45.4 |
| ss, 85 C, 1.62 V | 11.7 | 4.509 / 5.280 | 73.4% | 57.5% / 57.6% | 39.8 | 0.37 | 22.8 / 36.8 |
| ss, -40 C, 1.62 V, R and C low | 9.5 | 4.697 / 5.429 | 77.4% | 49.3% / 49.3% | 35.5 | 0.35 | 19.0 / 3.5 |
| ff, 85 C, 1.98 V, R and C high | 11.2 | 4.298 / 5.102 | 69.5% | 47.8% / 47.9% | 32.9 | 0.82 | 17.4 / 76.2 |
| sf, 27 C, 1.8 V | 9.0 | 4.492 / 5.276 | 73.3% | 45.7% / 45.7% | 31.5 | 0.40 | 17.8 / 20.6 |
| fs, 27 C, 1.8 V | 9.5 | 4.495 / 5.266 | 74.7% | 52.0% / 52.0% | 39.7 | 0.42 | 16.7 / 40.9 |

Every block works at every crossing: start-up at most 11.9 ns (25 ns), coverage from at most 4.697 GHz to at least 5.102 GHz, overlap at least 69.5% (30%), lockrange at most 39.8 ppm (100 ppm), power-down at most 0.82 uA (5 uA), and the macro wakes and locks within 22.8 ns with at most 76.2 ppm of divide error (100 ppm). The 76.2 ppm at ff, 85 C, 1.98 V with R and C high is clk_count's error over the settled part of the record, while the LO's phase still drifts slowly against the VCO (about 24 ppm over the last 8 ns). One planned target is missed: at 85 C and 1.62 V the level that tune_hold holds sits at 57.5% (ss) and 62.7% (ff) of the fine-tune span, outside the 45 to 55% that the search margin was planned on. The varactor's step follows VDD almost one for one there, which a mix of VDD and diodes cannot copy without a reference. It stands in `signoff/pending` until the model's search_margin judges it.

### Power-down

The power-down split below was measured at the fast corner (1.98 V, 85 C) with one supply source per block, enable low and clk_ref running, in scratch decks on 2026-12-21, before the ILFD's last re-centring (its bank unit, fixed MIM and MOS capacitors changed, not its tail), before the bank gate rails were added (their dividers are opened in power-down) and before tune_hold's replica was re-sized. It was not measured again by block. The powerdown bench's figure for the whole macro on the final design, 0.820 uA, is in the results table and equals the sum below.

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
| Logic with the hold inverter | 0.557 |
| Reference source (1 MOhm to VDD) | 0.00005 |
| Sum | 0.820 |

The analog blocks draw 0.26 uA together, inside their 2 uA share, which leaves room for the counter and search. In power-down the iref pin is disconnected from the bias diode by a series switch and rests high, so the reference source no longer sinks its 1.98 uA into the macro.

### Peak device voltages

The lockrange bench (both fine-tune ends of codes 0, 8 and 15) and the wake bench print the peak voltages across the tank devices at every corner, from node voltages after start-up. The worst figures at the fast corner (1.98 V, 85 C) in the signoff run of commit 24ed65c:

| Device | Peak | Across | Where |
|---|---|---|---|
| VCO pair | 1.14 V | gate to source | lockrange |
| VCO pair | 0.82 V | gate to drain | lockrange |
| VCO pair, drains and gates | 2.38 V | to the substrate | lockrange |
| VCO MOS capacitors (thick oxide) | 2.38 V | gate to body | lockrange |
| VCO varactor | 2.11 V | gate to well | lockrange, vctl 0.2 V |
| VCO bank switches | 1.86 V / 0.61 V | gate to plate / drain to source | lockrange |
| ILFD fine-tune copy | 2.23 V | gate to well | lockrange, vctl 0.2 V |
| ILFD MOS capacitors (thick oxide) | 2.49 V | gate to well | lockrange |
| ILFD pair | 1.40 V / 1.18 V | source to gate / gate to drain | lockrange |
| ILFD bank switches | 1.91 V / 0.97 V | gate to plate / drain to source | lockrange |

The fixed MOS capacitors of both tanks are thick-oxide devices (nfet_g5v0d10v5 in the VCO, pfet_g5v0d10v5 in the ILFD), so their peaks are within their rating. Three thin-oxide devices exceed the 1.98 V supply maximum, and each is a stated exception:
- The VCO pair's gate and drain reach VDD plus the swing against the substrate, 2.38 V. The tank is centred on VDD, and gate-to-source and gate-to-drain stay under 1.2 V, so the oxide is not stressed across the channel.
- The varactor's gate reaches VDD plus the swing against a well at vctl = 0.2 V, 2.11 V. The fine tune needs exactly that range.
- The ILFD's fine-tune copy sees the same, 2.23 V at vctl = 0.2 V, because it copies the varactor's bias.

The VCO's off bank plates rest at VDD - Vt instead of VDD. The bank inverters of both tanks run from a gate rail at 0.87 of VDD (1.72 V at fast), made by a resistor divider (3.8 kOhm over 23 kOhm, 68 uA at fast) that a switch opens in power-down, with a 0.2 pF gate capacitor to hold it while the inverters switch. With the gates at VDD an on switch saw 2.13 V (VCO) and 2.19 V (ILFD) at fast, mostly when its bit turned off and the b edge kicked the gate above the supply as the plates swung below vss. The cost is gate drive at slow, where the on switches see 1.41 V instead of 1.62 V.

## Drawn VCO core

layout/vco_core.tcl draws vco_core in Magic with the kit's device generators. The cross-coupled pair is interdigitated and common-centroid with dummies at both ends, and the tail mirror sits beside it. The bank is a point-symmetric 3 x 5 array of unit cells inside a ring of dummy units. Each unit has its own pair of 4.6 um MIM plates, its own switch and its own plate-bias resistors, so no plate net crosses the array. The fixed MIM is split into two mirrored halves on either side of the pair, so outp and outn carry equal plate capacitance. Every port is labelled on metal in the top cell.

`signoff run signoff/vco_core.toml` (kind analog) checks DRC with the kit's KLayout deck and Magic, LVS, and the row core_startup on the extracted core: the core alone with its coil and varactor starts within 25 ns at code 0 and vctl 0.2 V at every corner. On commit 24ed65c it ended in SIGNOFF PASS (zero DRC errors, LVS match, the layout fault caught), with core_startup at 7.24 ns (tt), 7.30 ns (slow) and 8.65 ns (fast) and an area of 26731 um2. The gate rail's divider, its enable switch and its capacitor are drawn below the array, east of the bank inverters. Magic's extraction puts about 78 fF on outp and 83 fF on outn to vss and 38 fF between them, and 2.4 to 3.4 fF on each bank plate.

Magic writes every finger as its own device. scripts/merge_fingers.py merges the fingers of each device into one instance with m and drops shorted dummies, keeping every wiring capacitor, and the benches simulate that netlist.

![Drawn VCO core](doc/vco_core_layout.png)

## Faults

| Fault | Planted slip | Caught by |
|---|---|---|
| vco_bias_decimal | the VCO's reference mirror drawn at W = 3.4 um instead of 34 um, so the core gets a tenth of its current | vco_startup (startup bench) |
| strap_via_missing | the via4 of every outn bank strap left out, so the bank's outn plates are cut from the tank | LVS of vco_core |

Each is a patch in tests/faults/ applied to a copy of the project, whose first lines say that it is a deliberate test bug.

## CPU time

Single-thread CPU time of one run of each bench, taken on 2026-12-21 with `/usr/bin/time` around `signoff sim ... -j 1` on this 8-core machine, two benches at a time and nothing else running except one more wake run during the first five minutes.

| Bench | CPU time a run | Runs in CI | CPU minutes in CI | Run it was taken from |
|---|---|---|---|---|
| wake | 7 min 0 s | 9 | 63.0 | tt, band 8 |
| lockrange | 2 min 4 s | 18 | 37.2 | tt, nominal |
| coverage | 2 min 53 s | 3 | 8.6 | tt |
| supply | 6 min 14 s | 1 | 6.2 | tt, both parts |
| powerdown | 3 min 37 s | 1 | 3.6 | fast |
| noise | 38 s | 1 | 0.6 | tt |
| startup | 39 s | 3, and 3 more for the circuit fault | 3.9 | tt |
| core_startup | 24 s | 3 | 1.2 | tt |

The table was taken on commit 7db228b, before the bank gate rails were added. The benches add up to about 124 CPU minutes. The whole `signoff run signoff/ocalock.toml -j 4` of commit 24ed65c, with its fault, took 116 CPU minutes and 32 minutes of wall time while four other simulations shared the machine, and `signoff run signoff/vco_core.toml` takes under 2 CPU minutes. That is inside the 150 CPU minutes that keep one CI run within 120 minutes on a 2-core machine. Three changes brought the benches there from about 263 CPU minutes:
- ngspice's KLU solver (`[spice] options` in both configurations) took 25% less time than its default solver in lockrange, with the same figures to six digits. The noise bench asks for the default solver again, because KLU has no .noise analysis.
- Every held value of the tank noise is a breakpoint, and ngspice takes a small step after each. The noise now holds each value for 40 ps instead of 10 ps, with sigma sized so that each tank sees the same density at its own frequency. That took a further 19% from lockrange and wake.
- The lockrange bench starts enabled from its operating point, so its first case needs 40 ns instead of 95 ns, and the whole run 184 ns instead of 240 ns.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the PATH. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints at its end.

- `make wake` runs the main job: the whole macro wakes at band 8 at the typical corner, and it prints the VCO frequency, the LO frequency and the lock time.
- `make test` builds everything from source (leaf netlists, logic, the drawn core's GDS and its extraction), runs `signoff run` on each configuration in signoff/ (ocalock.toml of kind models and vco_core.toml of kind analog), runs the tests of the measurement scripts and prints `signoff/pending`. CI (`.ci/run`) installs what it uses and calls it.
- `make crossings` and `make lockedges` are recorded by hand, never in CI.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (bias, vco_core, vco_varactor, coil_1n, vco_buffer, ilfd, coil_4n, cml_div2, cml_to_cmos, tune_hold) |
| layout/ | the Magic script that draws vco_core |
| spice/ | levels above the leaves: vco, lo_core, divider_chain, the macro top ocalock and the d_cosim view of the logic |
| rtl/ | ocalock_ctrl and its flat-vector wrapper for d_cosim |
| bench/ | ngspice testbenches, the shared tank-peak control file and the crossed-corner configuration |
| scripts/ | synthesis, netlist conversion, finger merging, layout rendering and measurement scripts |
| signoff/ | configuration, the copy of the locked limits and the open items |
| doc/ | design review, design failures and the plots |
| tests/ | tests of the scripts, their cases and the planted faults |

The logic is synthesised by Yosys onto sky130_fd_sc_hd and written as a transistor netlist by OpenROAD's write_cdl against the kit's cell netlists, so each cell keeps the kit's port order. The wake and supply benches run the logic in Icarus through ngspice's d_cosim, with kit buffer cells at every analog pin. The powerdown bench and the logic part of the supply bench use the transistor netlist.
