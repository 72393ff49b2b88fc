# ----------------------------------------------------------------------------
# final_corners.tcl    worst slack of each corner after extraction
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]
foreach corner $::env(CORNERS) {
    puts $report [format "%-8s %-6s %.4f" $corner setup [sta::worst_slack -max -corner $corner]]
    puts $report [format "%-8s %-6s %.4f" $corner hold  [sta::worst_slack -min -corner $corner]]
}
close $report
