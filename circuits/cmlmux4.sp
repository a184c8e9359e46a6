* cmlmux4: pseudo-differential 4:1 CML mux of one FIR tap, resistor loads to vdd.
* Slot k conducts in window ph(k) AND phb(k-1); outp is pulled down by the db inputs, outn by d,
* so outp - outn > 0 for a selected 1. size scales current (size 4 = main tap, ~6.4 mA at tt).
.subckt cmlmux4 d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b outp outn vdd vss params: size=4
* 90 ohm x 4/size: the load and the output's capacitance (stack drains, clamp sources, outsw gates) set the rising
* edge, the slower one; 105 ohm left the outsw gates crossing lower (deemphasis_off +0.49 against +0.42 dB at tt)
Rloadp vdd outp {90*rscale*4/size}
Rloadn vdd outn {90*rscale*4/size}
* Nlim: an NMOS from vdd, gate at vdd, on each output, 128 fins a size unit. It conducts as the output falls past
* vdd - Vt, so the low level sits a clamp's Vgs below vdd where the stack is strong (swing 0.30 V at tt and 0.33 V
* at fast, 0.44 / 0.47 V without) and the load still sets it at slow_lowr (0.24 V): the outsw gates then cross
* higher and the main tail dips ~105 mV at a crossing at tt, not ~160, so its recharge in the first bit is smaller
* Each clamp is 4 unit devices of 32 fins a size unit: its offset moves its side's low level one for one, and one
* device's 10 mV put 1.59 ps of pulse-width distortion at the pads (trim bench, slow: ui_error_trimmed 1.76 ps);
* 8 of 16 fins left the driver's DC deck without an operating point at tt and slow_lowr
Nlim_p vdd vdd outp vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8} m={4*size}
Nlim_n vdd vdd outn vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8} m={4*size}
Cw_outp outp vss {0.15f*cscale}
Cw_outn outn vss {0.15f*cscale}
* Each branch: phb(k-1) on top (opening edge, source already discharged: crisp turn-on),
* ph(k) in the middle (closing edge), data at the bottom (it changes only while the window is shut).
* 100 fins per size unit each: stack Ron ~90 ohm at slow_lowr, 1.3x its 72 ohm load, which with the clamp leaves
* a 0.24 V swing there (fewer fins: less, and the outsw OFF side conducts more).
* Npre (4 fins/unit, gate phb(k)) recharges the upper stack node while ph(k) is low: a branch that
* conducted and now opens with its data off no longer dumps that charge onto the high output
* (halves the ~100 mV dips after each transition that kicked the outsw tail).
* side outp: pulled down by d0b..d3b
Nopen_p0 outp ph3b sp0_top vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Nclose_p0 sp0_top ph0 sp0_bot vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
Npre_p0 vdd ph0b sp0_top vss nmos_lvt l=20n nfin={4*size} asej={4*size*7.29e-16} adej={4*size*7.29e-16} psej={4*size*5.4e-8} pdej={4*size*5.4e-8}
Ndata_p0 sp0_bot d0b vss vss nmos_lvt l=20n nfin={100*size} asej={100*size*7.29e-16} adej={100*size*7.29e-16} psej={100*size*5.4e-8} pdej={100*size*5.4e-8}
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
