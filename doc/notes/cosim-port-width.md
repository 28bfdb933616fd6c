# d_cosim output of 256 bits

The decoder's d_cosim wrapper was first written with one output vector of 256 bits.
ngspice 45's vlnggen shim does not compile a port wider than 64 bits (a macro
argument-count error), and for ports of 33 to 64 bits it shifts an int, so 32 bits
is the widest port that works.

Fix: the wrapper has one 12-bit input vector and eight 32-bit output words, unit 255
first. Verilator keeps ports of one width in declared order, and `make cosim` checks
the generated port list, so a reordering fails the build.
