# timing repair after the clock tree
# The SDC is read again with clock_tree_built set, so that repair sees
# propagated clocks. SDC_FILE is gone by this stage: CHCTL_SDC carries it.
set ::clock_tree_built 1
read_sdc $::env(CHCTL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
