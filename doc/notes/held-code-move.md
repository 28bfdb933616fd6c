# Output move with the code held

## 1. Design

With the code held, every clock edge still switches the row clock buffers and
the latches, and the outputs must stay where they are. The whole bench ends
code 0 and code 255 each with at least three falling edges that latch it (code
0 after the four start-up edges, code 255 at `hold_c255`, `repeat_c255` and
`final_c255`), which lengthens the run from 370 ns to 390 ns, about 5 % more
run time. The post reads
the differential output over the last whole cycle of each hold, from one
falling edge that latches the code to the next, so the cycle holds one falling
and one rising edge and no new code. The cycles run from 100.05 to 120.05 ns
(code 0) and from 360.05 to 380.05 ns (code 255).

The figures of the bench are listed in the table below, all in differential LSB
(about 4 mV).

| Figure | Meaning |
|---|---|
| `held_move_c0_lsb`, `held_move_c255_lsb` | peak-to-peak of OUTP minus OUTN over the held cycle |
| `held_mean_c0_lsb`, `held_mean_c255_lsb` | mean over the held cycle less the mean over its level window (18 to 19.75 ns after its first edge) |
| `held_move_lsb` | worse peak-to-peak of the two codes |
| `held_mean_lsb` | larger magnitude of the two means |

The project row held_move holds `held_move_lsb` at 0.5 LSB at every corner and
pattern. A code that ends with fewer than three latching edges, or a run that
ends inside the cycle, fails the post.

## 2. Path from the clock edge to the output

The path was read in plain ngspice copies of the `signoff sim` deck of whole at
ff, pattern 0 (commit d473994, schematic except the extracted array), cut at
122 ns so that they end after the held cycle of code 0, with the rail, its
follower, one row's rail, one unit's U and gates, and one latch's inner nodes
saved. The table below gives the peak move of each net against AVSS after the
rising edge at 110.05 ns, inside that cycle.

| Net | Peak move | Time after the edge |
|---|---|---|
| DVSS | +7.05 mV | 0.34 ns |
| VDDD | -10.10 mV | 0.06 ns |
| VLOW at the follower | +1.25 mV | 0.27 ns |
| VLOWR of row 0 | +1.31 mV | 0.23 ns |
| GN of unit 000 (on gate) | +1.66 mV | 0.23 ns |
| U of unit 000 | +0.41 mV | 0.23 ns |
| OUTN | -0.65 mV | 0.34 ns |

The row clock buffers and the latches draw their edge current through DVSS,
which moves 3.5 to 7 mV against AVSS within 0.4 ns. The chip's logic supply
then rings near 100 MHz for the rest of the cycle, with DVSS about 2 mV
peak-to-peak against AVSS. The whole rail follows DVSS by about 18 % at the
edge, the row end and the far end alike, so the charge enters from the slices
and not through the rail wiring. It enters through the rail's capacitance to
the DVSS side (the row rail's and gate nets' wiring, the driver junctions) and
through the pull-downs' gate-drain capacitance, whose gate (the latch's slave
node S, the driver's QB) dips or rises by 47 to 67 mV against DVSS at every
edge, while Q stays within 1.4 mV. The on gates move a little more than the
rail, and every U follows its on gate. The 255 U nodes of about 30 fF then draw
the charge from OUTN at the edge, and follow the rail through its slower
recovery and the supply ring over the rest of the cycle.

The follower's shunt is not the path. With M2's source and bulk and M1's bulk
on AVSS the rail moves as before (section 3). The move scales with the rail's
capacitance against AVSS instead, and it falls most where that capacitance sits
at the rows, where the charge enters.

## 3. Attempts

Each attempt below was run on a plain ngspice copy of the same deck, cut at
122 ns, and read over the held cycle of code 0 (100.05 to 120.05 ns). The
figures are peak-to-peak against AVSS, and the last column is the differential
move in LSB of 4 mV. The copies end near the cycle, so their time steps differ
from the full run, which read 0.222 LSB on the unchanged circuit against 0.199
here.

| Change | VLOW | U of unit 000 | OUTN | Move |
|---|---|---|---|---|
| none | 1.53 mV | 0.67 mV | 0.79 mV | 0.199 LSB |
| M2's source and bulk and M1's bulk on AVSS | 1.50 mV | 0.63 mV | 0.79 mV | 0.198 LSB |
| the same, and the row rail's 16 fF wiring load on AVSS | 1.42 mV | 0.61 mV | 0.76 mV | 0.189 LSB |
| ground damper of 50 pF and 5 Ohm instead of 20 pF and 8 Ohm | 1.37 mV | 0.64 mV | 0.72 mV | 0.177 LSB |
| 10 pF at the follower and 0.31 pF at each row, the same MIM area | 1.55 mV | 0.63 mV | 0.72 mV | 0.181 LSB |
| 20 pF at the follower and 0.61 pF at each row | 1.00 mV | 0.57 mV | 0.61 mV | 0.152 LSB |
| the same, and the gate nets' 2 fF wiring loads on AVSS | 0.96 mV | 0.58 mV | 0.56 mV | 0.140 LSB |
| 20 pF at the follower and 1.23 pF at each row | 0.79 mV | 0.53 mV | 0.55 mV | 0.139 LSB |

