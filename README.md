# hohen-steer

hohen-steer is an 8-bit fully unary current-steering DAC for the SKY130 process. It drives the
activation inputs of an analog compute tile and sits beside the tile's switching logic. Its 255
working units of 2 uA each are cascoded PMOS sources in four 8 x 8 quadrants, and a permutable
row-column decoder lets the production tester keep the best of four sub-array orderings (a Latin
square of quadrant levels), which is what sets the INL yield. The technique follows "Linearity
Enhancement in Digital-to-Analog Converters Using a Modified Decoding Architecture" (Hokmabadi and
Lotfi), sections III and IV.

```
 D[7:0] PSEL[1:0] RST_N CLK                          AVDD          IREF (2 uA)
    |       |       |    |                             |              |
 +--v-------v-------v----v--+  unit_on[255:0]  +-------v--------------v--------+
 | decoder (SystemVerilog)  |----------------->| rs_latch x256, on DVDD        |
 | input register, control  |                  |   | GP, GN (VLOW to ~1.1 V)    |
 | level, 3-to-7 row and    |   CLK (falling)  | switch_pair x256 ---> OUTP, OUTN
 | column thermometers,     |----------------->|   ^ u000 ... u377             |
 | cyclic pattern mux       |                  | unit_array 16 x 16 <- VBP, VBC |
 +--------------------------+                  | bias_gen, gate_low_gen (VLOW)  |
                                               | out_load: 2 x 1 kOhm res_high_po
                                               +--------------------------------+
```

The decoder samples the code and pattern on the rising edge of CLK. Each unit's reduced-swing latch
retimes its control on the falling edge and drives a pair of lvt PMOS switches, which steer the unit
current to OUTP or OUTN. Code 0 puts all 256 units on OUTN. The spare unit (row 7, column 7 of the
quadrant that holds the highest level) is never turned on, so the full scale on OUTP is 255 units
under every pattern.

