# OpenSTA: timing of a routed block at one corner.
# env: BS_LIBS (Liberty files), BS_VERILOG, BS_TOP, BS_SDC, BS_SPEF.
# Prints BS_PERIOD, BS_SETUP <worst slack>, BS_HOLD <worst slack> (ns), then the worst paths.
foreach lib $::env(BS_LIBS) { read_liberty $lib }
read_verilog $::env(BS_VERILOG)
link_design $::env(BS_TOP)
read_sdc $::env(BS_SDC)
read_spef $::env(BS_SPEF)
set_propagated_clock [all_clocks]
set clocks [all_clocks]
if { [llength $clocks] != 1 } {
  puts "BS_ERROR expected one clock, found [llength $clocks]"
  exit 1
}
puts "BS_PERIOD [get_property [lindex $clocks 0] period]"
puts "BS_SETUP [worst_slack -max]"
puts "BS_HOLD [worst_slack -min]"
puts "BS_UNCONSTRAINED [llength [check_setup -unconstrained_endpoints]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
