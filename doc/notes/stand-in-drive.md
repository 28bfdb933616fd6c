# Stand-in gate drive

A latch is bistable at an operating point, so the DC and AC benches (static,
psrr, unit_mc, headroom) leave the 256 latches out. Each rs_driver is driven
instead by two bench sources at 0 or dvdd through 10 kOhm, chosen by the code, on
the real gate rail and sink bias of `gate_low_gen`. The transient benches carry
the latches.

The `row_step` bench holds both in one transient: a row of eight real latches and
a ninth slice with the stand-in drive, fed the same control, with every unit on
and then every unit off, each held 1 us under a running clock (schematic,
`signoff sim` of row_step at tt). The gate levels agree as follows.

| State | Gate | Latch | Stand-in |
|---|---|---|---|
| unit on | GP | 0.56 mV | 0.56 mV |
| unit on | GN | 1.0666 V | 1.0666 V |
| unit off | GP | 1.0666 V | 1.0666 V |
| unit off | GN | 0.56 mV | 0.56 mV |

The largest difference is 0.002 mV at tt, 0.004 mV at ss (high level 0.9385 V)
and 0.0001 mV at ff (low level 104.5 mV on the raised rail, high level 1.2253 V),
and at most 0.004 mV at the seven crossings. Both low levels are the rail, and
both high levels are set by the driver's 50 nA sink.
