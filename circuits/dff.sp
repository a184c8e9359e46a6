* Static master-slave D flip-flop, rising-edge, transmission-gate type with clocked keepers.
* Local clock pair (ckn, then ckp one stage later) so the clock pin is one small inverter and the
* pass gates and keepers switch on matched edges.
.subckt dff d clk q vdd vss
* local clock: 2-fin inverters drive 4 one-fin gates and 0.15 fF wire each
Nckn_n ckn clk vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nckn_p ckn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* master: transparent while clk is low; one-fin pass gate into a one-fin inverter
Nmtg_n d ckn m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmtg_p d ckp m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_n mb m vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nminv_p mb m vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* master keeper: clocked inverter mb -> m, on while clk is high (never fights the pass gate)
Nmkp_n1 mk_n mb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmkp_n2 m ckp mk_n vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmkp_p1 mk_p mb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nmkp_p2 m ckn mk_p vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave: transparent while clk is high
Nstg_n mb ckp s vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nstg_p mb ckn s vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsinv_n sb s vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsinv_p sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* slave keeper: clocked inverter sb -> s, on while clk is low
Nskp_n1 sk_n sb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nskp_n2 s ckn sk_n vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nskp_p1 sk_p sb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nskp_p2 s ckp sk_p vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* output inverter from s (s holds D inverted), 2 fins: drives a few flop inputs and local wire
Nqinv_n q s vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nqinv_p q s vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Cw_ckn ckn vss {0.15f*cscale}
Cw_ckp ckp vss {0.15f*cscale}
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mk_n mk_n vss {0.15f*cscale}
Cw_mk_p mk_p vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_sk_n sk_n vss {0.15f*cscale}
Cw_sk_p sk_p vss {0.15f*cscale}
Cw_q q vss {0.15f*cscale}
.ends dff
