* ------------------------------------------------------------------------------
* rs_driver.spice : reduced-swing switch gate driver
* ------------------------------------------------------------------------------

.subckt rs_driver Q QB QBD GP GN VDDD DVSS VLOW VBN

* QB leads Q by one stage and QBD, an inverted copy of Q, lags it by one. The
* latch's slave provides all three.

* GP side, low when Q is high
* NMOS follower pull-up, so the high level stops one Vtn below VDDD. It is
* gated one stage after its pull-down, so GP falls before GN rises.
XPUP VDDD QBD GP DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP GP   Q   VLOW DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GN side, low when Q is low
* The pull-up follows Q rather than a copy three stages late. Its overlap with
* the pull-down on a falling GN is then one stage instead of three, which takes
* about 1.6 fC a change off the low rail, and GN still rises after GP has fallen.
XPUN VDDD Q   GN DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN GN   QB  VLOW DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Standing current of the high level
* Sinks of about 45 nA hold the follower level at DC where it lies within a
* cycle, so an operating point needs no gmin stepping. A sink carries nothing on
* the low gate. lvt, because its model holds fewer bins than the regular nfet.
XSKP GP   VBN VLOW DVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKN GN   VBN VLOW DVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rs_driver
