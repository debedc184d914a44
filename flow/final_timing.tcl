# corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

# routed design
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slack over corners
set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  set setup_slack [expr {min($setup_slack, [worst_slack -corner $corner -max])}]
  set hold_slack [expr {min($hold_slack, [worst_slack -corner $corner -min])}]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# a slack this large means no path was timed
if {$setup_slack > 1e6 || $hold_slack > 1e6} {
  error "no constrained path"
}

# router violations
set report [open $::env(REPORTS_DIR)/5_route_drc.rpt]
set drc_count [regexp -all -line {^\s*violation type:} [read $report]]
close $report

set antenna_count [check_antennas]

# area, fill cells aside
set block [ord::get_db_block]
set units_per_um2 [expr {double([$block getDefUnits]) ** 2}]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller]} {
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $units_per_um2}]
  }
}
if {$cell_area <= 0} {
  error "no placed cells"
}
set core [$block getCoreArea]
set die [$block getDieArea]

puts "result setup_slack_ns [format %.4f $setup_slack]"
puts "result hold_slack_ns [format %.4f $hold_slack]"
puts "result drc_count $drc_count"
puts "result antenna_count $antenna_count"
puts "result cell_area_um2 [format %.2f $cell_area]"
puts "result core_area_um2 [format %.2f [expr {[$core dx] * [$core dy] / $units_per_um2}]]"
puts "result die_area_um2 [format %.2f [expr {[$die dx] * [$die dy] / $units_per_um2}]]"
