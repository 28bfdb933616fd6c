# Whole-circuit runs stopped by the decoder's supply load

## What failed

`.ci/run` on a fresh clone of commit eb7f933, with the locked limits beside it and an empty HOME,
ran for 64.4 min on 8 cores and exited 2. pytest passed 706 tests. `signoff run
signoff/hohen_steer.toml` ended SIGNOFF FAIL with 30 of 36 spec items passed and all 5 fault
entries caught. Every new row of the decoder's sign-off was met, but the six rows of the whole bench
gave no value, because 8 of its 12 runs stopped with "Timestep too small" (ngspice, timestep
6.25e-22 s, "cause unrecorded"). Main's tree was then set back to the circuit of the last green CI
run for one round (commit ffbe6b7), and the work came back with the revert of that commit.

| Run | Stopped at (ns) | CLK edge before it |
|---|---|---|
| tt, pattern 0 | 310.30 | rising, 310 ns |
| tt, pattern 1 | 230.30 | rising, 230 ns |
| tt, pattern 2 | 110.19 | rising, 110 ns |
| ss, pattern 0, 2, 3 | 200.50 | falling, 200 ns |
| ss, pattern 1 | 120.46 | falling, 120 ns |
| ff, pattern 0 | 170.29 | rising, 170 ns |

## Cause

The load as eb7f933 drew it was a triangle, the difference of two ramps of the bridged clock, the
second started one output transition time (decoder_edge, 0.155 ns) later by a second bridge, and
clipped at zero by `max()` where the falling edge made it negative. Every stop fell where one of
those ramps ended or turned: the peak of the triangle near +0.30 ns after a rising edge, or the end
of the clipped part near +0.46 to +0.50 ns after a falling edge.

Attempts, each `signoff sim` of whole (schematic, extracted array, one thread) at one corner and
pattern, in the order they were made:

| Load | Runs | Result |
|---|---|---|
| 1. Same two ramps, both falling together so nothing is clipped; draw sin(pi*d/2)^2 of their difference d, smooth at start, peak and end; a third bridge port placing a time point at the end | tt 2, ff 0, ss 0, ss 1, tt 1 | tt 2, ff 0 and ss 0 ran through; ss 1 stopped at 240.29 ns and tt 1 at 100.30 ns, both at the end of the falling ramps after a falling edge, where the draw is zero |
| 1a. As 1, Bsupply taken out (plain ngspice on the run's deck with the sign-off's `.spiceinit`) | ss 1 | ran through |
| 1b. As 1, `.option method=gear` (the same way) | ss 1 | stopped at 310.18 ns, in a rising edge's draw |
| 2. One ramp: a digital one-shot (early copy of the clock and not the late copy, which is delayed on its rising edge only) ramped by one bridge, turning at the instant its ramp reached 1; a second port placing a time point at the end | ss 1, tt 1, tt 0 | tt 1 ran through; ss 1 stopped at 150.32 ns and tt 0 at 270.31 ns, both at the ramp's turn |
| 3. As 2, with the one-shot 2 ps longer (decoder_top), so the ramp holds at 1 for 2 ps before it falls, and without the end-point port | ss 1, ss 2, ss 3, tt 1, tt 0 | ss 1, ss 2, ss 3 and tt 1 ran through; tt 0 stopped at 290.32 ns, 8 ps after the ramp's turn |
| 3a. As 3, Bsupply replaced by an independent PULSE current source of the same trapezoid at the clock's period (plain ngspice, as 1a) | tt 0 | ran through |
| 3b. As 3, the ramp four times longer; and as 3, a linear G source on the ramp in place of Bsupply (as 1a) | tt 0 | stopped by hand unfinished, to free the cores for attempt 4 |
| 4. No bridge in the draw: two copies of CLK against DVSS, delayed 100 ps and decoder_edge more by matched lossless lines (T elements), each through a smooth step between 0.3 and 0.7 DVDD; draw = S(early) * (1 - S(late)) | tt 0, ff 0, ss 1 | tt 0 stopped at 1.25 ps and ff 0 at 0.287 ns ("trouble with node iref"); ss 1 stopped by hand |
| 5. No bridge and no line: CLK against DVSS through the same smooth step s, and x following s through a first-order lag of time constant decoder_tau (decoder_edge over ln 2) held on a 1 pF capacitor; draw = decoder_ceff * DVDD / decoder_tau times (s - x) where s leads | tt 0, ss 1, ff 0 | all ran through; see the table below |

Attempts 1a and 3a show that the stops need a draw controlled from the bridges' outputs: the same
current from an independent source, or no draw, ran through. Every stop fell where a bridge ramp
of the draw ended or turned, or within 10 ps of it. ngspice's log names no node, and its source was
not read, so which step of the mixed-mode solution fails is not known. The lines of attempt 4
stopped the runs at their start, and why was not looked into.

Attempt 5 reads only analog nodes and has no delay element. Its draw is the rate at which x rises,
so its charge over a rising edge is decoder_ceff times DVDD whatever the clock edge's shape, as
long as x has settled since the edge before (10 ns is 45 time constants). On a falling edge s falls
first and the draw stays zero. The draw rises with the clock's edge and decays with decoder_tau,
so its half-height width is about decoder_edge and its peak about 14.5 mA at 1.8 V, against 24 mA
for the triangle; it starts at the clock's edge rather than 0.1 ns after it. `tests/test_decoder_supply.py`
holds the charge of each rising edge within 0.2 % at 1.7 and 1.9 V (3.76463 pC against 3.76506 pC
at 1.8 V from the second edge on, 3.77117 pC at the first) and sees a planted falling-edge draw.

The runs of attempt 5 gave these figures:

| Run | function (LSB) | fs_error (%) | fs_settle (ns) | capture_diff (LSB) |
|---|---|---|---|---|
| tt, pattern 0 | 0.0755 | 0.0125 | 10.79 | 0.0820 |
| ss, pattern 1 | 0.0819 | 0.0807 | 11.62 | 0.0804 |
| ff, pattern 0 | 0.0875 | 0.1169 | 9.08 | 0.0869 |

## Fix

`benches/decoder_cosim.spice` draws the load of attempt 5. The whole set of runs is CI's; the README
names the CI run at which all twelve whole runs ran through.
