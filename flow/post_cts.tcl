# ---------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ---------------------------------------------------------------------------
# SDC_FILE is unset at this stage, so the constraints come from the flow's own HB_SDC_FILE.
set ::clock_tree_built 1
source $::env(HB_SDC_FILE)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
