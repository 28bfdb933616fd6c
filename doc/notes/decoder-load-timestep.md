# Whole-circuit runs stopped by the decoder's supply load

The decoder sign-off work (reset test, OpenROAD flow, decoder power, supply load, datasheet) stands
in this branch's history at commit eb7f933, and main's tree was set back to that of 6dd5fda, the
circuit of the last green CI run (e427406). This note records why.

## What failed

`.ci/run` on a fresh clone of eb7f933, with the locked limits beside it and an empty HOME, ran for
64.4 min on 8 cores and exited 2. pytest passed 706 tests. `signoff run signoff/hohen_steer.toml`
ended SIGNOFF FAIL with 30 of 36 spec items passed and all 5 fault entries caught. Every new row
was met: decoder_reset 0, setup_slack 0.0908 ns, hold_slack 9.1342 ns, route_violations 0,
power 2.363 mW, and the four latch rows. settling read 12.45 ns at ss. The unit array's
configuration ended SIGNOFF PASS.

The six rows of the whole bench gave no value, because 8 of its 12 runs stopped with "Timestep too
small" (ngspice, timestep 6.25e-22 s). The table below gives where each run stopped.

| Run | Stopped at (ns) | CLK edge before it |
|---|---|---|
| tt, pattern 0 | 310.30 | rising, 310 ns |
| tt, pattern 1 | 230.30 | rising, 230 ns |
| tt, pattern 2 | 110.19 | rising, 110 ns |
| ss, pattern 0, 2, 3 | 200.50 | falling, 200 ns |
| ss, pattern 1 | 120.46 | falling, 120 ns |
| ff, pattern 0 | 170.29 | rising, 170 ns |

tt pattern 3 and ff patterns 1 to 3 ran through. An earlier CI run of the same circuit at aaa136c,
four runs at a time, lost 11 of 12 whole runs to the kernel's OOM killer, because the buf_4 output
cells raise a run to 6.3 GB; eb7f933 runs three at a time, and its copy of the design note "Memory
and length of a whole-circuit run" records this.

## What is known of the cause

Every stop falls inside the decoder's supply load as eb7f933 draws it. The bridged clock moves about
0.15 ns after the pin's edge, and the load is a triangle of 0.155 ns half-height width from there,
with its peak near 0.30 ns after a rising edge. On a falling edge the two ramps give a negative
triangle that the B source clips at zero, which ends near 0.46 ns after the edge. The stops at
+0.29 and +0.30 ns sit at the peak, and those at +0.46 and +0.50 ns sit at the end of the clipped
part. At the peak the current's slope turns from +24 mA to -24 mA in 0.155 ns, which puts steps of
about 0.23 V across the 1.5 nH pins.

Two changes went in together before this CI run: the load's width fell from 0.229 ns to 0.155 ns
when the merged flow was timed again, and the stand-in output cells became buf_4 with each output's
route. Runs with the wider load and buf_1 cells (whole at tt, pattern 0; settling at ss), and with
both changes (whole at ff, pattern 1; settling at ss), had run through. Plain ngspice copies of the
tt pattern 2 deck were started with the load removed, with buf_1 cells, and unchanged, to tell the
two apart; their results were not in when main was set back.

## Next

Draw the load without corners or a clipped part: delay only the late ramp's rising edge (the
bridges take rise_delay and fall_delay apart), so that both ramps fall together and the difference
needs no clipping, and shape the draw smoothly. Then run the eight stopped runs before CI.
