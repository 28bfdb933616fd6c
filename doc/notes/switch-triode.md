# Switch saturation at the top of the output swing

The on switch stays saturated only while the output is below about |Vth| of the lvt
switch under its gate at DVSS. With the first cut's 0.42/0.35 switch the headroom
bench (`signoff sim` of headroom, schematic) gave a switch margin at code 255 of
+64 mV at ss, -27 mV at tt and -206 mV at ff. Resizing alone cannot hold it,
because the margin is set by the threshold less the output: 1.5/1.0 with the gate
at DVSS still read -20 mV at ff and -49 mV at ff, 100 C and 1.7 V (a one-unit deck,
schematic, plain ngspice, not kept).

Fix: the switch is 1.5/1.0, and its gate low level is the rail VLOW of
`gate_low_gen`, which a replica of one unit and its switch holds so that U sits
0.33 V above the full-scale output at every corner. Where the replica asks for a
rail below DVSS (ss, and tt at the edge) the rail rests on DVSS. The headroom bench
now gives the margins below (schematic).

| Corner | VLOW | U | Switch margin | Source margin | Cascode margin |
|---|---|---|---|---|---|
| ss | 0.4 mV | 0.931 V | 177 mV | 128 mV | 227 mV |
| tt | 1.9 mV | 0.839 V | 126 mV | 141 mV | 386 mV |
| ff | 104 mV | 0.773 V | 69 mV | 176 mV | 453 mV |
