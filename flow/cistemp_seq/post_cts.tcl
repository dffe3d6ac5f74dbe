# SDC_FILE is erased before this stage, hence the own name for the path.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
