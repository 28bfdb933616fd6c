# Run time of the static sweep

The static bench (`benches/static_sweep.py`) steps the code from 0 to 255 in one
ngspice `.dc` on the extracted unit array, with the real gate rail of
`gate_low_gen`, the bias generator, the res_high_po loads with 1 pF a side and the
stand-in gate drive of design note "Stand-in gate drive". One sweep takes 46 to
75 s of CPU at tt, ss and ff, within the aim of 90 s, against 8 to 13 min before
the fix.

## 1. Cause

`signoff` starts ngspice in its HSPICE compatibility mode (`ngbehavior=hsa` in
the start-up file). In that mode the `.dc` analysis of ngspice 45 does not start
a point from the solution of the point before. It runs the whole operating-point
procedure at every point, which begins from the devices' initial junction
voltages, so each code is a cold operating point. For this circuit a cold Newton
run often misses its iteration limit, and 73 to 224 of the 256 codes fell back to
gmin stepping.

The circuit causes sought earlier (the rail follower, the driver's own inverter,
unequal outputs on their load resistors, the order of drain and source in the
extraction) only decided which cold operating points converged without gmin
stepping. Two earlier observations fit the mode: a sweep of an unconnected source
fell back at every point, and a plain ngspice copy without the mode fell back at
its first two codes only.

## 2. Fix

The deck is still parsed in the mode that `signoff` selects, so the netlist, the
kit's models and the mismatch draws are those of every other bench. Before the
analysis, the control block unsets `ngbehavior` and sources an empty script.
ngspice sets its compatibility flags again whenever it reads a file, so the `.dc`
that follows runs Newton from the previous code and falls back to gmin stepping
at its first point only. The printed figure `static.gmin_points` counts the
fallbacks. A later ngspice that kept the flags would show there, as a slow sweep
with the same result. `STATIC_COLD=1` keeps the mode, for a reference sweep.

With Newton following the codes, `gate_low_gen` stays in the sweep. The earlier
bench took the rail level from an operating point of its own and then swept with
the rail and VBN held by sources. That pass is gone, which saves one parse of the
kit's models (about 20 s of CPU), and no ideal source stands between the
generator and the drivers any more. The rail moved by less than 0.1 nV over the
256 codes at tt, as its code-independent DC load requires (a copy of the sweep
deck run in ngspice with the start-up file of `signoff`).

Device bypass (`bypass=1`) skips the model of every transistor whose voltages did
not move, which from one code to the next is nearly all of them. In a copy of the
earlier sweep deck at tt it cut the model-evaluation time from 50 s to 25 s for
the same 3,054 Newton iterations, and moved the transfer by less than 6e-7 LSB.

`STATIC_SEED=N` draws fixed-seed mismatch (`mc_mm_switch` and `.option seed`) in
the whole deck. ngspice keeps the first seed option of a deck, so the bench's
option is placed ahead of the header's. A sampled run of `signoff` needs no such
value, because its header already sets `MC_MM_SWITCH=1` and the sample's seed
(as in the unit_mc bench). The generator's instance follows the slices, so the
array and the slices draw the same values as in the earlier deck without it.

## 3. CPU time

The table below gives the CPU time (user and system) of the bench's ngspice
processes, printed as `static.cpu_s`, and the number of points that fell back to
gmin stepping. Every run is `signoff sim` of static with the extracted array and
the other blocks on the schematic, with other simulations sharing the machine.
Before is the two-pass bench at commit f85ddde. After is one run at commit
32aeb6b and one at commit f2a2568, whose nominal decks are the same.

| Corner | Before | Fallbacks before | After, 32aeb6b | After, f2a2568 | Fallbacks after |
|---|---|---|---|---|---|
| tt | 609.2 s | 215 | 69.6 s | 48.0 s | 1 |
| ss | 789.7 s | 224 | 74.5 s | 45.7 s | 1 |
| ff | 473.1 s | 73 | 57.4 s | 55.3 s | 1 |

The two runs of a corner differ by up to 29 s with the load of the machine.

The rows inl and dnl stay met. After the fix, INL and DNL are 9.94e-5 and 4.75e-6
LSB at tt, 1.99e-4 and 9.66e-6 LSB at ss and 1.40e-4 and 7.03e-6 LSB at ff. The
old and new sweeps differ by at most 2.7e-7 LSB in INL and DNL at any code of the
three corners.

## 4. Equality on a mismatched array

The new sweep and the old one were run on the same array, with mismatch drawn from
seed 1 at tt (extracted array). The reference is the bench of commit 618d05f with
`STATIC_COLD=1` and `STATIC_SEED=1`, which is the old sweep (rail level from its
own pass, rail held by sources, a cold operating point at every code) with the
seed added. It took 740.1 s of CPU and fell back at 214 codes. The new sweep at
commit 32aeb6b with `STATIC_SEED=1` took 70.5 s and fell back at 3 points.
Both give an INL of 0.40477 LSB and a DNL of 0.08877 LSB for this array.
`python3 -m measure static-compare` gives the largest difference at any
code as follows.

| Figure | Largest difference |
|---|---|
| INL | 4.4e-7 LSB |
| DNL | 8.2e-8 LSB |

The bench at commit aea0851, with the seed option ahead of the header's, gave the
same transfer with seed 1 (55.4 s) and an INL of 0.44656 LSB with seed 2, so the
seed reaches the draws. With seed 1 the sweep took 49.7 s at ss (extracted array)
and 53.8 s at tt on the schematic array (commit f2a2568). The schematic array
gives an INL of 0.30935 LSB with seed 1, another array than the extracted one,
since the two netlists list their transistors in different orders.

## 5. Earlier steps

The first cut of the bench left the high level of each reduced-swing gate to
leakage at DC (1.22 V at DC against 0.99 V 19.5 ns into a cycle, at ss). Each
rs_driver gate now carries a sink of about 45 nA from VBN, which gives the same
high level at DC as late in a cycle. The operating point of the headroom bench
and the transient of the `row_step` bench (both schematic) agree as follows.

| Corner | At DC | 19.5 ns into a cycle |
|---|---|---|
| ss | 0.938 V | 0.936 V |
| tt | 1.067 V | 1.065 V |
| ff | 1.225 V | 1.224 V |

A 100 kOhm resistor on the follower's node, itl2 up to 1000, other settings of
gmin, reltol, rshunt and gmin stepping and the two-pass bench each left the
fallbacks in place at tt, because none of them changed the cold start at every
point. A wider shunt in the follower removed them at ff only. The resistor and
the wider shunt also slowed the rail and were removed.
