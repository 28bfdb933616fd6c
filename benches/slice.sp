slice : one steering row with stand-in unit sources

* ------------------------------------------------------------------------------
* Models and cells
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/rs_driver.spice
.include spice/rs_latch.spice
.include spice/switch_pair.spice
.include spice/steer_row.spice
.include spice/gate_low_gen.spice
.param vdd=1.8 dvdd=1.8
.temp 25

* ------------------------------------------------------------------------------
* Stand-in unit source
* ------------------------------------------------------------------------------
* Cascoded PMOS of 2 uA in place of the unit array, so that U sees a real
* high-impedance source with its drain capacitance.
.subckt unit_standin AVDD VBP VBC U
XSRC B VBP AVDD AVDD sky130_fd_pr__pfet_01v8     w=1.1  l=1.5 ad=0.319  as=0.319  pd=2.78 ps=2.78
XCAS U VBC B    AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends unit_standin

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Both supplies ramp from zero, so the latches power up with no clock.
VAVDD AVDD 0 PWL(0 0 10n {vdd})
VDVDD VDDD 0 PWL(0 0 10n {dvdd})
VDVSS DVSS 0 0

* Stand-in bias, a 2 uA reference and a replica branch for VBC
IREF VBP 0 2u
XREF VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8     w=1.1  l=1.5 ad=0.319  as=0.319  pd=2.78 ps=2.78
XRPS A   VBP AVDD AVDD sky130_fd_pr__pfet_01v8     w=1.1  l=1.5 ad=0.319  as=0.319  pd=2.78 ps=2.78
XRPC VBC VBC A    AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
RVBC VBC 0 150k
XCBP VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBC VBC AVDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Gate rail; with one row its charge kick is a 32nd of the array's
XLOW AVDD 0 0 VBP VBC VLOW VBN gate_low_gen

