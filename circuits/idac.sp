* idac: 6-bit binary tail-current DAC of main (idac5, the side taps' 5-bit cell, at the end), code*unit*50 uA sunk
* from tail; c0 is the LSB, cb0..cb5 the code's complement (registered apart in the logic). Mirror of one-fin unit
* instances over ideal source resistors, switched at their feet, under a regulated cascode (OTA on the mirror drains).
.subckt idac iref c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 tail vdd vss params: unit=2

* reference: 50 uA into 128 one-fin devices (0.4 uA a fin, weak inversion) over 36-54 mV of source drop (fast-slow):
* the resistor carries no offset and cuts the mirror's threshold sensitivity from ~20-25 to 9-13 /V, and 128
* instances average their offsets: ~1% a 50 uA group, against 3-4.4% for 16 bare fins (each instance has its own)
Nref_bot xref iref sref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Rref sref wref {560*rscale}   ; with the replica switch's 15-22 mV: 36-54 mV at 50 uA (fast-slow)
Nsw_ref wref vdd vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=16   ; replica of a bit's series switch, always on
Nref_top iref iref xref vss nmos_lvt l=20n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={20*5.4e-8} pdej={20*5.4e-8} m=32   ; 5x: xref 0.09-0.12 V (fast-slow); 32 instances keep its offset off xref
Cbias iref vss {200f*cscale}   ; holds the gate line against kicks through Cgs as bit sources move

* binary mirror at the reference's density (128 fins, 560 ohm and 16 switch fins a 50 uA), gates on the bias line:
* bit k carries 128 offsets (bits 0-1 of main 256, bit 5 256: its offsets decide the mid-code step); drains share x
Nbit0 x iref s0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m={128*unit}
Nbit1 x iref s1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8} m={128*unit}
Nbit2 x iref s2 vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=128
Nbit3 x iref s3 vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=128
Nbit4 x iref s4 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=128
Nbit5 x iref s5 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=256
Rbit0 s0 w0 {560/unit*rscale}
Rbit1 s1 w1 {280/unit*rscale}
Rbit2 s2 w2 {140/unit*rscale}
Rbit3 s3 w3 {70/unit*rscale}
Rbit4 s4 w4 {35/unit*rscale}
Rbit5 s5 w5 {17.5/unit*rscale}
* code switches in series at the bits' feet, 16 fins a 50 uA (Vgs = vdd, triode, 15-22 mV): an off bit's source
* sits at x, so only the switches leak (+1.6% at code 1, slow); gate switching left 16,000 off mirror fins
* leaking +11-13% of main's LSB at slow
Nsw0 w0 c0 vss vss nmos_lvt l=20n nfin={unit} asej={unit*7.29e-16} adej={unit*7.29e-16} psej={unit*5.4e-8} pdej={unit*5.4e-8} m=16
Nsw1 w1 c1 vss vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=16
Nsw2 w2 c2 vss vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=16
Nsw3 w3 c3 vss vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=16
Nsw4 w4 c4 vss vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=16
Nsw5 w5 c5 vss vss nmos_lvt l=20n nfin={32*unit} asej={32*unit*7.29e-16} adej={32*unit*7.29e-16} psej={32*unit*5.4e-8} pdej={32*unit*5.4e-8} m=16
* an off bit's source held at x by one fin on the complement: no floating node (the four-DAC output-stage deck's
* operating point failed without it) and no current, as the bit then has no drain-source voltage
Nclamp0 x cb0 s0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp1 x cb1 s1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp2 x cb2 s2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp3 x cb3 s3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp4 x cb4 s4 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp5 x cb5 s5 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* regulated cascode: 2200 fins (main) pass 6.3 mA at a 0.15 V tail, slow corner;
* no wider: its drain capacitance on the tail, pulled at each mux crossing, overshoots the first bit
Ncas tail gcas x vss nmos_lvt l=20n nfin={1100*unit} asej={1100*unit*7.29e-16} adej={1100*unit*7.29e-16} psej={1100*unit*5.4e-8} pdej={1100*unit*5.4e-8}
Cgcas gcas vss {1p*unit*cscale}   ; holds the gate against tail moves through Cgd above the loop bandwidth
Cx x vss {1.2p*unit*cscale}   ; charge for the cascode through a mux crossing (see below)
* each mux crossing pulls the tail to ~0.14 V and the cascode goes triode; x falls 15-20 mV (slow_lowr) into the
* mirror drains (16,000 fins for main), and as x recovers the cascode passes gm times that fall more, ~0.5 mA
* into the next bit's centre (deemphasis_off +0.65 dB at slow_lowr without Cx). Cx supplies that charge, so x
* falls less: -0.41 / +0.40 dB at slow / slow_lowr with 2.4 pF for main (2 pF: -0.28 / +0.45, 2.5: -0.44 /
* +0.38); more pushes slow past -0.5. A capacitor from gcas to x instead met it too but cost the model's
* long-channel eye at slow 9-12 mV (doc/design_notes.rst). |Zout| at 1 GHz at the code cap: 252 ohm with idac5 on the
* side taps (237 with the 6-bit cell there; 311 without Cx). The dip's cause is the mux's crossing level (notes)

