proc need {path} {
  if {![file readable $path]} { error "missing $path" }
  return $path
}

# DESIGN AND CORNERS
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
define_corners slow fast
read_liberty -corner slow [need $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [need $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [need $::env(RESULTS_DIR)/6_final.odb]
read_spef -corner slow [need $::env(RESULTS_DIR)/6_final.spef]
read_spef -corner fast [need $::env(RESULTS_DIR)/6_final.spef]

set ::clock_tree_built 1
source [need $::env(SDC)]
set_propagated_clock [all_clocks]

# TIMING
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {![string is double -strict $setup] || ![string is double -strict $hold] || abs($setup) > 1e3 || abs($hold) > 1e3} {
  error "no timed path: setup $setup, hold $hold"
}

# VIOLATIONS
# The detailed router writes one "violation type" line per marker.
set drc_file [open [need $::env(REPORTS_DIR)/5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} [read $drc_file]]
close $drc_file
report_check_types -max_slew -max_capacitance -max_fanout -violators
set timing [expr {[sta::endpoint_violation_count max] + [sta::endpoint_violation_count min]}]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "routing DRC $drc, setup and hold $timing, slew, capacitance and fanout $electrical"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3

set out [open $::env(FIGURES) w]
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
puts $out "violations = [expr {$drc + $timing + $electrical}]"
close $out
