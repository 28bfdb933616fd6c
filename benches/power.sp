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

.save i(vavdd) i(vdvdd) i(vdcells)
.tran 0.5n 200n

* The supply sources are ideal, so each power is its voltage times the mean current.
.meas tran avdd_i    avg i(vavdd)   from=40n to=200n
.meas tran dvdd_i    avg i(vdvdd)   from=40n to=200n
.meas tran dcells_i  avg i(vdcells) from=40n to=200n
.meas tran avdd_mw   param='-vdd*avdd_i*1e3'
.meas tran dvdd_mw   param='-dvdd*dvdd_i*1e3'
.meas tran dcells_mw param='-dvdd*dcells_i*1e3'

.end
