# Controller timing constraints

set decision_pins [get_ports {BELOW ABOVE}]
set static_pins [get_ports {TM TCODE[*] GAIN[*]}]
set code_pins [get_ports {CODE[*] BELOW_PIN ABOVE_PIN APPR}]

# clock
create_clock -name coreclk -period 10.0 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads in the macro
set_driving_cell -lib_cell sg13g2_nor2b_1 -from_pin B_N -pin Y [get_ports CLK]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# comparator decisions
# The SR latches change 1.1 to 2.8 ns after the CLK falling edge and hold
# through the next rising edge, so the boost and the register enables get
# the second half of the cycle.
set_input_delay -clock coreclk -clock_fall -max 2.8 $decision_pins
set_input_delay -clock coreclk -clock_fall -min 1.1 $decision_pins

# power array and window inputs
# CODE, the decision pins and APPR must settle before the next rising edge.
# APPR moves the upper tap, which takes some 100 ns to settle in any case.
set_output_delay -clock coreclk -max 0.0 $code_pins
set_output_delay -clock coreclk -min 0.0 $code_pins

# PD clears every flop asynchronously. Its release passes a two-flop
# synchronizer and the register's clock stays gated until the wake
# load two cycles later, so recovery and removal from PD are not timed.
set_input_delay -clock coreclk 0.0 [get_ports PD]
set_false_path -from [get_ports PD]

# TM, TCODE and GAIN are static pins, so no path from them is timed.
set_input_delay -clock coreclk 0.0 $static_pins
set_false_path -from $static_pins
