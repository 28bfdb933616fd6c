* ------------------------------------------------------------------------------
* decoder_outputs.spice : output cells of the synthesised decoder
* ------------------------------------------------------------------------------

* The decoder's d_cosim model ends in bridges, so its real output cells stand
* here. Each drives one latch input over about 100 um of met1, at about
* 0.15 fF/um.

.subckt decoder_outputs VDDD DVSS
+ on000 on001 on002 on003 on004 on005 on006 on007 on010 on011 on012 on013 on014 on015 on016 on017 on020 on021 on022
+ on023 on024 on025 on026 on027 on030 on031 on032 on033 on034 on035 on036 on037 on040 on041 on042 on043 on044 on045
+ on046 on047 on050 on051 on052 on053 on054 on055 on056 on057 on060 on061 on062 on063 on064 on065 on066 on067 on070
+ on071 on072 on073 on074 on075 on076 on077 on100 on101 on102 on103 on104 on105 on106 on107 on110 on111 on112 on113
+ on114 on115 on116 on117 on120 on121 on122 on123 on124 on125 on126 on127 on130 on131 on132 on133 on134 on135 on136
+ on137 on140 on141 on142 on143 on144 on145 on146 on147 on150 on151 on152 on153 on154 on155 on156 on157 on160 on161
+ on162 on163 on164 on165 on166 on167 on170 on171 on172 on173 on174 on175 on176 on177 on200 on201 on202 on203 on204
+ on205 on206 on207 on210 on211 on212 on213 on214 on215 on216 on217 on220 on221 on222 on223 on224 on225 on226 on227
+ on230 on231 on232 on233 on234 on235 on236 on237 on240 on241 on242 on243 on244 on245 on246 on247 on250 on251 on252
+ on253 on254 on255 on256 on257 on260 on261 on262 on263 on264 on265 on266 on267 on270 on271 on272 on273 on274 on275
+ on276 on277 on300 on301 on302 on303 on304 on305 on306 on307 on310 on311 on312 on313 on314 on315 on316 on317 on320
+ on321 on322 on323 on324 on325 on326 on327 on330 on331 on332 on333 on334 on335 on336 on337 on340 on341 on342 on343
+ on344 on345 on346 on347 on350 on351 on352 on353 on354 on355 on356 on357 on360 on361 on362 on363 on364 on365 on366
+ on367 on370 on371 on372 on373 on374 on375 on376 on377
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

