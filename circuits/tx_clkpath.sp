* tx_clkpath: the four clock predrivers, each 5 GHz phase in to its trimmed mux phase pair out (mph, mphb);
* trimk_b is bit b of phase k's 7-bit trim code (b = 6 the MSB), static, centre code 64.
.subckt tx_clkpath ph0 ph1 ph2 ph3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2
+ trim1_3 trim1_4 trim1_5 trim1_6 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2
+ trim3_3 trim3_4 trim3_5 trim3_6 mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2 mphb3 vdd vss
xclk0 ph0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 mph0 mphb0 vdd vss clkpre
xclk1 ph1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 mph1 mphb1 vdd vss clkpre
xclk2 ph2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 mph2 mphb2 vdd vss clkpre
xclk3 ph3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 mph3 mphb3 vdd vss clkpre
.ends tx_clkpath
