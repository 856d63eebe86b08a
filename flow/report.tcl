define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB_FILES)
read_liberty -corner fast $env(FAST_LIB_FILES)
read_db $env(RESULTS_DIR)/6_final.odb
read_sdc $env(HONBIT_ROOT)/flow/constraint.sdc
read_spef $env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on every cell and wire delay, against the path being checked
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# violations left after the last detailed-route iteration
set report $env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $report]} {
  error "no detailed-route report $report"
}
set stream [open $report]
set violations [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
puts "route_violations = $violations"

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -min]]
}

report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -corner fast -format full_clock_expanded -fields {slew cap}
