* Two-inverter clock buffer: a small first stage keeps the phase input load light, the second
* stage (nf fins each side) drives one block's clock net.
.subckt clkbuf a y vdd vss nf=4
* first stage: 2 fins, the load each phase input sees
Nin_n ab a vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nin_p ab a vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* driver: nf fins, about one fin a flop clock pin for sharp edges
Nout_n y ab vss vss nmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}
Nout_p y ab vdd vdd pmos_lvt l=20n nfin={nf} asej={nf*7.29e-16} adej={nf*7.29e-16} psej={nf*5.4e-8} pdej={nf*5.4e-8}
Cw_ab ab vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
.ends clkbuf
