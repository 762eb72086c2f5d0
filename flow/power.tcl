# Routed kuslo_ctrl at the typical library, for its power

read_liberty $::env(TYPICAL_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set power_report $::env(REPORTS_DIR)/6_power_typical.rpt
set stream [open $power_report w]
puts $stream "Corner: typical ([file tail $::env(TYPICAL_LIB_FILE)])"
close $stream
report_power -digits 4 >> $power_report