Moving the follower to AVSS does nothing, and moving wiring loads off DVSS
or a larger damper gains 5 to 11 %. The row plates halve the rail's move at the
edge (VLOW +0.69 mV against +1.25 mV, on gate +1.13 mV against +1.66 mV, OUTN
-0.48 mV against -0.65 mV at 110.05 ns). Twice the row plate gains little more,
because what remains is the on gates' own kick behind the pull-downs and the
supply ring.

## 4. Fix

Each steering row carries 0.6 pF of MIM (`XCROW`, 17.5 x 17.5 um of
cap_mim_m3_1) from its own end of the rail (VLOWR) to AVSS, 20 pF over the 32
rows. The plate is meant to lie over the row's slices, whose wiring uses met1
and met2, so that it takes no area of its own. The steering rows are not drawn
yet, so that placement is a floorplan assumption. The follower's 20 pF and its
return to AVSS are unchanged.

The whole bench before and after the change is compared in the table below
(`signoff sim` of whole, schematic except the extracted array). The circuit
before is that of commit d473994 and the circuit after that of commit 9978089.
Commit 4ef6984 moves the plate's line within its file and keeps the netlist.

| Corner | Pattern | Circuit | held_move_c0_lsb | held_move_c255_lsb | held_mean_lsb | level_error_lsb | fs_settle_ns | capture_diff_lsb | avss_bounce_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | before | 0.243 | 0.175 | 0.022 | 0.075 | 10.79 | 0.082 | 57.0 |
| tt | 0 | after | 0.175 | 0.109 | 0.028 | 0.100 | 9.58 | 0.069 | 62.8 |
| ff | 0 | before | 0.222 | 0.187 | 0.031 | 0.088 | 9.08 | 0.087 | 76.6 |
| ff | 0 | after | 0.170 | 0.117 | 0.030 | 0.117 | 7.97 | 0.068 | 85.5 |
| ss | 2 | before | 0.243 | 0.148 | 0.022 | 0.084 | 11.65 | 0.080 | 44.5 |
| ss | 2 | after | 0.166 | 0.092 | 0.029 | 0.105 | 11.35 | 0.071 | 49.7 |

Every run put each unit in its place (`position_errors` 0). The held move
falls by a quarter to two fifths, and full-scale settling improves because the
full-scale kick also lands on the row plates. The worst level error rose by
0.02 to 0.03 LSB (limit 0.5 LSB). At ff it is OUTN at code 63, read in the
cycle after the steps from 0 to 255 and from 255 to 63, and the rail with its
larger capacitance returns more slowly after those two steps. The AVSS bounce
at the large steps rises by 5 to 9 mV, because more of the gate charge now
closes its loop through the plates.

The settling bench at ss (`signoff sim` of settling, commit 9978089) settles in
12.43 ns with a bias kick of 0.0067 LSB, against 12.44 ns and 0.013 LSB in the
CI run at ae62f09.

Neither the gate_low bench nor the gate_low_loop bench holds the rows, because
both drive the rail through stand-ins for the slices on one rail node. Plain
ngspice copies of their `signoff sim` decks at commit 9978089 were therefore
run with the row plates added as one 99 x 99 um plate behind the rows' share of
the rail wiring (0.16 Ohm for the loop, 1.53 Ohm with the trunks for gate_low).
The table below gives the benches' own figures (`signoff sim`, mismatch
samples 1 to 3 for the loop) beside those of the copies with the plates.

| Figure | Corner | Without row plates | With row plates | Limit |
|---|---|---|---|---|
| follower phase margin, worst of 3 samples | ss | 52.6 deg | 65.0 deg | at least 45 deg |
| follower phase margin, worst of 3 samples | ff | 73.6 deg | 81.2 deg | at least 45 deg |
| follower gain margin, worst of 3 samples | ss | 45.2 dB | 68.6 dB | at least 10 dB |
| follower unity-gain frequency, sample 3 | ss | 139 MHz | 85 MHz | |
| kick on the rail | ss | 64.6 mV | 35.6 mV | |
| kick recovery within 2 mV | ss | 6.6 ns | 6.8 ns | at most 10 ns |
| kick recovery within 2 mV | ff | 5.8 ns | 3.7 ns | at most 10 ns |
| ring-back after the load step | ff | 2.64 % | 2.75 % | at most 20 % |
| start-up error | ss | 0.002 mV | 0.010 mV | at most 5 mV |

With the rail plates on DVSS, as before the fix of the design note "Ground
bounce at the capture edge", a copy of the deck of section 2 moved 0.90 LSB
over the held cycle of code 0 (OUTN 3.6 mV peak-to-peak), so the row held_move
catches that circuit.

## 5. Open points

What remains of the move is the on gates' own kick behind their pull-downs
(the slave node's glitch through the pull-down's gate-drain capacitance, and the
gate nets' wiring to DVSS) and the logic supply's ring near 100 MHz. A driver
whose pull-down gate is kept quiet at the clock edge was not tried.

Only tt and ff with pattern 0 and ss with pattern 2 were run before and after
the change. The mean of the held cycle against its level window stays near 0.03 LSB
and no row holds it.

The gate_low and gate_low_loop benches (and the servo's bench) now carry the
32 row plates, each behind its row's 5 Ohm of rail wiring, and gate_low behind
the trunks as well, so their rows judge the rail with them.
