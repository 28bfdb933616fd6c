# VBC mismatch

With mismatch samples on the headroom bench, the cascode margin missed its
50 mV row at ss, 100 C and AVDD 1.7 V: -16.9 mV at worst, three of five samples
under the row, against 61 mV without mismatch (`signoff sim` of headroom,
crossings configuration, five samples, schematic, commit 9746f41). VBC spread by
33 mV sigma at every corner and moved every cascode at once.

Cause. VBC is the gate of a weak lvt diode fed from one unit copy through a 1/2
NMOS mirror. The diode runs at a large overdrive, so its V_SG follows the branch's
relative current error, which the single copy and the small mirror set. The
diode's own threshold mismatch plays almost no part: a diode of four or nine times the area, at the
same W/L, left the VBC sigma at 32 mV.

Fix. Four written-out unit copies feed a 4:1 mirror of 16/8 and 4/8, which takes
the VBC sigma to 12.6 mV. The diode's width then sets the split between the
source's margin and the cascode's, and 0.46 um (from 0.42 um) moves about 40 mV
from the source to the cascode. The attempts are below, each at ss, 100 C,
AVDD 1.7 V over five samples (`signoff sim` of headroom, crossings
configuration, schematic, circuit of commit 9746f41 with the change named). The samples of two rows are
not paired, because a changed device list shifts the draws.

| Change | VBC sigma | Worst headroom |
|---|---|---|
| as built, single copy, 1/2 mirror, diode 0.42/2.5 | 33.5 mV | -16.9 mV |
| diode 0.84/5.0 | 32.3 mV | -20.0 mV |
| diode 1.26/7.5 | 31.7 mV | -21.9 mV |
| mirror 4/8 and 4/8 | 26.5 mV | -11.5 mV |
| four copies, 4:1 mirror of 16/8 and 4/8 | 12.6 mV | 36.2 mV |
| the same with the diode at 0.50 um | 12.6 mV | 80.1 mV |
| the same with the diode at 0.46 um | 12.6 mV | 59.7 mV |

At 0.50 um the source's margin fell to 43.3 mV at ss (project configuration,
extracted array), so the diode stays at 0.46 um. Over five samples the headroom
row's worst is then 59.9 mV at ss and the switch margin's 83.7 mV at ff in the
project configuration, and 59.7 mV (ss, 100 C, 1.7 V) and 59.5 mV (switch, ff,
100 C, 1.7 V) at the crossings (`signoff sim` of headroom, both
configurations, five samples a corner, schematic except the extracted array in
the project configuration). The branch draws 6 uA more from AVDD.