* Units, each u net with 20 fF of routing (100 um of met2) to the array edge
XU0 AVDD VBP VBC u0 unit_standin
CU0 u0 0 20f
XU1 AVDD VBP VBC u1 unit_standin
CU1 u1 0 20f
XU2 AVDD VBP VBC u2 unit_standin
CU2 u2 0 20f
XU3 AVDD VBP VBC u3 unit_standin
CU3 u3 0 20f
XU4 AVDD VBP VBC u4 unit_standin
CU4 u4 0 20f
XU5 AVDD VBP VBC u5 unit_standin
CU5 u5 0 20f
XU6 AVDD VBP VBC u6 unit_standin
CU6 u6 0 20f
XU7 AVDD VBP VBC u7 unit_standin
CU7 u7 0 20f

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* Controls settle 5 ns before each falling edge, the setup budget.
VCK CKS 0 PULSE(0 {dvdd} 30.0n 0.2n 0.2n 9.8n 20.0n)
RCK CKS CLK 100
VT0 TS0 0 PWL(0 0 34.6n 0 34.8n {dvdd} 54.6n {dvdd} 54.8n 0 74.6n 0 74.8n {dvdd} 94.6n {dvdd} 94.8n 0 114.6n 0 114.8n {dvdd} 134.6n {dvdd} 134.8n 0 154.6n 0 154.8n {dvdd} 174.6n {dvdd} 174.8n 0)
RT0 TS0 t0 2k
VT1 TS1 0 PWL(0 0 54.6n 0 54.8n {dvdd} 74.6n {dvdd} 74.8n 0 94.6n 0 94.8n {dvdd} 114.6n {dvdd} 114.8n 0 134.6n 0 134.8n {dvdd} 154.6n {dvdd} 154.8n 0 174.6n 0 174.8n {dvdd})
RT1 TS1 t1 2k
VT2 TS2 0 PWL(0 0 34.6n 0 34.8n {dvdd} 54.6n {dvdd} 54.8n 0 114.6n 0 114.8n {dvdd} 134.6n {dvdd} 134.8n 0 154.6n 0 154.8n {dvdd} 174.6n {dvdd} 174.8n 0)
RT2 TS2 t2 2k
VT3 TS3 0 PWL(0 0 114.6n 0 114.8n {dvdd} 134.6n {dvdd} 134.8n 0)
RT3 TS3 t3 2k
VT4 TS4 0 PWL(0 0 34.6n 0 34.8n {dvdd} 54.6n {dvdd} 54.8n 0 114.6n 0 114.8n {dvdd} 154.6n {dvdd} 154.8n 0)
RT4 TS4 t4 2k
VT5 TS5 0 PWL(0 0 114.6n 0 114.8n {dvdd} 134.6n {dvdd} 134.8n 0 154.6n 0 154.8n {dvdd} 174.6n {dvdd} 174.8n 0)
RT5 TS5 t5 2k
VT6 TS6 0 PWL(0 0 114.6n 0 114.8n {dvdd} 134.6n {dvdd} 134.8n 0 174.6n 0 174.8n {dvdd})
RT6 TS6 t6 2k
VT7 TS7 0 PWL(0 0 34.6n 0 34.8n {dvdd} 114.6n {dvdd} 114.8n 0 134.6n 0 134.8n {dvdd} 154.6n {dvdd} 154.8n 0)
RT7 TS7 t7 2k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
XROW CLK t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 ROWP ROWN AVDD 0 VDDD DVSS VLOW VBN steer_row
VMP ROWP OUTP 0
VMN ROWN OUTN 0
XRLP OUTP 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLN OUTN 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
XCLP OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLN OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(clk) v(u0) v(xrow.gp0) v(xrow.gn0) i(vmp) i(vmn) i(vdvdd) v(vddd) v(outp) v(outn)
save v(xrow.gp1) v(xrow.gn1) v(xrow.gp2) v(xrow.gn2) v(xrow.gp3) v(xrow.gn3) v(xrow.gp4) v(xrow.gn4) v(xrow.gp5) v(xrow.gn5) v(xrow.gp6) v(xrow.gn6) v(xrow.gp7) v(xrow.gn7)
tran 5p 200n 0 50p

* clock to gate crossing, slice 0 both ways
meas tran dvdd_v find v(vddd) at=20n
let half = dvdd_v / 2
let isum = i(vmp) + i(vmn)
let split0 = v(xrow.gp0) - v(xrow.gn0)
meas tran tck2 when v(clk)=$&half fall=3
meas tran tck3 when v(clk)=$&half fall=4
meas tran tx2 when split0=0 td=80.0n cross=1
meas tran tx3 when split0=0 td=100.0n cross=1
let delay_fall = tx2 - tck2
let delay_rise = tx3 - tck3
let clk_to_gate_ns = 1e9 * max(delay_fall, delay_rise)
meas tran vx2 find v(xrow.gp0) at=tx2
meas tran vx3 find v(xrow.gp0) at=tx3
let gate_cross_v = max(vx2, vx3)

* gate levels and the off switch
meas tran gph find v(xrow.gp0) at=79.5n
meas tran gnl find v(xrow.gn0) at=79.5n
meas tran gpl find v(xrow.gp0) at=99.5n
meas tran gnh find v(xrow.gn0) at=99.5n
meas tran uon2 find v(u0) at=79.5n
meas tran uon3 find v(u0) at=99.5n
let gate_high_v = min(gph, gnh)
let gate_low_v = max(gpl, gnl)
let off_vgs_v = min(gph - uon2, gnh - uon3)

