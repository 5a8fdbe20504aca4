* ocalock divider lock at both fine-tune ends of codes 0, 8 and 15
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.include core_fixture.spice

* ENABLE
* Enabled from the operating point: start-up from enable is the wake bench's, and
* this bench only waits for the tank and divider to settle.
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300

* BAND CODE AND FINE TUNE
* One run steps through six cases: code 0 low, code 0 high, code 8 high, code 8 low,
* code 15 low, code 15 high. A fine-tune step gets 24 ns and a band step 36 ns. The first
* case gets 40 ns: from the enabled operating point the divider at the slow corner holds
* its ratio within 10 ppm from 18 ns on, and the plates start at their bias.
.param tune_low=0.2 tune_high={vdd-0.2}
vb0 b0_drive 0 pwl(0 0 124n 0 124.1n {vdd})
rb0 b0_drive b0 300
vb1 b1_drive 0 pwl(0 0 124n 0 124.1n {vdd})
rb1 b1_drive b1 300
vb2 b2_drive 0 pwl(0 0 124n 0 124.1n {vdd})
rb2 b2_drive b2 300
vb3 b3_drive 0 pwl(0 0 64n 0 64.1n {vdd})
rb3 b3_drive b3 300
vctl vctl_drive 0 pwl(0 {tune_low} 40n {tune_low} 40.1n {tune_high} 100n {tune_high} 100.1n {tune_low}
+ 160n {tune_low} 160.1n {tune_high})
rctl vctl_drive vctl 1k

.control
set num_threads=1
set core = xcore
set tune = vctl
save xcore.vco_p xcore.vco_n lo_p lo_n vctl vdd
save xcore.xvco.xvco_core.tail xcore.xvco.xvco_core.na0 xcore.xvco.xvco_core.nb0 xcore.xvco.xvco_core.g0
save xcore.xilfd.tail xcore.xilfd.cg_p xcore.xilfd.cg_n
save xcore.xilfd.na0 xcore.xilfd.nb0 xcore.xilfd.g0
tran 5p 184n 0 5p
let vco = v(xcore.vco_p) - v(xcore.vco_n)
let lo = v(lo_p) - v(lo_n)

* FREQUENCIES OVER THE LAST 8 NS OF EACH CASE
* 36 VCO and 18 LO cycles from the same start. Each crossing is reset first,
* so that a failed measure never reuses the value of the last case.
let worst_ppm = 0
let failed = 0
let start = vector(6)
let start[0] = 31.5n
let start[1] = 54.5n
let start[2] = 90.5n
let start[3] = 114.5n
let start[4] = 150.5n
let start[5] = 174.5n
let index = 0
foreach name c0_low c0_high c8_high c8_low c15_low c15_high
  let t_from = start[index]
  let vco_first = -1
  let vco_last = -1
  let lo_first = -1
  let lo_last = -1
  meas tran vco_first when vco=0 rise=1 from=$&t_from
  meas tran vco_last when vco=0 rise=37 from=$&t_from
  meas tran lo_first when lo=0 rise=1 from=$&t_from
  meas tran lo_last when lo=0 rise=19 from=$&t_from
  let t_to = t_from + 8n
  meas tran lo_high max lo from=$&t_from to=$&t_to
  meas tran lo_low min lo from=$&t_from to=$&t_to
  if (vco_first > 0) & (vco_last > vco_first) & (lo_first > 0) & (lo_last > lo_first)
    let f_vco = 36 / (vco_last - vco_first)
    let f_lo = 18 / (lo_last - lo_first)
    let error_ppm = abs(f_lo / (f_vco / 2) - 1) * 1e6
    let f_vco_ghz = f_vco / 1e9
    let lo_swing_v = (lo_high - lo_low) / 2
    echo "{$name}_f_vco_ghz = $&f_vco_ghz"
    echo "{$name}_lo_swing_v = $&lo_swing_v"
    echo "{$name}_error_ppm = $&error_ppm"
    if error_ppm > worst_ppm
      let worst_ppm = error_ppm
    end
  else
    echo "lockrange: no frequency in case $name"
    let failed = 1
  end
  let index = index + 1
end

* RECORD FOR THE PHASE TRACKS
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lockrange.txt vco lo

* FIGURE
if failed > 0
  let worst_ppm = 1e6
end
echo "divide_error_ppm = $&worst_ppm"

* PEAK DEVICE VOLTAGES
source $ROOT/bench/tank_peaks.ctl
.endc
.end
