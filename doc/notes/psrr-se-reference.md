# Single-ended supply rejection of the bias

The first bias generator tied the reference gate straight to VBP, and psrr_se read
5.3 dB. The IREF pin capacitance (2 pF in the bench) drew ripple current from the
reference, so VBP lagged AVDD by up to 11 dB at 1 MHz and every unit current moved
with the ripple.

Fix: the reference diode closes at IREF, and VBP is taken from it through a 2 MOhm
res_high_po with 4 pF of MIM to AVDD. psrr_se is now 24.5 to 27 dB over the
corners in the CI run at 8e09810 (schematic). The rest of the single-ended path at 10 MHz is the u-net capacitance.
