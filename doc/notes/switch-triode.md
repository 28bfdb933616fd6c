# Switch saturation at the top of the output swing

The on switch stays saturated only while the output is below about |Vth| of the lvt
switch under its gate at DVSS. At the 0.59 V top of the swing it is saturated at ss
(V_SD 0.27 V against V_DSAT 0.23 V) but drops into triode at tt (0.17 V against
0.28 V) and at ff (0.10 V against 0.43 V), in the slice testbench
(`benches/slice.sp`, schematic, plain ngspice). Resizing the switch does not help,
because the margin is set by the threshold less the output voltage.

Status: open. The cascode keeps the unit's output impedance high when the switch
leaves saturation, which is the plan's allowance at ff. A regular-threshold switch
would hold saturation but raise U to about 1 V and take the margin from the source
and cascode at ss. The static INL and the headroom bench show the effect.
