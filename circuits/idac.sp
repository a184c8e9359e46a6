* idac: 6-bit binary tail-current DAC, code*unit*50 uA sunk from tail; c0 is the LSB.
* Gate-switched mirror of unit instances (four-high stacks) under one regulated cascode: an OTA holds the
* mirror drains at the reference stack's drain voltage, so the current holds for a tail node down to 0.15 V.
.subckt idac iref c0 c1 c2 c3 c4 c5 tail vdd vss params: unit=2

* reference: 50 uA into a four-high stack of 32 one-fin devices a level: 128 offsets that average (each
* device instance carries its own, m=N is N of them); 32 fins over 4 levels is the old 16-fin two-high
* density, gm/Id 7-13 /V slow-fast. The top level weighs most (~0.24%/mV of 0.68 at slow)
Nref_a xref iref ref_m1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nref_b ref_m1 iref ref_m2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nref_c ref_m2 iref ref_m3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nref_d ref_m3 iref vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32
Nref_top iref iref xref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=32   ; xref 0.09-0.12 V (fast-slow); 32 devices: one alone moved xref up to 13 mV, half the cascode's room at a 0.15 V tail (slow)
Cw_iref iref vss {0.15f*cscale}   ; no hold capacitor: x moves reach the line through the top levels' Cgd
* and trim the first-bit overshoot: deemphasis_off at slow_lowr 0.40 dB bare, 0.44 with 50 fF, 0.50 with 200 fF
* (a draft of this cell); the cost is |Zout| at 1 GHz, slow, code cap: 284 ohm bare, 294 with 50 fF

* code switches, minimum size (static): transmission gate passes the bias, pull-down turns the bit off
Ninv0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv0n cb0 c0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg0n g0 c0 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg0p g0 cb0 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff0 g0 cb0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv1n cb1 c1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg1n g1 c1 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg1p g1 cb1 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff1 g1 cb1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv2n cb2 c2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg2n g2 c2 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg2p g2 cb2 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff2 g2 cb2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv3n cb3 c3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg3n g3 c3 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg3p g3 cb3 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff3 g3 cb3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv4n cb4 c4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg4n g4 c4 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg4p g4 cb4 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff4 g4 cb4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ninv5n cb5 c5 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg5n g5 c5 iref vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ntg5p g5 cb5 iref vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Noff5 g5 cb5 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}

* binary mirror: each bit a four-high stack like the reference, 32 fins a level per 50 uA, as 32 devices a
* level (64 for bit 5: its offsets decide the mid-code step); the bottom two levels switch (half the off-state
* leakage of one), the top two sit on the bias line; drains share x
Nbit0a x iref b0_m1 vss nmos_lvt l=20n nfin={1*unit} asej={1*unit*7.29e-16} adej={1*unit*7.29e-16} psej={1*unit*5.4e-8} pdej={1*unit*5.4e-8} m=32
Nbit0b b0_m1 iref b0_m2 vss nmos_lvt l=20n nfin={1*unit} asej={1*unit*7.29e-16} adej={1*unit*7.29e-16} psej={1*unit*5.4e-8} pdej={1*unit*5.4e-8} m=32
Nbit0c b0_m2 g0 b0_m3 vss nmos_lvt l=20n nfin={1*unit} asej={1*unit*7.29e-16} adej={1*unit*7.29e-16} psej={1*unit*5.4e-8} pdej={1*unit*5.4e-8} m=32
Nbit0d b0_m3 g0 vss vss nmos_lvt l=20n nfin={1*unit} asej={1*unit*7.29e-16} adej={1*unit*7.29e-16} psej={1*unit*5.4e-8} pdej={1*unit*5.4e-8} m=32
Nbit1a x iref b1_m1 vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=32
Nbit1b b1_m1 iref b1_m2 vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=32
Nbit1c b1_m2 g1 b1_m3 vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=32
Nbit1d b1_m3 g1 vss vss nmos_lvt l=20n nfin={2*unit} asej={2*unit*7.29e-16} adej={2*unit*7.29e-16} psej={2*unit*5.4e-8} pdej={2*unit*5.4e-8} m=32
Nbit2a x iref b2_m1 vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=32
Nbit2b b2_m1 iref b2_m2 vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=32
Nbit2c b2_m2 g2 b2_m3 vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=32
Nbit2d b2_m3 g2 vss vss nmos_lvt l=20n nfin={4*unit} asej={4*unit*7.29e-16} adej={4*unit*7.29e-16} psej={4*unit*5.4e-8} pdej={4*unit*5.4e-8} m=32
Nbit3a x iref b3_m1 vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=32
Nbit3b b3_m1 iref b3_m2 vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=32
Nbit3c b3_m2 g3 b3_m3 vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=32
Nbit3d b3_m3 g3 vss vss nmos_lvt l=20n nfin={8*unit} asej={8*unit*7.29e-16} adej={8*unit*7.29e-16} psej={8*unit*5.4e-8} pdej={8*unit*5.4e-8} m=32
Nbit4a x iref b4_m1 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=32
Nbit4b b4_m1 iref b4_m2 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=32
Nbit4c b4_m2 g4 b4_m3 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=32
Nbit4d b4_m3 g4 vss vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=32
Nbit5a x iref b5_m1 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=64
Nbit5b b5_m1 iref b5_m2 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=64
Nbit5c b5_m2 g5 b5_m3 vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=64
Nbit5d b5_m3 g5 vss vss nmos_lvt l=20n nfin={16*unit} asej={16*unit*7.29e-16} adej={16*unit*7.29e-16} psej={16*unit*5.4e-8} pdej={16*unit*5.4e-8} m=64

