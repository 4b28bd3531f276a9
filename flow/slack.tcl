# Worst paths of each group at each corner

set slack_report $::env(REPORTS_DIR)/6_slack.rpt
set channel [open $slack_report w]
puts $channel "Worst path of each group, setup (max) and hold (min), after the final stage"
close $channel

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $slack_report
  }
}
