# Run time under the stated supply environment

## 1. Finding

With every domain on its package pin and the chip's decoupling (README, operating conditions), a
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
8 cores. No limit was eased and the environment was not damped to shorten the run.
