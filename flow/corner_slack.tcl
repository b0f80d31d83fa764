# Derated slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $report w]
close $handle

# Write each corner's worst setup and hold paths
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "\n==== $check $corner"
    close $handle
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
  }
}
