hohen-steer decoder through d_cosim, smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp : decoder library driven through XSPICE bridges
* ------------------------------------------------------------------------------
* Run from the project root after make cosim: ngspice -b tests/cases/cosim_smoke.sp

.param dvdd = 1.8

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------

Vdvdd dvdd 0 {dvdd}

* Inputs change on each falling edge. The units that should be on after the
* next rising edge are listed by quadrant.
*
*   Step  rst_n  psel  code    Q0  Q1  Q2  Q3  total
*   0     0      0     255     0   0   0   0      0
*   1     1      0     0       0   0   0   0      0
*   2     1      0     1       1   0   0   0      1
*   3     1      0     64     64   0   0   0     64
*   4     1      0     65     64   1   0   0     65
*   5     1      0     255    64  64  64  63    255
*   6     1      1     65      1   0   0  64     65
*   7     1      2     129     1   0  64  64    129
*   8     1      3     192     0  64  64  64    192
*   9     1      3     255    63  64  64  64    255
*   10    1      3     0       0   0   0   0      0

* Every input comes from the bench through 50 Ohm into an estimated 20 fF of
* pin and wire, with 100 ps edges.
Vclk clk_source 0 PULSE(0 {dvdd} 10n 100p 100p 9.9n 20n)
Rclk clk_source clk 50
Cclk clk 0 20f

Vrst_n rst_n_source 0 PWL(0 0 19.95n 0 20.05n {dvdd})
Vpsel1 psel1_source 0 PWL(0 0 139.95n 0 140.05n {dvdd})
Vpsel0 psel0_source 0 PWL(0 0 119.95n 0 120.05n {dvdd} 139.95n {dvdd} 140.05n 0 159.95n 0 160.05n {dvdd})
Vd7    d7_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 139.95n 0 140.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd6    d6_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 59.95n 0 60.05n {dvdd} 139.95n {dvdd} 140.05n 0 159.95n 0 160.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd5    d5_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd4    d4_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd3    d3_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd2    d2_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd1    d1_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 99.95n 0 100.05n {dvdd} 119.95n {dvdd} 120.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)
Vd0    d0_source    0 PWL(0 {dvdd} 19.95n {dvdd} 20.05n 0 39.95n 0 40.05n {dvdd} 59.95n {dvdd} 60.05n 0 79.95n 0 80.05n {dvdd} 159.95n {dvdd} 160.05n 0 179.95n 0 180.05n {dvdd} 199.95n {dvdd} 200.05n 0)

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
* Bridges and decoder
* ------------------------------------------------------------------------------

* XSPICE defaults to 1 ns delays and edges, far too slow for a 20 ns cycle
.model adc_in adc_bridge (in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=100p fall_delay=100p)
.model dac_out dac_bridge (out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=100p t_fall=100p)
.model decoder d_cosim (simulation="build/cosim/hohen_steer_cosim.so" delay=100p)

Ainputs [ clk rst_n psel1 psel0 d7 d6 d5 d4 d3 d2 d1 d0 ]
+ [ clk_d rst_n_d psel1_d psel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ]
+ adc_in

