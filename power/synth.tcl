# ------------------------------------------------------------------------------
# synth.tcl : stand-in synthesis of the decoder for sky130hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(POWER_LIBERTY)

# cells that the stock flow's platform does not use
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *_0}

read_slang $::env(DECODER_RTL)
synth -top hohen_steer_decoder -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean
tee -o $::env(POWER_OUT)/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $::env(POWER_OUT)/hohen_steer_decoder.v
