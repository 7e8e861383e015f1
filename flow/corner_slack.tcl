# WORST SLACK BY CORNER
# Slack is written in ps whatever the Liberty's time unit, from the extracted parasitics
# that the final report has just read.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    set slack [sta::worst_slack $flag -scene $corner]
    puts $report [format "%s %s %.3f ps" $corner $check [expr {[sta::time_ui_sta $slack] * 1e12}]]
  }
}
close $report
