# worst slack of each path group at each corner, routed and extracted
set file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $file w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set channel [open $file a]
    puts $channel "\n$check $corner"
    close $channel
    report_checks -scenes $corner -path_delay $side -format slack_only -digits 4 >> $file
  }
}
