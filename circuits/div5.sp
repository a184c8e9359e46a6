* Divide-by-5 on ph0: self-correcting ring q0 -> q1 -> q2 -> q3 with d0 = NOR(q0..q3), so any power-up
* state flushes into the one-hot cycle within 5 cycles. clk_word = q0 (1 GHz, 20% duty); load = q2,
* high before the third ph0 edge after clk_word rises, where the four ser5 take the word.
.subckt div5 ph0 clk_word load vdd vss
xck ph0 ck vdd vss clkbuf nf=4
xq0 d0 ck q0 vdd vss dff
xq1 d1 ck q1 vdd vss dff
xq2 d2 ck q2 vdd vss dff
xq3 d3 ck q3 vdd vss dff
* d0 = NOR(q0,q1) AND NOR(q2,q3): two-high stacks only, NOR pull-ups at 2 fins to match the 1-fin pull-downs
Nn01_na n01 q0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn01_nb n01 q1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn01_pa n01_p q0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nn01_pb n01 q1 n01_p vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nn23_na n23 q2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn23_nb n23 q3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nn23_pa n23_p q2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nn23_pb n23 q3 n23_p vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* NAND2: series pull-down at 2 fins against 1-fin pull-ups
Nall_na all_n n01 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nall_nb alln n23 all_n vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nall_pa alln n01 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nall_pb alln n23 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* then two stacked inverters for hold and a plain one: d0 = AND(n01, n23)
Nd0a_n1 d0a_sn alln vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0a_n2 d0a alln d0a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0a_p1 d0a_sp alln vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0a_p2 d0a alln d0a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0b_n1 d0b_sn d0a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0b_n2 d0b d0a d0b_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0b_p1 d0b_sp d0a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0b_p2 d0b d0a d0b_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0_n d0 d0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0_p d0 d0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* hold padding q(i) -> d(i+1): two stacked 1-fin inverters, ~10 ps each at fast; clock-to-Q alone is
* ~24 ps at fast on these same-edge crossings
Nd1a_n1 d1a_sn q0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1a_n2 d1a q0 d1a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1a_p1 d1a_sp q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1a_p2 d1a q0 d1a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_n1 d1_sn d1a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_n2 d1 d1a d1_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_p1 d1_sp d1a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_p2 d1 d1a d1_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2a_n1 d2a_sn q1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2a_n2 d2a q1 d2a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2a_p1 d2a_sp q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2a_p2 d2a q1 d2a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_n1 d2_sn d2a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_n2 d2 d2a d2_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_p1 d2_sp d2a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_p2 d2 d2a d2_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3a_n1 d3a_sn q2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3a_n2 d3a q2 d3a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3a_p1 d3a_sp q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3a_p2 d3a q2 d3a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_n1 d3_sn d3a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_n2 d3 d3a d3_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_p1 d3_sp d3a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_p2 d3 d3a d3_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* clk_word: 2-fin then 4-fin inverter into the logic's clock input
Ncwa_n cwa q0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ncwa_p cwa q0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ncw_n clk_word cwa vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Ncw_p clk_word cwa vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* load: two stacked inverters (hold into the ser5 flops), then 2-fin and 6-fin inverters into four
* ser5 load pins (one 2-fin inverter each) and their wire
Nlds_n1 lds_sn q2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nlds_n2 lds q2 lds_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nlds_p1 lds_sp q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nlds_p2 lds q2 lds_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nldt_n1 ldt_sn lds vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nldt_n2 ldt lds ldt_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nldt_p1 ldt_sp lds vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nldt_p2 ldt lds ldt_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nlda_n lda ldt vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nlda_p lda ldt vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nld_n load lda vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Nld_p load lda vdd vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*5.4e-8} pdej={6*5.4e-8}
Cw_d0 d0 vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_d2 d2 vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_n01 n01 vss {0.15f*cscale}
Cw_n01_p n01_p vss {0.15f*cscale}
Cw_n23 n23 vss {0.15f*cscale}
Cw_n23_p n23_p vss {0.15f*cscale}
Cw_all_n all_n vss {0.15f*cscale}
Cw_alln alln vss {0.15f*cscale}
Cw_d1a d1a vss {0.15f*cscale}
Cw_d2a d2a vss {0.15f*cscale}
Cw_d3a d3a vss {0.15f*cscale}
Cw_cwa cwa vss {0.15f*cscale}
Cw_clk_word clk_word vss {0.15f*cscale}
Cw_lda lda vss {0.15f*cscale}
Cw_load load vss {0.15f*cscale}
Cw_d1a_sn d1a_sn vss {0.15f*cscale}
Cw_d1a_sp d1a_sp vss {0.15f*cscale}
Cw_d1_sn d1_sn vss {0.15f*cscale}
Cw_d1_sp d1_sp vss {0.15f*cscale}
Cw_d2a_sn d2a_sn vss {0.15f*cscale}
Cw_d2a_sp d2a_sp vss {0.15f*cscale}
Cw_d2_sn d2_sn vss {0.15f*cscale}
Cw_d2_sp d2_sp vss {0.15f*cscale}
Cw_d3a_sn d3a_sn vss {0.15f*cscale}
Cw_d3a_sp d3a_sp vss {0.15f*cscale}
Cw_d3_sn d3_sn vss {0.15f*cscale}
Cw_d3_sp d3_sp vss {0.15f*cscale}
Cw_d0a_sn d0a_sn vss {0.15f*cscale}
Cw_d0a_sp d0a_sp vss {0.15f*cscale}
Cw_d0b_sn d0b_sn vss {0.15f*cscale}
Cw_d0b_sp d0b_sp vss {0.15f*cscale}
Cw_d0a d0a vss {0.15f*cscale}
Cw_d0b d0b vss {0.15f*cscale}
Cw_lds_sn lds_sn vss {0.15f*cscale}
Cw_lds_sp lds_sp vss {0.15f*cscale}
Cw_ldt_sn ldt_sn vss {0.15f*cscale}
Cw_ldt_sp ldt_sp vss {0.15f*cscale}
Cw_lds lds vss {0.15f*cscale}
Cw_ldt ldt vss {0.15f*cscale}
.ends div5
