# Gate rail loops and margins with mismatch

`gate_low_gen` holds two loops. The follower's inner loop (M1 senses the rail
as a common-gate stage, fvf_x drives the shunt M2) holds VLOW against the gates'
charge on 20 pF of MIM. The replica servo (pair XINR and XINU, 2 pF on VIN)
sets M1's gate so that the replica's U equals REF, and it regulates only where
that target lies above the floor clamp. Both loops are figures of
`benches/gate_low_loop.py`, and the replica and reference are built to keep
their mismatch from moving every U at once.

## 1. Loop gain bench

`benches/gate_low_loop.py` is a signoff command bench. It takes
`gate_low_gen` from the netlist that signoff supplies and breaks one loop at a
gate. The follower is broken at M2's gate (fvf_x), where a dummy copy of M2 on
fvf_x keeps the gate load, and the servo at the gates of the four replica
switches (VLOW, the follower's low-impedance output). A 1 GH inductor closes
the break at DC, so the operating point is the one in use, and a 1 GF capacitor
injects the test signal. The loop gain is -v(return) / v(injection) from 10 Hz
to 10 GHz. The rail carries its loads in use: the 256 drivers and switches on
the stand-in drive at code 255 (design note "Stand-in gate drive"), the array,
the output load, and the four quadrant trunks of 5.5 Ohm in parallel. The
margins are read by `measure/loop.py`, whose tests use two- and three-pole loops
with known margins.

The servo counts as closed where its loop gain at 10 Hz exceeds unity. Where
the clamp takes VIN over, it shunts the servo's output and the loop gain falls
under unity. The bench prints the clamp's current beside it, and prints no
servo margin where the servo is open.

The script serves two bench entries. `gate_low_loop` breaks both loops in the
sample's own draw and feeds the follower's rows. `gate_low_servo` runs it with
`--servo`, breaks the servo alone and feeds the servo's rows. In a sampled run
whose own draw leaves the servo on its clamp, it draws again under fixed seeds
until the servo closes, up to 20 draws in all, and prints the margins of the
first draw that closes. The seeds of a sample with seed S are S, S + 100, and
so on to S + 1900. signoff numbers the samples of one draw N x 10,000 + 1
upwards, so the added seeds of samples 1 to 99 never meet each other or a
sample's own seed, and the bench refuses a sample from 100 up. The figures of
`gate_low_servo` are listed below.

| Figure | Meaning |
|---|---|
| servo_dc_gain_db | loop gain at 10 Hz of the sample's own draw |
| servo_closed | 1 where the sample's own draw closes |
| servo_draws | draws run, 1 to 20 |
| servo_seed | seed of the draw whose margins follow |
| servo_unity_mhz | unity-gain frequency of that draw |
| servo_phase_margin_deg | phase margin of that draw |
| servo_gain_margin_db | gain margin of that draw |

Where no draw closes within the 20, the bench prints no seed and no margin and
ends normally, and its log lists the loop gain of every draw. A row that holds
a servo margin at that corner then fails, because signoff fails a row when one
of its samples prints no line for its figure ("1 of 3 runs gave no value ...
no line 'margin_deg = number' was printed" on a throw-away configuration with
a command that left out one sample's figure). A printed `inf` is read as no
value too, but the bench never prints one. It also leaves out a gain margin
where the phase stays above -180 degrees over the whole sweep, for both loops.

## 2. Results

The follower's inner loop is shown below at every corner and crossing
(`signoff sim` of gate_low_loop, schematic, commit 0bcc648; tt, ss and ff in
the project's configuration, the rest in the crossings configuration).

| Corner | Rail | Clamp current | Servo loop gain at DC | Follower unity | Phase margin | Gain margin |
|---|---|---|---|---|---|---|
| tt | 98 mV | 1424 nA | -14.2 dB | 122 MHz | 61.5 deg | 46.6 dB |
| ss | 87 mV | 1595 nA | -17.6 dB | 130 MHz | 53.2 deg | 45.1 dB |
| ff | 142 mV | 552 nA | -2.0 dB | 97 MHz | 73.4 deg | 49.6 dB |
| ss, 100 C, AVDD 1.7 V | 189 mV | 125 nA | 11.1 dB | 127 MHz | 52.9 deg | 48.1 dB |
| ff, 0 C | 88 mV | 1832 nA | -27.6 dB | 145 MHz | 64.7 deg | 46.6 dB |
| ff, 100 C, AVDD 1.7 V | 155 mV | 340 nA | 2.1 dB | 96 MHz | 73.3 deg | 50.2 dB |
| ss, R and C low | 73 mV | 1941 nA | -47.7 dB | 141 MHz | 51.5 deg | 43.4 dB |
| ff, R and C high | 406 mV | 0.1 nA | 39.6 dB | 61 MHz | 82.9 deg | 54.8 dB |
| tt, AVDD 1.7 V, DVDD 1.9 V | 98 mV | 1266 nA | -11.7 dB | 121 MHz | 61.4 deg | 46.6 dB |
| tt, AVDD 1.9 V, DVDD 1.7 V | 98 mV | 1540 nA | -16.4 dB | 123 MHz | 61.7 deg | 46.5 dB |

The servo's tail carries 1.9 to 2.0 uA. Without mismatch the servo is closed
at three crossings only, with the margins below (same runs).

| Crossing | Servo unity | Phase margin | Gain margin |
|---|---|---|---|
| ss, 100 C, AVDD 1.7 V | 0.78 MHz | 103.5 deg | 43.7 dB |
| ff, 100 C, AVDD 1.7 V | 0.57 MHz | 139.5 deg | 43.6 dB |
| ff, R and C high | 0.82 MHz | 87.2 deg | 40.9 dB |

At ff the target lies 32 mV under the clamp's level, and without mismatch the
servo rests on the clamp.

The follower meets 45 degrees everywhere, least at ss with low resistors and
capacitors (51.5 degrees), so its circuit is unchanged. Its rows take three
mismatch samples a corner. At ss they gave 52.0 to 52.6 degrees and 45.6 to
46.1 dB, with the servo open in every sample (`signoff sim` of gate_low_loop,
project configuration, commit 3b4799c).

## 3. Servo with mismatch

Whether the servo closes depends on the draw at ff. The draws of
`gate_low_servo` at each corner of the project are given below (`signoff sim`
of gate_low_servo, three samples, schematic; ff at commit a5e060f, tt and ss
at 2633e58, whose bench and configuration are the same).

| Corner | Sample | Seeds drawn | Closed in | Loop gain at DC, closed draw | Servo unity | Phase margin | Gain margin |
|---|---|---|---|---|---|---|---|
| ff | 1 | 1 | seed 1 | 4.32 dB | 0.81 MHz | 124.5 deg | 43.1 dB |
| ff | 2 | 2 | seed 2 | 5.52 dB | 0.84 MHz | 119.0 deg | 42.8 dB |
| ff | 3 | 3, 103, 203 | seed 203 | 3.66 dB | 0.74 MHz | 128.3 deg | 43.3 dB |
| tt | 1 to 3 | 20 each, 1 to 1903 | none | (open draws: -21.1 to -6.2 dB) | | | |
| ss | 1 to 3 | 20 each, 1 to 1903 | none | (open draws: -27.7 to -8.1 dB) | | | |

At ff the draws that do not close had -0.45 dB (seed 3) and -4.40 dB (seed
103). The servo closes at ff only, so the rows `gate_low_servo_phase` (at
least 45 degrees) and `gate_low_servo_gain` (at least 10 dB) take three
samples at ff, and met there with 119.0 degrees and 42.8 dB at worst (seed 2).
At tt and ss the servo rested on its clamp in all 60 draws, so no row holds a
servo margin there. A design change that closes it at tt or ss needs rows
there as well.

The crossings configuration holds the same rows with three samples at the
three crossings where the servo closes without mismatch. Every sample closed
in its own draw there, as below (`signoff sim` of gate_low_servo, crossings
configuration, three samples, schematic, commit bb54189).

| Crossing | Loop gain at DC | Phase margin | Gain margin |
|---|---|---|---|
| ss, 100 C, AVDD 1.7 V | 15.0 to 24.0 dB | 90.8 to 97.3 deg | 42.9 to 43.3 dB |
| ff, 100 C, AVDD 1.7 V | 4.0 to 11.2 dB | 102.5 to 126.2 deg | 41.9 to 43.2 dB |
| ff, R and C high | 39.7 dB | 87.0 to 87.2 deg | 40.5 to 40.8 dB |

The count of 20 comes from a first cut of the bench (commit f25d1db), whose 8
draws a sample with a step of 1000 found no closing draw for sample 3 at ff
(seeds 3 to 7003, -5.7 to -0.45 dB). Of those ten draws at ff, two closed.

### Row plates

Each steering row now carries 0.6 pF of MIM at its end of the rail (design note
"Output move with the code held"), and the loop benches carry those 32 plates,
each behind its row's 5 Ohm of rail wiring. With them the follower's unity-gain
frequency fell to 55 to 85 MHz, its phase margin over three samples was 65.1 to
65.9 degrees at ss, 72.5 degrees and up at tt and 81.3 to 81.4 degrees at ff,
and its gain margin 68.8 to 70.4 dB. The phase reaches -180 degrees only near
10 GHz, 70 dB under unity, so the sweep runs to 100 GHz. The servo's least
margins at ff were 118.4 degrees and 41.0 dB, and the planted fault
servo_compensation still failed the gain row in all three samples (7.7 to
9.6 dB). All runs are `signoff sim` at commit 7094419, schematic, three samples:
gate_low_loop at tt, ss and ff with the sweep to 100 GHz, and gate_low_servo
at ff with and without the patch and the sweep to 10 GHz, below which the
servo's phase crosses -180 degrees.

## 4. Wrong circuits

Each figure was run once on a copy of the circuit with one fault (schematic,
`signoff sim`, circuit of commit 05a0e35 with the change named, copies not
kept).

| Change | Corner | Figure | Value | Row |
|---|---|---|---|---|
| one rail plate removed (10 pF) | ss | follower phase margin | 43.2 deg | missed |
| one plate of 32 x 32 um (2 pF) | ss | follower phase margin | 30.6 deg | missed |
| one plate of 32 x 32 um (2 pF) | ss | ring-back | 19.4 % | met |
| XCVIN removed | ff, R and C high | servo phase margin | -19.7 deg | missed |
| XCVIN removed | ff, R and C high | ring-back | 135 % | missed |
| XCVIN removed | ff, R and C high | kick recovery | 38.9 us | missed |

The ring-back of the transient bench grows from 1.0 % to 19.4 % at ss as the
follower's margin falls from 53 to 31 degrees, and stays under its 20 % row, so
it catches an unstable servo but not a poorly damped follower. The gate_low
bench carries no driver load, so its follower differs from the loop bench's. The
phase margin row is the follower's guard.

The servo's rows were tried at ff on wrong copies of its compensation, three
samples each (`signoff sim` of gate_low_servo, schematic, circuit of commit
a5e060f with the change named, copies not kept). The worst of the three closed
draws is given. Every copy but the one without XCVIN draws the same mismatch as
the circuit, so the same seeds close (1, 2 and 203). Without XCVIN the draws
differ, and all three samples closed in their own draws.

| Change | Servo unity | Phase margin | Gain margin | Phase row | Gain row |
|---|---|---|---|---|---|
| none | 0.74 to 0.84 MHz | 119.0 deg | 42.8 dB | met | met |
| XCVIN cut to 4 x 4 um | 14.8 to 18.7 MHz | 88.6 deg | 12.4 dB | met | met |
| XCVIN cut to 1 x 1 um | 20.1 to 32.5 MHz | 77.2 deg | 6.6 dB | met | missed |
| XCVIN removed | 8.6 to 41.0 MHz | 51.5 deg | 5.2 dB | met | missed |
| XCVIN on the mirror's gate | 0.99 to 36.9 MHz | 89.1 deg | 5.9 dB | met | missed |
| XCVIN from VIN to VLOW | 3.5 to 3.9 MHz | 102.0 deg | 24.1 dB | met | met |

The gain row catches a compensation cut to the parasitics of VIN. The phase
row is not missed by any of these copies, because the draws that close at ff
have only 1 to 7 dB of loop gain at DC, so the crossover lies close to the
dominant pole and little phase is lost. Its figure is checked against a
synthetic draw of that gain with a pair of Q 1 at 1 MHz, which gives 33 degrees
(`tests/test_loop.py`).

The cut to 1 x 1 um is the planted fault `tests/faults/servo_compensation.patch`,
whose [[fault]] entry names `gate_low_servo_gain`. `signoff run --only faults`
on a throw-away copy of commit 2633e58 holding that entry alone passed: the
row met on the clean copy and missed on the patched one with 6.6 dB (seed 2).
The patched run took 75 s.

## 5. Load step and kick on the transient bench

The load step of `benches/gate_low.sp` is 10 uA (14 % of the follower's bias),
and the ring-back is read from the step's peak. The error control alone took
steps of several nanoseconds across the rail's ring, so two isolated pulse
sources put a breakpoint every 125 ps for 30 ns after the kick and 150 ns after
the step.

The kick carries 1.75 pC. The rail current of one row (i(VROWLOW) of
`row_step`, integrated from 44 to 60 ns less its standing current) was 49.3 fC
at tt, 44.0 fC at ss and 55.0 fC at ff for a step of eight units from 0 to
on (plain ngspice copies of the `signoff sim` deck of commit 08e11e9,
schematic, waveforms not kept). At ff, 90 % of it arrives within 1.05 ns of the
edge. 32 rows and 255 of 256 units give 1.75 pC at ff, the largest. The bench
injects a triangle of 1 ns and 3.5 mA.

The gate_low figures with this kick are below (`signoff sim` of gate_low,
schematic, commit 05a0e35).

| Corner | Kick | Back within 2 mV | Step | Ring-back |
|---|---|---|---|---|
| tt | 70.9 mV | 6.1 ns | 0.55 mV | 1.5 % |
| ss | 64.6 mV | 6.6 ns | 0.47 mV | 1.0 % |
| ff | 80.2 mV | 5.8 ns | 0.75 mV | 2.7 % |

## 6. Replica and reference with mismatch

REF and the replica were one unit each, so their draws moved every U. Each is
now four written-out units (REF into four step strips and four TOP strips in
parallel, the replica into four switches on one UR), and the servo pair is 8/2
with a 2/4 mirror in place of 4/1 and 1/1. The headroom bench takes five
mismatch samples a corner and prints U less the full-scale output.

The spread of the rail is set by the replica where the servo regulates. Over
five samples (`signoff sim` of headroom, crossings configuration, schematic
except the extracted array) it fell as follows, against the circuit of commit
7926efb with a single replica and reference.

| Crossing | Rail sigma, four units | Rail sigma, one unit | Worst switch margin, four, one | Worst headroom, four, one |
|---|---|---|---|---|
| ss, 100 C, AVDD 1.7 V | 27.0 mV | 43.9 mV | 124.0, 110.9 mV | -16.9, -20.1 mV |
| ff, 100 C, AVDD 1.7 V | 18.2 mV | 29.9 mV | 69.7, 65.4 mV | 139.5, 144.5 mV |
| ff, R and C high | 35.2 mV | 58.3 mV | 169.8, 135.9 mV | 107.8, 105.7 mV |

The samples of the two circuits are not paired, because the added instances
shift the draws.

## 7. Cascode headroom at ss, 100 C, AVDD 1.7 V

Cause. The headroom row misses at this crossing with mismatch: -16.9 mV at
worst, three samples of five under 50 mV, against 61 mV without mismatch. The
cascode's margin spreads with a sigma of 58 mV, and most of it comes from VBC,
whose sigma over the samples is 33 mV at every corner. VBC comes from a single
branch of `bias_gen` and moves every cascode at once. The rail adds 27 mV of
sigma through U.

Tried. The four-unit replica and the larger servo pair cut the rail's sigma
from 44 to 27 mV, which moved the worst figure from -20.1 to -16.9 mV. A
smaller step trades cascode margin for switch margin about one for one. The
cascode needs 67 mV more at this crossing, and the switch's worst is 70 mV at
ff, 100 C and AVDD 1.7 V, so the step cannot hold both.

Fixed. The VBC branch of `bias_gen` now takes four unit copies through a 4:1
mirror, and the row holds over five samples at this crossing (59.7 mV) and at
tt, ss and ff (design note "VBC mismatch").
