# Full-scale settling at ff

The whole bench's step from code 0 to 255 is held to 18 ns at every corner and
pattern (row fs_settle), counted from the falling edge that moves the switches
until the next falling edge, against the level at the end of the code's two
cycles. `signoff sim` of whole on the schematic gave the figures below, with the
separate ground wires of the transient benches.

| Corner | Pattern | fs_settle_ns | Left at the next capture edge |
|---|---|---|---|
| tt | 0 | 17.8 | 0.35 LSB |
| ff | 1 | inf | 0.76 LSB |

At ff the differential output is still 0.98 LSB off 18 ns after the edge and
crosses 0.5 LSB only near 22 ns, after the next capture edge. Cause: the
0.42/0.35 lvt switch leaves saturation at the top of the swing at ff, so the U
nodes of the 255 on units follow the output and load it, and the tail slows to
a time constant of about 6 ns.

Fix: a switch that stays saturated over the whole swing at every corner, which
belongs to the circuit. Status: open, and the row is on the pending list.
