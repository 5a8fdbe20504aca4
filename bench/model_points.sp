* ocalock VCO frequency at every band code, at vctl 0.2 V, the held level and vdd - 0.2 V
.include ../spice/vco.spice
.include ../spice/lo_core.spice

* SCHEDULE
* A bank unit that turns on waits about 10 ns for its plates to drain through
* their bias resistors, and one that turns off creeps for several ns in
* proportion to its size. So each run starts from its operating point at an
* even code (band_start), and only bit 0 turns off, at t_step, 6.6 ns before the
* run ends.
.param band_start=0 t_step=7.2n
.param tune_level=0.2 mid_level=0
.param kick=4m

.include core_fixture.spice

* ENABLE
ven en_drive 0 {vdd}
renable en_drive en 300
venb enb_drive 0 0
renb enb_drive enb 300

* BAND CODE
vb0 b0_drive 0 pwl(0 0 {t_step} 0 {t_step + 100p} {vdd})
rb0 b0_drive b0 300
vb1 b1_drive 0 {vdd * (floor(band_start / 2) - 2 * floor(band_start / 4))}
rb1 b1_drive b1 300
vb2 b2_drive 0 {vdd * (floor(band_start / 4) - 2 * floor(band_start / 8))}
rb2 b2_drive b2 300
vb3 b3_drive 0 {vdd * floor(band_start / 8)}
rb3 b3_drive b3 300

* FINE TUNE
vtune tune_drive 0 {tune_level}
rtune tune_drive vtune 1k
vmid mid_drive 0 {mid_level}
rmid mid_drive mid 300
vmidb midb_drive 0 {vdd - mid_level}
rmidb midb_drive midb 300
xtune vdd 0 vtune vctl mid midb en ib_tune tune_hold
cw_vctl vctl 0 20f

* START-UP KICK
* A 100 ps current step across the tank starts it near its final swing, which
* saves about 5 ns of each run's start-up from noise.
ikick xcore.vco_n xcore.vco_p pwl(0 0 10p {kick} 110p {kick} 120p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_v = $&supply
destroy all

* RUNS
* Tune 0 is vctl = 0.2 V, 1 the held level and 2 vctl = vdd - 0.2 V.
foreach tune 0 1 2
  let tune_value = $tune
  let hold = tune_value eq 1
  let level = 0.2 + floor(tune_value / 2) * ($supply_v - 0.4)
  let mid_value = hold * $supply_v
  alterparam tune_level = $&level
  alterparam mid_level = $&mid_value
  foreach even 0 2 4 6 8 10 12 14
    alterparam band_start = $even
    reset
    save xcore.vco_p xcore.vco_n vctl b0_drive b1_drive b2_drive b3_drive
    tran 2p 13.8n
    let vd = v(xcore.vco_p) - v(xcore.vco_n)
    let vctl = v(vctl)
    let code = (v(b0_drive) + 2 * v(b1_drive) + 4 * v(b2_drive) + 8 * v(b3_drive)) / $supply_v
    wrdata points_{$tune}_{$even}.txt vd vctl code
    destroy all
  end
end
.endc
.end
