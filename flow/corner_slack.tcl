source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK AT EACH LIBERTY CORNER
# The stock finish report gives one worst path a group over both corners together, so each corner is
# timed here on its own, on the final database and its extracted parasitics.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach name $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $name $check"
    close $stream
    report_checks -path_delay $delay -corner $name -format slack_only -digits 3 >> $report
  }
}
