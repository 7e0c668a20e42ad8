# Routed controller power under a recorded activity

# read the routed controller at the typical corner
read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

# annotate every pin from the gate-level run
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

# report
report_power -digits 6
puts "power report complete"
