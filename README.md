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
replica of one unit and its on switch, with its drain held at the full-scale output by res_high_po
resistors, sets the rail through a slow servo so that U sits about 0.33 V above the top of the
output swing. The on switch then stays saturated over the whole swing at every corner. A flipped
voltage follower on 40 pF of MIM holds the rail against the 1.9 pC that a full-scale step puts on it.
Where the replica would ask for a rail below DVSS (ss, and tt at the edge), the rail rests on DVSS.
Each gate's reduced-swing high level carries a 50 nA sink, so that it is defined at DC and equals
the level within a cycle.

The unit array is drawn by `layout/unit_array.py` (klayout.db) as four 8 x 8 quadrants inside a
ring of 68 dummy units, 18,836 um2 in all, with the u routes on met3 in the column channels and an
AVDD mesh on met4 and met5 fed from both sides. The benches simulate it extracted (capacitance
only), and every other block stays schematic with estimated wire loads.

![unit array layout](doc/plots/unit_array.png)

## 1. Results

The whole-circuit rows below come from one run of `.ci/run` on a fresh clone at commit a31686e,
with the unit array extracted (capacitance only) and every other block on the schematic. Each
figure is the worst over the corners and the four patterns. That run had not finished its static,
settling and short benches when these figures were taken, so the remaining rows give the single
runs of `signoff sim` named beside them. Each run of `signoff` writes its full table to
`build/signoff/hohen_steer/spec/table.md` and `values.csv`.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| function_tt: level error against lines through zero | at most 0.5 LSB | 0.080 LSB | tt | CI, a31686e |
| function: the same at every corner | at most 0.5 LSB | 0.089 LSB | ff | CI, a31686e |
| fs_error: full scale against 510 uA, on a resistor ruler | within 3 % | 0.068 % | ff | CI, a31686e |
| fs_settle: 0 to 255 step within 0.5 LSB, from the falling edge | at most 18 ns | 11.37 ns | tt | CI, a31686e |
| position_errors: latched units against the order table | 0 | 0 | every corner | CI, a31686e |
| inl: systematic differential INL, pattern 0 | at most 0.25 LSB | 0.00017 LSB | tt | static at tt, extracted, a31686e |
| dnl: systematic differential DNL, pattern 0 | at most 0.25 LSB | 8.6e-6 LSB | tt | static at tt, extracted, a31686e |
| headroom: source and cascode above saturation | at least 50 mV | 128 mV | ss | headroom, schematic, dedea79 |
| switch_margin: on switch at the top of the swing | at least 25 mV | 67 mV | ff | headroom, extracted, a31686e |
| unit_sigma: unit current mismatch, 4 seeds | at most 3.5 % | 3.08 % | tt | unit_mc, schematic, dedea79 |
| psrr: differential rejection at code 128 | at least 40 dB | 62.6 dB | ss | psrr, schematic, dedea79 |
| psrr_se: single-ended rejection at code 128 | at least 20 dB | 22.6 dB | ss | psrr, schematic, dedea79 |
| gate_low_kick: rail back within 2 mV after a full-scale kick | at most 10 ns | 33.6 us | tt | gate_low, schematic, a31686e |
| avdd_drop: AVDD drop across the drawn straps | at most 1 mV | 0.014 mV | | avdd_drop, drawn array |
| u_wire: u-net wiring inside the array | at most 20 fF | 13.7 fF | | unit_array configuration |

The drawn array passes DRC in both decks and LVS (512 devices, 259 ports), and its planted cascode
gate fault fails LVS, in `signoff run signoff/unit_array.toml` on the layout branch before the
merge. The settling row at ss and the bias_kick row were last run with the first-cut switch and
the schematic array (16.95 ns and 0.0002 LSB). The gate_low_kick row misses at tt, where the rail
rests on DVSS (design note "Charge kick on the gate rail"). Rows that are not met or not built yet
stand in `signoff/pending` with their reasons, and `make test` prints it. The model rows, the power
total, the decoder's reset test and flow, and the unit-area fault are not built yet.

