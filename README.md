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
 | input register, control  |                  |   | GP, GN (DVSS to ~1.1 V)    |
 | level, 3-to-7 row and    |   CLK (falling)  | switch_pair x256 ---> OUTP, OUTN
 | column thermometers,     |----------------->|   ^ u000 ... u377             |
 | cyclic pattern mux       |                  | unit_array 16 x 16 <- VBP, VBC |
 +--------------------------+                  |               bias_gen         |
                                               | out_load: 2 x 1 kOhm res_high_po
                                               +--------------------------------+
```

The decoder samples the code and pattern on the rising edge of CLK. Each unit's reduced-swing latch
retimes its control on the falling edge and drives a pair of lvt PMOS switches, which steer the unit
current to OUTP or OUTN. Code 0 puts all 256 units on OUTN. The spare unit (row 7, column 7 of the
quadrant that holds the highest level) is never turned on, so the full scale on OUTP is 255 units
under every pattern.

## 1. Results

The table below gives the first-cut figures, each the worst over the corners, patterns and mismatch
samples that its row names. They come from the schematic (no block is drawn yet) in one run of
`.ci/run` (`make test`, `signoff run signoff/hohen_steer.toml`) on a fresh clone at commit 8e09810,
which ended SIGNOFF OPEN. Each run of `signoff` writes the full table to
`build/signoff/hohen_steer/spec/table.md` and `values.csv`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt: level error against lines through zero, each pattern | at most 0.5 LSB | 0.018 LSB | tt |
| function: the same at every corner | at most 0.5 LSB | 0.071 LSB | ff, pattern 1 |
| fs_error: full scale against 510 uA, on a resistor ruler | within 3 % | 0.032 % | ss |
| inl: systematic differential INL, pattern 0 | at most 0.25 LSB | 0.0011 LSB | ff |
| dnl: systematic differential DNL, pattern 0 | at most 0.25 LSB | 4.3e-5 LSB | ff |
| unit_sigma: unit current mismatch, 4 seeds | at most 3.5 % | 2.96 % | tt |
| psrr: differential rejection at code 128, 3 seeds a corner | at least 40 dB | 55.6 dB | ss |
| psrr_se: single-ended rejection at code 128 | at least 20 dB | 24.5 dB | ss |
| headroom: source and cascode above saturation | at least 50 mV | 129 mV | ss |
| settling: full-scale steps to 0.5 LSB of the held level | at most 18 ns | 16.8 ns | ss |
| decoder_bench: mismatches over 1024 code and pattern pairs | 0 | 0 | |

The power bench printed 0.93 mW on AVDD, 0.46 mW on the core's DVDD and 0.12 mW in the decoder's
output cells at tt in the same run. The power row itself waits for the decoder logic's own power.
A sweep of all four patterns in one run, made on the schematic while the array was designed, gave
the same static INL (0.0008, 0.0009 and 0.0011 LSB at tt, ss and ff) and DNL (4e-5 LSB); CI sweeps
pattern 0 only, because without mismatch or gradient the patterns only permute identical units.
`make static-patterns` sweeps the four at tt.

Rows that are not met or not built yet are listed with their reasons in `signoff/pending`, which
`make test` prints. The model rows (yield, agreement, the stretch row sfdr), the power total, the
decoder's reset test and flow, three of the four planted faults and the drawn array are not built
yet.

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
| `make test` | builds the order table, the d_cosim library and the decoder bench, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs what the tests use and calls `make test`. It needs ngspice 45 with Verilator
support for d_cosim, Verilator, the sky130A PDK under `$PDK_ROOT` and `signoff`.

## 4. Run times

One run of each bench at one corner took the CPU time below on the build machine. The whole CI run
above took 48 min 44 s on 8 cores (136 min of CPU), with three simulations at a time.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| whole (480 ns transient, about 8,800 transistors, 6.7 GB) | 6.5 to 9.5 min | 12 |
| settling (2.1 us transient) | about 6 min | 1 |
| power (360 ns transient) | about 6 min | 1 |
| static (256-point DC sweep, one pattern) | 7.2 min at tt; ff took about twice tt in earlier runs | 3 |
| unit_mc, psrr, headroom | under 10 s | 4, 9, 3 |
| decoder (Verilator build and run) | about 11 s | 1 |

A whole-circuit run holds about 6.7 GB, so `make test` lets `signoff run` use three cores.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `rtl/` | decoder and its d_cosim wrapper |
| `benches/` | ngspice decks and the parts they share |
| `model/` | unit order table, measurement functions, plots |
| `signoff/` | configuration, locked limits, pending list |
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