* Inputs are {clk, rst_n, psel[1:0], code[7:0]}, outputs unit 255 down to unit 0
Adecoder [ clk_d rst_n_d psel1_d psel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ]
+ [ t377_d t376_d t375_d t374_d t373_d t372_d t371_d t370_d t367_d t366_d t365_d t364_d t363_d
+ t362_d t361_d t360_d t357_d t356_d t355_d t354_d t353_d t352_d t351_d t350_d t347_d t346_d
+ t345_d t344_d t343_d t342_d t341_d t340_d t337_d t336_d t335_d t334_d t333_d t332_d t331_d
+ t330_d t327_d t326_d t325_d t324_d t323_d t322_d t321_d t320_d t317_d t316_d t315_d t314_d
+ t313_d t312_d t311_d t310_d t307_d t306_d t305_d t304_d t303_d t302_d t301_d t300_d t277_d
+ t276_d t275_d t274_d t273_d t272_d t271_d t270_d t267_d t266_d t265_d t264_d t263_d t262_d
+ t261_d t260_d t257_d t256_d t255_d t254_d t253_d t252_d t251_d t250_d t247_d t246_d t245_d
+ t244_d t243_d t242_d t241_d t240_d t237_d t236_d t235_d t234_d t233_d t232_d t231_d t230_d
+ t227_d t226_d t225_d t224_d t223_d t222_d t221_d t220_d t217_d t216_d t215_d t214_d t213_d
+ t212_d t211_d t210_d t207_d t206_d t205_d t204_d t203_d t202_d t201_d t200_d t177_d t176_d
+ t175_d t174_d t173_d t172_d t171_d t170_d t167_d t166_d t165_d t164_d t163_d t162_d t161_d
+ t160_d t157_d t156_d t155_d t154_d t153_d t152_d t151_d t150_d t147_d t146_d t145_d t144_d
+ t143_d t142_d t141_d t140_d t137_d t136_d t135_d t134_d t133_d t132_d t131_d t130_d t127_d
+ t126_d t125_d t124_d t123_d t122_d t121_d t120_d t117_d t116_d t115_d t114_d t113_d t112_d
+ t111_d t110_d t107_d t106_d t105_d t104_d t103_d t102_d t101_d t100_d t077_d t076_d t075_d
+ t074_d t073_d t072_d t071_d t070_d t067_d t066_d t065_d t064_d t063_d t062_d t061_d t060_d
+ t057_d t056_d t055_d t054_d t053_d t052_d t051_d t050_d t047_d t046_d t045_d t044_d t043_d
+ t042_d t041_d t040_d t037_d t036_d t035_d t034_d t033_d t032_d t031_d t030_d t027_d t026_d
+ t025_d t024_d t023_d t022_d t021_d t020_d t017_d t016_d t015_d t014_d t013_d t012_d t011_d
+ t010_d t007_d t006_d t005_d t004_d t003_d t002_d t001_d t000_d ]
+ decoder

* One output bridge a quadrant, since ngspice 45 fails to allocate a dac_bridge
* of 200 or more elements
Aoutputs3 [ t377_d t376_d t375_d t374_d t373_d t372_d t371_d t370_d t367_d t366_d t365_d t364_d
+ t363_d t362_d t361_d t360_d t357_d t356_d t355_d t354_d t353_d t352_d t351_d t350_d t347_d
+ t346_d t345_d t344_d t343_d t342_d t341_d t340_d t337_d t336_d t335_d t334_d t333_d t332_d
+ t331_d t330_d t327_d t326_d t325_d t324_d t323_d t322_d t321_d t320_d t317_d t316_d t315_d
+ t314_d t313_d t312_d t311_d t310_d t307_d t306_d t305_d t304_d t303_d t302_d t301_d t300_d ]
+ [ t377 t376 t375 t374 t373 t372 t371 t370 t367 t366 t365 t364 t363 t362 t361 t360 t357 t356
+ t355 t354 t353 t352 t351 t350 t347 t346 t345 t344 t343 t342 t341 t340 t337 t336 t335 t334 t333
+ t332 t331 t330 t327 t326 t325 t324 t323 t322 t321 t320 t317 t316 t315 t314 t313 t312 t311 t310
+ t307 t306 t305 t304 t303 t302 t301 t300 ]
+ dac_out
Aoutputs2 [ t277_d t276_d t275_d t274_d t273_d t272_d t271_d t270_d t267_d t266_d t265_d t264_d
+ t263_d t262_d t261_d t260_d t257_d t256_d t255_d t254_d t253_d t252_d t251_d t250_d t247_d
+ t246_d t245_d t244_d t243_d t242_d t241_d t240_d t237_d t236_d t235_d t234_d t233_d t232_d
+ t231_d t230_d t227_d t226_d t225_d t224_d t223_d t222_d t221_d t220_d t217_d t216_d t215_d
+ t214_d t213_d t212_d t211_d t210_d t207_d t206_d t205_d t204_d t203_d t202_d t201_d t200_d ]
+ [ t277 t276 t275 t274 t273 t272 t271 t270 t267 t266 t265 t264 t263 t262 t261 t260 t257 t256
+ t255 t254 t253 t252 t251 t250 t247 t246 t245 t244 t243 t242 t241 t240 t237 t236 t235 t234 t233
+ t232 t231 t230 t227 t226 t225 t224 t223 t222 t221 t220 t217 t216 t215 t214 t213 t212 t211 t210
+ t207 t206 t205 t204 t203 t202 t201 t200 ]
+ dac_out
Aoutputs1 [ t177_d t176_d t175_d t174_d t173_d t172_d t171_d t170_d t167_d t166_d t165_d t164_d
+ t163_d t162_d t161_d t160_d t157_d t156_d t155_d t154_d t153_d t152_d t151_d t150_d t147_d
+ t146_d t145_d t144_d t143_d t142_d t141_d t140_d t137_d t136_d t135_d t134_d t133_d t132_d
+ t131_d t130_d t127_d t126_d t125_d t124_d t123_d t122_d t121_d t120_d t117_d t116_d t115_d
+ t114_d t113_d t112_d t111_d t110_d t107_d t106_d t105_d t104_d t103_d t102_d t101_d t100_d ]
+ [ t177 t176 t175 t174 t173 t172 t171 t170 t167 t166 t165 t164 t163 t162 t161 t160 t157 t156
+ t155 t154 t153 t152 t151 t150 t147 t146 t145 t144 t143 t142 t141 t140 t137 t136 t135 t134 t133
+ t132 t131 t130 t127 t126 t125 t124 t123 t122 t121 t120 t117 t116 t115 t114 t113 t112 t111 t110
+ t107 t106 t105 t104 t103 t102 t101 t100 ]
+ dac_out
Aoutputs0 [ t077_d t076_d t075_d t074_d t073_d t072_d t071_d t070_d t067_d t066_d t065_d t064_d
+ t063_d t062_d t061_d t060_d t057_d t056_d t055_d t054_d t053_d t052_d t051_d t050_d t047_d
+ t046_d t045_d t044_d t043_d t042_d t041_d t040_d t037_d t036_d t035_d t034_d t033_d t032_d
+ t031_d t030_d t027_d t026_d t025_d t024_d t023_d t022_d t021_d t020_d t017_d t016_d t015_d
+ t014_d t013_d t012_d t011_d t010_d t007_d t006_d t005_d t004_d t003_d t002_d t001_d t000_d ]
+ [ t077 t076 t075 t074 t073 t072 t071 t070 t067 t066 t065 t064 t063 t062 t061 t060 t057 t056
+ t055 t054 t053 t052 t051 t050 t047 t046 t045 t044 t043 t042 t041 t040 t037 t036 t035 t034 t033
+ t032 t031 t030 t027 t026 t025 t024 t023 t022 t021 t020 t017 t016 t015 t014 t013 t012 t011 t010
+ t007 t006 t005 t004 t003 t002 t001 t000 ]
+ dac_out

