# Ground bounce at the capture edge

With AVSS and DVSS on their own wires (0.3 Ohm and 1 nH each, damped by 10 Ohm),
DVSS moves by 31 to 40 mV peak at every clock edge and by up to 137 mV when the
decoder's output cells change from code 0 to 255. AVSS moves by about 4 mV. At a
falling edge that latches an unchanged code, each output moves by 3 to 7 LSB
before it recovers within a few nanoseconds. The differential output cancels
this near mid-scale and not at the ends of the range, as the table below shows.
The figures come from `signoff sim` of whole at tt, pattern 0, on the schematic
(`whole.capture_se_lsb` and `whole.capture_diff_lsb`, per code).

| Code | OUTP (LSB) | OUTN (LSB) | Differential (LSB) |
|---|---|---|---|
| 0 | 2.97 | 6.95 | 2.45 |
| 255 | 6.08 | 3.16 | 2.30 |
| 63 to 65 | 3.9 to 4.0 | 6.1 to 6.2 | 1.31 to 1.36 |
| 127 to 129 | 4.9 to 5.0 | 4.9 to 5.0 | 0.01 to 0.03 |
| 191 to 193 | 5.8 | 3.5 to 3.6 | 1.28 to 1.30 |

Cause: the IP has no decoupling between VDDD and DVSS, so the current of the row
clock buffers, the latches and the decoder's output cells returns through the
DVSS wire. The on switches' gates sit on DVSS, and the row output trunks are
loaded to DVSS, so each output follows the bounce in proportion to the units on
its side.

Fix: on-chip decoupling between VDDD and DVSS beside the row clock buffers, and
output trunks shielded to AVSS, belong to the circuit. Status: open. No row
holds the excursion yet. The full-scale step still settles in 17.8 ns at tt,
against 17.4 ns with ideal grounds in the first cut.
