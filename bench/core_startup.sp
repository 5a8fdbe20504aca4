* ocalock drawn VCO core start-up at code 0, fine-tune end of most capacitance
.include ../build/xschem/vco_varactor.spice
.include ../build/xschem/coil_1n.spice
.include tank_noise.spice

.param t_en=2n

* SUPPLY AND TAIL REFERENCE
* The bias cell's PMOS mirror is stood in for by its current and output resistance.
vsup vdd 0 {vdd}
iib vdd ib 200u
rib vdd ib 1meg
cib ib 0 50f

* CORE, VARACTOR AND COIL
xcore vdd 0 outp outn ib en enb b0 b1 b2 b3 vco_core
xvar outp outn vctl vco_varactor
xcoil outp outn vdd coil_1n

* BUFFER INPUT
* Coupling MIM, pair gate and bias resistor of one vco_buffer input on each side.
vbias bias_drive 0 {2 * vdd / 3}
xcin_p outp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcin_n outn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrin_p gate_p bias_drive 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrin_n gate_n bias_drive 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgate_p 0 gate_p 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xgate_n 0 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* ENABLE
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
renable en_drive en 300
venb enb_drive 0 pwl(0 {vdd} {t_en} {vdd} {t_en+100p} 0)
renb enb_drive enb 300

* BAND 0 AT VCTL 0.2 V
vband band_drive 0 0
rb0 band_drive b0 300
rb1 band_drive b1 300
rb2 band_drive b2 300
rb3 band_drive b3 300
vctl vctl_drive 0 0.2
rctl vctl_drive vctl 1k

* TANK NOISE AND IMBALANCE
inoise outp outn dc 0 trrandom(2 {noise_step} 0 {vco_noise_sigma} 0)
.ic v(outp)={vdd+0.5m} v(outn)={vdd-0.5m}

.control
set num_threads=1
save outp outn en_drive vdd
let start_ns = -1
tran 2p 30n 0 2p
let vd = v(outp) - v(outn)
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
  echo "core_startup: no oscillation"
  let start_ns = -1
end
echo "amplitude_v = $&amplitude"
echo "start_ns = $&start_ns"
.endc
.end
