hohen-steer analog supply rejection at code 128
* ------------------------------------------------------------------------------
* psrr.sp : analog supply rejection at code 128
* ------------------------------------------------------------------------------

.options klu

.include $ROOT/build/order/thresholds.spice
.param psel = 0
.param mc_mm_switch = 1

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

VAVDD  avdd  0  {vdd}  ac 1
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

VCODE  code  0  128
* Stand-in drive: bench sources drive each rs_driver through 10 kOhm at the
* levels of a settled latch, in place of the latch, because a latch is bistable
* at an operating point. A transient of the real latch gives the same GP and GN
* levels (design note "Stand-in gate drive").
.include $ROOT/spice/rs_driver.spice
.include $ROOT/benches/steer_slices.spice

.save v(avdd) v(outp) v(outn)

* ------------------------------------------------------------------------------
* Ripple on AVDD
* ------------------------------------------------------------------------------

.control
ac dec 20 1k 10meg

let rejection = db(v(avdd)) - db(v(outp) - v(outn))
let rejection_p = db(v(avdd)) - db(v(outp))
let rejection_n = db(v(avdd)) - db(v(outn))

let rejection_db = vecmin(rejection)
let se_rejection_db = vecmin(rejection_p)
if vecmin(rejection_n) < se_rejection_db
  let se_rejection_db = vecmin(rejection_n)
end
print rejection_db se_rejection_db

* batch mode would run the analysis again after this block
quit
.endc

.end
