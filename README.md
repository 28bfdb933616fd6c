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
current to OUTP or OUTN. The switch gates fall to a rail of their own (VLOW), which a replica servo
and a flipped voltage follower hold so that the on switch stays saturated over the whole swing. A
behavioural model turns the unit sigma, output impedance and noise that the benches measure into
the INL yield over 1000 arrays and into SFDR. The unit array is drawn by `layout/unit_array.py`, and
the benches simulate it extracted (capacitance only) with every other block on the schematic.

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions and the supply
environment that the benches assume, the characteristics over the corners, timing, power-up, the
gate rail's loops, the model's yield beside the published figures and the known limits. The design
notes under `doc/notes/` give the causes and fixes met on the way, and the note "Record of runs"
keeps the earlier runs and their times.

![unit array layout](doc/plots/unit_array.png)

## 1. Results

The table below gives each row's worst figure over the corners, patterns and mismatch samples that
the row names, with the unit array extracted (capacitance only) and every other block on the
schematic, and the model rows marked as model figures. The figures come from one run of `.ci/run` on
a fresh clone at commit 20cc6fb, which ended SIGNOFF OPEN with 37 of 38 rows met: the headroom row
misses and stands in `signoff/pending`.
Every transient bench (whole, settling, power) ran under the stated supplies with the tile's signals
on the chip (datasheet, section 3.3). Each run of `signoff` writes its full table to
`build/signoff/hohen_steer/spec/table.md` and `values.csv`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt: level error against lines through zero, read against AVSS | at most 0.5 LSB | 0.102 LSB | tt, pattern 2 |
| function: the same at every corner | at most 0.5 LSB | 0.118 LSB | ff, pattern 2 |
| fs_error: full scale against 510 uA, on a resistor ruler | within 3 % | 0.124 % | ff, pattern 0 |
| fs_settle: whole circuit, 0 to 255 step within 0.5 LSB, code 63 loaded inside the window | at most 18 ns | 11.34 ns | ss, pattern 2 |
| position_errors: latched units against the order table | 0 | 0 | every corner and pattern |
| capture_diff: differential move at an unchanged capture edge | at most 2 LSB | 0.072 LSB | ss, pattern 0 |
| held_move: differential move over a whole cycle with code 0 or 255 held | at most 0.5 LSB | 0.177 LSB | tt, pattern 3 |
| settling: full-scale steps against the static level, stated supplies | at most 18 ns | 12.43 ns | ss |
| bias_kick: VBP or VBC excursion 18 ns after a step, against AVDD | at most 0.05 LSB | 0.0068 LSB | ss |
| inl: systematic differential INL, pattern 0 | at most 0.25 LSB | 0.00024 LSB | ss |
| dnl: systematic differential DNL, pattern 0 | at most 0.25 LSB | 1.2e-5 LSB | ss |
| unit_sigma: unit current mismatch, 4 seeds | at most 3.5 % | 2.85 % | tt, seed 1 |
| yield: model INL yield, best of four, 1000 arrays at the measured sigma (model) | at least 85 % | 98.5 % | tt, sample 1 |
| sfdr: median model SFDR, best of four (model, stretch) | at least 60 dB | 64.71 dB | tt, sample 1 |
| load_noise: loads' noise density in the model's noise run over 4kTR | 0.9 to 1.1 | 0.9999 | tt, both samples |
| agreement: model against transistors on maximum INL, 10 arrays | at most 0.1 LSB | 0.00022 LSB | tt, sample 9 |
| step_check: code steps of the swept array against the currents fed to the model | at most 0.5 % | 0.0034 % | tt, sample 8 |
| psrr: differential rejection at code 128, 3 seeds a corner | at least 40 dB | 50.3 dB | ss, seed 2 |
| psrr_se: single-ended rejection at code 128 | at least 20 dB | 22.5 dB | ss, seed 2 |
| headroom: least of 256 sources and cascodes, codes 0, 128 and 255, 5 seeds a corner | at least 50 mV | 45.0 mV, missed | ss, seed 1 |
| switch_margin: least of 256 on switches, the same codes and seeds | at least 25 mV | 60.6 mV | ff, seed 4 |
| gate_low_startup: rail after power-up | at most 5 mV | 0.0054 mV | ss |
| gate_low_stability: ring-back after a 10 uA load step | at most 20 % | 2.75 % | ff |
| gate_low_kick: rail back within 2 mV after the 1.75 pC kick | at most 10 ns | 6.9 ns | ss |
| gate_low_follower_phase: follower's phase margin, 3 seeds a corner | at least 45 degrees | 65.1 degrees | ss, seed 3 |
| gate_low_follower_gain: follower's gain margin, 3 seeds a corner | at least 10 dB | 68.8 dB | ss, seed 2 |
| gate_low_servo_phase: servo's phase margin in the first closed draw, 3 samples at ff | at least 45 degrees | 118.4 degrees | ff, sample 2 |
| gate_low_servo_gain: servo's gain margin from the same draws | at least 10 dB | 41.0 dB | ff, sample 2 |
| avdd_drop: AVDD drop across the drawn straps | at most 1 mV | 0.014 mV | |
| decoder_bench: mismatches over 1024 code and pattern pairs | 0 | 0 | |
| decoder_reset: decoder outputs unknown after reset, Icarus | 0 | 0 | |
| setup_slack: routed decoder, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.091 ns | slow corner |
| hold_slack: the same | at least 0 ns | 9.134 ns | |
| route_violations: detailed-route DRC, antenna and unrouted nets | 0 | 0 | |
| power: both supplies at 50 MS/s, decoder included | at most 3 mW | 2.363 mW | tt |
| latch_setup: latch setup to the row clock's falling edge | at most 0.5 ns | 0.478 ns | ss |
| latch_hold: latch hold after that edge | at most -0.2 ns | -0.241 ns | ss |
| row_clock_buffer: row clock buffer delay with its eight latches | at most 0.25 ns | 0.219 ns | ss |
| latch_load: charge into a transparent latch's input over DVDD | at most 3.5 fF | 3.38 fF | ss |

