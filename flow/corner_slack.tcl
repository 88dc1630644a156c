# Worst slack at each Liberty corner

# Write the worst setup and hold end points of each corner
# The stock final report gives the worst path over all corners only.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  set channel [open $corner_report a]
  puts $channel "Corner: $corner"
  close $channel
  report_checks -scenes $corner -path_delay min_max -format end -digits 3 -no_line_splits >> $corner_report
}
