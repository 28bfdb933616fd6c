* ------------------------------------------------------------------------------
* decoder_cosim.spice : decoder RTL in d_cosim with its bridges
* ------------------------------------------------------------------------------

.subckt decoder_cosim CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 PSEL0 PSEL1 VDDD DVSS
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

.model adc_in  adc_bridge (in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=100p fall_delay=100p)
.model dac_out dac_bridge (out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=100p t_fall=100p)
.model decoder d_cosim (simulation="$ROOT/build/cosim/hohen_steer_cosim.so" delay=100p)

* input cells and their pins, about 5 fF each
Cclk   CLK   DVSS 5f
Crst_n RST_N DVSS 5f
Cpsel0 PSEL0 DVSS 5f
Cpsel1 PSEL1 DVSS 5f
Cd0    D0    DVSS 5f
Cd1    D1    DVSS 5f
Cd2    D2    DVSS 5f
Cd3    D3    DVSS 5f
Cd4    D4    DVSS 5f
Cd5    D5    DVSS 5f
Cd6    D6    DVSS 5f
Cd7    D7    DVSS 5f

Ainputs [ CLK RST_N PSEL1 PSEL0 D7 D6 D5 D4 D3 D2 D1 D0 ]
+ [ clk_d rst_n_d psel1_d psel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ] adc_in

* output words 7 to 0, unit 255 first
Adecoder [ clk_d rst_n_d psel1_d psel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ]
+ [
+ on377_d on376_d on375_d on374_d on373_d on372_d on371_d on370_d on367_d on366_d on365_d on364_d
+ on363_d on362_d on361_d on360_d on357_d on356_d on355_d on354_d on353_d on352_d on351_d on350_d
+ on347_d on346_d on345_d on344_d on343_d on342_d on341_d on340_d on337_d on336_d on335_d on334_d
+ on333_d on332_d on331_d on330_d on327_d on326_d on325_d on324_d on323_d on322_d on321_d on320_d
+ on317_d on316_d on315_d on314_d on313_d on312_d on311_d on310_d on307_d on306_d on305_d on304_d
+ on303_d on302_d on301_d on300_d on277_d on276_d on275_d on274_d on273_d on272_d on271_d on270_d
+ on267_d on266_d on265_d on264_d on263_d on262_d on261_d on260_d on257_d on256_d on255_d on254_d
+ on253_d on252_d on251_d on250_d on247_d on246_d on245_d on244_d on243_d on242_d on241_d on240_d
+ on237_d on236_d on235_d on234_d on233_d on232_d on231_d on230_d on227_d on226_d on225_d on224_d
+ on223_d on222_d on221_d on220_d on217_d on216_d on215_d on214_d on213_d on212_d on211_d on210_d
+ on207_d on206_d on205_d on204_d on203_d on202_d on201_d on200_d on177_d on176_d on175_d on174_d
+ on173_d on172_d on171_d on170_d on167_d on166_d on165_d on164_d on163_d on162_d on161_d on160_d
+ on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d on147_d on146_d on145_d on144_d
+ on143_d on142_d on141_d on140_d on137_d on136_d on135_d on134_d on133_d on132_d on131_d on130_d
+ on127_d on126_d on125_d on124_d on123_d on122_d on121_d on120_d on117_d on116_d on115_d on114_d
+ on113_d on112_d on111_d on110_d on107_d on106_d on105_d on104_d on103_d on102_d on101_d on100_d
+ on077_d on076_d on075_d on074_d on073_d on072_d on071_d on070_d on067_d on066_d on065_d on064_d
+ on063_d on062_d on061_d on060_d on057_d on056_d on055_d on054_d on053_d on052_d on051_d on050_d
+ on047_d on046_d on045_d on044_d on043_d on042_d on041_d on040_d on037_d on036_d on035_d on034_d
+ on033_d on032_d on031_d on030_d on027_d on026_d on025_d on024_d on023_d on022_d on021_d on020_d
+ on017_d on016_d on015_d on014_d on013_d on012_d on011_d on010_d on007_d on006_d on005_d on004_d
+ on003_d on002_d on001_d on000_d ]
+ decoder

