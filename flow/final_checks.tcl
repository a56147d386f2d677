# WORST SLACK BY CORNER
# Runs as POST_FINAL_REPORT_TCL on the routed design with its extracted parasitics. This OpenSTA
# times each corner as a scene and its report_worst_slack takes no corner, so the worst slack of a
# corner is the lowest group slack that report_checks gives for that scene.
proc worst_group_slack {check corner} {
  sta::redirect_string_begin
  report_checks -path_delay $check -scenes $corner -format slack_only -digits 2
  set text [sta::redirect_string_end]
  set worst ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+\s+(-?[0-9]+\.[0-9]+)$} [string trim $line] -> value]} {
      if {$worst eq "" || $value < $worst} {
        set worst $value
      }
    }
  }
  if {$worst eq ""} {
    error "no $check slack at corner $corner"
  }
  return $worst
}

set timing_report $::env(REPORTS_DIR)/corner_slack.rpt
set channel [open $timing_report w]
foreach corner $::env(CORNERS) {
  foreach {check name} {max setup min hold} {
    puts $channel "corner $corner $name"
    puts $channel "worst slack $check [worst_group_slack $check $corner]"
  }
}
close $channel

# WORST PATHS
set path_report $::env(REPORTS_DIR)/corner_paths.rpt
set channel [open $path_report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_checks -path_delay $check -scenes $corner -fields {slew cap fanout} -digits 1 >> $path_report
  }
  report_checks -path_delay max -scenes $corner -to [get_ports {div_m[*]}] -digits 1 >> $path_report
}

