# Timing and antennas of the routed logic at one Liberty corner
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS
# An unclocked register or an unconstrained endpoint would drop paths from the
# slack. enable and rst_n are asynchronous and bounded by set_max_delay alone.
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

# ANTENNAS
check_antennas