The on switch's gate falls to a low rail (VLOW) from the block `gate_low_gen`, not to DVSS. A
replica of four units and their on switches, with its drain held at the full-scale output by res_high_po
resistors, sets the rail through a slow servo so that U sits about 0.33 V above the top of the
output swing. The on switch then stays saturated over the whole swing at every corner. A flipped
voltage follower on 20 pF of MIM (two plates of 70 x 70 um, 9,800 um2, about half the drawn array)
holds the rail against the 1.75 pC that a full-scale step puts on it at ff. The rail reaches the rows
through about 10 Ohm of estimated wiring in the schematic.
Where the replica would ask for a rail at or below the clamp's level (tt, ss and ff), a clamp on the
follower's gate holds the rail about 87 to 142 mV above DVSS, so that the follower keeps its loop.
The servo closes only at three crossings (ss and ff at 100 C and AVDD 1.7 V, and ff with resistors
and capacitors high). The follower's phase
margin is at least 51.5 degrees at every corner and crossing (design note "Gate rail loops and margins
with mismatch").
Each gate's reduced-swing high level carries a sink of about 45 nA, so that it is defined at DC and equals
the level within a cycle.

A behavioural model (`model/`) turns the unit sigma, output impedance and noise that the benches
measure at a corner into the INL yield over 1000 arrays, best of the four patterns, and into SFDR
(section 2). A second bench sweeps every code of ten mismatched arrays and compares their maximum INL
with the model fed each array's own unit currents.

The unit array is drawn by `layout/unit_array.py` (klayout.db) as four 8 x 8 quadrants inside a
ring of 68 dummy units, 18,836 um2 in all, with the u routes on met3 in the column channels and an
AVDD mesh on met4 and met5 fed from both sides. The benches simulate it extracted (capacitance
only), and every other block stays schematic with estimated wire loads.

![unit array layout](doc/plots/unit_array.png)

## 1. Results

The table below gives each row's worst figure over the corners, patterns and mismatch samples that
the row names, with the unit array extracted (capacitance only) and every other block on the
schematic, and the model rows marked as model figures. The figures come from one run of `.ci/run` on
a fresh clone at commit e427406, with `../shared` beside it, an empty HOME and nothing else running,
which took 45.9 min on 8 cores, exited 0 and ended SIGNOFF OPEN on the power, reset and flow rows
alone. Every transient bench (whole, settling, power) ran under the stated supplies with the tile's
signals on the chip (section 8). Each run of `signoff` writes its full table to
`build/signoff/hohen_steer/spec/table.md` and `values.csv`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt: level error against lines through zero, read against AVSS | at most 0.5 LSB | 0.065 LSB | tt, pattern 0 |
| function: the same at every corner | at most 0.5 LSB | 0.076 LSB | ff, pattern 1 |
| fs_error: full scale against 510 uA, on a resistor ruler | within 3 % | 0.112 % | ff, pattern 1 |
| fs_settle: whole circuit, 0 to 255 step within 0.5 LSB, code 63 loaded inside the window | at most 18 ns | 11.66 ns | ss, pattern 3 |
| position_errors: latched units against the order table | 0 | 0 | every corner and pattern |
| capture_diff: differential move at an unchanged capture edge | at most 2 LSB | 0.076 LSB | ff, pattern 2 |
| settling: full-scale steps against the static level, stated supplies | at most 18 ns | 12.00 ns | ss |
| bias_kick: VBP or VBC excursion 18 ns after a step, against AVDD | at most 0.05 LSB | 0.011 LSB | ss |
| inl: systematic differential INL, pattern 0 | at most 0.25 LSB | 0.00024 LSB | ss |
| dnl: systematic differential DNL, pattern 0 | at most 0.25 LSB | 1.2e-5 LSB | ss |
| unit_sigma: unit current mismatch, 4 seeds | at most 3.5 % | 2.83 % | tt, seed 1 |
| yield: model INL yield, best of four, 1000 arrays at the measured sigma (model) | at least 85 % | 98.7 % | tt, sample 1 |
| sfdr: median model SFDR, best of four (model, stretch) | at least 60 dB | 64.77 dB | tt, sample 1 |
| load_noise: loads' noise density in the model's noise run over 4kTR | 0.9 to 1.1 | 0.9999 | tt, both samples |
| agreement: model against transistors on maximum INL, 10 arrays | at most 0.1 LSB | 0.00024 LSB | tt, sample 9 |
| step_check: code steps of the swept array against the currents fed to the model | at most 0.5 % | 0.0036 % | tt, sample 8 |
| psrr: differential rejection at code 128, 3 seeds a corner | at least 40 dB | 50.3 dB | ss, seed 2 |
| psrr_se: single-ended rejection at code 128 | at least 20 dB | 22.5 dB | ss, seed 2 |
| headroom: source and cascode above saturation, 5 seeds a corner | at least 50 mV | 59.9 mV | ss, seed 1 |
| switch_margin: on switch at the top of the swing, 5 seeds a corner | at least 25 mV | 83.7 mV | ff, seed 4 |
| gate_low_startup: rail after power-up | at most 5 mV | 0.013 mV | tt |
| gate_low_stability: ring-back after a 10 uA load step | at most 20 % | 2.6 % | ff |
| gate_low_kick: rail back within 2 mV after the 1.75 pC kick | at most 10 ns | 6.6 ns | ss |
| gate_low_follower_phase: follower's phase margin, 3 seeds a corner | at least 45 degrees | 52.6 degrees | ss, seed 3 |
| gate_low_follower_gain: follower's gain margin, 3 seeds a corner | at least 10 dB | 45.2 dB | ss, seed 2 |
| gate_low_servo_clamped: servo on its clamp where no margin row holds it | 0 | 0 | tt, ss, ff |
| avdd_drop: AVDD drop across the drawn straps | at most 1 mV | 0.014 mV | |
| decoder_bench: mismatches over 1024 code and pattern pairs | 0 | 0 | |

The model bench measured a unit sigma of 2.78 % and 2.76 % on the extracted array of its two samples,
a Z_u of 16.9 and 18.1 GOhm for the unit with its on switch, and an output noise density of 9.1 nV/sqrt(Hz)
(an estimate from `.noise`). At that sigma the model gives 98.7 % and 98.9 % best of four, 87.7 % and
88.0 % for pattern 0 alone, and a median SNR of 49.8 dB. In the agreement bench the ten arrays' maximum
INL ran from 0.218 to 0.426 LSB on the transistors and agreed with the model within 0.00024 LSB. CI runs
it on the extracted array, which at DC is the schematic's circuit, and a run on the schematic array
(`--schematic`, design note "Agreement bench") agreed within 0.00019 LSB.

In the same run the whole bench printed an AVSS bounce of 45 to 77 mV and a DVSS bounce of 22 to
36 mV (ss to ff), and the settling bench 45 mV and 22 mV; no row holds them. The power bench at tt
printed 1.131 mW from AVDD and 0.492 mW from the IP's DVDD, with 0.111 mW in the bench's stand-in
output cells; no row reads these, because the power row waits for the decoder's own power.

In the same run `signoff run signoff/unit_array.toml` ended SIGNOFF PASS: its DRC, LVS, extraction,
u-net load and planted cascode-gate fault checks passed. All four planted fault entries of the DAC
configuration were caught: the reversed rotation by the decoder bench, the VBP decoupling on AVSS by
psrr_se, and the unit source at a quarter of its area by unit_sigma and by the model's yield. Run alone
on a configuration of the model bench and the yield row (commit 5bd30a0), that fault took the yield to
55.6 % and 56.7 %. pytest passed 634 tests. The bench row_step was not run, because no row reads it.

The static sweep under each of the four patterns at tt (`make static-patterns`, `signoff sim` of
static, extracted array, commit fb85820) gave an INL of 9.95e-5 LSB and a DNL of 4.8e-6 LSB under
every pattern: with identical units and no resistance in the extraction the pattern cannot move the
systematic transfer.

Rows that are not met or not built yet stand in `signoff/pending` with their reasons, and `make
test` prints it: the power total, the decoder's reset test and flow, the least-unit margins, the
held-code move, the servo's margins at ff and the decoder's supply current are not built yet, two
findings of the model benches are open, and CI takes longer than the specification's 30 min aim.

## 2. Behavioural model

The model (`model/dac.py`, `model/spectrum.py`) gives unit i the current

    I_i(V) = I_u (1 + e_i + g_i) - V / Z_u

where e_i is drawn at the unit sigma, g_i is the gradient and V is the voltage of the output that the
unit is steered to. Each output is solved with its own load, V_s = R_s sum I_u (1 + e + g) / (1 + n_s
R_s / Z_u) over the n_s units on that side, and the figure is V(OUTP) less V(OUTN). INL and DNL are
taken against the endpoint line. The unit order of each pattern comes from the order table
(`model/order.py`), so the spare stays on OUTN. The yield is the share of 1000 fixed-seed arrays whose
best pattern keeps |INL| under 0.5 LSB. The SFDR is that of a coherent sine of 67 cycles in 4096 samples
at 50 MS/s through each array's static transfer, with white noise of the measured output density over
the Nyquist band added as a seeded sequence, and the figure is the median over the arrays of the best
pattern's SFDR. ngspice has no periodic noise analysis and its devices are silent in a transient, so
the noise is an estimate from `.noise` at code 128.

The bench `model` takes the model's parameters from two ngspice runs at the row's corner and mismatch
sample. The array run reads the 256 unit currents of the mismatched array (sigma), both loads and the
differential output noise from `.noise`, without KLU, which ngspice refuses for a noise analysis. The
unit run gives Z_u of one unit with its on switch, the load and the unit current's sensitivity to its
own AVDD, which turns the AVDD drop of the drawn straps at each unit tap into the gradient. The loads'
own noise density over 4kTR is printed and held by the project row load_noise (design note "Model
bench").

The bench `agreement` sweeps every code of one mismatched array a sample and reads its 256 unit currents
with their own ammeters in the same ngspice run, under pattern (sample mod 4), because ngspice draws
mismatch in instance order and two decks with one seed hold two different arrays. The model is fed those
currents and Z_u, and the bench prints the difference of the two maximum INL figures (row agreement).
The project row step_check holds each differential code step of the sweep against the unit current
that the order table turns on there, which shows that the model was fed the swept array. Fed another
sample's currents, four sweeps still passed agreement (0.060 to 0.083 LSB) and failed step_check (11.4
to 13.2 %). Both benches take their first operating point from a 200 us power-up transient, because a
cold operating point of a mismatched array can settle in a false state (design note "Agreement bench",
and `rail-false-state` in `signoff/pending`).

The table below compares the model with "Linearity Enhancement in Digital-to-Analog Converters Using a
Modified Decoding Architecture", section IV, at its unit sigma of 3.5 %. The figures come from `python3
-m model` at commit e427406 (model, 1000 arrays from seed 1, 1 kOhm loads, Z_u 310 MOhm, the loads'
4kTR as noise), which took 0.9 s on one core. The paper draws its four orderings at random, while the
four patterns here form a cyclic Latin square. Over seeds 1 to 20 the single-pattern count averaged 648
of 1000 with a spread of 20 arrays.

| Figure | Model | Published |
|---|---|---|
| Arrays of 1000 with \|INL\| < 0.5 LSB, one fixed pattern (conventional decoder) | 637 | 665 |
| INL yield, best of four orderings | 89.3 % | 89 % |
| Median SFDR, best of four | 62.7 dB | |

At 3.0 % the same command gives 80.7 % for one pattern and 96.9 % best of four.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the build machine and is not part of
this repository. It runs every bench of `signoff/hohen_steer.toml` at the corners and mismatch
samples that the locked rows of `signoff/hohen_steer.limits.toml` name, and judges each figure. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list.

## 4. Use

The following commands are provided.

| Command | Action |
|---|---|
| `make demo` | whole circuit at tt under pattern 0, and a plot of OUTP and OUTN in `doc/plots/whole_tt.png` (the committed plot is from the CI run at e427406) |
| `make test` | builds the venv, the order table, the d_cosim library and the array's GDS, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws the unit array into `build/gds/unit_array.gds` |
| `make crossings` | runs the short benches at the crossings of the ranges (section 7), outside CI |
| `make static-patterns` | static sweep under each of the four patterns at tt |
| `python3 -m model` | model yield and SFDR at a given sigma, Z_u, loads and noise (`--help`), by default at the published 3.5 % |

Both `make demo` and `make test` set up the venv from `requirements.txt` themselves. `.ci/run`
installs the system packages that the build uses (make, g++, patch, python3-venv), checks for each
tool and calls `make test`. The build machine must hold ngspice 45 with Verilator support for
d_cosim, Verilator, the sky130A PDK under `$PDK_ROOT`, KLayout's Python module, Magic, Netgen and
`signoff`.

The DC and AC benches (static, psrr, unit_mc, headroom) leave the 256 latches out, because a latch
is bistable at an operating point. Each gate driver is driven instead by two bench sources at 0 or
DVDD through 10 kOhm, chosen by the code. The `row_step` bench holds eight real latches beside one
such stand-in slice in one transient, and their gate levels agree within 0.022 mV at tt, ss and ff
(design note "Stand-in gate drive"). The static sweep is one `.dc` of the code with the real gate
rail, run with ngspice's compatibility mode cleared once the deck is read, so that Newton starts each
code from the one before (design note "Run time of the static sweep"). The transient benches (whole, settling, power) carry every latch, and reach
ground through separate AVSS and DVSS pins, each with its own grid, bond wire and lead.

The whole bench reads each level against AVSS from its saved waveform, as the mean from 18 to 19.75 ns
after the edge that latches the code. Its latches start half-steered from the operating point, so it
holds code 0 for four falling edges before its code sequence, and both lines are anchored in cycles
after that start-up ring (design note "Level reference and start-up of the whole bench"). Its stimulus
is written by `benches/make_whole_stimulus.py` from the sequence in `measure/figures.py`.

## 5. Run times

The CI run at e427406 took 45.9 min on 8 cores with nothing else running, four simulations at a time:
about 1 min of build, 78 s of pytest, 40.9 min of the DAC configuration's rows and 3.0 min of its
faults. The twelve whole runs, now 370 ns long with the four start-up cycles, ran in three rounds of
four of about 10 min each (tt, ss, ff), and settling and power took about 11 min each after them. The
model bench took 93 s of ngspice CPU a sample and the agreement bench 39 to 71 s a sample. CI stays
over the specification's 30 min aim and the plan's 45 min bound (listed as `ci-time` in
`signoff/pending`). With the signal sources on bench ground a whole run had taken 28 to 32 min (design
note "Run time under the stated supply environment", which also gives the attempts on the run time).

One static sweep takes 46 to 75 s of CPU at tt, ss and ff, one pass, about 1.7 GB (design note "Run
time of the static sweep"). The model's 1000 arrays with SFDR under four patterns take about 1 s on one
core. ngspice holds the kit's binned model cards for every transistor instance, so a whole run holds
about 5.3 GB and `make test` lets `signoff run` use four cores (design note "Memory and length of a
whole-circuit run").

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `layout/` | unit array drawing, its picture, u-net load and AVDD drop readers |
| `rtl/` | decoder and its d_cosim wrapper |
| `benches/` | ngspice decks and the parts they share |
| `model/` | behavioural model and unit order table |
| `measure/` | figures from bench results, loop margins, plots |
| `signoff/` | configurations of the DAC and the drawn array, locked limits, pending list |
| `crossings/` | configuration of the crossings, outside CI |
| `tests/` | pytest tests, the decoder testbench, test cases |
| `doc/` | review table, design notes, plots |

## 7. Crossings

The short bench of each block was run once on the schematic at the crossings of
the specification's ranges, from `crossings/hohen_steer_crossings.toml`. That
configuration has corners of its
own, because resistor and capacitor corners against transistors are not
corners of the project's configuration, and it lies outside `signoff/`, so CI
does not run it.

The headroom, gate_low and gate_low_loop benches ran by `signoff sim` of each
bench and crossing on the rail generator with its four-unit replica and
reference, headroom with five mismatch samples a crossing (commit 0bcc648 for gate_low_loop, 05a0e35 for gate_low,
which adds the 1.75 pC kick and the 10 uA step, and 7c9b805 for headroom, whose VBC branch has four unit copies). Psrr and unit_mc ran at commit
dedea79 and row_step at 9ba6421, before that change, and were not run again.
The decks of these benches tie AVSS and DVSS together.

The table below gives each figure against the limit of its row. The row_settling
limit is the 15 ns aim of the one-row bench `row_step`, not the specification's
settling row, which holds at ss on the whole circuit. The servo regulates at
three crossings and has its margin rows there; elsewhere it rests on its clamp
and the table gives its loop gain. At ss, 100 C and AVDD 1.7 V the headroom
row missed with a single VBC copy (-16.9 mV at commit 0bcc648) and is met since
the VBC branch was rebuilt (design note "VBC mismatch"). The row_step miss comes
from the rail's kick (design note "Charge kick on the gate rail").

| Crossing | Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|---|
| ss, 100 C, AVDD 1.7 V | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 59.7, 113.4 mV | pass |
| ss, 100 C, AVDD 1.7 V | headroom | u_less_fs_mv over 5 samples | printed | 358 to 393 mV | |
| ss, 100 C, AVDD 1.7 V | psrr | rejection_db, se_rejection_db | 40, 20 | 62.3, 20.3 dB | pass |
| ss, 100 C, AVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 2.69 % | pass |
| ss, 100 C, AVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 7.4 ns | pass |
| ss, 100 C, AVDD 1.7 V | gate_low | ringback_pct | at most 20 | 5.6 % | pass |
| ss, 100 C, AVDD 1.7 V | gate_low_loop | follower phase and gain margin | 45, 10 | 52.9 deg, 48.1 dB | pass |
| ss, 100 C, AVDD 1.7 V | gate_low_loop | servo phase and gain margin | 45, 10 | 103.5 deg, 43.7 dB | pass |
| ss, 100 C, AVDD 1.7 V | row_step | settle_ns | at most 15 | 17.7 ns | miss |
| ff, 0 C | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 106.6, 213.1 mV | pass |
| ff, 0 C | headroom | u_less_fs_mv over 5 samples | printed | 409 to 457 mV | |
| ff, 0 C | psrr | rejection_db, se_rejection_db | 40, 20 | 65.4, 25.8 dB | pass |
| ff, 0 C | unit_mc | sigma_pct | at most 3.5 | 3.30 % | pass |
| ff, 0 C | gate_low | kick_recovery_ns | at most 10 | 5.4 ns | pass |
| ff, 0 C | gate_low | ringback_pct | at most 20 | 0.6 % | pass |
| ff, 0 C | gate_low_loop | follower phase and gain margin | 45, 10 | 64.7 deg, 46.6 dB | pass |
| ff, 0 C | gate_low_loop | servo_closed | 0 | 0 (on its clamp, loop gain -27.6 dB) | pass |
| ff, 0 C | row_step | settle_ns | at most 15 | 11.2 ns | pass |
| ff, 100 C, AVDD 1.7 V | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 132.2, 59.5 mV | pass |
| ff, 100 C, AVDD 1.7 V | headroom | u_less_fs_mv over 5 samples | printed | 317 to 344 mV | |
| ff, 100 C, AVDD 1.7 V | psrr | rejection_db, se_rejection_db | 40, 20 | 65.2, 25.0 dB | pass |
| ff, 100 C, AVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 2.83 % | pass |
| ff, 100 C, AVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 5.9 ns | pass |
| ff, 100 C, AVDD 1.7 V | gate_low | ringback_pct | at most 20 | 3.3 % | pass |
| ff, 100 C, AVDD 1.7 V | gate_low_loop | follower phase and gain margin | 45, 10 | 73.3 deg, 50.2 dB | pass |
| ff, 100 C, AVDD 1.7 V | gate_low_loop | servo phase and gain margin | 45, 10 | 139.5 deg, 43.6 dB | pass |
| ff, 100 C, AVDD 1.7 V | row_step | settle_ns | at most 15 | 11.9 ns | pass |
| ss, resistors and capacitors low | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 79.0, 343.4 mV | pass |
| ss, resistors and capacitors low | headroom | u_less_fs_mv over 5 samples | printed | 531 to 574 mV | |
| ss, resistors and capacitors low | unit_mc | sigma_pct | at most 3.5 | 3.14 % | pass |
| ss, resistors and capacitors low | gate_low | kick_recovery_ns | at most 10 | 6.3 ns | pass |
| ss, resistors and capacitors low | gate_low | ringback_pct | at most 20 | 4.2 % | pass |
| ss, resistors and capacitors low | gate_low_loop | follower phase and gain margin | 45, 10 | 51.5 deg, 43.4 dB | pass |
| ss, resistors and capacitors low | gate_low_loop | servo_closed | 0 | 0 (on its clamp, loop gain -47.7 dB) | pass |
| ss, resistors and capacitors low | row_step | settle_ns | at most 15 | 11.6 ns | pass |
| ff, resistors and capacitors high | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 132.8, 157.9 mV | pass |
| ff, resistors and capacitors high | headroom | u_less_fs_mv over 5 samples | printed | 403 to 453 mV | |
| ff, resistors and capacitors high | unit_mc | sigma_pct | at most 3.5 | 2.83 % | pass |
| ff, resistors and capacitors high | gate_low | kick_recovery_ns | at most 10 | 2.6 ns | pass |
| ff, resistors and capacitors high | gate_low | ringback_pct | at most 20 | 4.0 % | pass |
| ff, resistors and capacitors high | gate_low_loop | follower phase and gain margin | 45, 10 | 82.9 deg, 54.8 dB | pass |
| ff, resistors and capacitors high | gate_low_loop | servo phase and gain margin | 45, 10 | 87.2 deg, 40.9 dB | pass |
| ff, resistors and capacitors high | row_step | settle_ns | at most 15 | 14.5 ns | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 96.0, 159.1 mV | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | headroom | u_less_fs_mv over 5 samples | printed | 368 to 407 mV | |
| tt, AVDD 1.7 V, DVDD 1.9 V | unit_mc | sigma_pct | at most 3.5 | 3.08 % | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | gate_low | kick_recovery_ns | at most 10 | 6.2 ns | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | gate_low | ringback_pct | at most 20 | 1.8 % | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | gate_low_loop | follower phase and gain margin | 45, 10 | 61.4 deg, 46.6 dB | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | gate_low_loop | servo_closed | 0 | 0 (on its clamp, loop gain -11.7 dB) | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | row_step | settle_ns | at most 15 | 13.3 ns | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | headroom | margin_mv, switch_margin_mv, worst of 5 samples | 50, 25 | 100.8, 186.4 mV | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | headroom | u_less_fs_mv over 5 samples | printed | 391 to 437 mV | |
| tt, AVDD 1.9 V, DVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 3.08 % | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 6.0 ns | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | gate_low | ringback_pct | at most 20 | 1.3 % | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | gate_low_loop | follower phase and gain margin | 45, 10 | 61.7 deg, 46.5 dB | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | gate_low_loop | servo_closed | 0 | 0 (on its clamp, loop gain -16.4 dB) | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | row_step | settle_ns | at most 15 | 13.0 ns | pass |

At commit 1b83986 the gate_low bench at tt did not recover from the kick within
2 mV before the load step (33.6 us), because the rail rested on DVSS and the
servo worked open loop. The floor clamp of commit fb85820 ended that (design
note "Charge kick on the gate rail").

## 8. Operating conditions

The IP is specified for a chip that holds an analog compute tile, with the IP placed beside the
tile's logic. Each supply domain reaches its board supply through one package pin, and the chip's
own decoupling on the domain sits at the pad end of its grid (`benches/supply_stated.spice`). The
whole, settling and power benches of CI run under these conditions. The board sources are taken as
ideal, which stands for a regulator with its own decoupling on a board ground plane.

The IP's signals stay on the chip. The tile's logic drives CLK, RST_N, the pattern and the code
from the logic grid through 50 Ohm with 100 ps edges, so the benches stand these sources on DVSS.
The decoder's output levels are set above DVSS through 2 kOhm, and the next stage's 1 pF on each
output returns to AVSS. Only the reference pin faces the board, with the tester's 2 uA sink and
1 pF of pin. Where these sources stood on bench ground, their return current crossed the package
and rang the whole chip against the board near 5.3 GHz at every edge (design note "Run time under
the stated supply environment").

The table below gives the environment of each domain.

| Domain | Grid, block to decoupling | Chip decoupling on the domain | Its series resistance | Package inductance | Package series resistance |
|---|---|---|---|---|---|
| AVDD | 0.2 Ohm | 500 pF to AVSS | 0.2 Ohm | 1.5 nH | 0.1 Ohm |
| AVSS | 0.2 Ohm | the same 500 pF | | 1.5 nH | 0.1 Ohm |
| DVDD | 0.2 Ohm | 1 nF to DVSS | 0.1 Ohm | 1.5 nH | 0.1 Ohm |
| DVSS | 0.2 Ohm | both 1 nF | | 1.5 nH | 0.1 Ohm |
| decoder output cells' supply | 0.2 Ohm | 1 nF to DVSS | 0.1 Ohm | 1.5 nH | 0.1 Ohm |

The values are chosen as follows.

1. Package. Each pin is one bond wire of about 1 mm of 25 um gold (1 nH) and one QFN lead with its
   board via (about 0.5 nH). The series resistance is the loss near the domains' resonances (90 to
   130 MHz), where the skin depth in gold is about 7 um and the wire loses about 0.06 Ohm, plus
   about 0.04 Ohm of lead, solder and via. At 1.6 GHz the same wire loses about 0.2 Ohm. The lower
   figure is taken because more loss would damp the rings that the IP must tolerate. No resistor
   stands across a wire.
2. Grid. About seven squares of met5 (a strap some 400 um long) lie between the block and the
   decoupling of each domain, 0.2 Ohm.
3. Analog decoupling. A chip of this kind places MOS and MIM decoupling along the analog straps of
   the tile, and 500 pF (about 0.06 mm2 of thin-oxide gate) is taken, with 0.2 Ohm for the spread
   of the capacitor and its straps.
4. Logic decoupling. The tile's logic grid holds decap fill and the capacitance of its idle cells,
   about 2 nF for some 1 mm2 of logic. The benches feed the IP's DVDD and the decoder's output cells
   from separate pins so that their power can be read apart, and the 2 nF is split between them, 1
   nF each with 0.1 Ohm. Both return through DVSS.

By estimate from these values the analog domain resonates near 130 MHz and the logic domain near
90 MHz, each at a Q of about 6. The IP adds its own damped capacitance between AVSS and DVSS (`ground_damper`,
20 pF of MIM in series with 8 Ohm of met1, 9,800 um2), because the two ground pins otherwise
resonate near 2 to 3 GHz against the capacitance that the gate rail puts between the domains (design
note "Ringing of the ground wires"). The tile's own switching current on the shared logic grid,
the substrate between AVSS and DVSS, and a second pin for any domain are not modelled.

In the CI run at 3fd6323 every whole and settling run met its rows under these conditions
(section 1), and the power run printed its supply figures, with an AVSS bounce of 45 to 76 mV and a DVSS bounce of 22 to 37 mV. The earlier runs,
with the signal sources on bench ground, are
given in the design note "Run time under the stated supply environment".
