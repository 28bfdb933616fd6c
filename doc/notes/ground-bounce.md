# Ground bounce at the capture edge

## 1. Design

The steering core has two ground pins. AVSS carries the output loads, the bias and
the unit array, and DVSS carries the row clock buffers, the 256 latches and the
decoder's output cells. The transient benches model each domain as the datasheet's
operating conditions state it (package pin, the chip's decoupling and the grid),
and `ground_damper` ties the two grounds through 20 pF and 8 Ohm. Sections 2 to 5
describe the earlier model, in which each ground pin reached bench ground through
0.2 Ohm of grid and 1 nH of bond wire damped by 10 Ohm, and the supplies had no
inductance. At a falling edge that latches an unchanged code the outputs must stay
where they are, and the whole bench reads how far they move (`capture_se_lsb`,
`capture_diff_lsb`).

## 2. Cause

At tt the bounce at a falling clock edge is about 39 mV peak on DVSS, and it has
died out within 1.5 ns. Two paths carried it to the outputs.

1. The switch gate rail VLOW had its 20 pF of MIM on DVSS. The rail's follower is
   far too slow for a clock edge, so the on switches' gates, and every U node
   with them, followed DVSS. While U rises the unit current charges the U nodes
   instead of the output, so the loaded output dips in proportion to the units
   on its side.
2. Each row's output trunks (8 fF a side) were loaded to DVSS, so both outputs
   took about 6 mV of the bounce in common.

The table below gives the move of each output at the second capture edge of code 0
(256 units on OUTN) in the run at 9ba6421 (whole, tt, pattern 0, schematic).

| Net | Peak move | Time after the edge |
|---|---|---|
| DVSS | +38.8 mV | 0.33 ns |
| AVSS | -1.5 mV | 0.46 ns |
| OUTP | +6.5 mV | 0.33 ns |
| OUTN | -22.4 mV | 0.51 ns |

The kit clock buffers and the latches were not the target of the fix. A MOS
capacitor between VDDD and DVSS only helps where its time constant with the bond
wire exceeds the edge, which takes about 1 nF here (about 0.12 mm2 of nfet_01v8
gate, six times the unit array). By estimate a few hundred picofarads would
only slow the bounce, so on-chip decoupling was not tried.

## 3. Fix

The circuit changes are listed below.

| Block | Change |
|---|---|
| `gate_low_gen` | the rail's two 70 x 70 um MIM plates (20 pF) return to AVSS instead of DVSS |
| `steer_row`, `steer_quadrant` | AVSS port added, and the row trunk wire loads COUTP and COUTN (8 fF each) go to AVSS, as trunks routed over an AVSS shield |

Neither change adds area or devices. The rail's follower and clamp still sit on
DVSS, so the gate kick's charge enters the plates from VLOW and leaves to DVSS
through the follower's shunt.

## 4. Results

The figures below come from `signoff sim` of whole on the schematic. The runs at
769c13f and 6059399 carry the trunk change alone and then both changes.

| Commit | Corner | Pattern | capture_se_lsb | capture_diff_lsb | dvss_bounce_mv | avss_bounce_mv | level_error_lsb | fs_settle_ns | position_errors |
|---|---|---|---|---|---|---|---|---|---|
| 9ba6421 | tt | 0 | 11.23 | 4.18 | 129.7 | 6.0 | 0.080 | 11.26 | 0 |
| 769c13f | tt | 0 | 8.43 | 4.15 | 134.9 | 6.5 | 0.079 | 11.25 | 0 |
| 6059399 | tt | 0 | 3.00 | 0.95 | 122.9 | 79.5 | 0.079 | 10.56 | 0 |
| 6059399 | ff | 1 | 4.33 | 1.34 | 162.1 | 91.2 | 0.088 | 10.47 | 0 |
| 6059399 | ss | 0 | 1.40 | 0.48 | 88.5 | 56.1 | 0.071 | 11.72 | 0 |

Before the change the same bench gave 15.0 and 5.4 LSB at ff, pattern 1 (commit
9ba6421), and the CI run at 37a0eee gave 6.2 and 2.2 LSB at ss. The trunk change alone brings the unloaded output
to within 0.4 mV and leaves the differential figure as it was. The rail change
removes most of the loaded output's dip, and at tt the full-scale step settles
0.7 ns sooner. The gate_low bench at ss is unchanged (kick recovery 6.3 ns),
because it ties AVSS and DVSS together.

## 5. Open points

With the rail's plates on AVSS the peak AVSS bounce rises from 6 to 8 mV to 56 to
91 mV. It occurs at the edges that switch many gates (the full-scale step and the
step from 255 to 63), where the gate charge now closes its loop through both
ground wires. At the repeat edges AVSS moves by 4 to 12 mV, against about 1.5 mV
before, and this now sets most of what is left of the excursion. No row limits
AVSS bounce, and the levels and settling improved, but other users of AVSS in the
tile will see it.

At tt the on switches' gates still move by about 13 mV for 1 ns at a repeat edge,
about half of it with AVSS. The rest most likely comes through the row rail's
own capacitance to DVSS, which sits behind some 10 Ohm of rail wiring. Part of the 20 pF placed as MIM over each
row, on the row's own rail, is the next step to try.

Status. The project row capture_diff holds the differential figure at 2 LSB at
every corner and pattern. The circuit at 9ba6421 misses it at tt (4.18 LSB) and
at ff (5.4 LSB). The single-ended figure and the AVSS bounce have no row.

## 6. Under the stated supply environment

The runs below use the supply environment of the datasheet, the ground damper
and the running code stream (`signoff sim`, schematic except the extracted array). The bounce is
the peak excursion of the IP's AVSS and DVSS pins against bench ground, printed by whole and
settling (`avss_bounce_mv`, `dvss_bounce_mv`); no row holds it, because the specification states
no limit for it.

| Bench | Commit | Corner | Pattern | capture_se_lsb | capture_diff_lsb | dvss_bounce_mv | avss_bounce_mv | level_error_lsb | fs_settle_ns or settle_ns |
|---|---|---|---|---|---|---|---|---|---|
| whole | 91191d7 | tt | 0 | 2.43 | 0.12 | 134.1 | 119.2 | 0.081 | 11.01 |
| whole | 0257ba2 | ff | 1 | 3.17 | 0.30 | 158.3 | 140.2 | 0.180 | 11.01 |
| whole | 0257ba2 | ss | 0 | 2.03 | 0.10 | 113.5 | 97.7 | 0.073 | 11.59 |
| whole | e768696 | ff | 3 | 3.16 | 0.30 | 158.0 | 140.3 | 0.180 | 11.01 |
| whole | e768696 | ss | 1 | 2.02 | 0.10 | 113.9 | 98.2 | 0.073 | 11.59 |
| settling | 0257ba2 | ss | | | | 113.6 | 98.1 | | 12.07 |

The peaks now come at the rising edges that load a code which changes many units (0 to 255, and
255 to 63), 0.37 ns after the edge, with AVSS and DVSS moving together. They are the whole chip
ringing against the board near 5 GHz for about 1 ns (design note "Run time under the stated
supply environment"). At the falling edges the two grounds move by 6 to 87 mV (whole at ff). From 5 ns after
any edge AVSS stays within 0.7 mV and DVSS within 4 mV (whole at ff), and in the level windows
AVSS moves by at most 0.27 mV and the outputs by at most 0.18 mV. The differential move at a
repeat edge fell to 0.12 and 0.30 LSB, most likely because the chip's decoupling now supplies the
latches' edge current close by, where the earlier model drove it through 10 Ohm.

At ff the worst level error rose from 0.088 to 0.180 LSB (limit 0.5). The analog domain still
rings at its 130 MHz resonance into the level windows at a few tenths of a millivolt. A damped
decoupling of the IP's own across AVDD and AVSS would have to be a sizeable fraction of the chip's
500 pF to move that resonance (some 200 pF of MOS gate, about 25,000 um2), and it was not tried.
The load edge 10 ns into the full-scale step moves the differential output by about 1 LSB for
under 1 ns, and that now sets fs_settle at tt and ff (11.0 ns).
