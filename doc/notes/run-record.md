# Record of runs

The README gives the figures of the last full CI run and the datasheet gives
the IP's characteristics. This note keeps the runs behind them, their times and
the earlier records that the README used to hold.

## 1. CI run at 20cc6fb

The run was `.ci/run` on a fresh clone at commit 20cc6fb, with the locked limits
beside it, an empty HOME and nothing else running. It took 79.3 min (4758 s) on
8 cores, exited 0 and ended SIGNOFF OPEN: 37 of 38 rows met, the headroom row
missed at ss (45.0 mV against 50 mV, on `signoff/pending`), and all 6 planted
faults caught; the unit array's configuration ended SIGNOFF PASS. pytest passed
752 tests. The rows took 69.4 min and the faults 221 s. The twelve whole runs,
390 ns each, ran three at a time from about 14:05 to 14:51 on the machine's
clock, 10 to 12 min each. The headroom benches, 30 runs of about 80 s and
1.7 GB each, ran at the end of the rows.

## 1a. CI run at ae62f09

The run was `.ci/run` on a fresh clone at commit ae62f09, with the locked limits
beside it, an empty HOME and nothing else running. It took 69.3 min (4155 s) on
8 cores, exited 0 and ended SIGNOFF PASS: all 36 rows met and all 5 planted
faults caught; the unit array's configuration ended SIGNOFF PASS. Every
transient bench (whole, settling, power) ran under the stated supplies with the
tile's signals on the chip, the decoder's supply load and the routed decoder's
output cells. The time was spent as follows.

| Step | Time |
|---|---|
| packages and build, with the OpenROAD flow (218 s) and the decoder's power | about 4.4 min |
| pytest, 706 tests | 125 s |
| rows of the DAC configuration | 59.2 min |
| planted faults of the DAC configuration | 3.3 min |

The twelve whole runs, each 370 ns long with the four start-up cycles, ran
three at a time as memory allows (6.3 GB each), 10 to 12 min each and 44 min
in all, and settling and power took about 7 min each after them. The bench
row_step was not run, because no row reads it.

## 1b. CI run at e427406

The CI run at e427406, before the decoder's sign-off, took 45.9 min, exited 0
and ended SIGNOFF OPEN on the power, reset and flow rows alone: build about
1 min, pytest 78 s, rows 40.9 min, faults 3.0 min, the whole runs four at a
time in three rounds of about 10 min. The model bench took 93 s of ngspice CPU
a sample and the agreement bench 39 to 71 s a sample.

A configuration of the model bench and the yield row alone, run at commit
5bd30a0 with the planted fault that draws the unit source at a quarter of its
area, gave a yield of 55.6 % and 56.7 % in its two samples.

## 2. Earlier CI run at 3fd6323

In the CI run at 3fd6323 every whole and settling run met its rows under the
stated supplies, and the power run printed its supply figures, with an AVSS
bounce of 45 to 76 mV and a DVSS bounce of 22 to 37 mV. The runs before it,
with the signal sources on bench ground, are recorded in the design note "Run
time under the stated supply environment". There a whole run took 28 to 32 min.

## 3. Run times of single benches

One static sweep takes 46 to 75 s of CPU at tt, ss and ff in one pass and holds
about 1.7 GB (design note "Run time of the static sweep"). The model's 1000
arrays with SFDR under four patterns take about 1 s on one core. ngspice holds
the kit's binned model cards for every transistor instance, so a whole run holds
about 5.3 GB, 6.3 GB with the routed decoder's buf_4 output cells, and `make
test` lets `signoff run` use three cores (design note "Memory and length of a
whole-circuit run").

The runs made for the datasheet took the times below on this machine, with
other work sharing it. Each ran at commit 6dd5fda but `make plots`, which ran at
b1a1815 on the same circuit and drew the same plots to the byte.

| Command | Wall time |
|---|---|
| `signoff sim signoff/hohen_steer.toml static --corner tt --at psel=0,1,2,3 -j 2` | 1.3 min, 32 to 39 s of CPU a sweep |
| `signoff sim signoff/hohen_steer.toml settling --corner ss` | 8.1 min |
| `signoff sim signoff/hohen_steer.toml psrr --corner tt,ss,ff` | 2.0 min for nine samples |
| `signoff sim signoff/hohen_steer.toml model --corner tt --samples 2` | 3.5 min, 94 and 107 s of CPU |
| `signoff sim signoff/hohen_steer.toml whole --corner tt,ss,ff --at psel=0 -j 2` | 19.1 min for three runs, two at a time |
| `signoff sim signoff/hohen_steer.toml headroom gate_low gate_low_loop unit_mc static --corner tt,ss,ff -j 2` | 7.3 min |
| `make plots`: static, settling, psrr, gate_low and model runs, then the plots | 13.4 min, of which the plots took 2.0 min |

## 4. Static sweep under the four patterns

The static sweep under each of the four patterns at tt (`make static-patterns`,
extracted array) gave the same INL and DNL under every pattern, because with
identical units and no resistance in the extraction the pattern cannot move the
systematic transfer.

| Commit | INL | DNL |
|---|---|---|
| fb85820 | 9.95e-5 LSB | 4.8e-6 LSB |
| 6dd5fda | 1.27e-4 LSB | 6.2e-6 LSB |

## 5. Crossings

The headroom figures of this section read one probe unit a sample, before the
headroom benches read every unit, and the servo figures come from the loop
bench before it drew seeds until the servo closes. The least-unit figures at
the crossings are in the design note "Least-unit headroom", and the servo's in
the design note "Gate rail loops and margins with mismatch", section 3.

The short bench of each block was run once on the schematic at the crossings of
the specification's ranges, from `crossings/hohen_steer_crossings.toml`. That
configuration has corners of its own, because resistor and capacitor corners
against transistors are not corners of the project's configuration, and it lies
outside `signoff/`, so CI does not run it. The decks of these benches tie AVSS
and DVSS together.

The headroom, gate_low and gate_low_loop benches ran by `signoff sim` of each
bench and crossing on the rail generator with its four-unit replica and
reference, headroom with five mismatch samples a crossing. They ran at commit
0bcc648 for gate_low_loop, 05a0e35 for gate_low, which adds the 1.75 pC kick and
the 10 uA step, and 7c9b805 for headroom, whose VBC branch has four unit copies.
Psrr and unit_mc ran at commit dedea79 and row_step at 9ba6421, before that
change, and were not run again.

The table below gives each figure against the limit of its row. The row_step
limit is the 15 ns aim of the one-row bench, not the specification's settling
row, which holds at ss on the whole circuit. The servo regulates at three
crossings and has its margin rows there. Elsewhere it rests on its clamp and the
table gives its loop gain. At ss, 100 C and AVDD 1.7 V the headroom row missed
with a single VBC copy (-16.9 mV at commit 0bcc648) and is met since the VBC
branch was rebuilt (design note "VBC mismatch"). The row_step miss comes from
the rail's kick (design note "Charge kick on the gate rail").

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
