* ocalock ILFD free-running frequency with its injection opened, codes 0, 8 and 15 at vctl 0.2 V, the held level and vdd - 0.2 V
* scripts/model_bench.py sets held_level to the VCO points' held level before this deck.

* Each run starts from its operating point at its own code, so every bank plate
* sits at its bias, and measures the last 20 LO cycles of 13.8 ns.
.param band_code=0 tune_level=0.2
.param kick=2m

.include bias_fixture.spice

* OPENED INJECTION
* The buffer stays in place with both inputs at the VCO tank's DC level, so the
* injection gate keeps its bias and its load but carries no signal.
xbuf vdd 0 vdd vdd inj ib_buf en enb vco_buffer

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

* FINE TUNE
vctl_source tune_drive 0 {tune_level}
rtune tune_drive vctl 1k
vheld held 0 {held_level}

* START-UP KICK
ikick lo_n lo_p pwl(0 0 10p {kick} 110p {kick} 120p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_v = $&supply
let held = v(held)
set held_v = $&held
destroy all

* RUNS
* Tune 0 is vctl = 0.2 V, 1 the held level and 2 vctl = vdd - 0.2 V.
foreach tune 0 1 2
  let tune_value = $tune
  let level = 0.2 + floor(tune_value / 2) * ($supply_v - 0.4) + (tune_value eq 1) * ($held_v - 0.2)
  alterparam tune_level = $&level
  foreach start 0 8 15
    alterparam band_code = $start
    reset
    save lo_p lo_n vctl b0_drive b1_drive b2_drive b3_drive
    tran 2p 13.8n
    let vd = v(lo_p) - v(lo_n)
    let vctl = v(vctl)
    let code = (v(b0_drive) + 2 * v(b1_drive) + 4 * v(b2_drive) + 8 * v(b3_drive)) / $supply_v
    wrdata ilfd_{$tune}_{$start}.txt vd vctl code
    destroy all
  end
end
.endc
.end
