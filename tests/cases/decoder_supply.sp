hohen-steer decoder supply draw, charge per clock edge
* ------------------------------------------------------------------------------
* decoder_supply.sp : decoder supply draw against its edges
* ------------------------------------------------------------------------------
* tests/test_decoder_supply.py runs this deck in a folder that also holds a copy
* of benches/decoder_cosim.spice with $ROOT filled in and dvdd set below.

.param dvdd = 1.8
.include decoder_cosim.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

* Only the decoder's supply load draws from this source.
Vdvdd vddd 0 {dvdd}

* The clock runs two cycles, stops high for 70 ns and low for 50 ns, then runs
* one more cycle.
Vclk clk_source 0 PWL(0 0 10n 0 10.1n {dvdd} 20n {dvdd} 20.1n 0 30n 0 30.1n {dvdd}
+ 100n {dvdd} 100.1n 0 150n 0 150.1n {dvdd} 160n {dvdd} 160.1n 0)
Rclk clk_source clk 50
Cclk clk 0 20f

* ------------------------------------------------------------------------------
* Decoder, held in reset
* ------------------------------------------------------------------------------

Xdecoder clk 0 0 0 0 0 0 0 0 0 0 0 vddd 0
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

* ------------------------------------------------------------------------------
* Charge in each window
* ------------------------------------------------------------------------------

* The draw rises with the clock's edge in about 40 ps and decays with a time
* constant of about 0.22 ns. With an ideal supply nothing else here limits the
* time step, so a maximum step of 10 ps is set; the measured charge is then
* within 0.02 % of decoder_ceff*dvdd from the second edge on, and 0.17 % over
* it at the first.
.tran 0.5n 200n 0 10p

.meas tran charge_rise1   integ i(vdvdd) from=5n   to=15n
.meas tran charge_fall1   integ i(vdvdd) from=15n  to=25n
.meas tran charge_rise2   integ i(vdvdd) from=25n  to=35n
.meas tran charge_high    integ i(vdvdd) from=35n  to=95n
.meas tran charge_fall2   integ i(vdvdd) from=95n  to=105n
.meas tran charge_low     integ i(vdvdd) from=105n to=145n
.meas tran charge_rise3   integ i(vdvdd) from=145n to=155n
.meas tran charge_fall3   integ i(vdvdd) from=155n to=200n

.end
