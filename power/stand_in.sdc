# ------------------------------------------------------------------------------
# stand_in.sdc : constraints of the synthesized stand-in decoder
# ------------------------------------------------------------------------------

create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.1 [all_inputs]

# 100 um of met1 to the latch (15 fF) and the latch's D pin
set_load 0.017 [all_outputs]
