# Routed controller timing at one corner

# read the routed controller at one Liberty corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# record what the timing run applied
report_parasitic_annotation -report_unannotated
report_clock_properties
write_sdc -no_timestamp $::env(TIMING_APPLIED_SDC)

# report paths and slack
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# show setup into the register, the clock gates and CODE
set register_pins [get_pins -of_objects [get_cells {units*}] -filter "direction == input"]
report_checks -path_delay max -format end -digits 3 -to $register_pins
report_checks -path_delay max -format end -digits 3 -to [get_pins */GATE]
report_checks -path_delay max -format end -digits 3 -to [get_ports {CODE[*]}]

# show hold from CORECLK through the clock gates into the register
report_checks -path_delay min -format full_clock_expanded -digits 3 -to $register_pins
report_checks -path_delay min -format full_clock_expanded -digits 3 -to [get_pins */GATE]

check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops

# count electrical and antenna violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
check_antennas
puts "timing report complete"
