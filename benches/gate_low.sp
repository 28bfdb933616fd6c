hohen-steer gate rail start-up, charge kick and load step
* ------------------------------------------------------------------------------
* gate_low.sp : gate rail start-up, kick and load step
* ------------------------------------------------------------------------------

.options klu

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

* Supplies ramp from zero in 10 us for the start-up; the operating point
* takes the DC values.
VAVDD  avdd  0  DC {vdd} PWL(0 0 10u {vdd})
IREF   iref  0  DC 2u PWL(0 0 10u 2u)
RIREF  iref  0  1g
CIREF  iref  0  2p

Xbias  avdd 0 iref vbp vbc  bias_gen
Xlow   avdd 0 0 vbp vbc vlow vbn  gate_low_gen

* ------------------------------------------------------------------------------
* Load of 256 gate drivers
* ------------------------------------------------------------------------------

* Bench stand-ins for the drivers: the 256 high gates' sink current, the sink
* gates on VBN (512 of 0.42/4), the gate charge of a full-scale step at 160 us,
* and a small load step at 200 us.
* The kick carries 1.75 pC, the most that a 0 to 255 step puts on the rail. It
* is the row's rail current in row_step at ff, integrated over the step, 55.0 fC,
* times 32 rows and 255/256 for the spare unit (ss 44.0 fC, tt 49.3 fC). There
* 90 % of it arrives within 1.05 ns, here a triangle of 1 ns and 3.5 mA.
* The 10 uA step is 14 % of the follower's bias, so the rail answers as a
* linear loop, and its ring-back shows the inner loop's damping.
ISINK  0  vlow  DC 12.8u PWL(0 0 10u 12.8u)
CSINK  vbn  vlow  7p
IKICK  0  vlow  PWL(0 0 160u 0 160.0001u 0 160.0006u 3.5m 160.0011u 0 200u 0 200.001u 10u)

* steer_row's plate at each of the 32 rows' end of the rail, 0.6 pF each,
* behind the four quadrant trunks in parallel and the row's 5 Ohm (RVLOW)
RTRUNK  vlow  vlowt  1.375
RROW0   vlowt  vlowr0   5
XCROW0  vlowr0   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW1   vlowt  vlowr1   5
XCROW1  vlowr1   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW2   vlowt  vlowr2   5
XCROW2  vlowr2   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW3   vlowt  vlowr3   5
XCROW3  vlowr3   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW4   vlowt  vlowr4   5
XCROW4  vlowr4   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW5   vlowt  vlowr5   5
XCROW5  vlowr5   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW6   vlowt  vlowr6   5
XCROW6  vlowr6   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW7   vlowt  vlowr7   5
XCROW7  vlowr7   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW8   vlowt  vlowr8   5
XCROW8  vlowr8   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW9   vlowt  vlowr9   5
XCROW9  vlowr9   0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW10  vlowt  vlowr10  5
XCROW10 vlowr10  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW11  vlowt  vlowr11  5
XCROW11 vlowr11  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW12  vlowt  vlowr12  5
XCROW12 vlowr12  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW13  vlowt  vlowr13  5
XCROW13 vlowr13  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW14  vlowt  vlowr14  5
XCROW14 vlowr14  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW15  vlowt  vlowr15  5
XCROW15 vlowr15  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW16  vlowt  vlowr16  5
XCROW16 vlowr16  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW17  vlowt  vlowr17  5
XCROW17 vlowr17  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW18  vlowt  vlowr18  5
XCROW18 vlowr18  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW19  vlowt  vlowr19  5
XCROW19 vlowr19  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW20  vlowt  vlowr20  5
XCROW20 vlowr20  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW21  vlowt  vlowr21  5
XCROW21 vlowr21  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW22  vlowt  vlowr22  5
XCROW22 vlowr22  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW23  vlowt  vlowr23  5
XCROW23 vlowr23  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW24  vlowt  vlowr24  5
XCROW24 vlowr24  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW25  vlowt  vlowr25  5
XCROW25 vlowr25  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW26  vlowt  vlowr26  5
XCROW26 vlowr26  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW27  vlowt  vlowr27  5
XCROW27 vlowr27  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW28  vlowt  vlowr28  5
XCROW28 vlowr28  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW29  vlowt  vlowr29  5
XCROW29 vlowr29  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW30  vlowt  vlowr30  5
XCROW30 vlowr30  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5
RROW31  vlowt  vlowr31  5
XCROW31 vlowr31  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5

* Time step markers
* The rail's answer to the kick and the step is a few hundred microvolts to
* tens of millivolts, so the error control alone takes steps of several
* nanoseconds across a loop that rings at 100 to 200 MHz. These sources, tied
* to nothing else, put a breakpoint every 125 ps for 30 ns after the kick and
* 150 ns after the step.
VTICKK  tick_kick  0  PULSE(0 1u 160.0001u 10p 10p 0.1n 0.25n 120)
RTICKK  tick_kick  0  1k
VTICKS  tick_step  0  PULSE(0 1u 200u 10p 10p 0.1n 0.25n 600)
RTICKS  tick_step  0  1k

* ------------------------------------------------------------------------------
* Operating point, start-up and steps
* ------------------------------------------------------------------------------

.control
save v(vlow) v(vbn) v(xlow.ur) v(xlow.ref) v(xlow.vin)
op
let vlow_op = v(vlow)
let vbn_op  = v(vbn) - v(vlow)
let servo_error_mv = 1e3 * (v(xlow.ur) - v(xlow.ref))

tran 2n 230u 0 5u

* the operating point's vectors stay in its own plot
let vlow_op = op1.vlow_op
let vbn_op = op1.vbn_op
let servo_error_mv = op1.servo_error_mv

* start-up: rail against its operating point at 150 us
meas tran vlow_start find v(vlow) at=150u
let startup_error_mv = 1e3 * abs(vlow_start - vlow_op)

* charge kick: peak, then time back within 2 mV
meas tran vlow_pre avg v(vlow) from=155u to=160u
meas tran vlow_kick max v(vlow) from=160u to=161u
let kick_mv = 1e3 * (vlow_kick - vlow_pre)
let kick_error = abs(v(vlow) - vlow_pre) - 2m
meas tran kick_back when kick_error=0 fall=last from=160u to=199u
let kick_recovery_ns = 1e9 * (kick_back - 160.0001u)

* load step: deviation, and ring-back from the step's peak below the final
* level, as a share of the peak deviation
meas tran vlow_final avg v(vlow) from=225u to=230u
meas tran vlow_step_peak max v(vlow) from=200u to=201u
meas tran step_peak_at max_at v(vlow) from=200u to=201u
let after_peak = v(vlow) + 10 * ((time lt step_peak_at) or (time gt 225u))
let vlow_step_min = vecmin(after_peak)
let step_mv = 1e3 * (vlow_step_peak - vlow_pre)
let ringback_pct = 100 * max(0, vlow_final - vlow_step_min) / (vlow_step_peak - vlow_pre)
let step_error_mv = 1e3 * (vlow_final - vlow_pre)

print vlow_op vbn_op servo_error_mv startup_error_mv kick_mv kick_recovery_ns step_mv step_error_mv ringback_pct

* batch mode would run the analysis again after this block
quit
.endc

.end
