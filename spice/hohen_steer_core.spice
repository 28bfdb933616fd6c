* ------------------------------------------------------------------------------
* hohen_steer_core.spice : analog top of the steering DAC
* ------------------------------------------------------------------------------

.subckt hohen_steer_core AVDD AVSS VDDD DVSS CLK IREF OUTP OUTN
+ t000 t001 t002 t003 t004 t005 t006 t007 t010 t011 t012 t013 t014 t015 t016 t017 t020 t021 t022
+ t023 t024 t025 t026 t027 t030 t031 t032 t033 t034 t035 t036 t037 t040 t041 t042 t043 t044 t045
+ t046 t047 t050 t051 t052 t053 t054 t055 t056 t057 t060 t061 t062 t063 t064 t065 t066 t067 t070
+ t071 t072 t073 t074 t075 t076 t077 t100 t101 t102 t103 t104 t105 t106 t107 t110 t111 t112 t113
+ t114 t115 t116 t117 t120 t121 t122 t123 t124 t125 t126 t127 t130 t131 t132 t133 t134 t135 t136
+ t137 t140 t141 t142 t143 t144 t145 t146 t147 t150 t151 t152 t153 t154 t155 t156 t157 t160 t161
+ t162 t163 t164 t165 t166 t167 t170 t171 t172 t173 t174 t175 t176 t177 t200 t201 t202 t203 t204
+ t205 t206 t207 t210 t211 t212 t213 t214 t215 t216 t217 t220 t221 t222 t223 t224 t225 t226 t227
+ t230 t231 t232 t233 t234 t235 t236 t237 t240 t241 t242 t243 t244 t245 t246 t247 t250 t251 t252
+ t253 t254 t255 t256 t257 t260 t261 t262 t263 t264 t265 t266 t267 t270 t271 t272 t273 t274 t275
+ t276 t277 t300 t301 t302 t303 t304 t305 t306 t307 t310 t311 t312 t313 t314 t315 t316 t317 t320
+ t321 t322 t323 t324 t325 t326 t327 t330 t331 t332 t333 t334 t335 t336 t337 t340 t341 t342 t343
+ t344 t345 t346 t347 t350 t351 t352 t353 t354 t355 t356 t357 t360 t361 t362 t363 t364 t365 t366
+ t367 t370 t371 t372 t373 t374 t375 t376 t377

* ------------------------------------------------------------------------------
* Bias and unit sources
* ------------------------------------------------------------------------------

Xbias AVDD AVSS IREF VBP VBC bias_gen

* switch gate low rail and the driver sink bias
Xlow AVDD AVSS DVSS VBP VBC VLOW VBN gate_low_gen

Xarray AVDD VBP VBC
+ u000 u001 u002 u003 u004 u005 u006 u007 u010 u011 u012 u013 u014 u015 u016 u017 u020 u021 u022
+ u023 u024 u025 u026 u027 u030 u031 u032 u033 u034 u035 u036 u037 u040 u041 u042 u043 u044 u045
+ u046 u047 u050 u051 u052 u053 u054 u055 u056 u057 u060 u061 u062 u063 u064 u065 u066 u067 u070
+ u071 u072 u073 u074 u075 u076 u077 u100 u101 u102 u103 u104 u105 u106 u107 u110 u111 u112 u113
+ u114 u115 u116 u117 u120 u121 u122 u123 u124 u125 u126 u127 u130 u131 u132 u133 u134 u135 u136
+ u137 u140 u141 u142 u143 u144 u145 u146 u147 u150 u151 u152 u153 u154 u155 u156 u157 u160 u161
+ u162 u163 u164 u165 u166 u167 u170 u171 u172 u173 u174 u175 u176 u177 u200 u201 u202 u203 u204
+ u205 u206 u207 u210 u211 u212 u213 u214 u215 u216 u217 u220 u221 u222 u223 u224 u225 u226 u227
+ u230 u231 u232 u233 u234 u235 u236 u237 u240 u241 u242 u243 u244 u245 u246 u247 u250 u251 u252
+ u253 u254 u255 u256 u257 u260 u261 u262 u263 u264 u265 u266 u267 u270 u271 u272 u273 u274 u275
+ u276 u277 u300 u301 u302 u303 u304 u305 u306 u307 u310 u311 u312 u313 u314 u315 u316 u317 u320
+ u321 u322 u323 u324 u325 u326 u327 u330 u331 u332 u333 u334 u335 u336 u337 u340 u341 u342 u343
+ u344 u345 u346 u347 u350 u351 u352 u353 u354 u355 u356 u357 u360 u361 u362 u363 u364 u365 u366
+ u367 u370 u371 u372 u373 u374 u375 u376 u377
+ unit_array

