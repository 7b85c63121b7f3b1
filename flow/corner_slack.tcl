# =============================================================================
# corner_slack.tcl    Worst path of each group at each corner
# =============================================================================

# The stock report gives the worst slack over both corners only
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "finish report_checks -path_delay $delay -scenes $corner"
    set file [open $report a]
    puts $file "\n=========================================================================="
    puts $file $title
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -path_delay $delay -scenes $corner -format summary -digits 3 \
      -no_line_splits >> $report
  }
}
