* cmlmux4: pseudo-differential 4:1 CML mux of one FIR tap, resistor loads to vdd.
* Slot k conducts in window ph(k) AND phb(k-1); outp is pulled down by the db inputs, outn by d,
* so outp - outn > 0 for a selected 1. size scales current (size 4 = main tap, ~6.4 mA at tt).
.subckt cmlmux4 d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b outp outn vdd vss params: size=4
* loads: with the output's capacitance (stack drains, clamp sources, outsw gates) they set the slower, rising edge
Rloadp vdd outp {90*rscale*4/size}   ; 105 ohm left the outsw gates crossing lower (deemphasis_off +0.49 against +0.42 dB, tt)
Rloadn vdd outn {90*rscale*4/size}
* clamps (gate at vdd): the low level sits a Vgs below vdd where the stack is strong (swing 0.30 V at tt, 0.33 at fast,
* 0.44 / 0.47 without) and the load still sets it at slow_lowr (0.24 V); the main tail dips ~105 mV at a crossing, not ~160
Nlim_p vdd vdd outp vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8} m={4*size}   ; 128 fins a size unit (16 gave the DC deck no operating point)
Nlim_n vdd vdd outn vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8} m={4*size}   ; 4 instances: one device's 10 mV gave 1.59 ps of PWD
Cw_outp outp vss {0.15f*cscale}
Cw_outn outn vss {0.15f*cscale}
* branches, the same sizes in each: 100 fins a size unit give a stack Ron ~90 ohm at slow_lowr, 1.3x its 72 ohm load,
* and with the clamp a 0.24 V swing there (fewer fins: less, and the outsw OFF side conducts more)
* side outp: pulled down by d0b..d3b
Nopen_p0 outp ph3b sp0_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}   ; phb(k-1) on top: opens on a discharged source
Nclose_p0 sp0_top ph0 sp0_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}   ; ph(k) in the middle: the closing edge
Npre_p0 vdd ph0b sp0_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}   ; recharges the top node while ph(k) is low: halves the dips after a transition
Ndata_p0 sp0_bot d0b vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}   ; data at the bottom: changes only while the window is shut
Cw_sp0_top sp0_top vss {0.15f*cscale}
Cw_sp0_bot sp0_bot vss {0.15f*cscale}
Nopen_p1 outp ph0b sp1_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_p1 sp1_top ph1 sp1_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_p1 vdd ph1b sp1_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_p1 sp1_bot d1b vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sp1_top sp1_top vss {0.15f*cscale}
Cw_sp1_bot sp1_bot vss {0.15f*cscale}
Nopen_p2 outp ph1b sp2_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_p2 sp2_top ph2 sp2_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_p2 vdd ph2b sp2_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_p2 sp2_bot d2b vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sp2_top sp2_top vss {0.15f*cscale}
Cw_sp2_bot sp2_bot vss {0.15f*cscale}
Nopen_p3 outp ph2b sp3_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_p3 sp3_top ph3 sp3_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_p3 vdd ph3b sp3_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_p3 sp3_bot d3b vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sp3_top sp3_top vss {0.15f*cscale}
Cw_sp3_bot sp3_bot vss {0.15f*cscale}
* side outn: pulled down by d0..d3
Nopen_n0 outn ph3b sn0_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_n0 sn0_top ph0 sn0_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_n0 vdd ph0b sn0_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_n0 sn0_bot d0 vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sn0_top sn0_top vss {0.15f*cscale}
Cw_sn0_bot sn0_bot vss {0.15f*cscale}
Nopen_n1 outn ph0b sn1_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_n1 sn1_top ph1 sn1_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_n1 vdd ph1b sn1_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_n1 sn1_bot d1 vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sn1_top sn1_top vss {0.15f*cscale}
Cw_sn1_bot sn1_bot vss {0.15f*cscale}
Nopen_n2 outn ph1b sn2_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_n2 sn2_top ph2 sn2_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_n2 vdd ph2b sn2_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_n2 sn2_bot d2 vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sn2_top sn2_top vss {0.15f*cscale}
Cw_sn2_bot sn2_bot vss {0.15f*cscale}
Nopen_n3 outn ph2b sn3_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_n3 sn3_top ph3 sn3_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_n3 vdd ph3b sn3_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_n3 sn3_bot d3 vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Cw_sn3_top sn3_top vss {0.15f*cscale}
Cw_sn3_bot sn3_bot vss {0.15f*cscale}
.ends cmlmux4
