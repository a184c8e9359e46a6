* idac: 6-bit binary tail-current DAC, code*unit*50 uA sunk from tail; c0 is the LSB, cb0..cb5 the code's
* complement (registered apart in the logic).
* Gate-switched mirror (no series switch) under one regulated cascode: an OTA holds the mirror drains
* at the reference stack's drain voltage, so the current holds for a tail node down to 0.15 V.
.subckt idac iref c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 tail vdd vss params: unit=2

* reference: 50 uA into a two-high stacked diode; the 10x wider top device puts the bottom one's drain
* (xref) at 0.09-0.12 V, near saturation in weak inversion, so the mirror is only ~2%/10 mV sensitive to it
Nref_bot xref iref vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nref_top iref iref xref vss nmos_lvt l=20n nfin=160 asej={160*7.29e-16} adej={160*7.29e-16} psej={160*5.4e-8} pdej={160*5.4e-8}
Cbias iref vss {200f*cscale}   ; holds the gate line while bit gates switch and against kicks through Cgd

* code switches, minimum size (static): an NMOS passes the bias line (it sits at 0.2-0.35 V, so Vgs >= 0.35 V
* and no PMOS is needed), an NMOS pull-down on the complement turns the bit off
Npass0 g0 c0 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff0 g0 cb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npass1 g1 c1 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff1 g1 cb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npass2 g2 c2 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff2 g2 cb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npass3 g3 c3 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff3 g3 cb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npass4 g4 c4 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff4 g4 cb4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Npass5 g5 c5 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff5 g5 cb5 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* binary mirror, 16 fins per 50 uA like Nref_bot (~3 uA/fin, weak inversion: lowest Vdsat); drains share x
Nbit0 x g0 vss vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8}
Nbit1 x g1 vss vss nmos_lvt l=20n nfin={32*unit} asej={32*unit*7.29e-16} adej={32*unit*7.29e-16} psej={32*unit*5.4e-8} pdej={32*unit*5.4e-8}
Nbit2 x g2 vss vss nmos_lvt l=20n nfin={64*unit} asej={64*unit*7.29e-16} adej={64*unit*7.29e-16} psej={64*unit*5.4e-8} pdej={64*unit*5.4e-8}
Nbit3 x g3 vss vss nmos_lvt l=20n nfin={128*unit} asej={128*unit*7.29e-16} adej={128*unit*7.29e-16} psej={128*unit*5.4e-8} pdej={128*unit*5.4e-8}
Nbit4 x g4 vss vss nmos_lvt l=20n nfin={256*unit} asej={256*unit*7.29e-16} adej={256*unit*7.29e-16} psej={256*unit*5.4e-8} pdej={256*unit*5.4e-8}
Nbit5 x g5 vss vss nmos_lvt l=20n nfin={512*unit} asej={512*unit*7.29e-16} adej={512*unit*7.29e-16} psej={512*unit*5.4e-8} pdej={512*unit*5.4e-8}

* regulated cascode: 2200 fins (main) pass 6.3 mA at a 0.15 V tail, slow corner (DAC within 0.9%);
* no wider: its drain capacitance on the tail, pulled at each mux crossing, overshoots the first bit
Ncas tail gcas x vss nmos_lvt l=20n nfin={1100*unit} asej={1100*unit*7.29e-16} adej={1100*unit*7.29e-16} psej={1100*unit*5.4e-8} pdej={1100*unit*5.4e-8}
Cgcas gcas vss {1p*unit*cscale}   ; holds the gate against tail moves through Cgd above the loop bandwidth

* OTA bias: ~7 uA from the reference into a PMOS diode. OTA loads and current sources are two-high
* stacks (twice the channel length): one 20 nm device has an intrinsic gain of only ~6 (DIBL)
Nbias pbias iref vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npbias_a pbias_m pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npbias_b pbias pbias pbias_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* two-stage Miller OTA holding x at xref (gain of a few hundred keeps x within ~2 mV); PMOS input pair
* because x sits near 0.1 V
Npt_a cs_m pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; input pair tail
Npt_b cs pbias cs_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npx da x cs vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; few fins: Vsg high enough to leave the loads room
Npr db xref cs vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nda_a da da da_m vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}   ; wide: low Vgs keeps the pair saturated
Nda_b da_m da vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Ndb_a db da db_m vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Ndb_b db_m da vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nst2_a gcas db st2_m vss nmos_lvt l=20n nfin=128 asej={128*7.29e-16} adej={128*7.29e-16} psej={128*5.4e-8} pdej={128*5.4e-8}   ; 8x Nda, as Nld2 is 8x half the tail: no systematic offset
Nst2_b st2_m db vss vss nmos_lvt l=20n nfin=128 asej={128*7.29e-16} adej={128*7.29e-16} psej={128*5.4e-8} pdej={128*5.4e-8}
Nld2_a ld2_m pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}   ; ~25 uA: slews the 3 pF on gcas (main)
Nld2_b gcas pbias ld2_m vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Cw_pbias_m pbias_m vss {0.15f*cscale}
Cw_cs_m cs_m vss {0.15f*cscale}
Cw_da_m da_m vss {0.15f*cscale}
Cw_db_m db_m vss {0.15f*cscale}
Cw_st2_m st2_m vss {0.15f*cscale}
Cw_ld2_m ld2_m vss {0.15f*cscale}
Rz db zc {2k*rscale}   ; ~1/gm of the second stage: cancels the Miller right-half-plane zero
Cc zc gcas {1p*cscale}
Cw_zc zc vss {0.15f*cscale}

Cw_xref xref vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_gcas gcas vss {0.15f*cscale}
Cw_pbias pbias vss {0.15f*cscale}
Cw_cs cs vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_g0 g0 vss {0.15f*cscale}
Cw_g1 g1 vss {0.15f*cscale}
Cw_g2 g2 vss {0.15f*cscale}
Cw_g3 g3 vss {0.15f*cscale}
Cw_g4 g4 vss {0.15f*cscale}
Cw_g5 g5 vss {0.15f*cscale}
.ends idac
