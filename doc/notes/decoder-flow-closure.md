# Decoder flow closure

The decoder's outputs have the half cycle from the rising edge to the falling
edge less 5.75 ns of output delay, which leaves about 4.25 ns for the clock
tree, the register, the logic and the output buffer at the slow Liberty corner.
Four runs of the flow failed before the settings in `flow/config.mk`.

## Pins packed one track apart

With the flow's default floorplan at 30 % utilization the core was 94 um wide,
and 128 control pins on each long edge did not fit at two tracks apart. At one
track apart the detailed router stopped at two met3 spacing violations next to
the pins through 20 iterations.

Fix: a fixed die of 150 x 80 um (core 130 x 60 um), with the pins at the
default spacing. The router then ends with no violation.

## Delay buffers on every port

`buffer_ports` chose `sky130_fd_sc_hd__clkdlybuf4s15_1` for all 267 ports. The
platform's footprint rule then allowed no resizing into a plain buffer, and
the routed setup slack was -0.02 ns at the slow corner.

Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4`.

## Setup margin against area

A setup margin of 0.3 ns in the repair steps took the design from 49 % to 94 %
utilization during global placement and clock tree repair, and detailed
placement in the clock tree step failed (DPL-0036).

Fix: a margin of 0.2 ns, ABC mapped against 2 ns instead of the clock's 20 ns
period, and no mapping to the kit's half adders, which had been the slowest
stage of the pattern sum (0.63 ns at ss). The routed design ends at 73 %
utilization with 0.09 ns of setup slack under the maximum RC rules.

## Extracted parasitics not annotated

In the figures script, `extract_parasitics` alone left 761 drivers unannotated
and the setup slack read 0.28 ns instead of 0.03 ns. OpenSTA times only the
parasitics that it reads.

Fix: `flow/timing.tcl` writes the extraction to SPEF and reads it back, and
fails the run if any driver of a loaded net stays unannotated.
