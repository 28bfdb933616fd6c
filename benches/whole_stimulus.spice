* ------------------------------------------------------------------------------
* whole_stimulus.spice : codes, ruler and measurements of the whole bench
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------------------

Vclk clk_src dvss PULSE(0 {dvdd} 10n 0.1n 0.1n 9.9n 20n)
Vrst rst_src dvss PWL(0 0 15n 0 15.1n {dvdd})

* Codes 0 0 255 63 64 65 127 128 129 191 192 193 255 255, each moved at a falling
* edge so that it is steady at the next rising edge. The full-scale step is
* followed by code 63 at once, as in a running code stream, so the decoder outputs
* and the latch masters switch 10 ns into its settling window. Codes 0 and 255 are
* held two cycles elsewhere, where their levels are read with no code change near
* and their second capture edge latches an unchanged code.
Vd0 d0_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 100n {0*dvdd} 100.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 160n {0*dvdd} 160.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd})
Vd1 d1_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 240n {0*dvdd} 240.1n {1*dvdd})
Vd2 d2_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 240n {0*dvdd} 240.1n {1*dvdd})
Vd3 d3_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 240n {0*dvdd} 240.1n {1*dvdd})
Vd4 d4_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 240n {0*dvdd} 240.1n {1*dvdd})
Vd5 d5_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 200n {1*dvdd} 200.1n {0*dvdd} 240n {0*dvdd} 240.1n {1*dvdd})
Vd6 d6_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 60n {1*dvdd} 60.1n {0*dvdd} 80n {0*dvdd} 80.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 200n {0*dvdd} 200.1n {1*dvdd})
Vd7 d7_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 60n {1*dvdd} 60.1n {0*dvdd} 140n {0*dvdd} 140.1n {1*dvdd})

* ------------------------------------------------------------------------------
* Full-scale ruler: a second load carrying a known 510 uA
* ------------------------------------------------------------------------------

Iruler 0 ruler_p 510u
Rruler ruler_p 0 1g
Xruler ruler_p ruler_n 0 out_load

* ------------------------------------------------------------------------------
* Run, levels and edges
* ------------------------------------------------------------------------------

.tran 0.5n 290n

* each level 18 ns after the edge that latches its code
.meas tran outp_c0   avg v(outp) from=38n  to=39.8n
.meas tran outn_c0   avg v(outn) from=38n  to=39.8n
.meas tran outp_c63  avg v(outp) from=98n  to=99.8n
.meas tran outn_c63  avg v(outn) from=98n  to=99.8n
.meas tran outp_c64  avg v(outp) from=118n to=119.8n
.meas tran outn_c64  avg v(outn) from=118n to=119.8n
.meas tran outp_c65  avg v(outp) from=138n to=139.8n
.meas tran outn_c65  avg v(outn) from=138n to=139.8n
.meas tran outp_c127 avg v(outp) from=158n to=159.8n
.meas tran outn_c127 avg v(outn) from=158n to=159.8n
.meas tran outp_c128 avg v(outp) from=178n to=179.8n
.meas tran outn_c128 avg v(outn) from=178n to=179.8n
.meas tran outp_c129 avg v(outp) from=198n to=199.8n
.meas tran outn_c129 avg v(outn) from=198n to=199.8n
.meas tran outp_c191 avg v(outp) from=218n to=219.8n
.meas tran outn_c191 avg v(outn) from=218n to=219.8n
.meas tran outp_c192 avg v(outp) from=238n to=239.8n
.meas tran outn_c192 avg v(outn) from=238n to=239.8n
.meas tran outp_c193 avg v(outp) from=258n to=259.8n
.meas tran outn_c193 avg v(outn) from=258n to=259.8n
.meas tran outp_c255 avg v(outp) from=278n to=279.8n
.meas tran outn_c255 avg v(outn) from=278n to=279.8n

.meas tran ruler_v avg v(ruler_p) from=270n to=279.8n

.meas tran pattern param='psel'

* edges that latch each code, and the second edges of codes 0 and 255
.meas tran latch_c0    when v(clk)={dvdd/2} fall=1
.meas tran repeat_c0   when v(clk)={dvdd/2} fall=2
.meas tran latch_c255  when v(clk)={dvdd/2} fall=3
.meas tran latch_c63   when v(clk)={dvdd/2} fall=4
.meas tran latch_c64   when v(clk)={dvdd/2} fall=5
.meas tran latch_c65   when v(clk)={dvdd/2} fall=6
.meas tran latch_c127  when v(clk)={dvdd/2} fall=7
.meas tran latch_c128  when v(clk)={dvdd/2} fall=8
.meas tran latch_c129  when v(clk)={dvdd/2} fall=9
.meas tran latch_c191  when v(clk)={dvdd/2} fall=10
.meas tran latch_c192  when v(clk)={dvdd/2} fall=11
.meas tran latch_c193  when v(clk)={dvdd/2} fall=12
.meas tran hold_c255   when v(clk)={dvdd/2} fall=13
.meas tran repeat_c255 when v(clk)={dvdd/2} fall=14
