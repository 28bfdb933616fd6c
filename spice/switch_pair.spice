* ------------------------------------------------------------------------------
* switch_pair.spice : differential PMOS current switch
* ------------------------------------------------------------------------------

.subckt switch_pair U GP GN OUTP OUTN AVDD

* lvt, so that U sits one low V_SG above the gate rail. 1.5/1.0 keeps V_DSAT
* near 0.19 to 0.26 V at 2 uA; a shorter or narrower switch needs a higher rail
* at ff and takes more from the cascode at ss. gate_low_gen holds a copy of it.
XMSP OUTP GP U AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN OUTN GN U AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends switch_pair
