# Noise run of the model bench

The model bench (`benches/model.py`) reads the differential output noise of the
array at code 128 with ngspice's `.noise`, on the same deck that gives the unit
currents: bias, array, load with 1 pF a side, the stand-in gate drive and the rail
generator. The density handed to the model is the flat density that holds the
integrated noise from 2.5 kHz to 25 MHz (ngspice's `onoise_total` over the square
root of the band). The bench also prints the density of the loads' own resistors
at 1 MHz over 4kTR of both loads, whose resistances are read at the same
operating point from the output voltages and the unit currents on each side. The
project row load_noise holds that ratio within 10 % of 1 at tt.

## 1. Failures met

Three faults stopped the first noise runs (scratch copies of the bench deck at tt,
on the header and netlist of a `signoff sim` run of static, commit bd5acae).

| Run | Message | Cause | Fix |
|---|---|---|---|
| `.noise` with IREF as input | "Too many iterations without convergence", noise aborted | the input source has no AC value; ngspice 45 returns that error and prints the message of another code | a bench source `VNOISE nin 0 0 ac 1` after the rail generator, which drives nothing and draws no mismatch |
| `.save` of the outputs and ammeters | "no data saved for Noise analysis" | `.save` leaves the noise analysis no vector to keep | the noise deck has no `.save` line |
| `.options klu` | "Noise simulation is not (yet) supported with 'option KLU'" | ngspice 45 refuses `.noise` under KLU | the noise deck sets no KLU; `MODEL_NOISE_KLU=1` puts it back for the record below |

The earlier configuration put KLU on every simulation. Under it the noise run
fails with the last message, so a bench without the check would have stopped and
not produced a wrong density. The load check stays, because it also catches a
resistor card that makes no noise.

## 2. Record

The table below gives the runs of the bench deck at tt (extracted array, nominal,
no mismatch).

| Run | KLU | Load noise over 4kTR | Density, 2.5 kHz to 25 MHz | Result |
|---|---|---|---|---|
| scratch, commit f39521e | no | 0.9999 | 9.142 nV/sqrt(Hz) | figures printed |
| scratch, commit f39521e, `MODEL_NOISE_KLU=1` | yes | none | none | ngspice refused the analysis and the bench exited 1 |

The output density falls from 68 nV/sqrt(Hz) at 1 kHz to 9.1 nV/sqrt(Hz) above
1 MHz. Its flicker part comes from the unit sources. The loads give 5.7
nV/sqrt(Hz) of it. ngspice has no periodic noise analysis and its devices are
silent in a transient, so this density is an estimate for the clocked DAC.
