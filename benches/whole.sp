hohen-steer whole circuit at one pattern
* ------------------------------------------------------------------------------
* whole.sp : whole DAC with the decoder in d_cosim
* ------------------------------------------------------------------------------

.include dut.spice

.param psel=0

* ------------------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------------------

Vclk clk_src 0 PULSE(0 {dvdd} 10n 0.1n 0.1n 9.9n 20n)
Vrst rst_src 0 PWL(0 0 15n 0 15.1n {dvdd})

* codes 0 255 63 64 65 127 128 129 191 192 193, two cycles each from 20 ns,
* each moved at a falling edge so that it is steady at the next rising edge
Vd0 d0_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 180n {0*dvdd} 180.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 300n {0*dvdd} 300.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd} 420n {0*dvdd} 420.1n {1*dvdd})
Vd1 d1_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 340n {0*dvdd} 340.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd})
Vd2 d2_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 340n {0*dvdd} 340.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd})
Vd3 d3_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 340n {0*dvdd} 340.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd})
Vd4 d4_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 340n {0*dvdd} 340.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd})
Vd5 d5_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 220n {0*dvdd} 220.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 340n {0*dvdd} 340.1n {1*dvdd} 380n {1*dvdd} 380.1n {0*dvdd})
Vd6 d6_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 100n {1*dvdd} 100.1n {0*dvdd} 140n {0*dvdd} 140.1n {1*dvdd} 260n {1*dvdd} 260.1n {0*dvdd} 380n {0*dvdd} 380.1n {1*dvdd})
Vd7 d7_src 0 PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 100n {1*dvdd} 100.1n {0*dvdd} 260n {0*dvdd} 260.1n {1*dvdd})

* ------------------------------------------------------------------------------
* Full-scale ruler: a second load carrying a known 510 uA
* ------------------------------------------------------------------------------

Iruler 0 ruler_p 510u
Rruler ruler_p 0 1g
Xruler ruler_p ruler_n 0 out_load

* ------------------------------------------------------------------------------
* Run, levels and edges
* ------------------------------------------------------------------------------

.tran 0.5n 480n

.meas tran outp_c0   avg v(outp) from=78n to=79.8n
.meas tran outn_c0   avg v(outn) from=78n to=79.8n
.meas tran outp_c255 avg v(outp) from=118n to=119.8n
.meas tran outn_c255 avg v(outn) from=118n to=119.8n
.meas tran outp_c63  avg v(outp) from=158n to=159.8n
.meas tran outn_c63  avg v(outn) from=158n to=159.8n
.meas tran outp_c64  avg v(outp) from=198n to=199.8n
.meas tran outn_c64  avg v(outn) from=198n to=199.8n
.meas tran outp_c65  avg v(outp) from=238n to=239.8n
.meas tran outn_c65  avg v(outn) from=238n to=239.8n
.meas tran outp_c127 avg v(outp) from=278n to=279.8n
.meas tran outn_c127 avg v(outn) from=278n to=279.8n
.meas tran outp_c128 avg v(outp) from=318n to=319.8n
.meas tran outn_c128 avg v(outn) from=318n to=319.8n
.meas tran outp_c129 avg v(outp) from=358n to=359.8n
.meas tran outn_c129 avg v(outn) from=358n to=359.8n
.meas tran outp_c191 avg v(outp) from=398n to=399.8n
.meas tran outn_c191 avg v(outn) from=398n to=399.8n
.meas tran outp_c192 avg v(outp) from=438n to=439.8n
.meas tran outn_c192 avg v(outn) from=438n to=439.8n
.meas tran outp_c193 avg v(outp) from=478n to=479.8n
.meas tran outn_c193 avg v(outn) from=478n to=479.8n

.meas tran ruler_v avg v(ruler_p) from=470n to=479.8n

.meas tran pattern param='psel'

* edge that latches code 255, and those that latch each code a second time
.meas tran edge_fs     when v(clk)={dvdd/2} fall=4
.meas tran repeat_c0   when v(clk)={dvdd/2} fall=3
.meas tran repeat_c255 when v(clk)={dvdd/2} fall=5
.meas tran repeat_c63  when v(clk)={dvdd/2} fall=7
.meas tran repeat_c64  when v(clk)={dvdd/2} fall=9
.meas tran repeat_c65  when v(clk)={dvdd/2} fall=11
.meas tran repeat_c127 when v(clk)={dvdd/2} fall=13
.meas tran repeat_c128 when v(clk)={dvdd/2} fall=15
.meas tran repeat_c129 when v(clk)={dvdd/2} fall=17
.meas tran repeat_c191 when v(clk)={dvdd/2} fall=19
.meas tran repeat_c192 when v(clk)={dvdd/2} fall=21
.meas tran repeat_c193 when v(clk)={dvdd/2} fall=23

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Switch gates of every slice, for the position check
foreach q 0 1 2 3
  foreach r 0 1 2 3 4 5 6 7
    foreach c 0 1 2 3 4 5 6 7
      save xdut.xsteer{$q}.xr{$r}.gp{$c} xdut.xsteer{$q}.xr{$r}.gn{$c}
    end
  end
end
save outp outn ruler_p clk avss dvss

run
wrdata whole.txt v(outp) v(outn) v(clk) v(avss) v(dvss)
wrdata gates.txt all

* batch mode would run the analysis again after this block
quit
.endc

.end
