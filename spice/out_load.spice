* ------------------------------------------------------------------------------
* out_load.spice : differential 1 kOhm poly load
* ------------------------------------------------------------------------------

.subckt out_load OUTP OUTN AVSS

* 1.41 um wide for matching; L of 3.13 um gives 1.000 kOhm at 325 Ohm/sq with heads
XRP  OUTP  AVSS  AVSS  sky130_fd_pr__res_high_po  w=1.41  l=3.13
XRN  OUTN  AVSS  AVSS  sky130_fd_pr__res_high_po  w=1.41  l=3.13

.ends out_load
