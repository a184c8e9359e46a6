* Tap alignment: retimes the four 5 GHz slot streams into 16 full-swing complementary pairs (tap x slot)
* for the CML muxes. Slot k launches on ph(k), 50 ps before its window at the bench phases (the mux sees it
* later by its clock predriver's delay). Frame delays as the architecture's tap-stream table. rst_n low stops
* the four clocks and clears every flop: each tap's true stream low, its complement high. idle_n low (electrical
* idle) stops them too and takes both of each pair low: no mux stack conducts, every mux output sits at VDD and
* each tap's pair splits its current, so both pads hold the common mode with no data.
.subckt tapalign s0 s1 s2 s3 ph0 ph1 ph2 ph3 pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b post2_s0 post2_s1 post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b rst_n idle_n vdd vss
* clock buffers, about one driver fin per 3.3 fin-gates: flop clk pins of 22, 18, 26, 18 fin-gates on ph0-ph3
* and ckn inverters of 4, 3, 5, 3 fins (into as many fin-gates of ckn pins as of clk pins)
xck0 ph0 clr_n ck0 ckn0 vdd vss clkbufc nf=9 nfb=4
xck1 ph1 clr_n ck1 ckn1 vdd vss clkbufc nf=7 nfb=3
xck2 ph2 clr_n ck2 ckn2 vdd vss clkbufc nf=11 nfb=5
xck3 ph3 clr_n ck3 ckn3 vdd vss clkbufc nf=7 nfb=3
* a(j): s(j) retimed on ph2 (100 ps after the ser5 edge); b(j): a(j) again on ph0 (100 ps), s(j) one frame
* late. b0 and b1 are the main and pre slot-0 outputs themselves (a0 and a1 on ph0). Every crossing is
* 100 or 150 ps: none on the same edge, so no hold padding.
xa0 s0 ck2 ckn2 a0 clr_n vdd vss dff
xa1 s1 ck2 ckn2 a1 clr_n vdd vss dff
xa2 s2 ck2 ckn2 a2 clr_n vdd vss dff
xa3 s3 ck2 ckn2 a3 clr_n vdd vss dff
xb2 a2 ck0 ckn0 b2 clr_n vdd vss dff
xb3 a3 ck0 ckn0 b3 clr_n vdd vss dff
* final flops, slot k on ph(k); sized to the mux gate: pre and post2 2.5 fF a side, post1 5 fF, main 10 fF.
* post1 slots 0/2 and post2 slots 0-3 take the frame-late copy from a pre or main output on ph2 or ph0
* (100 or 150 ps); where post2 takes pre's qb its outputs are swapped, so each pre output carries one
* extra flop input and d/db stay loaded alike.
* pre = b[n+1]: s1 d1, s2 d1, s3 d1, s0 d0
xpre_0 a1 ck0 ckn0 pre_s0 pre_s0b rst_n rsb idle_n vdd vss dffc
xpre_1 a2 ck1 ckn1 pre_s1 pre_s1b rst_n rsb idle_n vdd vss dffc
xpre_2 b3 ck2 ckn2 pre_s2 pre_s2b rst_n rsb idle_n vdd vss dffc
xpre_3 s0 ck3 ckn3 pre_s3 pre_s3b rst_n rsb idle_n vdd vss dffc
* main = b[n]: s0 d1, s1 d1, s2 d1, s3 d1
xmain_0 a0 ck0 ckn0 main_s0 main_s0b rst_n rsb idle_n vdd vss dffc nd=4 nb=5 nt=3 no=20 po=12
xmain_1 a1 ck1 ckn1 main_s1 main_s1b rst_n rsb idle_n vdd vss dffc nd=4 nb=5 nt=3 no=20 po=12
xmain_2 b2 ck2 ckn2 main_s2 main_s2b rst_n rsb idle_n vdd vss dffc nd=4 nb=5 nt=3 no=20 po=12
xmain_3 b3 ck3 ckn3 main_s3 main_s3b rst_n rsb idle_n vdd vss dffc nd=4 nb=5 nt=3 no=20 po=12
* post1 = b[n-1]: s3 d2, s0 d1, s1 d1, s2 d1
xpost1_0 pre_s2 ck0 ckn0 post1_s0 post1_s0b rst_n rsb idle_n vdd vss dffc nd=3 nb=3 nt=2 no=11 po=6
xpost1_1 a0 ck1 ckn1 post1_s1 post1_s1b rst_n rsb idle_n vdd vss dffc nd=3 nb=3 nt=2 no=11 po=6
xpost1_2 pre_s0 ck2 ckn2 post1_s2 post1_s2b rst_n rsb idle_n vdd vss dffc nd=3 nb=3 nt=2 no=11 po=6
xpost1_3 b2 ck3 ckn3 post1_s3 post1_s3b rst_n rsb idle_n vdd vss dffc nd=3 nb=3 nt=2 no=11 po=6
* post2 = b[n-2]: s2 d2, s3 d2, s0 d1, s1 d1
xpost2_0 main_s2 ck0 ckn0 post2_s0 post2_s0b rst_n rsb idle_n vdd vss dffc
xpost2_1 pre_s2b ck1 ckn1 post2_s1b post2_s1 rst_n rsb idle_n vdd vss dffc
xpost2_2 main_s0 ck2 ckn2 post2_s2 post2_s2b rst_n rsb idle_n vdd vss dffc
xpost2_3 pre_s0b ck3 ckn3 post2_s3b post2_s3 rst_n rsb idle_n vdd vss dffc
* clear and stop: clr_n = rst_n AND idle_n (the four clkbufc and the six dff's pull-ups); rsb = rst AND idle_n
* (dffc's complement pull-down: in reset alone qb = 1, in idle both outputs low); static, 4-fin clr_n driver for
* the four clkbufc feet (20 fin-gates) and six one-fin pull-ups
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclr_na clr rst_n clr_na vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; NAND(rst_n, idle_n)
Nclr_nb clr_na idle_n vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nclr_pa clr rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclr_pb clr idle_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclri_n clr_n clr vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nclri_p clr_n clr vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nrsb_na rsbb rst rsb_na vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; NAND(rst, idle_n)
Nrsb_nb rsb_na idle_n vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nrsb_pa rsbb rst vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrsb_pb rsbb idle_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrsbi_n rsb rsbb vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 16 one-fin pull-downs
Nrsbi_p rsb rsbb vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Cw_rst rst vss {0.15f*cscale}
Cw_clr clr vss {0.15f*cscale}
Cw_clr_na clr_na vss {0.15f*cscale}
Cw_clr_n clr_n vss {0.15f*cscale}
Cw_rsbb rsbb vss {0.15f*cscale}
Cw_rsb_na rsb_na vss {0.15f*cscale}
Cw_rsb rsb vss {0.15f*cscale}
.ends tapalign
