# ------------------------------------------------------------------------------
# io_pins.tcl : decoder pins facing the latch rows
# ------------------------------------------------------------------------------

# Quadrants 0 and 1 have their slices above the array and quadrants 2 and 3
# below it, so their controls leave from the top and bottom edges.
set top_pins {}
set bottom_pins {}
for {set bit 0} {$bit < 256} {incr bit} {
    if {$bit < 128} {
        lappend top_pins "unit_on\[$bit\]"
    } else {
        lappend bottom_pins "unit_on\[$bit\]"
    }
}
set_io_pin_constraint -region top:* -pin_names $top_pins
set_io_pin_constraint -region bottom:* -pin_names $bottom_pins
set input_pins {clk rst_n psel[0] psel[1]}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend input_pins "code\[$bit\]"
}
set_io_pin_constraint -region right:* -pin_names $input_pins
