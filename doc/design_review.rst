Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. The table keeps each failing case they showed, how
we handle it now, and the run that covers it. A second pass over the plan added
R9 and R10. R11 to R22 come from the review of the first cut on transistors and
of the plan revised after it. R23 to R34 come from the review of the macro
with its model, search and flow, and of the plan revised after it. R33 and R34
concern a warm-wake mode that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - Gating clk_ref alone froze the search when enable fell, so the next wake
       resumed with the old band, raised ready before the VCO ran and left
       tune_hold drawing about 22 uA in power-down.
     - high
     - Enable low holds every register of ocalock_ctrl in asynchronous reset,
       the reset is released through a two-flop synchroniser, ready is
       enable AND the override, and tune_hold's divider is switched off by the
       analog enable. ready is also low until the band is set.
     - powerdown bench (fast corner, logic on kit-cell transistors); logic
       bench (two wakes with different targets, enable dropped inside a count
       window) and its reset test.
   * - R2
     - Power-down with clk_ref running: the port, the clock gate and two
       free-running flops plus the leakage of about 500 gates gave 4.1 to
       6.5 uA against 5 uA.
     - high
     - clk_ref enters through an AND gate with the raw enable, so no flop
       toggles in power-down. The counter and search came to 64 registers and
       about 480 gates, above the 50 and 300 planned, and the whole macro with
       them draws 0.31 uA in power-down.
     - powerdown bench, fast corner, the whole logic on kit-cell transistors.
   * - R3
     - At the slow corner the MIM units grow by 16% while the fine-tune span
       shrinks by up to 22%, so the search margin fell to 7.3% against 15%.
     - high
     - The fine-tune span is planned at three band steps or more at typical.
     - coverage bench at each corner; search_margin of the model bench at
       each corner, every target from 2400 to 2483 MHz.
   * - R4
     - The search counts at vctl = VDD/2, but the model was fitted only at the
       fine-tune ends.
     - high
     - The model bench fits codes 0, 1, 2, 4, 8 and 15 at three tune voltages
       (0.2 V, the held level and VDD - 0.2 V) and compares all 48 points.
     - model bench, model_agreement at each corner.
   * - R5
     - A 1 mV imbalance set at t = 0 dies away during bias settling, so start-up
       grew from solver round-off.
     - high
     - Every oscillator bench runs a seeded trrandom current across each tank
       (VCO and ILFD) for the whole transient, besides the 1 mV imbalance.
     - wake, startup, coverage and lockrange benches.
   * - R6
     - A 3 mA buffer cannot swing one large ILFD tail gate far enough, which cut
       the lock range to about 2%.
     - medium
     - The ILFD tail is split into a mirrored DC device and a small injection
       device driven by the buffer.
     - lockrange bench at codes 0, 8 and 15, both fine-tune ends, each corner
       and 5 mismatch samples.
   * - R7
     - An 11-bit ripple counter misses 2.96 ns at the slow Liberty corner with
       the 5% derate.
     - medium
     - The carry out of the low 4 bits is registered one cycle early. With the
       kit's half-adder cells the routed counter still missed by 0.48 ns, so
       the flow leaves the incrementers to ABC.
     - flow bench, setup slack at the slow Liberty corner with the derate.
   * - R8
     - The supply bench with the whole logic on transistors would take 25 to
       45 CPU minutes.
     - medium
     - The supply bench is a command bench that adds the analog macro running
       at band override (logic in d_cosim) and the synthesised logic alone on
       kit-cell transistors while counting.
     - supply bench.
   * - R9
     - Once the VCO core is drawn, extracted tank capacitance (about 60 fF)
       moves the VCO by about 2.7%, while lockrange and the model would still
       judge the schematic VCO. The divider could then lose lock at a fine-tune
       end while every row passes.
     - high
     - vco_core is drawn, and its extracted netlist replaces the schematic in
       every macro bench, lockrange included. The model's 48 points are to
       use it too.
     - coverage, startup, wake, lockrange, supply, powerdown, noise and the
       model's 48 points on the extracted core.
   * - R10
     - A lock time taken from LO periods compared with two VCO periods needs a
       loose tolerance, so a divider free-running near f_VCO/2 reads as locked
       before injection has taken it.
     - high
     - lock_ns is the time from enable after which the LO phase, measured
       against half the VCO phase at every LO edge, stays within 0.02 LO cycles
       of its final value until the record ends, with at least 32 locked LO
       cycles after it. A phase slip moves the final value and so restarts the
       count.
     - wake bench through scripts/lockmeas.py, whose tests include a divider
       that runs free 0.4% off and never locks.
   * - R11
     - The divider could not follow the fine tune at the fast corner: it
       lost lock at the high fine-tune ends of codes 0, 8 and 15 (up to
       21168 ppm), because the free-running ILFD did not follow vctl and its
       lock range there was only about -1.5% to +0.9%.
     - high
     - An AC-coupled copy of the VCO varactor in the ILFD tank (gate through
       a 31 um MIM, held at VDD through 0.6 MOhm, well at vctl) makes the
       free-running ILFD follow vctl; the ILFD's bank unit, fixed MIM and
       thick-oxide MOS capacitors are sized so that its mid-tune offset
       from f_VCO/2 is within 0.1% at codes 0, 8 and 15 at every corner on
       the extracted VCO. The buffer and injection device were kept.
     - lockrange at tt, slow and fast with 5 mismatch samples each;
       ``make lockedges`` (recorded in the README).
   * - R12
     - Coverage had no room for layout: f_max at the slow corner was
       4.996 GHz before any extraction.
     - high
     - The schematic carried 60 fF differential of estimated wiring while the
       frequency plan was set. The first drawn core still lost 4% of
       f_max at slow, because each bit's plate nets crossed the array, so
       every bank unit now has its own plates, switch and plate resistors,
       and the fixed MIM was cut further. On the extracted core f_max(slow)
       is 5.10 GHz and f_min(fast) 4.68 GHz.
     - coverage at every corner on the extracted core.
   * - R13
     - Power-down had no room for the counter and search: 4.68 uA of 5 uA,
       1.8 uA of it in the ILFD.
     - high
     - The ILFD's tail devices went from L = 0.15 to L = 0.18, which cuts
       their leakage at fast and 85 C from 23.5 to 0.1 nA/um; the ILFD now
       leaks about 0.01 uA.
     - powerdown at the fast corner; the table by block in the README.
   * - R14
     - Gate oxides over the supply maximum: the ILFD's MOS capacitors saw 2.4
       to 2.6 V and the VCO's NMOS capacitors up to 2.34 V at the fast corner.
     - medium
     - The fixed MOS capacitors of both tanks are thick-oxide devices, the
       VCO's off bank plates rest at VDD - Vt instead of VDD, and the bank
       switch gates of both tanks are driven from a rail at 0.87 of VDD. The
       pair, the varactor and its copy keep thin oxide where the tank forces
       the peak, stated as exceptions in the README.
     - lockrange and wake at the fast corner print the peaks.
   * - R15
     - The fine tune was off centre: f at VDD/2 sat at 43% of the span at
       typical and 33% at slow, which cut the search margin at slow to
       about 8% of the span.
     - high
     - See R20.
     - coverage prints the held level's place in the span at codes 7 and 8.
   * - R16
     - The slow-corner lockrange read 103 to 113 ppm at code 0 while the
       phase could still be settling.
     - medium
     - The lockrange cases were re-timed (24 ns a fine-tune step, 36 ns a
       band step, and 40 ns for the first case from the enabled operating
       point), and the slow phase tracks show each case settled in its
       window.
     - lockrange at the slow corner; the phase tracks in doc/.
   * - R17
     - The leaf schematics were grids of devices with net labels and no
       wires, and the sizing notes did not show on the sheet.
     - low
     - vco_core and ilfd are drawn as the circuit reads, with wires and the
       sizing notes beside the devices.
     - reading the schematics.
   * - R18
     - In power-down the bias pulled the iref pin to vss, so the bench's
       reference source sank 1.98 uA into the macro.
     - high
     - A series switch disconnects the iref pin from the diode in
       power-down, and the pin rests high.
     - powerdown at the fast corner.
   * - R19
     - An AC-coupled fine-tune copy with a time constant near 22 ns creeps by
       about 150 ppm after each vctl step.
     - high
     - The copy's gate resistor (0.6 MOhm) and coupling MIM give tau of 1.1 us
       at fast and 1.6 us at slow.
     - lockrange at every corner and with mismatch; wake.
   * - R20
     - A divider ratio cannot hold the fine-tune centre within 45 to 55% at
       every corner.
     - high
     - The held level comes from a replica of the varactor's C-V step in
       tune_hold. A first replica mixed a share of VDD with the Vsg of a wide
       pfet diode and sat at 48 to 50% of the span at tt, slow and fast, but
       at 58% (ss) and 63% (ff) at 85 C and 1.62 V; its successor is R28's.
     - coverage prints held_pos7_pct and held_pos8_pct at every corner.
   * - R21
     - A 1.95 V peak budget failed by construction at 1.98 V, and the wake
       bench at VDD/2 never showed the worst peaks at vctl = 0.2 V.
     - medium
     - The peaks are read over both fine-tune ends in lockrange at the fast
       corner as well as in wake, from node voltages in a control file
       that both benches source.
     - lockrange (both fine-tune ends) and wake at the fast corner print the
       peaks.
   * - R22
     - The CI budget was taken from bench times measured beside other jobs.
     - medium
     - The extracted core's fingers are merged before simulation, the
       benches use ngspice's KLU solver, the tank noise holds each value for
       40 ps, and lockrange starts enabled from its operating point. The
       benches now take about 124 CPU minutes, timed two at a time.
     - the CPU table and the CI time in the README.
   * - R23
     - One continuous calibration run of the whole macro on transistors needs
       11 to 13 CPU hours at a 3 ps step, more than a working session, and
       the first run closed only its first of four count windows.
     - high
     - The search runs as four count windows side by side, each a wake of the
       whole macro in which the bench's wrapper of the logic presets the
       search registers that the earlier windows leave. Each window is about
       3.5 us of record; on commit ed87796 the four took 25 to 27 CPU minutes
       each, side by side.
     - ``make calibrate`` on commit ed87796: band 9 as the model's, the chain
       held, every decision further from its threshold than the step's
       error; its record beside the model's path at 2440 MHz in the README.
   * - R24
     - The model's divider was one constant (offset 0, a lock range typed in
       from one run), so it could never lose lock at a code or a fine-tune
       end, and the lock-range relation was not in it.
     - high
     - The model's ILFD is a second tank, f = 1/(2 pi sqrt(L_d (C0_d +
       bank_d(code) + Ccopy(vctl)))), fitted at each corner from the ILFD's
       free-running frequency with its injection opened (codes 0, 8 and 15
       at the three fine-tune levels, bench/ilfd_points.sp). It holds half
       the VCO while the two differ by less than f_ILFD (1/2Q)(2/pi)(Iinj/Iosc),
       and runs at f_ILFD otherwise. Iinj/Iosc is fitted at each corner to
       the make lockedges table kept in model/lock_edges.md.
     - model bench: its lock edges beside the recorded ones and their worst
       difference (lock_edge_error_pct), the lock at both fine-tune ends of
       every chosen band checked against the equation in Python; a script
       test in which the model in Icarus loses lock where the equation does.
   * - R25
     - Only the typical parameter set was committed, from a tree with local
       changes.
     - medium
     - ``make model-params`` runs the model bench at tt, slow and fast and
       keeps the three sets in model/, each headed by its commit and by the
       lock-edge run its injection is fitted to.
     - reading model/; the model bench in CI writes the same sets again.
   * - R26
     - A chip-level testbench that held enable low from time zero, with
       every input set by its declaration and no reset edge, read an unknown
       band on its first wake.
     - high
     - The model hands enable and rst_n to the logic as unknown for the
       first femtosecond, so the level present at time zero reaches the
       edge-triggered reset as an edge. The model warns when both are high
       from time zero, because silicon then starts from random registers.
     - logic bench, power-up case (bench/logic_powerup_tb.sv): enable low,
       enable and rst_n low, and rst_n low with enable high, each from time
       zero; its registers in reset before the first wake, and the first
       search's band equal to the second's. The planted fault
       model_powerup_edge, which takes the pins straight, fails it.
   * - R27
     - The README said that CI exceeded its 150 CPU minutes, from times
       taken beside two calibration runs.
     - low
     - Re-measured quietly: the clean-clone CI run of commit dff9977 took
       30.1 CPU minutes (6 min 32 s on 8 cores), and each bench was timed
       alone after it in the same clone; the benches add up to about 30 CPU
       minutes. Each figure in the README names its run.
     - a quiet clean-clone CI run, timed with /usr/bin/time; the per-bench
       table in the README.
   * - R28
     - At 85 C and 1.62 V the held level sat at 57.5% (ss) and 62.7% (ff)
       of the span, and the search margin there was only estimated.
     - medium
     - tune_hold's replica is VDD less the Vsg gap of a long pfet diode in
       strong inversion and a follower of the varactor's fingers in weak
       inversion, fed with 31 uA from the bias block and scaled by 0.913. The
       threshold cancels, and the rest follows the step's 0.8 V per volt of
       VDD and its fall with temperature. The held level sits at 47.8 to
       53.8% of the span at tt, slow, fast and the six crossings.
     - coverage at every corner; ``make crossings``, which runs coverage and
       the model bench at 85 C and 1.62 V (search margin in the datasheet's
       crossed corners).
   * - R29
     - Eight leaf schematics were still grids of devices with net labels.
     - low
     - Each is drawn as its circuit reads, with wires and the sizing notes
       beside the devices. The netlists that xschem writes from the drawn
       sheets were compared line by line with those of the grids and are
       equal, except where a circuit changed (R28).
     - reading the schematics; the netlist comparison.
   * - R30
     - A chain that presets only the decisions, or presets at reset release,
       decides its last step by construction: DECIDE reads both counts, and
       the search clears code and step_bit while the synchroniser runs.
     - high
     - The wrapper forces code, step_bit, count_below and count_above on the
       first falling reference edge after searching rises and releases them
       a cycle later, inside WAIT. scripts/calibrate.py checks that each
       window's registers at its end follow from its presets and its count,
       that the last window's code follows from its registers, and that each
       window's end equals the next window's presets.
     - ``make calibrate-chain``: the chain around the model at every target
       and corner. No band differs where every decision of the continuous
       search was more than a count's resolution from its threshold; a copy
       that leaves count_below unset fails. tests/test_calibrate.py.
   * - R31
     - The 3 ps step was judged against 2 ps, which is itself slow.
     - low
     - An integration study against a 1 ps trapezoidal reference: 3 ps reads
       the VCO 0.055% low (0.52 of a count), 4 ps 0.113%, and Gear of order 3
       0.23% at 3 ps, so the calibration stays on the trapezoidal rule at
       3 ps. The record states that error and names any decision closer to
       its threshold than it.
     - ``make calibrate-step``, the study's table in the README.
   * - R32
     - A step chosen on a short wake cannot set the wake and lockrange steps,
       and the drawn ILFD will add its own sign-off, model points and
       parasitics to CI.
     - medium
     - The wake and lockrange benches keep their steps, each judged on the
       whole bench at every corner (README, CPU time). The drawn ILFD's
       additions were priced from quiet runs (README, CPU time): ilfd_hold,
       its DRC, LVS and extraction, the extracted divider in every macro
       bench and in the model's points. A clean-clone CI run pinned to two
       cores was timed with them in.
     - the whole benches at every corner in CI; the CPU time and the
       two-core run in the README.
   * - R33
     - A warm wake that accepted a retained code on one count would know
       only which side of the target that code lies.
     - high
     - Belongs to the warm-wake mode, which is not built. The plan asks for
       a two-sided acceptance test within a little under half the least
       band step, and the full search otherwise.
     - none yet; the plan names a warm-mode logic bench.
   * - R34
     - A warm fallback with a 100-cycle verify window before the full
       search would take 16.66 us.
     - medium
     - Belongs to the warm-wake mode, which is not built. The plan asks for
       a 64-cycle verify window, 15.5 us in the fallback.
     - none yet; the plan names the model bench in warm mode.
