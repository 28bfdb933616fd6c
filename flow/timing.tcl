# ------------------------------------------------------------------------------
# timing.tcl : routed decoder slack at one Liberty corner
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "timing.tcl: $message"
    exit 1
}

foreach name {FLOW_ODB FLOW_LIBERTY FLOW_RC_RULES FLOW_SPEF DECODER_SDC} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_RC_RULES DECODER_SDC} {
    if {![file readable $::env($name)]} { fail "cannot read $::env($name)" }
}

# ------------------------------------------------------------------------------
# Layout, library and parasitics
# ------------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)

# ------------------------------------------------------------------------------
# Checks on what is timed
# ------------------------------------------------------------------------------

# A driver whose net has loads and no parasitics would be timed as a bare pin.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    set pin_name [string trim $line]
    if {$pin_name eq "" || [string match "Found *" $pin_name]} continue
    set pin [get_pins -quiet $pin_name]
    if {$pin eq ""} { set pin [get_ports -quiet $pin_name] }
    if {$pin eq ""} { fail "unparsed annotation line: $line" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        incr unannotated
    }
}
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    fail "no partial annotation count in: $annotation"
}

with_output_to_variable unconstrained { check_setup -unconstrained_endpoints }
set unconstrained [llength [regexp -all -inline -line {^\s*\S+.*$} $unconstrained]]

set outputs [llength [get_ports -quiet {unit_on[*]}]]
set clocks [llength [all_clocks]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "outputs = $outputs"
puts "clocks = $clocks"
puts "unannotated_nets = [expr {$unannotated + $partial}]"
puts "unconstrained_lines = $unconstrained"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
