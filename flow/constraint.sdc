# ============================================================================
# constraint.sdc    Timing constraints of the tramp19 control logic
# ============================================================================
current_design tramp19_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 13.824 MHz from the radio
set period 72.3
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The radio launches tx_en, level and ramp on the rising edge of clk and is
# given 30 % of the period for it. The level shifters behind seg, tripped
# and busy are given 30 % of the period for their setup. Both minimums are
# zero, so the hold checks take a change right at the edge.
set budget [expr {0.3 * $period}]

set synchronous_inputs  [get_ports {tx_en level[*] ramp[*]}]
set asynchronous_inputs [get_ports {rst_n ovp}]
set outputs             [all_outputs]

set_input_delay  -clock clk -max $budget $synchronous_inputs
set_input_delay  -clock clk -min 0       $synchronous_inputs
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0       $outputs

# Radio's driver and the level shifters' input with its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n clears the reset synchroniser, and ovp feeds the first flop of its
# own synchroniser. Neither has a phase to clk, so each is given a zero
# input delay and a 5 ns bound to its first flops with clock latency left
# out. Their hold and removal checks are cut, because a change that misses
# one edge is taken at the next.
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
