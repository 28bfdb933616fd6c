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

* ------------------------------------------------------------------------------
* Supply draw of the logic
* ------------------------------------------------------------------------------

* d_cosim draws no current, so the logic's switching charge, decoder_ceff times
* DVDD, is drawn here from VDDD into DVSS at every rising edge of CLK. CLK
* against DVSS passes a smooth step s from 0 to 1 between 0.3 and 0.7 DVDD, and
* x follows s through a first-order lag of time constant decoder_tau. The draw
* is decoder_ceff*dvdd/decoder_tau times (s - x) where s leads, which is the
* rate at which x rises: its charge over a rising edge is decoder_ceff*dvdd
* whatever the edge's shape, since x rises from 0 to 1. On a falling edge s
* falls first and the draw stays zero. decoder_tau is decoder_edge over ln 2,
* so that the draw's half-height width is about the output transition time. It
* follows an irregular clock. The draw reads only analog nodes: a draw read
* from bridge ramps stopped whole runs with Timestep too small (design note
* "Whole-circuit runs stopped by the decoder's supply load"). The cells that
* drive the outputs are left out, because decoder_outputs.spice draws their
* charge on a pin of its own. The power bench reads the draw on Vsupply.

* OpenSTA on the routed netlist of flow/config.mk (6_final.v and its SPEF,
* flow run at b835cd6), tt, from python3 -m measure decoder-supply build/power
.param decoder_ceff = 2.0917e-12
.param decoder_edge = 1.5539e-10

.param decoder_tau = {decoder_edge/0.693147}

* x is held by a 1 pF capacitor charged by (s - x) / decoder_tau times 1 pF
Bclock_phase clock_phase 0 V = min(max((v(CLK) - v(DVSS))*{2.5/dvdd} - 0.75, 0), 1)
Bclock_step  clock_step  0 V = v(clock_phase)*v(clock_phase)*(3 - 2*v(clock_phase))
Gclock_lag   0 clock_lag clock_step clock_lag {1p/decoder_tau}
Cclock_lag   clock_lag 0 1p
Vsupply VDDD supply_tap 0
Bsupply supply_tap DVSS I = {decoder_ceff*dvdd/decoder_tau} * max(v(clock_step) - v(clock_lag), 0)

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
+ on377_b on376_b on375_b on374_b on373_b on372_b on371_b on370_b
+ on367_b on366_b on365_b on364_b on363_b on362_b on361_b on360_b
+ on357_b on356_b on355_b on354_b on353_b on352_b on351_b on350_b
+ on347_b on346_b on345_b on344_b on343_b on342_b on341_b on340_b
+ on337_b on336_b on335_b on334_b on333_b on332_b on331_b on330_b
+ on327_b on326_b on325_b on324_b on323_b on322_b on321_b on320_b
+ on317_b on316_b on315_b on314_b on313_b on312_b on311_b on310_b
+ on307_b on306_b on305_b on304_b on303_b on302_b on301_b on300_b ] dac_out
Aoutputs2 [
+ on277_d on276_d on275_d on274_d on273_d on272_d on271_d on270_d on267_d on266_d on265_d on264_d
+ on263_d on262_d on261_d on260_d on257_d on256_d on255_d on254_d on253_d on252_d on251_d on250_d
+ on247_d on246_d on245_d on244_d on243_d on242_d on241_d on240_d on237_d on236_d on235_d on234_d
+ on233_d on232_d on231_d on230_d on227_d on226_d on225_d on224_d on223_d on222_d on221_d on220_d
+ on217_d on216_d on215_d on214_d on213_d on212_d on211_d on210_d on207_d on206_d on205_d on204_d
+ on203_d on202_d on201_d on200_d ]
+ [
+ on277_b on276_b on275_b on274_b on273_b on272_b on271_b on270_b
+ on267_b on266_b on265_b on264_b on263_b on262_b on261_b on260_b
+ on257_b on256_b on255_b on254_b on253_b on252_b on251_b on250_b
+ on247_b on246_b on245_b on244_b on243_b on242_b on241_b on240_b
+ on237_b on236_b on235_b on234_b on233_b on232_b on231_b on230_b
+ on227_b on226_b on225_b on224_b on223_b on222_b on221_b on220_b
+ on217_b on216_b on215_b on214_b on213_b on212_b on211_b on210_b
+ on207_b on206_b on205_b on204_b on203_b on202_b on201_b on200_b ] dac_out
Aoutputs1 [
+ on177_d on176_d on175_d on174_d on173_d on172_d on171_d on170_d on167_d on166_d on165_d on164_d
+ on163_d on162_d on161_d on160_d on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d
+ on147_d on146_d on145_d on144_d on143_d on142_d on141_d on140_d on137_d on136_d on135_d on134_d
+ on133_d on132_d on131_d on130_d on127_d on126_d on125_d on124_d on123_d on122_d on121_d on120_d
+ on117_d on116_d on115_d on114_d on113_d on112_d on111_d on110_d on107_d on106_d on105_d on104_d
+ on103_d on102_d on101_d on100_d ]
+ [
+ on177_b on176_b on175_b on174_b on173_b on172_b on171_b on170_b
+ on167_b on166_b on165_b on164_b on163_b on162_b on161_b on160_b
+ on157_b on156_b on155_b on154_b on153_b on152_b on151_b on150_b
+ on147_b on146_b on145_b on144_b on143_b on142_b on141_b on140_b
+ on137_b on136_b on135_b on134_b on133_b on132_b on131_b on130_b
+ on127_b on126_b on125_b on124_b on123_b on122_b on121_b on120_b
+ on117_b on116_b on115_b on114_b on113_b on112_b on111_b on110_b
+ on107_b on106_b on105_b on104_b on103_b on102_b on101_b on100_b ] dac_out
Aoutputs0 [
+ on077_d on076_d on075_d on074_d on073_d on072_d on071_d on070_d on067_d on066_d on065_d on064_d
+ on063_d on062_d on061_d on060_d on057_d on056_d on055_d on054_d on053_d on052_d on051_d on050_d
+ on047_d on046_d on045_d on044_d on043_d on042_d on041_d on040_d on037_d on036_d on035_d on034_d
+ on033_d on032_d on031_d on030_d on027_d on026_d on025_d on024_d on023_d on022_d on021_d on020_d
+ on017_d on016_d on015_d on014_d on013_d on012_d on011_d on010_d on007_d on006_d on005_d on004_d
+ on003_d on002_d on001_d on000_d ]
+ [
+ on077_b on076_b on075_b on074_b on073_b on072_b on071_b on070_b
+ on067_b on066_b on065_b on064_b on063_b on062_b on061_b on060_b
+ on057_b on056_b on055_b on054_b on053_b on052_b on051_b on050_b
+ on047_b on046_b on045_b on044_b on043_b on042_b on041_b on040_b
+ on037_b on036_b on035_b on034_b on033_b on032_b on031_b on030_b
+ on027_b on026_b on025_b on024_b on023_b on022_b on021_b on020_b
+ on017_b on016_b on015_b on014_b on013_b on012_b on011_b on010_b
+ on007_b on006_b on005_b on004_b on003_b on002_b on001_b on000_b ] dac_out

