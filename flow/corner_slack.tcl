# WORST SLACK AT EACH CORNER
# The stock report gives the worst path over both corners only, so each corner is written apart.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "== $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
