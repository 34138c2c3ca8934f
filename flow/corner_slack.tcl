# Slack at each corner

# Write the worst slack of every path group, setup and hold, corner by corner
# The flow's own reports give only the worst over both corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
puts $channel "Worst slack of each path group after extraction, in ns"
close $channel
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "\ncorner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
    }
}
puts "Wrote $report"
