* ocalock VCO band coverage at codes 0, 7, 8 and 15, and the held fine-tune level
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.include core_fixture.spice

* ENABLE
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300

* BAND CODE, SET IN THE LOOP
vb0 b0_drive 0 0
rb0 b0_drive b0 300
vb1 b1_drive 0 0
rb1 b1_drive b1 300
vb2 b2_drive 0 0
rb2 b2_drive b2 300
vb3 b3_drive 0 0
rb3 b3_drive b3 300

* FINE TUNE
* vctl comes from tune_hold: vtune while mid is low, the held level while mid is high.
vtune tune_drive 0 0.2
rtune tune_drive vtune 1k
vmid mid_drive 0 0
rmid mid_drive mid 300
vmidb midb_drive 0 {vdd}
rmidb midb_drive midb 300
xtune vdd 0 vtune vctl mid midb en ib_tune tune_hold
cw_vctl vctl 0 20f

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = $&supply
set failed = 0
destroy all
save xcore.vco_p xcore.vco_n vctl

* Results are kept in string variables, because a vector lives only in the plot of its own run.
* Tune 0 is vtune = 0.2 V, 1 is vtune = vdd - 0.2 V and 2 is the held level.
* Codes 0 and 15 run only at the fine-tune end that sets their row.
foreach code 0 7 8 15
  foreach tune 0 1 2
    let wanted = ($code eq 7) or ($code eq 8) or ($code eq 0 and $tune eq 0) or ($code eq 15 and $tune eq 1)
    if wanted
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

      let tune_value = $tune
      let hold = floor(tune_value / 2)
      let tune_level = 0.2 + (tune_value - 2 * hold) * ($supply_v - 0.4)
      let mid_level = hold * $supply_v
      let midb_level = (1 - hold) * $supply_v
      alter vtune dc = $&tune_level
      alter vmid dc = $&mid_level
      alter vmidb dc = $&midb_level

      * FREQUENCY OVER 20 CYCLES AFTER THE AMPLITUDE SETTLES
      tran 2p 14n
      let vd = v(xcore.vco_p) - v(xcore.vco_n)
      let t_first = 0
      let t_last = 0
      let v_high = 0
      let vctl_mean = 0
      meas tran t_first when vd=0 rise=1 from=8n
      meas tran t_last when vd=0 rise=21 from=8n
      meas tran v_high max vd from=8n to=14n
      meas tran vctl_mean avg v(vctl) from=8n to=14n
      let f_now = 0
      if t_last > t_first and v_high > 0.1
        let f_now = 20 / (t_last - t_first) / 1e9
      else
        set failed = 1
      end
      set f$tune$code = $&f_now
      set vctl$tune$code = $&vctl_mean
      echo "code $code, vctl $&vctl_mean V: $&f_now GHz"
      destroy all
    end
  end
end

* FIGURES
let f_min_ghz = $f00
let f_max_ghz = $f115
let span7 = $f17 - $f07
let span8 = $f18 - $f08
let overlap_mid_pct = 100 * ($f17 - $f08) / min(span7, span8)
let span7_mhz = 1e3 * span7
let span8_mhz = 1e3 * span8
let step_low_mhz = 1e3 * ($f08 - $f07)
let step_high_mhz = 1e3 * ($f18 - $f17)
let span_steps = min(span7, span8) / max($f08 - $f07, $f18 - $f17)
let held_pos7_pct = 100 * ($f27 - $f07) / span7
let held_pos8_pct = 100 * ($f28 - $f08) / span8
let held_v = $vctl27
if $failed > 0
  echo "coverage: a frequency measure failed"
  let f_min_ghz = 1e3
  let f_max_ghz = -1
  let overlap_mid_pct = -1e3
  let span_steps = -1
  let held_pos7_pct = -1e3
  let held_pos8_pct = -1e3
end
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "overlap_mid_pct = $&overlap_mid_pct"
echo "span7_mhz = $&span7_mhz"
echo "span8_mhz = $&span8_mhz"
echo "step_low_mhz = $&step_low_mhz"
echo "step_high_mhz = $&step_high_mhz"
echo "span_steps = $&span_steps"
echo "held_v = $&held_v"
echo "held_pos7_pct = $&held_pos7_pct"
echo "held_pos8_pct = $&held_pos8_pct"
.endc
.end
