# Port budgets follow the built tree. ORFS has unset SDC_FILE by this step,
# so the path comes in under the project's own name.
set ::clock_tree_built 1
read_sdc $::env(PRASUBHARMONIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
