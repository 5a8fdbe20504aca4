* LO load of the divider in the block benches: the first CML stage, with the
* second stood in for by its input capacitance and wire.
clo_p lo_p 0 50f
clo_n lo_n 0 50f
xdiv1 vdd 0 lo_p lo_n div1p div1n ib_cml1 en enb cml_div2
cnext_p div1p 0 20f
cnext_n div1n 0 20f
