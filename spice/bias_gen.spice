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

* copy of the unit source feeds the NMOS mirror; no cascode here, because a
* cascode gated by VBC would allow a zero-current state
XMCOPY   sink_gate  VBP        AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58

* long NMOS for a low V_DSAT, so the sink works with VBC at 0.48 V (ss, 0 C)
XMNREF   sink_gate  sink_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNSINK  VBC        sink_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Weak lvt diode, whose V_SG exceeds the cascode's by the unit source's V_SD.
* The source then stays 0.13 to 0.18 V above its V_DSAT at the three corners.
XMDIODE  VBC  VBC  AVDD  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=2.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Both gates are decoupled to AVDD, never to AVSS, so they ride with the
* supply ripple. VBP takes 4 pF beside the 2.3 pF of the array's gates, VBC 1.8 pF.
XCBP  AVDD  VBP  sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XCBC  AVDD  VBC  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends bias_gen
