set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/haald_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set figures [open $::env(FIGURES) a]
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at the $corner corner"
  }
  puts $figures [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
  puts $figures [format "setup_%s_ns = %.3f" $corner $setup]
  puts $figures [format "hold_%s_ns = %.3f" $corner $hold]
}
close $figures
