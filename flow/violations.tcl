# ------------------------------------------------------------------------------
# violations.tcl : routing, antenna and open-net counts of the routed decoder
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "violations.tcl: $message"
    exit 1
}

if {![info exists ::env(FLOW_ODB)] || ![file readable $::env(FLOW_ODB)]} {
    fail "cannot read the routed database named in FLOW_ODB"
}
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# ------------------------------------------------------------------------------
# Detailed-route DRC markers
# ------------------------------------------------------------------------------

# The router stores its last DRC result as the marker category DRC. A database
# without it was not detail-routed, which must not read as zero.
set drc -1
foreach category [$block getMarkerCategories] {
    if {[$category getName] eq "DRC"} { set drc [$category getMarkerCount] }
}
if {$drc < 0} { fail "no DRC marker category in $::env(FLOW_ODB)" }

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

set antenna [check_antennas]

# ------------------------------------------------------------------------------
# Signal nets with pins but no routed wire
# ------------------------------------------------------------------------------

set unrouted 0
set routed 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted } else { incr routed }
}

# ------------------------------------------------------------------------------
# Cells, fill and well taps left out
# ------------------------------------------------------------------------------

set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    incr cells
}

puts "cells = $cells"
puts "routed_nets = $routed"
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
