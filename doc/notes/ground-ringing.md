# Ringing of the ground wires in the transient benches

The transient benches reach bench ground from AVSS and DVSS through 0.2 Ohm of
grid, 1 nH of bond wire and 0.1 Ohm of lead. With the inductance undamped, the
wire rings with the chip's capacitance near 1.6 GHz at a Q of about 20, and
every clock edge starts it again. A 60 ns copy of the whole deck at tt (schematic,
plain ngspice with the start-up file that `signoff sim` writes) had not finished
after 4 min of CPU, and the first full `signoff sim` of whole at tt, pattern 0,
was stopped after 12 min.

Fix: 10 Ohm across each wire, standing for its loss at the ringing frequency.
The same 60 ns copy then took 111 s (585 accepted time points, 70 s of
transient), and DVSS moved by about 35 mV peak at each clock edge, settling
within 1 ns.
