# Timing repair after the clock tree

# Reload the SDC so that the output budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise
detailed_placement
check_placement -verbose
