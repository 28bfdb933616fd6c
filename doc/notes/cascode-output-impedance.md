# Unit output impedance at the slow corner

With a cascode of W 1.0 um and L 0.5 um, the unit's DC output impedance was 138 MOhm
at ss, below the 200 MOhm target.

Both figures come from plain ngspice runs of one unit on the schematic.

Fix: the cascode is W 3.0 um and L 1.0 um. Its lower overdrive and higher gm ro give
310 MOhm at ss, 515 MOhm at tt and 790 MOhm at ff.
