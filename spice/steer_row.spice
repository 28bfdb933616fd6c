* ------------------------------------------------------------------------------
* steer_row.spice : eight latch and switch slices
* ------------------------------------------------------------------------------

.subckt steer_row CLK t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 OUTP OUTN AVDD AVSS VDDD DVSS VLOW VBN

* Row clock and its inverse
XCKB CLK DVSS DVSS VDDD VDDD CKR  sky130_fd_sc_hd__clkbuf_2
XCKI CKR DVSS DVSS VDDD VDDD CKRB sky130_fd_sc_hd__clkinv_2

* Slices
XL0 t0 CKR CKRB GP0 GN0 VDDD DVSS VLOWR VBN rs_latch
XS0 u0 GP0 GN0 OUTP OUTN AVDD switch_pair
XL1 t1 CKR CKRB GP1 GN1 VDDD DVSS VLOWR VBN rs_latch
XS1 u1 GP1 GN1 OUTP OUTN AVDD switch_pair
XL2 t2 CKR CKRB GP2 GN2 VDDD DVSS VLOWR VBN rs_latch
XS2 u2 GP2 GN2 OUTP OUTN AVDD switch_pair
XL3 t3 CKR CKRB GP3 GN3 VDDD DVSS VLOWR VBN rs_latch
XS3 u3 GP3 GN3 OUTP OUTN AVDD switch_pair
XL4 t4 CKR CKRB GP4 GN4 VDDD DVSS VLOWR VBN rs_latch
XS4 u4 GP4 GN4 OUTP OUTN AVDD switch_pair
XL5 t5 CKR CKRB GP5 GN5 VDDD DVSS VLOWR VBN rs_latch
XS5 u5 GP5 GN5 OUTP OUTN AVDD switch_pair
XL6 t6 CKR CKRB GP6 GN6 VDDD DVSS VLOWR VBN rs_latch
XS6 u6 GP6 GN6 OUTP OUTN AVDD switch_pair
XL7 t7 CKR CKRB GP7 GN7 VDDD DVSS VLOWR VBN rs_latch
XS7 u7 GP7 GN7 OUTP OUTN AVDD switch_pair

* Wire loads
* Row clocks: met1 along 8 slices of about 10 um, 80 um at 0.2 fF/um
CCKR  CKR  DVSS 16f
CCKRB CKRB DVSS 16f
* Gate nets: about 10 um of met1 from latch to switch each
CGP0 GP0 DVSS 2f
CGN0 GN0 DVSS 2f
CGP1 GP1 DVSS 2f
CGN1 GN1 DVSS 2f
CGP2 GP2 DVSS 2f
CGN2 GN2 DVSS 2f
CGP3 GP3 DVSS 2f
CGN3 GN3 DVSS 2f
CGP4 GP4 DVSS 2f
CGN4 GN4 DVSS 2f
CGP5 GP5 DVSS 2f
CGN5 GN5 DVSS 2f
CGP6 GP6 DVSS 2f
CGN6 GN6 DVSS 2f
CGP7 GP7 DVSS 2f
CGN7 GN7 DVSS 2f
* Gate rail and sink bias: 80 um of met1 each along the row. The rail's 10 Ohm
* at 1 um width is taken as half, lumped at the row's input.
RVLOW VLOW  VLOWR 5
CVLOW VLOWR DVSS  16f
CVBN  VBN  DVSS 16f
* Output trunks: the row's 80 um of met2 at 0.1 fF/um each. The trunks run
* over an AVSS shield, not over the slices' DVSS, because every clock edge
* bounces DVSS by up to 170 mV and the trunks would carry it to the outputs.
COUTP OUTP AVSS 8f
COUTN OUTN AVSS 8f

* Gate rail decoupling
* 0.6 pF of MIM over the row, returned to AVSS. Every clock edge puts charge
* from the slices' DVSS side on the rail, and each on switch's U follows it into
* the output even with the code held. The plate takes that charge at the row's
* end of the rail wiring, where it enters (design note "Output move with the
* code held").
XCROW VLOWR AVSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.ends steer_row