* U movement and summed current during a change
meas tran umax2 max v(u0) from=80.0n to=84.0n
meas tran umin2 min v(u0) from=80.0n to=84.0n
meas tran uset2 find v(u0) at=79.5n
meas tran imin2 min isum from=80.0n to=84.0n
meas tran iset2 find isum at=79.5n
meas tran umax3 max v(u0) from=100.0n to=104.0n
meas tran umin3 min v(u0) from=100.0n to=104.0n
meas tran uset3 find v(u0) at=99.5n
meas tran imin3 min isum from=100.0n to=104.0n
meas tran iset3 find isum at=99.5n
meas tran umax4 max v(u0) from=120.0n to=124.0n
meas tran umin4 min v(u0) from=120.0n to=124.0n
meas tran uset4 find v(u0) at=119.5n
meas tran imin4 min isum from=120.0n to=124.0n
meas tran iset4 find isum at=119.5n
let u_move_mv = 1e3 * max(max(umax2 - uset2, uset2 - umin2), max(umax3 - uset3, uset3 - umin3))
let u_move_all_mv = 1e3 * max(umax4 - uset4, uset4 - umin4)
let isum_dip_pct = 100 * max(iset2 - imin2, iset3 - imin3) / 2u
let idev2 = isum - iset2
meas tran qdev2 integ idev2 from=80.0n to=84.0n
let idev3 = isum - iset3
meas tran qdev3 integ idev3 from=100.0n to=104.0n
let isum_charge_fc = 1e15 * max(abs(qdev2), abs(qdev3))
let vsum = v(outp) + v(outn)
meas tran vsmin2 min vsum from=80.0n to=84.0n
meas tran vsset2 find vsum at=79.5n
meas tran vsmin3 min vsum from=100.0n to=104.0n
meas tran vsset3 find vsum at=99.5n
let vsum_dip_uv = 1e6 * max(vsset2 - vsmin2, vsset3 - vsmin3)