* one bridge a quadrant, since ngspice fails on a dac_bridge of 200 or more
Aoutputs3 [
+ on377_d on376_d on375_d on374_d on373_d on372_d on371_d on370_d on367_d on366_d on365_d on364_d
+ on363_d on362_d on361_d on360_d on357_d on356_d on355_d on354_d on353_d on352_d on351_d on350_d
+ on347_d on346_d on345_d on344_d on343_d on342_d on341_d on340_d on337_d on336_d on335_d on334_d
+ on333_d on332_d on331_d on330_d on327_d on326_d on325_d on324_d on323_d on322_d on321_d on320_d
+ on317_d on316_d on315_d on314_d on313_d on312_d on311_d on310_d on307_d on306_d on305_d on304_d
+ on303_d on302_d on301_d on300_d ]
+ [
+ on377 on376 on375 on374 on373 on372 on371 on370 on367 on366 on365 on364 on363 on362 on361 on360
+ on357 on356 on355 on354 on353 on352 on351 on350 on347 on346 on345 on344 on343 on342 on341 on340
+ on337 on336 on335 on334 on333 on332 on331 on330 on327 on326 on325 on324 on323 on322 on321 on320
+ on317 on316 on315 on314 on313 on312 on311 on310 on307 on306 on305 on304 on303 on302 on301 on300 ] dac_out
Aoutputs2 [
+ on277_d on276_d on275_d on274_d on273_d on272_d on271_d on270_d on267_d on266_d on265_d on264_d
+ on263_d on262_d on261_d on260_d on257_d on256_d on255_d on254_d on253_d on252_d on251_d on250_d
+ on247_d on246_d on245_d on244_d on243_d on242_d on241_d on240_d on237_d on236_d on235_d on234_d
+ on233_d on232_d on231_d on230_d on227_d on226_d on225_d on224_d on223_d on222_d on221_d on220_d
+ on217_d on216_d on215_d on214_d on213_d on212_d on211_d on210_d on207_d on206_d on205_d on204_d
+ on203_d on202_d on201_d on200_d ]
+ [
+ on277 on276 on275 on274 on273 on272 on271 on270 on267 on266 on265 on264 on263 on262 on261 on260
+ on257 on256 on255 on254 on253 on252 on251 on250 on247 on246 on245 on244 on243 on242 on241 on240
+ on237 on236 on235 on234 on233 on232 on231 on230 on227 on226 on225 on224 on223 on222 on221 on220
+ on217 on216 on215 on214 on213 on212 on211 on210 on207 on206 on205 on204 on203 on202 on201 on200 ] dac_out
Aoutputs1 [
+ on177_d on176_d on175_d on174_d on173_d on172_d on171_d on170_d on167_d on166_d on165_d on164_d
+ on163_d on162_d on161_d on160_d on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d
+ on147_d on146_d on145_d on144_d on143_d on142_d on141_d on140_d on137_d on136_d on135_d on134_d
+ on133_d on132_d on131_d on130_d on127_d on126_d on125_d on124_d on123_d on122_d on121_d on120_d
+ on117_d on116_d on115_d on114_d on113_d on112_d on111_d on110_d on107_d on106_d on105_d on104_d
+ on103_d on102_d on101_d on100_d ]
+ [
+ on177 on176 on175 on174 on173 on172 on171 on170 on167 on166 on165 on164 on163 on162 on161 on160
+ on157 on156 on155 on154 on153 on152 on151 on150 on147 on146 on145 on144 on143 on142 on141 on140
+ on137 on136 on135 on134 on133 on132 on131 on130 on127 on126 on125 on124 on123 on122 on121 on120
+ on117 on116 on115 on114 on113 on112 on111 on110 on107 on106 on105 on104 on103 on102 on101 on100 ] dac_out
Aoutputs0 [
+ on077_d on076_d on075_d on074_d on073_d on072_d on071_d on070_d on067_d on066_d on065_d on064_d
+ on063_d on062_d on061_d on060_d on057_d on056_d on055_d on054_d on053_d on052_d on051_d on050_d
+ on047_d on046_d on045_d on044_d on043_d on042_d on041_d on040_d on037_d on036_d on035_d on034_d
+ on033_d on032_d on031_d on030_d on027_d on026_d on025_d on024_d on023_d on022_d on021_d on020_d
+ on017_d on016_d on015_d on014_d on013_d on012_d on011_d on010_d on007_d on006_d on005_d on004_d
+ on003_d on002_d on001_d on000_d ]
+ [
+ on077 on076 on075 on074 on073 on072 on071 on070 on067 on066 on065 on064 on063 on062 on061 on060
+ on057 on056 on055 on054 on053 on052 on051 on050 on047 on046 on045 on044 on043 on042 on041 on040
+ on037 on036 on035 on034 on033 on032 on031 on030 on027 on026 on025 on024 on023 on022 on021 on020
+ on017 on016 on015 on014 on013 on012 on011 on010 on007 on006 on005 on004 on003 on002 on001 on000 ] dac_out

.ends decoder_cosim
