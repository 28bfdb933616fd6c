# Charge kick on the gate rail

A full-scale step turns 255 gates on at once, and their pull-downs put about
1.9 pC on the switch gate rail within a nanosecond. Every on switch's U follows
its gate, so while the rail recovers the 255 U nodes (about 7 pF) draw current
from the outputs. In a one-row deck with the rail modelled as a source behind a
resistor and a decoupling capacitor, both scaled for one row (schematic, ff, plain
ngspice, not kept), settling to 0.5 LSB of the static level was as follows.

| Rail | Kick | Full-scale settling |
|---|---|---|
| ideal source | 0 | 12.5 ns |
| 30 pF, 100 Ohm | 60 mV | 19.3 ns |
| 30 pF, 1 kOhm | 62 mV | 64 ns |
| 60 pF, 1 kOhm | 32 mV | 39 ns |
| 100 pF, 1 kOhm | 20 mV | 12.2 ns |

A rail that recovers in a few nanoseconds, or one so large that its kick stays
near a millivolt, both work. A servo with a dominant pole on the rail falls in
between, because its output resistance at a few microamperes of standing current
is about 1 kOhm.

Fix: `gate_low_gen` holds the rail with a flipped voltage follower (a common-gate
sense device and a 20/0.15 shunt, 18 to 30 uA of bias) on 40 pF of MIM, and a slow
replica servo sets the follower's gate. The `row_step` bench (one row on the real
rail, the row's rail current copied 31 times, schematic) gives a kick of 30 to
47 mV and full-scale settling of 13.2 ns at ss, 10.9 ns at tt and 9.8 ns at ff.
A shunt of 20/0.5 recovered too slowly (28 ns at ff). The rail's wiring to the 32
rows adds resistance that no schematic here holds yet.
