# Digital supply net name

The first whole-circuit run left every latch and row clock buffer unpowered: the
outputs sat at half scale on both sides until the first code reached the latches
through their inputs. ngspice, in the HSPICE compatibility mode that the kit
needs, read the net name DVDD in the long port lists of `hohen_steer_core` and
`steer_quadrant` as the corner parameter dvdd and turned it into a local node named
`{dvdd}`, cut off from the supply. A ten-line deck with a 130-port subcircuit shows
the same.

Fix: the digital supply net is named VDDD in every netlist and deck, so that no
node shares a name with a parameter. The pin is still the digital supply DVDD of
the datasheet.
