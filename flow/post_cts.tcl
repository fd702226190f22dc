set ::clock_tree_built 1
source $::env(ADC8_SDC)

# Parasitics are estimated again, because the reread set_load is timed
# wrongly until they are.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
