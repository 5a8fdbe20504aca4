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

The figures below come from a clean-clone run of `.ci/run` on 2026-12-21 (signoff 1.6c, 8 cores), except the three wake rows. That run had the wake bench at a 4 ps step, and it ended in SIGNOFF FAIL on lo_locked alone (114.7 ppm at slow, band 15) while every other row listed here was met. At 4 ps the step itself moves the divide error by tens of ppm, so the wake bench went back to 2 ps, and its rows below come from `signoff sim signoff/ocalock.toml wake --corner tt,slow,fast --at band=0,8,15` on 2026-12-21 with the 2 ps bench (all nine points met, 3.8 to 45.4 ppm and 16.9 to 27.5 ns). The whole CI was not run again with the 2 ps bench before this was written. The typical figure is the tt corner, and the worst figure is the worst over the tt, slow and fast corners (and mismatch samples where the row has them). "Extracted" means that the VCO core was simulated as Magic extracts it from the drawn layout (capacitance only, fingers merged); every other block is a schematic with its wire estimates.

| Row | Limit | Typical | Worst | VCO core | Status |
|---|---|---|---|---|---|
| lo_locked_typical (wake, band 8) | at most 100 ppm | 19.2 ppm | | extracted | met |
| lo_locked (wake, bands 0, 8, 15) | at most 100 ppm | 30.9 ppm | 45.4 ppm (slow, band 15) | extracted | met |
| enable_to_lock (wake, bands 0, 8, 15) | at most 50 ns | 24.7 ns | 27.5 ns (slow, band 0) | extracted | met |
| vco_startup | at most 25 ns | 9.97 ns | 10.35 ns (slow) | extracted | met |
| coverage_low | at most 4.78 GHz | 4.494 GHz | 4.675 GHz (fast) | extracted | met, 2.2% margin |
| coverage_high | at least 4.99 GHz | 5.271 GHz | 5.102 GHz (slow) | extracted | met, 2.2% margin |
| coverage_overlap (codes 7 and 8) | at least 30% | 74.1% | 67.2% (slow) | extracted | met |
| divider_lock | at most 100 ppm | 41.1 ppm | 42.6 ppm (fast) | extracted | met |
| divider_lock_mismatch (5 samples a corner) | at most 100 ppm | 28.2 to 54.8 ppm | 56.8 ppm (fast) | extracted | met |
| supply_current (tt only) | at most 24 mA | 12.37 mA | | extracted | met |
| powerdown_current (fast only) | at most 5 uA | | 0.82 uA | extracted | met, 84% margin |
| phase_noise (stretch, tt only) | at most -110 dBc/Hz | -119.7 dBc/Hz | | extracted | met, Leeson estimate from .noise figures |
| core_startup (vco_core alone) | at most 25 ns | 7.87 ns | 8.76 ns (fast) | extracted | met |
| model_coverage_low, model_coverage_high, model_overlap, model_agreement | | | | | open, model not built |
| search_time, search_margin | | | | | open, counter, search and model not built |
| logic_bench, logic_reset | | | | | open, logic bench not built |
| flow_setup, flow_hold, flow_drc, flow_antenna | | | | | open, flow not built |

The wake bench records the whole macro, with the logic in Icarus, from enable to 78 ns later at a 2 ps step. lock_ns is the time from enable after which the LO phase, taken against half the VCO phase at every LO edge, stays within 0.02 LO cycles of its final value until the record ends. divide_error_ppm is the worse of the LO's error against f_VCO/2 and clk_count's error against f_VCO/16, both over the settled part of the record. A 4 ps step was tried to save CPU time: at the fast corner and band 15 it moved the divide error from 13.6 to 29.9 ppm and the lock time from 16.9 to 20.4 ns, and at slow and band 15 it read 114.7 ppm.

![Wake at band 8, typical corner](doc/wake_tt_band8.png)

The wake plot is drawn by `make plots` (scripts/plot_wake.py) from the record of `make wake`. It is still the record of the first cut (schematic VCO core, 2026-12-20), and has not been redrawn for the drawn core.