* ------------------------------------------------------------------------------
* Latches and switches, one steer_quadrant a quadrant
* ------------------------------------------------------------------------------

Xsteer0 CLK
+ t000 t001 t002 t003 t004 t005 t006 t007 t010 t011 t012 t013 t014 t015 t016 t017 t020 t021 t022
+ t023 t024 t025 t026 t027 t030 t031 t032 t033 t034 t035 t036 t037 t040 t041 t042 t043 t044 t045
+ t046 t047 t050 t051 t052 t053 t054 t055 t056 t057 t060 t061 t062 t063 t064 t065 t066 t067 t070
+ t071 t072 t073 t074 t075 t076 t077 u000 u001 u002 u003 u004 u005 u006 u007 u010 u011 u012 u013
+ u014 u015 u016 u017 u020 u021 u022 u023 u024 u025 u026 u027 u030 u031 u032 u033 u034 u035 u036
+ u037 u040 u041 u042 u043 u044 u045 u046 u047 u050 u051 u052 u053 u054 u055 u056 u057 u060 u061
+ u062 u063 u064 u065 u066 u067 u070 u071 u072 u073 u074 u075 u076 u077
+ OUTP OUTN AVDD AVSS VDDD DVSS VLOW0 VBN steer_quadrant

Xsteer1 CLK
+ t100 t101 t102 t103 t104 t105 t106 t107 t110 t111 t112 t113 t114 t115 t116 t117 t120 t121 t122
+ t123 t124 t125 t126 t127 t130 t131 t132 t133 t134 t135 t136 t137 t140 t141 t142 t143 t144 t145
+ t146 t147 t150 t151 t152 t153 t154 t155 t156 t157 t160 t161 t162 t163 t164 t165 t166 t167 t170
+ t171 t172 t173 t174 t175 t176 t177 u100 u101 u102 u103 u104 u105 u106 u107 u110 u111 u112 u113
+ u114 u115 u116 u117 u120 u121 u122 u123 u124 u125 u126 u127 u130 u131 u132 u133 u134 u135 u136
+ u137 u140 u141 u142 u143 u144 u145 u146 u147 u150 u151 u152 u153 u154 u155 u156 u157 u160 u161
+ u162 u163 u164 u165 u166 u167 u170 u171 u172 u173 u174 u175 u176 u177
+ OUTP OUTN AVDD AVSS VDDD DVSS VLOW1 VBN steer_quadrant

Xsteer2 CLK
+ t200 t201 t202 t203 t204 t205 t206 t207 t210 t211 t212 t213 t214 t215 t216 t217 t220 t221 t222
+ t223 t224 t225 t226 t227 t230 t231 t232 t233 t234 t235 t236 t237 t240 t241 t242 t243 t244 t245
+ t246 t247 t250 t251 t252 t253 t254 t255 t256 t257 t260 t261 t262 t263 t264 t265 t266 t267 t270
+ t271 t272 t273 t274 t275 t276 t277 u200 u201 u202 u203 u204 u205 u206 u207 u210 u211 u212 u213
+ u214 u215 u216 u217 u220 u221 u222 u223 u224 u225 u226 u227 u230 u231 u232 u233 u234 u235 u236
+ u237 u240 u241 u242 u243 u244 u245 u246 u247 u250 u251 u252 u253 u254 u255 u256 u257 u260 u261
+ u262 u263 u264 u265 u266 u267 u270 u271 u272 u273 u274 u275 u276 u277
+ OUTP OUTN AVDD AVSS VDDD DVSS VLOW2 VBN steer_quadrant

