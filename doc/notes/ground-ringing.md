# Ringing of the ground wires

## 1. Design

The transient benches model each supply domain as the datasheet's supply environment states it: one
package pin of 1.5 nH and 0.1 Ohm, the chip's decoupling at the pad end of the grid, and 0.2 Ohm of
grid to the block. No resistor stands across a wire. The IP carries `ground_damper`, 20 pF of MIM in
series with 8 Ohm of met1 between AVSS and DVSS.

## 2. Earlier model

The benches first reached bench ground from AVSS and DVSS through 0.2 Ohm of grid, 1 nH of bond wire
and 0.1 Ohm of lead, with AVDD and DVDD on ideal sources behind 0.2 Ohm. Undamped, each ground wire
rang with the chip's capacitance near 1.6 GHz at a Q of about 20. A 60 ns copy of the whole deck at
tt had not finished after 4 min of CPU, and the first `signoff sim` of whole at tt was stopped after
12 min. A 10 Ohm resistor across each wire then stood for its loss, which took the wire's Q from
about 20 to about 1, so DVSS bounced by up to 162 mV and died within 1.5 ns. That world was too kind
to the settling and capture figures, and the resistor was removed.

## 3. Cause

With the stated environment and no damper, the chip's decoupling holds each domain's supply and
ground together, but the two ground domains still face each other through a few picofarads. The
gate rail is the largest part: its plates return to AVSS and its follower and the gate drivers to
DVSS. With both pins' inductance in series this is a resonance near 2 to 3 GHz, and every clock
edge and every step of the rail starts it. A plain ngspice copy of the `signoff sim` whole deck at
tt (the deck of commit 7926efb with the supply environment of commit 91191d7 and no damper, first
30 ns, schematic except the extracted array) shows AVSS and DVSS swinging in opposite directions.

| Quantity, first 30 ns | No damper | 20 pF and 8 Ohm | 50 pF and 5 Ohm |
|---|---|---|---|
| AVSS peak | 89 mV | 25 mV | 16 mV |
| DVSS peak | 59 mV | 19 mV | 18 mV |
| AVSS peak, 2 to 10 ns after the edge at 20 ns | 15 mV | 0.9 mV | 0.6 mV |
| accepted time points | 801 | 490 | 548 |
| transient analysis time | 201 s | 113 s | 125 s |

The full whole run at tt without the damper had used over 25 min of CPU when it was stopped, against 7
to 8 min for the run with 10 Ohm across the wires.

## 4. Fix

`ground_damper` (two 70 x 70 um MIM plates and 0.5 x 32 um of met1, 9,800 um2) sits between AVSS
and DVSS in `hohen_steer_core`. The 20 pF moves the ground resonance below 1 GHz, and the 8 Ohm,
close to its characteristic impedance, damps it within a cycle. At the chip's supply resonances
(90 to 130 MHz) the capacitor is about 80 Ohm, so the grounds stay apart there and at DC. The 50 pF
version damps a little more but costs 2.5 times the area and more time points.

A short ring near 5 GHz is left at each clock edge (about 15 mV for 0.4 ns). It is the whole chip
moving against the board on the parallel pins, which the clock pin's return current drives, and
no circuit inside the IP can reach it.
