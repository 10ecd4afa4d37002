# Worst slack at each corner of the final layout

set report_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report_file "corner check worst_slack_ns"

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $corner $side]
    puts $report_file [format "%s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}

close $report_file
