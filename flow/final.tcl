# Slack at each corner and antenna check

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
puts $report "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]"
close $report
