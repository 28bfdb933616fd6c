* ------------------------------------------------------------------------------
* rs_driver.spice : reduced-swing switch gate driver
* ------------------------------------------------------------------------------

.subckt rs_driver Q QB GP GN DVDD DVSS

* GP side, low when Q is high
* NMOS follower pull-up, so the high level stops one Vtn below DVDD
XMPU_P DVDD QB GP DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD_P GP   Q  DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GN side, low when Q is low
XMPU_N DVDD Q  GN DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD_N GN   QB DVSS DVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rs_driver
