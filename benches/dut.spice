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
.include ../spice/out_load.spice
.include ../spice/hohen_steer_core.spice
.include decoder_outputs.spice
.include decoder_cosim.spice


* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.2
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 0.2

* decoder output cells on a supply of their own, so that the core's DVDD is read alone
Vdcells dcells_src 0 {dvdd}
Rdcells dcells_src dcells 0.2

* tester's 2 uA sink, with its output resistance and the pin's capacitance
Iref iref 0 2u
Rref iref 0 1g
Cref iref 0 1p

* ------------------------------------------------------------------------------
* Pins driven through 50 Ohm
* ------------------------------------------------------------------------------

Rclk clk_src clk 50
Rrst rst_src rst_n 50
Vpsel0 psel0_src 0 {dvdd*(psel-2*floor(psel/2))}
Rpsel0 psel0_src psel0 50
Vpsel1 psel1_src 0 {dvdd*floor(psel/2)}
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

Xdecoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 psel0 psel1 dvdd 0
+ d000 d001 d002 d003 d004 d005 d006 d007 d010 d011 d012 d013 d014 d015 d016 d017 d020 d021 d022 d023 d024 d025 d026 d027 d030 d031 d032 d033 d034 d035 d036 d037 d040 d041 d042 d043 d044 d045 d046 d047 d050 d051 d052 d053 d054 d055 d056 d057 d060 d061 d062 d063 d064 d065 d066 d067 d070 d071 d072 d073 d074 d075 d076 d077 d100 d101 d102 d103 d104 d105 d106 d107 d110 d111 d112 d113 d114 d115 d116 d117 d120 d121 d122 d123 d124 d125 d126 d127 d130 d131 d132 d133 d134 d135 d136 d137 d140 d141 d142 d143 d144 d145 d146 d147 d150 d151 d152 d153 d154 d155 d156 d157 d160 d161 d162 d163 d164 d165 d166 d167 d170 d171 d172 d173 d174 d175 d176 d177 d200 d201 d202 d203 d204 d205 d206 d207 d210 d211 d212 d213 d214 d215 d216 d217 d220 d221 d222 d223 d224 d225 d226 d227 d230 d231 d232 d233 d234 d235 d236 d237 d240 d241 d242 d243 d244 d245 d246 d247 d250 d251 d252 d253 d254 d255 d256 d257 d260 d261 d262 d263 d264 d265 d266 d267 d270 d271 d272 d273 d274 d275 d276 d277 d300 d301 d302 d303 d304 d305 d306 d307 d310 d311 d312 d313 d314 d315 d316 d317 d320 d321 d322 d323 d324 d325 d326 d327 d330 d331 d332 d333 d334 d335 d336 d337 d340 d341 d342 d343 d344 d345 d346 d347 d350 d351 d352 d353 d354 d355 d356 d357 d360 d361 d362 d363 d364 d365 d366 d367 d370 d371 d372 d373 d374 d375 d376 d377
+ decoder_cosim

