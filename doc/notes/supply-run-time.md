# Run time under the stated supply environment

## 1. Finding

With every domain on its package pin and the chip's decoupling (README, operating conditions), a
whole-circuit run takes about three to four times as long as with 10 Ohm across the ground wires.
The table below gives the runs of `signoff sim` on this machine, schematic except the extracted
array, with one or two of these runs and up to three runs of other work sharing the 8 cores.

| Bench | Corner | Commit | Wall | CPU | Memory |
|---|---|---|---|---|---|
| whole, pattern 0 | tt | 91191d7 | 27.9 min | 1,676 s | 5.32 GB |
| settling | ss | 91191d7 | 16.7 min | 1,003 s | 5.28 GB |
| settling | ss | 0257ba2 | 17.8 min | 1,070 s | 5.28 GB |

The run at 91191d7 of whole carries the running code stream of commit 21e49f8 (290 ns instead of
280 ns). Before the change a whole run took 6.9 min alone and 7.4 to 8.1 min with four at a time
(design note "Memory and length of a whole-circuit run"), and settling 5.2 min.

## 2. Cause as far as seen

A copy of the first 30 ns of the whole deck at tt (plain ngspice, design note "Ringing of the
ground wires") took 490 accepted time points with the ground damper, and each Newton iteration
cost about twice the time of the earlier runs' average. The settling waveforms at ss show where
the steps go: at each rising edge that loads a new code, the analog and logic domains move
together against bench ground by up to 90 to 114 mV, ringing near 5 GHz for about 1 ns. The
decoder's bridges hold the 256 `on` nets against bench ground, so the input charge of the 255
output cells that switch at a code change returns to the board through the package pins, and the
whole chip rings on their parallel inductance. A decoder on the chip would drive those cells from
the same grid, and that current would not leave the chip. The bridge model was not changed here.

## 3. Consequence

Twelve whole runs at about 28 min each, four at a time, take about 85 min, against CI's 45 min on
8 cores. No limit was eased and the environment was not damped to shorten the run.
