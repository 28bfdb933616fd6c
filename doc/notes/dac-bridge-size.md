# dac_bridge with 256 elements

A single dac_bridge carrying all 256 decoder outputs crashed ngspice 45 with
"realloc: can't allocate -2147483648 bytes". A bridge of 199 elements works and one
of 200 or more does not.

Fix: one dac_bridge a quadrant, 64 elements each, in `benches/decoder_cosim.spice`.
