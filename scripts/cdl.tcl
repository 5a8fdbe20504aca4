read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
read_liberty build/logic/tt.lib
read_verilog build/logic/ocalock_ctrl.v
link_design ocalock_ctrl
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect
write_cdl -include_fillers -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl build/logic/ocalock_ctrl.cdl
