* ------------------------------------------------------------------------------
* dut.spice : whole DAC with its decoder, supplies and loads
* ------------------------------------------------------------------------------

.include ../spice/rs_driver.spice
.include ../spice/rs_latch.spice
.include ../spice/switch_pair.spice
.include ../spice/steer_row.spice
.include ../spice/steer_quadrant.spice
.include ../spice/unit_source.spice
.include ../spice/unit_row.spice
.include ../spice/unit_quadrant.spice
.include ../spice/unit_array.spice
.include ../spice/bias_gen.spice
.include ../spice/gate_low_gen.spice
.include ../spice/out_load.spice
.include ../spice/ground_damper.spice
.include ../spice/hohen_steer_core.spice
.include decoder_outputs.spice
.include decoder_cosim.spice

* XSPICE bridges would otherwise cut trtol to 1 and the time step with it. With
* reltol at 1e-4, 15 still bounds the truncation error tighter than ngspice's
* own defaults (7 with 1e-3) and takes about a quarter fewer time points than 7.
* 20 stopped the whole run at ss under patterns 1 and 2 with "Timestep too small"
* at 130.1 ns, where 7 and 15 ran through (design note "Run time under the
* stated supply environment").
.option xtrtol=15
.options klu

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* tester's 2 uA sink, with its output resistance and the pin's capacitance
Iref iref 0 2u
Rref iref 0 1g
Cref iref 0 1p

* ------------------------------------------------------------------------------
* Pins driven through 50 Ohm
* ------------------------------------------------------------------------------

* The tile's logic drives the clock, reset, pattern and code pins from the same
* die, so their sources stand on DVSS and their return current stays on the chip.

Rclk clk_src clk 50
Rrst rst_src rst_n 50
Vpsel0 psel0_src dvss {dvdd*(psel-2*floor(psel/2))}
Rpsel0 psel0_src psel0 50
Vpsel1 psel1_src dvss {dvdd*floor(psel/2)}
Rpsel1 psel1_src psel1 50
Rd0 d0_src d0 50
Rd1 d1_src d1 50
Rd2 d2_src d2 50
Rd3 d3_src d3 50
Rd4 d4_src d4 50
Rd5 d5_src d5 50
Rd6 d6_src d6 50
Rd7 d7_src d7 50

* ------------------------------------------------------------------------------
* Decoder, its output cells and the analog top
* ------------------------------------------------------------------------------

Xdecoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 psel0 psel1 vddd dvss
+ on000 on001 on002 on003 on004 on005 on006 on007 on010 on011 on012 on013 on014 on015 on016 on017
+ on020 on021 on022 on023 on024 on025 on026 on027 on030 on031 on032 on033 on034 on035 on036 on037
+ on040 on041 on042 on043 on044 on045 on046 on047 on050 on051 on052 on053 on054 on055 on056 on057
+ on060 on061 on062 on063 on064 on065 on066 on067 on070 on071 on072 on073 on074 on075 on076 on077
+ on100 on101 on102 on103 on104 on105 on106 on107 on110 on111 on112 on113 on114 on115 on116 on117
+ on120 on121 on122 on123 on124 on125 on126 on127 on130 on131 on132 on133 on134 on135 on136 on137
+ on140 on141 on142 on143 on144 on145 on146 on147 on150 on151 on152 on153 on154 on155 on156 on157
+ on160 on161 on162 on163 on164 on165 on166 on167 on170 on171 on172 on173 on174 on175 on176 on177
+ on200 on201 on202 on203 on204 on205 on206 on207 on210 on211 on212 on213 on214 on215 on216 on217
+ on220 on221 on222 on223 on224 on225 on226 on227 on230 on231 on232 on233 on234 on235 on236 on237
+ on240 on241 on242 on243 on244 on245 on246 on247 on250 on251 on252 on253 on254 on255 on256 on257
+ on260 on261 on262 on263 on264 on265 on266 on267 on270 on271 on272 on273 on274 on275 on276 on277
+ on300 on301 on302 on303 on304 on305 on306 on307 on310 on311 on312 on313 on314 on315 on316 on317
+ on320 on321 on322 on323 on324 on325 on326 on327 on330 on331 on332 on333 on334 on335 on336 on337
+ on340 on341 on342 on343 on344 on345 on346 on347 on350 on351 on352 on353 on354 on355 on356 on357
+ on360 on361 on362 on363 on364 on365 on366 on367 on370 on371 on372 on373 on374 on375 on376 on377
+ decoder_cosim

Xcells dcells dvss
+ on000 on001 on002 on003 on004 on005 on006 on007 on010 on011 on012 on013 on014 on015 on016 on017
+ on020 on021 on022 on023 on024 on025 on026 on027 on030 on031 on032 on033 on034 on035 on036 on037
+ on040 on041 on042 on043 on044 on045 on046 on047 on050 on051 on052 on053 on054 on055 on056 on057
+ on060 on061 on062 on063 on064 on065 on066 on067 on070 on071 on072 on073 on074 on075 on076 on077
+ on100 on101 on102 on103 on104 on105 on106 on107 on110 on111 on112 on113 on114 on115 on116 on117
+ on120 on121 on122 on123 on124 on125 on126 on127 on130 on131 on132 on133 on134 on135 on136 on137
+ on140 on141 on142 on143 on144 on145 on146 on147 on150 on151 on152 on153 on154 on155 on156 on157
+ on160 on161 on162 on163 on164 on165 on166 on167 on170 on171 on172 on173 on174 on175 on176 on177
+ on200 on201 on202 on203 on204 on205 on206 on207 on210 on211 on212 on213 on214 on215 on216 on217
+ on220 on221 on222 on223 on224 on225 on226 on227 on230 on231 on232 on233 on234 on235 on236 on237
+ on240 on241 on242 on243 on244 on245 on246 on247 on250 on251 on252 on253 on254 on255 on256 on257
+ on260 on261 on262 on263 on264 on265 on266 on267 on270 on271 on272 on273 on274 on275 on276 on277
+ on300 on301 on302 on303 on304 on305 on306 on307 on310 on311 on312 on313 on314 on315 on316 on317
+ on320 on321 on322 on323 on324 on325 on326 on327 on330 on331 on332 on333 on334 on335 on336 on337
+ on340 on341 on342 on343 on344 on345 on346 on347 on350 on351 on352 on353 on354 on355 on356 on357
+ on360 on361 on362 on363 on364 on365 on366 on367 on370 on371 on372 on373 on374 on375 on376 on377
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
+ decoder_outputs

Xdut avdd avss vddd dvss clk iref outp outn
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
+ hohen_steer_core

* next stage, 1 pF a side, on the tile's analog ground
Cloadp outp avss 1p
Cloadn outn avss 1p
