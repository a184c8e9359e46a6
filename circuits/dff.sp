* Dynamic master-slave D flip-flops, rising-edge, transmission-gate type: dff, dffh (same with a slow
* output for same-edge crossings), dffk (dffh with a slave keeper) and dffc (complementary outputs for the
* CML mux inputs). Every flop of the serializer runs on a 5 GHz phase all the time, so a storage node
* floats for 100 ps at most (m while clk is high, s while clk is low); it drifts <= 1.6 mV in 100 ps at
* slow (ss, 100 C), <= 3.6 mV at ff 100 C, 0.1 mV at fast (transient with the clock stopped, D opposite).
* clk and ckn are pins: the group's clock buffer (clkbufc) drives both, ckn one inverter after clk.
* Reset (rst_n low): the group's clkbufc holds clk low, so every master passes and every slave holds; a 1-fin
* PMOS pulls the slave node s high (q = 0), so the state is set with the clocks stopped and the DC operating
* point has no floating node. Nothing fights it: the slave pass gate is off while clk is low.
.subckt dff d clk ckn q rst_n vdd vss
* clk drives the master PMOS and slave NMOS, ckn the master NMOS and slave PMOS: 2 fin-gates on each pin
* master: transparent while clk is low; one-fin pass gate into a one-fin inverter
Nmtg_n d ckn m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmtg_p d clk m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_n mb m vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_p mb m vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave: transparent while clk is high; s holds D inverted
Nstg_n mb clk s vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nstg_p mb ckn s vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* output inverter
Nqinv_n q s vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: a few flop inputs and local wire
Nqinv_p q s vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nrst_s s rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; reset: s high, q = 0 (1 fin: one junction on s)
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
.ends dff

* dff with a stacked 1-fin output inverter: ~6 ps more clock-to-Q at fast, for the launch end of
* same-edge (ph0 -> ph0) crossings, where clock-to-Q alone (~14 ps at fast) is short of the 25 ps hold
.subckt dffh d clk ckn q rst_n vdd vss
* master: transparent while clk is low; one-fin pass gate into a one-fin inverter
Nmtg_n d ckn m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmtg_p d clk m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_n mb m vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_p mb m vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave: transparent while clk is high; s holds D inverted
Nstg_n mb clk s vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nstg_p mb ckn s vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* output: stacked 1-fin inverter
Nqinv_n1 qn s vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; stacked: ~6 ps more clock-to-Q at fast
Nqinv_n2 q s qn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nqinv_p1 qp s vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nqinv_p2 q s qp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrst_s s rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; reset: s high, q = 0 (1 fin: one junction on s)
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_qn qn vss {0.15f*cscale}
Cw_qp qp vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
.ends dffh

* dffh with a keeper on its slave: it holds its state with the clock stopped, so a ring of them (div5,
* whose NOR feedback inverts) has a DC state instead of a loop closed through the slaves' leakage
.subckt dffk d clk ckn q rst_n vdd vss
* master: transparent while clk is low; one-fin pass gate into a one-fin inverter
Nmtg_n d ckn m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmtg_p d clk m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_n mb m vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_p mb m vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave: transparent while clk is high; s holds D inverted
Nstg_n mb clk s vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nstg_p mb ckn s vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* output: stacked 1-fin inverter
Nqinv_n1 qn s vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; stacked: ~6 ps more clock-to-Q at fast
Nqinv_n2 q s qn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nqinv_p1 qp s vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nqinv_p2 q s qp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave keeper: clocked inverter q -> s, on while clk is low (off while the slave pass gate drives s)
Nskp_n1 sk_n q vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; 1 fin: holds s, loses to the pass gate
Nskp_n2 s ckn sk_n vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nskp_p1 sk_p q vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nskp_p2 s clk sk_p vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nrst_s s rst_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; reset: s high, q = 0; 2 fins overcome the keeper's stacked NMOS until q falls
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_qn qn vss {0.15f*cscale}
Cw_qp qp vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_sk_n sk_n vss {0.15f*cscale}
Cw_sk_p sk_p vss {0.15f*cscale}
.ends dffk

