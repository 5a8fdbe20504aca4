* ocalock band search on transistors at 2440 MHz, logic in d_cosim
.include ../spice/vco.spice
.include ../spice/lo_core.spice
.include ../spice/divider_chain.spice
.include ../spice/ocalock.spice
.include ../spice/ocalock_ctrl_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=2n
.param band=0
.param override=0
.param vtune_level={vdd/2}
.include macro_inputs.spice

.include macro_noise.spice

.control
set num_threads=1
save v(clk_count) v(ready) v(band_3) v(band_2) v(band_1) v(band_0) v(lo_p) v(lo_n)

* COUNT WINDOWS
* From the logic's timing with clk_ref rising at 4.1 ns: the first window opens
* on the 8th reference edge and each step takes 105 cycles. The run stops after
* each window and writes the step to calibrate_steps.txt, which outlasts a run
* cut short.
let window_start = 222.85e-9
let window_length = 100 * 31.25e-9
let step_length = 105 * 31.25e-9
let stop_at = window_start + window_length + 10e-9

* START-UP
* The tank noise is silenced once both oscillators run, because each of its
* held values is a breakpoint and they cost about 40% more CPU time.
* 3 ps keeps the count within a third of a count of the 2 ps figure; 4 ps moved it by 0.85.
stop when time > 150n
tran 3p 13.45u 0 3p
alter @inoise_vco[trrandom] = [ 2 1 0 0 0 ]
alter @inoise_ilfd[trrandom] = [ 2 1 0 0 0 ]
delete all
stop when time > $&stop_at
resume

foreach k 0 1 2 3
  let ws = window_start + $k * step_length
  let we = ws + window_length
  let mid = ws + window_length / 2
  meas tran bit3 find v(band_3) at=$&mid
  meas tran bit2 find v(band_2) at=$&mid
  meas tran bit1 find v(band_1) at=$&mid
  meas tran bit0 find v(band_0) at=$&mid
  let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
  meas tran edge_first when v(clk_count)=0.9 rise=1 from=$&ws
  meas tran edge_hundred when v(clk_count)=0.9 rise=101 from=$&ws
  let period = (edge_hundred - edge_first) / 100
  let edges = floor((we - edge_first) / period) + 1
  let f_vco_ghz = 16e-9 / period
  echo "step $k: code $&code, about $&edges clk_count edges in the window, f_vco $&f_vco_ghz GHz" >> calibrate_steps.txt
  echo "code_step$k = $&code"
  echo "count_step$k = $&edges"
  delete all
  if $k < 3
    let stop_at = we + step_length + 10e-9
    stop when time > $&stop_at
  end
  resume
end

* RESULT
meas tran t_ready when v(ready)=0.9 rise=1
let search_us = (t_ready - 2e-9) * 1e6
meas tran bit3 find v(band_3) at=13.40u
meas tran bit2 find v(band_2) at=13.40u
meas tran bit1 find v(band_1) at=13.40u
meas tran bit0 find v(band_0) at=13.40u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let lo = v(lo_p) - v(lo_n)
meas tran lo_first when lo=0 rise=1 from=13.35u
meas tran lo_last when lo=0 rise=201 from=13.35u
meas tran clk_first when v(clk_count)=0.9 rise=1 from=13.35u
meas tran clk_last when v(clk_count)=0.9 rise=26 from=13.35u
let f_lo_mhz = 200 / (lo_last - lo_first) / 1e6
let f_clk_mhz = 25 / (clk_last - clk_first) / 1e6
let divide_check_ppm = 1e6 * (f_lo_mhz / (8 * f_clk_mhz) - 1)
echo "band_code = $&code"
echo "search_us = $&search_us"
echo "f_lo_mhz = $&f_lo_mhz"
echo "lo_over_8_clk_ppm = $&divide_check_ppm"
echo "result: code $&code, ready $&search_us us after enable, LO $&f_lo_mhz MHz" >> calibrate_steps.txt
.endc
.end
