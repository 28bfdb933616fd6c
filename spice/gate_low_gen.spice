* ------------------------------------------------------------------------------
* gate_low_gen.spice : switch gate low rail that tracks the corner
* ------------------------------------------------------------------------------

.subckt gate_low_gen AVDD AVSS DVSS VBP VBC VLOW VBN

* ------------------------------------------------------------------------------
* Target: top of the output swing plus a step
* ------------------------------------------------------------------------------

* Four unit copies feed TOP through half of 255 loads in res_high_po, so TOP
* sits at the full-scale output and follows the unit current and the resistor
* corner. The step resistor puts REF 0.33 V above it, the switch's V_DSAT plus
* about 100 mV. Where U sits that high already with the rail on DVSS (tt and
* ss), the clamp below holds the rail a little above DVSS instead.
* Every unit on OUTP takes its U from REF and the replica, so their mismatch
* moves all 255 at once. Each is built from four written-out units, which
* halves the unit current's share of it, and each resistor from four strips in
* parallel, which keeps the step at 0.33 V for four times the current.
XREFS1  ref_mid1  VBP  AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREFC1  REF       VBC  ref_mid1  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREFS2  ref_mid2  VBP  AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREFC2  REF       VBC  ref_mid2  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREFS3  ref_mid3  VBP  AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREFC3  REF       VBC  ref_mid3  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREFS4  ref_mid4  VBP  AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREFC4  REF       VBC  ref_mid4  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XRSTEP1 REF       TOP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=165
XRSTEP2 REF       TOP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=165
XRSTEP3 REF       TOP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=165
XRSTEP4 REF       TOP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=165
XRTOP1  TOP       AVSS AVSS  sky130_fd_pr__res_high_po  w=0.35  l=127
XRTOP2  TOP       AVSS AVSS  sky130_fd_pr__res_high_po  w=0.35  l=127
XRTOP3  TOP       AVSS AVSS  sky130_fd_pr__res_high_po  w=0.35  l=127
XRTOP4  TOP       AVSS AVSS  sky130_fd_pr__res_high_po  w=0.35  l=127

* ------------------------------------------------------------------------------
* Replica unit and switch
* ------------------------------------------------------------------------------

* four copies of a unit and its on switch, gates on the rail and drains at TOP,
* so that UR is the U of a unit at full scale, averaged over four units and
* four switches
XREPS1   rep_mid1  VBP   AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREPC1   UR        VBC   rep_mid1  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREPSW1  TOP       VLOW  UR        AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0  ad=0.435  as=0.435  pd=3.58  ps=3.58
XREPS2   rep_mid2  VBP   AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREPC2   UR        VBC   rep_mid2  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREPSW2  TOP       VLOW  UR        AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0  ad=0.435  as=0.435  pd=3.58  ps=3.58
XREPS3   rep_mid3  VBP   AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREPC3   UR        VBC   rep_mid3  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREPSW3  TOP       VLOW  UR        AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0  ad=0.435  as=0.435  pd=3.58  ps=3.58
XREPS4   rep_mid4  VBP   AVDD      AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREPC4   UR        VBC   rep_mid4  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREPSW4  TOP       VLOW  UR        AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0  ad=0.435  as=0.435  pd=3.58  ps=3.58

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------

* Sets the follower's gate so that UR equals REF. The 2 pF on VIN is the
* dominant pole and puts the servo's crossover near 0.6 to 0.8 MHz, far below
* the follower's 60 to 145 MHz (design note "Gate rail loops").
XTAILS  tail_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAILD  tail_gate  tail_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAIL   tail       tail_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Pair and mirror sized for offset, which adds to U one for one where the
* servo regulates. The 8/2 pair has 16 um2 a device and stays in weak inversion
* for gm. The 2/4 mirror has 8 um2, and its low gm/Id refers little of its own
* mismatch to the input. REF is on the mirror side, UR on the output.
XINR    mirror  REF  tail  AVSS  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.32  as=2.32  pd=16.58  ps=16.58
XINU    VIN     UR   tail  AVSS  sky130_fd_pr__nfet_01v8  w=8.0  l=2.0  ad=2.32  as=2.32  pd=16.58  ps=16.58
XLDM    mirror  mirror  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2.0  l=4.0  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLDO    VIN     mirror  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2.0  l=4.0  ad=0.58  as=0.58  pd=4.58  ps=4.58
XCVIN   VIN     AVSS  sky130_fd_pr__cap_mim_m3_1  w=32  l=32