### Fine tune and coverage

The coverage bench runs the extracted VCO core with its varactor, buffer and ILFD load, at codes 0, 7, 8 and 15. tune_hold holds vctl, while the search counts, at a level made by a replica of the varactor's C-V step: about 0.39 of VDD mixed with 0.30 of the Vsg of a pfet diode like the varactor's. Its place in the fine-tune span is printed at codes 7 and 8.

| Corner | f_min (GHz) | f_max (GHz) | Overlap 7/8 | Span / band step | Held level | Place in span (7 / 8) |
|---|---|---|---|---|---|---|
| tt | 4.494 | 5.271 | 74.1% | 3.52 | 0.961 V | 50.6% / 50.6% |
| slow | 4.312 | 5.102 | 67.2% | 2.80 | 0.935 V | 50.3% / 50.3% |
| fast | 4.675 | 5.426 | 78.9% | 4.29 | 0.977 V | 50.2% / 50.2% |

The span is the smaller of the spans at codes 7 and 8, in steps of the larger of the two band steps. The plan wants at least 3 steps at tt and 2.1 at slow, and f_max(slow) >= 5.04 GHz and f_min(fast) <= 4.73 GHz, which leaves 1% at each band edge after layout.

### Divider lock edges

`make lockedges` locks the divider at each fine-tune end of codes 0, 8 and 15, then ramps a bench capacitance across the ILFD tank (pushing the ILFD low) or across the VCO tank (pushing it high) until the LO slips by a quarter cycle. The edge is given in % of f_VCO/2, and the margin is the nearer edge. These are the divider's real margins; the plan asks for 0.7% or more.

| Code | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |
|---|---|---|---|---|
| 0 | high | 2.11 | 2.46 | 2.11 |
| 0 | low | 2.34 | 1.94 | 1.94 |
| 8 | high | 2.15 | 2.75 | 2.15 |
| 8 | low | 2.47 | 2.10 | 2.10 |
| 15 | high | 2.06 | 3.16 | 2.06 |
| 15 | low | 2.47 | 2.32 | 2.32 |

The table is the fast corner, where the first cut lost lock, from `scripts/lockedges.py --corners fast` on the final ILFD with the drawn core extracted (fingers not merged), 2026-12-21, 46 CPU minutes. The tt and slow corners were not run on the final design. On the ILFD before its last re-centring, with the schematic VCO core, the whole table (tt, slow and fast) gave a least margin of 1.23% (fast, code 0, low end).

The lockrange bench's phase tracks at the slow corner, from the nominal run of `signoff sim signoff/ocalock.toml lockrange --corner slow --samples 0` on 2026-12-21 (extracted core), show every case settled inside its measuring window (shaded):

![Lockrange phase tracks, slow corner](doc/lockrange_slow.png)

### Crossed corners

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow, outside CI (bench/crossings.toml adds them to the sign-off configuration for `signoff sim` only): startup (VCO and bias), coverage (VCO, varactor, tune_hold), lockrange (buffer, ILFD, first CML stage, nominal only), powerdown (every block and the logic) and wake at band 15 (the whole macro, the CML chain at its fastest). The locked corners stay as they are. The table is the run of 2026-12-21 on the design of commit d77c4a8.

