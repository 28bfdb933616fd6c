hohen-steer unit current mismatch at code 128
* ------------------------------------------------------------------------------
* unit_mc.sp : unit current mismatch over one array
* ------------------------------------------------------------------------------

.options klu

.include $ROOT/build/order/thresholds.spice
.param psel = 0
.param mc_mm_switch = 1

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

VCODE  code  0  128
* Stand-in drive: bench sources drive each rs_driver through 10 kOhm at the
* levels of a settled latch, in place of the latch, because a latch is bistable
* at an operating point. A transient of the real latch gives the same GP and GN
* levels (design note "Stand-in gate drive").
.include $ROOT/spice/rs_driver.spice
.include $ROOT/benches/steer_slices.spice

* ------------------------------------------------------------------------------
* Unit currents
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
op
wrdata unit_currents.txt
+ i(Vu000) i(Vu001) i(Vu002) i(Vu003) i(Vu004) i(Vu005) i(Vu006) i(Vu007)
+ i(Vu010) i(Vu011) i(Vu012) i(Vu013) i(Vu014) i(Vu015) i(Vu016) i(Vu017)
+ i(Vu020) i(Vu021) i(Vu022) i(Vu023) i(Vu024) i(Vu025) i(Vu026) i(Vu027)
+ i(Vu030) i(Vu031) i(Vu032) i(Vu033) i(Vu034) i(Vu035) i(Vu036) i(Vu037)
+ i(Vu040) i(Vu041) i(Vu042) i(Vu043) i(Vu044) i(Vu045) i(Vu046) i(Vu047)
+ i(Vu050) i(Vu051) i(Vu052) i(Vu053) i(Vu054) i(Vu055) i(Vu056) i(Vu057)
+ i(Vu060) i(Vu061) i(Vu062) i(Vu063) i(Vu064) i(Vu065) i(Vu066) i(Vu067)
+ i(Vu070) i(Vu071) i(Vu072) i(Vu073) i(Vu074) i(Vu075) i(Vu076) i(Vu077)
+ i(Vu100) i(Vu101) i(Vu102) i(Vu103) i(Vu104) i(Vu105) i(Vu106) i(Vu107)
+ i(Vu110) i(Vu111) i(Vu112) i(Vu113) i(Vu114) i(Vu115) i(Vu116) i(Vu117)
+ i(Vu120) i(Vu121) i(Vu122) i(Vu123) i(Vu124) i(Vu125) i(Vu126) i(Vu127)
+ i(Vu130) i(Vu131) i(Vu132) i(Vu133) i(Vu134) i(Vu135) i(Vu136) i(Vu137)
+ i(Vu140) i(Vu141) i(Vu142) i(Vu143) i(Vu144) i(Vu145) i(Vu146) i(Vu147)
+ i(Vu150) i(Vu151) i(Vu152) i(Vu153) i(Vu154) i(Vu155) i(Vu156) i(Vu157)
+ i(Vu160) i(Vu161) i(Vu162) i(Vu163) i(Vu164) i(Vu165) i(Vu166) i(Vu167)
+ i(Vu170) i(Vu171) i(Vu172) i(Vu173) i(Vu174) i(Vu175) i(Vu176) i(Vu177)
+ i(Vu200) i(Vu201) i(Vu202) i(Vu203) i(Vu204) i(Vu205) i(Vu206) i(Vu207)
+ i(Vu210) i(Vu211) i(Vu212) i(Vu213) i(Vu214) i(Vu215) i(Vu216) i(Vu217)
+ i(Vu220) i(Vu221) i(Vu222) i(Vu223) i(Vu224) i(Vu225) i(Vu226) i(Vu227)
+ i(Vu230) i(Vu231) i(Vu232) i(Vu233) i(Vu234) i(Vu235) i(Vu236) i(Vu237)
+ i(Vu240) i(Vu241) i(Vu242) i(Vu243) i(Vu244) i(Vu245) i(Vu246) i(Vu247)
+ i(Vu250) i(Vu251) i(Vu252) i(Vu253) i(Vu254) i(Vu255) i(Vu256) i(Vu257)
+ i(Vu260) i(Vu261) i(Vu262) i(Vu263) i(Vu264) i(Vu265) i(Vu266) i(Vu267)
+ i(Vu270) i(Vu271) i(Vu272) i(Vu273) i(Vu274) i(Vu275) i(Vu276) i(Vu277)
+ i(Vu300) i(Vu301) i(Vu302) i(Vu303) i(Vu304) i(Vu305) i(Vu306) i(Vu307)
+ i(Vu310) i(Vu311) i(Vu312) i(Vu313) i(Vu314) i(Vu315) i(Vu316) i(Vu317)
+ i(Vu320) i(Vu321) i(Vu322) i(Vu323) i(Vu324) i(Vu325) i(Vu326) i(Vu327)
+ i(Vu330) i(Vu331) i(Vu332) i(Vu333) i(Vu334) i(Vu335) i(Vu336) i(Vu337)
+ i(Vu340) i(Vu341) i(Vu342) i(Vu343) i(Vu344) i(Vu345) i(Vu346) i(Vu347)
+ i(Vu350) i(Vu351) i(Vu352) i(Vu353) i(Vu354) i(Vu355) i(Vu356) i(Vu357)
+ i(Vu360) i(Vu361) i(Vu362) i(Vu363) i(Vu364) i(Vu365) i(Vu366) i(Vu367)
+ i(Vu370) i(Vu371) i(Vu372) i(Vu373) i(Vu374) i(Vu375) i(Vu376) i(Vu377)

* batch mode would run the analysis again after this block
quit
.endc

.end
