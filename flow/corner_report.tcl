# Worst slack of each path group at each corner, after the flow's own final report

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

proc corner_heading { report title } {
  set stream [open $report a]
  puts $stream "\n=========================================================================="
  puts $stream "finish $title"
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

# define_corners makes one scene of each corner
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set options [list -path_delay $side -scenes $corner -format slack_only -digits 4]
    corner_heading $corner_report "report_checks $options"
    report_checks {*}$options >> $corner_report
  }
}

# recovery (max) and removal (min) on the reference domain's synchronised reset
set reference_reset [get_pins ref_reset.sync_rst_n*/Q]
foreach corner $::env(CORNERS) {
  foreach {side check} {max recovery min removal} {
    corner_heading $corner_report "ref_rst_n $check at $corner"
    report_checks -path_delay $side -scenes $corner -from $reference_reset -format slack_only -digits 4 \
      >> $corner_report
  }
}

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    corner_heading $corner_report "report_checks -path_delay $side -scenes $corner"
    report_checks -path_delay $side -scenes $corner -fields {slew cap input net fanout} \
      -format full_clock_expanded >> $corner_report
  }
}
