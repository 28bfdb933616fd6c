hohen-steer full-scale step settling
* ------------------------------------------------------------------------------
* settling.sp : full-scale steps against static levels
* ------------------------------------------------------------------------------

.include dut.spice
.include supply_stated.spice

.param psel=0
.param probe_step=5m

* ------------------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------------------

* Code 0 is latched at 20 ns and 40 ns, code 255 at 100.01 us and code 0 again
* at 200.01 us. Each step is followed 10 ns later by a rising edge that loads the
* other code into the decoder and the latch masters, as the next sample of a
* running stream would. The clock then stops high for about 100 us, over six VBP
* time constants, so the step's code stays latched and the level at the end of
* each hold is the static level of its code.
Vclk clk_src dvss PWL(0 0 10n 0 10.1n {dvdd} 20n {dvdd} 20.1n 0 30n 0 30.1n {dvdd} 40n {dvdd} 40.1n 0
+ 100u 0 100.0001u {dvdd} 100.01u {dvdd} 100.0101u 0 100.02u 0 100.0201u {dvdd}
+ 200.01u {dvdd} 200.0101u 0 200.02u 0 200.0201u {dvdd})
Vrst rst_src dvss PWL(0 0 15n 0 15.1n {dvdd})
Vd0 d0_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd1 d1_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd2 d2_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd3 d3_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd4 d4_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd5 d5_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd6 d6_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})
Vd7 d7_src dvss PWL(0 0 99.99u 0 99.9901u {dvdd} 100.01u {dvdd} 100.0101u 0 200.01u 0 200.0101u {dvdd})

* ------------------------------------------------------------------------------
* Bias sensitivity probes
* ------------------------------------------------------------------------------

* Four copies of one unit and its on switch hang on the core's VBP and VBC, each
* with one gate moved by probe_step, so that the relative change of a unit
* current per volt on each line is read from the circuit at its static level.
.subckt bias_probe AVDD VBP VBC VDDD OUT
Xsource AVDD VBP VBC u unit_source
Xswitch u 0 VDDD OUT off AVDD switch_pair
Roff off 0 1k
.ends bias_probe

Vshift_vbp_up   probe_vbp_up   xdut.vbp {probe_step}
Vshift_vbp_down probe_vbp_down xdut.vbp {-probe_step}
Vshift_vbc_up   probe_vbc_up   xdut.vbc {probe_step}
Vshift_vbc_down probe_vbc_down xdut.vbc {-probe_step}
Xprobe_vbp_up   avdd probe_vbp_up   xdut.vbc       vddd sense_vbp_up   bias_probe
Xprobe_vbp_down avdd probe_vbp_down xdut.vbc       vddd sense_vbp_down bias_probe
Xprobe_vbc_up   avdd xdut.vbp       probe_vbc_up   vddd sense_vbc_up   bias_probe
Xprobe_vbc_down avdd xdut.vbp       probe_vbc_down vddd sense_vbc_down bias_probe
Vsense_vbp_up   sense_vbp_up   0 0
Vsense_vbp_down sense_vbp_down 0 0
Vsense_vbc_up   sense_vbc_up   0 0
Vsense_vbc_down sense_vbc_down 0 0

* ------------------------------------------------------------------------------
* Run and edges
* ------------------------------------------------------------------------------

* Breakpoints every 1 ns for 40 ns after each step keep the tails resolved, while
* the step grows to 0.5 us in the holds.
Vgrid grid 0 PWL(0 0
+ 100.011u 0 100.012u 0 100.013u 0 100.014u 0 100.015u 0 100.016u 0 100.017u 0 100.018u 0
+ 100.019u 0 100.020u 0 100.021u 0 100.022u 0 100.023u 0 100.024u 0 100.025u 0 100.026u 0
+ 100.027u 0 100.028u 0 100.029u 0 100.030u 0 100.031u 0 100.032u 0 100.033u 0 100.034u 0
+ 100.035u 0 100.036u 0 100.037u 0 100.038u 0 100.039u 0 100.040u 0 100.041u 0 100.042u 0
+ 100.043u 0 100.044u 0 100.045u 0 100.046u 0 100.047u 0 100.048u 0 100.049u 0 100.050u 0
+ 200.011u 0 200.012u 0 200.013u 0 200.014u 0 200.015u 0 200.016u 0 200.017u 0 200.018u 0
+ 200.019u 0 200.020u 0 200.021u 0 200.022u 0 200.023u 0 200.024u 0 200.025u 0 200.026u 0
+ 200.027u 0 200.028u 0 200.029u 0 200.030u 0 200.031u 0 200.032u 0 200.033u 0 200.034u 0
+ 200.035u 0 200.036u 0 200.037u 0 200.038u 0 200.039u 0 200.040u 0 200.041u 0 200.042u 0
+ 200.043u 0 200.044u 0 200.045u 0 200.046u 0 200.047u 0 200.048u 0 200.049u 0 200.050u 0)
Rgrid grid 0 1k

.tran 0.1n 300.02u 0 0.5u

.meas tran probe_step param='probe_step'
.meas tran edge_up   when v(clk)={dvdd/2} fall=3
.meas tran load_up   when v(clk)={dvdd/2} rise=4
.meas tran edge_down when v(clk)={dvdd/2} fall=4
.meas tran load_down when v(clk)={dvdd/2} rise=5

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save outp outn clk avss dvss avdd xdut.vbp xdut.vbc
save vsense_vbp_up#branch vsense_vbp_down#branch vsense_vbc_up#branch vsense_vbc_down#branch
run
wrdata settling.txt v(outp) v(outn) v(clk) v(avss) v(dvss) v(avdd) v(xdut.vbp) v(xdut.vbc)
+ i(vsense_vbp_up) i(vsense_vbp_down) i(vsense_vbc_up) i(vsense_vbc_down)

* batch mode would run the analysis again after this block
quit
.endc

.end
