* ocalock ILFD lock with its coil, injected 1.5% above and below twice its free-running frequency at codes 0 and 15
.include ../build/xschem/coil_4n.spice
.include ../build/xschem/vco_buffer.spice
.include ../build/xschem/cml_div2.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/tune_hold.spice

.param band_code=0 inject=0 f_inj=4.8g
.param kick=2m

.include bias_fixture.spice

* TANK AMPLITUDE
* The buffer is driven by an ideal sine on each input in place of the VCO tank, centred at
* vdd as the tank is. Its amplitude is half the tank's differential peak in the macro, from
* a copy of the lockrange bench, kept outside the project, that holds vctl through
* tune_hold, runs code 0 for 50 ns and then code 15, and measures the 10 ns before the band
* step and before the end, at 2 ps (`signoff sim` at each corner on commit 48abf1f). The
* buffer's drive node there is given for comparison with the drive_amplitude_v figures below.
*
*   corner  tank, code 0  tank, code 15  drive, code 0  drive, code 15  (V)
*   tt      0.2733        0.3413         0.4550         0.5097
*   slow    0.2273        0.3010         0.4121         0.4705
*   fast    0.3050        0.3716         0.4139         0.4725
*
* The deck learns its corner only through vdd and the temperature, so the supply picks the
* row. Each of the three corners has a supply of its own.
.param tank_code0={vdd < 1.71 ? 0.2273 : vdd > 1.89 ? 0.3050 : 0.2733}
.param tank_code15={vdd < 1.71 ? 0.3010 : vdd > 1.89 ? 0.3716 : 0.3413}
.param tank_amplitude={band_code < 8 ? tank_code0 : tank_code15}

* TANK STAND-IN AND BUFFER
vtank_p tank_p 0 dc {vdd} sin({vdd} {inject * tank_amplitude} {f_inj} 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} {inject * tank_amplitude} {f_inj} 0 0 180)
xbuf vdd 0 tank_p tank_n inj ib_buf en enb vco_buffer

* DIVIDER WITH ITS COIL, AS IN LO_CORE
xilfd vdd 0 inj lo_p lo_n ib_ilfd en enb b0 b1 b2 b3 vctl ilfd
xcoil lo_p lo_n 0 coil_4n

* LO LOAD
.include lo_load.spice

* ENABLE
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300

* BAND CODE
.include band_code.spice

* HELD FINE TUNE
* tune_hold in its hold state, fed from the bias block, so vctl follows the corner as in the macro.
vmid mid 0 {vdd}
vmidb midb 0 0
vtune tune_drive 0 {vdd / 2}
xtune vdd 0 tune_drive vctl mid midb en ib_tune tune_hold
cw_vctl vctl 0 20f  $ wire estimate, as in the macro

* START-UP KICK
* The injection is common-mode, so the divider needs a differential kick to start.
ikick lo_n lo_p pwl(0 0 10p {kick} 110p {kick} 120p 0)

.control
set num_threads=1
option numdgt=7

* CASES
* Codes and injection ratios of the four injected cases, kept in the constants plot so
* that every transient plot sees them.
let case_code = vector(4)
let case_code[0] = 0
let case_code[1] = 0
let case_code[2] = 15
let case_code[3] = 15
let case_ratio = vector(4)
let case_ratio[0] = 1.015
let case_ratio[1] = 0.985
let case_ratio[2] = 1.015
let case_ratio[3] = 0.985
let failed = 0
let worst_ppm = 0

