* ocalock VCO band coverage at codes 0, 7, 8 and 15
.include ../spice/vco.spice
.include ../spice/lo_core.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 100u
riref vdd iref 1meg
ciref iref 0 100f

* ENABLE
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300

* BAND CODE AND FINE TUNE, SET IN THE LOOP
vb0 b0_drive 0 0
rb0 b0_drive b0 300
vb1 b1_drive 0 0
rb1 b1_drive b1 300
vb2 b2_drive 0 0
rb2 b2_drive b2 300
vb3 b3_drive 0 0
rb3 b3_drive b3 300
vctl vctl_drive 0 0.2
rctl vctl_drive vctl 1k

* BIAS, VCO, BUFFER AND DIVIDER
xbias vdd 0 iref en enb ib_vco ib_buf ib_ilfd ib_cml1 ib_cml2 ib_cml3 ib_c2c bias
xcore vdd 0 vctl lo_p lo_n ib_vco ib_buf ib_ilfd en enb b0 b1 b2 b3 lo_core

* BUFFER, DIVIDER AND LO LOAD
* The VCO drives the real buffer, which drives the divider's injection gate.
clo_p lo_p 0 50f
clo_n lo_n 0 50f
xdiv1 vdd 0 lo_p lo_n div1p div1n ib_cml1 en enb cml_div2
cnext_p div1p 0 20f
cnext_n div1n 0 20f

* TANK NOISE
* Seeded white current across each tank, sigma = sqrt(S/(2 Ts)) with Ts = 10 ps.
* VCO: S = 2.55e-22 A^2/Hz (.noise, code 0, vctl 0.2 V, tt). ILFD: S = 9.7e-23 A^2/Hz (.noise, code 0, tt).
inoise_vco xcore.vco_p xcore.vco_n dc 0 trrandom(2 10p 0 3.6u 0)
inoise_ilfd lo_p lo_n dc 0 trrandom(2 10p 0 2.2u 0)

.ic v(xcore.vco_p)={vdd+0.5m} v(xcore.vco_n)={vdd-0.5m} v(lo_p)=0.5m v(lo_n)=-0.5m

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = $&supply
set failed = 0
destroy all
save xcore.vco_p xcore.vco_n

* Results are kept in string variables, because a vector lives only in the plot of its own run.
foreach code 0 7 8 15
  let code_value = $code
  let bit3 = floor(code_value / 8)
  let bit2 = floor(code_value / 4) - 2 * bit3
  let bit1 = floor(code_value / 2) - 2 * floor(code_value / 4)
  let bit0 = code_value - 2 * floor(code_value / 2)
  let level0 = bit0 * $supply_v
  let level1 = bit1 * $supply_v
  let level2 = bit2 * $supply_v
  let level3 = bit3 * $supply_v
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3

  * fine tune 0 is vctl = 0.2 V, 1 is vctl = vdd - 0.2 V
  foreach tune 0 1
    let tune_level = 0.2 + $tune * ($supply_v - 0.4)
    alter vctl dc = $&tune_level

    * FREQUENCY OVER 25 CYCLES AFTER THE AMPLITUDE SETTLES
    tran 2p 14n
    let vd = v(xcore.vco_p) - v(xcore.vco_n)
    let t_first = 0
    let t_last = 0
    let v_high = 0
    meas tran t_first when vd=0 rise=1 from=8n
    meas tran t_last when vd=0 rise=26 from=8n
    meas tran v_high max vd from=8n to=14n
    let f_now = 0
    if t_last > t_first and v_high > 0.1
      let f_now = 25 / (t_last - t_first) / 1e9
    else
      set failed = 1
    end
    set f$tune$code = $&f_now
    echo "code $code, vctl $&tune_level V: $&f_now GHz"
    destroy all
  end
end

* FIGURES
let f_min_ghz = $f00
let f_max_ghz = $f115
let span7 = $f17 - $f07
let span8 = $f18 - $f08
let overlap_mid_pct = 100 * ($f17 - $f08) / min(span7, span8)
if $failed > 0
  echo "coverage: a frequency measure failed"
  let f_min_ghz = 1e3
  let f_max_ghz = -1
  let overlap_mid_pct = -1e3
end
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "overlap_mid_pct = $&overlap_mid_pct"
.endc
.end
