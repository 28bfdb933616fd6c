# Least-unit headroom

The headroom and switch_margin rows used to read one schematic probe unit a
mismatch sample, placed beside the array on its VBP and VBC. The probe shares
the array's bias but none of its draws, so it read the typical unit, never the
least. Read on every unit, the least source margin at ss fell to 35 to 40 mV
against the 50 mV row, where the probe had read 59.9 mV.

## 1. Bench

`benches/headroom.py` is a signoff command bench in two modes. The array mode
(bench headroom, cell unit_array) reads the netlist that signoff supplies, the
extracted array in a full run, and finds each unit's cascode (lvt, gate on VBC,
a terminal on the unit's port) and source (gate on VBP, a terminal on the
cascode's other one) by their nets, because extraction renumbers the devices
and may swap drain and source. The switch mode (bench switch_headroom, cell
switch_pair) takes the array from its schematic and reads the 256 switch
pairs. Both run the array deck of the other array benches (bias, rail
generator, stand-in slices, load) under pattern (sample mod 4), power up
through a 200 us transient and sweep the code down from 256 to 0. At codes
255, 128 and 0 each device's |V_DS| less its BSIM4 V_DSAT is read, the on
switch being the one that the order table turns on, checked by its current.
`measure/headroom.py` prints the least of each kind with its unit and code.
A sample takes about 80 s of one core and 1.7 GB.

A first version solved each code from its own power-up transient. In one
sample at ss the third transient stopped with "Timestep too small", so the
codes are now read from one sweep. In one sample at ff that sweep then left
Newton's default 50 steps at code 169, fell back on a transient start there,
and stopped the same way; with 200 steps (itl2) it runs through. Several
samples at once at 1.7 GB each, beside two whole runs, ran the machine out of
memory, so the benches are run with one or two jobs while whole runs are
going.

## 2. Results and attempts

The least source margin is least at ss, 0 C, and the least cascode margin at
ss, 100 C, AVDD 1.7 V, where the servo closes and holds U at its target. The
source margin does not depend on U: it is V_SG of the VBC diode less V_SG of
the unit's cascode and the source's V_DSAT, so VBC's spread from sample to
sample and each cascode's threshold set it. The cascode margin also follows the
rail, which lay between 158 and 238 mV over the five samples at ss, 100 C.

The attempts are below, each over five samples a corner (`signoff sim` of
headroom, schematic, bench of commit e20522c, circuit of that commit with the
change named; ss in the project's configuration, ss, 100 C, 1.7 V in the
crossings configuration).

| Change | VBC sigma at ss | ss, 0 C: least source | ss, 100 C: least cascode |
|---|---|---|---|
| as built, diode 0.46/2.5 | 11.9 mV | 35.2 mV | 31.5 mV |
| 1. diode 0.92/5.0, four times the area | 9.5 mV | 47.8 mV | 27.9 mV |
| 2. diode 1.38/7.5, nine times the area | 9.5 mV | 54.7 mV | 21.6 mV |
| 3. as 2, step resistors 157 squares (REF about 16 mV lower) | 9.5 mV | 54.7 mV (unchanged, servo on its clamp) | 38.5 mV |
| 4. diode 1.48/7.5 | 9.2 mV | 40.2 mV | 39.8 mV |

The larger diode takes part of VBC's spread away, but its lower mean VBC moves
room from the cascode to the source. Any width trades the two corners against
each other, and 1.48 um leaves them equal at about 40 mV, 8 mV above the least
of the circuit as built. The bias generator keeps that diode. Attempt 3 lowers
the servo's target by 16 mV, which lifts U only where the servo regulates. It
took the least switch margin at ff, 100 C, 1.7 V from 43.3 to 34.2 mV (row
25 mV), and fewer mismatch samples at ff would close the servo, whose margin
rows draw seeds until one closes, so it was not kept.

With the diode kept, the remaining rows of the bench were met over five
samples: source 89.4 mV at tt and 142.4 mV at ff with diode 1.38/7.5 (the
diode of 1.48 um moves them by about 15 mV down), and the switch margin
198.2 mV at ss, 160.6 mV at tt, 60.6 mV at ff, 96.7 mV at ss, 100 C and
43.3 mV at ff, 100 C, 1.7 V (switch_headroom, as built; the diode does not
move U).

The rail's spread at ss, 100 C comes mostly from the full-scale current. Over
the five samples of attempt 4 (same bench with the rail generator's nodes
saved), VBP ran from 499 to 513 mV, and as VBP fell TOP rose from 559 to
616 mV and REF from 924 to 1015 mV, so the servo lifted U with the output's
true top. The reference diode is one unit-sized device, so its threshold
sets every unit's current at 2.8 % sigma (the pending item fs-mismatch). A
reference of four unit devices, two in series and two in parallel, halves
that sigma, but in a DC run of the reference stack and one unit at ss, tt
and ff, 0 C and 100 C, it drew 4.3 to 6.6 % more unit current than the
single device, so it was not taken.

Neither lever reaches 50 mV at both corners. The stack needs a VBC that follows the source's V_DSAT
over temperature, a reference whose mismatch moves the full scale less, or a
larger cascode to cut its 8 mV threshold sigma. Each changes the array or
the rail and must be run again through settling, rejection and the whole
circuit. The headroom row stays in `signoff/pending` with its best figure.

## 3. Wrong circuits

The patch `tests/faults/narrow_cascode_column.patch` (a deliberate test bug)
gives column 3 of every row a cascode of 1.0 um. A probe unit beside the array
would not see it. On the least-unit bench at tt the least source margin of
samples 1 and 2 fell from 74.2 and 90.8 mV to -0.9 and 10.9 mV (`signoff sim`
of headroom at tt, two samples, schematic, circuit with diode 1.48/7.5 without
and with the patch), and the row failed. The
patch is not a planted fault of the configuration, because CI reads the
extracted array, which the schematic patch does not change, and because the
row already stands in `signoff/pending` at ss.

The patch `tests/faults/short_switch.patch` (a deliberate test bug) draws
every steering switch 0.42/0.35 while the rail's replica keeps 1.5/1.0. At ff
the least switch margin of samples 1 and 2 fell from 77.1 and 69.1 mV (CI run
at 20cc6fb) to -173.2 and -171.2 mV (`signoff sim` of switch_headroom at ff,
two samples, commit 2669fd5 with the patch), and the row failed. It is not a
planted fault of the configuration either, because the fault would run the
switch bench's 15 samples again in a CI that already runs over its time aim.
The choice of the least unit over 256 is held by `tests/test_headroom.py`.
