# Run time of the static sweep

The static bench steps the code by one at a time. In the first cut about one step
in three fell back to gmin stepping (102 of 256 at tt), because the high level of a
reduced-swing gate was set only by leakage at DC: 1.22 V at DC against 0.99 V
19.5 ns into a cycle, at ss. The sweep took 4 min 27 s of CPU at tt (`signoff sim`
of static, schematic, commit c2a3679).

Each rs_driver gate now has a 50 nA sink from VBN, which gives the same high level
at DC as late in a cycle. The operating point of the headroom bench and the
transient of the `row_step` bench (both schematic) agree as follows.

| Corner | At DC | 19.5 ns into a cycle |
|---|---|---|
| ss | 0.938 V | 0.936 V |
| tt | 1.067 V | 1.065 V |
| ff | 1.225 V | 1.224 V |

Status: open. With the gate rail of `gate_low_gen` in the bench, nearly every step
of the sweep falls back to gmin stepping again: 253 of 256 steps, 22 min 12 s of
CPU at tt (`signoff sim` of static, schematic, commit 076d1cb, which still held
the 100 kOhm resistor named below). The INL and DNL rows still pass (0.00017 and
9e-6 LSB at tt). In a six-step copy of the sweep
the stepping went away when the rail was an ideal source and stayed with the
follower alone, its servo replaced by a fixed gate voltage. The follower's shunt
carries the rail in deep triode at tt, so the rail hardly moves with the
follower's node, and Newton iterations from one code to the next do not converge
within itl2. A 100 kOhm resistor on that node, itl2 up to 1000, gmin of 1e-9 and a
higher rail at tt each left the stepping at tt; a 20/0.5 shunt cured it at ff but
made the rail too slow, and the resistor slowed the rail too (row_step at ff 18.0
ns against 9.8 ns without it), so it was removed. The sweep needs a rail that
Newton can follow from one code to the next, or a bench that steps the code in a
transient.

Attempt: the rail's DC load is 256 sinks of 50 nA at every code, since each slice
holds exactly one gate high, so the static bench takes the rail level from an
operating point with the real rail on the drivers and then holds the drivers at
that level for the sweep, with the generator left in the deck but disconnected. A
13-code copy run in plain ngspice, without the HSPICE compatibility mode that
`signoff sim` sets, fell back to gmin stepping at the first two codes only. The
full sweep under `signoff sim` still fell back at 256 of 256 codes and took 16 min
55 s of CPU at tt (static, extracted array, commit a31686e), with INL 0.00017 LSB
and DNL 8.6e-6 LSB. The hold therefore did not cure the stepping, and the 2 min aim
is missed. The next step is to find which device of the generator stops Newton in
the compatibility mode, or to sweep without the generator in the deck.

Fix: the static bench is a command (`benches/static_sweep.py`) that runs two
ngspice passes. The first takes an operating point with the real rail on the
drivers; the second sweeps the code with the rail and VBN held at those levels and
`gate_low_gen` left out. ngspice's `.if` cannot drop the generator inside one deck,
because it stops the kit's own parameters from being substituted. Without the
generator a code's operating point costs about a third as much, although most codes
still fall back to gmin stepping (194 of 256 at ss). At ss the sweep took 13 min 30 s
of CPU (`signoff sim` of static, extracted array), against about 50 min for the
one-pass sweep, which had reached 155 codes when CI's 30 min limit stopped it.

Further search: a DC sweep of an unconnected source, which changes nothing in the
circuit, still fell back to gmin stepping at every point of the static deck, so
Newton does not even return to its own solution. Cut-down decks of 256 slices
(bias, schematic units, switches, stand-in drivers, plain ngspice copies with the
`signoff` start-up file) showed three separate causes:

| Deck | Steps with gmin stepping |
|---|---|
| driver's own QBD inverter, half the units on | 4 of 4 |
| QBD driven with QB, half the units on | 0 of 4 |
| QBD driven with QB, 100 units on | 4 of 4 |
| the same with OUTP and OUTN held by voltage sources | 0 of 4 |
| extracted array as Magic lists it, code 128 | 4 of 4 |
| extracted array with drain and source swapped, code 128 | 1 of 4 |

Since commit 9ba6421 the driver has no inverter of its own (its QBD input comes from
the latch), which removes the first cause. Magic lists each array device with its
source first, and a vertically mirrored drawing fixed that, but it helped only at
the balanced codes 127 to 129 and was not kept. The third cause, seen only while
the outputs differ and sit on their load resistors, is not found: itl2 up to 1000,
reltol 1e-3, gmin 1e-15, rshunt 1e12, gminsteps 1 or 3 and gminfactor 100 each left
the stepping at three or four of four points. The sweep still steps at nearly every code, about 1.9 s of
CPU a code at tt. Status: open, and the 2 min aim is missed.