| Crossing | start_ns | f_min / f_max (GHz) | Overlap 7/8 | Held level in span (7 / 8) | Lockrange (ppm) | Power-down (uA) | Wake band 15 at 4 ps: lock_ns / ppm |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 12.1 | 4.500 / 5.259 | 70.2% | 64.7% / 64.8% | 27.3 | 0.53 | 25.4 / 75.0 |
| ss, 85 C, 1.62 V | 11.4 | 4.509 / 5.280 | 73.3% | 59.9% / 59.9% | 41.2 | 0.37 | 28.4 / 65.6 |
| ss, -40 C, 1.62 V, R and C low | 9.2 | 4.697 / 5.429 | 77.4% | 50.0% / 50.1% | 42.7 | 0.35 | 21.9 / 7.4 |
| ff, 85 C, 1.98 V, R and C high | 11.7 | 4.298 / 5.103 | 69.6% | 49.7% / 49.8% | 39.5 | 0.82 | 19.8 / 151.9 |
| sf, 27 C, 1.8 V | 10.0 | 4.493 / 5.277 | 73.3% | 47.5% / 47.5% | 27.4 | 0.40 | 20.0 / 51.7 |
| fs, 27 C, 1.8 V | 10.1 | 4.495 / 5.266 | 74.7% | 53.5% / 53.5% | 41.1 | 0.42 | 20.7 / 76.8 |

Every block works at every crossing: start-up at most 12.1 ns (25 ns), coverage from at most 4.697 GHz to at least 5.103 GHz, overlap at least 69.6% (30%), lockrange at most 42.7 ppm (100 ppm), power-down at most 0.82 uA (5 uA), and the macro wakes and locks within 28.4 ns. The wake column was run with the 4 ps step that reads the divide error tens of ppm high (see the wake rows above), and its 151.9 ppm at ff, 85 C, 1.98 V with R and C high is over the 100 ppm of lo_locked. It was not re-run at 2 ps, so that case stands in `signoff/pending`. One planned target is missed as well: at 85 C and 1.62 V the level that tune_hold holds sits at 60% (ss) and 65% (ff) of the fine-tune span, outside the 45 to 55% that the search margin was planned on. It stands in `signoff/pending` until the model's search_margin judges it.


### Power-down

The power-down split below was measured at the fast corner (1.98 V, 85 C) with one supply source per block, enable low and clk_ref running, in scratch decks on 2026-12-21, before the ILFD's last re-centring (its bank unit, fixed MIM and MOS capacitors changed, not its tail). The powerdown bench's figure for the whole macro is in the results table.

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

The lockrange bench (both fine-tune ends of codes 0, 8 and 15) and the wake bench print the peak voltages across the tank devices at every corner, from node voltages after start-up. The worst figures at the fast corner (1.98 V, 85 C) in the CI run:

| Device | Peak | Across | Where |
|---|---|---|---|
| VCO pair | 1.14 V | gate to source | lockrange |
| VCO pair | 0.82 V | gate to drain | lockrange |
| VCO pair, drains and gates | 2.38 V | to the substrate | lockrange |
| VCO MOS capacitors (thick oxide) | 2.38 V | gate to body | lockrange |
| VCO varactor | 2.11 V | gate to well | lockrange, vctl 0.2 V |
| VCO bank switches | 2.12 V / 0.61 V | gate to plate / drain to source | lockrange |
| ILFD fine-tune copy | 2.24 V | gate to well | lockrange, vctl 0.2 V |
| ILFD MOS capacitors (thick oxide) | 2.49 V | gate to well | wake, band 15 |
| ILFD pair | 1.39 V / 1.17 V | source to gate / gate to drain | lockrange |
| ILFD bank switches | 2.17 V / 0.97 V | gate to plate / drain to source | lockrange |

The fixed MOS capacitors of both tanks are thick-oxide devices (nfet_g5v0d10v5 in the VCO, pfet_g5v0d10v5 in the ILFD), so their peaks are within their rating. Three thin-oxide devices exceed the 1.98 V supply maximum, and each is a stated exception:
- The VCO pair's gate and drain reach VDD plus the swing against the substrate, about 2.34 V. The tank is centred on VDD, and gate-to-source and gate-to-drain stay under 1.2 V, so the oxide is not stressed across the channel.
- The varactor's gate reaches VDD plus the swing against a well at vctl = 0.2 V, about 2.1 V. The fine tune needs exactly that range.
- The ILFD's fine-tune copy sees the same, about 2.3 V at vctl = 0.2 V, because it copies the varactor's bias.