Xt000 on000 DVSS DVSS VDDD VDDD t000 sky130_fd_sc_hd__buf_1
Xt001 on001 DVSS DVSS VDDD VDDD t001 sky130_fd_sc_hd__buf_1
Xt002 on002 DVSS DVSS VDDD VDDD t002 sky130_fd_sc_hd__buf_1
Xt003 on003 DVSS DVSS VDDD VDDD t003 sky130_fd_sc_hd__buf_1
Xt004 on004 DVSS DVSS VDDD VDDD t004 sky130_fd_sc_hd__buf_1
Xt005 on005 DVSS DVSS VDDD VDDD t005 sky130_fd_sc_hd__buf_1
Xt006 on006 DVSS DVSS VDDD VDDD t006 sky130_fd_sc_hd__buf_1
Xt007 on007 DVSS DVSS VDDD VDDD t007 sky130_fd_sc_hd__buf_1
Xt010 on010 DVSS DVSS VDDD VDDD t010 sky130_fd_sc_hd__buf_1
Xt011 on011 DVSS DVSS VDDD VDDD t011 sky130_fd_sc_hd__buf_1
Xt012 on012 DVSS DVSS VDDD VDDD t012 sky130_fd_sc_hd__buf_1
Xt013 on013 DVSS DVSS VDDD VDDD t013 sky130_fd_sc_hd__buf_1
Xt014 on014 DVSS DVSS VDDD VDDD t014 sky130_fd_sc_hd__buf_1
Xt015 on015 DVSS DVSS VDDD VDDD t015 sky130_fd_sc_hd__buf_1
Xt016 on016 DVSS DVSS VDDD VDDD t016 sky130_fd_sc_hd__buf_1
Xt017 on017 DVSS DVSS VDDD VDDD t017 sky130_fd_sc_hd__buf_1
Xt020 on020 DVSS DVSS VDDD VDDD t020 sky130_fd_sc_hd__buf_1
Xt021 on021 DVSS DVSS VDDD VDDD t021 sky130_fd_sc_hd__buf_1
Xt022 on022 DVSS DVSS VDDD VDDD t022 sky130_fd_sc_hd__buf_1
Xt023 on023 DVSS DVSS VDDD VDDD t023 sky130_fd_sc_hd__buf_1
Xt024 on024 DVSS DVSS VDDD VDDD t024 sky130_fd_sc_hd__buf_1
Xt025 on025 DVSS DVSS VDDD VDDD t025 sky130_fd_sc_hd__buf_1
Xt026 on026 DVSS DVSS VDDD VDDD t026 sky130_fd_sc_hd__buf_1
Xt027 on027 DVSS DVSS VDDD VDDD t027 sky130_fd_sc_hd__buf_1
Xt030 on030 DVSS DVSS VDDD VDDD t030 sky130_fd_sc_hd__buf_1
Xt031 on031 DVSS DVSS VDDD VDDD t031 sky130_fd_sc_hd__buf_1
Xt032 on032 DVSS DVSS VDDD VDDD t032 sky130_fd_sc_hd__buf_1
Xt033 on033 DVSS DVSS VDDD VDDD t033 sky130_fd_sc_hd__buf_1
Xt034 on034 DVSS DVSS VDDD VDDD t034 sky130_fd_sc_hd__buf_1
Xt035 on035 DVSS DVSS VDDD VDDD t035 sky130_fd_sc_hd__buf_1
Xt036 on036 DVSS DVSS VDDD VDDD t036 sky130_fd_sc_hd__buf_1
Xt037 on037 DVSS DVSS VDDD VDDD t037 sky130_fd_sc_hd__buf_1
Xt040 on040 DVSS DVSS VDDD VDDD t040 sky130_fd_sc_hd__buf_1
Xt041 on041 DVSS DVSS VDDD VDDD t041 sky130_fd_sc_hd__buf_1
Xt042 on042 DVSS DVSS VDDD VDDD t042 sky130_fd_sc_hd__buf_1
Xt043 on043 DVSS DVSS VDDD VDDD t043 sky130_fd_sc_hd__buf_1
Xt044 on044 DVSS DVSS VDDD VDDD t044 sky130_fd_sc_hd__buf_1
Xt045 on045 DVSS DVSS VDDD VDDD t045 sky130_fd_sc_hd__buf_1
Xt046 on046 DVSS DVSS VDDD VDDD t046 sky130_fd_sc_hd__buf_1
Xt047 on047 DVSS DVSS VDDD VDDD t047 sky130_fd_sc_hd__buf_1
Xt050 on050 DVSS DVSS VDDD VDDD t050 sky130_fd_sc_hd__buf_1
Xt051 on051 DVSS DVSS VDDD VDDD t051 sky130_fd_sc_hd__buf_1
Xt052 on052 DVSS DVSS VDDD VDDD t052 sky130_fd_sc_hd__buf_1
Xt053 on053 DVSS DVSS VDDD VDDD t053 sky130_fd_sc_hd__buf_1
Xt054 on054 DVSS DVSS VDDD VDDD t054 sky130_fd_sc_hd__buf_1
Xt055 on055 DVSS DVSS VDDD VDDD t055 sky130_fd_sc_hd__buf_1
Xt056 on056 DVSS DVSS VDDD VDDD t056 sky130_fd_sc_hd__buf_1
Xt057 on057 DVSS DVSS VDDD VDDD t057 sky130_fd_sc_hd__buf_1
Xt060 on060 DVSS DVSS VDDD VDDD t060 sky130_fd_sc_hd__buf_1
Xt061 on061 DVSS DVSS VDDD VDDD t061 sky130_fd_sc_hd__buf_1
Xt062 on062 DVSS DVSS VDDD VDDD t062 sky130_fd_sc_hd__buf_1
Xt063 on063 DVSS DVSS VDDD VDDD t063 sky130_fd_sc_hd__buf_1
Xt064 on064 DVSS DVSS VDDD VDDD t064 sky130_fd_sc_hd__buf_1
Xt065 on065 DVSS DVSS VDDD VDDD t065 sky130_fd_sc_hd__buf_1
Xt066 on066 DVSS DVSS VDDD VDDD t066 sky130_fd_sc_hd__buf_1
Xt067 on067 DVSS DVSS VDDD VDDD t067 sky130_fd_sc_hd__buf_1
Xt070 on070 DVSS DVSS VDDD VDDD t070 sky130_fd_sc_hd__buf_1
Xt071 on071 DVSS DVSS VDDD VDDD t071 sky130_fd_sc_hd__buf_1
Xt072 on072 DVSS DVSS VDDD VDDD t072 sky130_fd_sc_hd__buf_1
Xt073 on073 DVSS DVSS VDDD VDDD t073 sky130_fd_sc_hd__buf_1
Xt074 on074 DVSS DVSS VDDD VDDD t074 sky130_fd_sc_hd__buf_1
Xt075 on075 DVSS DVSS VDDD VDDD t075 sky130_fd_sc_hd__buf_1
Xt076 on076 DVSS DVSS VDDD VDDD t076 sky130_fd_sc_hd__buf_1
Xt077 on077 DVSS DVSS VDDD VDDD t077 sky130_fd_sc_hd__buf_1
Xt100 on100 DVSS DVSS VDDD VDDD t100 sky130_fd_sc_hd__buf_1
Xt101 on101 DVSS DVSS VDDD VDDD t101 sky130_fd_sc_hd__buf_1
Xt102 on102 DVSS DVSS VDDD VDDD t102 sky130_fd_sc_hd__buf_1
Xt103 on103 DVSS DVSS VDDD VDDD t103 sky130_fd_sc_hd__buf_1
Xt104 on104 DVSS DVSS VDDD VDDD t104 sky130_fd_sc_hd__buf_1
Xt105 on105 DVSS DVSS VDDD VDDD t105 sky130_fd_sc_hd__buf_1
Xt106 on106 DVSS DVSS VDDD VDDD t106 sky130_fd_sc_hd__buf_1
Xt107 on107 DVSS DVSS VDDD VDDD t107 sky130_fd_sc_hd__buf_1
Xt110 on110 DVSS DVSS VDDD VDDD t110 sky130_fd_sc_hd__buf_1
Xt111 on111 DVSS DVSS VDDD VDDD t111 sky130_fd_sc_hd__buf_1
Xt112 on112 DVSS DVSS VDDD VDDD t112 sky130_fd_sc_hd__buf_1
Xt113 on113 DVSS DVSS VDDD VDDD t113 sky130_fd_sc_hd__buf_1
Xt114 on114 DVSS DVSS VDDD VDDD t114 sky130_fd_sc_hd__buf_1
Xt115 on115 DVSS DVSS VDDD VDDD t115 sky130_fd_sc_hd__buf_1
Xt116 on116 DVSS DVSS VDDD VDDD t116 sky130_fd_sc_hd__buf_1
Xt117 on117 DVSS DVSS VDDD VDDD t117 sky130_fd_sc_hd__buf_1
Xt120 on120 DVSS DVSS VDDD VDDD t120 sky130_fd_sc_hd__buf_1
Xt121 on121 DVSS DVSS VDDD VDDD t121 sky130_fd_sc_hd__buf_1
Xt122 on122 DVSS DVSS VDDD VDDD t122 sky130_fd_sc_hd__buf_1
Xt123 on123 DVSS DVSS VDDD VDDD t123 sky130_fd_sc_hd__buf_1
Xt124 on124 DVSS DVSS VDDD VDDD t124 sky130_fd_sc_hd__buf_1
Xt125 on125 DVSS DVSS VDDD VDDD t125 sky130_fd_sc_hd__buf_1
Xt126 on126 DVSS DVSS VDDD VDDD t126 sky130_fd_sc_hd__buf_1
Xt127 on127 DVSS DVSS VDDD VDDD t127 sky130_fd_sc_hd__buf_1
Xt130 on130 DVSS DVSS VDDD VDDD t130 sky130_fd_sc_hd__buf_1
Xt131 on131 DVSS DVSS VDDD VDDD t131 sky130_fd_sc_hd__buf_1
Xt132 on132 DVSS DVSS VDDD VDDD t132 sky130_fd_sc_hd__buf_1
Xt133 on133 DVSS DVSS VDDD VDDD t133 sky130_fd_sc_hd__buf_1
Xt134 on134 DVSS DVSS VDDD VDDD t134 sky130_fd_sc_hd__buf_1
Xt135 on135 DVSS DVSS VDDD VDDD t135 sky130_fd_sc_hd__buf_1
Xt136 on136 DVSS DVSS VDDD VDDD t136 sky130_fd_sc_hd__buf_1
Xt137 on137 DVSS DVSS VDDD VDDD t137 sky130_fd_sc_hd__buf_1
Xt140 on140 DVSS DVSS VDDD VDDD t140 sky130_fd_sc_hd__buf_1
Xt141 on141 DVSS DVSS VDDD VDDD t141 sky130_fd_sc_hd__buf_1
Xt142 on142 DVSS DVSS VDDD VDDD t142 sky130_fd_sc_hd__buf_1
Xt143 on143 DVSS DVSS VDDD VDDD t143 sky130_fd_sc_hd__buf_1
Xt144 on144 DVSS DVSS VDDD VDDD t144 sky130_fd_sc_hd__buf_1
Xt145 on145 DVSS DVSS VDDD VDDD t145 sky130_fd_sc_hd__buf_1
Xt146 on146 DVSS DVSS VDDD VDDD t146 sky130_fd_sc_hd__buf_1
Xt147 on147 DVSS DVSS VDDD VDDD t147 sky130_fd_sc_hd__buf_1
Xt150 on150 DVSS DVSS VDDD VDDD t150 sky130_fd_sc_hd__buf_1
Xt151 on151 DVSS DVSS VDDD VDDD t151 sky130_fd_sc_hd__buf_1
Xt152 on152 DVSS DVSS VDDD VDDD t152 sky130_fd_sc_hd__buf_1
Xt153 on153 DVSS DVSS VDDD VDDD t153 sky130_fd_sc_hd__buf_1
Xt154 on154 DVSS DVSS VDDD VDDD t154 sky130_fd_sc_hd__buf_1
Xt155 on155 DVSS DVSS VDDD VDDD t155 sky130_fd_sc_hd__buf_1
Xt156 on156 DVSS DVSS VDDD VDDD t156 sky130_fd_sc_hd__buf_1
Xt157 on157 DVSS DVSS VDDD VDDD t157 sky130_fd_sc_hd__buf_1
Xt160 on160 DVSS DVSS VDDD VDDD t160 sky130_fd_sc_hd__buf_1
Xt161 on161 DVSS DVSS VDDD VDDD t161 sky130_fd_sc_hd__buf_1
Xt162 on162 DVSS DVSS VDDD VDDD t162 sky130_fd_sc_hd__buf_1
Xt163 on163 DVSS DVSS VDDD VDDD t163 sky130_fd_sc_hd__buf_1
Xt164 on164 DVSS DVSS VDDD VDDD t164 sky130_fd_sc_hd__buf_1
Xt165 on165 DVSS DVSS VDDD VDDD t165 sky130_fd_sc_hd__buf_1
Xt166 on166 DVSS DVSS VDDD VDDD t166 sky130_fd_sc_hd__buf_1
Xt167 on167 DVSS DVSS VDDD VDDD t167 sky130_fd_sc_hd__buf_1
Xt170 on170 DVSS DVSS VDDD VDDD t170 sky130_fd_sc_hd__buf_1
Xt171 on171 DVSS DVSS VDDD VDDD t171 sky130_fd_sc_hd__buf_1
Xt172 on172 DVSS DVSS VDDD VDDD t172 sky130_fd_sc_hd__buf_1
Xt173 on173 DVSS DVSS VDDD VDDD t173 sky130_fd_sc_hd__buf_1
Xt174 on174 DVSS DVSS VDDD VDDD t174 sky130_fd_sc_hd__buf_1
Xt175 on175 DVSS DVSS VDDD VDDD t175 sky130_fd_sc_hd__buf_1
Xt176 on176 DVSS DVSS VDDD VDDD t176 sky130_fd_sc_hd__buf_1
Xt177 on177 DVSS DVSS VDDD VDDD t177 sky130_fd_sc_hd__buf_1
Xt200 on200 DVSS DVSS VDDD VDDD t200 sky130_fd_sc_hd__buf_1
Xt201 on201 DVSS DVSS VDDD VDDD t201 sky130_fd_sc_hd__buf_1
Xt202 on202 DVSS DVSS VDDD VDDD t202 sky130_fd_sc_hd__buf_1
Xt203 on203 DVSS DVSS VDDD VDDD t203 sky130_fd_sc_hd__buf_1
Xt204 on204 DVSS DVSS VDDD VDDD t204 sky130_fd_sc_hd__buf_1
Xt205 on205 DVSS DVSS VDDD VDDD t205 sky130_fd_sc_hd__buf_1
Xt206 on206 DVSS DVSS VDDD VDDD t206 sky130_fd_sc_hd__buf_1
Xt207 on207 DVSS DVSS VDDD VDDD t207 sky130_fd_sc_hd__buf_1
Xt210 on210 DVSS DVSS VDDD VDDD t210 sky130_fd_sc_hd__buf_1
Xt211 on211 DVSS DVSS VDDD VDDD t211 sky130_fd_sc_hd__buf_1
Xt212 on212 DVSS DVSS VDDD VDDD t212 sky130_fd_sc_hd__buf_1
Xt213 on213 DVSS DVSS VDDD VDDD t213 sky130_fd_sc_hd__buf_1
Xt214 on214 DVSS DVSS VDDD VDDD t214 sky130_fd_sc_hd__buf_1
Xt215 on215 DVSS DVSS VDDD VDDD t215 sky130_fd_sc_hd__buf_1
Xt216 on216 DVSS DVSS VDDD VDDD t216 sky130_fd_sc_hd__buf_1
Xt217 on217 DVSS DVSS VDDD VDDD t217 sky130_fd_sc_hd__buf_1
Xt220 on220 DVSS DVSS VDDD VDDD t220 sky130_fd_sc_hd__buf_1
Xt221 on221 DVSS DVSS VDDD VDDD t221 sky130_fd_sc_hd__buf_1
Xt222 on222 DVSS DVSS VDDD VDDD t222 sky130_fd_sc_hd__buf_1
Xt223 on223 DVSS DVSS VDDD VDDD t223 sky130_fd_sc_hd__buf_1
Xt224 on224 DVSS DVSS VDDD VDDD t224 sky130_fd_sc_hd__buf_1
Xt225 on225 DVSS DVSS VDDD VDDD t225 sky130_fd_sc_hd__buf_1
Xt226 on226 DVSS DVSS VDDD VDDD t226 sky130_fd_sc_hd__buf_1
Xt227 on227 DVSS DVSS VDDD VDDD t227 sky130_fd_sc_hd__buf_1
Xt230 on230 DVSS DVSS VDDD VDDD t230 sky130_fd_sc_hd__buf_1
Xt231 on231 DVSS DVSS VDDD VDDD t231 sky130_fd_sc_hd__buf_1
Xt232 on232 DVSS DVSS VDDD VDDD t232 sky130_fd_sc_hd__buf_1
Xt233 on233 DVSS DVSS VDDD VDDD t233 sky130_fd_sc_hd__buf_1
Xt234 on234 DVSS DVSS VDDD VDDD t234 sky130_fd_sc_hd__buf_1
Xt235 on235 DVSS DVSS VDDD VDDD t235 sky130_fd_sc_hd__buf_1
Xt236 on236 DVSS DVSS VDDD VDDD t236 sky130_fd_sc_hd__buf_1
Xt237 on237 DVSS DVSS VDDD VDDD t237 sky130_fd_sc_hd__buf_1
Xt240 on240 DVSS DVSS VDDD VDDD t240 sky130_fd_sc_hd__buf_1
Xt241 on241 DVSS DVSS VDDD VDDD t241 sky130_fd_sc_hd__buf_1
Xt242 on242 DVSS DVSS VDDD VDDD t242 sky130_fd_sc_hd__buf_1
Xt243 on243 DVSS DVSS VDDD VDDD t243 sky130_fd_sc_hd__buf_1
Xt244 on244 DVSS DVSS VDDD VDDD t244 sky130_fd_sc_hd__buf_1
Xt245 on245 DVSS DVSS VDDD VDDD t245 sky130_fd_sc_hd__buf_1
Xt246 on246 DVSS DVSS VDDD VDDD t246 sky130_fd_sc_hd__buf_1
Xt247 on247 DVSS DVSS VDDD VDDD t247 sky130_fd_sc_hd__buf_1
Xt250 on250 DVSS DVSS VDDD VDDD t250 sky130_fd_sc_hd__buf_1
Xt251 on251 DVSS DVSS VDDD VDDD t251 sky130_fd_sc_hd__buf_1
Xt252 on252 DVSS DVSS VDDD VDDD t252 sky130_fd_sc_hd__buf_1
Xt253 on253 DVSS DVSS VDDD VDDD t253 sky130_fd_sc_hd__buf_1
Xt254 on254 DVSS DVSS VDDD VDDD t254 sky130_fd_sc_hd__buf_1
Xt255 on255 DVSS DVSS VDDD VDDD t255 sky130_fd_sc_hd__buf_1
Xt256 on256 DVSS DVSS VDDD VDDD t256 sky130_fd_sc_hd__buf_1
Xt257 on257 DVSS DVSS VDDD VDDD t257 sky130_fd_sc_hd__buf_1
Xt260 on260 DVSS DVSS VDDD VDDD t260 sky130_fd_sc_hd__buf_1
Xt261 on261 DVSS DVSS VDDD VDDD t261 sky130_fd_sc_hd__buf_1
Xt262 on262 DVSS DVSS VDDD VDDD t262 sky130_fd_sc_hd__buf_1
Xt263 on263 DVSS DVSS VDDD VDDD t263 sky130_fd_sc_hd__buf_1
Xt264 on264 DVSS DVSS VDDD VDDD t264 sky130_fd_sc_hd__buf_1
Xt265 on265 DVSS DVSS VDDD VDDD t265 sky130_fd_sc_hd__buf_1
Xt266 on266 DVSS DVSS VDDD VDDD t266 sky130_fd_sc_hd__buf_1
Xt267 on267 DVSS DVSS VDDD VDDD t267 sky130_fd_sc_hd__buf_1
Xt270 on270 DVSS DVSS VDDD VDDD t270 sky130_fd_sc_hd__buf_1
Xt271 on271 DVSS DVSS VDDD VDDD t271 sky130_fd_sc_hd__buf_1
Xt272 on272 DVSS DVSS VDDD VDDD t272 sky130_fd_sc_hd__buf_1
Xt273 on273 DVSS DVSS VDDD VDDD t273 sky130_fd_sc_hd__buf_1
Xt274 on274 DVSS DVSS VDDD VDDD t274 sky130_fd_sc_hd__buf_1
Xt275 on275 DVSS DVSS VDDD VDDD t275 sky130_fd_sc_hd__buf_1
Xt276 on276 DVSS DVSS VDDD VDDD t276 sky130_fd_sc_hd__buf_1
Xt277 on277 DVSS DVSS VDDD VDDD t277 sky130_fd_sc_hd__buf_1
Xt300 on300 DVSS DVSS VDDD VDDD t300 sky130_fd_sc_hd__buf_1
Xt301 on301 DVSS DVSS VDDD VDDD t301 sky130_fd_sc_hd__buf_1
Xt302 on302 DVSS DVSS VDDD VDDD t302 sky130_fd_sc_hd__buf_1
Xt303 on303 DVSS DVSS VDDD VDDD t303 sky130_fd_sc_hd__buf_1
Xt304 on304 DVSS DVSS VDDD VDDD t304 sky130_fd_sc_hd__buf_1
Xt305 on305 DVSS DVSS VDDD VDDD t305 sky130_fd_sc_hd__buf_1
Xt306 on306 DVSS DVSS VDDD VDDD t306 sky130_fd_sc_hd__buf_1
Xt307 on307 DVSS DVSS VDDD VDDD t307 sky130_fd_sc_hd__buf_1
Xt310 on310 DVSS DVSS VDDD VDDD t310 sky130_fd_sc_hd__buf_1
Xt311 on311 DVSS DVSS VDDD VDDD t311 sky130_fd_sc_hd__buf_1
Xt312 on312 DVSS DVSS VDDD VDDD t312 sky130_fd_sc_hd__buf_1
Xt313 on313 DVSS DVSS VDDD VDDD t313 sky130_fd_sc_hd__buf_1
Xt314 on314 DVSS DVSS VDDD VDDD t314 sky130_fd_sc_hd__buf_1
Xt315 on315 DVSS DVSS VDDD VDDD t315 sky130_fd_sc_hd__buf_1
Xt316 on316 DVSS DVSS VDDD VDDD t316 sky130_fd_sc_hd__buf_1
Xt317 on317 DVSS DVSS VDDD VDDD t317 sky130_fd_sc_hd__buf_1
Xt320 on320 DVSS DVSS VDDD VDDD t320 sky130_fd_sc_hd__buf_1
Xt321 on321 DVSS DVSS VDDD VDDD t321 sky130_fd_sc_hd__buf_1
Xt322 on322 DVSS DVSS VDDD VDDD t322 sky130_fd_sc_hd__buf_1
Xt323 on323 DVSS DVSS VDDD VDDD t323 sky130_fd_sc_hd__buf_1
Xt324 on324 DVSS DVSS VDDD VDDD t324 sky130_fd_sc_hd__buf_1
Xt325 on325 DVSS DVSS VDDD VDDD t325 sky130_fd_sc_hd__buf_1
Xt326 on326 DVSS DVSS VDDD VDDD t326 sky130_fd_sc_hd__buf_1
Xt327 on327 DVSS DVSS VDDD VDDD t327 sky130_fd_sc_hd__buf_1
Xt330 on330 DVSS DVSS VDDD VDDD t330 sky130_fd_sc_hd__buf_1
Xt331 on331 DVSS DVSS VDDD VDDD t331 sky130_fd_sc_hd__buf_1
Xt332 on332 DVSS DVSS VDDD VDDD t332 sky130_fd_sc_hd__buf_1
Xt333 on333 DVSS DVSS VDDD VDDD t333 sky130_fd_sc_hd__buf_1
Xt334 on334 DVSS DVSS VDDD VDDD t334 sky130_fd_sc_hd__buf_1
Xt335 on335 DVSS DVSS VDDD VDDD t335 sky130_fd_sc_hd__buf_1
Xt336 on336 DVSS DVSS VDDD VDDD t336 sky130_fd_sc_hd__buf_1
Xt337 on337 DVSS DVSS VDDD VDDD t337 sky130_fd_sc_hd__buf_1
Xt340 on340 DVSS DVSS VDDD VDDD t340 sky130_fd_sc_hd__buf_1
Xt341 on341 DVSS DVSS VDDD VDDD t341 sky130_fd_sc_hd__buf_1
Xt342 on342 DVSS DVSS VDDD VDDD t342 sky130_fd_sc_hd__buf_1
Xt343 on343 DVSS DVSS VDDD VDDD t343 sky130_fd_sc_hd__buf_1
Xt344 on344 DVSS DVSS VDDD VDDD t344 sky130_fd_sc_hd__buf_1
Xt345 on345 DVSS DVSS VDDD VDDD t345 sky130_fd_sc_hd__buf_1
Xt346 on346 DVSS DVSS VDDD VDDD t346 sky130_fd_sc_hd__buf_1
Xt347 on347 DVSS DVSS VDDD VDDD t347 sky130_fd_sc_hd__buf_1
Xt350 on350 DVSS DVSS VDDD VDDD t350 sky130_fd_sc_hd__buf_1
Xt351 on351 DVSS DVSS VDDD VDDD t351 sky130_fd_sc_hd__buf_1
Xt352 on352 DVSS DVSS VDDD VDDD t352 sky130_fd_sc_hd__buf_1
Xt353 on353 DVSS DVSS VDDD VDDD t353 sky130_fd_sc_hd__buf_1
Xt354 on354 DVSS DVSS VDDD VDDD t354 sky130_fd_sc_hd__buf_1
Xt355 on355 DVSS DVSS VDDD VDDD t355 sky130_fd_sc_hd__buf_1
Xt356 on356 DVSS DVSS VDDD VDDD t356 sky130_fd_sc_hd__buf_1
Xt357 on357 DVSS DVSS VDDD VDDD t357 sky130_fd_sc_hd__buf_1
Xt360 on360 DVSS DVSS VDDD VDDD t360 sky130_fd_sc_hd__buf_1
Xt361 on361 DVSS DVSS VDDD VDDD t361 sky130_fd_sc_hd__buf_1
Xt362 on362 DVSS DVSS VDDD VDDD t362 sky130_fd_sc_hd__buf_1
Xt363 on363 DVSS DVSS VDDD VDDD t363 sky130_fd_sc_hd__buf_1
Xt364 on364 DVSS DVSS VDDD VDDD t364 sky130_fd_sc_hd__buf_1
Xt365 on365 DVSS DVSS VDDD VDDD t365 sky130_fd_sc_hd__buf_1
Xt366 on366 DVSS DVSS VDDD VDDD t366 sky130_fd_sc_hd__buf_1
Xt367 on367 DVSS DVSS VDDD VDDD t367 sky130_fd_sc_hd__buf_1
Xt370 on370 DVSS DVSS VDDD VDDD t370 sky130_fd_sc_hd__buf_1
Xt371 on371 DVSS DVSS VDDD VDDD t371 sky130_fd_sc_hd__buf_1
Xt372 on372 DVSS DVSS VDDD VDDD t372 sky130_fd_sc_hd__buf_1
Xt373 on373 DVSS DVSS VDDD VDDD t373 sky130_fd_sc_hd__buf_1
Xt374 on374 DVSS DVSS VDDD VDDD t374 sky130_fd_sc_hd__buf_1
Xt375 on375 DVSS DVSS VDDD VDDD t375 sky130_fd_sc_hd__buf_1
Xt376 on376 DVSS DVSS VDDD VDDD t376 sky130_fd_sc_hd__buf_1
Xt377 on377 DVSS DVSS VDDD VDDD t377 sky130_fd_sc_hd__buf_1