* ------------------------------------------------------------------------------
* Quadrant counters
* ------------------------------------------------------------------------------

* Each quadrant's 64 unit controls meet through equal resistors, so the node
* sits at the mean control level and 64 v(quadrant) / dvdd units are on.
R000 t000 quadrant0 1meg
R001 t001 quadrant0 1meg
R002 t002 quadrant0 1meg
R003 t003 quadrant0 1meg
R004 t004 quadrant0 1meg
R005 t005 quadrant0 1meg
R006 t006 quadrant0 1meg
R007 t007 quadrant0 1meg
R010 t010 quadrant0 1meg
R011 t011 quadrant0 1meg
R012 t012 quadrant0 1meg
R013 t013 quadrant0 1meg
R014 t014 quadrant0 1meg
R015 t015 quadrant0 1meg
R016 t016 quadrant0 1meg
R017 t017 quadrant0 1meg
R020 t020 quadrant0 1meg
R021 t021 quadrant0 1meg
R022 t022 quadrant0 1meg
R023 t023 quadrant0 1meg
R024 t024 quadrant0 1meg
R025 t025 quadrant0 1meg
R026 t026 quadrant0 1meg
R027 t027 quadrant0 1meg
R030 t030 quadrant0 1meg
R031 t031 quadrant0 1meg
R032 t032 quadrant0 1meg
R033 t033 quadrant0 1meg
R034 t034 quadrant0 1meg
R035 t035 quadrant0 1meg
R036 t036 quadrant0 1meg
R037 t037 quadrant0 1meg
R040 t040 quadrant0 1meg
R041 t041 quadrant0 1meg
R042 t042 quadrant0 1meg
R043 t043 quadrant0 1meg
R044 t044 quadrant0 1meg
R045 t045 quadrant0 1meg
R046 t046 quadrant0 1meg
R047 t047 quadrant0 1meg
R050 t050 quadrant0 1meg
R051 t051 quadrant0 1meg
R052 t052 quadrant0 1meg
R053 t053 quadrant0 1meg
R054 t054 quadrant0 1meg
R055 t055 quadrant0 1meg
R056 t056 quadrant0 1meg
R057 t057 quadrant0 1meg
R060 t060 quadrant0 1meg
R061 t061 quadrant0 1meg
R062 t062 quadrant0 1meg
R063 t063 quadrant0 1meg
R064 t064 quadrant0 1meg
R065 t065 quadrant0 1meg
R066 t066 quadrant0 1meg
R067 t067 quadrant0 1meg
R070 t070 quadrant0 1meg
R071 t071 quadrant0 1meg
R072 t072 quadrant0 1meg
R073 t073 quadrant0 1meg
R074 t074 quadrant0 1meg
R075 t075 quadrant0 1meg
R076 t076 quadrant0 1meg
R077 t077 quadrant0 1meg
R100 t100 quadrant1 1meg
R101 t101 quadrant1 1meg
R102 t102 quadrant1 1meg
R103 t103 quadrant1 1meg
R104 t104 quadrant1 1meg
R105 t105 quadrant1 1meg
R106 t106 quadrant1 1meg
R107 t107 quadrant1 1meg
R110 t110 quadrant1 1meg
R111 t111 quadrant1 1meg
R112 t112 quadrant1 1meg
R113 t113 quadrant1 1meg
R114 t114 quadrant1 1meg
R115 t115 quadrant1 1meg
R116 t116 quadrant1 1meg
R117 t117 quadrant1 1meg
R120 t120 quadrant1 1meg
R121 t121 quadrant1 1meg
R122 t122 quadrant1 1meg
R123 t123 quadrant1 1meg
R124 t124 quadrant1 1meg
R125 t125 quadrant1 1meg
R126 t126 quadrant1 1meg
R127 t127 quadrant1 1meg
R130 t130 quadrant1 1meg
R131 t131 quadrant1 1meg
R132 t132 quadrant1 1meg
R133 t133 quadrant1 1meg
R134 t134 quadrant1 1meg
R135 t135 quadrant1 1meg
R136 t136 quadrant1 1meg
R137 t137 quadrant1 1meg
R140 t140 quadrant1 1meg
R141 t141 quadrant1 1meg
R142 t142 quadrant1 1meg
R143 t143 quadrant1 1meg
R144 t144 quadrant1 1meg
R145 t145 quadrant1 1meg
R146 t146 quadrant1 1meg
R147 t147 quadrant1 1meg
R150 t150 quadrant1 1meg
R151 t151 quadrant1 1meg
R152 t152 quadrant1 1meg
R153 t153 quadrant1 1meg
R154 t154 quadrant1 1meg
R155 t155 quadrant1 1meg
R156 t156 quadrant1 1meg
R157 t157 quadrant1 1meg
R160 t160 quadrant1 1meg
R161 t161 quadrant1 1meg
R162 t162 quadrant1 1meg
R163 t163 quadrant1 1meg
R164 t164 quadrant1 1meg
R165 t165 quadrant1 1meg
R166 t166 quadrant1 1meg
R167 t167 quadrant1 1meg
R170 t170 quadrant1 1meg
R171 t171 quadrant1 1meg
R172 t172 quadrant1 1meg
R173 t173 quadrant1 1meg
R174 t174 quadrant1 1meg
R175 t175 quadrant1 1meg
R176 t176 quadrant1 1meg
R177 t177 quadrant1 1meg
R200 t200 quadrant2 1meg
R201 t201 quadrant2 1meg
R202 t202 quadrant2 1meg
R203 t203 quadrant2 1meg
R204 t204 quadrant2 1meg
R205 t205 quadrant2 1meg
R206 t206 quadrant2 1meg
R207 t207 quadrant2 1meg
R210 t210 quadrant2 1meg
R211 t211 quadrant2 1meg
R212 t212 quadrant2 1meg
R213 t213 quadrant2 1meg
R214 t214 quadrant2 1meg
R215 t215 quadrant2 1meg
R216 t216 quadrant2 1meg
R217 t217 quadrant2 1meg
R220 t220 quadrant2 1meg
R221 t221 quadrant2 1meg
R222 t222 quadrant2 1meg
R223 t223 quadrant2 1meg
R224 t224 quadrant2 1meg
R225 t225 quadrant2 1meg
R226 t226 quadrant2 1meg
R227 t227 quadrant2 1meg
R230 t230 quadrant2 1meg
R231 t231 quadrant2 1meg
R232 t232 quadrant2 1meg
R233 t233 quadrant2 1meg
R234 t234 quadrant2 1meg
R235 t235 quadrant2 1meg
R236 t236 quadrant2 1meg
R237 t237 quadrant2 1meg
R240 t240 quadrant2 1meg
R241 t241 quadrant2 1meg
R242 t242 quadrant2 1meg
R243 t243 quadrant2 1meg
R244 t244 quadrant2 1meg
R245 t245 quadrant2 1meg
R246 t246 quadrant2 1meg
R247 t247 quadrant2 1meg
R250 t250 quadrant2 1meg
R251 t251 quadrant2 1meg
R252 t252 quadrant2 1meg
R253 t253 quadrant2 1meg
R254 t254 quadrant2 1meg
R255 t255 quadrant2 1meg
R256 t256 quadrant2 1meg
R257 t257 quadrant2 1meg
R260 t260 quadrant2 1meg
R261 t261 quadrant2 1meg
R262 t262 quadrant2 1meg
R263 t263 quadrant2 1meg
R264 t264 quadrant2 1meg
R265 t265 quadrant2 1meg
R266 t266 quadrant2 1meg
R267 t267 quadrant2 1meg
R270 t270 quadrant2 1meg
R271 t271 quadrant2 1meg
R272 t272 quadrant2 1meg
R273 t273 quadrant2 1meg
R274 t274 quadrant2 1meg
R275 t275 quadrant2 1meg
R276 t276 quadrant2 1meg
R277 t277 quadrant2 1meg
R300 t300 quadrant3 1meg
R301 t301 quadrant3 1meg
R302 t302 quadrant3 1meg
R303 t303 quadrant3 1meg
R304 t304 quadrant3 1meg
R305 t305 quadrant3 1meg
R306 t306 quadrant3 1meg
R307 t307 quadrant3 1meg
R310 t310 quadrant3 1meg
R311 t311 quadrant3 1meg
R312 t312 quadrant3 1meg
R313 t313 quadrant3 1meg
R314 t314 quadrant3 1meg
R315 t315 quadrant3 1meg
R316 t316 quadrant3 1meg
R317 t317 quadrant3 1meg
R320 t320 quadrant3 1meg
R321 t321 quadrant3 1meg
R322 t322 quadrant3 1meg
R323 t323 quadrant3 1meg
R324 t324 quadrant3 1meg
R325 t325 quadrant3 1meg
R326 t326 quadrant3 1meg
R327 t327 quadrant3 1meg
R330 t330 quadrant3 1meg
R331 t331 quadrant3 1meg
R332 t332 quadrant3 1meg
R333 t333 quadrant3 1meg
R334 t334 quadrant3 1meg
R335 t335 quadrant3 1meg
R336 t336 quadrant3 1meg
R337 t337 quadrant3 1meg
R340 t340 quadrant3 1meg
R341 t341 quadrant3 1meg
R342 t342 quadrant3 1meg
R343 t343 quadrant3 1meg
R344 t344 quadrant3 1meg
R345 t345 quadrant3 1meg
R346 t346 quadrant3 1meg
R347 t347 quadrant3 1meg
R350 t350 quadrant3 1meg
R351 t351 quadrant3 1meg
R352 t352 quadrant3 1meg
R353 t353 quadrant3 1meg
R354 t354 quadrant3 1meg
R355 t355 quadrant3 1meg
R356 t356 quadrant3 1meg
R357 t357 quadrant3 1meg
R360 t360 quadrant3 1meg
R361 t361 quadrant3 1meg
R362 t362 quadrant3 1meg
R363 t363 quadrant3 1meg
R364 t364 quadrant3 1meg
R365 t365 quadrant3 1meg
R366 t366 quadrant3 1meg
R367 t367 quadrant3 1meg
R370 t370 quadrant3 1meg
R371 t371 quadrant3 1meg
R372 t372 quadrant3 1meg
R373 t373 quadrant3 1meg
R374 t374 quadrant3 1meg
R375 t375 quadrant3 1meg
R376 t376 quadrant3 1meg
R377 t377 quadrant3 1meg

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads = 1
save dvdd quadrant0 quadrant1 quadrant2 quadrant3
tran 50p 220n

* Units on, sampled 8 ns after each rising edge
echo UNITS step Q0 Q1 Q2 Q3 total
let step = 0
foreach sample 18n 38n 58n 78n 98n 118n 138n 158n 178n 198n 218n
  meas tran supply find v(dvdd) at=$sample
  meas tran level0 find v(quadrant0) at=$sample
  meas tran level1 find v(quadrant1) at=$sample
  meas tran level2 find v(quadrant2) at=$sample
  meas tran level3 find v(quadrant3) at=$sample
  let units0 = floor(64 * level0 / supply + 0.5)
  let units1 = floor(64 * level1 / supply + 0.5)
  let units2 = floor(64 * level2 / supply + 0.5)
  let units3 = floor(64 * level3 / supply + 0.5)
  let total = units0 + units1 + units2 + units3
  echo UNITS $&step $&units0 $&units1 $&units2 $&units3 $&total
  let step = step + 1
end
rusage time
.endc

.end