* power-up and capture
let pu_split = 10
let capture_errors = 0
let d0 = abs(v(xrow.gp0) - v(xrow.gn0))
meas tran pu0 find d0 at=29.0n
let pu_split = min(pu_split, pu0)
let d1 = abs(v(xrow.gp1) - v(xrow.gn1))
meas tran pu1 find d1 at=29.0n
let pu_split = min(pu_split, pu1)
let d2 = abs(v(xrow.gp2) - v(xrow.gn2))
meas tran pu2 find d2 at=29.0n
let pu_split = min(pu_split, pu2)
let d3 = abs(v(xrow.gp3) - v(xrow.gn3))
meas tran pu3 find d3 at=29.0n
let pu_split = min(pu_split, pu3)
let d4 = abs(v(xrow.gp4) - v(xrow.gn4))
meas tran pu4 find d4 at=29.0n
let pu_split = min(pu_split, pu4)
let d5 = abs(v(xrow.gp5) - v(xrow.gn5))
meas tran pu5 find d5 at=29.0n
let pu_split = min(pu_split, pu5)
let d6 = abs(v(xrow.gp6) - v(xrow.gn6))
meas tran pu6 find d6 at=29.0n
let pu_split = min(pu_split, pu6)
let d7 = abs(v(xrow.gp7) - v(xrow.gn7))
meas tran pu7 find d7 at=29.0n
let pu_split = min(pu_split, pu7)
let e0 = v(xrow.gn0) - v(xrow.gp0)
meas tran s0_0 find e0 at=59.5n
let capture_errors = capture_errors + (s0_0 lt 0.3)
meas tran s0_1 find e0 at=79.5n
let capture_errors = capture_errors + (s0_1 gt -0.3)
meas tran s0_2 find e0 at=99.5n
let capture_errors = capture_errors + (s0_2 lt 0.3)
meas tran s0_3 find e0 at=119.5n
let capture_errors = capture_errors + (s0_3 gt -0.3)
meas tran s0_4 find e0 at=139.5n
let capture_errors = capture_errors + (s0_4 lt 0.3)
meas tran s0_5 find e0 at=159.5n
let capture_errors = capture_errors + (s0_5 gt -0.3)
meas tran s0_6 find e0 at=179.5n
let capture_errors = capture_errors + (s0_6 lt 0.3)
meas tran s0_7 find e0 at=189.5n
let capture_errors = capture_errors + (s0_7 gt -0.3)
let e1 = v(xrow.gn1) - v(xrow.gp1)
meas tran s1_0 find e1 at=59.5n
let capture_errors = capture_errors + (s1_0 gt -0.3)
meas tran s1_1 find e1 at=79.5n
let capture_errors = capture_errors + (s1_1 lt 0.3)
meas tran s1_2 find e1 at=99.5n
let capture_errors = capture_errors + (s1_2 gt -0.3)
meas tran s1_3 find e1 at=119.5n
let capture_errors = capture_errors + (s1_3 lt 0.3)
meas tran s1_4 find e1 at=139.5n
let capture_errors = capture_errors + (s1_4 gt -0.3)
meas tran s1_5 find e1 at=159.5n
let capture_errors = capture_errors + (s1_5 lt 0.3)
meas tran s1_6 find e1 at=179.5n
let capture_errors = capture_errors + (s1_6 gt -0.3)
meas tran s1_7 find e1 at=189.5n
let capture_errors = capture_errors + (s1_7 lt 0.3)
let e2 = v(xrow.gn2) - v(xrow.gp2)
meas tran s2_0 find e2 at=59.5n
let capture_errors = capture_errors + (s2_0 lt 0.3)
meas tran s2_1 find e2 at=79.5n
let capture_errors = capture_errors + (s2_1 gt -0.3)
meas tran s2_2 find e2 at=99.5n
let capture_errors = capture_errors + (s2_2 gt -0.3)
meas tran s2_3 find e2 at=119.5n
let capture_errors = capture_errors + (s2_3 gt -0.3)
meas tran s2_4 find e2 at=139.5n
let capture_errors = capture_errors + (s2_4 lt 0.3)
meas tran s2_5 find e2 at=159.5n
let capture_errors = capture_errors + (s2_5 gt -0.3)
meas tran s2_6 find e2 at=179.5n
let capture_errors = capture_errors + (s2_6 lt 0.3)
meas tran s2_7 find e2 at=189.5n
let capture_errors = capture_errors + (s2_7 gt -0.3)
let e3 = v(xrow.gn3) - v(xrow.gp3)
meas tran s3_0 find e3 at=59.5n
let capture_errors = capture_errors + (s3_0 gt -0.3)
meas tran s3_1 find e3 at=79.5n
let capture_errors = capture_errors + (s3_1 gt -0.3)
meas tran s3_2 find e3 at=99.5n
let capture_errors = capture_errors + (s3_2 gt -0.3)
meas tran s3_3 find e3 at=119.5n
let capture_errors = capture_errors + (s3_3 gt -0.3)
meas tran s3_4 find e3 at=139.5n
let capture_errors = capture_errors + (s3_4 lt 0.3)
meas tran s3_5 find e3 at=159.5n
let capture_errors = capture_errors + (s3_5 gt -0.3)
meas tran s3_6 find e3 at=179.5n
let capture_errors = capture_errors + (s3_6 gt -0.3)
meas tran s3_7 find e3 at=189.5n
let capture_errors = capture_errors + (s3_7 gt -0.3)
let e4 = v(xrow.gn4) - v(xrow.gp4)
meas tran s4_0 find e4 at=59.5n
let capture_errors = capture_errors + (s4_0 lt 0.3)
meas tran s4_1 find e4 at=79.5n
let capture_errors = capture_errors + (s4_1 gt -0.3)
meas tran s4_2 find e4 at=99.5n
let capture_errors = capture_errors + (s4_2 gt -0.3)
meas tran s4_3 find e4 at=119.5n
let capture_errors = capture_errors + (s4_3 gt -0.3)
meas tran s4_4 find e4 at=139.5n
let capture_errors = capture_errors + (s4_4 lt 0.3)
meas tran s4_5 find e4 at=159.5n
let capture_errors = capture_errors + (s4_5 lt 0.3)
meas tran s4_6 find e4 at=179.5n
let capture_errors = capture_errors + (s4_6 gt -0.3)
meas tran s4_7 find e4 at=189.5n
let capture_errors = capture_errors + (s4_7 gt -0.3)
let e5 = v(xrow.gn5) - v(xrow.gp5)
meas tran s5_0 find e5 at=59.5n
let capture_errors = capture_errors + (s5_0 gt -0.3)
meas tran s5_1 find e5 at=79.5n
let capture_errors = capture_errors + (s5_1 gt -0.3)
meas tran s5_2 find e5 at=99.5n
let capture_errors = capture_errors + (s5_2 gt -0.3)
meas tran s5_3 find e5 at=119.5n
let capture_errors = capture_errors + (s5_3 gt -0.3)
meas tran s5_4 find e5 at=139.5n
let capture_errors = capture_errors + (s5_4 lt 0.3)
meas tran s5_5 find e5 at=159.5n
let capture_errors = capture_errors + (s5_5 gt -0.3)
meas tran s5_6 find e5 at=179.5n
let capture_errors = capture_errors + (s5_6 lt 0.3)
meas tran s5_7 find e5 at=189.5n
let capture_errors = capture_errors + (s5_7 gt -0.3)
let e6 = v(xrow.gn6) - v(xrow.gp6)
meas tran s6_0 find e6 at=59.5n
let capture_errors = capture_errors + (s6_0 gt -0.3)
meas tran s6_1 find e6 at=79.5n
let capture_errors = capture_errors + (s6_1 gt -0.3)
meas tran s6_2 find e6 at=99.5n
let capture_errors = capture_errors + (s6_2 gt -0.3)
meas tran s6_3 find e6 at=119.5n
let capture_errors = capture_errors + (s6_3 gt -0.3)
meas tran s6_4 find e6 at=139.5n
let capture_errors = capture_errors + (s6_4 lt 0.3)
meas tran s6_5 find e6 at=159.5n
let capture_errors = capture_errors + (s6_5 gt -0.3)
meas tran s6_6 find e6 at=179.5n
let capture_errors = capture_errors + (s6_6 gt -0.3)
meas tran s6_7 find e6 at=189.5n
let capture_errors = capture_errors + (s6_7 lt 0.3)
let e7 = v(xrow.gn7) - v(xrow.gp7)
meas tran s7_0 find e7 at=59.5n
let capture_errors = capture_errors + (s7_0 lt 0.3)
meas tran s7_1 find e7 at=79.5n
let capture_errors = capture_errors + (s7_1 lt 0.3)
meas tran s7_2 find e7 at=99.5n
let capture_errors = capture_errors + (s7_2 lt 0.3)
meas tran s7_3 find e7 at=119.5n
let capture_errors = capture_errors + (s7_3 lt 0.3)
meas tran s7_4 find e7 at=139.5n
let capture_errors = capture_errors + (s7_4 gt -0.3)
meas tran s7_5 find e7 at=159.5n
let capture_errors = capture_errors + (s7_5 lt 0.3)
meas tran s7_6 find e7 at=179.5n
let capture_errors = capture_errors + (s7_6 gt -0.3)
meas tran s7_7 find e7 at=189.5n
let capture_errors = capture_errors + (s7_7 gt -0.3)
let powerup_split_v = pu_split

* VDDD energy over seven cycles of random controls
meas tran q_dvdd integ i(vdvdd) from=50.0n to=190.0n
let energy_row_fj = -1e15 * q_dvdd * dvdd_v / 7
let energy_latch_fj = energy_row_fj / 8

print clk_to_gate_ns
print gate_cross_v
print gate_high_v
print gate_low_v
print off_vgs_v
print u_move_mv
print u_move_all_mv
print isum_dip_pct
print isum_charge_fc
print vsum_dip_uv
print powerup_split_v
print capture_errors
print energy_row_fj
print energy_latch_fj

* batch mode would run the analysis again after this block
quit
.endc

.end
