* ------------------------------------------------------------------------------
* unit_source.spice : cascoded 2 uA PMOS unit source
* ------------------------------------------------------------------------------

.subckt unit_source AVDD VBP VBC U

* 1.6 um2 gives 2.8 % sigma from the kit's 5.9 mV um threshold mismatch at
* gm/Id of 6.1 (3.0 % in Monte Carlo); the long channel keeps the overdrive
* near 0.3 V
XMSRC  mid  VBP  AVDD  AVDD  sky130_fd_pr__pfet_01v8      w=1.0  l=1.6  ad=0.29  as=0.29  pd=2.58  ps=2.58

* lvt cascode leaves room for U one switch V_SG above DVSS. A wide, low
* overdrive cascode gives the most gm ro in the V_SD it has: 310 MOhm at ss
XMCAS  U    VBC  mid   AVDD  sky130_fd_pr__pfet_01v8_lvt  w=3.0  l=1.0  ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends unit_source
