# ----------------------------------------------------------------------------
# post_cts.tcl : port budgets on the built tree, then repair
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped, because it would still see the
# port delays that count from the clock root.
set ::clock_tree_built 1
read_sdc $::env(INDAR_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "detailed placement after the repair failed: $message"
}
check_placement -verbose
