# ============================================================================
# fuksa_ctrl.sdc          Timing constraints of fuksa_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay [expr 0.2 * $period] -clock clk $inputs

# COMP follows LATCH, which rises on the falling clock edge, and is read on
# the next rising edge, so it is timed from the falling edge.
set_input_delay 100.0 -clock clk -clock_fall [get_ports comp]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output drives one kit buffer of the analog part.
set_load 0.01 [all_outputs]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Electrical limits
# ----------------------------------------------------------------------------
# The kit's Liberty sets slew and capacitance limits but no fanout limit, so
# one is set here for the flow to repair to and for the fanout count to judge.
# It is 16, the fanout that the stock tree builder gives the clock tree's
# root, whose slew and load stay within the kit's limits.
set_max_fanout 16 [current_design]
