# ocalock

ocalock is the LO macro of a SKY130 2.4 GHz transmitter that sleeps between packets. An NMOS cross-coupled LC VCO near 4.9 GHz drives, through a common-source buffer, the PMOS tail of an injection-locked divide-by-2 (ILFD), which gives a differential LO from 2.400 to 2.4835 GHz. Three resistor-loaded CML divide-by-2 stages and a CML-to-CMOS converter bring the LO down to a counter clock at f_VCO/16. The VCO and the ILFD each have a 4-bit MIM bank on one shared band code, so the divider's free-running frequency tracks half the VCO across the band. The macro runs from one supply of 1.62 to 1.98 V over -40 to 85 C and powers down completely when enable is low.

At each wake-up the calibration logic counts the counter clock for 100 cycles of a 32 MHz reference and binary-searches the band code, with the fine tune held near the middle of its span, and the band is set 13.3 us after enable. A timed real-number SystemVerilog model, fitted at each corner to 48 transistor points of the VCO and 9 of the free-running divider and to the divider's recorded lock edges, runs that search for every target. The analog macro is built on transistors and meets its rows at the tt, slow and fast corners, with mismatch where the specification asks for it. The VCO core (the cross-coupled pair, its tail and the switched bank) and the ILFD are drawn in Magic, and every macro bench simulates both as extracted. The logic goes through the kit's stock OpenROAD flow.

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

The pins, operating conditions, sequences and every figure with its corner and source are in the datasheet, [doc/datasheet.md](doc/datasheet.md).

## Results

The figures below come from the quiet clean-clone CI run of commit db56e89 on 2026-12-22 (`.ci/run` with an empty HOME, which runs `signoff run` on signoff/ocalock.toml, signoff/vco_core.toml and signoff/ilfd.toml, signoff 1.6c). The typical figure is the tt corner, and the worst figure is the worst over the tt, slow and fast corners (and mismatch samples where the row has them). The source says which blocks ran as drawn: "VCO core and ILFD extracted" means transistors with both drawn cells as Magic extracts them from their layouts (capacitance only, fingers merged) and every other block a schematic. Every transistor bench of the macro carries both tanks, and the startup, coverage and noise benches carry the divider as the VCO's load through its buffer.

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| lo_locked_typical (wake, band 8) | at most 100 ppm | 15.4 ppm | | VCO core and ILFD extracted | met |
| lo_locked (wake, bands 0, 8, 15) | at most 100 ppm | 21.5 ppm | 23.4 ppm (slow, band 15) | VCO core and ILFD extracted | met |
| enable_to_lock (wake, bands 0, 8, 15) | at most 50 ns | 23.4 ns | 29.7 ns (slow, band 0) | VCO core and ILFD extracted | met |
| vco_startup | at most 25 ns | 9.71 ns | 11.73 ns (slow) | VCO core and ILFD extracted | met |
| coverage_low | at most 4.78 GHz | 4.494 GHz | 4.676 GHz (fast) | VCO core and ILFD extracted | met, 2.2% margin |
| coverage_high | at least 4.99 GHz | 5.272 GHz | 5.103 GHz (slow) | VCO core and ILFD extracted | met, 2.3% margin |
| coverage_overlap (codes 7 and 8) | at least 30% | 74.1% | 67.1% (slow) | VCO core and ILFD extracted | met |
| model_coverage_low | at most 4.78 GHz | 4.494 GHz | 4.676 GHz (fast) | model | met |
| model_coverage_high | at least 4.99 GHz | 5.272 GHz | 5.102 GHz (slow) | model | met |
| model_overlap (every adjacent pair) | at least 30% | 73.3% | 66.1% (slow) | model | met |
| model_agreement (48 points) | at most 0.5% | 0.022% | 0.030% (slow) | model | met |
| divider_lock | at most 100 ppm | 14.6 ppm | 27.4 ppm (fast) | VCO core and ILFD extracted | met |
| divider_lock_mismatch (5 samples a corner) | at most 100 ppm | 16.4 ppm | 28.3 ppm (slow) | VCO core and ILFD extracted | met |
| search_time (every target 2400 to 2483 MHz) | at most 16 us | 13.32 us | 13.32 us | model | met |
| search_margin (every target) | at least 15% | 35.5% | 32.1% (slow, 2421 MHz) | model | met |
| supply_current (tt only) | at most 24 mA | 12.67 mA | | VCO core and ILFD extracted | met |
| powerdown_current (fast only) | at most 5 uA | | 0.303 uA | VCO core and ILFD extracted | met |
| logic_bench, logic_reset | 0 | 0, 0 | | logic (Icarus) | met |
| flow_setup, flow_hold | at least 0 ns | 0.063 ns, 0.220 ns | | routed | met |
| flow_drc, flow_antenna | 0 | 0, 0 | | routed | met |
| phase_noise (stretch, tt only) | at most -110 dBc/Hz | -119.6 dBc/Hz | | VCO core and ILFD extracted | met, Leeson estimate from .noise figures |
| core_startup (vco_core alone) | at most 25 ns | 7.24 ns | 8.65 ns (fast) | VCO core extracted | met |
| ilfd_hold (ilfd alone) | at most 100 ppm | 1.16 ppm | 1.29 ppm (slow) | ILFD extracted | met |

