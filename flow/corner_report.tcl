# worst slack of each corner
set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $slack_report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set out [open $slack_report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -scenes $corner -path_delay $path_delay -format slack_only >> $slack_report
  }
}

# constraint check, gated clock included
# an empty report means every register is clocked and every port constrained
check_setup -verbose > [file join $::env(REPORTS_DIR) 6_check_setup.rpt]