* ------------------------------------------------------------------------------
* Floor of the rail
* ------------------------------------------------------------------------------

* Where the target lies at or under DVSS, the servo drives VIN down until M1
* nearly cuts off, the follower leaves regulation and the servo works open
* loop: at tt the rail then took 34 us to come back within 2 mV of a gate
* kick. The clamp MC sources into VIN once VIN falls to G less its V_GS. G is
* M1's V_GS plus the drop on RFL plus MC's V_GS, built from copies: M1R is one
* micron of M1 at M1's 9 uA a micron, MCR carries MC's most, the servo's
* 2 uA tail. RFL drops about 40 mV (9 uA on 9 squares of high_po), and the
* one-micron copy's V_GS runs about 40 mV above M1's, so the rail stays 88 to
* 143 mV above DVSS at tt, ss and ff (design note "Charge kick on the gate
* rail") and the follower keeps its loop. MC and MCR are wide low-threshold
* devices, so that G stays well under AVDD at ss.
XFLG    G       VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6   ad=0.29   as=0.29   pd=2.58  ps=2.58
XFLA    flA     VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8      w=6.5   l=1.6   ad=1.885  as=1.885  pd=13.58 ps=13.58
XMCR    G       G    flA   AVSS  sky130_fd_pr__nfet_01v8_lvt  w=4.0   l=0.5   ad=1.16   as=1.16   pd=8.58  ps=8.58
XM1R    flA     flA  flB   DVSS  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XRFL    flB     DVSS DVSS  sky130_fd_pr__res_high_po  w=0.35  l=3.0
XMC     AVDD    G    VIN   AVSS  sky130_fd_pr__nfet_01v8_lvt  w=4.0   l=0.5   ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Flipped voltage follower on the rail
* ------------------------------------------------------------------------------

* Every gate that falls dumps its charge into VLOW, up to 1.75 pC at a
* full-scale step. M1 senses the rail as a common-gate stage and the shunt M2
* takes the charge within about 2 ns; a slower rail leaves a tail on the
* output through the 255 U nodes. The follower can source no more than its
* bias, so the bias (60 um of VBP's source width, 71 to 73 uA at tt, ss and
* ff) sets how fast an undershoot comes back: at 18 uA that took 14 ns at ff. A
* wide M1 and a narrower M2 damp the inner loop, whose overshoot on fvf_x
* pulled the rail 10 mV under its level after the kick, and leave M1 more
* drain headroom when the rail sits high.
XFB     fvf_x  VBP    AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=60.0  l=1.6   ad=17.4  as=17.4  pd=120.58 ps=120.58
XFM1    fvf_x  VIN    VLOW  DVSS  sky130_fd_pr__nfet_01v8  w=8.0   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
XFM2    VLOW   fvf_x  DVSS  DVSS  sky130_fd_pr__nfet_01v8  w=10.0  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58

* 20 pF in two plates. With the follower as it is, 40 pF brought nothing
* (same note): on the whole circuit at ff the half gave a 0.17 LSB worst level
* against 0.20 and full-scale settling of 11.4 ns against 11.5 ns, and 11.6 ns
* against 11.9 ns on the settling bench at ss; the kick grows to 60-75 mV.
* The plates return to AVSS, not DVSS. The follower's loop is too slow for a
* clock edge, so above it the on switches' gates, and every U with them,
* follow whatever the plates return to, and DVSS bounces by 40 mV or more at
* every clock edge (design note "Ground bounce at the capture edge").
XCL1  VLOW  AVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCL2  VLOW  AVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70

* ------------------------------------------------------------------------------
* Gate driver standing current
* ------------------------------------------------------------------------------

* Reference for the 0.42/4 lvt sinks of rs_driver. The narrow lvt sink carries
* more current for its width than the reference, so 11 um, not 40 times 0.42,
* gives each sink about 45 nA at tt (33 nA at ss, 55 nA at ff). Both sit on
* VLOW, so the sink current does not depend on the rail level.
XSNKS   VBN  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSNKD   VBN  VBN  VLOW  DVSS  sky130_fd_pr__nfet_01v8_lvt  w=11    l=4.0  ad=3.19   as=3.19   pd=22.58  ps=22.58
XCBN    VBN  VLOW  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends gate_low_gen
