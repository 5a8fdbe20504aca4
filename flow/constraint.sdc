current_design ocalock_ctrl

# CLOCKS
# clk_count is f_VCO/16, at most 5.4 GHz / 16. clk_ref reaches its registers
# through the AND gate with enable, so it needs no clock of its own there.
# The flow gives ABC the period of the first clock, so clk_count comes first.
create_clock -name clk_count -period 2.9 [get_ports clk_count]
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
set count_period [get_property [get_clocks clk_count] period]
set ref_period [get_property [get_clocks clk_ref] period]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set ref_budget [expr {0.2 * $ref_period}]
set_input_delay $ref_budget -clock clk_ref [get_ports {band_ovr_en band_ovr[*] lo_mhz[*]}]
set_output_delay $ref_budget -clock clk_ref [get_ports {band[*] ready tune_mid}]

# ENABLE AND RESET
# enable and rst_n are asynchronous. Their release needs no timing, because
# window stays low and the search is held at WAIT until the wake synchroniser
# has passed two clk_ref edges. A bound keeps the reset tree and the analog
# enables short.
set_max_delay 10 -from [get_ports {enable rst_n}]
set_max_delay 10 -from [get_ports enable] -to [get_ports {analog_en analog_en_b}]
set_false_path -hold -from [get_ports {enable rst_n}]

# CROSSINGS
# window reaches a two-flop synchroniser, so its path must fit one clk_count
# period. The count is read two reference cycles after it stopped, and one
# cycle bounds it here.
set_max_delay -ignore_clock_latency $count_period -from [get_clocks clk_ref] -to [get_clocks clk_count]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks clk_count] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_count]
set_false_path -hold -from [get_clocks clk_count] -to [get_clocks clk_ref]
