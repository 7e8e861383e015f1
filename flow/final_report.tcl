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

# CLOCK DOMAIN CROSSINGS
# Every register data input that a register of the other clock reaches is listed with
# that register's clock pin and the constraint that its worst path met: bounded by a
# max delay of the SDC, timed as an ordinary check between the two clocks, or unbounded.
proc domain_cells {clock} {
  set names {}
  foreach cell [all_registers -clock $clock -cells] {
    lappend names [get_full_name $cell]
  }
  return $names
}

set report [open $::env(REPORTS_DIR)/6_crossings.rpt w]
foreach {from to} {ref_ck div_ck div_ck ref_ck} {
  set launch [domain_cells $from]
  foreach pin [all_registers -clock $to -data_pins] {
    foreach start [get_fanin -to $pin -flat -startpoints_only] {
      if {[catch {get_full_name [get_cells -of_objects $start]} cell] || [lsearch -exact $launch $cell] < 0} {
        continue
      }
      set ends [find_timing_paths -from $start -to $pin -path_delay max]
      if {[llength $ends] == 0} {
        set kind unbounded
      } elseif {[[lindex $ends 0] is_path_delay]} {
        set kind bounded
      } else {
        set kind timed
      }
      puts $report [format "%s %s %s %s %s" $from $to [get_full_name $start] [get_full_name $pin] $kind]
    }
  }
}
close $report
