# =============================================================================
# corner_slack.tcl  worst setup and hold slack of each corner
# =============================================================================

# The stock reports give only the worst over all corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
