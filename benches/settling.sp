hohen-steer full-scale step settling
* ------------------------------------------------------------------------------
* settling.sp : full-scale steps with held final levels
* ------------------------------------------------------------------------------

.include dut.spice

.param psel=0

* ------------------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------------------

* Code 255 is latched at the falling edge at 60 ns and code 0 at 1080 ns. The
* clock stops for 1 us after each step, so the level at the end of each hold is
* the static level of its code, bias recovery included.
Vclk clk_src 0 PWL(0 0 10n 0 10.1n {dvdd} 20n {dvdd} 20.1n 0 30n 0 30.1n {dvdd} 40n {dvdd} 40.1n 0
+ 50n 0 50.1n {dvdd} 60n {dvdd} 60.1n 0 1070n 0 1070.1n {dvdd} 1080n {dvdd} 1080.1n 0)
Vrst rst_src 0 PWL(0 0 15n 0 15.1n {dvdd})
Vd0 d0_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd1 d1_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd2 d2_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd3 d3_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd4 d4_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd5 d5_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd6 d6_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)
Vd7 d7_src 0 PWL(0 0 40n 0 40.1n {dvdd} 1060n {dvdd} 1060.1n 0)

* ------------------------------------------------------------------------------
* Run, edges and held levels
* ------------------------------------------------------------------------------

* The step is left to the truncation-error control, at most 1 ns in the holds.
.save outp outn clk
.tran 0.1n 2080n 0 1n

.meas tran edge_up   when v(clk)={dvdd/2} fall=3
.meas tran edge_down when v(clk)={dvdd/2} fall=4
.meas tran held_255_p avg v(outp) from=1000n to=1050n
.meas tran held_255_n avg v(outn) from=1000n to=1050n
.meas tran held_0_p   avg v(outp) from=2020n to=2070n
.meas tran held_0_n   avg v(outn) from=2020n to=2070n
.meas tran held_255   param='held_255_p-held_255_n'
.meas tran held_0     param='held_0_p-held_0_n'

.control
set wr_singlescale
set wr_vecnames
run
wrdata settling.txt v(outp) v(outn)

* batch mode would run the analysis again after this block
quit
.endc

.end
