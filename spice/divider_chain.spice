.subckt divider_chain vdd vss lop lon clk_count ib_cml1 ib_cml2 ib_cml3 ib_c2c en enb

* DIVIDE BY 8
xdiv1 vdd vss lop lon div1p div1n ib_cml1 en enb cml_div2
xdiv2 vdd vss div1p div1n div2p div2n ib_cml2 en enb cml_div2
xdiv3 vdd vss div2p div2n div3p div3n ib_cml3 en enb cml_div2

* COUNTER CLOCK
xc2c vdd vss div3p div3n clk_count ib_c2c en enb cml_to_cmos

* WIRES
cw_div1p div1p vss 5f  $ wire estimate
cw_div1n div1n vss 5f  $ wire estimate
cw_div2p div2p vss 5f  $ wire estimate
cw_div2n div2n vss 5f  $ wire estimate
cw_div3p div3p vss 5f  $ wire estimate
cw_div3n div3n vss 5f  $ wire estimate

.ends divider_chain