* Each bridge gives 0 or DVDD against bench ground. The decoder sits on the
* logic grid, so each level is set above DVSS here, and the input charge of its
* output cell returns through the chip's DVSS, not through the board. The 2 kOhm
* is an estimate of the on-resistance of the decoder's last gate; without it
* the first time point at ss fails in the settling bench. The 1 MOhm loads each
* bridge's own node, which the E source only senses: left floating, it kept the
* settling bench at ss short of 20 us after 12 min of analysis, against 145 s
* with the load (design note "Run time under the stated supply environment").
Elevel_on000 on000_e DVSS on000_b 0 1
Rbridge_on000 on000_b 0 1meg
Rlevel_on000 on000_e on000 2k
Elevel_on001 on001_e DVSS on001_b 0 1
Rbridge_on001 on001_b 0 1meg
Rlevel_on001 on001_e on001 2k
Elevel_on002 on002_e DVSS on002_b 0 1
Rbridge_on002 on002_b 0 1meg
Rlevel_on002 on002_e on002 2k
Elevel_on003 on003_e DVSS on003_b 0 1
Rbridge_on003 on003_b 0 1meg
Rlevel_on003 on003_e on003 2k
Elevel_on004 on004_e DVSS on004_b 0 1
Rbridge_on004 on004_b 0 1meg
Rlevel_on004 on004_e on004 2k
Elevel_on005 on005_e DVSS on005_b 0 1
Rbridge_on005 on005_b 0 1meg
Rlevel_on005 on005_e on005 2k
Elevel_on006 on006_e DVSS on006_b 0 1
Rbridge_on006 on006_b 0 1meg
Rlevel_on006 on006_e on006 2k
Elevel_on007 on007_e DVSS on007_b 0 1
Rbridge_on007 on007_b 0 1meg
Rlevel_on007 on007_e on007 2k
Elevel_on010 on010_e DVSS on010_b 0 1
Rbridge_on010 on010_b 0 1meg
Rlevel_on010 on010_e on010 2k
Elevel_on011 on011_e DVSS on011_b 0 1
Rbridge_on011 on011_b 0 1meg
Rlevel_on011 on011_e on011 2k
Elevel_on012 on012_e DVSS on012_b 0 1
Rbridge_on012 on012_b 0 1meg
Rlevel_on012 on012_e on012 2k
Elevel_on013 on013_e DVSS on013_b 0 1
Rbridge_on013 on013_b 0 1meg
Rlevel_on013 on013_e on013 2k
Elevel_on014 on014_e DVSS on014_b 0 1
Rbridge_on014 on014_b 0 1meg
Rlevel_on014 on014_e on014 2k
Elevel_on015 on015_e DVSS on015_b 0 1
Rbridge_on015 on015_b 0 1meg
Rlevel_on015 on015_e on015 2k
Elevel_on016 on016_e DVSS on016_b 0 1
Rbridge_on016 on016_b 0 1meg
Rlevel_on016 on016_e on016 2k
Elevel_on017 on017_e DVSS on017_b 0 1
Rbridge_on017 on017_b 0 1meg
Rlevel_on017 on017_e on017 2k
Elevel_on020 on020_e DVSS on020_b 0 1
Rbridge_on020 on020_b 0 1meg
Rlevel_on020 on020_e on020 2k
Elevel_on021 on021_e DVSS on021_b 0 1
Rbridge_on021 on021_b 0 1meg
Rlevel_on021 on021_e on021 2k
Elevel_on022 on022_e DVSS on022_b 0 1
Rbridge_on022 on022_b 0 1meg
Rlevel_on022 on022_e on022 2k
Elevel_on023 on023_e DVSS on023_b 0 1
Rbridge_on023 on023_b 0 1meg
Rlevel_on023 on023_e on023 2k
Elevel_on024 on024_e DVSS on024_b 0 1
Rbridge_on024 on024_b 0 1meg
Rlevel_on024 on024_e on024 2k
Elevel_on025 on025_e DVSS on025_b 0 1
Rbridge_on025 on025_b 0 1meg
Rlevel_on025 on025_e on025 2k
Elevel_on026 on026_e DVSS on026_b 0 1
Rbridge_on026 on026_b 0 1meg
Rlevel_on026 on026_e on026 2k
Elevel_on027 on027_e DVSS on027_b 0 1
Rbridge_on027 on027_b 0 1meg
Rlevel_on027 on027_e on027 2k
Elevel_on030 on030_e DVSS on030_b 0 1
Rbridge_on030 on030_b 0 1meg
Rlevel_on030 on030_e on030 2k
Elevel_on031 on031_e DVSS on031_b 0 1
Rbridge_on031 on031_b 0 1meg
Rlevel_on031 on031_e on031 2k
Elevel_on032 on032_e DVSS on032_b 0 1
Rbridge_on032 on032_b 0 1meg
Rlevel_on032 on032_e on032 2k
Elevel_on033 on033_e DVSS on033_b 0 1
Rbridge_on033 on033_b 0 1meg
Rlevel_on033 on033_e on033 2k
Elevel_on034 on034_e DVSS on034_b 0 1
Rbridge_on034 on034_b 0 1meg
Rlevel_on034 on034_e on034 2k
Elevel_on035 on035_e DVSS on035_b 0 1
Rbridge_on035 on035_b 0 1meg
Rlevel_on035 on035_e on035 2k
Elevel_on036 on036_e DVSS on036_b 0 1
Rbridge_on036 on036_b 0 1meg
Rlevel_on036 on036_e on036 2k
Elevel_on037 on037_e DVSS on037_b 0 1
Rbridge_on037 on037_b 0 1meg
Rlevel_on037 on037_e on037 2k
Elevel_on040 on040_e DVSS on040_b 0 1
Rbridge_on040 on040_b 0 1meg
Rlevel_on040 on040_e on040 2k
Elevel_on041 on041_e DVSS on041_b 0 1
Rbridge_on041 on041_b 0 1meg
Rlevel_on041 on041_e on041 2k
Elevel_on042 on042_e DVSS on042_b 0 1
Rbridge_on042 on042_b 0 1meg
Rlevel_on042 on042_e on042 2k
Elevel_on043 on043_e DVSS on043_b 0 1
Rbridge_on043 on043_b 0 1meg
Rlevel_on043 on043_e on043 2k
Elevel_on044 on044_e DVSS on044_b 0 1
Rbridge_on044 on044_b 0 1meg
Rlevel_on044 on044_e on044 2k
Elevel_on045 on045_e DVSS on045_b 0 1
Rbridge_on045 on045_b 0 1meg
Rlevel_on045 on045_e on045 2k
Elevel_on046 on046_e DVSS on046_b 0 1
Rbridge_on046 on046_b 0 1meg
Rlevel_on046 on046_e on046 2k
Elevel_on047 on047_e DVSS on047_b 0 1
Rbridge_on047 on047_b 0 1meg
Rlevel_on047 on047_e on047 2k
Elevel_on050 on050_e DVSS on050_b 0 1
Rbridge_on050 on050_b 0 1meg
Rlevel_on050 on050_e on050 2k
Elevel_on051 on051_e DVSS on051_b 0 1
Rbridge_on051 on051_b 0 1meg
Rlevel_on051 on051_e on051 2k
Elevel_on052 on052_e DVSS on052_b 0 1
Rbridge_on052 on052_b 0 1meg
Rlevel_on052 on052_e on052 2k
Elevel_on053 on053_e DVSS on053_b 0 1
Rbridge_on053 on053_b 0 1meg
Rlevel_on053 on053_e on053 2k
Elevel_on054 on054_e DVSS on054_b 0 1
Rbridge_on054 on054_b 0 1meg
Rlevel_on054 on054_e on054 2k
Elevel_on055 on055_e DVSS on055_b 0 1
Rbridge_on055 on055_b 0 1meg
Rlevel_on055 on055_e on055 2k
Elevel_on056 on056_e DVSS on056_b 0 1
Rbridge_on056 on056_b 0 1meg
Rlevel_on056 on056_e on056 2k
Elevel_on057 on057_e DVSS on057_b 0 1
Rbridge_on057 on057_b 0 1meg
Rlevel_on057 on057_e on057 2k
Elevel_on060 on060_e DVSS on060_b 0 1
Rbridge_on060 on060_b 0 1meg
Rlevel_on060 on060_e on060 2k
Elevel_on061 on061_e DVSS on061_b 0 1
Rbridge_on061 on061_b 0 1meg
Rlevel_on061 on061_e on061 2k
Elevel_on062 on062_e DVSS on062_b 0 1
Rbridge_on062 on062_b 0 1meg
Rlevel_on062 on062_e on062 2k
Elevel_on063 on063_e DVSS on063_b 0 1
Rbridge_on063 on063_b 0 1meg
Rlevel_on063 on063_e on063 2k
Elevel_on064 on064_e DVSS on064_b 0 1
Rbridge_on064 on064_b 0 1meg
Rlevel_on064 on064_e on064 2k
Elevel_on065 on065_e DVSS on065_b 0 1
Rbridge_on065 on065_b 0 1meg
Rlevel_on065 on065_e on065 2k
Elevel_on066 on066_e DVSS on066_b 0 1
Rbridge_on066 on066_b 0 1meg
Rlevel_on066 on066_e on066 2k
Elevel_on067 on067_e DVSS on067_b 0 1
Rbridge_on067 on067_b 0 1meg
Rlevel_on067 on067_e on067 2k
Elevel_on070 on070_e DVSS on070_b 0 1
Rbridge_on070 on070_b 0 1meg
Rlevel_on070 on070_e on070 2k
Elevel_on071 on071_e DVSS on071_b 0 1
Rbridge_on071 on071_b 0 1meg
Rlevel_on071 on071_e on071 2k
Elevel_on072 on072_e DVSS on072_b 0 1
Rbridge_on072 on072_b 0 1meg
Rlevel_on072 on072_e on072 2k
Elevel_on073 on073_e DVSS on073_b 0 1
Rbridge_on073 on073_b 0 1meg
Rlevel_on073 on073_e on073 2k
Elevel_on074 on074_e DVSS on074_b 0 1
Rbridge_on074 on074_b 0 1meg
Rlevel_on074 on074_e on074 2k
Elevel_on075 on075_e DVSS on075_b 0 1
Rbridge_on075 on075_b 0 1meg
Rlevel_on075 on075_e on075 2k
Elevel_on076 on076_e DVSS on076_b 0 1
Rbridge_on076 on076_b 0 1meg
Rlevel_on076 on076_e on076 2k
Elevel_on077 on077_e DVSS on077_b 0 1
Rbridge_on077 on077_b 0 1meg
Rlevel_on077 on077_e on077 2k
Elevel_on100 on100_e DVSS on100_b 0 1
Rbridge_on100 on100_b 0 1meg
Rlevel_on100 on100_e on100 2k
Elevel_on101 on101_e DVSS on101_b 0 1
Rbridge_on101 on101_b 0 1meg
Rlevel_on101 on101_e on101 2k
Elevel_on102 on102_e DVSS on102_b 0 1
Rbridge_on102 on102_b 0 1meg
Rlevel_on102 on102_e on102 2k
Elevel_on103 on103_e DVSS on103_b 0 1
Rbridge_on103 on103_b 0 1meg
Rlevel_on103 on103_e on103 2k
Elevel_on104 on104_e DVSS on104_b 0 1
Rbridge_on104 on104_b 0 1meg
Rlevel_on104 on104_e on104 2k
Elevel_on105 on105_e DVSS on105_b 0 1
Rbridge_on105 on105_b 0 1meg
Rlevel_on105 on105_e on105 2k
Elevel_on106 on106_e DVSS on106_b 0 1
Rbridge_on106 on106_b 0 1meg
Rlevel_on106 on106_e on106 2k
Elevel_on107 on107_e DVSS on107_b 0 1
Rbridge_on107 on107_b 0 1meg
Rlevel_on107 on107_e on107 2k
Elevel_on110 on110_e DVSS on110_b 0 1
Rbridge_on110 on110_b 0 1meg
Rlevel_on110 on110_e on110 2k
Elevel_on111 on111_e DVSS on111_b 0 1
Rbridge_on111 on111_b 0 1meg
Rlevel_on111 on111_e on111 2k
Elevel_on112 on112_e DVSS on112_b 0 1
Rbridge_on112 on112_b 0 1meg
Rlevel_on112 on112_e on112 2k
Elevel_on113 on113_e DVSS on113_b 0 1
Rbridge_on113 on113_b 0 1meg
Rlevel_on113 on113_e on113 2k
Elevel_on114 on114_e DVSS on114_b 0 1
Rbridge_on114 on114_b 0 1meg
Rlevel_on114 on114_e on114 2k
Elevel_on115 on115_e DVSS on115_b 0 1
Rbridge_on115 on115_b 0 1meg
Rlevel_on115 on115_e on115 2k
Elevel_on116 on116_e DVSS on116_b 0 1
Rbridge_on116 on116_b 0 1meg
Rlevel_on116 on116_e on116 2k
Elevel_on117 on117_e DVSS on117_b 0 1
Rbridge_on117 on117_b 0 1meg
Rlevel_on117 on117_e on117 2k
Elevel_on120 on120_e DVSS on120_b 0 1
Rbridge_on120 on120_b 0 1meg
Rlevel_on120 on120_e on120 2k
Elevel_on121 on121_e DVSS on121_b 0 1
Rbridge_on121 on121_b 0 1meg
Rlevel_on121 on121_e on121 2k
Elevel_on122 on122_e DVSS on122_b 0 1
Rbridge_on122 on122_b 0 1meg
Rlevel_on122 on122_e on122 2k
Elevel_on123 on123_e DVSS on123_b 0 1
Rbridge_on123 on123_b 0 1meg
Rlevel_on123 on123_e on123 2k
Elevel_on124 on124_e DVSS on124_b 0 1
Rbridge_on124 on124_b 0 1meg
Rlevel_on124 on124_e on124 2k
Elevel_on125 on125_e DVSS on125_b 0 1
Rbridge_on125 on125_b 0 1meg
Rlevel_on125 on125_e on125 2k
Elevel_on126 on126_e DVSS on126_b 0 1
Rbridge_on126 on126_b 0 1meg
Rlevel_on126 on126_e on126 2k
Elevel_on127 on127_e DVSS on127_b 0 1
Rbridge_on127 on127_b 0 1meg
Rlevel_on127 on127_e on127 2k
Elevel_on130 on130_e DVSS on130_b 0 1
Rbridge_on130 on130_b 0 1meg
Rlevel_on130 on130_e on130 2k
Elevel_on131 on131_e DVSS on131_b 0 1
Rbridge_on131 on131_b 0 1meg
Rlevel_on131 on131_e on131 2k
Elevel_on132 on132_e DVSS on132_b 0 1
Rbridge_on132 on132_b 0 1meg
Rlevel_on132 on132_e on132 2k
Elevel_on133 on133_e DVSS on133_b 0 1
Rbridge_on133 on133_b 0 1meg
Rlevel_on133 on133_e on133 2k
Elevel_on134 on134_e DVSS on134_b 0 1
Rbridge_on134 on134_b 0 1meg
Rlevel_on134 on134_e on134 2k
Elevel_on135 on135_e DVSS on135_b 0 1
Rbridge_on135 on135_b 0 1meg
Rlevel_on135 on135_e on135 2k
Elevel_on136 on136_e DVSS on136_b 0 1
Rbridge_on136 on136_b 0 1meg
Rlevel_on136 on136_e on136 2k
Elevel_on137 on137_e DVSS on137_b 0 1
Rbridge_on137 on137_b 0 1meg
Rlevel_on137 on137_e on137 2k
Elevel_on140 on140_e DVSS on140_b 0 1
Rbridge_on140 on140_b 0 1meg
Rlevel_on140 on140_e on140 2k
Elevel_on141 on141_e DVSS on141_b 0 1
Rbridge_on141 on141_b 0 1meg
Rlevel_on141 on141_e on141 2k
Elevel_on142 on142_e DVSS on142_b 0 1
Rbridge_on142 on142_b 0 1meg
Rlevel_on142 on142_e on142 2k
Elevel_on143 on143_e DVSS on143_b 0 1
Rbridge_on143 on143_b 0 1meg
Rlevel_on143 on143_e on143 2k
Elevel_on144 on144_e DVSS on144_b 0 1
Rbridge_on144 on144_b 0 1meg
Rlevel_on144 on144_e on144 2k
Elevel_on145 on145_e DVSS on145_b 0 1
Rbridge_on145 on145_b 0 1meg
Rlevel_on145 on145_e on145 2k
Elevel_on146 on146_e DVSS on146_b 0 1
Rbridge_on146 on146_b 0 1meg
Rlevel_on146 on146_e on146 2k
Elevel_on147 on147_e DVSS on147_b 0 1
Rbridge_on147 on147_b 0 1meg
Rlevel_on147 on147_e on147 2k
Elevel_on150 on150_e DVSS on150_b 0 1
Rbridge_on150 on150_b 0 1meg
Rlevel_on150 on150_e on150 2k
Elevel_on151 on151_e DVSS on151_b 0 1
Rbridge_on151 on151_b 0 1meg
Rlevel_on151 on151_e on151 2k
Elevel_on152 on152_e DVSS on152_b 0 1
Rbridge_on152 on152_b 0 1meg
Rlevel_on152 on152_e on152 2k
Elevel_on153 on153_e DVSS on153_b 0 1
Rbridge_on153 on153_b 0 1meg
Rlevel_on153 on153_e on153 2k
Elevel_on154 on154_e DVSS on154_b 0 1
Rbridge_on154 on154_b 0 1meg
Rlevel_on154 on154_e on154 2k
Elevel_on155 on155_e DVSS on155_b 0 1
Rbridge_on155 on155_b 0 1meg
Rlevel_on155 on155_e on155 2k
Elevel_on156 on156_e DVSS on156_b 0 1
Rbridge_on156 on156_b 0 1meg
Rlevel_on156 on156_e on156 2k
Elevel_on157 on157_e DVSS on157_b 0 1
Rbridge_on157 on157_b 0 1meg
Rlevel_on157 on157_e on157 2k
Elevel_on160 on160_e DVSS on160_b 0 1
Rbridge_on160 on160_b 0 1meg
Rlevel_on160 on160_e on160 2k
Elevel_on161 on161_e DVSS on161_b 0 1
Rbridge_on161 on161_b 0 1meg
Rlevel_on161 on161_e on161 2k
Elevel_on162 on162_e DVSS on162_b 0 1
Rbridge_on162 on162_b 0 1meg
Rlevel_on162 on162_e on162 2k
Elevel_on163 on163_e DVSS on163_b 0 1
Rbridge_on163 on163_b 0 1meg
Rlevel_on163 on163_e on163 2k
Elevel_on164 on164_e DVSS on164_b 0 1
Rbridge_on164 on164_b 0 1meg
Rlevel_on164 on164_e on164 2k
Elevel_on165 on165_e DVSS on165_b 0 1
Rbridge_on165 on165_b 0 1meg
Rlevel_on165 on165_e on165 2k
Elevel_on166 on166_e DVSS on166_b 0 1
Rbridge_on166 on166_b 0 1meg
Rlevel_on166 on166_e on166 2k
Elevel_on167 on167_e DVSS on167_b 0 1
Rbridge_on167 on167_b 0 1meg
Rlevel_on167 on167_e on167 2k
Elevel_on170 on170_e DVSS on170_b 0 1
Rbridge_on170 on170_b 0 1meg
Rlevel_on170 on170_e on170 2k
Elevel_on171 on171_e DVSS on171_b 0 1
Rbridge_on171 on171_b 0 1meg
Rlevel_on171 on171_e on171 2k
Elevel_on172 on172_e DVSS on172_b 0 1
Rbridge_on172 on172_b 0 1meg
Rlevel_on172 on172_e on172 2k
Elevel_on173 on173_e DVSS on173_b 0 1
Rbridge_on173 on173_b 0 1meg
Rlevel_on173 on173_e on173 2k
Elevel_on174 on174_e DVSS on174_b 0 1
Rbridge_on174 on174_b 0 1meg
Rlevel_on174 on174_e on174 2k
Elevel_on175 on175_e DVSS on175_b 0 1
Rbridge_on175 on175_b 0 1meg
Rlevel_on175 on175_e on175 2k
Elevel_on176 on176_e DVSS on176_b 0 1
Rbridge_on176 on176_b 0 1meg
Rlevel_on176 on176_e on176 2k
Elevel_on177 on177_e DVSS on177_b 0 1
Rbridge_on177 on177_b 0 1meg
Rlevel_on177 on177_e on177 2k
Elevel_on200 on200_e DVSS on200_b 0 1
Rbridge_on200 on200_b 0 1meg
Rlevel_on200 on200_e on200 2k
Elevel_on201 on201_e DVSS on201_b 0 1
Rbridge_on201 on201_b 0 1meg
Rlevel_on201 on201_e on201 2k
Elevel_on202 on202_e DVSS on202_b 0 1
Rbridge_on202 on202_b 0 1meg
Rlevel_on202 on202_e on202 2k
Elevel_on203 on203_e DVSS on203_b 0 1
Rbridge_on203 on203_b 0 1meg
Rlevel_on203 on203_e on203 2k
Elevel_on204 on204_e DVSS on204_b 0 1
Rbridge_on204 on204_b 0 1meg
Rlevel_on204 on204_e on204 2k
Elevel_on205 on205_e DVSS on205_b 0 1
Rbridge_on205 on205_b 0 1meg
Rlevel_on205 on205_e on205 2k
Elevel_on206 on206_e DVSS on206_b 0 1
Rbridge_on206 on206_b 0 1meg
Rlevel_on206 on206_e on206 2k
Elevel_on207 on207_e DVSS on207_b 0 1
Rbridge_on207 on207_b 0 1meg
Rlevel_on207 on207_e on207 2k
Elevel_on210 on210_e DVSS on210_b 0 1
Rbridge_on210 on210_b 0 1meg
Rlevel_on210 on210_e on210 2k
Elevel_on211 on211_e DVSS on211_b 0 1
Rbridge_on211 on211_b 0 1meg
Rlevel_on211 on211_e on211 2k
Elevel_on212 on212_e DVSS on212_b 0 1
Rbridge_on212 on212_b 0 1meg
Rlevel_on212 on212_e on212 2k
Elevel_on213 on213_e DVSS on213_b 0 1
Rbridge_on213 on213_b 0 1meg
Rlevel_on213 on213_e on213 2k
Elevel_on214 on214_e DVSS on214_b 0 1
Rbridge_on214 on214_b 0 1meg
Rlevel_on214 on214_e on214 2k
Elevel_on215 on215_e DVSS on215_b 0 1
Rbridge_on215 on215_b 0 1meg
Rlevel_on215 on215_e on215 2k
Elevel_on216 on216_e DVSS on216_b 0 1
Rbridge_on216 on216_b 0 1meg
Rlevel_on216 on216_e on216 2k
Elevel_on217 on217_e DVSS on217_b 0 1
Rbridge_on217 on217_b 0 1meg
Rlevel_on217 on217_e on217 2k
Elevel_on220 on220_e DVSS on220_b 0 1
Rbridge_on220 on220_b 0 1meg
Rlevel_on220 on220_e on220 2k
Elevel_on221 on221_e DVSS on221_b 0 1
Rbridge_on221 on221_b 0 1meg
Rlevel_on221 on221_e on221 2k
Elevel_on222 on222_e DVSS on222_b 0 1
Rbridge_on222 on222_b 0 1meg
Rlevel_on222 on222_e on222 2k
Elevel_on223 on223_e DVSS on223_b 0 1
Rbridge_on223 on223_b 0 1meg
Rlevel_on223 on223_e on223 2k
Elevel_on224 on224_e DVSS on224_b 0 1
Rbridge_on224 on224_b 0 1meg
Rlevel_on224 on224_e on224 2k
Elevel_on225 on225_e DVSS on225_b 0 1
Rbridge_on225 on225_b 0 1meg
Rlevel_on225 on225_e on225 2k
Elevel_on226 on226_e DVSS on226_b 0 1
Rbridge_on226 on226_b 0 1meg
Rlevel_on226 on226_e on226 2k
Elevel_on227 on227_e DVSS on227_b 0 1
Rbridge_on227 on227_b 0 1meg
Rlevel_on227 on227_e on227 2k
Elevel_on230 on230_e DVSS on230_b 0 1
Rbridge_on230 on230_b 0 1meg
Rlevel_on230 on230_e on230 2k
Elevel_on231 on231_e DVSS on231_b 0 1
Rbridge_on231 on231_b 0 1meg
Rlevel_on231 on231_e on231 2k
Elevel_on232 on232_e DVSS on232_b 0 1
Rbridge_on232 on232_b 0 1meg
Rlevel_on232 on232_e on232 2k
Elevel_on233 on233_e DVSS on233_b 0 1
Rbridge_on233 on233_b 0 1meg
Rlevel_on233 on233_e on233 2k
Elevel_on234 on234_e DVSS on234_b 0 1
Rbridge_on234 on234_b 0 1meg
Rlevel_on234 on234_e on234 2k
Elevel_on235 on235_e DVSS on235_b 0 1
Rbridge_on235 on235_b 0 1meg
Rlevel_on235 on235_e on235 2k
Elevel_on236 on236_e DVSS on236_b 0 1
Rbridge_on236 on236_b 0 1meg
Rlevel_on236 on236_e on236 2k
Elevel_on237 on237_e DVSS on237_b 0 1
Rbridge_on237 on237_b 0 1meg
Rlevel_on237 on237_e on237 2k
Elevel_on240 on240_e DVSS on240_b 0 1
Rbridge_on240 on240_b 0 1meg
Rlevel_on240 on240_e on240 2k
Elevel_on241 on241_e DVSS on241_b 0 1
Rbridge_on241 on241_b 0 1meg
Rlevel_on241 on241_e on241 2k
Elevel_on242 on242_e DVSS on242_b 0 1
Rbridge_on242 on242_b 0 1meg
Rlevel_on242 on242_e on242 2k
Elevel_on243 on243_e DVSS on243_b 0 1
Rbridge_on243 on243_b 0 1meg
Rlevel_on243 on243_e on243 2k
Elevel_on244 on244_e DVSS on244_b 0 1
Rbridge_on244 on244_b 0 1meg
Rlevel_on244 on244_e on244 2k
Elevel_on245 on245_e DVSS on245_b 0 1
Rbridge_on245 on245_b 0 1meg
Rlevel_on245 on245_e on245 2k
Elevel_on246 on246_e DVSS on246_b 0 1
Rbridge_on246 on246_b 0 1meg
Rlevel_on246 on246_e on246 2k
Elevel_on247 on247_e DVSS on247_b 0 1
Rbridge_on247 on247_b 0 1meg
Rlevel_on247 on247_e on247 2k
Elevel_on250 on250_e DVSS on250_b 0 1
Rbridge_on250 on250_b 0 1meg
Rlevel_on250 on250_e on250 2k
Elevel_on251 on251_e DVSS on251_b 0 1
Rbridge_on251 on251_b 0 1meg
Rlevel_on251 on251_e on251 2k
Elevel_on252 on252_e DVSS on252_b 0 1
Rbridge_on252 on252_b 0 1meg
Rlevel_on252 on252_e on252 2k
Elevel_on253 on253_e DVSS on253_b 0 1
Rbridge_on253 on253_b 0 1meg
Rlevel_on253 on253_e on253 2k
Elevel_on254 on254_e DVSS on254_b 0 1
Rbridge_on254 on254_b 0 1meg
Rlevel_on254 on254_e on254 2k
Elevel_on255 on255_e DVSS on255_b 0 1
Rbridge_on255 on255_b 0 1meg
Rlevel_on255 on255_e on255 2k
Elevel_on256 on256_e DVSS on256_b 0 1
Rbridge_on256 on256_b 0 1meg
Rlevel_on256 on256_e on256 2k
Elevel_on257 on257_e DVSS on257_b 0 1
Rbridge_on257 on257_b 0 1meg
Rlevel_on257 on257_e on257 2k
Elevel_on260 on260_e DVSS on260_b 0 1
Rbridge_on260 on260_b 0 1meg
Rlevel_on260 on260_e on260 2k
Elevel_on261 on261_e DVSS on261_b 0 1
Rbridge_on261 on261_b 0 1meg
Rlevel_on261 on261_e on261 2k
Elevel_on262 on262_e DVSS on262_b 0 1
Rbridge_on262 on262_b 0 1meg
Rlevel_on262 on262_e on262 2k
Elevel_on263 on263_e DVSS on263_b 0 1
Rbridge_on263 on263_b 0 1meg
Rlevel_on263 on263_e on263 2k
Elevel_on264 on264_e DVSS on264_b 0 1
Rbridge_on264 on264_b 0 1meg
Rlevel_on264 on264_e on264 2k
Elevel_on265 on265_e DVSS on265_b 0 1
Rbridge_on265 on265_b 0 1meg
Rlevel_on265 on265_e on265 2k
Elevel_on266 on266_e DVSS on266_b 0 1
Rbridge_on266 on266_b 0 1meg
Rlevel_on266 on266_e on266 2k
Elevel_on267 on267_e DVSS on267_b 0 1
Rbridge_on267 on267_b 0 1meg
Rlevel_on267 on267_e on267 2k
Elevel_on270 on270_e DVSS on270_b 0 1
Rbridge_on270 on270_b 0 1meg
Rlevel_on270 on270_e on270 2k
Elevel_on271 on271_e DVSS on271_b 0 1
Rbridge_on271 on271_b 0 1meg
Rlevel_on271 on271_e on271 2k
Elevel_on272 on272_e DVSS on272_b 0 1
Rbridge_on272 on272_b 0 1meg
Rlevel_on272 on272_e on272 2k
Elevel_on273 on273_e DVSS on273_b 0 1
Rbridge_on273 on273_b 0 1meg
Rlevel_on273 on273_e on273 2k
Elevel_on274 on274_e DVSS on274_b 0 1
Rbridge_on274 on274_b 0 1meg
Rlevel_on274 on274_e on274 2k
Elevel_on275 on275_e DVSS on275_b 0 1
Rbridge_on275 on275_b 0 1meg
Rlevel_on275 on275_e on275 2k
Elevel_on276 on276_e DVSS on276_b 0 1
Rbridge_on276 on276_b 0 1meg
Rlevel_on276 on276_e on276 2k
Elevel_on277 on277_e DVSS on277_b 0 1
Rbridge_on277 on277_b 0 1meg
Rlevel_on277 on277_e on277 2k
Elevel_on300 on300_e DVSS on300_b 0 1
Rbridge_on300 on300_b 0 1meg
Rlevel_on300 on300_e on300 2k
Elevel_on301 on301_e DVSS on301_b 0 1
Rbridge_on301 on301_b 0 1meg
Rlevel_on301 on301_e on301 2k
Elevel_on302 on302_e DVSS on302_b 0 1
Rbridge_on302 on302_b 0 1meg
Rlevel_on302 on302_e on302 2k
Elevel_on303 on303_e DVSS on303_b 0 1
Rbridge_on303 on303_b 0 1meg
Rlevel_on303 on303_e on303 2k
Elevel_on304 on304_e DVSS on304_b 0 1
Rbridge_on304 on304_b 0 1meg
Rlevel_on304 on304_e on304 2k
Elevel_on305 on305_e DVSS on305_b 0 1
Rbridge_on305 on305_b 0 1meg
Rlevel_on305 on305_e on305 2k
Elevel_on306 on306_e DVSS on306_b 0 1
Rbridge_on306 on306_b 0 1meg
Rlevel_on306 on306_e on306 2k
Elevel_on307 on307_e DVSS on307_b 0 1
Rbridge_on307 on307_b 0 1meg
Rlevel_on307 on307_e on307 2k
Elevel_on310 on310_e DVSS on310_b 0 1
Rbridge_on310 on310_b 0 1meg
Rlevel_on310 on310_e on310 2k
Elevel_on311 on311_e DVSS on311_b 0 1
Rbridge_on311 on311_b 0 1meg
Rlevel_on311 on311_e on311 2k
Elevel_on312 on312_e DVSS on312_b 0 1
Rbridge_on312 on312_b 0 1meg
Rlevel_on312 on312_e on312 2k
Elevel_on313 on313_e DVSS on313_b 0 1
Rbridge_on313 on313_b 0 1meg
Rlevel_on313 on313_e on313 2k
Elevel_on314 on314_e DVSS on314_b 0 1
Rbridge_on314 on314_b 0 1meg
Rlevel_on314 on314_e on314 2k
Elevel_on315 on315_e DVSS on315_b 0 1
Rbridge_on315 on315_b 0 1meg
Rlevel_on315 on315_e on315 2k
Elevel_on316 on316_e DVSS on316_b 0 1
Rbridge_on316 on316_b 0 1meg
Rlevel_on316 on316_e on316 2k
Elevel_on317 on317_e DVSS on317_b 0 1
Rbridge_on317 on317_b 0 1meg
Rlevel_on317 on317_e on317 2k
Elevel_on320 on320_e DVSS on320_b 0 1
Rbridge_on320 on320_b 0 1meg
Rlevel_on320 on320_e on320 2k
Elevel_on321 on321_e DVSS on321_b 0 1
Rbridge_on321 on321_b 0 1meg
Rlevel_on321 on321_e on321 2k
Elevel_on322 on322_e DVSS on322_b 0 1
Rbridge_on322 on322_b 0 1meg
Rlevel_on322 on322_e on322 2k
Elevel_on323 on323_e DVSS on323_b 0 1
Rbridge_on323 on323_b 0 1meg
Rlevel_on323 on323_e on323 2k
Elevel_on324 on324_e DVSS on324_b 0 1
Rbridge_on324 on324_b 0 1meg
Rlevel_on324 on324_e on324 2k
Elevel_on325 on325_e DVSS on325_b 0 1
Rbridge_on325 on325_b 0 1meg
Rlevel_on325 on325_e on325 2k
Elevel_on326 on326_e DVSS on326_b 0 1
Rbridge_on326 on326_b 0 1meg
Rlevel_on326 on326_e on326 2k
Elevel_on327 on327_e DVSS on327_b 0 1
Rbridge_on327 on327_b 0 1meg
Rlevel_on327 on327_e on327 2k
Elevel_on330 on330_e DVSS on330_b 0 1
Rbridge_on330 on330_b 0 1meg
Rlevel_on330 on330_e on330 2k
Elevel_on331 on331_e DVSS on331_b 0 1
Rbridge_on331 on331_b 0 1meg
Rlevel_on331 on331_e on331 2k
Elevel_on332 on332_e DVSS on332_b 0 1
Rbridge_on332 on332_b 0 1meg
Rlevel_on332 on332_e on332 2k
Elevel_on333 on333_e DVSS on333_b 0 1
Rbridge_on333 on333_b 0 1meg
Rlevel_on333 on333_e on333 2k
Elevel_on334 on334_e DVSS on334_b 0 1
Rbridge_on334 on334_b 0 1meg
Rlevel_on334 on334_e on334 2k
Elevel_on335 on335_e DVSS on335_b 0 1
Rbridge_on335 on335_b 0 1meg
Rlevel_on335 on335_e on335 2k
Elevel_on336 on336_e DVSS on336_b 0 1
Rbridge_on336 on336_b 0 1meg
Rlevel_on336 on336_e on336 2k
Elevel_on337 on337_e DVSS on337_b 0 1
Rbridge_on337 on337_b 0 1meg
Rlevel_on337 on337_e on337 2k
Elevel_on340 on340_e DVSS on340_b 0 1
Rbridge_on340 on340_b 0 1meg
Rlevel_on340 on340_e on340 2k
Elevel_on341 on341_e DVSS on341_b 0 1
Rbridge_on341 on341_b 0 1meg
Rlevel_on341 on341_e on341 2k
Elevel_on342 on342_e DVSS on342_b 0 1
Rbridge_on342 on342_b 0 1meg
Rlevel_on342 on342_e on342 2k
Elevel_on343 on343_e DVSS on343_b 0 1
Rbridge_on343 on343_b 0 1meg
Rlevel_on343 on343_e on343 2k
Elevel_on344 on344_e DVSS on344_b 0 1
Rbridge_on344 on344_b 0 1meg
Rlevel_on344 on344_e on344 2k
Elevel_on345 on345_e DVSS on345_b 0 1
Rbridge_on345 on345_b 0 1meg
Rlevel_on345 on345_e on345 2k
Elevel_on346 on346_e DVSS on346_b 0 1
Rbridge_on346 on346_b 0 1meg
Rlevel_on346 on346_e on346 2k
Elevel_on347 on347_e DVSS on347_b 0 1
Rbridge_on347 on347_b 0 1meg
Rlevel_on347 on347_e on347 2k
Elevel_on350 on350_e DVSS on350_b 0 1
Rbridge_on350 on350_b 0 1meg
Rlevel_on350 on350_e on350 2k
Elevel_on351 on351_e DVSS on351_b 0 1
Rbridge_on351 on351_b 0 1meg
Rlevel_on351 on351_e on351 2k
Elevel_on352 on352_e DVSS on352_b 0 1
Rbridge_on352 on352_b 0 1meg
Rlevel_on352 on352_e on352 2k
Elevel_on353 on353_e DVSS on353_b 0 1
Rbridge_on353 on353_b 0 1meg
Rlevel_on353 on353_e on353 2k
Elevel_on354 on354_e DVSS on354_b 0 1
Rbridge_on354 on354_b 0 1meg
Rlevel_on354 on354_e on354 2k
Elevel_on355 on355_e DVSS on355_b 0 1
Rbridge_on355 on355_b 0 1meg
Rlevel_on355 on355_e on355 2k
Elevel_on356 on356_e DVSS on356_b 0 1
Rbridge_on356 on356_b 0 1meg
Rlevel_on356 on356_e on356 2k
Elevel_on357 on357_e DVSS on357_b 0 1
Rbridge_on357 on357_b 0 1meg
Rlevel_on357 on357_e on357 2k
Elevel_on360 on360_e DVSS on360_b 0 1
Rbridge_on360 on360_b 0 1meg
Rlevel_on360 on360_e on360 2k
Elevel_on361 on361_e DVSS on361_b 0 1
Rbridge_on361 on361_b 0 1meg
Rlevel_on361 on361_e on361 2k
Elevel_on362 on362_e DVSS on362_b 0 1
Rbridge_on362 on362_b 0 1meg
Rlevel_on362 on362_e on362 2k
Elevel_on363 on363_e DVSS on363_b 0 1
Rbridge_on363 on363_b 0 1meg
Rlevel_on363 on363_e on363 2k
Elevel_on364 on364_e DVSS on364_b 0 1
Rbridge_on364 on364_b 0 1meg
Rlevel_on364 on364_e on364 2k
Elevel_on365 on365_e DVSS on365_b 0 1
Rbridge_on365 on365_b 0 1meg
Rlevel_on365 on365_e on365 2k
Elevel_on366 on366_e DVSS on366_b 0 1
Rbridge_on366 on366_b 0 1meg
Rlevel_on366 on366_e on366 2k
Elevel_on367 on367_e DVSS on367_b 0 1
Rbridge_on367 on367_b 0 1meg
Rlevel_on367 on367_e on367 2k
Elevel_on370 on370_e DVSS on370_b 0 1
Rbridge_on370 on370_b 0 1meg
Rlevel_on370 on370_e on370 2k
Elevel_on371 on371_e DVSS on371_b 0 1
Rbridge_on371 on371_b 0 1meg
Rlevel_on371 on371_e on371 2k
Elevel_on372 on372_e DVSS on372_b 0 1
Rbridge_on372 on372_b 0 1meg
Rlevel_on372 on372_e on372 2k
Elevel_on373 on373_e DVSS on373_b 0 1
Rbridge_on373 on373_b 0 1meg
Rlevel_on373 on373_e on373 2k
Elevel_on374 on374_e DVSS on374_b 0 1
Rbridge_on374 on374_b 0 1meg
Rlevel_on374 on374_e on374 2k
Elevel_on375 on375_e DVSS on375_b 0 1
Rbridge_on375 on375_b 0 1meg
Rlevel_on375 on375_e on375 2k
Elevel_on376 on376_e DVSS on376_b 0 1
Rbridge_on376 on376_b 0 1meg
Rlevel_on376 on376_e on376 2k
Elevel_on377 on377_e DVSS on377_b 0 1
Rbridge_on377 on377_b 0 1meg
Rlevel_on377 on377_e on377 2k

.ends decoder_cosim
