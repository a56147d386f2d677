# WORST SLACK BY CORNER
# Runs as POST_FINAL_REPORT_TCL on the routed design with its extracted parasitics.
set timing_report $::env(REPORTS_DIR)/corner_slack.rpt
set channel [open $timing_report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check name} {max setup min hold} {
    set channel [open $timing_report a]
    puts $channel "corner $corner $name"
    close $channel
    report_worst_slack -$check -corner $corner -digits 2 >> $timing_report
  }
}

# WORST PATHS
set path_report $::env(REPORTS_DIR)/corner_paths.rpt
set channel [open $path_report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_checks -path_delay $check -corner $corner -fields {slew cap fanout} -digits 1 >> $path_report
  }
  report_checks -path_delay max -corner $corner -to [get_ports {div_m[*]}] -digits 1 >> $path_report
}

