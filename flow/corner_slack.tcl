# worst setup (max) and hold (min) slack at each corner, on the extracted parasitics of the routed block
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $path
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set report [open $path a]
        puts $report "corner $corner $check"
        close $report
        report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $path
    }
}
