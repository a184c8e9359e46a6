* Tap alignment: retimes the four 5 GHz slot streams into 16 full-swing complementary pairs (tap x slot)
* for the CML muxes. Slot k launches on ph(k+3), 100 ps before its window at the bench phases (the mux
* sees it later by its clock predriver's delay). Frame delays as the architecture's tap-stream table.
.subckt tapalign s0 s1 s2 s3 ph0 ph1 ph2 ph3 pre_s0 pre_s1 pre_s2 pre_s3 pre_s0b pre_s1b pre_s2b pre_s3b main_s0 main_s1 main_s2 main_s3 main_s0b main_s1b main_s2b main_s3b post1_s0 post1_s1 post1_s2 post1_s3 post1_s0b post1_s1b post1_s2b post1_s3b post2_s0 post2_s1 post2_s2 post2_s3 post2_s0b post2_s1b post2_s2b post2_s3b vdd vss
* clock buffers sized about one fin a flop: ph0 7 flops, ph1 4, ph2 8, ph3 4
xck0 ph0 ck0 vdd vss clkbuf nf=7
xck1 ph1 ck1 vdd vss clkbuf nf=4
xck2 ph2 ck2 vdd vss clkbuf nf=8
xck3 ph3 ck3 vdd vss clkbuf nf=4
* hold padding for the ph0 -> ph0 crossings (clock-to-Q alone is ~24 ps at fast): two stacked
* 1-fin inverters, ~10 ps each at fast; these crossings have ~140 ps of setup at slow
Nsd0a_n1 sd0a_sn s0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0a_n2 sd0a s0 sd0a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0a_p1 sd0a_sp s0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0a_p2 sd0a s0 sd0a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0_n1 sd0_sn sd0a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0_n2 sd0 sd0a sd0_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0_p1 sd0_sp sd0a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd0_p2 sd0 sd0a sd0_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1a_n1 sd1a_sn s1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1a_n2 sd1a s1 sd1a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1a_p1 sd1a_sp s1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1a_p2 sd1a s1 sd1a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1_n1 sd1_sn sd1a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1_n2 sd1 sd1a sd1_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1_p1 sd1_sp sd1a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd1_p2 sd1 sd1a sd1_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2a_n1 sd2a_sn s2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2a_n2 sd2a s2 sd2a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2a_p1 sd2a_sp s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2a_p2 sd2a s2 sd2a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2_n1 sd2_sn sd2a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2_n2 sd2 sd2a sd2_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2_p1 sd2_sp sd2a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd2_p2 sd2 sd2a sd2_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3a_n1 sd3a_sn s3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3a_n2 sd3a s3 sd3a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3a_p1 sd3a_sp s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3a_p2 sd3a s3 sd3a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3_n1 sd3_sn sd3a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3_n2 sd3 sd3a sd3_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3_p1 sd3_sp sd3a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsd3_p2 sd3 sd3a sd3_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* a(j): s(j) retimed on ph2 (100 ps crossing); b(j): s(j) one frame later on ph0
xa0 s0 ck2 a0 vdd vss dff
xa1 s1 ck2 a1 vdd vss dff
xa2 s2 ck2 a2 vdd vss dff
xa3 s3 ck2 a3 vdd vss dff
xb1 sd1 ck0 b1 vdd vss dff
xb2 sd2 ck0 b2 vdd vss dff
xb3 sd3 ck0 b3 vdd vss dff
* b3 into the ph0 flop of post2 slot 1 is a ph0 -> ph0 crossing too
Nbd3a_n1 bd3a_sn b3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3a_n2 bd3a b3 bd3a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3a_p1 bd3a_sp b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3a_p2 bd3a b3 bd3a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3_n1 bd3_sn bd3a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3_n2 bd3 bd3a bd3_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3_p1 bd3_sp bd3a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nbd3_p2 bd3 bd3a bd3_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* final flops: slot 0 on ph3, slot 1 on ph0 (padded inputs), slot 2 on ph1, slot 3 on ph2
* pre = b[n+1]: s1 d1, s2 d1, s3 d1, s0 d0
xpre_0 s1 ck3 pre_q0 vdd vss dff
xpre_1 sd2 ck0 pre_q1 vdd vss dff
xpre_2 a3 ck1 pre_q2 vdd vss dff
xpre_3 s0 ck2 pre_q3 vdd vss dff
* main = b[n]: s0 d1, s1 d1, s2 d1, s3 d1
xmain_0 s0 ck3 main_q0 vdd vss dff
xmain_1 sd1 ck0 main_q1 vdd vss dff
xmain_2 a2 ck1 main_q2 vdd vss dff
xmain_3 b3 ck2 main_q3 vdd vss dff
* post1 = b[n-1]: s3 d2, s0 d1, s1 d1, s2 d1
xpost1_0 b3 ck3 post1_q0 vdd vss dff
xpost1_1 sd0 ck0 post1_q1 vdd vss dff
xpost1_2 a1 ck1 post1_q2 vdd vss dff
xpost1_3 b2 ck2 post1_q3 vdd vss dff
* post2 = b[n-2]: s2 d2, s3 d2, s0 d1, s1 d1
xpost2_0 b2 ck3 post2_q0 vdd vss dff
xpost2_1 bd3 ck0 post2_q1 vdd vss dff
xpost2_2 a0 ck1 post2_q2 vdd vss dff
xpost2_3 b1 ck2 post2_q3 vdd vss dff
* output stages: q -> inverter -> y, then a splitter (inverter | always-on pass gate) with a 1-fin
* cross-coupled pair, then matched output inverters sized to the mux gate. Splitter inverter and
* pass gate are P-heavy: with equal n/p, d and db crossed 5 ps apart (the inverter rises slower than
* the pass gate falls); now within ~2 ps at tt, slow and fast
* pre: 2.5 fF a side; first inverter 2 fins, splitter inverter 1n/4p, pass gate 1n/3p, output 5
Npre_y0_n pre_y0 pre_q0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_y0_p pre_y0 pre_q0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_x0_n pre_x0 pre_y0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_x0_p pre_x0 pre_y0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npre_xb0_n pre_xb0 vdd pre_y0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_xb0_p pre_xb0 vss pre_y0 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npre_kx0_n pre_xb0 pre_x0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kx0_p pre_xb0 pre_x0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb0_n pre_x0 pre_xb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb0_p pre_x0 pre_xb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_s0_n pre_s0 pre_xb0 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s0_p pre_s0 pre_xb0 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s0b_n pre_s0b pre_x0 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s0b_p pre_s0b pre_x0 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_y1_n pre_y1 pre_q1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_y1_p pre_y1 pre_q1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_x1_n pre_x1 pre_y1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_x1_p pre_x1 pre_y1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npre_xb1_n pre_xb1 vdd pre_y1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_xb1_p pre_xb1 vss pre_y1 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npre_kx1_n pre_xb1 pre_x1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kx1_p pre_xb1 pre_x1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb1_n pre_x1 pre_xb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb1_p pre_x1 pre_xb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_s1_n pre_s1 pre_xb1 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s1_p pre_s1 pre_xb1 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s1b_n pre_s1b pre_x1 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s1b_p pre_s1b pre_x1 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_y2_n pre_y2 pre_q2 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_y2_p pre_y2 pre_q2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_x2_n pre_x2 pre_y2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_x2_p pre_x2 pre_y2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npre_xb2_n pre_xb2 vdd pre_y2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_xb2_p pre_xb2 vss pre_y2 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npre_kx2_n pre_xb2 pre_x2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kx2_p pre_xb2 pre_x2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb2_n pre_x2 pre_xb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb2_p pre_x2 pre_xb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_s2_n pre_s2 pre_xb2 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s2_p pre_s2 pre_xb2 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s2b_n pre_s2b pre_x2 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s2b_p pre_s2b pre_x2 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_y3_n pre_y3 pre_q3 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_y3_p pre_y3 pre_q3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npre_x3_n pre_x3 pre_y3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_x3_p pre_x3 pre_y3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npre_xb3_n pre_xb3 vdd pre_y3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_xb3_p pre_xb3 vss pre_y3 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npre_kx3_n pre_xb3 pre_x3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kx3_p pre_xb3 pre_x3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb3_n pre_x3 pre_xb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_kxb3_p pre_x3 pre_xb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npre_s3_n pre_s3 pre_xb3 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s3_p pre_s3 pre_xb3 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s3b_n pre_s3b pre_x3 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npre_s3b_p pre_s3b pre_x3 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
* main: 10 fF a side; first inverter 4 fins, splitter inverter 3n/9p, pass gate 3n/6p, output 16
Nmain_y0_n main_y0 main_q0 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_y0_p main_y0 main_q0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_x0_n main_x0 main_y0 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_x0_p main_x0 main_y0 vdd vdd pmos_lvt l=20n nfin=9 asej={9*7.29e-16} adej={9*7.29e-16} psej={9*5.4e-8} pdej={9*5.4e-8}
Nmain_xb0_n main_xb0 vdd main_y0 vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_xb0_p main_xb0 vss main_y0 vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Nmain_kx0_n main_xb0 main_x0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kx0_p main_xb0 main_x0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb0_n main_x0 main_xb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb0_p main_x0 main_xb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_s0_n main_s0 main_xb0 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s0_p main_s0 main_xb0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s0b_n main_s0b main_x0 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s0b_p main_s0b main_x0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_y1_n main_y1 main_q1 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_y1_p main_y1 main_q1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_x1_n main_x1 main_y1 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_x1_p main_x1 main_y1 vdd vdd pmos_lvt l=20n nfin=9 asej={9*7.29e-16} adej={9*7.29e-16} psej={9*5.4e-8} pdej={9*5.4e-8}
Nmain_xb1_n main_xb1 vdd main_y1 vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_xb1_p main_xb1 vss main_y1 vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Nmain_kx1_n main_xb1 main_x1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kx1_p main_xb1 main_x1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb1_n main_x1 main_xb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb1_p main_x1 main_xb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_s1_n main_s1 main_xb1 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s1_p main_s1 main_xb1 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s1b_n main_s1b main_x1 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s1b_p main_s1b main_x1 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_y2_n main_y2 main_q2 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_y2_p main_y2 main_q2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_x2_n main_x2 main_y2 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_x2_p main_x2 main_y2 vdd vdd pmos_lvt l=20n nfin=9 asej={9*7.29e-16} adej={9*7.29e-16} psej={9*5.4e-8} pdej={9*5.4e-8}
Nmain_xb2_n main_xb2 vdd main_y2 vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_xb2_p main_xb2 vss main_y2 vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Nmain_kx2_n main_xb2 main_x2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kx2_p main_xb2 main_x2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb2_n main_x2 main_xb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb2_p main_x2 main_xb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_s2_n main_s2 main_xb2 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s2_p main_s2 main_xb2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s2b_n main_s2b main_x2 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s2b_p main_s2b main_x2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_y3_n main_y3 main_q3 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_y3_p main_y3 main_q3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nmain_x3_n main_x3 main_y3 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_x3_p main_x3 main_y3 vdd vdd pmos_lvt l=20n nfin=9 asej={9*7.29e-16} adej={9*7.29e-16} psej={9*5.4e-8} pdej={9*5.4e-8}
Nmain_xb3_n main_xb3 vdd main_y3 vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Nmain_xb3_p main_xb3 vss main_y3 vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Nmain_kx3_n main_xb3 main_x3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kx3_p main_xb3 main_x3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb3_n main_x3 main_xb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_kxb3_p main_x3 main_xb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmain_s3_n main_s3 main_xb3 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s3_p main_s3 main_xb3 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s3b_n main_s3b main_x3 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nmain_s3b_p main_s3b main_x3 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
* post1: 5 fF a side; first inverter 3 fins, splitter inverter 1n/4p, pass gate 1n/3p, output 8
Npost1_y0_n post1_y0 post1_q0 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_y0_p post1_y0 post1_q0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_x0_n post1_x0 post1_y0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_x0_p post1_x0 post1_y0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost1_xb0_n post1_xb0 vdd post1_y0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_xb0_p post1_xb0 vss post1_y0 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_kx0_n post1_xb0 post1_x0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kx0_p post1_xb0 post1_x0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb0_n post1_x0 post1_xb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb0_p post1_x0 post1_xb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_s0_n post1_s0 post1_xb0 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s0_p post1_s0 post1_xb0 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s0b_n post1_s0b post1_x0 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s0b_p post1_s0b post1_x0 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_y1_n post1_y1 post1_q1 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_y1_p post1_y1 post1_q1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_x1_n post1_x1 post1_y1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_x1_p post1_x1 post1_y1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost1_xb1_n post1_xb1 vdd post1_y1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_xb1_p post1_xb1 vss post1_y1 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_kx1_n post1_xb1 post1_x1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kx1_p post1_xb1 post1_x1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb1_n post1_x1 post1_xb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb1_p post1_x1 post1_xb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_s1_n post1_s1 post1_xb1 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s1_p post1_s1 post1_xb1 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s1b_n post1_s1b post1_x1 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s1b_p post1_s1b post1_x1 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_y2_n post1_y2 post1_q2 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_y2_p post1_y2 post1_q2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_x2_n post1_x2 post1_y2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_x2_p post1_x2 post1_y2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost1_xb2_n post1_xb2 vdd post1_y2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_xb2_p post1_xb2 vss post1_y2 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_kx2_n post1_xb2 post1_x2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kx2_p post1_xb2 post1_x2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb2_n post1_x2 post1_xb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb2_p post1_x2 post1_xb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_s2_n post1_s2 post1_xb2 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s2_p post1_s2 post1_xb2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s2b_n post1_s2b post1_x2 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s2b_p post1_s2b post1_x2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_y3_n post1_y3 post1_q3 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_y3_p post1_y3 post1_q3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_x3_n post1_x3 post1_y3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_x3_p post1_x3 post1_y3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost1_xb3_n post1_xb3 vdd post1_y3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_xb3_p post1_xb3 vss post1_y3 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost1_kx3_n post1_xb3 post1_x3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kx3_p post1_xb3 post1_x3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb3_n post1_x3 post1_xb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_kxb3_p post1_x3 post1_xb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost1_s3_n post1_s3 post1_xb3 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s3_p post1_s3 post1_xb3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s3b_n post1_s3b post1_x3 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Npost1_s3b_p post1_s3b post1_x3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
* post2: 2.5 fF a side; first inverter 2 fins, splitter inverter 1n/4p, pass gate 1n/3p, output 5
Npost2_y0_n post2_y0 post2_q0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_y0_p post2_y0 post2_q0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_x0_n post2_x0 post2_y0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_x0_p post2_x0 post2_y0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost2_xb0_n post2_xb0 vdd post2_y0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_xb0_p post2_xb0 vss post2_y0 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost2_kx0_n post2_xb0 post2_x0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kx0_p post2_xb0 post2_x0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb0_n post2_x0 post2_xb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb0_p post2_x0 post2_xb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_s0_n post2_s0 post2_xb0 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s0_p post2_s0 post2_xb0 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s0b_n post2_s0b post2_x0 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s0b_p post2_s0b post2_x0 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_y1_n post2_y1 post2_q1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_y1_p post2_y1 post2_q1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_x1_n post2_x1 post2_y1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_x1_p post2_x1 post2_y1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost2_xb1_n post2_xb1 vdd post2_y1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_xb1_p post2_xb1 vss post2_y1 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost2_kx1_n post2_xb1 post2_x1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kx1_p post2_xb1 post2_x1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb1_n post2_x1 post2_xb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb1_p post2_x1 post2_xb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_s1_n post2_s1 post2_xb1 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s1_p post2_s1 post2_xb1 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s1b_n post2_s1b post2_x1 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s1b_p post2_s1b post2_x1 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_y2_n post2_y2 post2_q2 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_y2_p post2_y2 post2_q2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_x2_n post2_x2 post2_y2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_x2_p post2_x2 post2_y2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost2_xb2_n post2_xb2 vdd post2_y2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_xb2_p post2_xb2 vss post2_y2 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost2_kx2_n post2_xb2 post2_x2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kx2_p post2_xb2 post2_x2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb2_n post2_x2 post2_xb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb2_p post2_x2 post2_xb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_s2_n post2_s2 post2_xb2 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s2_p post2_s2 post2_xb2 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s2b_n post2_s2b post2_x2 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s2b_p post2_s2b post2_x2 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_y3_n post2_y3 post2_q3 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_y3_p post2_y3 post2_q3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npost2_x3_n post2_x3 post2_y3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_x3_p post2_x3 post2_y3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npost2_xb3_n post2_xb3 vdd post2_y3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_xb3_p post2_xb3 vss post2_y3 vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
Npost2_kx3_n post2_xb3 post2_x3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kx3_p post2_xb3 post2_x3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb3_n post2_x3 post2_xb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_kxb3_p post2_x3 post2_xb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npost2_s3_n post2_s3 post2_xb3 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s3_p post2_s3 post2_xb3 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s3b_n post2_s3b post2_x3 vss vss nmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Npost2_s3b_p post2_s3b post2_x3 vdd vdd pmos_lvt l=20n nfin=5 asej={5*7.29e-16} adej={5*7.29e-16} psej={5*5.4e-8} pdej={5*5.4e-8}
Cw_sd0a_sn sd0a_sn vss {0.15f*cscale}
Cw_sd0a_sp sd0a_sp vss {0.15f*cscale}
Cw_sd0_sn sd0_sn vss {0.15f*cscale}
Cw_sd0_sp sd0_sp vss {0.15f*cscale}
Cw_sd0a sd0a vss {0.15f*cscale}
Cw_sd0 sd0 vss {0.15f*cscale}
Cw_sd1a_sn sd1a_sn vss {0.15f*cscale}
Cw_sd1a_sp sd1a_sp vss {0.15f*cscale}
Cw_sd1_sn sd1_sn vss {0.15f*cscale}
Cw_sd1_sp sd1_sp vss {0.15f*cscale}
Cw_sd1a sd1a vss {0.15f*cscale}
Cw_sd1 sd1 vss {0.15f*cscale}
Cw_sd2a_sn sd2a_sn vss {0.15f*cscale}
Cw_sd2a_sp sd2a_sp vss {0.15f*cscale}
Cw_sd2_sn sd2_sn vss {0.15f*cscale}
Cw_sd2_sp sd2_sp vss {0.15f*cscale}
Cw_sd2a sd2a vss {0.15f*cscale}
Cw_sd2 sd2 vss {0.15f*cscale}
Cw_sd3a_sn sd3a_sn vss {0.15f*cscale}
Cw_sd3a_sp sd3a_sp vss {0.15f*cscale}
Cw_sd3_sn sd3_sn vss {0.15f*cscale}
Cw_sd3_sp sd3_sp vss {0.15f*cscale}
Cw_sd3a sd3a vss {0.15f*cscale}
Cw_sd3 sd3 vss {0.15f*cscale}
Cw_bd3a_sn bd3a_sn vss {0.15f*cscale}
Cw_bd3a_sp bd3a_sp vss {0.15f*cscale}
Cw_bd3_sn bd3_sn vss {0.15f*cscale}
Cw_bd3_sp bd3_sp vss {0.15f*cscale}
Cw_bd3a bd3a vss {0.15f*cscale}
Cw_bd3 bd3 vss {0.15f*cscale}
Cw_pre_y0 pre_y0 vss {0.15f*cscale}
Cw_pre_x0 pre_x0 vss {0.15f*cscale}
Cw_pre_xb0 pre_xb0 vss {0.15f*cscale}
Cw_pre_s0 pre_s0 vss {0.15f*cscale}
Cw_pre_s0b pre_s0b vss {0.15f*cscale}
Cw_pre_y1 pre_y1 vss {0.15f*cscale}
Cw_pre_x1 pre_x1 vss {0.15f*cscale}
Cw_pre_xb1 pre_xb1 vss {0.15f*cscale}
Cw_pre_s1 pre_s1 vss {0.15f*cscale}
Cw_pre_s1b pre_s1b vss {0.15f*cscale}
Cw_pre_y2 pre_y2 vss {0.15f*cscale}
Cw_pre_x2 pre_x2 vss {0.15f*cscale}
Cw_pre_xb2 pre_xb2 vss {0.15f*cscale}
Cw_pre_s2 pre_s2 vss {0.15f*cscale}
Cw_pre_s2b pre_s2b vss {0.15f*cscale}
Cw_pre_y3 pre_y3 vss {0.15f*cscale}
Cw_pre_x3 pre_x3 vss {0.15f*cscale}
Cw_pre_xb3 pre_xb3 vss {0.15f*cscale}
Cw_pre_s3 pre_s3 vss {0.15f*cscale}
Cw_pre_s3b pre_s3b vss {0.15f*cscale}
Cw_main_y0 main_y0 vss {0.15f*cscale}
Cw_main_x0 main_x0 vss {0.15f*cscale}
Cw_main_xb0 main_xb0 vss {0.15f*cscale}
Cw_main_s0 main_s0 vss {0.15f*cscale}
Cw_main_s0b main_s0b vss {0.15f*cscale}
Cw_main_y1 main_y1 vss {0.15f*cscale}
Cw_main_x1 main_x1 vss {0.15f*cscale}
Cw_main_xb1 main_xb1 vss {0.15f*cscale}
Cw_main_s1 main_s1 vss {0.15f*cscale}
Cw_main_s1b main_s1b vss {0.15f*cscale}
Cw_main_y2 main_y2 vss {0.15f*cscale}
Cw_main_x2 main_x2 vss {0.15f*cscale}
Cw_main_xb2 main_xb2 vss {0.15f*cscale}
Cw_main_s2 main_s2 vss {0.15f*cscale}
Cw_main_s2b main_s2b vss {0.15f*cscale}
Cw_main_y3 main_y3 vss {0.15f*cscale}
Cw_main_x3 main_x3 vss {0.15f*cscale}
Cw_main_xb3 main_xb3 vss {0.15f*cscale}
Cw_main_s3 main_s3 vss {0.15f*cscale}
Cw_main_s3b main_s3b vss {0.15f*cscale}
Cw_post1_y0 post1_y0 vss {0.15f*cscale}
Cw_post1_x0 post1_x0 vss {0.15f*cscale}
Cw_post1_xb0 post1_xb0 vss {0.15f*cscale}
Cw_post1_s0 post1_s0 vss {0.15f*cscale}
Cw_post1_s0b post1_s0b vss {0.15f*cscale}
Cw_post1_y1 post1_y1 vss {0.15f*cscale}
Cw_post1_x1 post1_x1 vss {0.15f*cscale}
Cw_post1_xb1 post1_xb1 vss {0.15f*cscale}
Cw_post1_s1 post1_s1 vss {0.15f*cscale}
Cw_post1_s1b post1_s1b vss {0.15f*cscale}
Cw_post1_y2 post1_y2 vss {0.15f*cscale}
Cw_post1_x2 post1_x2 vss {0.15f*cscale}
Cw_post1_xb2 post1_xb2 vss {0.15f*cscale}
Cw_post1_s2 post1_s2 vss {0.15f*cscale}
Cw_post1_s2b post1_s2b vss {0.15f*cscale}
Cw_post1_y3 post1_y3 vss {0.15f*cscale}
Cw_post1_x3 post1_x3 vss {0.15f*cscale}
Cw_post1_xb3 post1_xb3 vss {0.15f*cscale}
Cw_post1_s3 post1_s3 vss {0.15f*cscale}
Cw_post1_s3b post1_s3b vss {0.15f*cscale}
Cw_post2_y0 post2_y0 vss {0.15f*cscale}
Cw_post2_x0 post2_x0 vss {0.15f*cscale}
Cw_post2_xb0 post2_xb0 vss {0.15f*cscale}
Cw_post2_s0 post2_s0 vss {0.15f*cscale}
Cw_post2_s0b post2_s0b vss {0.15f*cscale}
Cw_post2_y1 post2_y1 vss {0.15f*cscale}
Cw_post2_x1 post2_x1 vss {0.15f*cscale}
Cw_post2_xb1 post2_xb1 vss {0.15f*cscale}
Cw_post2_s1 post2_s1 vss {0.15f*cscale}
Cw_post2_s1b post2_s1b vss {0.15f*cscale}
Cw_post2_y2 post2_y2 vss {0.15f*cscale}
Cw_post2_x2 post2_x2 vss {0.15f*cscale}
Cw_post2_xb2 post2_xb2 vss {0.15f*cscale}
Cw_post2_s2 post2_s2 vss {0.15f*cscale}
Cw_post2_s2b post2_s2b vss {0.15f*cscale}
Cw_post2_y3 post2_y3 vss {0.15f*cscale}
Cw_post2_x3 post2_x3 vss {0.15f*cscale}
Cw_post2_xb3 post2_xb3 vss {0.15f*cscale}
Cw_post2_s3 post2_s3 vss {0.15f*cscale}
Cw_post2_s3b post2_s3b vss {0.15f*cscale}
.ends tapalign
