# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# timing repair at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
