hohen-steer full-scale step of one steering row on the real gate rail
* ------------------------------------------------------------------------------
* row_step.sp : one-row full-scale step on the gate rail
* ------------------------------------------------------------------------------

.options klu

.include $ROOT/spice/unit_source.spice
.include $ROOT/spice/steer_row.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

VAVDD  avdd  0  {vdd}
VDVDD  vddd  0  {dvdd}

* 2 uA sink with 1 GOhm and a 2 pF pin
IREF   iref  0  2u
RIREF  iref  0  1g
CIREF  iref  0  2p

Xbias  avdd 0 iref vbp vbc  bias_gen

* The rail generator serves 32 rows. The row's own rail current is read by
* VROWLOW and copied 31 times into the rail, a bench stand-in for the other
* rows' drivers, so the rail sees the charge of a whole full-scale step.
Xlow     avdd 0 0 vbp vbc vlow vbn  gate_low_gen
VROWLOW  row_low  vlow  0
FROWLOW  vlow  0  VROWLOW  -31

* ------------------------------------------------------------------------------
* Eight units with their u wires
* ------------------------------------------------------------------------------

Xunit0  avdd vbp vbc u0  unit_source
Xunit1  avdd vbp vbc u1  unit_source
Xunit2  avdd vbp vbc u2  unit_source
Xunit3  avdd vbp vbc u3  unit_source
Xunit4  avdd vbp vbc u4  unit_source
Xunit5  avdd vbp vbc u5  unit_source
Xunit6  avdd vbp vbc u6  unit_source
Xunit7  avdd vbp vbc u7  unit_source

* as in the array: 24 fF of route to AVSS, 5 fF of column channel to AVDD
Cwa0 u0 0 24f
Cwa1 u1 0 24f
Cwa2 u2 0 24f
Cwa3 u3 0 24f
Cwa4 u4 0 24f
Cwa5 u5 0 24f
Cwa6 u6 0 24f
Cwa7 u7 0 24f
Cwd0 u0 avdd 5f
Cwd1 u1 avdd 5f
Cwd2 u2 avdd 5f
Cwd3 u3 avdd 5f
Cwd4 u4 avdd 5f
Cwd5 u5 avdd 5f
Cwd6 u6 avdd 5f
Cwd7 u7 avdd 5f

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------

* 50 MHz clock through 100 Ohm. The controls rise 5 ns before the falling edge
* at 50 ns and fall 5 ns before the one at 1050 ns, through 2 kOhm.
VCK  cks  0  PULSE(0 {dvdd} 0n 0.2n 0.2n 9.8n 20.0n)
RCK  cks  clk  100
VT   ts   0  PWL(0 0 44.6n 0 44.8n {dvdd} 1044.6n {dvdd} 1044.8n 0)
RT   ts   t  2k

* ------------------------------------------------------------------------------
* Row and scaled load
* ------------------------------------------------------------------------------

Xrow clk t t t t t t t t u0 u1 u2 u3 u4 u5 u6 u7 outp outn avdd 0 vddd 0 row_low vbn steer_row

* Loads 255/8 times 1 kOhm and 1.06 pF / (255/8), so eight units swing the
* array's 0.51 V with the array's output time constant.
XRLP  outp  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137
XRLN  outn  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137
CLP   outp  0  33.3f
CLN   outn  0  33.3f

* ------------------------------------------------------------------------------
* Stand-in slice
* ------------------------------------------------------------------------------

* The DC and AC benches' stand-in for a latch, driven from the same control:
* bench sources at 0 or dvdd through 10 kOhm into an rs_driver. Its switch
* pair has a unit and loads of its own, so the row's outputs keep eight units.
Bstq   sq   0  V = v(t) > {dvdd/2} ? {dvdd} : 0
Bstqb  sqb  0  V = v(t) > {dvdd/2} ? 0 : {dvdd}
Rstq   sq   stq   10k
Rstqb  sqb  stqb  10k
Xstdrive   stq stqb stqb stgp stgn vddd 0 vlow vbn  rs_driver
Xstunit    avdd vbp vbc stu  unit_source
Xstswitch  stu stgp stgn stp stn avdd  switch_pair
XRSTP  stp  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137
XRSTN  stn  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137

* ------------------------------------------------------------------------------
* Steps and settling
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(vlow) v(clk) v(u0) v(xrow.gp0) v(xrow.gn0) v(stgp) v(stgn)
tran 10p 2050n 0 50p

* static reference: the last 40 ns of each 1 us hold
let diff = v(outp) - v(outn)
meas tran held_up   avg diff from=1000n to=1040n
meas tran held_down avg diff from=2000n to=2040n
meas tran edge_up   when v(clk)=0.9 fall=3
meas tran edge_down when v(clk)=0.9 fall=53
let tolerance = 0.5 * (held_up - held_down) / 255
let error_up   = abs(diff - held_up) - tolerance
let error_down = abs(diff - held_down) - tolerance
meas tran last_up   when error_up=0   fall=last from=50n   to=1040n
meas tran last_down when error_down=0 fall=last from=1050n to=2040n
let settle_up_ns   = 1e9 * (last_up - edge_up)
let settle_down_ns = 1e9 * (last_down - edge_down)
let settle_ns = max(settle_up_ns, settle_down_ns)

* rail level and its kick at each step
meas tran vlow_held avg v(vlow) from=1000n to=1040n
meas tran vlow_peak_up   max v(vlow) from=50n   to=70n
meas tran vlow_peak_down max v(vlow) from=1050n to=1070n
let vlow_v = vlow_held
let vlow_kick_mv = 1e3 * (max(vlow_peak_up, vlow_peak_down) - vlow_held)

* high gate level late in a cycle against the held one
meas tran gn_late find v(xrow.gn0) at=69.5n
meas tran gn_held find v(xrow.gn0) at=1040n
let gate_high_v = gn_held
let gate_high_late_v = gn_late

* latch against stand-in: gate levels with the unit on (held at 1040 ns) and
* off (held at 2040 ns), and late in a cycle (1029.5 ns)
meas tran latch_gp_on   find v(xrow.gp0) at=1040n
meas tran latch_gn_on   find v(xrow.gn0) at=1040n
meas tran latch_gp_off  find v(xrow.gp0) at=2040n
meas tran latch_gn_off  find v(xrow.gn0) at=2040n
meas tran standin_gp_on  find v(stgp) at=1040n
meas tran standin_gn_on  find v(stgn) at=1040n
meas tran standin_gp_off find v(stgp) at=2040n
meas tran standin_gn_off find v(stgn) at=2040n
meas tran latch_gn_cycle   find v(xrow.gn0) at=1029.5n
meas tran standin_gn_cycle find v(stgn) at=1029.5n
let gate_match_mv = 1e3 * max(max(abs(latch_gp_on - standin_gp_on), abs(latch_gn_on - standin_gn_on)), max(abs(latch_gp_off - standin_gp_off), abs(latch_gn_off - standin_gn_off)))

print settle_ns settle_up_ns settle_down_ns vlow_v vlow_kick_mv gate_high_v gate_high_late_v gate_match_mv

* batch mode would run the analysis again after this block
quit
.endc

.end
