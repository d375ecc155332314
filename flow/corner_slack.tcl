# ============================================================================
# corner_slack.tcl  worst slack of each corner after extraction
# ============================================================================
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    puts $stream [format "%-6s %-6s %.4f" $corner $check [sta::worst_slack -corner $corner $flag]]
  }
}
close $stream

# paths behind the figures
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded >> $paths
}