Xcells dcells 0
+ d000 d001 d002 d003 d004 d005 d006 d007 d010 d011 d012 d013 d014 d015 d016 d017 d020 d021 d022 d023 d024 d025 d026 d027 d030 d031 d032 d033 d034 d035 d036 d037 d040 d041 d042 d043 d044 d045 d046 d047 d050 d051 d052 d053 d054 d055 d056 d057 d060 d061 d062 d063 d064 d065 d066 d067 d070 d071 d072 d073 d074 d075 d076 d077 d100 d101 d102 d103 d104 d105 d106 d107 d110 d111 d112 d113 d114 d115 d116 d117 d120 d121 d122 d123 d124 d125 d126 d127 d130 d131 d132 d133 d134 d135 d136 d137 d140 d141 d142 d143 d144 d145 d146 d147 d150 d151 d152 d153 d154 d155 d156 d157 d160 d161 d162 d163 d164 d165 d166 d167 d170 d171 d172 d173 d174 d175 d176 d177 d200 d201 d202 d203 d204 d205 d206 d207 d210 d211 d212 d213 d214 d215 d216 d217 d220 d221 d222 d223 d224 d225 d226 d227 d230 d231 d232 d233 d234 d235 d236 d237 d240 d241 d242 d243 d244 d245 d246 d247 d250 d251 d252 d253 d254 d255 d256 d257 d260 d261 d262 d263 d264 d265 d266 d267 d270 d271 d272 d273 d274 d275 d276 d277 d300 d301 d302 d303 d304 d305 d306 d307 d310 d311 d312 d313 d314 d315 d316 d317 d320 d321 d322 d323 d324 d325 d326 d327 d330 d331 d332 d333 d334 d335 d336 d337 d340 d341 d342 d343 d344 d345 d346 d347 d350 d351 d352 d353 d354 d355 d356 d357 d360 d361 d362 d363 d364 d365 d366 d367 d370 d371 d372 d373 d374 d375 d376 d377
+ t000 t001 t002 t003 t004 t005 t006 t007 t010 t011 t012 t013 t014 t015 t016 t017 t020 t021 t022 t023 t024 t025 t026 t027 t030 t031 t032 t033 t034 t035 t036 t037 t040 t041 t042 t043 t044 t045 t046 t047 t050 t051 t052 t053 t054 t055 t056 t057 t060 t061 t062 t063 t064 t065 t066 t067 t070 t071 t072 t073 t074 t075 t076 t077 t100 t101 t102 t103 t104 t105 t106 t107 t110 t111 t112 t113 t114 t115 t116 t117 t120 t121 t122 t123 t124 t125 t126 t127 t130 t131 t132 t133 t134 t135 t136 t137 t140 t141 t142 t143 t144 t145 t146 t147 t150 t151 t152 t153 t154 t155 t156 t157 t160 t161 t162 t163 t164 t165 t166 t167 t170 t171 t172 t173 t174 t175 t176 t177 t200 t201 t202 t203 t204 t205 t206 t207 t210 t211 t212 t213 t214 t215 t216 t217 t220 t221 t222 t223 t224 t225 t226 t227 t230 t231 t232 t233 t234 t235 t236 t237 t240 t241 t242 t243 t244 t245 t246 t247 t250 t251 t252 t253 t254 t255 t256 t257 t260 t261 t262 t263 t264 t265 t266 t267 t270 t271 t272 t273 t274 t275 t276 t277 t300 t301 t302 t303 t304 t305 t306 t307 t310 t311 t312 t313 t314 t315 t316 t317 t320 t321 t322 t323 t324 t325 t326 t327 t330 t331 t332 t333 t334 t335 t336 t337 t340 t341 t342 t343 t344 t345 t346 t347 t350 t351 t352 t353 t354 t355 t356 t357 t360 t361 t362 t363 t364 t365 t366 t367 t370 t371 t372 t373 t374 t375 t376 t377
+ decoder_outputs

Xdut avdd 0 dvdd 0 clk iref outp outn
+ t000 t001 t002 t003 t004 t005 t006 t007 t010 t011 t012 t013 t014 t015 t016 t017 t020 t021 t022 t023 t024 t025 t026 t027 t030 t031 t032 t033 t034 t035 t036 t037 t040 t041 t042 t043 t044 t045 t046 t047 t050 t051 t052 t053 t054 t055 t056 t057 t060 t061 t062 t063 t064 t065 t066 t067 t070 t071 t072 t073 t074 t075 t076 t077 t100 t101 t102 t103 t104 t105 t106 t107 t110 t111 t112 t113 t114 t115 t116 t117 t120 t121 t122 t123 t124 t125 t126 t127 t130 t131 t132 t133 t134 t135 t136 t137 t140 t141 t142 t143 t144 t145 t146 t147 t150 t151 t152 t153 t154 t155 t156 t157 t160 t161 t162 t163 t164 t165 t166 t167 t170 t171 t172 t173 t174 t175 t176 t177 t200 t201 t202 t203 t204 t205 t206 t207 t210 t211 t212 t213 t214 t215 t216 t217 t220 t221 t222 t223 t224 t225 t226 t227 t230 t231 t232 t233 t234 t235 t236 t237 t240 t241 t242 t243 t244 t245 t246 t247 t250 t251 t252 t253 t254 t255 t256 t257 t260 t261 t262 t263 t264 t265 t266 t267 t270 t271 t272 t273 t274 t275 t276 t277 t300 t301 t302 t303 t304 t305 t306 t307 t310 t311 t312 t313 t314 t315 t316 t317 t320 t321 t322 t323 t324 t325 t326 t327 t330 t331 t332 t333 t334 t335 t336 t337 t340 t341 t342 t343 t344 t345 t346 t347 t350 t351 t352 t353 t354 t355 t356 t357 t360 t361 t362 t363 t364 t365 t366 t367 t370 t371 t372 t373 t374 t375 t376 t377
+ hohen_steer_core

* next stage, 1 pF a side
Cloadp outp 0 1p
Cloadn outn 0 1p
