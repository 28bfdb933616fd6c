# Level reference and start-up of the whole bench

## 1. Design

The whole bench judges each sampled level of OUTP and OUTN against a line
through zero, anchored on code 255 for OUTP and on code 0 for OUTN (rows
function and function_tt). Each level is the mean from 18 to 19.75 ns after
the falling edge that latches its code, which ends 0.25 ns before the next
falling edge. The loads and the next stage's 1 pF return to AVSS, which reaches
bench ground through its grid and package.

## 2. Cause

The levels were read by `.meas` against bench ground, and code 0 was the first
code of the run, read 18 ns after the first falling edge. Two errors followed.

1. AVSS stands about 0.16 mV above bench ground with the full scale flowing
   through its pin. Against ground that offset enters every level, and at ff
   it is 0.09 LSB of OUTP at code 0, where the line through zero is zero.
2. At the operating point the latches are metastable, so the units stand half
   steered. At ff the first rising edge (10 ns) resolves them with every unit
   on OUTP, and the first falling edge (20 ns) moves all 256 to OUTN. These two
   full-scale moves ring DVSS near 75 MHz at up to 10 mV. The gate rail VLOW
   stands 147.9 mV above DVSS at the operating point, under the half-steered
   load, falls to about 130 mV and returns to about 142.6 mV with a time
   constant of about 80 ns. OUTN at code 0 read in the first cycle stood 0.30
   LSB above its later level.
   At tt the first rising edge moves the half-steered units to OUTN, a half-scale
   move, and at ss the operating point already holds code 0, so no move occurs.

The run below held code 0 for 15 falling edges (a copy of the bench at
99f2bbd, `signoff sim` of whole at ff, pattern 0, schematic except the extracted
array). The table gives OUTN against AVSS at code 0, read after each falling
edge, against its reading after the 15th edge, with an LSB of 1.786 mV.

| Falling edge | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| OUTN error (LSB) | +0.300 | -0.179 | -0.005 | -0.050 | -0.024 | -0.023 | -0.016 | -0.012 | -0.007 |

By the fourth edge the ring has fallen to the size of the ring that every
clock edge leaves. The rest follows VLOW, and from the fifth edge on the error
stays within 0.025 LSB and shrinks with the rail. VBC creeps by about 1 mV a
microsecond throughout the run, and VBP does not move. The same copy at ss read
code 0 within 0.02 mV from the first edge on.

## 3. Fix

The levels are taken in Python from the saved waveform (`whole.txt`), each as
V(OUTP) or V(OUTN) less V(AVSS) over its window. The ruler keeps bench ground,
on which its load stands. The bench now holds code 0 from reset for four falling
edges before the sequence 0, 0, 255, 63 ... 193, 255, 255 begins, so that code 0
is read after the fifth edge (118 to 119.75 ns) and code 255 after the
seventeenth. Both anchors are read in the first of their two cycles, where no new code is
loaded. The stimulus is written by `benches/make_whole_stimulus.py` from the
sequence in `measure/figures.py`.

Four start-up edges lengthen the run from 290 ns to 370 ns. Three would read
code 0 after the fourth edge, 0.05 LSB low at ff in the run above.

A start from the settled state of code 0 would need no start-up edges. A copy
of the bench with `.nodeset` on the six storage nodes of every latch at the
levels of code 0 (`signoff sim` of whole at ff and at tt, pattern 0) printed
nothing past the choice of the linear solver in 19 min, where a whole run
takes about 10 min, and was stopped. Where the operating point stood was not
found.

## 4. Results

The figures below come from `signoff sim` of whole, schematic
except the extracted array, with other runs sharing the machine. The run
before the fix is at commit 99f2bbd, whose circuit, bench and options equal
those of the CI run recorded at b009af0. That CI run gave 0.100 LSB for
function at tt, pattern 0, its worst of 0.187 LSB for function at ff, pattern 2,
and 0.30 LSB for capture_diff at ff, pattern 0. Its whole runs took 2,112 to
2,128 time points at ss, 2,278 to 2,398 at tt and 2,611 to 2,616 at ff, so the
four start-up edges add about 20 to 26 % of time points. Every row is at
pattern 0 but the last.

| Corner | Run | level_error_lsb | fs_settle_ns | capture_diff_lsb | position_errors | fs_error_pct | Time points | Wall |
|---|---|---|---|---|---|---|---|---|
| ff | before | 0.178 | 9.28 | 0.303 | 0 | 0.137 | 2,610 | 8.9 min |
| ff | after | 0.074 | 9.36 | 0.075 | 0 | 0.111 | 3,181 | 10.4 min |
| tt | after | 0.065 | 10.60 | 0.070 | 0 | 0.009 | 2,807 | 9.4 min |
| ss | after | 0.071 | 11.64 | 0.067 | 0 | 0.079 | 2,674 | 8.8 min |
| ff, pattern 2 | after | 0.076 | 9.36 | 0.076 | 0 | 0.112 | 3,150 | 10.2 min |

Read against AVSS from the waveform of the run before the fix, OUTN's worst
error was -0.248 LSB at code 64. After the fix the worst is +0.074 LSB on OUTN
at code 63 at ff and +0.065 LSB at tt, read 18 ns after the step from 255.
Every output is within 0.03 LSB of its level from 18 ns after its edge to the
end of its window. capture_diff at ff falls from 0.303 to 0.075 LSB because the
second edge of code 0 no longer lies in the start-up ring. At ff the anchor of
code 0 stands about 0.024 LSB below its level later in the run, which adds up
to 0.018 LSB to the OUTN errors (at code 63).
