# Stand-in gate drive

A latch is bistable at an operating point, so the DC and AC benches (static,
psrr, unit_mc, headroom) leave the 256 latches out. Each rs_driver is driven
instead by two bench sources at 0 or dvdd through 10 kOhm, chosen by the code, on
the real gate rail and sink bias of `gate_low_gen`. The transient benches carry
the latches.

The `row_step` bench holds both in one transient: a row of eight real latches and
a ninth slice with the stand-in drive, fed the same control, with every unit on
and then every unit off, each held 1 us under a running clock. The gate levels
of the design as it stands agree as follows (`signoff sim` of row_step at tt,
ss and ff, schematic, commit 1185964, with the floor-clamped rail and its
four-unit replica).

| Corner | State | Gate | Latch | Stand-in |
|---|---|---|---|---|
| tt | unit on | GP | 98.542 mV | 98.540 mV |
| tt | unit on | GN | 1.0671 V | 1.0671 V |
| tt | unit off | GP | 1.0671 V | 1.0671 V |
| tt | unit off | GN | 98.537 mV | 98.535 mV |
| ss | unit on | GP | 86.953 mV | 86.952 mV |
| ss | unit on | GN | 0.93902 V | 0.93901 V |
| ss | unit off | GP | 0.93899 V | 0.93901 V |
| ss | unit off | GN | 86.953 mV | 86.952 mV |
| ff | unit on | GP | 142.34 mV | 142.34 mV |
| ff | unit on | GN | 1.2264 V | 1.2264 V |
| ff | unit off | GP | 1.2264 V | 1.2264 V |
| ff | unit off | GN | 142.30 mV | 142.30 mV |

The bench's largest difference between the two is 0.006 mV at tt, 0.022 mV at
ss and 0.005 mV at ff. Both low levels are the rail, which the floor clamp holds
87 to 142 mV above DVSS, and both high levels are set by the driver's 45 nA sink.
The crossings were last run at commit 9ba6421, before the rail took its
four-unit replica and VBC its four copies, and agreed within 0.004 mV there.
