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

Status: open at the whole circuit. The whole bench at ff, pattern 0 (`signoff sim`
of whole, schematic) settles the full-scale step to 0.5 LSB of the level 38 ns
later in 17.8 ns after the falling edge, against 22.0 ns in the first cut and the
15 ns aim. OUTP overshoots by 11 mV 8 ns after the edge and decays with a time constant
of about 4 ns, close to the rail's recovery, which suggests that the U nodes give
back the charge that the kick took.
The one-row bench does not show that overshoot, so it reads the whole circuit
optimistically. A stronger follower bias (the copy of VBP gives 18 uA at ff, not
30 uA) or more decoupling is the next step.

At the crossings (`signoff run` of `crossings/hohen_steer_crossings.toml`,
schematic, commit dedea79) the one-row bench misses the 15 ns aim at ff, 100 C and
AVDD 1.7 V (18.4 ns), at tt with AVDD 1.7 V and DVDD 1.9 V (18.2 ns), and at ff with
high resistors and capacitors (23.9 ns). In the last case the rail sits at 0.41 V
and takes 21.6 ns to recover from the kick, against the 10 ns of the gate_low_kick
row. These cases stay in the crossings configuration as rows.