Against the clean-clone CI run of commit dff9977, which these figures replace and in which the ILFD was a schematic with its wire estimates, the wake bench's worst divide error fell from 47.8 to 23.4 ppm (slow, band 15) and its slowest lock from 31.9 to 29.7 ns. divider_lock fell from 36.9 to 14.6 ppm at tt and from 27.4 to 13.7 ppm at slow and stayed near 28 ppm at fast (27.4 against 28.4), and the worst mismatch sample fell from 42.4 to 28.3 ppm. The coverage figures moved by under 0.1%, vco_startup by at most 1.4 ns (fast), the supply current from 12.61 to 12.67 mA, and the search margin at slow from 32.7% to 32.1%, where the model's fitted Iinj/Iosc now gives a narrower lock range.

The wake bench records the whole macro, with the logic in Icarus, from enable to 78 ns later at a 2 ps step. lock_ns is the time from enable after which the LO phase, taken against half the VCO phase at every LO edge, stays within 0.02 LO cycles of its final value until the record ends. divide_error_ppm is the worse of the LO's error against f_VCO/2 and clk_count's error against f_VCO/16, both over the settled part of the record. A 4 ps step was tried to save CPU time: at the fast corner and band 15 it moved the divide error from 13.6 to 29.9 ppm and the lock time from 16.9 to 20.4 ns, and at slow and band 15 it read 114.7 ppm, so the bench stays at 2 ps. The bank switch gates' rail (see the peak voltages) lowers the on switches' gate drive at slow, which moved the slow lock time at band 0 from 27.5 to 33.9 ns.

![Wake at band 8, typical corner](doc/wake_tt_band8.png)

The wake plot is drawn by scripts/plot_wake.py (`make plots`) from the record of the tt, band 8 run of the wake bench in the clean-clone CI run of commit db56e89, whose figures are those above.

### Fine tune and coverage

The coverage bench runs the extracted VCO core with its varactor, buffer and extracted ILFD load, at codes 0, 7, 8 and 15. tune_hold holds vctl, while the search counts, at a level made by a replica of the varactor's C-V step. A long pfet diode in strong inversion (W = 16 um, L = 2 um) and a source follower made of the varactor's own fingers in weak inversion (W = 600 um, L = 0.18 um, well on its source) share one gate, fed with 31 uA from the bias block. The follower's source sits at VDD less the difference of the two gate voltages, and a divider holds 0.913 of it. The pfet threshold cancels in that difference, and what remains grows with temperature as the step's distance from VDD does, so the held level follows the step at about 0.8 V per volt of VDD and falls 1.3 mV/K, as the step does. The replica draws about 57 uA at tt while enable is high and nothing while it is low. The held level's place in the fine-tune span is printed at codes 7 and 8. The table is the clean-clone CI run of commit db56e89; the datasheet's crossed corners give the same place at six more corners (47.8 to 53.8%).

| Corner | f_min (GHz) | f_max (GHz) | Overlap 7/8 | Span / band step | Held level | Place in span (7 / 8) |
|---|---|---|---|---|---|---|
| tt | 4.494 | 5.272 | 74.1% | 3.51 | 0.964 V | 50.9% / 50.8% |
| slow | 4.313 | 5.103 | 67.1% | 2.80 | 0.937 V | 50.3% / 50.4% |
| fast | 4.676 | 5.426 | 78.8% | 4.28 | 1.003 V | 52.6% / 52.5% |

