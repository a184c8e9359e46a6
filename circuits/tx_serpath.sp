* tx_serpath: the word clock, four 5:1 slot serializers on ph0 and the tap alignment: w[19:0] in, w[0] first,
* taken on the third ph0 edge after clk_word rises; out the 16 tap-slot streams and complements for the muxes.
* rst_n low (the logic's reset) stops its clocks and clears every flop; clk_word stays low until its release.
* idle_n low stops tapalign alone and holds both of each stream pair low (electrical idle).
.subckt tx_serpath w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 clk_word ph0 ph1 ph2 ph3
+ pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b
+ main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b post2_s0 post2_s1
+ post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b rst_n idle_n vdd vss
xdiv5 ph0 rst_n clk_word load vdd vss div5
xser0 w0 w4 w8 w12 w16 load ph0 s0 rst_n vdd vss ser5   ; slot 0: w[0], w[4], ... w[16]
xser1 w1 w5 w9 w13 w17 load ph0 s1 rst_n vdd vss ser5   ; slot 1: w[1], w[5], ... w[17]
xser2 w2 w6 w10 w14 w18 load ph0 s2 rst_n vdd vss ser5   ; slot 2: w[2], w[6], ... w[18]
xser3 w3 w7 w11 w15 w19 load ph0 s3 rst_n vdd vss ser5   ; slot 3: w[3], w[7], ... w[19]
xalign s0 s1 s2 s3 ph0 ph1 ph2 ph3 pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2
+ main_s3 main_s0b main_s1b main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b
+ post1_s3b post2_s0 post2_s1 post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b rst_n idle_n vdd vss tapalign
.ends tx_serpath
