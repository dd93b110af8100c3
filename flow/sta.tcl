# ==================================================================================================
# flow/sta.tcl
# Slack of the routed controller at one corner
# ==================================================================================================
proc fail { msg } {
  puts stderr "sta.tcl: $msg"
  exit 1
}

# ---- Inputs --------------------------------------------------------------------------------------
if { ![info exists ::env(STA_CORNER)] || $::env(STA_CORNER) eq "" } {
  fail "STA_CORNER is not set"
}
foreach name {STA_LIB STA_NETLIST STA_SPEF STA_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    fail "$name is not set or names no readable file"
  }
}

# ---- Design, constraints and parasitics ----------------------------------------------------------
if { [catch {
  read_liberty $::env(STA_LIB)
  read_verilog $::env(STA_NETLIST)
  link_design pavsc_ctrl
  read_sdc -echo $::env(STA_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(STA_SPEF)
} err] } {
  fail $err
}

# ---- Reports -------------------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated

# List the outputs that drive no net (the clock tree's dummy loads, clkload*), because the
# annotation report lists them too and only these may stay unannotated.
set open_outputs 0
foreach pin [get_pins */*] {
  if { [get_property $pin direction] ne "output" } { continue }
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    puts "open output [get_full_name $pin]"
    incr open_outputs
  }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

check_setup -verbose

# ---- Closing block for pavsc/flowreport.py -------------------------------------------------------
if { [catch {
  set setup [sta::worst_slack -max]
  set hold [sta::worst_slack -min]
  set endpoints [sta::endpoint_count]
} err] } {
  fail $err
}

puts "pavsc_sta begin $::env(STA_CORNER)"
puts [format "setup_slack_ns %.4f" $setup]
puts [format "hold_slack_ns %.4f" $hold]
puts "timed_endpoints $endpoints"
puts "open_outputs $open_outputs"
puts "pavsc_sta end"
