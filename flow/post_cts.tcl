# Timing repair once the clock tree is built, with port budgets from the built tree

set ::clock_tree_built 1
log_cmd source $::env(KUSLO_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
estimate_parasitics -placement

report_metrics 4 "cts final"
