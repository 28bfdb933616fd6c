# Gate charge into the low rail

Once the switch gates fall to a rail of their own instead of DVSS, every charge
that the pull-downs carry lands on that rail. In a one-row deck with the rail held
by a voltage source (schematic, plain ngspice, not kept) the rail took 5.7 fC for a
falling GP and 7.2 fC for a falling GN with the 1.5/1.0 switch at tt. The
difference is the GN follower, which was gated by QD and so overlapped the GN
pull-down by three inverter stages.

Fix: the GN follower is gated by Q. Its overlap is one stage and a falling GN
costs 5.6 fC. The follower now turns on together with the GP pull-down, but it is
slow, so the gates cross at 0.31 V while U sits at 0.83 V: both switches conduct
through the change and U moves by 15 mV (`benches/slice.sp`, tt, schematic, plain
ngspice). A full-scale step puts about 1.9 pC on the rail.

The fix left QD's inverter driving nothing, which cost two transistors in each of
the 256 drivers (about 0.4 GB of a whole-circuit run, at about 0.78 MB an
instance). It has been removed; QBD now carries one inverter's gate less.
