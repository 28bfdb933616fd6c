* ------------------------------------------------------------------------------
* switch_pair.spice : differential PMOS current switch
* ------------------------------------------------------------------------------

.subckt switch_pair U GP GN OUTP OUTN AVDD

* lvt so that U sits one low V_SG above DVSS; minimum area for small drain load
XMSP OUTP GP U AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN OUTN GN U AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends switch_pair
