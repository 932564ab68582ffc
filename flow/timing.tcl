read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
