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
     - The fault ``cascode_gate_vbp`` in ``signoff/unit_array.toml`` fails LVS
       of the drawn array. ``tests/test_layout.py`` follows the drawn metal from
       every u label to its unit and fails on a copy with two u routes swapped.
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
     - Project row avdd_drop, solved from the drawn straps.
       ``tests/test_avdd_drop.py`` fails a copy fed through one narrowed strap.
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
     - Eleven codes a run, codes 0 and 255 held two cycles and the rest one.
       The transistor count came out at about 8,800 (6.7 GB). Since commit
       9ba6421 the driver shares the slave's inverter, each row makes the
       inverted clock once, and the latch PMOS are hvt, so a run holds about
       5.3 GB and CI runs four at a time.
     - Design notes "Record of runs" (run times) and "Memory and length of a
       whole-circuit run".
   * - 9
     - The bias lines cannot recover from the kick of 255 cascodes within the
       settling window.
     - moderate
     - The budget bounds the kick instead.
     - Project row bias_kick on the settling bench (case 11).

2. Review of the first cut
==========================

The first cut of the whole circuit was reviewed the same way, from its netlists,
benches, measurement code, configuration and CI, with short decks of one block at
the corners and crossings and the waveforms of a CI run. The table below gives
each case and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 10
     - The 0.42/0.35 lvt switch leaves saturation at the top of the swing at tt
       and ff, so 255 U nodes load the output and full-scale settling is worst at
       ff (22.0 ns against 16.4 ns at ss). Size alone cannot hold it, because with
       the gate at DVSS the margin is about the threshold less the output.
     - serious
     - The switch is a 1.5/1.0 lvt device, and its gate falls to a rail that
       tracks the corner (``gate_low_gen``: a replica unit and switch, a slow
       servo and a flipped voltage follower on 20 pF), so that U sits about
       0.33 V above the top of the swing. The rail brings start-up, stability
       and kick rows, because it has a loop.
     - Project rows switch_margin (headroom, every corner) and fs_settle
       (whole, every corner and pattern), u_wire on the extracted array,
       settling at ss on the extracted array, the gate_low rows, and the
       crossing table in the design note "Record of runs". Since commit fb85820 a floor clamp keeps
       the rail's follower in regulation at tt and ss, and the kick row is met
       at every corner and crossing (gate_low, schematic).
   * - 11
     - VBP is a 15 us node, while the settling reference was the level after a
       1 us hold, which still holds 94 % of a VBP error. A 1 LSB kick decaying
       with VBP's time constant read as settled in 10.2 ns.
     - serious
     - The clock stops for about 100 us after each step, more than six VBP
       time constants, so the reference is the static level of the code. The
       VBP and VBC excursion 18 ns after each step is turned into output error
       through the unit's sensitivity, read from probe units on those lines.
     - Project row bias_kick at ss. ``tests/test_measure_settling.py``
       reads a synthetic 1 LSB tail with VBP's time constant as unsettled.
   * - 12
     - The function rows cannot tell which pattern is applied, because identical
       units give the same voltages whichever units are on. Swapped PSEL bits,
       exchanged quadrant words or a reversed rotation pass every level row.
     - serious
     - The whole bench saves every switch gate and compares the units
       latched on at each sampled code with the order table (project row
       position_errors). The d_cosim smoke deck drives the bench's own
       decoder subcircuit through all four patterns and checks itself.
     - position_errors at every corner and pattern.
       ``tests/test_cosim.py`` gives a non-zero count for swapped PSEL bits,
       exchanged quadrant words and the reversed rotation.
   * - 13
     - The reduced-swing gate's high level is set only by leakage at DC (1.22 V
       at ss against 0.99 V within a cycle), so the static sweep falls back to
       gmin stepping and takes 7 to 15 min a corner.
     - moderate
     - Each gate carries a 50 nA sink, so the high level at DC equals the
       level within a cycle (0.938 V against 0.936 V at ss). The stepping that
       remained came from the simulator's compatibility mode (case 24).
     - Design note "Run time of the static sweep", and the static sweep's
       CPU time in the design note "Record of runs".
   * - 14
     - AVSS and DVSS were the ideal node 0 in every bench, while the on switch's
       gate sits on DVSS, so a DVSS bounce under the gates went unseen.
     - moderate
     - AVSS and DVSS are separate pins in the transient benches, each
       through 0.2 Ohm of grid, 1 nH of bond wire damped by 10 Ohm and 0.1 Ohm
       of lead. The whole bench prints the single-ended and differential
       excursion at each capture edge that latches an unchanged code.
     - whole at every corner. Since commit 6059399 the gate rail's plates
       and the row output trunks return to AVSS (design note "Ground bounce at
       the capture edge"), and the project row capture_diff holds the
       differential move at 2 LSB at every corner and pattern.
   * - 15
     - The planted logic fault was not a designer's slip, and its first lines
       described it wrongly. The natural slip q - p for q + p passed everything
       but the decoder bench.
     - moderate
     - The planted fault is the reversed rotation, described as such.
     - The fault ``latin_square`` fails decoder_bench (510 failures), and
       ``tests/test_cosim.py`` counts wrong units under the same patch.
   * - 16
     - CI compiles with g++ and applies fault patches with patch, but installed
       neither, so a fresh machine failed.
     - moderate
     - ``.ci/run`` installs and checks every tool that it uses.
     - ``.ci/run`` on a fresh clone.
   * - 17
     - The DC and AC benches drive the gate driver from behavioural sources in
       place of the latch, which no document said.
     - moderate
     - The stand-in is written down in the benches and the datasheet, and a
       transient of the real latch compares the gate levels.
     - ``row_step`` at tt, ss, ff and the crossings (design note
       "Stand-in gate drive"): the gate levels agree within 0.022 mV.
   * - 18
     - The decoder launches on the rising edge and the latches capture on the
       falling edge, but the flow has no output constraint, so a routed decoder
       output arriving 12 ns after the rising edge passes setup slack while the
       latch captures the old control.
     - serious
     - The flow's constraints must time every unit_on output against the falling
       CLK edge with latch setup, skew and 5 ns of margin, and the real latch and
       wire load on each output.
     - ``flow/hohen_steer_decoder.sdc`` refers every output to the falling
       edge with 5.75 ns of output delay and 52.1 fF of load, taken from the
       bench ``latch_timing`` at ss and the longest route of the floorplan. The
       routed decoder meets it with 0.09 ns (bench ``flow``). A copy with four
       delay gates on the control level (outputs at 12.0 ns) fails it by
       7.7 ns in OpenSTA on the Yosys netlist and passes a full-period check by
       2.3 ns (``tests/test_flow.py``).

3. Review of the corners and the drawn array
============================================

The design with its drawn array was reviewed the same way, from its netlists,
benches, measurement code and configuration, the waveforms of a CI run on a
fresh clone, and short runs at corners and crossings. The table below gives each
case and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 19
     - The gate rail's follower is a fast loop on 20 pF, but no bench broke it.
       The gate_low bench read the ring-back 50 ns after a 100 uA step, when a
       nanosecond loop has long settled, and at tt and ss the servo rests on
       its clamp, so neither loop was measured there.
     - serious
     - An ac loop-gain bench breaks the follower at M2's gate and the servo at
       the replica switches' gates, with the rail's real loads, and prints
       unity-gain frequency, phase and gain margin. The servo counts as closed
       where its loop gain exceeds unity. The load step is 10 uA and its
       ring-back is read from the step's peak; the kick is the 1.75 pC that
       32 rows of ``row_step`` put on the rail at ff.
     - Project rows gate_low_follower_phase (at least 45 degrees) and
       gate_low_follower_gain (at least 10 dB) over three samples a corner,
       and the servo's margin rows at ff and at the three crossings where it
       closes (row 30). Design note "Gate rail loops and margins with mismatch": a
       rail of 2 pF drops the follower to 30.6 degrees, and the servo without
       its 2 pF goes to -19.7 degrees.
   * - 20
     - The replica and reference that set every U were single unit copies, and
       no margin was held over mismatch.
     - serious
     - Replica and reference are four written-out units each, and the servo
       pair is 8/2. The headroom bench takes five mismatch samples and prints
       U less the full-scale output. With mismatch the cascode missed at ss,
       100 C, 1.7 V (-16.9 mV), because VBC spread by 33 mV, so the VBC branch
       of ``bias_gen`` takes four unit copies through a 4:1 mirror.
     - Project rows headroom and switch_margin over five samples a corner, and
       headroom at every crossing (crossing table in the design note "Record
       of runs"). Design note
       "VBC mismatch".
   * - 21
     - The ground model put 10 Ohm across each 1 nH bond wire, which damps the
       wire to a Q near 1, so the bounce died within 1.5 ns where a real one
       rings for several nanoseconds.
     - serious
     - Each domain reaches its board supply through one package pin (1.5 nH,
       0.1 Ohm), the chip's decoupling (500 pF analog, 1 nF logic, with their
       series resistance) and 0.2 Ohm of grid, with no resistor across a wire
       (datasheet, supply environment). The IP carries ``ground_damper``, 20 pF
       with 8 Ohm between AVSS and DVSS, against a 2 to 3 GHz ring of the two
       ground pins.
     - whole, settling and power under the stated supplies in CI, printing
       the AVSS and DVSS bounce. The clock, code and decoder output levels
       stand on DVSS and the next stage's 1 pF on AVSS, so that only the
       reference pin faces the board (design note "Run time under the stated
       supply environment"). In the CI run at 3fd6323 every whole and settling
       row was met with an AVSS bounce up to 76 mV and a DVSS bounce up to
       37 mV (ff).
   * - 22
     - At 50 MS/s the next code is loaded 10 ns into every settling window,
       but the whole bench followed the full-scale step with the same code and
       the settling bench stopped the clock.
     - moderate
     - The whole bench follows the full-scale step with code 63 at the next
       rising edge and reads the levels of 0 and 255 where no code changes.
       The settling bench loads the other code at the rising edge inside each
       step's window before it stops the clock.
     - fs_settle at every corner and pattern and settling at ss.
       ``tests/test_measure_whole.py`` and ``tests/test_measure_settling.py``
       count a disturbance where the next code loads against the settling
       time.
   * - 23
     - At the whole bench's codes a quadrant holds 0, 1, 63 or 64 units on, so
       two units exchanged inside a quadrant, anywhere from the decoder's
       output cells to the latch, passed every test and row.
     - serious
     - The wiring test follows each decoder output of the transient benches'
       netlist through its output cell, latch and switch to the unit source
       at its own position. The d_cosim smoke deck runs every code under
       pattern 0, whose levels put the partial row in each quadrant in turn,
       and codes that split a quadrant mid-row and mid-column under the other
       patterns.
     - ``tests/test_wiring.py`` finds two output cells exchanged inside
       quadrant 1 of a copy. ``tests/test_cosim.py`` counts two bridge entries
       exchanged inside quadrant 1, which the smoke deck's earlier eleven
       codes passed with no wrong unit.
   * - 24
     - The static sweep fell back to gmin stepping at nearly every code, 8 to
       13 min of CPU a corner, and the model's agreement row needs 30
       mismatched sweeps.
     - serious
     - The cause was the compatibility mode that signoff sets for the kit, in
       which ngspice solves every point of a ``.dc`` from a cold start. The
       sweep clears the mode once the deck is read, runs in one pass with the
       real rail and device bypass, and takes a mismatch seed.
     - CPU time of one sweep at tt, ss and ff before and after (609, 790 and
       473 s against 50, 46 and 55 s), and INL and DNL of one seeded array
       equal to the cold sweep's within 4.4e-7 LSB (design note "Run time of
       the static sweep", ``measure static-compare``).

4. Review of the repairs
========================

The repaired design was reviewed the same way, from its netlists, benches and
configuration, the waveforms of a fresh-clone CI run with the running code stream
under the stated supplies, and short runs at crossings. The table below gives each
case and the run or test that covers it. Rows whose cover is not built yet stand
in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 25
     - The headroom and switch_margin rows read one schematic probe unit a
       mismatch sample, never the least of the array. A deck that read all
       256 units of the headroom bench's own five samples at code 255 found a
       source margin of 44.0 mV at ss, 0 C, 1.7 V against the probe's 78.5 mV
       and the 50 mV row.
     - serious
     - The headroom benches read every unit of the array, and the rows hold
       the least margin. Where a row then misses, the stack is resized and
       settling, rejection and sigma are run again.
     - Rows headroom and switch_margin on benches headroom (the extracted
       array's devices found by their nets) and switch_headroom, the least of
       256 units at codes 0, 128 and 255, five samples a corner, and at the
       crossings. A column of narrow cascodes took the least source margin at
       tt from 74.2 to -0.9 mV (``tests/faults/narrow_cascode_column.patch``).
       The VBC diode at 1.48/7.5 leaves about 40 mV at ss and at ss, 100 C,
       1.7 V, so the headroom row stands in ``signoff/pending`` (design note
       "Least-unit headroom").
   * - 26
     - ``unit_mc.sp`` places its instances in another order than the static
       deck, and ngspice draws mismatch in instance order, so the agreement
       row would have fed the model one array and swept another.
     - serious
     - One deck reads the 256 unit currents with its own ammeters and sweeps
       every code in the same run, under pattern (sample mod 4), and the model
       is fed those currents.
     - Rows agreement and step_check over ten samples at tt. The step check
       holds each differential code step against the unit current that the
       table turns on there. Fed another sample's currents, four sweeps
       passed agreement (0.060 to 0.083 LSB) but failed step_check (11.4 to
       13.2 %), so the step check is the row that sees a swapped array
       (design note "Agreement bench", ``tests/test_measure_agreement.py``).
   * - 27
     - The configuration put KLU on every simulation, and KLU breaks
       ``.noise``.
     - moderate
     - KLU is set in each deck that wants it, and the model's noise run has
       none.
     - Project row load_noise: the loads' own density at 1 MHz over 4kTR,
       between 0.9 and 1.1 at tt. With KLU set, ngspice refuses the noise
       analysis and the model bench fails (design note "Model bench").
   * - 28
     - The whole bench read its levels against bench ground and anchored
       OUTN's line on code 0 read 18 ns after the first full-scale move from
       the operating point's half-steered latches, while the gate rail still
       recovered. Against AVSS, OUTN read -0.25 LSB at code 64 at ff under
       every pattern.
     - moderate
     - Levels are read against AVSS from the saved waveform. The bench holds
       code 0 for four start-up edges before its sequence, so both anchors are
       read after the start-up ring, in cycles that load no new code.
     - function and function_tt at every corner and pattern.
       ``tests/test_measure_whole.py``: a ground offset or ring moves no
       figure, and a start-up transient that lasts through the code-0 read
       moves it. Before the change, whole at ff, pattern 0
       gave 0.178 LSB, and 0.074 LSB after it (design note "Level reference
       and start-up of the whole bench").
   * - 29
     - With the code held, the output moves every cycle in step with the
       gate rail's ring after each clock edge, 1.0 mV peak-to-peak on OUTN
       with code 0 held at ff (0.28 LSB differential).
     - moderate
     - A row on the differential held-code move over a whole cycle at codes
       0 and 255, and a shorter path from the clock edge to VLOW.
     - Row held_move (at most 0.5 LSB) at every corner and pattern, on the
       whole bench's last whole cycle of each code held for three edges. The
       charge enters the rail at the rows from DVSS, so each steering row
       carries 0.6 pF of MIM to AVSS at its end of the rail: 0.243 to
       0.175 LSB at tt and 0.243 to 0.166 LSB at ss, pattern 2. With the rail
       plates on DVSS a copy moved 0.90 LSB (design note "Output move with
       the code held").
   * - 30
     - At ff the servo closes in 2 of 5 mismatch samples, but its margin rows
       hold only at the crossings, and gate_low_servo_clamped holds a state
       rather than a margin.
     - moderate
     - The loop bench prints the servo's margins in every sample where it
       closes, and rows hold them at every corner.
     - Rows gate_low_servo_phase and gate_low_servo_gain at ff, three samples,
       on bench gate_low_servo, which draws fixed seeds until the servo closes
       (up to 20 a sample); at tt and ss it rested on its clamp in all 60
       draws. gate_low_servo_clamped is dropped. The planted fault
       servo_compensation (XCVIN cut to 1 x 1 um) fails the gain row (design
       note "Gate rail loops and margins with mismatch", section 3).
   * - 31
     - d_cosim draws no supply current, so the decoder's switching charge,
       which lands 10 ns into every settling window, is absent from every
       transient bench.
     - moderate
     - The transient benches draw the routed decoder's logic charge per rising
       CLK edge on its supply pins, and its output cells stand in the benches as
       routed.
     - ``benches/decoder_cosim.spice`` draws C_eff times DVDD (2.09 pF, from
       OpenSTA on the routed netlist at tt) from VDDD into DVSS at each rising
       edge, over the output transition time, and the output cells are buf_4
       with each output's floorplan route. whole, settling and power print the
       AVSS and DVSS bounce with it; ``tests/test_decoder_supply.py`` holds the
       values to the OpenSTA result (design note "Decoder power").
