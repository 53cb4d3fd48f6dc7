# Worst routed slack at one corner, for run.sh
set corner $::env(SLACK_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Unconstrained timing gives an infinite slack, which figures.py refuses
set report [open $::env(REPORTS_DIR)/7_slack_$corner.rpt w]
puts $report "corner $corner"
puts $report "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report