The span is the smaller of the spans at codes 7 and 8, in steps of the larger of the two band steps. The plan wants at least 3 steps at tt and 2.1 at slow, and f_max(slow) >= 5.04 GHz and f_min(fast) <= 4.73 GHz, which leaves 1% at each band edge after layout.

### Model and band search

model/ocalock_model.sv wraps ocalock_ctrl and a real-number view of the analog blocks (model/ocalock_analog.sv). Both tanks follow their equations:

- VCO: f = 1/(2π·sqrt(L·(C0 + bank(code) + Cvar(vctl)))), L = 1 nH, with a bank unit fitted for each code bit and Cvar taken at 0.2 V, the held level and vdd - 0.2 V and joined by a quadratic.
- ILFD: f_ILFD = 1/(2π·sqrt(L_d·(C0_d + (15 - code)·C_unit,d + Ccopy(vctl)))), L_d = 4 nH, its bank binary on the same code and its fine-tune copy joined like Cvar.
- Divider lock: the ILFD holds f_VCO/2 while |f_VCO/2 - f_ILFD| is at most f_ILFD·(1/2Q)(2/π)(Iinj/Iosc), with Q = 10 (coil_4n at its own frequency), and runs free at f_ILFD otherwise. The 2/π is that of tail injection, which reaches the pair's differential current only through mixing (the architecture's section Blocks, divider lock).

The LO and clk_count start after a bias delay and a lock time, and the model gives the running and power-down currents. Its parameters are read at time 0 from a file (`+ocalock_params=`), one set a corner. model/params_tt.txt, params_slow.txt and params_fast.txt are generated by `make model-params` (the model bench at each corner) on commit ac0e39e, and each names its commit and the lock-edge run that its injection is fitted to.

The model bench (scripts/model_bench.py) makes those parameters at each corner from transistors:

- The VCO at every code and the three fine-tune levels (48 points), with the extracted VCO core, its varactor, buffer, extracted ILFD load and tune_hold, fitted to codes 0, 1, 2, 4, 8 and 15 only and compared at all 48 points (model_agreement). Each even code starts from its own operating point and only bit 0 is switched, because a bank unit that turns on takes 7 to 10 ns to settle.
- The extracted ILFD free-running with its injection opened (the buffer in place with its inputs at the tank's DC level) at codes 0, 8 and 15 and the same three levels (bench/ilfd_points.sp, 9 points, about 15 CPU seconds a corner), fitted and compared in the same way (ilfd_error_pct).
- Iinj/Iosc, fitted in least squares to the twelve lock edges of its corner in model/lock_edges.md, which `make lockedges` writes. The bench prints the model's edges beside the recorded ones, and their worst difference as lock_edge_error_pct.
- The band search in Icarus around the model for every target from 2400 to 2483 MHz, each a fresh wake. After each search the bench checks in Python that the divider's lock at both fine-tune ends of the chosen band is what the equations give, and fails if it is lost.

The lock time, the currents and the CML chain's free-running rate are not measured by the bench, and are typed in from the recorded runs named beside them in the script.

| Corner | Held level | VCO agreement (48) | ILFD agreement (9) | Iinj/Iosc (lock range) | Lock edges, worst difference | Least overlap | Search time | Least margin (target, band) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.962 V | 0.022% | 0.019% | 0.832 (±2.65%) | 0.21% | 73.3% | 13.32 us | 35.5% (2482 MHz, band 11) |
| slow | 0.936 V | 0.030% | 0.012% | 0.832 (±2.65%) | 0.20% | 66.1% | 13.32 us | 32.1% (2421 MHz, band 12) |
| fast | 0.999 V | 0.027% | 0.030% | 0.752 (±2.39%) | 0.33% | 78.3% | 13.32 us | 36.2% (2471 MHz, band 5) |

The table is `make model-params` on commit ac0e39e, with both tanks extracted (9.3 CPU minutes for the three corners, with nothing else running on the machine but a three-corner job). The search margin is the distance of the target LO frequency from the nearer edge of the chosen band's fine-tune span, as a share of that span, for the worst target. The counter resolves 2.56 MHz of LO, so a target near the middle between two codes may go to either. The lock edges of the model and of the transistors, in % of f_VCO/2, at tt:

| Code | End | ILFD low by, model | transistors | ILFD high by, model | transistors |
|---|---|---|---|---|---|
| 0 | low | 2.82 | 2.79 | 2.47 | 2.26 |
| 0 | high | 2.51 | 2.60 | 2.80 | 2.65 |
| 8 | low | 2.86 | 2.89 | 2.43 | 2.33 |
| 8 | high | 2.51 | 2.64 | 2.80 | 2.78 |
| 15 | low | 2.92 | 2.93 | 2.37 | 2.38 |
| 15 | high | 2.52 | 2.60 | 2.78 | 2.96 |

One Iinj/Iosc a corner cannot follow two things that the transistors show. Their lock range widens from code 0 to code 15 (5.05% to 5.56% in all at tt, 5.07% to 5.44% at slow), and the locked divider's centre sits up to about 0.2% above its free-running frequency with the injection opened. The worst difference (0.33%, fast, code 15, high end) is about a seventh of the lock range, and every model edge at every corner stays at least 1.40% from the operating point, where the transistors hold at least 1.51%.

A chip-level testbench may start the model with enable low, or rst_n low, from time zero, with every input set by its declaration: the model hands the logic enable and rst_n as unknown for the first femtosecond, so the level at time zero resets it as it holds silicon in reset, and the first wake searches from reset. With both high from time zero the model warns, because silicon then starts from random registers.

### Logic

rtl/ocalock_ctrl.sv holds the reset synchroniser, the band mux, the 11-bit counter with its early carry and the search. It has 64 registers and about 480 gates. bench/logic_tb.sv checks it around the model at the typical parameters: every target from 2400 to 2483 MHz (band, search time, the four windows of exactly 3125 ns and each count within one of f_VCO/16 x 3.125 us), two wakes with different targets, enable dropped inside a count window, the override changed while running, clk_ref stopped, and targets below and above the band. bench/logic_reset_tb.sv starts with every input unknown and fails on any X or Z at an output after each reset. bench/logic_powerup_tb.sv starts three models from time zero with every input set by its declaration and no reset edge (enable low; enable and rst_n low; rst_n low with enable high), and checks that each holds its registers in reset and that its first search chooses the band of its second; its failures count in the logic bench's figure, and the planted fault model_powerup_edge, which hands the logic its pins straight, fails it. The logic bench gives 0 failed checks and 0 unknowns (clean-clone CI run of commit dff9977).

The stock OpenROAD flow (flow/run.sh) places and routes the logic on sky130_fd_sc_hd at the ss_n40C_1v60 and ff_100C_1v95 Liberty corners with a 5% derate, clk_count at 2.9 ns and clk_ref at 31.25 ns. In the clean-clone CI run of commit dff9977, as in that of 7171aa4, the routed logic had 0.063 ns of setup slack (the clk_count counter at the slow corner), 0.220 ns of hold slack, no routing DRC violation and no antenna violation, with about 900 cells besides fill and tap cells. The kit's half-adder cells left the counter 0.48 ns short at slow, so the flow leaves the incrementers to ABC.

### Transistor calibration

`make calibrate` runs the band search of the whole macro on transistors at tt for a target of 2440 MHz, outside CI: every block as in the wake bench, the logic in Icarus through d_cosim, band_ovr_en low and vtune = 0.9 V, at a 3 ps trapezoidal step (bench/calibrate.sp). The search runs as four chained count windows, by the method of the architecture's section Transistor calibration. Each window is a wake of its own from enable, in which the bench's wrapper of the logic (bench/calibrate_chain.sv, never the RTL) presets the search registers code, step_bit, count_below and count_above once searching is high, to what the earlier windows left (bench/calibrate_path.txt). The logic then settles, counts its window on the transistor clk_count and decides. The four windows run side by side, and scripts/calibrate.py checks that each window's registers at its end are those that its presets and count give and those that the next window preset, then writes the record beside the model's own search at the same target.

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
- `make calibrate` on commit 71b8c8c, whose calibration bench takes the logic's pin buffers from the product's d_cosim view, gave the same record to the last digit.

The model's column is its continuous search at 2440 MHz with model/params_tt.txt as it stood then (the fit of commit 7171aa4; scripts/calibrate_chain.py, run by `make calibrate`). The parameter sets have been made again since, for the divider's tank and the present fine-tune reference. The transistor counts sit 0 to 2 below the model's, 0.08 to 0.12% in frequency, of which the step accounts for about 0.055%.

The first chained run, on commit 1b32e8a the same day, broke its chain: its path preset count_below to 947, the count of code 8 in an earlier continuous run, and window 0 from reset counted 948 (947.65 edges' worth at 4.85198 GHz). In that run windows 2 and 3 also ran twice, with count_above presets one count apart (982 and 981, 964 and 965), and each pair counted the same (964 and 956), as it must where the registers do not reach the analog macro. Its path and decisions were those above, with count_below 947. The path now takes each preset from what the window before it left in that run, and all four windows were run again for the record above.

The step comes from `make calibrate-step` on commit bc6e462: a 60 ns wake at band 8 and tt, VCO frequency over 36 to 57 ns against a 1 ps trapezoidal reference (eight runs side by side on 8 cores, so the times are only relative):

| Method and step | f_VCO (GHz) | Error | In counts | Lock (ns) | Time of run |
|---|---|---|---|---|---|
| trapezoidal 1 ps (reference) | 4.84878 | | | 20.25 | 530 s |
| trapezoidal 2 ps | 4.84769 | -0.023% | -0.21 | 21.07 | 261 s |
| trapezoidal 3 ps (chosen) | 4.84613 | -0.055% | -0.52 | 19.98 | 212 s |
| trapezoidal 4 ps | 4.84332 | -0.113% | -1.07 | 21.50 | 167 s |
| Gear order 3, 3 ps | 4.83763 | -0.230% | -2.19 | 19.59 | 202 s |
| Gear order 3, 4 ps | 4.82566 | -0.477% | -4.54 | 22.57 | 156 s |

`make calibrate-chain` proves the chained wrapper around the model first. For every target from 2400 to 2483 MHz at each corner it runs the model's continuous search and, beside it, the four chained windows, each a fresh wake whose presets are what the chained window before it left, and compares the two. On commit ed87796 (2026-12-21, 21 CPU seconds for the three corners) every preset took and every window's registers matched the next window's presets; where both searches tried the same code, their counts differed by at most one. The chained band differed from the continuous one at 7 (tt), 6 (slow) and 3 (fast) of the 84 targets, each where a continuous decision lies within a count's resolution of its threshold: the model's clk_count keeps its phase across a power-down, so a fresh window may count one edge more or fewer. None differed beyond that resolution. With the parameter sets of commit 17cefa0 (the divider's tank and the present fine-tune reference), `make calibrate-chain` on commit dff9977 gives 4 (tt), 2 (slow) and 3 (fast) such targets, again none beyond a count's resolution. The script tests run the chain on a parameter set of their own in tests/cases (the typical VCO fit of commit 7171aa4, on which their targets were chosen), and keep the strict case, the chained band equal to the continuous band at its targets, as a listed miss that does not fail CI.

A window of 3.48 us took 25 CPU minutes here, about 0.43 CPU seconds a ns. One continuous run of the whole search had been estimated at 11 to 13 CPU hours from earlier, slower runs (doc/failures.md); at the present rate it would take about 100 CPU minutes, but no continuous run was made on the present deck.

### Lock edges, crossed corners, power-down and peak voltages

The datasheet holds the divider's lock edges at each fine-tune end with both tanks extracted (`make lockedges`, 1.51% least margin against the 0.7% planned, where the schematic ILFD had 1.92%), the crossed corners of supply, temperature and process (`make crossings`), the power-down current by block and the peak device voltages with their stated exceptions.

## Drawn VCO core

layout/vco_core.tcl draws vco_core in Magic with the kit's device generators. The cross-coupled pair is interdigitated and common-centroid with dummies at both ends, and the tail mirror sits beside it. The bank is a point-symmetric 3 x 5 array of unit cells inside a ring of dummy units. Each unit has its own pair of 4.6 um MIM plates, its own switch and its own plate-bias resistors, so no plate net crosses the array. The fixed MIM is split into two mirrored halves on either side of the pair, so outp and outn carry equal plate capacitance. Every port is labelled on metal in the top cell.

`signoff run signoff/vco_core.toml` (kind analog) checks DRC with the kit's KLayout deck and Magic, LVS, and the row core_startup on the extracted core: the core alone with its coil and varactor starts within 25 ns at code 0 and vctl 0.2 V at every corner. On commit 24ed65c it ended in SIGNOFF PASS (zero DRC errors, LVS match, the layout fault caught), with core_startup at 7.24 ns (tt), 7.30 ns (slow) and 8.65 ns (fast) and an area of 26731 um2. The gate rail's divider, its enable switch and its capacitor are drawn below the array, east of the bank inverters. Magic's extraction puts about 78 fF on outp and 83 fF on outn to vss and 38 fF between them, and 2.4 to 3.4 fF on each bank plate.

Magic writes every finger as its own device. scripts/merge_fingers.py merges the fingers of each device into one instance with m and drops shorted dummies, keeping every wiring capacitor, and the benches simulate that netlist.

![Drawn VCO core](doc/vco_core_layout.png)

## Drawn ILFD

layout/ilfd.tcl draws ilfd in Magic with the kit's device generators. The block is 240 x 141 um. The bank is the VCO core's 3 x 5 common-centroid array of unit cells in a ring of dummies, with 4.62 um MIM plates, a switch and two plate-bias resistors in every unit, and m5 straps up to the lon and lop buses on m4. North of the buses the PMOS pair (dummy, M5, M6, M6, M5, dummy) sits in an n-well of its own on the tail node, with the thick-oxide MOS capacitors, the fixed MIM halves and the fine-tune copy's coupling MIMs placed outward in mirrored pairs, so lop and lon carry the same devices. The copy's varactors sit above their MIMs and the 600 um bias resistors outside them. The DC tail and the injection device share one vdd n-well north of the pair, and the injection gate's wire runs about 16 um on m2 from the inj pin between vss lines and under a vss m3 cover. The bit drivers and the gate rail sit under the array's south-west corner, as in the VCO core. Every port is labelled on metal in the top cell.

layout/draw.tcl holds what both scripts draw alike: the rectangle, via and pin helpers, the device cells, the bank's geometry, units, straps and drivers, the pair row's stripes and lines, the fixed MIM halves, the tank buses and the flat output, from each block's own sizes and bank map.

Before the ILFD was drawn, its schematic carried a wiring estimate from the floorplan (90 fF from each LO net to vss, 40 fF between them, 30 fF on the tail, 8 fF on the injection gate, 20 fF on each copy gate and 3 fF on each bank plate), and lo_core's own wire estimates went. Re-centred on it at tt, the lockrange bench at fast read 14.5 ppm and `make lockedges` at fast a least margin of 1.90% (both on the tree of commit 48abf1f). Magic found much more: about 222 fF on each LO net in all, 115 fF on the tail and about 7 fF on each bank plate (doc/failures.md). The fixed MIM halves and the bank unit were then sized on the extracted divider, and the injection device widened, as below.

`signoff run signoff/ilfd.toml` (kind analog) checks DRC with the kit's KLayout deck and Magic, LVS, and the row ilfd_hold on the extracted ILFD: the divider alone with its coil, its LO load, the real bias cell and tune_hold holding vctl, free-running at codes 0 and 15 and then injected through the buffer at 1.5% above and below twice each free-running frequency. The buffer is driven by sines at the VCO tank's amplitude at each corner, taken from a copy of the lockrange bench that saves the buffer's nodes (`signoff sim` on commit 48abf1f, code 0 and code 15, vctl held by tune_hold). In the clean-clone CI run of commit db56e89 it ended in SIGNOFF PASS (zero DRC errors, LVS match, the layout fault caught), with ilfd_hold at 1.16 ppm (tt), 1.29 ppm (slow) and 0.00 ppm (fast) and an area of 33919 um2. The first drawn ILFD missed the row at fast (1263 ppm at code 0), because the tail node's 115 fF takes part of the injected current. The DC tail M3 went from 20 to 10 um and the injection device M4 from 45 to 55 um, which keeps the tail current and the free-running frequency and gives the injection 85% of the tail. At fast the divider alone now holds at 1.5% and loses lock at 1.75% on both sides, so the row keeps less than 0.25% of detuning in hand there, where the review expected about 0.7%.

![Drawn ILFD](doc/ilfd_layout.png)

## Faults

| Fault | Planted slip | Caught by |
|---|---|---|
| vco_bias_decimal | the VCO's reference mirror drawn at W = 3.4 um instead of 34 um, so the core gets a tenth of its current | vco_startup (startup bench) |
| varactor_length | both varactor devices drawn at L = 0.5 um instead of 0.18 um, so each carries about 2.8 times its capacitance | vco_startup (startup bench) |
| strap_via_missing | the via4 of every outn bank strap left out, so the bank's outn plates are cut from the tank | LVS of vco_core |
| ilfd_inj_gate_open | the ILFD's inj line started at R1's head instead of the injection device's gate bar, so M4's gate is left off the inj pin | LVS of ilfd |
| count_window_short | the count window closed after 99 reference cycles instead of 100 | logic_bench (logic bench) |
| model_powerup_edge | the model hands enable and rst_n to the logic straight from its pins, so a level set at time zero never resets it | logic_bench (the power-up case of the logic bench) |

Each is a patch in tests/faults/ applied to a copy of the project, whose first lines say that it is a deliberate test bug. The varactor slip moves the model's figures too: in a scratch run of the model bench at tt on the patched copy (commit 7171aa4), f_max fell from 5.271 to 4.935 GHz and the search margin to -11.9%, so model_coverage_high and search_margin missed as well, and the coverage bench's f_max read 4.928 GHz. CI catches it with the startup bench (27.95 ns against 25 ns at tt), which costs 2 CPU minutes where the coverage or model bench would cost 9 to 20.

## CPU time

Single-thread CPU time (user and system) of one run of each bench, taken with `/usr/bin/time` around `signoff sim ... -j 1` (or `signoff run ... --only drc,lvs,pex` for the layouts), one bench at a time with nothing else running, in the clean clone of commit db56e89 after its CI run, on 2026-12-22 on this 8-core AMD EPYC machine. The flow is the figure of the clean clone of commit dff9977 (2026-12-21, from an empty build folder with NUM_CORES left at 8), since the logic and its flow have not changed. The last column is the same bench in the clean clone of commit dff9977, with the ILFD a schematic.

| Bench | CPU time a run | Runs in CI | CPU minutes in CI | Run timed | Before the ILFD was drawn |
|---|---|---|---|---|---|
| wake | 1 min 42 s | 9 | 15.3 | tt, band 8 | 52.9 s |
| lockrange | 46.9 s | 18 | 14.1 | tt, nominal | 25.0 s |
| model | 3 min 26 s | 3 | 10.3 | tt | 1 min 49 s |
| ilfd_hold | 1 min 38 s | 3 | 4.9 | tt | not built |
| supply | 3 min 22 s | 1 | 3.4 | tt, both parts | 2 min 9 s |
| coverage | 59.1 s | 3 | 3.0 | tt | 32.1 s |
| flow | 2 min 45 s | 1 | 2.8 | from an empty build folder | the same |
| startup | 17.7 s | 3, and 6 more for the two circuit faults | 2.7 | tt | 8.9 s |
| powerdown | 1 min 19 s | 1 | 1.3 | fast | 54.5 s |
| logic | 8.0 s | 1, and 2 more for the two logic faults | 0.4 | tt | 6.4 s |
| core_startup | 7.8 s | 3 | 0.4 | tt | 5.4 s |
| noise | 15.2 s | 1 | 0.3 | tt | 6.8 s |
| ilfd DRC, LVS and extraction | 9.2 s | 1, and LVS again for the layout fault | 0.2 | | not built |
| vco_core DRC, LVS and extraction | 6.7 s | 1, and LVS again for the layout fault | 0.1 | | |

The benches add up to about 59 CPU minutes. The quiet clean-clone CI run of the same commit (`.ci/run` in a fresh clone with an empty HOME, under `/usr/bin/time`) took 11 min 35 s of wall time and 53.1 CPU minutes, with SIGNOFF PASS on all three configurations (23 of 23 rows and 4 faults of ocalock.toml, vco_core.toml and ilfd.toml) and 219 script tests passed with the one listed miss. The quiet clean-clone run of commit dff9977 took 30.1 CPU minutes, so the drawn ILFD costs about 23 CPU minutes of CI:
- the extracted ILFD in every macro bench: its 1,397 wiring capacitors on 205 nets nearly double each run that carries it (wake +7.3, lockrange +6.6, the model bench +4.9, and coverage, startup, supply, powerdown and noise about +4.4 CPU minutes together). In the model bench the 9 ILFD points take 36.2 CPU seconds a corner (`ngspice -b` on the model bench's own deck at tt in the same clone), where the schematic took about 15;
- ilfd_hold, 4.9 CPU minutes for its three corners, priced at 87 to 89 CPU seconds a corner on the extraction of commit 8535b78 before it went in;
- DRC, LVS and extraction of the ILFD and its layout fault, about 12 seconds.

A clean-clone CI run pinned to two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME, under `/usr/bin/time`, on commit 2447477, whose tree differs from db56e89 only in documents and a comment of the ilfd_hold deck) took 32 min 2 s of wall time and 58.5 CPU minutes, with the same verdicts, the same figures in every row compared (lo_locked, lo_locked_typical, enable_to_lock, vco_startup, coverage_low, divider_lock and its mismatch samples, search_margin, model_agreement, supply, power-down, phase noise, core_startup and ilfd_hold), and 219 script tests passed with the one listed miss. That is well inside CI's 120 minutes. The architecture's section Budgets gives 97 CPU minutes for a quiet clean-clone run of an earlier commit on a slower machine, where the benches ran four to eight times slower than in this table. CI stays within its 150 CPU minutes here.

What was tried to bring the table's figures down:
- The model bench at a 3 ps step took only 5% less CPU time, and the flow at 30% core utilisation 9% less, so neither was kept.
- Silencing the tank noise after 52 ns cut the wake run by about a quarter, but moved lock_ns at tt, band 8 from 24.8 to 21.1 ns, because the noise also moves the LO phase after lock. Every bench keeps its tank noise for the whole run.
- Ending the wake record at 66 ns raised the divide error at slow, band 15 from 49.7 to 115.3 ppm, because fewer clk_count edges remain after lock.
- The powerdown bench lets its step grow to 400 ps, and the logic part of the supply bench to 500 ps and runs clk_count only from 210 ns, because at a fixed 10 or 20 ps each bench ran longer than 30 CPU minutes once the counter and search were on kit-cell transistors.

The largest shares are the wake bench at a 2 ps step (15.3 minutes), which its divide error needs, the 18 lockrange runs (14.1 minutes) and the model bench (10.3 minutes).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the PATH. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints at its end.

- `make wake` runs the main job: the whole macro wakes at band 8 at the typical corner, and it prints the VCO frequency, the LO frequency and the lock time.
- `make test` builds everything from source (leaf netlists, logic, the drawn cells' GDS and their extractions), runs `signoff run` on each configuration in signoff/ (ocalock.toml of kind models, vco_core.toml and ilfd.toml of kind analog), runs the tests of the measurement scripts and prints `signoff/pending`. The flow bench runs the stock OpenROAD flow itself, or reuses the routed design if `make flow` has built it. CI (`.ci/run`) installs what it uses and calls it.
- `make model` compiles the real-number model, and `make flow` runs the logic through the stock flow.
- `make calibrate`, `make calibrate-step`, `make crossings`, `make lockedges`, `make model-params` and `make pushing` run outside CI, and their results are recorded here and in the datasheet with the runs that made them. `make lockedges` keeps its table in model/lock_edges.md and `make model-params` the parameter sets in model/; run them on a committed tree, so that each file names its commit. `make calibrate-chain` is also run by the script tests.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (bias, vco_core, vco_varactor, coil_1n, vco_buffer, ilfd, coil_4n, cml_div2, cml_to_cmos, tune_hold) |
| layout/ | the Magic scripts that draw vco_core and ilfd, and the drawing procedures they share |
| spice/ | levels above the leaves: vco, lo_core, divider_chain, the macro top ocalock and the d_cosim view of the logic with its pin buffers, which the calibration bench shares |
| rtl/ | ocalock_ctrl and its flat-vector wrapper for d_cosim |
| model/ | the real-number model of the macro, its parameters at every corner and the lock-edge table that its injection is fitted to |
| flow/ | configuration, constraints and run script of the stock OpenROAD flow of the logic |
| bench/ | ngspice testbenches, the Icarus benches of the logic and the model's search, the shared tank-peak control file, and the crossed-corner and calibration configurations |
| scripts/ | synthesis, netlist conversion, finger merging, layout rendering and measurement scripts |
| signoff/ | configuration, the copy of the locked limits and the open items |
| doc/ | datasheet, design review, design failures and the plots |
| tests/ | tests of the scripts, their cases and the planted faults |

The logic is synthesised by Yosys onto sky130_fd_sc_hd and written as a transistor netlist by OpenROAD's write_cdl against the kit's cell netlists, so each cell keeps the kit's port order. The wake and supply benches run the logic in Icarus through ngspice's d_cosim, with kit buffer cells at every analog pin. The powerdown bench and the logic part of the supply bench use the transistor netlist.
