# ------------------------------------------------------------------------------
# hohen_steer_decoder.sdc : decoder timing against the latch row
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# Bench clock at 50 MS/s, rising at 10 ns and falling at 20 ns of each cycle
create_clock -name clk -period 20.0 -waveform {10.0 20.0} [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_drive 0.05 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Latch row figures
# ------------------------------------------------------------------------------

# From the bench latch_timing at ss, rounded up: setup_ns 0.478, hold_ns
# -0.241, clock_buffer_ns 0.219 and d_cap_ff 3.38. The project rows
# latch_setup, latch_hold, row_clock_buffer and latch_load hold the bench to
# these values.
set latch_setup_ns      0.50
set latch_hold_ns      -0.20
set row_clock_skew_ns   0.25
set latch_pin_pf        0.0035

# Longest decoder-to-latch route of the floorplan, from flow/output_wire.py
set route_pf            0.0486

set margin_ns           5.0

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Codes, pattern and reset move at the falling edge, through 50 Ohm into about
# 5 fF of pin, so they are timed from the falling edge to the next rising one.
set inputs [get_ports {code[*] psel[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 0.1 $inputs
set_input_delay -clock clk -clock_fall -min 0.0 $inputs
set_input_transition 0.1 $inputs
set_drive 0.05 $inputs
set_load 0.005 [concat $inputs [get_ports clk]]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The latches capture on the falling edge, half a cycle after the decoder's
# launch. The skew between the decoder and the row's clock buffer is counted
# against both setup and hold, and the setup budget keeps 5 ns of margin.
set outputs [get_ports {unit_on[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$latch_setup_ns + $row_clock_skew_ns + $margin_ns}] $outputs
set_output_delay -clock clk -clock_fall -min [expr {-($latch_hold_ns + $row_clock_skew_ns)}] $outputs
set_load -pin_load $latch_pin_pf $outputs
set_load -wire_load $route_pf $outputs

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
