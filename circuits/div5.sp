* Divide-by-5 on ph0: self-correcting ring q0 -> q1 -> q2 -> q3 with d0 = NOR(q0..q3), so any power-up
* state flushes into the one-hot cycle within 5 cycles. clk_word = q0 (1 GHz, 20% duty); load = q2,
* high before the third ph0 edge after clk_word rises, where the four ser5 take the word. rst_n low stops the
* ring at all-zero flops (clk_word and load low); the first ph0 rise after its release starts the count.
.subckt div5 ph0 rst_n clk_word load vdd vss
* clock buffer: 4 flops of 3 fin-gates each on ck and on ckn, and the 3-fin ckn inverter on ck
xck ph0 rst_n ck ckn vdd vss clkbufc nf=4 nfb=3
* the ring in alternating polarity, r0 = q0, r1 = !q1, r2 = q2, r3 = !q3: each same-edge crossing passes one
* stacked inverter besides the flop's own slow output (dffk: dffh with a slave keeper, so the ring has a DC state)
xq0 d0 ck ckn r0 rst_n vdd vss dffk
xq1 d1 ck ckn r1 rst_n vdd vss dffk
xq2 d2 ck ckn r2 rst_n vdd vss dffk
xq3 d3 ck ckn r3 rst_n vdd vss dffk
* d1 = !q0, d2 = q1, d3 = !q2
Npd1_n1 pd1_sn r0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; stacked 1-fin: ~10 ps of hold padding at fast
Npd1_n2 d1 r0 pd1_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd1_p1 pd1_sp r0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd1_p2 d1 r0 pd1_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd2_n1 pd2_sn r1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd2_n2 d2 r1 pd2_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd2_p1 pd2_sp r1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd2_p2 d2 r1 pd2_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd3_n1 pd3_sn r2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd3_n2 d3 r2 pd3_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd3_p1 pd3_sp r2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd3_p2 d3 r2 pd3_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* d0 = NOR(q0..q3) = AND(d1, r1, d3, r3): NAND4 into a stacked inverter
Nnand_n0 nand_x0 d1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2-fin series NMOS against 1-fin PMOS
Nnand_n1 nand_x1 r1 nand_x0 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nnand_n2 nand_x2 d3 nand_x1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nnand_n3 alln r3 nand_x2 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; r3, the last input to rise, nearest the output
Nnand_p0 alln d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnand_p1 alln r1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnand_p2 alln d3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nnand_p3 alln r3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd0_n1 pd0_sn alln vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; stacked: hold, r1 and r3 reach it unpadded
Npd0_n2 d0 alln pd0_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd0_p1 pd0_sp alln vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npd0_p2 d0 alln pd0_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* clk_word: two inverters into the logic's clock input
Ncwa_n cwa r0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: light on the ring
Ncwa_p cwa r0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ncw_n clk_word cwa vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}   ; 4 fins: the logic's clock pin
Ncw_p clk_word cwa vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* load: two inverters into four ser5 load pins and their wire
Nlda_n lda r2 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: light on the ring
Nlda_p lda r2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nld_n load lda vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}   ; 6 fins: four 2-fin load inverters and wire
Nld_p load lda vdd vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
* hold padding: d1 and d3 stay light, as they also feed the NAND4, the ring's longest path at slow
Cpad_d2 d2 vss {1f*cscale}   ; hold at fast: r1 has the lightest load of the ring
Cw_d0 d0 vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_d2 d2 vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_pd0_sn pd0_sn vss {0.15f*cscale}
Cw_pd0_sp pd0_sp vss {0.15f*cscale}
Cw_pd1_sn pd1_sn vss {0.15f*cscale}
Cw_pd1_sp pd1_sp vss {0.15f*cscale}
Cw_pd2_sn pd2_sn vss {0.15f*cscale}
Cw_pd2_sp pd2_sp vss {0.15f*cscale}
Cw_pd3_sn pd3_sn vss {0.15f*cscale}
Cw_pd3_sp pd3_sp vss {0.15f*cscale}
Cw_nand_x0 nand_x0 vss {0.15f*cscale}
Cw_nand_x1 nand_x1 vss {0.15f*cscale}
Cw_nand_x2 nand_x2 vss {0.15f*cscale}
Cw_alln alln vss {0.15f*cscale}
Cw_cwa cwa vss {0.15f*cscale}
Cw_clk_word clk_word vss {0.15f*cscale}
Cw_lda lda vss {0.15f*cscale}
Cw_load load vss {0.15f*cscale}
.ends div5