## 2. Sign-off

The project needs the `signoff` command, which is installed on the build machine and is not part of
this repository. It runs every bench of `signoff/hohen_steer.toml` at the corners and mismatch
samples that the locked rows of `signoff/hohen_steer.limits.toml` name, and judges each figure. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list.

## 3. Use

The following commands are provided.

| Command | Action |
|---|---|
| `make demo` | whole circuit at tt under pattern 0, and a plot of OUTP and OUTN in `doc/plots/whole_tt.png` |
| `make test` | builds the venv, the order table, the d_cosim library and the array's GDS, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws the unit array into `build/gds/unit_array.gds` |
| `make crossings` | runs the short benches at the crossings of the ranges (section 6), outside CI |
| `make static-patterns` | static sweep under each of the four patterns at tt |

Both `make demo` and `make test` set up the venv from `requirements.txt` themselves. `.ci/run`
installs the system packages that the build uses (make, g++, patch, python3-venv), checks for each
tool and calls `make test`. The build machine must hold ngspice 45 with Verilator support for
d_cosim, Verilator, the sky130A PDK under `$PDK_ROOT`, KLayout's Python module, Magic, Netgen and
`signoff`.

The DC and AC benches (static, psrr, unit_mc, headroom) leave the 256 latches out, because a latch
is bistable at an operating point. Each gate driver is driven instead by two bench sources at 0 or
DVDD through 10 kOhm, chosen by the code. The `row_step` bench holds eight real latches beside one
such stand-in slice in one transient, and their gate levels agree within 0.004 mV at tt, ss, ff and
the crossings (design note "Stand-in gate drive"). The static sweep also holds the drivers' gate
rail at the level that an operating point with the real rail gives, because the rail's DC load does
not depend on the code. The transient benches (whole, settling, power) carry every latch, and reach
ground through separate AVSS and DVSS pins, each with its own grid, bond wire and lead.

## 4. Run times

One run of each bench at one corner took about the time below on the build machine, with three
simulations at a time. The CI run at a31686e took more than 55 min on 8 cores before reaching its
static sweeps, so CI is over its 45 min aim.

| Bench | Time a run | Runs in CI |
|---|---|---|
| whole (480 ns transient, about 9,000 transistors, 7.2 GB) | about 12 min wall | 12 |
| static (256-point DC sweep, one pattern) | 16 min 55 s of CPU at tt | 3 |
| settling (300 us transient with holds) | 4 min 39 s of CPU at ss, first-cut switch | 1 |
| power (360 ns transient) | 9 min 27 s of CPU at tt, first-cut switch | 1 |
| unit_mc, psrr, headroom, gate_low | under 1 min | 4, 9, 3, 3 |
| decoder (Verilator build and run) | about 11 s | 1 |

A whole-circuit run holds about 7.2 GB, so `make test` lets `signoff run` use three cores.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `layout/` | unit array drawing, its picture, u-net load and AVDD drop readers |
| `rtl/` | decoder and its d_cosim wrapper |
| `benches/` | ngspice decks and the parts they share |
| `model/` | unit order table, measurement functions, plots |
| `signoff/` | configurations of the DAC and the drawn array, locked limits, pending list |
| `crossings/` | configuration of the crossings, outside CI |
| `tests/` | pytest tests, the decoder testbench, test cases |
| `doc/` | review table, design notes, plots |

## 6. Crossings

The short bench of each block was run once on the schematic at the crossings of
the specification's ranges, by `signoff run crossings/hohen_steer_crossings.toml`
(the command of `make crossings`) at commit dedea79. That configuration has
corners of its own, because resistor and capacitor corners against transistors
are not corners of the project's configuration, and it lies outside `signoff/`,
so CI does not run it. The psrr and unit_mc benches, whose mismatch samples that
run took at tt only, were run at each crossing by `signoff sim` of the same
configuration and commit. The run ended SIGNOFF FAIL on the rows gate_low_kick
and row_settling.

