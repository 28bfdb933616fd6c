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
| 3. As 2, with the one-shot 2 ps longer (decoder_top), so the ramp holds at 1 for 2 ps before it falls, and without the end-point port | ss 1, ss 2, tt 0, tt 1, ss 3 | see the table below |

Attempt 1a shows that the stops need the B source's dependence on the ramps; attempt 2 shows that a
stop follows the instant where a ramp ends and a new event starts the next one, not the sign or the
corners of the draw. In attempts 1 and 2 two time points meet there that are computed apart: the
end of one ramp (an event time plus the ramp time) and the next event (the clock's threshold
crossing plus a bridge delay, or the end of another port's ramp). That two such points within
rounding of each other leave the step of 6.25e-22 s is the reading that fits these runs; ngspice's
log names no node, and its source was not read. Attempt 3 keeps them 2 ps apart. The draw's half-height width grows
from decoder_edge to decoder_edge plus 2 ps (1.3 %), and its height is scaled down so that its
charge stays decoder_ceff times DVDD; `tests/test_decoder_supply.py` holds the charge of each rising
edge within 0.2 % at 1.7 and 1.9 V and sees a planted falling-edge one-shot.

The attempt-3 runs gave these figures (function error, full-scale settling, capture difference):

| Run | function (LSB) | fs_settle (ns) | capture_diff (LSB) |
|---|---|---|---|
| ss, pattern 1 | 0.0832 | 11.63 | 0.0799 |
| ss, pattern 2 | 0.0843 | 11.65 | 0.0801 |

## Fix

`benches/decoder_cosim.spice` draws the load of attempt 3. The whole set of runs is CI's; the README
names the CI run at which all twelve whole runs ran through.
