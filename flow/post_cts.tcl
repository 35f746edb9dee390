# SDC_FILE is unset after synthesis, so the constraints come in under their own name.
set ::clock_tree_built 1
read_sdc $::env(AQ_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