The VCO's off bank plates rest at VDD - Vt instead of VDD. An on bank switch of either tank still sees its gate at VDD while its plate dips slightly below vss with the tank's common-mode ripple, 2.12 V in the VCO and 2.17 V in the ILFD. The tank does not force this, and it stays open in `signoff/pending` until the on plates are held slightly above vss or the on gates are driven lower.

## Drawn VCO core

layout/vco_core.tcl draws vco_core in Magic with the kit's device generators. The cross-coupled pair is interdigitated and common-centroid with dummies at both ends, and the tail mirror sits beside it. The bank is a point-symmetric 3 x 5 array of unit cells inside a ring of dummy units. Each unit has its own pair of 4.6 um MIM plates, its own switch and its own plate-bias resistors, so no plate net crosses the array. The fixed MIM is split into two mirrored halves on either side of the pair, so outp and outn carry equal plate capacitance. Every port is labelled on metal in the top cell.

`signoff run signoff/vco_core.toml` (kind analog) checks DRC with the kit's KLayout deck and Magic, LVS, and the row core_startup on the extracted core: the core alone with its coil and varactor starts within 25 ns at code 0 and vctl 0.2 V at every corner. In the clean-clone CI run it ended in SIGNOFF PASS (zero DRC errors, LVS match, the layout fault caught), with core_startup at 7.87 ns (tt), 6.94 ns (slow) and 8.76 ns (fast) and an area of 25892 um2. Magic's extraction puts about 78 fF on outp and 83 fF on outn to vss and 38 fF between them, and 2.4 to 3.4 fF on each bank plate.

Magic writes every finger as its own device. scripts/merge_fingers.py merges the fingers of each device into one instance with m and drops shorted dummies, keeping every wiring capacitor, and the benches simulate that netlist.

![Drawn VCO core](doc/vco_core_layout.png)

## Faults

| Fault | Planted slip | Caught by |
|---|---|---|
| vco_bias_decimal | the VCO's reference mirror drawn at W = 3.4 um instead of 34 um, so the core gets a tenth of its current | vco_startup (startup bench) |
| strap_via_missing | the via4 of every outn bank strap left out, so the bank's outn plates are cut from the tank | LVS of vco_core |

Each is a patch in tests/faults/ applied to a copy of the project, whose first lines say that it is a deliberate test bug.

## CPU time

Single-thread CPU time of one run of each bench on this machine on 2026-12-21, taken with `/usr/bin/time` around `signoff sim` while other simulations shared the 8 cores. No quiet run was taken, and such times can read up to twice the quiet figure.

| Bench | CPU time a run | Runs in CI | Run it was taken from |
|---|---|---|---|
| wake | 11 min 5 s | 9 | fast, band 15, beside five other runs |
| lockrange | 6 min 0 s | 18 | tt, slow and fast nominal, beside five other runs |
| coverage | 8 min 40 s | 3 | tt, eight transients, core extracted with fingers unmerged, eight runs on eight cores |
| supply | 9 min 49 s | 1 | tt, both parts, fingers unmerged, eight runs on eight cores |
| powerdown | 5 min 19 s | 1 | fast, fingers unmerged, eight runs on eight cores |
| noise | 1 min 17 s | 1 | tt, fingers unmerged, eight runs on eight cores |
| startup | 57 s | 3, and 3 more for the circuit fault | tt, beside three other runs |
| core_startup | about 25 s | 3 | the spec check of `signoff run signoff/vco_core.toml` (40 s on 2 cores for 3 runs) |

The clean-clone CI run with the wake bench at 4 ps took 198.7 CPU minutes and 42 minutes of wall time on 8 cores, beside the crossed-corner runs. With the wake bench back at 2 ps it needs about 64 CPU minutes more, so about 263 CPU minutes in all. That is over the 150 CPU minutes that keep one run within 120 minutes on a 2-core machine, and it stands in `signoff/pending`. Most of it is lockrange (18 runs) and wake (9 runs), which take two to three times longer than on the first cut because the core is extracted and the bank has a plate pair, a switch and two resistors for every unit.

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
