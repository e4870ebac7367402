# Worst slack per corner

# Write each corner's worst setup and hold slack, because the flow's own reports give only the worst of all corners.
set report_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report_file [format "%s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report_file [format "%s hold %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $report_file
