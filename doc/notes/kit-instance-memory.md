# Memory and length of a whole-circuit run

The kit's device models are subcircuits with their binned model cards inside, so
ngspice holds model data for every transistor instance. With the HSPICE
compatibility mode that `signoff` sets, an instance costs about 0.84 MB for
pfet_01v8, 0.78 MB for nfet_01v8, 0.54 MB for pfet_01v8_hvt, 0.41 MB for
nfet_01v8_lvt and 0.36 MB for pfet_01v8_lvt (400 equal instances in one deck,
plain ngspice with the same start-up file). The whole circuit of the first drawn
array had about 8,700 transistors and held 6.8 GB, so only three of the twelve
whole-circuit runs fitted in 24 GB at once, and each took 12 to 13 min for 480
ns. CI took 77.8 min against its 45 min aim.

Fix, at commit 9ba6421:

| Change | Saving a run |
|---|---|
| rs_driver takes its delayed copy of Q from the latch's slave feedback node SF, which is the same inverter of Q, instead of an inverter of its own | 512 transistors |
| each steering row makes the inverted clock once, in a kit clkinv_2 beside its clkbuf_2, instead of an inverter in every latch | 352 transistors |
| the latch's PMOS are pfet_01v8_hvt, as in the kit's standard cells | about 0.6 GB |
| the driver's 45 nA sinks and their reference are nfet_01v8_lvt, the reference resized to 11 um for the same current | about 0.2 GB |
| codes 63 to 193 are held one cycle instead of two, so the run ends at 280 ns | 42 % of the run |

A whole-circuit run now holds 5.28 GB and took 7.4 to 8.1 min with four runs
sharing the machine (CI run at 66f48d4, extracted array, other blocks schematic),
and 6.9 min alone (`signoff sim` of whole at ff, pattern 1, schematic, the content
of commit 9ba6421). `make test` runs four at a time.

The decoder's output cells were also tried as inv_1, fed with the complement of
each control, in place of buf_1 (512 transistors less). Driven straight from the
bridges' 100 ps edges, the 255 inverters that switch together at the step from
code 0 to 255 pulled DVSS 297 mV and AVSS 58 mV at ss, against 100 mV and 4 mV
with buf_1, and the outputs moved by 34 LSB against 18 LSB at that edge (whole,
ss, pattern 0, schematic). The buf_1 cells were kept, because the bench's own
stimulus should not change the disturbance that it measures.

Tolerance changes that did not shorten a run (whole, tt, pattern 0, schematic,
plain ngspice copies of the `signoff sim` deck): trtol=20 and itl4=40 each gave
exactly the same 3,054 time points, 629 of them rejected, and 10,153 iterations
as the deck as it stands, so the step is not set by the truncation error or by
Newton failures. Gear integration took 4,069 time points.

## Output cells as routed

The decoder's stand-in output cells became the routed decoder's buf_4 (10 transistors a cell
against 4 for buf_1), about 1,540 transistors more, and a whole-circuit run then held 6.3 GB. In
the CI run at aaa136c four such runs at a time filled the 24 GB machine, and the kernel's OOM killer
stopped 11 of the 12 whole runs (ngspice exit code -9) while the rest of the configuration passed.

Fix: `make test` runs three benches at a time. A stand-in that merges each buf_4's four output
fingers into one device with four fingers would bring the run back to about 5.3 GB, but it was not
tried.