* FREE-RUNNING, INJECTION SILENT
* Each run starts from the operating point at its own code and takes 20 LO cycles from 9 ns.
* On the schematic of commit 48abf1f this reads within 0.01% of 20 cycles from 30 ns at
* every corner.
foreach code 0 15
  alterparam band_code = $code
  alterparam inject = 0
  reset
  save lo_p lo_n vctl
  tran 2p 20n 0 2p
  let lo = v(lo_p) - v(lo_n)
  let lo_first = -1
  let lo_last = -1
  meas tran lo_first when lo=0 rise=1 from=9n
  meas tran lo_last when lo=0 rise=21 from=9n
  meas tran lo_high max lo from=9n to=20n
  meas tran lo_low min lo from=9n to=20n
  meas tran vctl_level avg v(vctl) from=9n to=20n
  let f_free = 1
  if (lo_first > 0) & (lo_last > lo_first) & (lo_high - lo_low > 0.2)
    let f_free = 20 / (lo_last - lo_first)
  else
    echo "ilfd_hold: no free-running oscillation at code $code"
    let failed = 1
  end
  let f_free_ghz = f_free / 1e9
  let lo_swing_v = (lo_high - lo_low) / 2
  set f_free_{$code} = $&f_free
  echo "c{$code}_f_free_ghz = $&f_free_ghz"
  echo "c{$code}_free_lo_swing_v = $&lo_swing_v"
  echo "c{$code}_held_level_v = $&vctl_level"
  set failed = $&failed
  setplot const
  let failed = $failed
  destroy all
end

* INJECTED CASES
* Each case runs 72 ns from the operating point at its code with the injection on from
* the start, and is measured over 20 LO cycles and 40 injection cycles from 60 ns. On the
* schematic of commit 48abf1f, with its estimated wiring, the LO at the fast corner, code 0,
* injection 1.5% low, still drifts against half the injection by 149 ppm at 20 ns, 46 ppm
* at 30 ns and 2 ppm at 60 ns. Every other case drifts by under 16 ppm from 30 ns on.
* A 1 ps step there read the free-running frequencies 55 to 68 ppm higher, which is the
* trapezoidal rule slowing the tank at 2 ps, and every error within 1.2 ppm of the 2 ps
* run. The injection is set from the frequency measured at the same step, so the 1.5%
* detuning holds.

* A divider that never started is not injected: the figure fails below.
if failed < 1
  let index = 0
  foreach name c0_above c0_below c15_above c15_below
    let code = case_code[index]
    let ratio = case_ratio[index]
    set code = $&code
    let injection = 2 * $f_free_15 * ratio
    if code < 8
      let injection = 2 * $f_free_0 * ratio
    end
    alterparam band_code = $code
    alterparam inject = 1
    alterparam f_inj = $&injection
    reset
    save lo_p lo_n tank_p tank_n xbuf.drive
    tran 2p 72n 0 2p
    let lo = v(lo_p) - v(lo_n)
    let tank = v(tank_p) - v(tank_n)
    let lo_first = -1
    let lo_last = -1
    let tank_first = -1
    let tank_last = -1
    meas tran lo_first when lo=0 rise=1 from=60n
    meas tran lo_last when lo=0 rise=21 from=60n
    meas tran tank_first when tank=0 rise=1 from=$&lo_first
    meas tran tank_last when tank=0 rise=41 from=$&lo_first
    meas tran lo_high max lo from=60n to=70n
    meas tran lo_low min lo from=60n to=70n
    meas tran drive_high max v(xbuf.drive) from=60n to=70n
    meas tran drive_low min v(xbuf.drive) from=60n to=70n
    let error_ppm = 1e6
    if (lo_first > 0) & (lo_last > lo_first) & (tank_first > 0) & (tank_last > tank_first) & (lo_high - lo_low > 0.2)
      let f_lo = 20 / (lo_last - lo_first)
      let f_injected = 40 / (tank_last - tank_first)
      let error_ppm = abs(f_lo / (f_injected / 2) - 1) * 1e6
      let f_injected_ghz = f_injected / 1e9
      echo "{$name}_f_inj_ghz = $&f_injected_ghz"
    else
      echo "ilfd_hold: no LO frequency in case $name"
    end
    let lo_swing_v = (lo_high - lo_low) / 2
    let drive_amplitude_v = (drive_high - drive_low) / 2
    echo "{$name}_lo_swing_v = $&lo_swing_v"
    echo "{$name}_drive_amplitude_v = $&drive_amplitude_v"
    echo "{$name}_error_ppm = $&error_ppm"
    set error = $&error_ppm
    setplot const
    if $error > worst_ppm
      let worst_ppm = $error
    end
    let index = index + 1
    destroy all
  end
end

* FIGURE
if failed > 0
  let worst_ppm = 1e6
end
echo "divide_error_ppm = $&worst_ppm"
.endc
.end
