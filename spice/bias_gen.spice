* ------------------------------------------------------------------------------
* bias_gen.spice : wide-swing cascode bias from the reference current
* ------------------------------------------------------------------------------

.subckt bias_gen AVDD AVSS IREF VBP VBC

* ------------------------------------------------------------------------------
* Reference stack
* ------------------------------------------------------------------------------

* exact copy of the unit stack, so the reference source sees the unit's V_SD;
* the diode closes at IREF
XMREF    ref_mid  IREF  AVDD     AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMREFC   IREF     VBC   ref_mid  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58

* ------------------------------------------------------------------------------
* Gate filter
* ------------------------------------------------------------------------------

* The IREF pin capacitance to AVSS makes the diode node lag AVDD ripple above
* a few kHz. VBP is therefore taken through about 2 MOhm with its decoupling to
* AVDD, which holds VBP within about -35 dB of AVDD from 1 kHz up.
XRGATE   IREF  VBP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=2000

* ------------------------------------------------------------------------------
* Cascode gate branch
* ------------------------------------------------------------------------------

* Four unit copies feed a 4:1 NMOS mirror. VBC sits on a weak diode whose V_SG
* follows the branch's current error, so a single copy into a 1/2 mirror spread
* VBC by 33 mV sigma and took the cascode under its margin at ss, 100 C, 1.7 V. Four written-out copies and a long mirror
* bring that to about 13 mV (design note "VBC mismatch"). No cascode here,
* because a cascode gated by VBC would allow a zero-current state.
XMCOPY1  sink_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCOPY2  sink_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCOPY3  sink_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCOPY4  sink_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58

* 8 um long for matching and a low V_DSAT at 2 uA, so the sink works with VBC
* near 0.48 V at ss and 0 C
XMNREF   sink_gate  sink_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=16.0  l=8.0  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMNSINK  VBC        sink_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4.0   l=8.0  ad=1.16  as=1.16  pd=8.58   ps=8.58

* Weak lvt diode, whose V_SG exceeds the cascode's by the unit source's V_SD.
* 11 um2, because its threshold mismatch moves VBC under every unit at once.
* The width sets the split between the least unit's source margin at ss, 0 C
* and its cascode margin at ss, 100 C, which 1.48 um leaves equal at about
* 40 mV (design note "Least-unit headroom").
XMDIODE  VBC  VBC  AVDD  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.48  l=7.5  ad=0.4292  as=0.4292  pd=3.54  ps=3.54

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Both gates are decoupled to AVDD, never to AVSS, so they ride with the
* supply ripple. VBP takes 4 pF beside the 2.3 pF of the array's gates, VBC 1.8 pF.
XCBP  AVDD  VBP  sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XCBC  AVDD  VBC  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends bias_gen
