# Charge kick on the gate rail

A full-scale step turns 255 gates on at once, and their pull-downs put up to
1.75 pC on the switch gate rail within a nanosecond (44 to 55 fC a row at ss
and ff, from the row's rail current in `row_step`). Every on switch's U follows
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

Status at the first cut of the rail: open at the whole circuit. The whole bench at ff, pattern 0 (`signoff sim`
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

## Rail on DVSS, and the follower's slow return (commit fb85820)

Cause. With the 0.33 V step the servo's target lay at or under DVSS at tt and
ss, so the rail rested on DVSS (1.5 mV at tt, 0.4 mV at ss). The servo drove the
follower's gate down until M1 nearly cut off, the follower's node went to AVDD
and the servo worked open loop. After a gate kick the rail itself came back in
about 5 ns, but the swing of the follower's node disturbed VBP and VBC by 1 to
3 mV for tens of microseconds, the target moved above DVSS, and the rail followed
it by 6 mV: 33.6 us to return within 2 mV at tt (gate_low bench, schematic, plain
ngspice copy of the `signoff sim` deck, waveforms not kept). At ff, where the
rail did regulate (104 mV), the follower's inner loop overshot, pulled the rail
5 mV under its level, and its 18 uA bias could pull it back up only slowly:
13.9 ns.

Tried. A larger step (230 squares for 165) kept the rail off DVSS at tt and ss
and met the kick row there, but the step scales with the resistor corner and the
temperature: at ss, 100 C with high resistors the cascode's margin fell to
-73 mV and at ff with high resistors to 43 mV (headroom bench, crossings
configuration, schematic). A step of 200 squares still left -9 mV at ss, 100 C.

Fix. The step stays at 165 squares. A clamp holds the follower's gate from below
(MC, a follower from a copy of M1's V_GS plus a small drop), so the rail stays
88 to 143 mV above DVSS where the target lies lower, and the follower keeps its
loop. The follower's bias is 71 to 73 uA (60 um of VBP's source width, for 15),
M1 is 8/0.15 and M2 10/0.15, which damps the inner loop and leaves M1 more drain
headroom when the rail sits high. `signoff sim` of gate_low and headroom at
commit fb85820 (schematic):

| Corner | Rail | Kick back within 2 mV | Ring-back | Headroom | Switch margin |
|---|---|---|---|---|---|
| tt | 99 mV | 5.7 ns | 1.7 % | 140 mV | 207 mV |
| ss | 88 mV | 6.7 ns | 1.6 % | 126 mV | 248 mV |
| ff | 143 mV | 3.6 ns | 3.0 % | 175 mV | 100 mV |
| ss, 100 C, AVDD 1.7 V | 190 mV | 7.0 ns | 7.1 % | 61 mV | 134 mV |
| ff, 0 C | 88 mV | 4.7 ns | 0.9 % | 142 mV | 248 mV |
| ff, 100 C, AVDD 1.7 V | 156 mV | 3.5 ns | 3.7 % | 169 mV | 81 mV |
| ss, R and C low | 74 mV | 6.7 ns | 0.03 % | 126 mV | 375 mV |
| ff, R and C high | 407 mV | 7.7 ns | 4.5 % | 171 mV | 175 mV |
| tt, AVDD 1.7 V, DVDD 1.9 V | 99 mV | 5.7 ns | 2.0 % | 136 mV | 191 mV |
| tt, AVDD 1.9 V, DVDD 1.7 V | 98 mV | 5.6 ns | 1.5 % | 143 mV | 221 mV |

The bias adds about 0.1 mW on AVDD. The rail's level at the crossings still
spans 74 to 407 mV; the highest, with high resistors at ff, is where M1 runs
shortest of drain headroom.

Cost of the fix, seen on the whole circuit at ff, pattern 0 (`signoff sim` of
whole, extracted array, commit fb85820, against the same run at 6aa37a2): the
function row's worst level error rose from 0.089 to 0.208 LSB, and the settling
bench at ss went from 10.6 to 11.9 ns. Both rows still pass. The levels are read
in the 2 ns before the latching edge, 8 ns after the rising edge at which the
decoder's outputs change and the latches' masters toggle. That edge dips the rail
by about 2 mV, and the sum of OUTP and OUTN is still 0.57 mV (0.3 LSB) low 8 ns
later, against 0.13 mV before the fix. A copy of that run with the follower's
bias at its old 15 um read 0.27 mV and a worst error of 0.118 LSB, so the
stronger follower carries part of the tail (plain ngspice copies of the deck,
waveforms not kept). The one-row bench at ss, 100 C and AVDD 1.7 V settles in
17.0 ns, over its 15 ns aim. Open: a rail that rejects the master's toggle
without a slower kick recovery.

Half the decoupling (commit 6ec8821). With the stronger follower, 20 pF
(two 70 x 70 um MIM plates, 9,800 um2) serves as well as 40 pF. The kick grows to
59 to 74 mV, and the rail returns within 2 mV in 5.6 to 6.3 ns at tt, ss and ff
and 2.6 to 7.1 ns at the crossings (gate_low, schematic). The whole circuit at ff,
pattern 0, gave a worst level error of 0.174 LSB and full-scale settling of
11.38 ns, against 0.201 LSB and 11.55 ns with 40 pF, and the settling bench at ss
11.61 ns against 11.91 ns (`signoff sim`, extracted array, both on the driver
without its idle inverter).
The one-row bench (`row_step`, schematic, crossings configuration) reads the
other way: 13.1 ns at tt and 17.5 ns at ss, 100 C and AVDD 1.7 V, against 12.5
and 17.0 ns with 40 pF. It copies one row's rail current 31 times and leaves out
the other rows' U nodes, so the whole-circuit benches, which the rows judge,
decide here.

In the CI run at 37a0eee the differential supply rejection's worst figure was
46.0 dB (ss, seed 1), against 52.8 dB at a31686e before the rail's changes; the
row asks for 40 dB. `signoff sim` of psrr at ss (three seeds, schematic) with
one change undone at a time gave 45.9 dB with the old 15 um bias, 46.0 dB with
the clamp's follower gate tied off, 45.3 dB with 40 pF and 46.0 dB with the old
M1 and M2, against 52.8 dB for the rail of 6aa37a2 whole. No single change
accounts for it; the cause is open.

## Kick of 1.75 pC and a small load step

The gate_low bench injected 1.52 pC (a 0.8 ns triangle of 3.8 mA) while its
comment and row named 1.9 pC. The rail charge of a real step, from the row's
rail current in `row_step` at tt, ss and ff, is 1.41 to 1.75 pC for 32 rows,
and the bench now injects the largest. Its load step is 10 uA, small enough for
a linear answer, and the ring-back is read from the step's peak. The rail comes
back within 2 mV in 5.8 to 6.6 ns at tt, ss and ff and 2.6 to 7.4 ns at the
crossings. The derivation, the figures and the loop margins are in the design
note "Gate rail loops".