Xsteer3 CLK
+ t300 t301 t302 t303 t304 t305 t306 t307 t310 t311 t312 t313 t314 t315 t316 t317 t320 t321 t322
+ t323 t324 t325 t326 t327 t330 t331 t332 t333 t334 t335 t336 t337 t340 t341 t342 t343 t344 t345
+ t346 t347 t350 t351 t352 t353 t354 t355 t356 t357 t360 t361 t362 t363 t364 t365 t366 t367 t370
+ t371 t372 t373 t374 t375 t376 t377 u300 u301 u302 u303 u304 u305 u306 u307 u310 u311 u312 u313
+ u314 u315 u316 u317 u320 u321 u322 u323 u324 u325 u326 u327 u330 u331 u332 u333 u334 u335 u336
+ u337 u340 u341 u342 u343 u344 u345 u346 u347 u350 u351 u352 u353 u354 u355 u356 u357 u360 u361
+ u362 u363 u364 u365 u366 u367 u370 u371 u372 u373 u374 u375 u376 u377
+ OUTP OUTN AVDD AVSS VDDD DVSS VLOW3 VBN steer_quadrant

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------

Xload OUTP OUTN AVSS out_load

* ------------------------------------------------------------------------------
* Ground damper
* ------------------------------------------------------------------------------

