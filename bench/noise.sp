* ocalock VCO phase noise, Leeson estimate from .noise figures
.include ../spice/vco.spice
.include ../spice/lo_core.spice

.include core_fixture.spice

* ngspice's KLU solver has no .noise analysis.
.options sparse

* ENABLE AND BAND 8 AT MID FINE TUNE
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300
rb0 b0 0 300
rb1 b1 0 300
rb2 b2 0 300
vb3 b3_drive 0 {vdd}
rb3 b3_drive b3 300
vctl vctl_drive 0 {vdd/2}
rctl vctl_drive vctl 1k

* NOISE INPUT ACROSS THE TANK
itank xcore.vco_p xcore.vco_n dc 0 ac 1

.control
set num_threads=1
save xcore.vco_p xcore.vco_n
let f_osc = -1
let amplitude = -1

* AMPLITUDE AND FREQUENCY
tran 2p 16n
let vd = v(xcore.vco_p) - v(xcore.vco_n)
meas tran t_first when vd=0 rise=1 from=10n
meas tran t_last when vd=0 rise=21 from=10n
let f_osc = 20 / (t_last - t_first)
meas tran v_high max vd from=12n to=16n
meas tran v_low min vd from=12n to=16n
let amplitude = (v_high - v_low) / 2
if amplitude < 0.1
  echo "noise: no oscillation"
  let f_osc = -1
end

* TANK NOISE CURRENT AT THE OSCILLATION FREQUENCY
* The save list of the transient would leave the noise plot empty.
delete all
noise v(xcore.vco_p,xcore.vco_n) itank lin 1 $&f_osc $&f_osc
setplot noise1
let s_tank = inoise_spectrum * inoise_spectrum

* LEESON
* With S the tank's noise current density, Leeson's 2FkT/Ps (f0/(2Q df))^2 is
* S Rp^2 (f0/(2Q df))^2 / V0^2, and Q = Rp/(2 pi f0 L) removes Rp.
let inductance = 1n
let offset = 1e6
let pn_vco = 10 * log10(s_tank * (pi * f_osc^2 * inductance / offset)^2 / amplitude^2)
let pn_lo = pn_vco - 20 * log10(2)
let f_ghz = f_osc / 1e9
echo "Leeson estimate from .noise figures, white tank noise, no flicker upconversion"
echo "f_vco_ghz = $&f_ghz"
echo "amplitude_v = $&amplitude"
echo "tank_noise_a2_hz = $&s_tank"
echo "pn_vco_1mhz_dbc_hz = $&pn_vco"
echo "pn_1mhz_dbc_hz = $&pn_lo"
.endc
.end
