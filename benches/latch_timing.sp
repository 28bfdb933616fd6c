hohen-steer latch setup and hold against the falling row clock
* ------------------------------------------------------------------------------
* latch_timing.sp : latch setup, hold, clock buffer and input load
* ------------------------------------------------------------------------------

.include $ROOT/spice/unit_source.spice
.include $ROOT/spice/steer_row.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

VAVDD  avdd  0  {vdd}
VDVDD  vddd  0  {dvdd}

IREF   iref  0  2u
RIREF  iref  0  1g
CIREF  iref  0  2p

Xbias  avdd 0 iref vbp vbc  bias_gen
Xlow   avdd 0 0 vbp vbc vlow vbn  gate_low_gen

Xunit0  avdd vbp vbc u0  unit_source
Xunit1  avdd vbp vbc u1  unit_source
Xunit2  avdd vbp vbc u2  unit_source
Xunit3  avdd vbp vbc u3  unit_source
Xunit4  avdd vbp vbc u4  unit_source
Xunit5  avdd vbp vbc u5  unit_source
Xunit6  avdd vbp vbc u6  unit_source
Xunit7  avdd vbp vbc u7  unit_source

* ------------------------------------------------------------------------------
* Clock and control of slice 0
* ------------------------------------------------------------------------------

* Bench clock through 50 Ohm, falling at 10 ns and at 30 ns. The second
* falling edge is the one under test.
VCK  cks  0  PULSE(0 {dvdd} 0n 0.1n 0.1n 9.9n 20n)
RCK  cks  clk  50

* The control of slice 0 comes from a kit buf_1, the decoder's weakest output
* cell, over the longest route of the floorplan (flow/output_wire.py: 226 um,
* 48.6 fF, 202 Ohm). The control moves from level0 to level1 at tstep and to
* level2 at tedge, each level a fraction of DVDD.
.param level0=0 level1=0 level2=1 tstep=15n tedge=25n
VD    ds  0  PWL(0 {level0*dvdd} {tstep} {level0*dvdd} {tstep+0.1n} {level1*dvdd} {tedge} {level1*dvdd} {tedge+0.1n} {level2*dvdd})
RD    ds  dsr  50
XDRV  dsr 0 0 vddd vddd dbuf  sky130_fd_sc_hd__buf_1
CWN   dbuf  0  24.3f
RW    dbuf  dw  202
CWF   dw    0  24.3f
VAMM  dw  t0  0

* other slices hold their controls low
RT1  t1  0  2k
RT2  t2  0  2k
RT3  t3  0  2k
RT4  t4  0  2k
RT5  t5  0  2k
RT6  t6  0  2k
RT7  t7  0  2k

* ------------------------------------------------------------------------------
* Row and its loads
* ------------------------------------------------------------------------------

Xrow clk t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 outp outn avdd 0 vddd 0 vlow vbn steer_row

XRLP  outp  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137
XRLN  outn  0  0  sky130_fd_pr__res_high_po  w=1.41  l=137
CLP   outp  0  33.3f
CLN   outn  0  33.3f

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vddd) v(clk) v(t0) v(xrow.ckr) v(xrow.gp0) v(xrow.gn0) i(vamm)

* Each run holds two falling edges, at about 10 and 30 ns. The latch takes
* level1 at the first and is judged at the second. A setup run moves the
* control to its new level ahead of the second edge, a hold run just after it.
* Every result is carried between runs in a variable, because each run's
* vectors are destroyed, and the pass test reads the gate split with find-at
* only, since a failed when-measure keeps the value of the run before.

* Reference runs, 5 ns of setup

