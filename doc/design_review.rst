Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. The table keeps each failing case they showed, how
we handle it now, and the run that covers it. A second pass over the plan added
R9 and R10.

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
       analog enable.
     - powerdown bench (fast corner, logic on kit-cell transistors); the logic
       bench with two wakes is not built yet and is listed in signoff/pending.
   * - R2
     - Power-down with clk_ref running: the port, the clock gate and two
       free-running flops plus the leakage of about 500 gates gave 4.1 to
       6.5 uA against 5 uA.
     - high
     - clk_ref enters through an AND gate with the raw enable, so no flop
       toggles in power-down; the logic is kept small.
     - powerdown bench, fast corner.
   * - R3
     - At the slow corner the MIM units grow by 16% while the fine-tune span
       shrinks by up to 22%, so the search margin fell to 7.3% against 15%.
     - high
     - The fine-tune span is planned at three band steps or more at typical.
     - coverage bench at each corner; search_margin of the model bench (not
       built yet, listed in signoff/pending).
   * - R4
     - The search counts at vctl = VDD/2, but the model was fitted only at the
       fine-tune ends.
     - high
     - The model bench is to fit and compare 48 points, three tune voltages a
       code.
     - model bench, not built yet (listed in signoff/pending).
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
     - The carry out of the low bits is to be registered one cycle early.
     - flow bench, not built yet with the counter (listed in signoff/pending).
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
     - When vco_core is drawn, its extracted netlist is to go into lockrange
       and into the model's 48 points as well, and the model is refitted.
     - not built yet: the drawn core and the model are listed in
       signoff/pending under this case.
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
