# ---------------------------------------------------------------------------
# post_cts.tcl   Timing repair against the built clock tree
# ---------------------------------------------------------------------------

# Port budgets
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
