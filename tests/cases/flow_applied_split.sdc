current_design controller
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name coreclk -period 10.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {coreclk}]
set_input_delay 1.1000 -clock [get_clocks {coreclk}] -clock_fall -min -add_delay [get_ports {ABOVE}]
set_input_delay 2.8000 -clock [get_clocks {coreclk}] -clock_fall -max -add_delay [get_ports {ABOVE}]
set_input_delay 1.1000 -clock [get_clocks {coreclk}] -clock_fall -min -add_delay [get_ports {BELOW}]
set_input_delay 2.8000 -clock [get_clocks {coreclk}] -clock_fall -max -add_delay [get_ports {BELOW}]
set_false_path -from [get_ports {PD}]
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -early 0.9700
set_timing_derate -late 1.0500
