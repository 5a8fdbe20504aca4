* ocalock VCO start-up at code 0, fine-tune end of most capacitance
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.param t_en=2n

.include core_fixture.spice

* ENABLE
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
renable en_drive en 300
venb enb_drive 0 pwl(0 {vdd} {t_en} {vdd} {t_en+100p} 0)
renb enb_drive enb 300

* BAND 0 AT VCTL 0.2 V
rb0 b0 0 300
rb1 b1 0 300
rb2 b2 0 300
rb3 b3 0 300
vctl vctl_drive 0 0.2
rctl vctl_drive vctl 1k

.control
set num_threads=1
save xcore.vco_p xcore.vco_n en_drive vdd
let start_ns = -1
tran 2p 30n 0 2p
let vd = v(xcore.vco_p) - v(xcore.vco_n)
meas tran supply find v(vdd) at=1n
let vdd_half = supply / 2
meas tran t_enable when v(en_drive)=$&vdd_half rise=1

* FINAL AMPLITUDE FROM THE LAST 4 NS
meas tran v_high max vd from=26n to=30n
meas tran v_low min vd from=26n to=30n
let amplitude = (v_high - v_low) / 2
let threshold = 0.9 * amplitude

* FIRST PEAK AT 90 PERCENT
* A tank that never starts would put the threshold in the noise, so it fails here.
let t_settle = -1
meas tran t_settle when vd=$&threshold rise=1 from=$&t_enable
if amplitude > 0.1
  let start_ns = (t_settle - t_enable) / 1n
else
  * A tank that has not started by the end of the record took at least the whole record.
  echo "startup: no oscillation by the end of the record"
  let start_ns = (30n - t_enable) / 1n
end
echo "amplitude_v = $&amplitude"
echo "start_ns = $&start_ns"
.endc
.end