* regulated cascode: 2200 fins (main) pass 6.3 mA at a 0.15 V tail, slow corner (DAC within 1.2%);
* no wider: its drain capacitance on the tail, pulled at each mux crossing, overshoots the first bit
Ncas tail gcas x vss nmos_lvt l=20n nfin={1100*unit} asej={1100*unit*7.29e-16} adej={1100*unit*7.29e-16} psej={1100*unit*5.4e-8} pdej={1100*unit*5.4e-8}
Cgcas gcas vss {1p*unit*cscale}   ; holds the gate against tail moves through Cgd above the loop bandwidth

* OTA bias: ~8 uA from a three-high 4-fin stack on the bias line into a PMOS diode. OTA loads and current
* sources are two-high stacks (twice the channel length): one 20 nm device has an intrinsic gain of only ~6 (DIBL)
Nbias_a pbias iref bias_m1 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nbias_b bias_m1 iref bias_m2 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nbias_c bias_m2 iref vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Npbias_a pbias_m pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Npbias_b pbias pbias pbias_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* two-stage Miller OTA holding x at xref; PMOS input pair because x sits near 0.1 V. Its offset moves the
* mirror 4-6% per 10 mV of x - xref (slow-fast), so its devices are unit instances: pair 64 a level, loads 128
* (weak inversion, they weigh more than the pair), second stage and current sources 8-32
Npt_a cs_m pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=16   ; input pair tail, ~66 uA; its ratio to Nld2 sets the second stage's offset
Npt_b cs pbias cs_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=16
Npx_a px_m x cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=64   ; two-high, ~33 uA a side: about the old pair's density and Vsg
Npx_b da x px_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=64
Npr_a pr_m xref cs vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=64
Npr_b db xref pr_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=64
Nda_a da da da_m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128   ; wide: low Vgs keeps the pair saturated
Nda_b da_m da vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Ndb_a db da db_m vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Ndb_b db_m da vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=128
Nst2_a gcas db st2_m vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8} m=32   ; fins as Nda, as Nld2 carries half the tail: no systematic offset
Nst2_b st2_m db vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8} m=32
Nld2_a ld2_m pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=8   ; ~33 uA: slews the 3 pF on gcas (main)
Nld2_b gcas pbias ld2_m vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8} m=8
Rz db zc {2k*rscale}   ; ~1/gm of the second stage: cancels the Miller right-half-plane zero
Cc zc gcas {1p*cscale}

Cw_xref xref vss {0.15f*cscale}
Cw_ref_m1 ref_m1 vss {0.15f*cscale}
Cw_ref_m2 ref_m2 vss {0.15f*cscale}
Cw_ref_m3 ref_m3 vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_gcas gcas vss {0.15f*cscale}
Cw_pbias pbias vss {0.15f*cscale}
Cw_pbias_m pbias_m vss {0.15f*cscale}
Cw_bias_m1 bias_m1 vss {0.15f*cscale}
Cw_bias_m2 bias_m2 vss {0.15f*cscale}
Cw_cs cs vss {0.15f*cscale}
Cw_cs_m cs_m vss {0.15f*cscale}
Cw_px_m px_m vss {0.15f*cscale}
Cw_pr_m pr_m vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_da_m da_m vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_db_m db_m vss {0.15f*cscale}
Cw_st2_m st2_m vss {0.15f*cscale}
Cw_ld2_m ld2_m vss {0.15f*cscale}
Cw_zc zc vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_cb0 cb0 vss {0.15f*cscale}
Cw_g0 g0 vss {0.15f*cscale}
Cw_b0_m1 b0_m1 vss {0.15f*cscale}
Cw_b0_m2 b0_m2 vss {0.15f*cscale}
Cw_b0_m3 b0_m3 vss {0.15f*cscale}
Cw_cb1 cb1 vss {0.15f*cscale}
Cw_g1 g1 vss {0.15f*cscale}
Cw_b1_m1 b1_m1 vss {0.15f*cscale}
Cw_b1_m2 b1_m2 vss {0.15f*cscale}
Cw_b1_m3 b1_m3 vss {0.15f*cscale}
Cw_cb2 cb2 vss {0.15f*cscale}
Cw_g2 g2 vss {0.15f*cscale}
Cw_b2_m1 b2_m1 vss {0.15f*cscale}
Cw_b2_m2 b2_m2 vss {0.15f*cscale}
Cw_b2_m3 b2_m3 vss {0.15f*cscale}
Cw_cb3 cb3 vss {0.15f*cscale}
Cw_g3 g3 vss {0.15f*cscale}
Cw_b3_m1 b3_m1 vss {0.15f*cscale}
Cw_b3_m2 b3_m2 vss {0.15f*cscale}
Cw_b3_m3 b3_m3 vss {0.15f*cscale}
Cw_cb4 cb4 vss {0.15f*cscale}
Cw_g4 g4 vss {0.15f*cscale}
Cw_b4_m1 b4_m1 vss {0.15f*cscale}
Cw_b4_m2 b4_m2 vss {0.15f*cscale}
Cw_b4_m3 b4_m3 vss {0.15f*cscale}
Cw_cb5 cb5 vss {0.15f*cscale}
Cw_g5 g5 vss {0.15f*cscale}
Cw_b5_m1 b5_m1 vss {0.15f*cscale}
Cw_b5_m2 b5_m2 vss {0.15f*cscale}
Cw_b5_m3 b5_m3 vss {0.15f*cscale}
.ends idac