* OTA bias: ~15 uA from the bias line (the reference's density over a resistor) into a PMOS diode. Current
* sources are two-high stacks (twice the channel length): one 20 nm device has a gain of only ~6 (DIBL)
Nbias pbias iref sbias vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=36
Rbias sbias vss {3.2k*rscale}
Npbias_a pbias_m pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npbias_b pbias pbias pbias_m vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* two-stage Miller OTA holding x at xref; PMOS input pair because x sits near 0.1 V. Its offset moves the mirror
* ~2.5% per 10 mV of x - xref, so the pair is 64 one-fin instances a side (two-high) and the loads sit over
* source resistors (no offset), which cut their gm against the pair's and with it their share of the offset
Npt_a cs_m pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2   ; input pair tail, ~56 uA
Npt_b cs pbias cs_m vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2
Npx_a px_m x cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npx_b da x px_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npr_a pr_m xref cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npr_b db xref pr_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nda da da sda vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128   ; one level over a resistor: leaves the pair's stack its headroom
Ndb db da sdb vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Rda sda vss {1.5k*rscale}   ; ~40 mV at 28 uA
Rdb sdb vss {1.5k*rscale}
Nst2 gcas db sst2 vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=32   ; twice the loads' fins, half their resistance, as Nld2 carries the pair's tail: no systematic offset
Rst2 sst2 vss {750*rscale}
Nld2_a ld2_m pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2   ; ~56 uA: slews the 3 pF on gcas (main)
Nld2_b gcas pbias ld2_m vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2
Rz db zc {2k*rscale}   ; ~1/gm of the second stage: cancels the Miller right-half-plane zero
Cc zc gcas {2p*cscale}   ; Miller: crossover ~50 MHz at fast, under the gcas and x poles (1 pF: 35 deg at code 1)

Cw_xref xref vss {0.15f*cscale}
Cw_sref sref vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_gcas gcas vss {0.15f*cscale}
Cw_pbias pbias vss {0.15f*cscale}
Cw_pbias_m pbias_m vss {0.15f*cscale}
Cw_sbias sbias vss {0.15f*cscale}
Cw_cs cs vss {0.15f*cscale}
Cw_cs_m cs_m vss {0.15f*cscale}
Cw_px_m px_m vss {0.15f*cscale}
Cw_pr_m pr_m vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_sda sda vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_sdb sdb vss {0.15f*cscale}
Cw_sst2 sst2 vss {0.15f*cscale}
Cw_ld2_m ld2_m vss {0.15f*cscale}
Cw_zc zc vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_w0 w0 vss {0.15f*cscale}
Cw_w1 w1 vss {0.15f*cscale}
Cw_w2 w2 vss {0.15f*cscale}
Cw_w3 w3 vss {0.15f*cscale}
Cw_w4 w4 vss {0.15f*cscale}
Cw_w5 w5 vss {0.15f*cscale}
Cw_wref wref vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
.ends idac

* idac5: 5-bit cell of the side taps (pre and post2 unit 1, post1 unit 2): idac less its bit 5, whose 4096 x unit
* mirror fins and 512 x unit switch fins would sit idle on x; pins c0..c4 and cb0..cb4. Sizes as idac unless noted.
.subckt idac5 iref c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 tail vdd vss params: unit=1
Nref_bot xref iref sref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128   ; as idac: 128 offsets a 50 uA
Rref sref wref {560*rscale}   ; as idac
Nsw_ref wref vdd vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=16   ; replica of a bit's series switch, always on
Nref_top iref iref xref vss nmos_lvt l=20n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={20*5.4e-8} pdej={20*5.4e-8} m=32   ; as idac: xref 0.09-0.12 V
Cbias iref vss {200f*cscale}   ; as idac
* binary mirror at the reference's density, gates on the bias line, drains on x (bits 0-4 of idac)
Nbit0 x iref s0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m={128*unit}
Nbit1 x iref s1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8} m={128*unit}
Nbit2 x iref s2 vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=128
Nbit3 x iref s3 vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=128
Nbit4 x iref s4 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=128
Rbit0 s0 w0 {560/unit*rscale}
Rbit1 s1 w1 {280/unit*rscale}
Rbit2 s2 w2 {140/unit*rscale}
Rbit3 s3 w3 {70/unit*rscale}
Rbit4 s4 w4 {35/unit*rscale}
* series code switches, 16 fins a 50 uA (as idac)
Nsw0 w0 c0 vss vss nmos_lvt l=20n nfin={unit} asej={unit*7.29e-16} adej={unit*7.29e-16} psej={unit*5.4e-8} pdej={unit*5.4e-8} m=16
Nsw1 w1 c1 vss vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=16
Nsw2 w2 c2 vss vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=16
Nsw3 w3 c3 vss vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=16
Nsw4 w4 c4 vss vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=16
* an off bit's source held at x by one fin on the complement (as idac)
Nclamp0 x cb0 s0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp1 x cb1 s1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp2 x cb2 s2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp3 x cb3 s3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nclamp4 x cb4 s4 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* regulated cascode at idac's density: 31 LSB at most, so half its fins, half the drain capacitance on the tail
Ncas tail gcas x vss nmos_lvt l=20n nfin={550*unit} asej={550*unit*7.29e-16} adej={550*unit*7.29e-16} psej={550*unit*5.4e-8} pdej={550*unit*5.4e-8}
Cgcas gcas vss {0.5p*unit*cscale}   ; half idac's, with half its cascode's Cgd
Cx x vss {0.6p*unit*cscale}   ; idac's charge for each mirror fin on x (half its mirror)
* OTA bias: ~15 uA from the bias line (the reference's density over a resistor) into a PMOS diode. Current
* sources are two-high stacks (twice the channel length): one 20 nm device has a gain of only ~6 (DIBL)
Nbias pbias iref sbias vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=36
Rbias sbias vss {3.2k*rscale}
Npbias_a pbias_m pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npbias_b pbias pbias pbias_m vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* two-stage Miller OTA holding x at xref; PMOS input pair because x sits near 0.1 V. Its offset moves the mirror
* ~2.5% per 10 mV of x - xref, so the pair is 64 one-fin instances a side (two-high) and the loads sit over
* source resistors (no offset), which cut their gm against the pair's and with it their share of the offset
Npt_a cs_m pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2   ; input pair tail, ~56 uA
Npt_b cs pbias cs_m vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2
Npx_a px_m x cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npx_b da x px_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npr_a pr_m xref cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Npr_b db xref pr_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nda da da sda vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128   ; one level over a resistor: leaves the pair's stack its headroom
Ndb db da sdb vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Rda sda vss {1.5k*rscale}   ; ~40 mV at 28 uA
Rdb sdb vss {1.5k*rscale}
Nst2 gcas db sst2 vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=32   ; twice the loads' fins, half their resistance, as Nld2 carries the pair's tail: no systematic offset
Rst2 sst2 vss {750*rscale}
Nld2_a ld2_m pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2   ; ~56 uA
Nld2_b gcas pbias ld2_m vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8} m=2
Rz db zc {2k*rscale}   ; ~1/gm of the second stage: cancels the Miller right-half-plane zero
Cc zc gcas {1p*cscale}   ; half idac's: with half its cascode and gate capacitor the loop keeps 63-84 deg (dac bench --loop-only)

Cw_xref xref vss {0.15f*cscale}
Cw_sref sref vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_gcas gcas vss {0.15f*cscale}
Cw_pbias pbias vss {0.15f*cscale}
Cw_pbias_m pbias_m vss {0.15f*cscale}
Cw_sbias sbias vss {0.15f*cscale}
Cw_cs cs vss {0.15f*cscale}
Cw_cs_m cs_m vss {0.15f*cscale}
Cw_px_m px_m vss {0.15f*cscale}
Cw_pr_m pr_m vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_sda sda vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_sdb sdb vss {0.15f*cscale}
Cw_sst2 sst2 vss {0.15f*cscale}
Cw_ld2_m ld2_m vss {0.15f*cscale}
Cw_zc zc vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_w0 w0 vss {0.15f*cscale}
Cw_w1 w1 vss {0.15f*cscale}
Cw_w2 w2 vss {0.15f*cscale}
Cw_w3 w3 vss {0.15f*cscale}
Cw_w4 w4 vss {0.15f*cscale}
Cw_wref wref vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
.ends idac5
