* ------------------------------------------------------------------------------
* ground_damper.spice : damped capacitance between AVSS and DVSS
* ------------------------------------------------------------------------------

.subckt ground_damper AVSS DVSS

* The gate rail holds the on switches' gates to AVSS through its plates and to
* DVSS through its follower and the drivers, so the two ground domains face each
* other through a few picofarads. With the package inductance of both grounds
* that forms a 2 to 3 GHz resonance at a Q of tens, which every clock edge
* starts. 20 pF across the grounds brings it under 1 GHz, and 8 Ohm, near its
* characteristic impedance, damps it within a cycle. The series capacitor keeps
* the grounds apart at DC and near the chip's supply resonances (80 Ohm at
* 100 MHz).

* two 70 x 70 um MIM plates, 9,800 um2, placed over the latch rows
XC1  AVSS  MID  sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XC2  AVSS  MID  sky130_fd_pr__cap_mim_m3_1  w=70  l=70

* 8 Ohm of met1, 0.5 x 32 um
RD   MID   DVSS  sky130_fd_pr__res_generic_m1  w=0.5  l=32

.ends ground_damper
