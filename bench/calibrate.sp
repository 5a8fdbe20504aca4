* ocalock band search on transistors at 2440 MHz, one count window of the chained search
.include ../spice/vco.spice
.include ../spice/lo_core.spice
.include ../spice/divider_chain.spice
.include ../spice/ocalock.spice
.include calibrate_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=2n
.param band=0
.param override=0
.param vtune_level={vdd/2}
.include macro_inputs.spice

.include macro_noise.spice

* The window (0 to 3) and the registers that the wrapper presets come from the run.
.csparam last_window={window}

.control
set num_threads=1
save v(clk_count) v(ready) v(band_3) v(band_2) v(band_1) v(band_0) v(lo_p) v(lo_n)

* COUNT WINDOW
* From the logic's timing with clk_ref rising at 4.1 ns, every run's window
* opens on the 8th reference edge, and the step's decision is in the
* registers 3 cycles after the window closes. The last window also runs
* through the decision, the final band's lock and 200 LO cycles.
let window_start = 222.85e-9
let window_length = 100 * 31.25e-9
let window_end = window_start + window_length
let stop_at = window_end + 130e-9
if last_window > 2.5
  let stop_at = window_end + 450e-9
end

* START-UP
* The tank noise is silenced once both oscillators run, because each of its
* held values is a breakpoint and they cost about 40% more CPU time.
stop when time > 150n
tran 3p $&stop_at 0 3p
alter @inoise_vco[trrandom] = [ 2 1 0 0 0 ]
alter @inoise_ilfd[trrandom] = [ 2 1 0 0 0 ]
delete all
resume

* TRIAL CODE AND COUNT
let mid = window_start + window_length / 2
meas tran bit3 find v(band_3) at=$&mid
meas tran bit2 find v(band_2) at=$&mid
meas tran bit1 find v(band_1) at=$&mid
meas tran bit0 find v(band_0) at=$&mid
let trial_code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
meas tran edge_first when v(clk_count)=0.9 rise=1 from=$&window_start
meas tran edge_hundred when v(clk_count)=0.9 rise=101 from=$&window_start
let period = (edge_hundred - edge_first) / 100
let f_vco_ghz = 16e-9 / period
echo "trial_code = $&trial_code"
echo "f_vco_ghz = $&f_vco_ghz"

* FINAL BAND AND LO
if last_window > 2.5
  meas tran t_ready when v(ready)=0.9 rise=1
  let ready_us = (t_ready - 2e-9) * 1e6
  let settled = t_ready + 200e-9
  meas tran bit3 find v(band_3) at=$&settled
  meas tran bit2 find v(band_2) at=$&settled
  meas tran bit1 find v(band_1) at=$&settled
  meas tran bit0 find v(band_0) at=$&settled
  let final_code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
  let lo = v(lo_p) - v(lo_n)
  meas tran lo_first when lo=0 rise=1 from=$&settled
  meas tran lo_last when lo=0 rise=201 from=$&settled
  meas tran clk_first when v(clk_count)=0.9 rise=1 from=$&settled
  meas tran clk_last when v(clk_count)=0.9 rise=26 from=$&settled
  let f_lo_mhz = 200 / (lo_last - lo_first) / 1e6
  let f_clk_mhz = 25 / (clk_last - clk_first) / 1e6
  let lo_over_8_clk_ppm = 1e6 * (f_lo_mhz / (8 * f_clk_mhz) - 1)
  echo "ready_us = $&ready_us"
  echo "final_code = $&final_code"
  echo "f_lo_mhz = $&f_lo_mhz"
  echo "lo_over_8_clk_ppm = $&lo_over_8_clk_ppm"
end
.endc
.end