The table below gives each figure against the limit of its row. The row_settling
limit is the 15 ns aim of the one-row bench `row_step`, not the specification's
settling row, which holds at ss on the whole circuit. The misses and their causes
are in the design note "Charge kick on the gate rail".

Headroom, psrr and unit_mc ran at commit dedea79. The gate_low and row_step
benches were run again at commit 1b83986, which removed a resistor on the rail
follower's node that had slowed the rail; their figures below are from that run,
and row_step at tt, ss, 100 C, ff, 0 C and ss with low resistors was lost to a
shared run folder and is not listed.

| Crossing | Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|---|
| ss, 100 C, AVDD 1.7 V | headroom | margin_mv | at least 50 | 67 mV | pass |
| ss, 100 C, AVDD 1.7 V | headroom | switch_margin_mv | at least 25 | 129 mV | pass |
| ss, 100 C, AVDD 1.7 V | psrr | rejection_db, se_rejection_db | 40, 20 | 62.3, 20.3 dB | pass |
| ss, 100 C, AVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 2.69 % | pass |
| ss, 100 C, AVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 18.6 ns | miss |
| ff, 0 C | headroom | margin_mv, switch_margin_mv | 50, 25 | 143, 175 mV | pass |
| ff, 0 C | psrr | rejection_db, se_rejection_db | 40, 20 | 65.4, 25.8 dB | pass |
| ff, 0 C | unit_mc | sigma_pct | at most 3.5 | 3.30 % | pass |
| ff, 0 C | gate_low | kick_recovery_ns | at most 10 | 3.5 ns | pass |
| ff, 100 C, AVDD 1.7 V | headroom | margin_mv, switch_margin_mv | 50, 25 | 169, 63 mV | pass |
| ff, 100 C, AVDD 1.7 V | psrr | rejection_db, se_rejection_db | 40, 20 | 65.2, 25.0 dB | pass |
| ff, 100 C, AVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 2.83 % | pass |
| ff, 100 C, AVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 13.7 ns | miss |
| ff, 100 C, AVDD 1.7 V | row_step | settle_ns | at most 15 | 7.9 ns | pass |
| ss, resistors and capacitors low | headroom | margin_mv, switch_margin_mv | 50, 25 | 128, 316 mV | pass |
| ss, resistors and capacitors low | unit_mc | sigma_pct | at most 3.5 | 3.14 % | pass |
| ss, resistors and capacitors low | gate_low | kick_recovery_ns | at most 10 | 4.7 ns | pass |
| ff, resistors and capacitors high | headroom | margin_mv, switch_margin_mv | 50, 25 | 171, 178 mV | pass |
| ff, resistors and capacitors high | unit_mc | sigma_pct | at most 3.5 | 2.83 % | pass |
| ff, resistors and capacitors high | gate_low | kick_recovery_ns | at most 10 | 12.9 ns | miss |
| ff, resistors and capacitors high | row_step | settle_ns | at most 15 | 12.4 ns | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | headroom | margin_mv, switch_margin_mv | 50, 25 | 138, 123 mV | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | unit_mc | sigma_pct | at most 3.5 | 3.08 % | pass |
| tt, AVDD 1.7 V, DVDD 1.9 V | gate_low | kick_recovery_ns | at most 10 | 13.2 ns | miss |
| tt, AVDD 1.7 V, DVDD 1.9 V | row_step | settle_ns | at most 15 | 12.3 ns | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | headroom | margin_mv, switch_margin_mv | 50, 25 | 144, 140 mV | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | unit_mc | sigma_pct | at most 3.5 | 3.08 % | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | gate_low | kick_recovery_ns | at most 10 | 4.7 ns | pass |
| tt, AVDD 1.9 V, DVDD 1.7 V | row_step | settle_ns | at most 15 | 11.2 ns | pass |

Without the follower resistor the gate_low bench at tt no longer recovers from
the kick within 2 mV before the load step (33.6 us) and reads a start-up error
of 1.0 mV, so the gate_low_kick row is open at tt as well.
