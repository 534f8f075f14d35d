# ============================================================================
# timing.tcl              Routed fuksa_ctrl timed at one corner
# ============================================================================

foreach name {TIMING_LIB TIMING_NETLIST TIMING_SDC TIMING_SPEF} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "error: $name is not set or not readable"
        exit 1
    }
}

read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design fuksa_ctrl
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Derate and slack
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts [format "setup_slack_ns %.4f" [worst_slack -max]]
puts [format "hold_slack_ns %.4f" [worst_slack -min]]

# ----------------------------------------------------------------------------
# Electrical violations
# ----------------------------------------------------------------------------
# A limit of 1e30 means that none is set, and the count beside it judges nothing.
puts [format "max_slew_limit %.4g" [sta::max_slew_check_limit]]
puts [format "max_capacitance_limit %.4g" [sta::max_capacitance_check_limit]]
puts [format "max_fanout_limit %.4g" [sta::max_fanout_check_limit]]
puts [format "max_slew_violations %d" [sta::max_slew_violation_count]]
puts [format "max_capacitance_violations %d" [sta::max_capacitance_violation_count]]
puts [format "max_fanout_violations %d" [sta::max_fanout_violation_count]]
exit 0
