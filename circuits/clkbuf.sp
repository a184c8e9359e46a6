* Two-inverter clock buffer: a small first stage keeps the phase input load light, the second
* stage (nf fins each side) drives one block's clock net.
.subckt clkbuf a y vdd vss nf=4
* first stage
Nin_n ab a vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: the load each phase input sees
Nin_p ab a vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* driver
Nout_n y ab vss vss nmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}   ; ~1 fin a flop clock pin: sharp edges
Nout_p y ab vdd vdd pmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}
Cw_ab ab vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
.ends clkbuf

* clkbuf with the flops' complementary clock: yb is y inverted by an nfb-fin inverter, so yb lags y by
* one inverter as each flop's own 1-fin ckn inverter did (5.5-8 ps at slow against 6.6-9.7 ps). en low (the
* serializer's reset) holds y low and yb high: the masters pass, the slaves hold their reset level.
.subckt clkbufc a en y yb vdd vss nf=4 nfb=4
* first stage: NAND of the phase and en
Nin_n ab a nin vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}   ; two 4-fin in series pull down as the 2-fin inverter did
Nen_n nin en vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}   ; en at the foot: static, the phase switches the top
Nin_p ab a vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nen_p ab en vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; holds ab high in reset only
* driver
Nout_n y ab vss vss nmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}   ; 1 fin per 3-4.5 fin-gates on y
Nout_p y ab vdd vdd pmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}
* ckn inverter: a wider one shortens the lag, and the dffc's N-heavy output then leaves q falling early against qb
Nckn_n yb y vss vss nmos_lvt l=20n nfin={nfb} asej={nfb*7.29e-16} adej={nfb*7.29e-16} psej={nfb*5.4e-8} pdej={nfb*5.4e-8}   ; 1 fin per 3-6 ckn fin-gates (1.9 ps skew at 3.6)
Nckn_p yb y vdd vdd pmos_lvt l=20n nfin={nfb} asej={nfb*7.29e-16} adej={nfb*7.29e-16} psej={nfb*5.4e-8} pdej={nfb*5.4e-8}
Cw_ab ab vss {0.15f*cscale}
Cw_nin nin vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_yb yb vss {0.15f*cscale}
.ends clkbufc
