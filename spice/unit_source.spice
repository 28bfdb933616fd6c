* ------------------------------------------------------------------------------
* unit_source.spice : cascoded 2 uA PMOS unit source
* ------------------------------------------------------------------------------

.subckt unit_source AVDD VBP VBC U

* 1.6 um2 gives 2.8 % sigma from the kit's 5.9 mV um threshold mismatch at
* gm/Id of 6.1; the long channel keeps the overdrive near 0.3 V
XMSRC  mid  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58

* lvt cascode leaves room for U one switch V_SG above DVSS; L of 0.5 gives
* an output impedance of about 500 MOhm
XMCAS  U    VBC  mid   AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.0  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends unit_source
