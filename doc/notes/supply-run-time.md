# Run time under the stated supply environment

## 1. Finding

With every domain on its package pin and the chip's decoupling (datasheet, supply environment), a
whole-circuit run takes about four times as long as with 10 Ohm across the ground wires, and it
accepts about 6,400 to 6,900 time points against about 2,400.
The table below gives the runs of `signoff sim` on this machine, schematic except the extracted
array, with one or two of these runs and up to three runs of other work sharing the 8 cores.

| Bench | Corner | Commit | Wall | CPU | Memory |
|---|---|---|---|---|---|
| whole, pattern 0 | tt | 91191d7 | 27.9 min | 1,676 s | 5.32 GB |
| whole, pattern 1 | ff | 0257ba2 | 31.6 min | 1,901 s | 5.32 GB |
| whole, pattern 0 | ss | 0257ba2 | 30.1 min | 1,810 s | 5.32 GB |
| whole, pattern 3 | ff | e768696 | 29.7 min | 1,787 s | 5.32 GB |
| whole, pattern 1 | ss | e768696 | 28.1 min | 1,688 s | 5.32 GB |
| settling | ss | 91191d7 | 16.7 min | 1,003 s | 5.28 GB |
| settling | ss | 0257ba2 | 17.8 min | 1,070 s | 5.28 GB |

Every whole run here carries the running code stream of commit 21e49f8 (290 ns instead of
280 ns). Before the change a whole run took 6.9 min alone and 7.4 to 8.1 min with four at a time
(design note "Memory and length of a whole-circuit run"), and settling 5.2 min.

## 2. Cause as far as seen

In the whole run at ff every 10 ns between two clock edges holds 150 to 370 accepted time points,
against about 90 on average in the earlier model. The most come after the rising edges that load
many changed units (0 to 255, 255 to 63), where the analog and logic domains move together against
bench ground by up to 140 to 158 mV, ringing near 5 GHz for about 1 ns. The decoder's bridges hold
the 256 `on` nets against bench ground, so the input charge of the output cells that switch at a
code change returns to the board through the package pins, and the whole chip rings on their
parallel inductance. A decoder on the chip would drive those cells from the same grid, and that
current would not leave the chip. The bridge model was not changed here. Between the edges the
domains' 90 to 130 MHz resonances keep AVSS and DVSS moving by tenths of a millivolt to a few
millivolts, and the step stays short there too.

A copy of the first 30 ns of the whole deck at tt (plain ngspice, design note "Ringing of the
ground wires") also took about twice as long for each Newton iteration as the earlier whole run at
tt, as far as that run's recorded iteration count and time allow a comparison. The cause of that
was not found.

## 3. Consequence

Twelve whole runs at 28 to 32 min each, four at a time, take about 90 min, against CI's 45 min on
8 cores, and with settling and power CI would come near its 120 min limit.

## 4. Attempts

Each attempt below ran the first 80 ns of the whole deck at ff, pattern 1 (reset, code 0 and the
step to 255), in plain ngspice with the `signoff` start-up file, on the circuit of commit 45f657b,
two at a time. The unchanged deck took 432 s of CPU for 1,871 time points.

| Change | CPU for 80 ns | Result |
|---|---|---|
| none | 432 s | |
| the next stage's 1 pF a side returned to AVSS, not to bench ground | 472 s | no gain |
| 20 pF with 8 Ohm across AVDD and AVSS and across VDDD and DVSS, beside the ground damper | stopped at 424 s, short of the end | no gain seen |
| the same with 20 Ohm | stopped at 424 s, short of the end | no gain seen |
| every decoder output level stood on DVSS by a controlled source, so the output cells' input charge returns on the chip (tt, pattern 0, circuit of commit 0257ba2) | over 1,070 s, stopped | slower |

A time point costs about 0.23 s here. In a quiet window (195 to 215 ns) of the ff run above, AVSS
still rings by about 25 mV at 1 to 2 GHz, so the step stays near 10 ps through the whole run. The
resonator of that ring is not found.

## 5. Cause found

An `.ac` run of the whole deck at tt under the stated supplies (plain ngspice, operating point in
reset, 1 A injected at AVSS, DVSS or VDDD in turn) shows one sharp peak of the supply impedance,
70 to 100 Ohm at 5.3 GHz, on every node of the chip alike. No peak stands at 1 to 2 GHz: the
analog domain's mode near 1.1 GHz peaks at 5.8 Ohm with a Q under 1. The 5.3 GHz peak is the whole
chip moving against the board on its five pins in parallel (0.3 nH) with about 3 pF, which is the
next stage's 1 pF a side and the reference pin's 1 pF. The point counts of the full whole run at ff
(pattern 1) confirm it: the points crowd into the first 2 to 3 ns after each clock edge, where
AVSS, DVSS, AVDD and VDDD ring together at 5.3 GHz by up to 50 mV, and between the edges the step
reaches its limit. The earlier reading of a 25 mV ring at 1 to 2 GHz in a quiet window was this
ring counted across a clock edge.

A mode of the whole chip against the board is driven only by current that crosses between them
outside the pins. The benches drew such current at every edge: the clock and code sources stood on
bench ground, the decoder's bridges held the 256 `on` nets against bench ground, and the next
stage's 1 pF returned to bench ground. In the product all of these are on the chip.

The table below gives 80 ns copies of the whole deck at tt, pattern 0 (plain ngspice with the
`signoff` start-up file, circuit of commit 7742730, up to five runs at once).

| Bench change | Accepted points | Transient analysis time |
|---|---|---|
| none (stated supplies) | 1,783 | 435 s |
| clock, reset, pattern and code sources on DVSS | 1,325 | 339 s |
| the same, with the next stage's 1 pF on AVSS | 1,488 | 391 s |
| sources on DVSS and the decoder's output levels on DVSS | 858 | 258 s |
| the same, with the next stage's 1 pF on AVSS | 834 | 260 s |
| the same, with xtrtol 20 instead of 7 | 586 | 154 s |
| the same, with xtrtol 50 | 442 | 123 s |
| earlier damped model, for comparison (first 80 ns of a full run) | 775 | |

Against xtrtol 7, xtrtol 20 moved the settled levels by at most 24 uV (0.012 LSB) and the settling
of the step at 60 ns by 0.09 ns, and xtrtol 50 moved the levels by up to 138 uV. Device bypass
(`bypass=1`) saved 8 % of the time but moved the levels by up to 0.2 mV, and was not taken.

## 6. First attempt, stopped at ss

Commit fd5623d (kept on the branch `signals-on-chip`) stood the tile's clock, reset, pattern and
code sources on DVSS, set the decoder's output levels above DVSS (an E source on each bridge,
through 2 kOhm), returned the next stage's 1 pF to AVSS, set xtrtol to 20 and ran whole, settling
and power under the stated supplies. The decoder's levels first stood on DVSS with no resistor, and
the settling bench at ss then failed its first time point (a plain ngspice copy of 60 ns); 100 Ohm
in series passed it.

