.subckt lo_core vdd vss vctl lop lon ib_vco ib_buf ib_ilfd en enb b0 b1 b2 b3

* VCO AND BUFFER
xvco vdd vss vco_p vco_n vctl ib_vco en enb b0 b1 b2 b3 vco
xbuf vdd vss vco_p vco_n inj ib_buf en enb vco_buffer

* DIVIDER
* The coil centre tap sits at vss, so the LO is centred at 0 V. The fine-tune copy
* in the divider takes vctl too.
xilfd vdd vss inj lop lon ib_ilfd en enb b0 b1 b2 b3 vctl ilfd
xcoil lop lon vss coil_4n

.ends lo_core
