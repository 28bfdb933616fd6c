* ------------------------------------------------------------------------------
* gate_low_gen.spice : switch gate low rail that tracks the corner
* ------------------------------------------------------------------------------

.subckt gate_low_gen AVDD AVSS DVSS VBP VBC VLOW VBN

* ------------------------------------------------------------------------------
* Target: top of the output swing plus a step
* ------------------------------------------------------------------------------

* Two unit copies feed TOP through half of 255 loads in res_high_po, so TOP
* sits at the full-scale output and follows the unit current and the resistor
* corner. The step resistor puts REF 0.33 V above it, the switch's V_DSAT plus
* about 100 mV.
XREFS   ref_mid  VBP  AVDD     AVDD  sky130_fd_pr__pfet_01v8      w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREFC   REF      VBC  ref_mid  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0   l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XRSTEP  REF      TOP  AVSS  sky130_fd_pr__res_high_po  w=0.35  l=165
XRTOP   TOP      AVSS AVSS  sky130_fd_pr__res_high_po  w=0.35  l=127

* ------------------------------------------------------------------------------
* Replica unit and switch
* ------------------------------------------------------------------------------

* copy of one unit and its on switch, gate on the rail and drain at TOP, so
* that UR is the U of a unit at full scale
XREPS   rep_mid  VBP   AVDD     AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29   as=0.29   pd=2.58  ps=2.58
XREPC   UR       VBC   rep_mid  AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87   as=0.87   pd=6.58  ps=6.58
XREPSW  TOP      VLOW  UR       AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0  ad=0.435  as=0.435  pd=3.58  ps=3.58

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------

* Sets the follower's gate so that UR equals REF. The 2 pF on VIN is the
* dominant pole (about 2 MHz), far below the follower's own loop.
XTAILS  tail_gate  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAILD  tail_gate  tail_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58
XTAIL   tail       tail_gate  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1.0  l=2.0  ad=0.29  as=0.29  pd=2.58  ps=2.58

* wide pair in weak inversion for gm; REF on the mirror side, UR on the output
XINR    mirror  REF  tail  AVSS  sky130_fd_pr__nfet_01v8  w=4.0  l=1.0  ad=1.16  as=1.16  pd=8.58  ps=8.58
XINU    VIN     UR   tail  AVSS  sky130_fd_pr__nfet_01v8  w=4.0  l=1.0  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLDM    mirror  mirror  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.0  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLDO    VIN     mirror  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0  l=1.0  ad=0.29  as=0.29  pd=2.58  ps=2.58
XCVIN   VIN     AVSS  sky130_fd_pr__cap_mim_m3_1  w=32  l=32

* ------------------------------------------------------------------------------
* Flipped voltage follower on the rail
* ------------------------------------------------------------------------------

* Every gate that falls dumps its charge into VLOW, about 1.9 pC at a
* full-scale step. M1 senses the rail as a common-gate stage and the shunt M2
* takes the charge within about 2 ns; a slower rail leaves a tail on the
* output through the 255 U nodes.
XFB     fvf_x  VBP    AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=15.0  l=1.6   ad=4.35  as=4.35  pd=30.58  ps=30.58
XFM1    fvf_x  VIN    VLOW  DVSS  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XFM2    VLOW   fvf_x  DVSS  DVSS  sky130_fd_pr__nfet_01v8  w=20.0  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58

* 40 pF to DVSS, in four plates
XCL1  VLOW  DVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCL2  VLOW  DVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCL3  VLOW  DVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70
XCL4  VLOW  DVSS  sky130_fd_pr__cap_mim_m3_1  w=70  l=70

* ------------------------------------------------------------------------------
* Gate driver standing current
* ------------------------------------------------------------------------------

* Reference for the 0.42/4 sinks of rs_driver, 40 times as wide, so each sink
* draws 50 nA. Both sit on VLOW, so the sink current does not depend on
* the rail level.
XSNKS   VBN  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=1.0   l=1.6  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSNKD   VBN  VBN  VLOW  DVSS  sky130_fd_pr__nfet_01v8  w=16.8  l=4.0  ad=4.872  as=4.872  pd=34.18  ps=34.18
XCBN    VBN  VLOW  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends gate_low_gen
