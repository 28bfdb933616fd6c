# Agreement bench

The agreement bench (`benches/agreement.py`) compares the model with the
transistors on one mismatched array a sample. ngspice draws mismatch in instance
order, so two decks with one seed hold two different arrays. One ngspice run
therefore sweeps every code of the static deck and saves the 256 unit ammeters
at every code, under pattern (sample mod 4), with the compatibility mode cleared
so that Newton follows from one code to the next. A second, small run of one unit
with its on switch gives Z_u. The model is fed the unit currents at code 128,
the voltage of the output that each unit drives there, both load resistances
read at the same point and Z_u. The bench prints the difference of the two
largest |INL| (`inl_error_lsb`, row agreement), both INL figures and the worst
code-by-code INL difference.

The step check (`step_error_pct`, project row step_check, at most 0.5 %) takes
the differential code steps of the sweep and the unit currents in the order of
the table, each over its own mean, and prints the worst difference in percent of
a unit. The finite Z_u and the change of the output levels between code 128 and
each step keep it near 0.003 % for the swept array.

## 1. False operating point of a cold start

The first runs (`signoff sim` of agreement at tt with 10 samples, extracted array)
missed both rows in some samples by about 250 LSB and 25,000 %. In each of them
the sweep's first point, a cold operating point, had settled in the following
state.

| Quantity | Working state, code 0 | False state, code 0 |
|---|---|---|
| v(outp), v(outn) | 0.5 uV, 0.524 V | 1.793 V, 1.792 V |
| VLOW, VBN | 113 mV, 0.622 V | 0.4 mV, 0.778 V |
| GP, GN of unit 000 | 1.077 V, 113 mV | 34 mV, 2.7 mV |
| IREF node, VBP | 0.531 V, 0.531 V | 1.798 V, 1.798 V |
| AVDD current | 0.663 mA | 13.9 mA |

ngspice reached it after dynamic gmin stepping failed and true gmin stepping
completed. It is a solution of the DC equations, because a sweep that started one
code lower stayed in it at code 0, and it vanished at code 1, where Newton went
to the working state. The transient benches power the circuit up from zero and
have not shown it (row gate_low_startup).

The table below gives the attempts. Every run is `signoff sim` of agreement at tt
with 10 samples on the extracted array.

| Run | First point | Samples in the false state |
|---|---|---|
| commit f39521e | cold, code 0, rising sweep | 2, 4, 5, 6 |
| scratch copy of sample 2, then commit 85fb000 (stopped after four samples) | cold, code 0, `.nodeset` of VLOW and VBN | none in the copy, then 4, where gmin stepping left the nodeset behind |
| commit 4b805a5 | cold, code 255, falling sweep | 5, 7, 9 |
| commit 4cc85f7 | 200 us transient from rest, code 256, falling sweep | none |

The bench now takes its first point from ngspice's transient operating point
(`optran 0 0 0 1u 200u 0`, about 13 time constants of VBP) at code 256, which
steers the same units as code 255, and solves codes 255 to 0 by Newton from the
code above. The transient's last point still carries capacitor currents, so it
is left out. The model bench reads its unit currents the same way at code 128.
The static bench keeps its rising sweep and cold first point. Its nominal runs at
tt, ss and ff reach the working state, and a false first point there would read
an INL of about 250 LSB, far outside its rows.

## 2. Record

The table below gives each sample of the run at commit 4cc85f7 (`signoff sim
signoff/hohen_steer.toml agreement --corner tt --samples 10 -j 2`, extracted
array, other blocks schematic). INL is in LSB, the step error in percent of a
unit and CPU time is that of the ngspice processes.

