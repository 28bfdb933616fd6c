# Switch gate crossing

With the pull-ups and pull-downs of the gate driver switching together, the two
switch gates crossed at about 0.40 V. A longer follower (L = 1 um) brought that only
to 0.30 V, still high enough for both switches to turn off briefly and break the
unit current.

Fix: `rs_driver` gates each follower pull-up two to three inverter stages after the
opposite pull-down, so a gate always falls before the other one rises. The crossing
is now 0.12 to 0.15 V at tt, ss and ff in the slice testbench
(`benches/slice.sp`, schematic, plain ngspice), at the cost of a short
overlap current on the falling gate.
