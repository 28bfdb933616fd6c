* ------------------------------------------------------------------------------
* rs_driver.spice : reduced-swing switch gate driver
* ------------------------------------------------------------------------------

.subckt rs_driver Q QB GP GN VDDD DVSS

* Delayed copies of Q
* Each pull-up is gated two to three stages after its pull-down, so that a gate
* always falls before the other one rises and the unit current is never broken.
XDBP QBD Q   VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBN QBD Q   DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQP QD  QBD VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQN QD  QBD DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GP side, low when Q is high
* NMOS follower pull-up, so the high level stops one Vtn below VDDD.
* The long follower loses the short overlap with the pull-down by a wide margin.
XPUP VDDD QBD GP DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP GP   Q   DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GN side, low when Q is low
XPUN VDDD QD  GN DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN GN   QB  DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rs_driver