Cw_t000 t000 DVSS 15f
Cw_t001 t001 DVSS 15f
Cw_t002 t002 DVSS 15f
Cw_t003 t003 DVSS 15f
Cw_t004 t004 DVSS 15f
Cw_t005 t005 DVSS 15f
Cw_t006 t006 DVSS 15f
Cw_t007 t007 DVSS 15f
Cw_t010 t010 DVSS 15f
Cw_t011 t011 DVSS 15f
Cw_t012 t012 DVSS 15f
Cw_t013 t013 DVSS 15f
Cw_t014 t014 DVSS 15f
Cw_t015 t015 DVSS 15f
Cw_t016 t016 DVSS 15f
Cw_t017 t017 DVSS 15f
Cw_t020 t020 DVSS 15f
Cw_t021 t021 DVSS 15f
Cw_t022 t022 DVSS 15f
Cw_t023 t023 DVSS 15f
Cw_t024 t024 DVSS 15f
Cw_t025 t025 DVSS 15f
Cw_t026 t026 DVSS 15f
Cw_t027 t027 DVSS 15f
Cw_t030 t030 DVSS 15f
Cw_t031 t031 DVSS 15f
Cw_t032 t032 DVSS 15f
Cw_t033 t033 DVSS 15f
Cw_t034 t034 DVSS 15f
Cw_t035 t035 DVSS 15f
Cw_t036 t036 DVSS 15f
Cw_t037 t037 DVSS 15f
Cw_t040 t040 DVSS 15f
Cw_t041 t041 DVSS 15f
Cw_t042 t042 DVSS 15f
Cw_t043 t043 DVSS 15f
Cw_t044 t044 DVSS 15f
Cw_t045 t045 DVSS 15f
Cw_t046 t046 DVSS 15f
Cw_t047 t047 DVSS 15f
Cw_t050 t050 DVSS 15f
Cw_t051 t051 DVSS 15f
Cw_t052 t052 DVSS 15f
Cw_t053 t053 DVSS 15f
Cw_t054 t054 DVSS 15f
Cw_t055 t055 DVSS 15f
Cw_t056 t056 DVSS 15f
Cw_t057 t057 DVSS 15f
Cw_t060 t060 DVSS 15f
Cw_t061 t061 DVSS 15f
Cw_t062 t062 DVSS 15f
Cw_t063 t063 DVSS 15f
Cw_t064 t064 DVSS 15f
Cw_t065 t065 DVSS 15f
Cw_t066 t066 DVSS 15f
Cw_t067 t067 DVSS 15f
Cw_t070 t070 DVSS 15f
Cw_t071 t071 DVSS 15f
Cw_t072 t072 DVSS 15f
Cw_t073 t073 DVSS 15f
Cw_t074 t074 DVSS 15f
Cw_t075 t075 DVSS 15f
Cw_t076 t076 DVSS 15f
Cw_t077 t077 DVSS 15f
Cw_t100 t100 DVSS 15f
Cw_t101 t101 DVSS 15f
Cw_t102 t102 DVSS 15f
Cw_t103 t103 DVSS 15f
Cw_t104 t104 DVSS 15f
Cw_t105 t105 DVSS 15f
Cw_t106 t106 DVSS 15f
Cw_t107 t107 DVSS 15f
Cw_t110 t110 DVSS 15f
Cw_t111 t111 DVSS 15f
Cw_t112 t112 DVSS 15f
Cw_t113 t113 DVSS 15f
Cw_t114 t114 DVSS 15f
Cw_t115 t115 DVSS 15f
Cw_t116 t116 DVSS 15f
Cw_t117 t117 DVSS 15f
Cw_t120 t120 DVSS 15f
Cw_t121 t121 DVSS 15f
Cw_t122 t122 DVSS 15f
Cw_t123 t123 DVSS 15f
Cw_t124 t124 DVSS 15f
Cw_t125 t125 DVSS 15f
Cw_t126 t126 DVSS 15f
Cw_t127 t127 DVSS 15f
Cw_t130 t130 DVSS 15f
Cw_t131 t131 DVSS 15f
Cw_t132 t132 DVSS 15f
Cw_t133 t133 DVSS 15f
Cw_t134 t134 DVSS 15f
Cw_t135 t135 DVSS 15f
Cw_t136 t136 DVSS 15f
Cw_t137 t137 DVSS 15f
Cw_t140 t140 DVSS 15f
Cw_t141 t141 DVSS 15f
Cw_t142 t142 DVSS 15f
Cw_t143 t143 DVSS 15f
Cw_t144 t144 DVSS 15f
Cw_t145 t145 DVSS 15f
Cw_t146 t146 DVSS 15f
Cw_t147 t147 DVSS 15f
Cw_t150 t150 DVSS 15f
Cw_t151 t151 DVSS 15f
Cw_t152 t152 DVSS 15f
Cw_t153 t153 DVSS 15f
Cw_t154 t154 DVSS 15f
Cw_t155 t155 DVSS 15f
Cw_t156 t156 DVSS 15f
Cw_t157 t157 DVSS 15f
Cw_t160 t160 DVSS 15f
Cw_t161 t161 DVSS 15f
Cw_t162 t162 DVSS 15f
Cw_t163 t163 DVSS 15f
Cw_t164 t164 DVSS 15f
Cw_t165 t165 DVSS 15f
Cw_t166 t166 DVSS 15f
Cw_t167 t167 DVSS 15f
Cw_t170 t170 DVSS 15f
Cw_t171 t171 DVSS 15f
Cw_t172 t172 DVSS 15f
Cw_t173 t173 DVSS 15f
Cw_t174 t174 DVSS 15f
Cw_t175 t175 DVSS 15f
Cw_t176 t176 DVSS 15f
Cw_t177 t177 DVSS 15f
Cw_t200 t200 DVSS 15f
Cw_t201 t201 DVSS 15f
Cw_t202 t202 DVSS 15f
Cw_t203 t203 DVSS 15f
Cw_t204 t204 DVSS 15f
Cw_t205 t205 DVSS 15f
Cw_t206 t206 DVSS 15f
Cw_t207 t207 DVSS 15f
Cw_t210 t210 DVSS 15f
Cw_t211 t211 DVSS 15f
Cw_t212 t212 DVSS 15f
Cw_t213 t213 DVSS 15f
Cw_t214 t214 DVSS 15f
Cw_t215 t215 DVSS 15f
Cw_t216 t216 DVSS 15f
Cw_t217 t217 DVSS 15f
Cw_t220 t220 DVSS 15f
Cw_t221 t221 DVSS 15f
Cw_t222 t222 DVSS 15f
Cw_t223 t223 DVSS 15f
Cw_t224 t224 DVSS 15f
Cw_t225 t225 DVSS 15f
Cw_t226 t226 DVSS 15f
Cw_t227 t227 DVSS 15f
Cw_t230 t230 DVSS 15f
Cw_t231 t231 DVSS 15f
Cw_t232 t232 DVSS 15f
Cw_t233 t233 DVSS 15f
Cw_t234 t234 DVSS 15f
Cw_t235 t235 DVSS 15f
Cw_t236 t236 DVSS 15f
Cw_t237 t237 DVSS 15f
Cw_t240 t240 DVSS 15f
Cw_t241 t241 DVSS 15f
Cw_t242 t242 DVSS 15f
Cw_t243 t243 DVSS 15f
Cw_t244 t244 DVSS 15f
Cw_t245 t245 DVSS 15f
Cw_t246 t246 DVSS 15f
Cw_t247 t247 DVSS 15f
Cw_t250 t250 DVSS 15f
Cw_t251 t251 DVSS 15f
Cw_t252 t252 DVSS 15f
Cw_t253 t253 DVSS 15f
Cw_t254 t254 DVSS 15f
Cw_t255 t255 DVSS 15f
Cw_t256 t256 DVSS 15f
Cw_t257 t257 DVSS 15f
Cw_t260 t260 DVSS 15f
Cw_t261 t261 DVSS 15f
Cw_t262 t262 DVSS 15f
Cw_t263 t263 DVSS 15f
Cw_t264 t264 DVSS 15f
Cw_t265 t265 DVSS 15f
Cw_t266 t266 DVSS 15f
Cw_t267 t267 DVSS 15f
Cw_t270 t270 DVSS 15f
Cw_t271 t271 DVSS 15f
Cw_t272 t272 DVSS 15f
Cw_t273 t273 DVSS 15f
Cw_t274 t274 DVSS 15f
Cw_t275 t275 DVSS 15f
Cw_t276 t276 DVSS 15f
Cw_t277 t277 DVSS 15f
Cw_t300 t300 DVSS 15f
Cw_t301 t301 DVSS 15f
Cw_t302 t302 DVSS 15f
Cw_t303 t303 DVSS 15f
Cw_t304 t304 DVSS 15f
Cw_t305 t305 DVSS 15f
Cw_t306 t306 DVSS 15f
Cw_t307 t307 DVSS 15f
Cw_t310 t310 DVSS 15f
Cw_t311 t311 DVSS 15f
Cw_t312 t312 DVSS 15f
Cw_t313 t313 DVSS 15f
Cw_t314 t314 DVSS 15f
Cw_t315 t315 DVSS 15f
Cw_t316 t316 DVSS 15f
Cw_t317 t317 DVSS 15f
Cw_t320 t320 DVSS 15f
Cw_t321 t321 DVSS 15f
Cw_t322 t322 DVSS 15f
Cw_t323 t323 DVSS 15f
Cw_t324 t324 DVSS 15f
Cw_t325 t325 DVSS 15f
Cw_t326 t326 DVSS 15f
Cw_t327 t327 DVSS 15f
Cw_t330 t330 DVSS 15f
Cw_t331 t331 DVSS 15f
Cw_t332 t332 DVSS 15f
Cw_t333 t333 DVSS 15f
Cw_t334 t334 DVSS 15f
Cw_t335 t335 DVSS 15f
Cw_t336 t336 DVSS 15f
Cw_t337 t337 DVSS 15f
Cw_t340 t340 DVSS 15f
Cw_t341 t341 DVSS 15f
Cw_t342 t342 DVSS 15f
Cw_t343 t343 DVSS 15f
Cw_t344 t344 DVSS 15f
Cw_t345 t345 DVSS 15f
Cw_t346 t346 DVSS 15f
Cw_t347 t347 DVSS 15f
Cw_t350 t350 DVSS 15f
Cw_t351 t351 DVSS 15f
Cw_t352 t352 DVSS 15f
Cw_t353 t353 DVSS 15f
Cw_t354 t354 DVSS 15f
Cw_t355 t355 DVSS 15f
Cw_t356 t356 DVSS 15f
Cw_t357 t357 DVSS 15f
Cw_t360 t360 DVSS 15f
Cw_t361 t361 DVSS 15f
Cw_t362 t362 DVSS 15f
Cw_t363 t363 DVSS 15f
Cw_t364 t364 DVSS 15f
Cw_t365 t365 DVSS 15f
Cw_t366 t366 DVSS 15f
Cw_t367 t367 DVSS 15f
Cw_t370 t370 DVSS 15f
Cw_t371 t371 DVSS 15f
Cw_t372 t372 DVSS 15f
Cw_t373 t373 DVSS 15f
Cw_t374 t374 DVSS 15f
Cw_t375 t375 DVSS 15f
Cw_t376 t376 DVSS 15f
Cw_t377 t377 DVSS 15f

.ends decoder_outputs
