# Whole-circuit transient time step

The first decoder-and-output-cell deck ran `.tran 10p` and took about 4 minutes for
260 ns with only 1,024 transistors. ngspice bounds its internal step by the print
step when no maximum step is given, so the run took about 100 time points a
nanosecond whatever the activity.

Fix: the whole-circuit decks give a coarser print step and leave the step to the
truncation-error control, which still shortens it at every clock and code edge.
With 0.2 ns the same deck took 420 time points for 60 ns instead of 6,047.
