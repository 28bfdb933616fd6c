.. ------------------------------------------------------------------------------
.. design_review.rst : review findings and their cover
.. ------------------------------------------------------------------------------

=====================
hohen-steer review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work started, by
working concrete cases through it by hand. Each finding below was shown with a
failing case and changed the plan. The table gives the case, its severity, the fix
and the run or test that covers it. Rows whose cover is a part not built yet are
also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - At code 128 the two sides hold exactly 128 identical units, so without
       mismatch supply ripple is pure common mode. The differential rejection then
       reads the solver's floor, and a bias decoupling returned to AVSS cannot
       move it.
     - serious
     - The psrr bench runs fixed-seed mismatch samples at every corner and also
       prints the single-ended rejection, held by the project row psrr_se.
     - psrr and psrr_se at tt, ss and ff (schematic). The VBP decoupling fault is
       not built yet.
   * - 2
     - Two unit outputs swapped in the layout give a netlist isomorphic to the
       schematic, so LVS matches, and no bench sees a unit's position.
     - serious
     - The layout fault draws one cascode gate on VBP, which LVS catches, and a
       GDS test compares each u pin's position with the order table.
     - Not built yet: the array is drawn later (``unit_array-layout`` in the
       pending list).
   * - 3
     - Judged against its own endpoint line, the whole bench passes swapped switch
       gates, a unit stuck on at code 0, or two quadrants' control nets exchanged.
     - serious
     - Each output is judged against its own line through zero, full scale is read
       against a resistor ruler (project row fs_error), and a netlist test follows
       every control net to its unit.
     - ``tests/test_measure.py`` (half-scale and inverted transfers fail),
       ``tests/test_wiring.py``, whole at tt.
   * - 4
     - A capacitance-only extraction sees no AVDD resistance, so a thin AVDD feed
       across the array adds about 0.27 LSB of INL that no row would see.
     - serious
     - AVDD is a two-sided mesh on the upper metals, and a project row avdd_drop
       solves the drawn strap network.
     - Not built yet: comes with the drawn array.
   * - 5
     - The on switch's gate sits at DVSS, so U sits one V_SG above ground. With
       regular-threshold devices the stack is short by up to 0.12 V at 1.7 V.
     - serious
     - The stack is budgeted from the top, with lvt switch and cascode and the
       source overdrive near 0.3 V.
     - headroom bench (project row headroom) at every corner.
   * - 6
     - A Latin square that keeps levels A and B on one diagonal gives only two
       distinct mid-scale sets and about 3 points less yield.
     - moderate
     - The cyclic square L(p, q) = (q + p) mod 4.
     - ``tests/test_order.py``, decoder bench against the order table.
   * - 7
     - DVDD power left out the clock energy of 256 static latches.
     - moderate
     - DVDD is budgeted at 1.3 mW and the power bench prints each supply.
     - power at tt, per supply.
   * - 8
     - The whole-circuit run was budgeted for about 5,000 transistors, not about
       8,700.
     - moderate
     - Eleven codes a run, each held two cycles. The transistor count came out at
       about 8,800, and a run takes about 6.5 min of CPU and 6.7 GB, so CI runs
       three at a time.
     - README, section on run times.
   * - 9
     - The bias lines cannot recover from the kick of 255 cascodes within the
       settling window.
     - moderate
     - The budget bounds the kick instead.
     - settling at ss, against held levels (see case 11): 16.8 ns on the
       schematic, with the held level within 0.003 LSB of the level 40 ns
       after the step.
   * - 10
     - The decoder launches on the rising edge and the latches capture on the
       falling edge, but the flow has no output constraint, so a routed decoder
       output arriving 12 ns after the rising edge passes setup slack while the
       latch captures the old control.
     - serious
     - The flow's constraints must time every unit_on output against the falling
       CLK edge with latch setup, skew and 5 ns of margin, and the real latch and
       wire load on each output.
     - Not built yet: the flow comes later (``decoder-flow`` in the pending list).
   * - 11
     - A settling bench that takes the level at the end of the cycle as final
       misses a slow bias tail: 1 LSB decaying with 0.2 us moves only 0.025 LSB
       between 15 ns and 20 ns.
     - serious
     - The final level is the static level of the same code in the same circuit:
       the clock stops for 1 us after each step and the level at the end of the
       hold is the reference.
     - settling bench at ss; ``tests/test_measure.py`` checks that a held level
       1 LSB away from the fast edge is reported as unsettled.
