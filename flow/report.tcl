# kp_tune's figures after the flow, one openroad session (benches/flow.py runs it):
# the final database and its SPEF at the slow and the fast corner, clocks propagated.
# Prints "name = number" lines; the script reads RESULTS and SLOW_LIB / FAST_LIB from the env.
set results $::env(RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "setup_slack_ns_$corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack_ns_$corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
# The worst paths, for reading (not parsed): paths.rpt beside the log.
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> paths.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> paths.rpt
}
puts "setup_tns_ns = [format %.4f [sta::total_negative_slack -max]]"
puts "hold_tns_ns = [format %.4f [sta::total_negative_slack -min]]"

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
set die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set cells 0
set cell_um2 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_SPACER}} continue
  incr cells
  set cell_um2 [expr {$cell_um2 + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "core_area_um2 = [format %.2f $core_um2]"
puts "die_area_um2 = [format %.2f $die_um2]"
puts "cell_area_um2 = [format %.2f $cell_um2]"
puts "cells = $cells"
puts "flops = [llength [sta::all_registers -edge_triggered]]"
exit
