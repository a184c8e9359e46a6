* tx_slice: the transmitter slice, 20-bit word at 1 GHz to the pads at 20 Gb/s: serializer path, clock path,
* output path, the phase-trim sense path on the pads (off in mission: sense_en low) and the termination
* calibration against the external resistor on zq (off in mission: tcal_en low); the calibration shares the sense
* path's az, swap and comparator clock. rst_n low stops and clears the serializer (its operating point then has
* no floating node), idle_n low holds both inputs of every mux low (electrical idle: both pads at the common
* mode), dac_en low shorts the DACs' references (power-down). Pins as the datasheet's, the supplies first: ngspice
* reads a node past an instance's 99th that names a parameter (vdd) as that parameter.
.subckt tx_slice vdd vss w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 clk_word ph0 ph1 ph2
+ ph3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ code_pre0 code_pre1 code_pre2 code_pre3 code_pre4 code_main0 code_main1 code_main2 code_main3 code_main4 code_main5
+ code_post1_0 code_post1_1 code_post1_2 code_post1_3 code_post1_4 code_post2_0 code_post2_1 code_post2_2 code_post2_3
+ code_post2_4 code_pre_n0 code_pre_n1 code_pre_n2 code_pre_n3 code_pre_n4 code_main_n0 code_main_n1 code_main_n2
+ code_main_n3 code_main_n4 code_main_n5 code_post1_n0 code_post1_n1 code_post1_n2 code_post1_n3 code_post1_n4
+ code_post2_n0 code_post2_n1 code_post2_n2 code_post2_n3 code_post2_n4 iref_pre iref_main iref_post1 iref_post2 padp
+ padn sense_en sense_az sense_swap cmp_clk cmp_out tcb0 tcb1 tcb2 tcb3 tcb4 rcb0 rcb1 rcb2 rcb3 rcb4 tcal_en
+ tcal_en_n zq tcal_out rst_n idle_n dac_en
xser w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 clk_word ph0 ph1 ph2 ph3 pre_s0 pre_s1
+ pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b main_s2b main_s3b
+ post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b post2_s0 post2_s1 post2_s2 post2_s3
+ post2_s0b post2_s1b post2_s2b post2_s3b rst_n idle_n vdd vss tx_serpath
xclk ph0 ph1 ph2 ph3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim1_5 trim1_6 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim3_5 trim3_6 mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2 mphb3 vdd vss tx_clkpath
xout pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b
+ main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b post2_s0 post2_s1
+ post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2 mphb3 code_pre0
+ code_pre1 code_pre2 code_pre3 code_pre4 code_main0 code_main1 code_main2 code_main3 code_main4 code_main5
+ code_post1_0 code_post1_1 code_post1_2 code_post1_3 code_post1_4 code_post2_0 code_post2_1 code_post2_2 code_post2_3
+ code_post2_4 code_pre_n0 code_pre_n1 code_pre_n2 code_pre_n3 code_pre_n4 code_main_n0 code_main_n1 code_main_n2
+ code_main_n3 code_main_n4 code_main_n5 code_post1_n0 code_post1_n1 code_post1_n2 code_post1_n3 code_post1_n4
+ code_post2_n0 code_post2_n1 code_post2_n2 code_post2_n3 code_post2_n4 iref_pre iref_main iref_post1 iref_post2
+ tcb0 tcb1 tcb2 tcb3 tcb4 padp padn vdd vss tx_outpath
xsense padp padn sense_en sense_az sense_swap cmp_clk cmp_out vdd vss sense   ; behind rcavg's 4 kohm a pad
xtcal rcb0 rcb1 rcb2 rcb3 rcb4 tcal_en tcal_en_n sense_az sense_swap cmp_clk zq tcal_out vdd vss termcal
xdacen iref_pre iref_main iref_post1 iref_post2 dac_en vdd vss irefsw
.ends tx_slice
