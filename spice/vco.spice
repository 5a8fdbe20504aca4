.subckt vco vdd vss outp outn vctl ib en enb b0 b1 b2 b3

xvco_core vdd vss outp outn ib en enb b0 b1 b2 b3 vco_core
xvar outp outn vctl vco_varactor
xcoil outp outn vdd coil_1n

* WIRES
* Tank lines to the coil, varactor and buffer, about 100 um of thick metal each side.
cw_outp outp vss 10f  $ wire estimate
cw_outn outn vss 10f  $ wire estimate

.ends vco