| Sample | Pattern | Sigma, % | INL, transistors | INL, model | inl_error_lsb | Largest code difference | step_error_pct | Z_u, MOhm | Sweep CPU, s | Bench CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 2.776 | 0.36534 | 0.36515 | 0.00019 | 0.00032 | 0.0034 | 16,890 | 37.4 | 37.8 |
| 2 | 1 | 2.756 | 0.30426 | 0.30415 | 0.00011 | 0.00024 | 0.0026 | 18,116 | 35.1 | 35.5 |
| 3 | 2 | 2.816 | 0.34218 | 0.34218 | 0.00000 | 0.00032 | 0.0031 | 15,595 | 61.1 | 61.4 |
| 4 | 3 | 2.909 | 0.30760 | 0.30758 | 0.00002 | 0.00018 | 0.0023 | 20,064 | 38.0 | 38.4 |
| 5 | 0 | 2.976 | 0.28257 | 0.28264 | 0.00007 | 0.00019 | 0.0026 | 15,629 | 37.4 | 38.0 |
| 6 | 1 | 2.939 | 0.37804 | 0.37800 | 0.00003 | 0.00016 | 0.0027 | 14,746 | 42.8 | 43.3 |
| 7 | 2 | 3.123 | 0.30100 | 0.30097 | 0.00003 | 0.00019 | 0.0023 | 24,977 | 52.2 | 52.7 |
| 8 | 3 | 2.877 | 0.25981 | 0.25985 | 0.00005 | 0.00021 | 0.0036 | 17,888 | 43.6 | 44.1 |
| 9 | 0 | 2.752 | 0.42552 | 0.42576 | 0.00024 | 0.00029 | 0.0031 | 21,237 | 38.8 | 39.3 |
| 10 | 1 | 2.792 | 0.21823 | 0.21842 | 0.00019 | 0.00020 | 0.0026 | 19,486 | 41.0 | 41.6 |

The rows agreement (worst 0.00024 LSB against 0.1) and step_check (worst
0.0036 % against 0.5) are met. The run took 3 min 51 s on two cores.

The specification asks for schematic arrays. The same bench with `--schematic`
(commit 4cc85f7, 2 min 58 s on two cores) draws other arrays, because the
schematic lists the array's transistors in another order, and gives the
following table.

| Sample | Pattern | Sigma, % | INL, transistors | INL, model | inl_error_lsb | Largest code difference | step_error_pct | Sweep CPU, s | Bench CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 2.612 | 0.34742 | 0.34760 | 0.00019 | 0.00026 | 0.0034 | 34.8 | 35.5 |
| 2 | 1 | 2.872 | 0.41342 | 0.41341 | 0.00002 | 0.00019 | 0.0026 | 37.0 | 37.5 |
| 3 | 2 | 2.666 | 0.32909 | 0.32913 | 0.00004 | 0.00027 | 0.0027 | 37.2 | 37.8 |
| 4 | 3 | 2.774 | 0.36910 | 0.36914 | 0.00004 | 0.00017 | 0.0022 | 32.9 | 33.3 |
| 5 | 0 | 3.008 | 0.37108 | 0.37104 | 0.00004 | 0.00019 | 0.0030 | 40.9 | 41.3 |
| 6 | 1 | 2.942 | 0.40838 | 0.40832 | 0.00006 | 0.00016 | 0.0029 | 36.0 | 36.5 |
| 7 | 2 | 3.157 | 0.64105 | 0.64108 | 0.00003 | 0.00012 | 0.0023 | 33.3 | 33.7 |
| 8 | 3 | 2.893 | 0.27498 | 0.27517 | 0.00019 | 0.00023 | 0.0032 | 31.4 | 31.8 |
| 9 | 0 | 2.701 | 0.40976 | 0.40958 | 0.00019 | 0.00025 | 0.0029 | 31.7 | 32.2 |
| 10 | 1 | 2.962 | 0.45020 | 0.45017 | 0.00003 | 0.00016 | 0.0029 | 31.5 | 32.0 |

Both rows are met on the schematic as well (worst 0.00019 LSB and 0.0034 %).

## 3. Currents of another array

The sweeps of that run were analysed again with the currents of another sample
of the same pattern (`python3 benches/agreement.py SWEEP --currents OTHER`).
The table below gives the result.

| Sweep | Currents | inl_error_lsb | Largest code difference | step_error_pct |
|---|---|---|---|---|
| sample 1 | sample 5 | 0.0827 | 0.292 | 13.20 |
| sample 5 | sample 1 | 0.0826 | 0.292 | 13.20 |
| sample 1 | sample 9 | 0.0604 | 0.664 | 12.70 |
| sample 2 | sample 6 | 0.0737 | 0.314 | 11.41 |

Every pairing passes the agreement row, whose figure compares only the two
largest |INL|, and every one fails the step check by a factor of more than 20.
The step check is what shows that the model was fed the swept array.