set dcap_v = 0
set tref_v = 0
set tbuf_v = 0
foreach sign 1 -1
  let low = (1 - $sign) / 2
  let high = (1 + $sign) / 2
  set low_v = "$&low"
  set high_v = "$&high"
  alterparam level0 = $low_v
  alterparam level1 = $low_v
  alterparam level2 = $high_v
  alterparam tstep = 15n
  alterparam tedge = 25n
  reset
  tran 5p 40n 0 20p
  meas tran dvdd_v find v(vddd) at=1n
  let half = dvdd_v / 2
  meas tran tck when v(xrow.ckr)=$&half fall=2
  meas tran tclk when v(clk)=$&half fall=2
  meas tran tcross when v(xrow.gn0)=v(xrow.gp0) td=tck cross=1
  meas tran qin integ i(vamm) from=24.9n to=28n
  let dcap = max($dcap_v, abs(qin) / dvdd_v)
  let tref = max($tref_v, tcross - tck)
  let tbuf = max($tbuf_v, tck - tclk)
  set dcap_v = "$&dcap"
  set tref_v = "$&tref"
  set tbuf_v = "$&tbuf"
  destroy all
end

* Setup: new level kept, gates crossed within 1.1 tref

set setup_v = -1
foreach sign 1 -1
  let low = (1 - $sign) / 2
  let high = (1 + $sign) / 2
  set low_v = "$&low"
  set high_v = "$&high"
  alterparam level0 = $low_v
  alterparam level1 = $low_v
  alterparam level2 = $high_v
  set pass_t = 25e-9
  set fail_t = 31e-9
  set pass_offset = 1
  repeat 11
    let middle = 0.5 * ($pass_t + $fail_t)
    set middle_t = "$&middle"
    alterparam tedge = $middle_t
    reset
    tran 5p 40n 0 20p
    meas tran dvdd_v find v(vddd) at=1n
    let half = dvdd_v / 2
    meas tran tck when v(xrow.ckr)=$&half fall=2
    meas tran td0 when v(t0)=$&half cross=1 from=20n
    let tearly = tck + 1.1 * $tref_v
    let split = v(xrow.gn0) - v(xrow.gp0)
    meas tran early find split at=$&tearly
    meas tran late find split at=39.5n
    let good = ($sign * early gt 0.3) and ($sign * late gt 0.3)
    let offset = tck - td0
    set offset_v = "$&offset"
    if good
      set pass_t = $middle_t
      set pass_offset = $offset_v
    else
      set fail_t = $middle_t
    end
    destroy all
  end
  let setup = max($setup_v, $pass_offset)
  set setup_v = "$&setup"
  destroy all
end

* Hold: level1 kept while the control leaves after the edge

set hold_v = -1
foreach sign 1 -1
  let low = (1 - $sign) / 2
  let high = (1 + $sign) / 2
  set low_v = "$&low"
  set high_v = "$&high"
  alterparam level0 = $high_v
  alterparam level1 = $low_v
  alterparam level2 = $high_v
  alterparam tstep = 20n
  set pass_t = 35e-9
  set fail_t = 28e-9
  set pass_offset = 1
  repeat 11
    let middle = 0.5 * ($pass_t + $fail_t)
    set middle_t = "$&middle"
    alterparam tedge = $middle_t
    reset
    tran 5p 40n 0 20p
    meas tran dvdd_v find v(vddd) at=1n
    let half = dvdd_v / 2
    meas tran tck when v(xrow.ckr)=$&half fall=2
    meas tran td0 when v(t0)=$&half cross=2 from=20n
    let split = v(xrow.gn0) - v(xrow.gp0)
    meas tran late find split at=39.5n
    let good = -$sign * late gt 0.3
    let offset = td0 - tck
    set offset_v = "$&offset"
    if good
      set pass_t = $middle_t
      set pass_offset = $offset_v
    else
      set fail_t = $middle_t
    end
    destroy all
  end
  let hold = max($hold_v, $pass_offset)
  set hold_v = "$&hold"
  destroy all
end

let setup_ns = 1e9 * $setup_v
let hold_ns = 1e9 * $hold_v
let clock_buffer_ns = 1e9 * $tbuf_v
let clock_to_gate_ns = 1e9 * $tref_v
let d_cap_ff = 1e15 * $dcap_v
print setup_ns hold_ns clock_buffer_ns clock_to_gate_ns d_cap_ff

* batch mode would run the analysis again after this block
quit
.endc

.end
