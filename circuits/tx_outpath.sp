* tx_outpath: the four taps summed onto the pads with their calibrated terminations. Tap inputs in tapalign's
* order (slot streams, then complements), mux phases from the clock path, DAC codes and their complements
* (registered apart in the logic), a 50 uA reference into each DAC, the termination code (tcb0..tcb4, active
* low, from the logic's calibration). Side taps cross-wired: negative weight.
.subckt tx_outpath pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3
+ main_s0b main_s1b main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b
+ post2_s0 post2_s1 post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2
+ mphb3 code_pre0 code_pre1 code_pre2 code_pre3 code_pre4 code_main0 code_main1 code_main2 code_main3 code_main4
+ code_main5 code_post1_0 code_post1_1 code_post1_2 code_post1_3 code_post1_4 code_post2_0 code_post2_1 code_post2_2
+ code_post2_3 code_post2_4 code_pre_n0 code_pre_n1 code_pre_n2 code_pre_n3 code_pre_n4 code_main_n0 code_main_n1
+ code_main_n2 code_main_n3 code_main_n4 code_main_n5 code_post1_n0 code_post1_n1 code_post1_n2 code_post1_n3
+ code_post1_n4 code_post2_n0 code_post2_n1 code_post2_n2 code_post2_n3 code_post2_n4 iref_pre iref_main iref_post1
+ iref_post2 tcb0 tcb1 tcb2 tcb3 tcb4 padp padn vdd vss
xpre pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2 mphb3 code_pre0
+ code_pre1 code_pre2 code_pre3 code_pre4 code_pre_n0 code_pre_n1 code_pre_n2 code_pre_n3 code_pre_n4 iref_pre padn
+ padp vdd vss tx_tap5 size=1 unit=1   ; 1.5 mA full scale, 50 uA a step
xmain main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b main_s2b main_s3b mph0 mph1 mph2 mph3 mphb0 mphb1 mphb2 mphb3
+ code_main0 code_main1 code_main2 code_main3 code_main4 code_main5 code_main_n0 code_main_n1 code_main_n2
+ code_main_n3 code_main_n4 code_main_n5 iref_main padp padn vdd vss tx_tap size=4 unit=2   ; 6 mA full scale, 100 uA a step
xpost1 post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b mph0 mph1 mph2 mph3 mphb0 mphb1
+ mphb2 mphb3 code_post1_0 code_post1_1 code_post1_2 code_post1_3 code_post1_4 code_post1_n0 code_post1_n1
+ code_post1_n2 code_post1_n3 code_post1_n4 iref_post1 padn padp vdd vss tx_tap5 size=2 unit=2   ; 3 mA full scale, 100 uA a step
xpost2 post2_s0 post2_s1 post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b mph0 mph1 mph2 mph3 mphb0 mphb1
+ mphb2 mphb3 code_post2_0 code_post2_1 code_post2_2 code_post2_3 code_post2_4 code_post2_n0 code_post2_n1
+ code_post2_n2 code_post2_n3 code_post2_n4 iref_post2 padn padp vdd vss tx_tap5 size=1 unit=1   ; 1.5 mA full scale, 50 uA a step
xterm_p padp tcb0 tcb1 tcb2 tcb3 tcb4 vdd vss term_leg   ; ~50 ohm to vdd at the calibrated code
xterm_n padn tcb0 tcb1 tcb2 tcb3 tcb4 vdd vss term_leg
.ends tx_outpath
