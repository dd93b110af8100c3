# pavsc_ctrl: timing constraints, read by the stock flow and by the slack check (flow/sta.tcl).
# Times in ns, loads in pF (the stock cells' Liberty units).
current_design pavsc_ctrl

# The 1 MHz bench clock.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# On-chip variation: every cell and wire delay 5% longer on late paths and 5% shorter on early
# ones, clock and data alike, so the margin counts in setup and in hold at each corner.
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# Asynchronous inputs. en and cmp enter two-flop synchronisers (en_sync, cmp_sync). code enters a
# two-flop stage (code_m, code_s) and is taken only in sleep, once it has settled: a code caught
# mid-change is replaced at the next sleep clock by the settled one. rst_n sets and clears the
# flops directly; its release may fall anywhere in the period, since at the first edge after it
# every flop loads its reset value again, except the synchronisers' first stages, which may go
# metastable by design. None has a timing relation to clk, so no path from them is timed
# (setup, hold, recovery, removal); each port is driven by a small buffer, so that the flow
# still sizes and buffers its net for transition and fanout.
set async_inputs [get_ports {rst_n en code[*] cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from $async_inputs

# Outputs. Each is a flop whose Q drives one level shifter (pavsc_lvlup, 1.2 V to VDD: the gate
# of a 3 x 0.45 um thick-oxide NMOS and the source of another), ready drives the macro's pin.
# The shifter and the switch behind it act in the same clock as the edge that set them: half
# the period is theirs, so clock to pin must fit in the other half. The shifters are not
# clocked, so there is no hold requirement beyond the edge itself.
set_load 0.010 [all_outputs]
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
