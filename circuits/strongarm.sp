* strongarm: StrongARM comparator with an SR latch: cmp_out = 1 when inp > inn at the rising clk edge,
* held through the precharge phase until the next decision.
.subckt strongarm inp inn clk cmp_out vdd vss
* clock buffer
Nckb_n clkn clk vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; the logic's cmp_clk sees one 1-fin inverter
Nckb_p clkn clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nck_n ck clkn vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nck_p ck clkn vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* tail and input pair
Ntail t ck vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nin1 x1 inp t vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}   ; 4 fins at the preamp's 0.34-0.37 V output level
Nin2 x2 inn t vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* cross-coupled pair: o1 falls first when inp > inn
Nl1n o1 o2 x1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nl2n o2 o1 x2 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nl1p o1 o2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nl2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* precharge of outputs and internal nodes while ck is low (no memory of the last decision)
Npc1 o1 ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npc2 o2 ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npx1 x1 ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npx2 x2 ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* NAND SR latch: o1 low sets q, o2 low resets it; both high (precharge) holds
Nsa_n1 q o1 sa_m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsa_n2 sa_m qb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsa_p1 q o1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsa_p2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsb_n1 qb o2 sb_m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsb_n2 sb_m q vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsb_p1 qb o2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsb_p2 qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* output: two inverters into the logic's synchroniser
Nob_n qo q vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nob_p qo q vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
No_n cmp_out qo vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: the synchroniser's input and local wire
No_p cmp_out qo vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Cw_clk clk vss {0.15f*cscale}
Cw_clkn clkn vss {0.15f*cscale}
Cw_ck ck vss {0.15f*cscale}
Cw_t t vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_o1 o1 vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_sa_m sa_m vss {0.15f*cscale}
Cw_sb_m sb_m vss {0.15f*cscale}
Cw_qo qo vss {0.15f*cscale}
Cw_cmp_out cmp_out vss {0.15f*cscale}
* the latch starts holding 0 (a bench's own .ic after the instance overrides it)
.ic v(q)=0
.ends strongarm
