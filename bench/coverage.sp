* ocalock VCO band coverage at codes 0, 7, 8 and 15
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.include core_fixture.spice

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