In a CI run on a fresh clone of fd5623d (schematic except the extracted array) the four whole runs
at tt printed figures within every row (function 0.077 LSB at worst, fs_settle 10.58 ns,
capture_diff 0.11 LSB, position_errors 0, AVSS bounce 57 mV, DVSS bounce 28 mV) with 2,128 to 2,160
time points each, against 2,723 on the damped model. Whole at ss under pattern 3 printed function
0.076 LSB, fs_settle 11.64 ns and position_errors 0; the run was stopped before signoff judged it.
They took 13.5 to 16 min wall each, four at a time, about 0.4 s a time point, against about 0.2 s
in the 80 ns copies above. Whole at ss under patterns 1 and 2 stopped at 130 ns with "Timestep too
small", so main went back to the damped model until the failure was understood.

## 7. The failure at ss, and the fix

The failing run was copied from that CI run (whole at ss, pattern 1, circuit of fd5623d, plain
ngspice with the `signoff` start-up file) and stopped at 135 ns. Three copies ran at a time.

| Copy | Result | Accepted points to 130 ns |
|---|---|---|
| as in the CI run (xtrtol 20) | "Timestep too small" at 130.1 ns, cause unrecorded | 904 |
| the same with itl4 40 | the same failure at the same point | 904 |
| xtrtol 15 | ran through 135 ns | 996 |
| xtrtol 7 | ran through 135 ns | 1,297 |
| decoder levels held by the E sources against bench ground, not DVSS | ran through 135 ns | 1,141 |
| each bridge a differential output (`%vd`) between the level node and DVSS, no E source, 2 kOhm kept | "Timestep too small" at 1.25 ps, at node dvss_chip | |

130.1 ns is the end of the clock's rising ramp, a breakpoint of the clock source. The nodes there
are quiet (clock 1.654 V, DVSS -0.1 mV, the `on` nets at their rails), and more Newton iterations
did not move the failure, so the step was cut by the truncation error or by the event-driven
side, not by a Newton failure; ngspice names no device. A looser truncation tolerance (20) let a
step land where xtrtol 15 and 7 do not; the mechanism inside ngspice was not found. The benches
take xtrtol 15, which the comment in `benches/dut.spice` records with this failure.

`signoff sim` of whole at ss under all four patterns at that setting (commit d57a6ee, xtrtol 15, schematic except the extracted array, four at a time) met every row: function
0.076 LSB at worst, fs_error 0.058 %, fs_settle 11.65 ns, position_errors 0, capture_diff
0.066 LSB, AVSS bounce 45 mV and DVSS bounce 22 mV. The runs took 2,138 to 2,181 time points and
12.8 to 17 min wall each.