Xdamper AVSS DVSS ground_damper

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The drawn array brings each u net to its top or bottom edge, where the switch
* slices sit; its own route is in the extracted array. About 30 um of met3 is
* left from the edge to the switch, at about 0.2 fF/um.
Cw_u000 u000 AVSS 6f
Cw_u001 u001 AVSS 6f
Cw_u002 u002 AVSS 6f
Cw_u003 u003 AVSS 6f
Cw_u004 u004 AVSS 6f
Cw_u005 u005 AVSS 6f
Cw_u006 u006 AVSS 6f
Cw_u007 u007 AVSS 6f
Cw_u010 u010 AVSS 6f
Cw_u011 u011 AVSS 6f
Cw_u012 u012 AVSS 6f
Cw_u013 u013 AVSS 6f
Cw_u014 u014 AVSS 6f
Cw_u015 u015 AVSS 6f
Cw_u016 u016 AVSS 6f
Cw_u017 u017 AVSS 6f
Cw_u020 u020 AVSS 6f
Cw_u021 u021 AVSS 6f
Cw_u022 u022 AVSS 6f
Cw_u023 u023 AVSS 6f
Cw_u024 u024 AVSS 6f
Cw_u025 u025 AVSS 6f
Cw_u026 u026 AVSS 6f
Cw_u027 u027 AVSS 6f
Cw_u030 u030 AVSS 6f
Cw_u031 u031 AVSS 6f
Cw_u032 u032 AVSS 6f
Cw_u033 u033 AVSS 6f
Cw_u034 u034 AVSS 6f
Cw_u035 u035 AVSS 6f
Cw_u036 u036 AVSS 6f
Cw_u037 u037 AVSS 6f
Cw_u040 u040 AVSS 6f
Cw_u041 u041 AVSS 6f
Cw_u042 u042 AVSS 6f
Cw_u043 u043 AVSS 6f
Cw_u044 u044 AVSS 6f
Cw_u045 u045 AVSS 6f
Cw_u046 u046 AVSS 6f
Cw_u047 u047 AVSS 6f
Cw_u050 u050 AVSS 6f
Cw_u051 u051 AVSS 6f
Cw_u052 u052 AVSS 6f
Cw_u053 u053 AVSS 6f
Cw_u054 u054 AVSS 6f
Cw_u055 u055 AVSS 6f
Cw_u056 u056 AVSS 6f
Cw_u057 u057 AVSS 6f
Cw_u060 u060 AVSS 6f
Cw_u061 u061 AVSS 6f
Cw_u062 u062 AVSS 6f
Cw_u063 u063 AVSS 6f
Cw_u064 u064 AVSS 6f
Cw_u065 u065 AVSS 6f
Cw_u066 u066 AVSS 6f
Cw_u067 u067 AVSS 6f
Cw_u070 u070 AVSS 6f
Cw_u071 u071 AVSS 6f
Cw_u072 u072 AVSS 6f
Cw_u073 u073 AVSS 6f
Cw_u074 u074 AVSS 6f
Cw_u075 u075 AVSS 6f
Cw_u076 u076 AVSS 6f
Cw_u077 u077 AVSS 6f
Cw_u100 u100 AVSS 6f
Cw_u101 u101 AVSS 6f
Cw_u102 u102 AVSS 6f
Cw_u103 u103 AVSS 6f
Cw_u104 u104 AVSS 6f
Cw_u105 u105 AVSS 6f
Cw_u106 u106 AVSS 6f
Cw_u107 u107 AVSS 6f
Cw_u110 u110 AVSS 6f
Cw_u111 u111 AVSS 6f
Cw_u112 u112 AVSS 6f
Cw_u113 u113 AVSS 6f
Cw_u114 u114 AVSS 6f
Cw_u115 u115 AVSS 6f
Cw_u116 u116 AVSS 6f
Cw_u117 u117 AVSS 6f
Cw_u120 u120 AVSS 6f
Cw_u121 u121 AVSS 6f
Cw_u122 u122 AVSS 6f
Cw_u123 u123 AVSS 6f
Cw_u124 u124 AVSS 6f
Cw_u125 u125 AVSS 6f
Cw_u126 u126 AVSS 6f
Cw_u127 u127 AVSS 6f
Cw_u130 u130 AVSS 6f
Cw_u131 u131 AVSS 6f
Cw_u132 u132 AVSS 6f
Cw_u133 u133 AVSS 6f
Cw_u134 u134 AVSS 6f
Cw_u135 u135 AVSS 6f
Cw_u136 u136 AVSS 6f
Cw_u137 u137 AVSS 6f
Cw_u140 u140 AVSS 6f
Cw_u141 u141 AVSS 6f
Cw_u142 u142 AVSS 6f
Cw_u143 u143 AVSS 6f
Cw_u144 u144 AVSS 6f
Cw_u145 u145 AVSS 6f
Cw_u146 u146 AVSS 6f
Cw_u147 u147 AVSS 6f
Cw_u150 u150 AVSS 6f
Cw_u151 u151 AVSS 6f
Cw_u152 u152 AVSS 6f
Cw_u153 u153 AVSS 6f
Cw_u154 u154 AVSS 6f
Cw_u155 u155 AVSS 6f
Cw_u156 u156 AVSS 6f
Cw_u157 u157 AVSS 6f
Cw_u160 u160 AVSS 6f
Cw_u161 u161 AVSS 6f
Cw_u162 u162 AVSS 6f
Cw_u163 u163 AVSS 6f
Cw_u164 u164 AVSS 6f
Cw_u165 u165 AVSS 6f
Cw_u166 u166 AVSS 6f
Cw_u167 u167 AVSS 6f
Cw_u170 u170 AVSS 6f
Cw_u171 u171 AVSS 6f
Cw_u172 u172 AVSS 6f
Cw_u173 u173 AVSS 6f
Cw_u174 u174 AVSS 6f
Cw_u175 u175 AVSS 6f
Cw_u176 u176 AVSS 6f
Cw_u177 u177 AVSS 6f
Cw_u200 u200 AVSS 6f
Cw_u201 u201 AVSS 6f
Cw_u202 u202 AVSS 6f
Cw_u203 u203 AVSS 6f
Cw_u204 u204 AVSS 6f
Cw_u205 u205 AVSS 6f
Cw_u206 u206 AVSS 6f
Cw_u207 u207 AVSS 6f
Cw_u210 u210 AVSS 6f
Cw_u211 u211 AVSS 6f
Cw_u212 u212 AVSS 6f
Cw_u213 u213 AVSS 6f
Cw_u214 u214 AVSS 6f
Cw_u215 u215 AVSS 6f
Cw_u216 u216 AVSS 6f
Cw_u217 u217 AVSS 6f
Cw_u220 u220 AVSS 6f
Cw_u221 u221 AVSS 6f
Cw_u222 u222 AVSS 6f
Cw_u223 u223 AVSS 6f
Cw_u224 u224 AVSS 6f
Cw_u225 u225 AVSS 6f
Cw_u226 u226 AVSS 6f
Cw_u227 u227 AVSS 6f
Cw_u230 u230 AVSS 6f
Cw_u231 u231 AVSS 6f
Cw_u232 u232 AVSS 6f
Cw_u233 u233 AVSS 6f
Cw_u234 u234 AVSS 6f
Cw_u235 u235 AVSS 6f
Cw_u236 u236 AVSS 6f
Cw_u237 u237 AVSS 6f
Cw_u240 u240 AVSS 6f
Cw_u241 u241 AVSS 6f
Cw_u242 u242 AVSS 6f
Cw_u243 u243 AVSS 6f
Cw_u244 u244 AVSS 6f
Cw_u245 u245 AVSS 6f
Cw_u246 u246 AVSS 6f
Cw_u247 u247 AVSS 6f
Cw_u250 u250 AVSS 6f
Cw_u251 u251 AVSS 6f
Cw_u252 u252 AVSS 6f
Cw_u253 u253 AVSS 6f
Cw_u254 u254 AVSS 6f
Cw_u255 u255 AVSS 6f
Cw_u256 u256 AVSS 6f
Cw_u257 u257 AVSS 6f
Cw_u260 u260 AVSS 6f
Cw_u261 u261 AVSS 6f
Cw_u262 u262 AVSS 6f
Cw_u263 u263 AVSS 6f
Cw_u264 u264 AVSS 6f
Cw_u265 u265 AVSS 6f
Cw_u266 u266 AVSS 6f
Cw_u267 u267 AVSS 6f
Cw_u270 u270 AVSS 6f
Cw_u271 u271 AVSS 6f
Cw_u272 u272 AVSS 6f
Cw_u273 u273 AVSS 6f
Cw_u274 u274 AVSS 6f
Cw_u275 u275 AVSS 6f
Cw_u276 u276 AVSS 6f
Cw_u277 u277 AVSS 6f
Cw_u300 u300 AVSS 6f
Cw_u301 u301 AVSS 6f
Cw_u302 u302 AVSS 6f
Cw_u303 u303 AVSS 6f
Cw_u304 u304 AVSS 6f
Cw_u305 u305 AVSS 6f
Cw_u306 u306 AVSS 6f
Cw_u307 u307 AVSS 6f
Cw_u310 u310 AVSS 6f
Cw_u311 u311 AVSS 6f
Cw_u312 u312 AVSS 6f
Cw_u313 u313 AVSS 6f
Cw_u314 u314 AVSS 6f
Cw_u315 u315 AVSS 6f
Cw_u316 u316 AVSS 6f
Cw_u317 u317 AVSS 6f
Cw_u320 u320 AVSS 6f
Cw_u321 u321 AVSS 6f
Cw_u322 u322 AVSS 6f
Cw_u323 u323 AVSS 6f
Cw_u324 u324 AVSS 6f
Cw_u325 u325 AVSS 6f
Cw_u326 u326 AVSS 6f
Cw_u327 u327 AVSS 6f
Cw_u330 u330 AVSS 6f
Cw_u331 u331 AVSS 6f
Cw_u332 u332 AVSS 6f
Cw_u333 u333 AVSS 6f
Cw_u334 u334 AVSS 6f
Cw_u335 u335 AVSS 6f
Cw_u336 u336 AVSS 6f
Cw_u337 u337 AVSS 6f
Cw_u340 u340 AVSS 6f
Cw_u341 u341 AVSS 6f
Cw_u342 u342 AVSS 6f
Cw_u343 u343 AVSS 6f
Cw_u344 u344 AVSS 6f
Cw_u345 u345 AVSS 6f
Cw_u346 u346 AVSS 6f
Cw_u347 u347 AVSS 6f
Cw_u350 u350 AVSS 6f
Cw_u351 u351 AVSS 6f
Cw_u352 u352 AVSS 6f
Cw_u353 u353 AVSS 6f
Cw_u354 u354 AVSS 6f
Cw_u355 u355 AVSS 6f
Cw_u356 u356 AVSS 6f
Cw_u357 u357 AVSS 6f
Cw_u360 u360 AVSS 6f
Cw_u361 u361 AVSS 6f
Cw_u362 u362 AVSS 6f
Cw_u363 u363 AVSS 6f
Cw_u364 u364 AVSS 6f
Cw_u365 u365 AVSS 6f
Cw_u366 u366 AVSS 6f
Cw_u367 u367 AVSS 6f
Cw_u370 u370 AVSS 6f
Cw_u371 u371 AVSS 6f
Cw_u372 u372 AVSS 6f
Cw_u373 u373 AVSS 6f
Cw_u374 u374 AVSS 6f
Cw_u375 u375 AVSS 6f
Cw_u376 u376 AVSS 6f
Cw_u377 u377 AVSS 6f

* Output trunks, about 400 um of met3 across the four quadrants to the pins
Cw_outp OUTP AVSS 60f
Cw_outn OUTN AVSS 60f

* Gate rail from its generator to each quadrant's slices, about 200 um of met3
* at 3 um
Rw_vlow0 VLOW VLOW0 3
Rw_vlow1 VLOW VLOW1 3
Rw_vlow2 VLOW VLOW2 3
Rw_vlow3 VLOW VLOW3 3

* Bias trunks across the array, about 600 um each, to the substrate
Cw_vbp VBP AVSS 100f
Cw_vbc VBC AVSS 100f

.ends hohen_steer_core
