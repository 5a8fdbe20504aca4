* expand probe
.include parts/inner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
r1 a 0 1k
.end
