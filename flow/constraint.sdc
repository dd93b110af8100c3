# ==================================================================================================
# flow/constraint.sdc
# Timing constraints of the controller
# ==================================================================================================
# ns and pF, the Liberty's units
current_design pavsc_ctrl

# ---- Clock ---------------------------------------------------------------------------------------
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# ---- On-chip variation ---------------------------------------------------------------------------
# 5% on every cell and wire delay, late and early, clock and data alike
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# ---- Asynchronous inputs -------------------------------------------------------------------------
# Time no path from rst_n, en, code or cmp, because each enters a two-flop stage or sets the flops
# directly and has no timing relation to clk. A buffer drives each port so that the flow still
# sizes its net for transition and fanout.
set async_inputs [get_ports {rst_n en code[*] cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from $async_inputs

# ---- Outputs -------------------------------------------------------------------------------------
# Fit clock to pin in half the period, because the level shifter and the switch behind each
# output act in the same clock. The shifters are not clocked, so no hold applies beyond the edge.

# one level shifter's input (pavsc_lvlup) a pin
set_load 0.010 [all_outputs]
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
