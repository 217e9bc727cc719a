# repair on the built tree: the stock step repairs before the clocks are propagated
set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
