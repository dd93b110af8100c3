# Slack of the routed controller at one corner, in OpenSTA (sta -no_init -exit flow/sta.tcl).
# One corner's Liberty is loaded, the final netlist linked, the flow's SDC read (its 5% derate
# included), the clock propagated through the built tree, and the wires' extracted SPEF read.
# The environment names the files:
#   STA_CORNER   a name for the report (slow, fast)
#   STA_LIB      the stock cells' Liberty at that corner
#   STA_NETLIST  the routed netlist (6_final.v)
#   STA_SPEF     its extracted parasitics (6_final.spef)
#   STA_SDC      flow/constraint.sdc
# The report ends with lines that pavsc/flowreport.py reads, between 'pavsc_sta begin CORNER' and
# 'pavsc_sta end': the worst setup and hold slack (ns), the count of timed endpoints and of
# outputs that drive no net; above them, report_parasitic_annotation lists the drivers that the
# SPEF left without parasitics, and each open output is listed by name.
# Any error ends the run with a non-zero status before those lines.
proc fail { msg } {
  puts stderr "sta.tcl: $msg"
  exit 1
}

if { ![info exists ::env(STA_CORNER)] || $::env(STA_CORNER) eq "" } {
  fail "STA_CORNER is not set"
}
foreach name {STA_LIB STA_NETLIST STA_SPEF STA_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    fail "$name is not set or names no readable file"
  }
}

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

report_parasitic_annotation -report_unannotated
# Outputs that drive no net at all (the clock tree's dummy loads, clkload*, are left open) have no
# wire for the SPEF to give, so the annotation report lists them; they are listed here too, and
# the report's reader accepts an unannotated driver only if it is one of these.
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
