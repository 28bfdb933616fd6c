hohen-steer supply power under pseudo-random codes
* ------------------------------------------------------------------------------
* power.sp : supply power at 50 MS/s, random codes
* ------------------------------------------------------------------------------

.include dut.spice
.include supply_stated.spice

.param psel=0

* ------------------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------------------

Vclk clk_src dvss PULSE(0 {dvdd} 10n 0.1n 0.1n 9.9n 20n)
Vrst rst_src dvss PWL(0 0 15n 0 15.1n {dvdd})

* 8 codes of an 8-bit LFSR (taps 8 6 5 4, seed 0xA5), one a cycle from 20 ns:
* 165 74 149 42 84 169 83 167
Vd0 d0_src dvss PWL(0 0 20n {0*dvdd} 20.1n {1*dvdd} 40n {1*dvdd} 40.1n {0*dvdd} 60n {0*dvdd} 60.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd})
Vd1 d1_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 60n {1*dvdd} 60.1n {0*dvdd} 80n {0*dvdd} 80.1n {1*dvdd} 100n {1*dvdd} 100.1n {0*dvdd} 140n {0*dvdd} 140.1n {1*dvdd})
Vd2 d2_src dvss PWL(0 0 20n {0*dvdd} 20.1n {1*dvdd} 40n {1*dvdd} 40.1n {0*dvdd} 60n {0*dvdd} 60.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 100n {0*dvdd} 100.1n {1*dvdd} 120n {1*dvdd} 120.1n {0*dvdd} 160n {0*dvdd} 160.1n {1*dvdd})
Vd3 d3_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 60n {1*dvdd} 60.1n {0*dvdd} 80n {0*dvdd} 80.1n {1*dvdd} 100n {1*dvdd} 100.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd})
Vd4 d4_src dvss PWL(0 0 60n {0*dvdd} 60.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 100n {0*dvdd} 100.1n {1*dvdd} 120n {1*dvdd} 120.1n {0*dvdd} 140n {0*dvdd} 140.1n {1*dvdd} 160n {1*dvdd} 160.1n {0*dvdd})
Vd5 d5_src dvss PWL(0 0 20n {0*dvdd} 20.1n {1*dvdd} 40n {1*dvdd} 40.1n {0*dvdd} 80n {0*dvdd} 80.1n {1*dvdd} 100n {1*dvdd} 100.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 160n {0*dvdd} 160.1n {1*dvdd})
Vd6 d6_src dvss PWL(0 0 40n {0*dvdd} 40.1n {1*dvdd} 60n {1*dvdd} 60.1n {0*dvdd} 100n {0*dvdd} 100.1n {1*dvdd} 120n {1*dvdd} 120.1n {0*dvdd} 140n {0*dvdd} 140.1n {1*dvdd} 160n {1*dvdd} 160.1n {0*dvdd})
Vd7 d7_src dvss PWL(0 0 20n {0*dvdd} 20.1n {1*dvdd} 40n {1*dvdd} 40.1n {0*dvdd} 60n {0*dvdd} 60.1n {1*dvdd} 80n {1*dvdd} 80.1n {0*dvdd} 120n {0*dvdd} 120.1n {1*dvdd} 140n {1*dvdd} 140.1n {0*dvdd} 160n {0*dvdd} 160.1n {1*dvdd})

* ------------------------------------------------------------------------------
* Run and power over 8 whole cycles
* ------------------------------------------------------------------------------

.save i(vavdd) i(vdvdd) i(vdcells) i(v.xdecoder.vsupply) v(clk) v(avss) v(dvss)
.tran 0.5n 200n

* The supply sources are ideal, so each power is its voltage times the mean
* current. VDDD also carries the decoder's supply load, which is read on its own
* and taken out of the IP's DVDD figure.
.meas tran avdd_i    avg i(vavdd)               from=40n to=200n
.meas tran dvdd_i    avg i(vdvdd)               from=40n to=200n
.meas tran dcells_i  avg i(vdcells)             from=40n to=200n
.meas tran load_i    avg i(v.xdecoder.vsupply)  from=40n to=200n
.meas tran avdd_mw         param='-vdd*avdd_i*1e3'
.meas tran dvdd_mw         param='-dvdd*(dvdd_i+load_i)*1e3'
.meas tran dcells_mw       param='-dvdd*dcells_i*1e3'
.meas tran decoder_load_mw param='dvdd*load_i*1e3'

* The post script adds the decoder's power from OpenSTA, which counts its
* output cells with the wire and latch loads that they drive. dcells_mw is the
* same charge drawn by the stand-in cells, so the total leaves it out.
.meas tran clock_period    trig v(clk) val={dvdd/2} rise=2 targ v(clk) val={dvdd/2} rise=3
.meas tran clock_period_ns param='clock_period*1e9'
.meas tran bench_dvdd      param='dvdd'

* ground bounce over the same cycles
.meas tran avss_max  max v(avss) from=40n to=200n
.meas tran avss_min  min v(avss) from=40n to=200n
.meas tran dvss_max  max v(dvss) from=40n to=200n
.meas tran dvss_min  min v(dvss) from=40n to=200n
.meas tran avss_bounce_mv param='max(avss_max,-avss_min)*1e3'
.meas tran dvss_bounce_mv param='max(dvss_max,-dvss_min)*1e3'

.end
