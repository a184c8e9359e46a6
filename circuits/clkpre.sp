* clkpre: predriver for one 5 GHz clock phase: buffers ph_in into a matched true/complement pair ph, phb.
* 7-bit binary switched-cap trim (t6 MSB) on the shared mid node delays the falling ph / rising phb edge
* (the window boundary); the rising ph edge is reset fast and left untrimmed.
.subckt clkpre ph_in t0 t1 t2 t3 t4 t5 t6 ph phb vdd vss
* input stage: pull-up through Rtrim, pull-down resets mid each cycle so every code starts from 0 V
Nin_p pu ph_in vdd vdd pmos_lvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.592e-06 pdej=2.592e-06   ; ~150 ohm, small beside Rtrim
Rtrim pu mid {0.66k*rscale}   ; delay a trim cap tracks R x C, not the PMOS: less slow/fast spread of the step
Nin_n mid ph_in vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.728e-06 pdej=1.728e-06   ; resets ~80 fF of trim caps in ~10 ps
* trim caps: bit i is 2^i unit cells, each with a 1-fin NMOS switch to vss; its net spans 2^i cells, so its
* wire load is 2^i x 0.15 fF and the off-state residue stays binary (no MSB jump)
Ctrim0 mid tc0 {1*0.6f*cscale}   ; 0.6 fF units: the off-state residue ~25% of a unit (0.2 fF lost half its swing)
Nsw0 tc0 t0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08
Cw_tc0 tc0 vss {1*0.15f*cscale}
Ctrim1 mid tc1 {2*0.6f*cscale}
Nsw1 tc1 t1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cw_tc1 tc1 vss {2*0.15f*cscale}
Ctrim2 mid tc2 {4*0.6f*cscale}
Nsw2 tc2 t2 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tc2 tc2 vss {4*0.15f*cscale}
Ctrim3 mid tc3 {8*0.6f*cscale}
Nsw3 tc3 t3 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07
Cw_tc3 tc3 vss {8*0.15f*cscale}
Ctrim4 mid tc4 {16*0.6f*cscale}
Nsw4 tc4 t4 vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=8.64e-07 pdej=8.64e-07
Cw_tc4 tc4 vss {16*0.15f*cscale}
Ctrim5 mid tc5 {32*0.6f*cscale}
Nsw5 tc5 t5 vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.728e-06 pdej=1.728e-06
Cw_tc5 tc5 vss {32*0.15f*cscale}
Ctrim6 mid tc6 {64*0.6f*cscale}
Nsw6 tc6 t6 vss vss nmos_lvt l=20n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=3.456e-06 pdej=3.456e-06
Cw_tc6 tc6 vss {64*0.15f*cscale}
* buffer mid -> s1 -> s2 -> s3
Nb1_p s1 mid vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07   ; small 8n/6p gate: trips early on
Nb1_n s1 mid vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07   ; the slow RC edge, little crowbar
Nb2_p s2 s1 vdd vdd pmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06   ; FO ~3-4 taper to the splitter
Nb2_n s2 s1 vss vss nmos_lvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=7.56e-07 pdej=7.56e-07
Nb3_p s3 s2 vdd vdd pmos_lvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2.592e-06 pdej=2.592e-06
Nb3_n s3 s2 vss vss nmos_lvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06
* splitter: inverter branch (s3 -> pa) against an always-on transmission gate (s3 -> pb) of equal delay
Nsa_p pa s3 vdd vdd pmos_lvt l=20n nfin=28 asej=2.041e-14 adej=2.041e-14 psej=1.512e-06 pdej=1.512e-06
Nsa_n pa s3 vss vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.08e-06 pdej=1.08e-06
Ntg_n pb vdd s3 vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07   ; TG 8n/11p: ph fall against phb rise
Ntg_p pb vss s3 vdd pmos_lvt l=20n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=5.94e-07 pdej=5.94e-07   ; within +-1.5 ps (20n/28p: phb 6 ps early)
Nxa_p pa pb vdd vdd pmos_lvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=3.78e-07 pdej=3.78e-07   ; weak cross-coupled pair: exact complements
Nxa_n pa pb vss vss nmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=2.7e-07 pdej=2.7e-07
Nxb_p pb pa vdd vdd pmos_lvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=3.78e-07 pdej=3.78e-07
Nxb_n pb pa vss vss nmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=2.7e-07 pdej=2.7e-07
* output drivers, identical
Ndrv_ph_p ph pa vdd vdd pmos_lvt l=20n nfin=110 asej=8.019e-14 adej=8.019e-14 psej=5.94e-06 pdej=5.94e-06   ; ~100 fF of mux gates, 13-21 ps edges
Ndrv_ph_n ph pa vss vss nmos_lvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.32e-06 pdej=4.32e-06
Ndrv_phb_p phb pb vdd vdd pmos_lvt l=20n nfin=110 asej=8.019e-14 adej=8.019e-14 psej=5.94e-06 pdej=5.94e-06
Ndrv_phb_n phb pb vss vss nmos_lvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.32e-06 pdej=4.32e-06
Cw_pu pu vss {0.15f*cscale}
Cw_mid mid vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_pa pa vss {0.15f*cscale}
Cw_pb pb vss {0.15f*cscale}
Cw_ph ph vss {0.15f*cscale}
Cw_phb phb vss {0.15f*cscale}
.ends clkpre