### The settling bench at xtrtol 15

`signoff sim` of settling at ss on commit d57a6ee stopped at its 45 min time-out with no result.
Copies of that deck stopped at 20 us (plain ngspice, four at a time) showed the cause:

| Copy | To 20 us |
|---|---|
| as run | not reached after 12 min of analysis; the first 1 us alone took 568 points, 341 s and about 7 Newton iterations a point |
| the same with the clock, reset and code sources on bench ground | not reached after 12 min |
| the same with xtrtol 7 | not reached after 12 min |
| the E sources of the decoder levels against bench ground instead of DVSS | not reached after 9 min |
| no E sources: the bridges drive the `on` nets directly, against bench ground | 598 points, 173 s |
| E sources on DVSS as run, with 1 MOhm from each bridge's own node to bench ground | 560 points, 145 s |

Each bridge drove a node that only the E source sensed, so nothing but the bridge's output held
it; with that node loaded the holds of the settling bench take long steps again. The benches carry
the 1 MOhm load on each bridge node (commit e84125e). The current it draws stays in the loop of
the bridge and bench ground and does not cross the chip.

## 8. Decision

Every transient bench of CI (whole, settling and power) runs under the stated supplies, with the
tile's signals on the chip: the clock, reset, pattern and code sources on DVSS, the decoder's levels
above DVSS through 2 kOhm with 1 MOhm on each bridge node, and the next stage's 1 pF on AVSS.
Only the reference pin faces the board. The damped supply model and `make environment` are gone.

## 9. Whole runs on the damped model (earlier)

On the damped model a whole run had grown from 7.4 to 8.1 min (CI run at 66f48d4, four at a time)
to about 14 min: whole at tt, ss and ff, pattern 0, three at a time beside up to three loop-bench
runs (`signoff sim`, commit c39da34, 13.6 to 14.0 min wall). Between those commits the bench gained
one cycle and the running code stream, and the core gained the ground damper, the four-unit replica
and the four-copy VBC branch. Which of them costs the time was not isolated.

## 10. CI time

CI's aim is 45 min on 8 cores. A whole run holds about 5.3 GB, so `make test` runs four
simulations at a time, and the twelve whole runs that the function rows ask for (three corners,
four patterns) fill three rounds of four slots. At about 2,150 time points and 13 to 17 min a run
(section 7), those rounds alone take about 40 to 50 min, before settling (one run near 18 min),
power (one run near 22 min on the branch) and the short benches. A time point costs about 0.2 s
of CPU alone and 0.35 to 0.4 s with four runs sharing the machine: ngspice holds the kit's binned
model cards for every instance (design note "Memory and length of a whole-circuit run"), and four
runs share one 8 MB L3 cache and the memory bus. About 60 % of the transient time is device
evaluation (matrix load), 20 % factoring, and each run spends about 2.8 min more reading and
expanding the kit's subcircuits before its operating point.

Attempts on the time of a whole run under the stated supplies, each on one copy or one
`signoff sim` run:

| Attempt | Points | Result |
|---|---|---|
| signal sources and decoder levels on the chip (section 6) | 2,138 to 2,181 against 6,400 to 6,900 | taken |
| xtrtol 20 instead of 7 (section 5) | about 30 % fewer | failed at ss (section 7); 15 taken |
| maximum step 2 ns instead of 0.5 ns (whole at ss, pattern 1, plain ngspice copy of the `signoff sim` deck, commit d57a6ee) | 2,151 against 2,138 | no gain: the step never reaches 0.5 ns for long, and the levels moved by at most 11 uV |
| device bypass (section 5) | about 8 % less time | moved the levels by 0.2 mV, not taken |
| xtrtol 50 (section 5) | about 25 % fewer than 20 | moved the levels by up to 138 uV, not taken |

The points crowd at the clock edges: 55 to 85 in each 10 ns, and 120 to 150 in the windows where
many units change, against 20 that the 0.5 ns step would need. The latches (22 transistors each,
256 of them) switch their clocked nodes at every edge whatever the code, and they hold about two
thirds of the transistors and of the memory. CI at 45 min would need the twelve whole runs in
about 30 min, so a run near 9 min, or five runs at a time in less than 4.8 GB each; neither was
reached, and `ci-time` stays in `signoff/pending` with the time of the last CI run.

The CI run at 3fd6323 (fresh clone, `../shared` beside it, empty HOME, schematic except the
extracted array) took 57.2 min and exited 0. Its whole runs took 2,112 to 2,128 time points and
9.8 to 10.7 min at ss, 2,278 to 2,398 points and 13.5 to 14.1 min at tt, and 2,611 to 2,616
points and 14.9 to 15.1 min at ff, four at a time; settling took 12.2 min and power 11.2 min.