* dff with complementary outputs: two slave pass gates, from mb and from mbb, into matched output
* inverters, so q and qb switch on the same edge through equal paths (no splitter). The q side's charge
* sharing on mb reaches mbb through mbinv, so mbinv is sized at or above minv (nb >= nd) to keep qb with q.
* pre/post2 (2.5 fF): defaults; post1 (5 fF): nd=3 nb=3 nt=2 no=11 po=6; main (10 fF): nd=4 nb=5 nt=3 no=20 po=12
.subckt dffc d clk ckn q qb rst_n rst idle_n vdd vss params: nd=2 nb=2 nt=1 no=7 po=4
* master: transparent while clk is low
Nmtg_n d ckn m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmtg_p d clk m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_n mb m vss vss nmos_lvt l=20n nfin={nd} asej={nd*7.29e-16} adej={nd*7.29e-16} psej={nd*5.4e-8} pdej={nd*5.4e-8}   ; nd: master inverter
Nminv_p mb m vdd vdd pmos_lvt l=20n nfin={nd} asej={nd*7.29e-16} adej={nd*7.29e-16} psej={nd*5.4e-8} pdej={nd*5.4e-8}
Nmbinv_n mbb mb vss vss nmos_lvt l=20n nfin={nb} asej={nb*7.29e-16} adej={nb*7.29e-16} psej={nb*5.4e-8} pdej={nb*5.4e-8}   ; nb at least nd: q's charge sharing on mb reaches mbb
Nmbinv_p mbb mb vdd vdd pmos_lvt l=20n nfin={nb} asej={nb*7.29e-16} adej={nb*7.29e-16} psej={nb*5.4e-8} pdej={nb*5.4e-8}
* slave: s = mb (D inverted) drives q, sb = mbb (D) drives qb
Nstg_n mb clk s vss nmos_lvt l=20n nfin={nt} asej={nt*7.29e-16} adej={nt*7.29e-16} psej={nt*5.4e-8} pdej={nt*5.4e-8}   ; nt: slave pass gates
Nstg_p mb ckn s vdd pmos_lvt l=20n nfin={nt} asej={nt*7.29e-16} adej={nt*7.29e-16} psej={nt*5.4e-8} pdej={nt*5.4e-8}
Nstgb_n mbb clk sb vss nmos_lvt l=20n nfin={nt} asej={nt*7.29e-16} adej={nt*7.29e-16} psej={nt*5.4e-8} pdej={nt*5.4e-8}
Nstgb_p mbb ckn sb vdd pmos_lvt l=20n nfin={nt} asej={nt*7.29e-16} adej={nt*7.29e-16} psej={nt*5.4e-8} pdej={nt*5.4e-8}
Nqinv_n q s vss vss nmos_lvt l=20n nfin={no} asej={no*7.29e-16} adej={no*7.29e-16} psej={no*5.4e-8} pdej={no*5.4e-8}   ; no ~1.7-1.9 po: the slave NMOS opens
Nqinv_p q s vdd vdd pmos_lvt l=20n nfin={po} asej={po*7.29e-16} adej={po*7.29e-16} psej={po*5.4e-8} pdej={po*5.4e-8}   ; first, so N-heavy evens q rise and qb fall (~1 ps)
Nqbinv_n qb sb vss vss nmos_lvt l=20n nfin={no} asej={no*7.29e-16} adej={no*7.29e-16} psej={no*5.4e-8} pdej={no*5.4e-8}
Nqbinv_p qb sb vdd vdd pmos_lvt l=20n nfin={po} asej={po*7.29e-16} adej={po*7.29e-16} psej={po*5.4e-8} pdej={po*5.4e-8}
Nrst_s s rst_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; reset: s high, q = 0
Nidle_s s idle_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; idle: s high; two junctions on s as on sb, so q and qb stay matched
Nrst_sb sb rst vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; reset: sb low, qb = 1
Nidle_sb sb idle_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; idle: sb high too, q = qb = 0 (rst then low)
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mbb mbb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
.ends dffc
