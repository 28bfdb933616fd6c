# Memory of a whole-circuit run

One whole-circuit transient (about 8,800 transistors) holds about 6.7 GB. The kit's
device models are subcircuits with their binned model cards inside, so ngspice
makes a copy of every bin for every transistor instance, about 0.5 MB each. Twelve
such runs at once would need about 80 GB on a machine of 24 GB.

Fix: `make test` limits `signoff run` to a few parallel runs, so that the whole-circuit
runs fit in memory. The DC and AC benches, which are smaller, run more slowly as a
result.
