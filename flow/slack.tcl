# SLACK AT EACH CORNER
# The stock reports give the worst over both corners, so the routed design is timed again at each
# corner on the flow's own RC extraction, with the same SDC
set results $::env(RESULTS_DIR)
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(NOTALO_FLOW_DIR)/notalo_cal.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set report [open $::env(NOTALO_SLACK_REPORT) w]
foreach corner {slow fast} {
  set setup [sta::worst_slack_scene [sta::find_scene $corner] max]
  set hold [sta::worst_slack_scene [sta::find_scene $corner] min]
  puts $report "setup_slack_${corner}_ns [format %.4f [sta::time_sta_ui $setup]]"
  puts $report "hold_slack_${corner}_ns [format %.4f [sta::time_sta_ui $hold]]"
}

# SIZE
set block [ord::get_db_block]
set die [$block getDieArea]
puts $report "die_width_um [format %.2f [ord::dbu_to_microns [$die dx]]]"
puts $report "die_height_um [format %.2f [ord::dbu_to_microns [$die dy]]]"
set cells 0
foreach inst [$block getInsts] {
  if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} {
    incr cells
  }
}
puts $report "cell_count $cells"
close $report

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded
  report_checks -scenes $corner -path_delay min -format full_clock_expanded
}
