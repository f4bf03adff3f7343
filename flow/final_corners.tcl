# ------------------------------------------------------------------------------
# final_corners.tcl  routed timing at each library corner
# ------------------------------------------------------------------------------

# The stock final report merges the corners, so each corner's worst setup and
# hold paths are written to a report of their own.
foreach corner $::env(CORNERS) {
    set report [file join $::env(REPORTS_DIR) 6_finish_$corner.rpt]
    set channel [open $report w]
    puts $channel "Corner: $corner"
    puts $channel "== setup"
    close $channel
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 >> $report

    set channel [open $report a]
    puts $channel "== hold"
    close $channel
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 >> $report
}
