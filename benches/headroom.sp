hohen-steer headroom of the unit stack at full scale
* ------------------------------------------------------------------------------
* headroom.sp : unit stack headroom at full scale
* ------------------------------------------------------------------------------

.options klu

.include $ROOT/build/order/thresholds.spice
.param psel = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

VAVDD  avdd  0  {vdd}
VDVDD  vddd  0  {dvdd}

* 2 uA sink with 1 GOhm and a 2 pF pin
IREF   iref  0  2u
RIREF  iref  0  1g
CIREF  iref  0  2p

* ------------------------------------------------------------------------------
* Bias, array and load
* ------------------------------------------------------------------------------

Xbias   avdd 0 iref vbp vbc  bias_gen
Xlow    avdd 0 0 vbp vbc vlow vbn  gate_low_gen

Xarray  avdd vbp vbc
+ u000 u001 u002 u003 u004 u005 u006 u007
+ u010 u011 u012 u013 u014 u015 u016 u017
+ u020 u021 u022 u023 u024 u025 u026 u027
+ u030 u031 u032 u033 u034 u035 u036 u037
+ u040 u041 u042 u043 u044 u045 u046 u047
+ u050 u051 u052 u053 u054 u055 u056 u057
+ u060 u061 u062 u063 u064 u065 u066 u067
+ u070 u071 u072 u073 u074 u075 u076 u077
+ u100 u101 u102 u103 u104 u105 u106 u107
+ u110 u111 u112 u113 u114 u115 u116 u117
+ u120 u121 u122 u123 u124 u125 u126 u127
+ u130 u131 u132 u133 u134 u135 u136 u137
+ u140 u141 u142 u143 u144 u145 u146 u147
+ u150 u151 u152 u153 u154 u155 u156 u157
+ u160 u161 u162 u163 u164 u165 u166 u167
+ u170 u171 u172 u173 u174 u175 u176 u177
+ u200 u201 u202 u203 u204 u205 u206 u207
+ u210 u211 u212 u213 u214 u215 u216 u217
+ u220 u221 u222 u223 u224 u225 u226 u227
+ u230 u231 u232 u233 u234 u235 u236 u237
+ u240 u241 u242 u243 u244 u245 u246 u247
+ u250 u251 u252 u253 u254 u255 u256 u257
+ u260 u261 u262 u263 u264 u265 u266 u267
+ u270 u271 u272 u273 u274 u275 u276 u277
+ u300 u301 u302 u303 u304 u305 u306 u307
+ u310 u311 u312 u313 u314 u315 u316 u317
+ u320 u321 u322 u323 u324 u325 u326 u327
+ u330 u331 u332 u333 u334 u335 u336 u337
+ u340 u341 u342 u343 u344 u345 u346 u347
+ u350 u351 u352 u353 u354 u355 u356 u357
+ u360 u361 u362 u363 u364 u365 u366 u367
+ u370 u371 u372 u373 u374 u375 u376 u377
+ unit_array

Xload   outp outn 0  out_load

* next stage, 1 pF a side
CLOADP  outp  0  1p
CLOADN  outn  0  1p

* ------------------------------------------------------------------------------
* Code and steering slices
* ------------------------------------------------------------------------------

VCODE  code  0  255
* Stand-in drive: bench sources drive each rs_driver through 10 kOhm at the
* levels of a settled latch, in place of the latch, because a latch is bistable
* at an operating point. A transient of the real latch gives the same GP and GN
* levels (design note "Stand-in gate drive").
.include $ROOT/spice/rs_driver.spice
.include $ROOT/benches/steer_slices.spice

* ------------------------------------------------------------------------------
* Probe unit
* ------------------------------------------------------------------------------

* The extracted array renumbers its devices, so the margins are read on a
* schematic copy of the unit on the array's VBP and VBC, steered to OUTP by unit
* 000's gates. OUTP then carries 256 units, which puts the top of the swing
* 1 LSB higher than in use and errs on the side of a smaller switch margin.
.include $ROOT/spice/unit_source.spice
Xprobe        avdd vbp vbc uprobe  unit_source
Xswitchprobe  uprobe gp000 gn000 outp outn avdd  switch_pair

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Code 255 puts the units on OUTP at its highest level. Without mismatch the
* probe unit has the operating point of every unit. In a mismatch sample it is
* one more drawn unit, and the draws of the replica, the reference and the
* servo move its U with every other. V_DSAT is the BSIM4 value that each device
* reports.
.control
op

let source_sd    = v(avdd) - v(xprobe.mid)
let cascode_sd   = v(xprobe.mid) - v(uprobe)
let switch_sd    = v(uprobe) - v(outp)
let source_sat   = @m.xprobe.xmsrc.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_sat  = @m.xprobe.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let switch_sat   = @m.xswitchprobe.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let source_margin_mv  = 1000 * (source_sd - abs(source_sat))
let cascode_margin_mv = 1000 * (cascode_sd - abs(cascode_sat))
let switch_margin_mv  = 1000 * (switch_sd - abs(switch_sat))
let u_less_fs_mv      = 1000 * switch_sd
let margin_mv = source_margin_mv
if cascode_margin_mv < margin_mv
  let margin_mv = cascode_margin_mv
end

let u_v   = v(s000)
let vbc_v = v(vbc)
let vbp_v = v(vbp)
let outp_v = v(outp)
let vlow_v = v(vlow)
let ur_v = v(xlow.ur)
let gate_high_dc_v = v(gn000)
print margin_mv source_margin_mv cascode_margin_mv switch_margin_mv u_less_fs_mv
print u_v vbc_v vbp_v outp_v vlow_v ur_v gate_high_dc_v

* batch mode would run the analysis again after this block
quit
.endc

.end
