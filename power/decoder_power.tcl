# ------------------------------------------------------------------------------
# decoder_power.tcl : decoder power in OpenSTA from simulated activity
# ------------------------------------------------------------------------------

foreach name {POWER_LIBERTY POWER_NETLIST POWER_SDC POWER_SPEF POWER_VCD POWER_SCOPE POWER_SOURCE POWER_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "error: $name is not set"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design hohen_steer_decoder
read_sdc $::env(POWER_SDC)

# The synthesized stand-in has no wires, so only the routed netlist takes a SPEF.
if {$::env(POWER_SPEF) ne "none"} {
  read_spef $::env(POWER_SPEF)
}

# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

file mkdir $::env(POWER_OUT)
report_activity_annotation > $::env(POWER_OUT)/annotation.txt
report_power -digits 6 -format json > $::env(POWER_OUT)/design.json

# Cells that drive an output port stand in the benches as decoder_outputs.spice.
set drivers {}
foreach port [get_ports -filter "direction == output" *] {
  foreach pin [get_pins -quiet -of_objects [get_nets [get_full_name $port]] -filter "direction == output"] {
    lappend drivers $pin
  }
}
report_power -instances [get_cells -of_objects $drivers] -digits 6 -format json > $::env(POWER_OUT)/outputs.json

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set ports [get_ports -filter "direction == output" *]
set slews {}
foreach port $ports {
  set rise [get_property $port slew_max_rise]
  set fall [get_property $port slew_max_fall]
  lappend slews [expr {max($rise, $fall)}]
}
set total 0.0
foreach slew $slews {
  set total [expr {$total + $slew}]
}

set summary [open $::env(POWER_OUT)/summary.txt w]
puts $summary "# $::env(POWER_SOURCE) netlist $::env(POWER_NETLIST)"
puts $summary "# liberty $::env(POWER_LIBERTY)"
puts $summary "clock_period_ns = [get_property [get_clocks *] period]"
puts $summary "outputs = [llength $ports]"
puts $summary "output_drivers = [llength $drivers]"
puts $summary "output_slew_mean_ns = [expr {$total / [llength $slews]}]"
puts $summary "output_slew_max_ns = [tcl::mathfunc::max {*}$slews]"
close $summary
