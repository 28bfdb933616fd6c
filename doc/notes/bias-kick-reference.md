# Bias kick read against AVDD

The settling bench reads VBP and VBC 18 ns after each full-scale step and turns their excursion
from the static level into output error through the unit's sensitivity (row bias_kick, at most
0.05 LSB). Both lines are decoupled to AVDD and the units see them from AVDD, so what moves a unit
current is the line's change against AVDD.

Under the stated supply environment AVDD itself moves at the pin by a few tenths of a millivolt for
tens of nanoseconds after an edge, and the lines ride with it. The settling run at ss (commit
91191d7, schematic except the extracted array) read the lines against bench ground and gave 0.311
LSB for VBP (0.195 mV), a miss. The same circuit read against AVDD (commit 0257ba2) gives 0.0125 LSB
for VBP (0.0066 and 0.0078 mV against AVDD after the two steps) and 0.00049 LSB for VBC. The CI run
at 66f48d4, with ideal supplies behind 0.2 Ohm, gave 0.00030 LSB.

Fix: the measurement saves AVDD and reads each line as AVDD less the line. A test moves AVDD by
5 mV with both lines following (no kick) and by 0.1 mV with VBP held (a kick of about 0.1 LSB), which
is how a line decoupled to AVSS instead would show.
