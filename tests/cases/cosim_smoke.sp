hohen-steer decoder through d_cosim, smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp : bench decoder subcircuit against the order table
* ------------------------------------------------------------------------------
* tests/test_cosim.py runs this deck in a folder that also holds
* cosim_smoke.vec and a copy of benches/decoder_cosim.spice with $ROOT filled in,
* and judges its output with python3 -m measure cosim.

.param dvdd = 1.8
.include decoder_cosim.spice

* ------------------------------------------------------------------------------
* Supply, clock and inputs
* ------------------------------------------------------------------------------

Vdvdd vddd 0 {dvdd}

* Every input comes from the bench through 50 Ohm into an estimated 20 fF of
* pin and wire, with 100 ps edges.
Vclk clk_source 0 PULSE(0 {dvdd} 10n 100p 100p 9.9n 20n)
Rclk clk_source clk 50
Cclk clk 0 20f

.model vectors d_source (input_file="cosim_smoke.vec")
.model drive dac_bridge (out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=100p t_fall=100p)
Avectors [ rst_n_v psel1_v psel0_v d7_v d6_v d5_v d4_v d3_v d2_v d1_v d0_v ] vectors
Adrive [ rst_n_v psel1_v psel0_v d7_v d6_v d5_v d4_v d3_v d2_v d1_v d0_v ]
+ [ rst_n_source psel1_source psel0_source d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source ]
+ drive

Rrst_n rst_n_source rst_n 50
Rpsel1 psel1_source psel1 50
Rpsel0 psel0_source psel0 50
Rd7    d7_source    d7    50
Rd6    d6_source    d6    50
Rd5    d5_source    d5    50
Rd4    d4_source    d4    50
Rd3    d3_source    d3    50
Rd2    d2_source    d2    50
Rd1    d1_source    d1    50
Rd0    d0_source    d0    50
Crst_n rst_n 0 20f
Cpsel1 psel1 0 20f
Cpsel0 psel0 0 20f
Cd7    d7    0 20f
Cd6    d6    0 20f
Cd5    d5    0 20f
Cd4    d4    0 20f
Cd3    d3    0 20f
Cd2    d2    0 20f
Cd1    d1    0 20f
Cd0    d0    0 20f

* ------------------------------------------------------------------------------
* Decoder, as the whole bench instantiates it
* ------------------------------------------------------------------------------

Xdecoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 psel0 psel1 vddd 0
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
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save vddd clk rst_n psel1 psel0 d7 d6 d5 d4 d3 d2 d1 d0
foreach q 0 1 2 3
  foreach r 0 1 2 3 4 5 6 7
    foreach c 0 1 2 3 4 5 6 7
      save on{$q}{$r}{$c}
    end
  end
end
* 303 cycles: the waveform is written on a 1 ns grid, which the measurement's
* sampling instants (1 ns before and 8 ns after each rising edge) fall on
option interp
tran 1n 6060n
wrdata cosim_smoke.txt all
quit
.endc

.end
