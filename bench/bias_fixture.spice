* Supply, reference current and bias block, shared by the block benches.

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref 100u
riref vdd iref 1meg
ciref iref 0 100f

* BIAS
xbias vdd 0 iref en enb ib_vco ib_buf ib_ilfd ib_cml1 ib_cml2 ib_cml3 ib_c2c ib_tune bias
