* ocalock VCO start-up at code 0, fine-tune end of most capacitance
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.param t_en=2n

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 100u
riref vdd iref 1meg
ciref iref 0 100f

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
  echo "startup: no oscillation"
  let start_ns = -1
end
echo "amplitude_v = $&amplitude"
echo "start_ns = $&start_ns"
.endc
.end
