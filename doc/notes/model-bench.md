# Model bench

The model bench (`benches/model.py`) gives the behavioural model its inputs at
the row's corner and mismatch sample, and runs 1000 arrays. Two ngspice runs feed
it.

| Run | Circuit | Figures taken |
|---|---|---|
| array | bias, array, loads with 1 pF a side, stand-in gate drive and rail generator at code 128, no KLU | the 256 unit currents (sigma), both load resistances, differential output noise |
| unit | one schematic unit source with its on switch and stand-in drive, OUTP held near 0.256 V by 254 uA through the kit load | Z_u and the load from a 1 A AC current into OUTP, the unit current's sensitivity to its own AVDD from 1 V AC on it |

The array run takes its operating point from a 200 us transient one code above,
as the agreement bench does (design note "Agreement bench"). The noise density
handed to the model is the flat density that holds the integrated noise from
2.5 kHz to 25 MHz (ngspice's `onoise_total` over the square root of the band).
The density of the loads' own resistors at 1 MHz, over 4kTR of both loads, is
printed as `load_noise_ratio` (project row load_noise, within 10 % of 1 at tt).
The load resistances come from the output voltages and the unit currents on each
side, and the bench stops when their mean differs from the unit bench's load by
more than 5 %, which an operating point off the working state would show. The
AVDD drop at each unit tap of the drawn array (`layout.avdd_drop.unit_drops`),
times the sensitivity, is the model's gradient, because the capacitance-only
extraction holds no AVDD resistance. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the density is an estimate for the
clocked DAC.

## 1. Failures met

Three faults stopped the first noise runs (scratch copies of the bench deck at tt,
on the header and netlist of a `signoff sim` run of static, commit bd5acae).

| Run | Message | Cause | Fix |
|---|---|---|---|
| `.noise` with IREF as input | "Too many iterations without convergence", noise aborted | the input source has no AC value; ngspice 45 returns that error and prints the message of another code | a bench source `VNOISE nin 0 0 ac 1` after the rail generator, which drives nothing and draws no mismatch |
| `.save` of the outputs and ammeters | "no data saved for Noise analysis" | `.save` leaves the noise analysis no vector to keep | the noise deck has no `.save` line |
| `.options klu` | "Noise simulation is not (yet) supported with 'option KLU'" | ngspice 45 refuses `.noise` under KLU | the noise deck sets no KLU |

Under KLU the noise run stops with the last message, so the earlier configuration,
which put KLU on every simulation, would have failed the bench rather than given
a wrong density. The load check stays, because it also catches a resistor card
that makes no noise.

## 2. Record

The table below gives the runs of `signoff sim signoff/hohen_steer.toml model
--corner tt --samples 2` (extracted array, other blocks schematic), one value a
sample.

| Commit | KLU | load_noise_ratio | Density, nV/sqrt(Hz) | Rows |
|---|---|---|---|---|
| f39521e | no | 0.9999, 0.9999 | 9.109, 9.159 | yield, sfdr and load_noise met |
| f39521e, with a switch that put KLU on the noise run | yes | none | none | ngspice refused the analysis, the bench exited 1 in both samples, and yield, sfdr and load_noise were not measured |
| 4cc85f7 | no | 0.9999, 0.9999 | 9.109, 9.159 | yield, sfdr and load_noise met |

The switch of the second run was taken out of the bench afterwards, so the
bench as committed has no setting that puts KLU on its noise run.

In a scratch copy of the array deck without mismatch (commit bd5acae) the output
density fell from 68 nV/sqrt(Hz) at 1 kHz to 9.1 nV/sqrt(Hz) above 1 MHz. Its
flicker part comes from the unit sources, and the loads gave 5.7 nV/sqrt(Hz).

The table below gives the model's figures at commit 4cc85f7. Both samples are
model figures at the measured sigma, with 1000 arrays drawn from seed 1.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| Unit sigma, array of the sample | 2.7754 % | 2.7556 % |
| Mean unit current | 2.1070 uA | 2.1088 uA |
| Z_u, unit with its on switch | 16,890 MOhm | 18,116 MOhm |
| Load | 1014.74 Ohm | 1001.33 Ohm |
| AVDD sensitivity | 6.161 /V | 6.054 /V |
| Worst AVDD drop at a tap | 0.0139 mV | 0.0139 mV |
| INL yield, best of four patterns | 98.7 % | 98.9 % |
| INL yield, pattern 0 | 87.7 % | 88.0 % |
| Median SFDR, best of four | 64.77 dB | 64.84 dB |
| Median SNR | 49.81 dB | 49.82 dB |
| CPU time of ngspice | 107.5 s | 102.5 s |

The CPU time was 35 to 39 s a sample at commit f39521e, whose operating point
was cold. The two transient operating points (the sweep's first point and the
noise analysis's own) take the rest.