In the same run `signoff run signoff/unit_array.toml` ended SIGNOFF PASS. All six planted fault
entries of the DAC configuration were caught: the reversed rotation by the decoder bench, the reset
that leaves the pattern register unassigned by the reset test, the VBP decoupling on AVSS by
psrr_se, the unit source at a quarter of its area by unit_sigma and by the model's yield, and the
servo's compensation cut to 1 x 1 um by gate_low_servo_gain. pytest passed 752 tests. The power
bench printed 1.131 mW from AVDD, 0.480 mW from the IP's DVDD and 0.751 mW for the decoder from
OpenSTA (0.339 mW logic, 0.413 mW output cells), with an AVSS bounce of 40.9 mV and a DVSS bounce
of 20.2 mV.

Rows that are not met or not built yet stand in `signoff/pending` with their reasons, and `make
test` prints it: the least unit's headroom misses the project's 50 mV row at ss (and at ss, 100 C,
AVDD 1.7 V among the crossings), two findings of the model benches are open, and CI takes longer
than the specification's 30 min aim. The datasheet's section 11 lists each of them.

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
| `make build` | builds the venv, the order table, the d_cosim library, the array's GDS, the decoder through the OpenROAD flow and its power from OpenSTA |
| `make flow` | the decoder through the stock OpenROAD flow on sky130hd into `build/flow`: 755 cells, 5,393 um2 at 73 % of the core, 3.6 min on two cores in the CI run at ae62f09 |
| `make power` | a gate-level Icarus run of the routed decoder under the power bench's codes, and OpenSTA's power at tt into `build/power` |
| `make test` | builds, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make demo` | whole circuit at tt under pattern 0, and a plot of OUTP and OUTN in `doc/plots/whole_tt.png` (the committed plot is from the CI run at e427406) |
| `make layout` | draws the unit array into `build/gds/unit_array.gds` |
| `make static-patterns` | static sweep under each of the four patterns at tt |
| `make plots` | the datasheet's runs (static, settling, psrr, gate_low, model) and its plots in `doc/plots/`, about 14 min on two cores |
| `make crossings` | runs the short benches at the crossings of the ranges, outside CI |
| `python3 -m model` | model yield and SFDR at a given sigma, Z_u, loads and noise (`--help`), by default at the published 3.5 % |

Both `make demo` and `make test` set up the venv from `requirements.txt` themselves. `.ci/run`
installs the system packages that the build uses (make, g++, patch, python3-venv, time), checks
for each tool and calls `make test`. The build machine must hold ngspice 45 with Verilator support
for d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, KLayout and its Python module, Magic, Netgen and
`signoff`.

## 4. CI time

The CI run at 20cc6fb took 79.3 min (4758 s) on 8 cores with an empty HOME and nothing else
running, and exited 0. That is over the specification's 30 min aim and the plan's 45 min bound, and
it is listed as `ci-time` in `signoff/pending`. The twelve whole-circuit runs take most of it, three
at a time as memory allows (design note "Record of runs", section 1, and design note "Run time under
the stated supply environment").

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `layout/` | unit array drawing, its picture, u-net load and AVDD drop readers |
| `rtl/` | decoder and its d_cosim wrapper |
| `flow/` | the decoder's flow configuration, constraints and figures script |
| `power/` | the decoder's activity bench and OpenSTA power script |
| `benches/` | ngspice decks and the parts they share |
| `model/` | behavioural model and unit order table |
| `measure/` | figures from bench results, loop margins, datasheet plots |
| `signoff/` | configurations of the DAC and the drawn array, locked limits, pending list |
| `crossings/` | configuration of the crossings, outside CI |
| `tests/` | pytest tests, the decoder and reset testbenches, planted faults, test cases |
| `doc/` | datasheet, review table, design notes, plots |
