* outsw: current-steering NMOS pair of one tap; inp high pulls outn low (outp - outn positive).
* size = 4 main, 2 post1, 1 pre and post2; fins scale with size (7.5 uA/fin at full scale).
.subckt outsw inp inn tail outp outn vdd vss params: size=4
* each side 8 unit devices of 25 fins a size (200 fins a size), an array whose offsets average (10 mV / sqrt(32) at
* size 4); gate charge ~27 fF at size 4
Nsw_p outn inp tail vss nmos_lvt l=20n nfin=25 asej={25*7.29e-16} adej={25*7.29e-16} psej={25*5.4e-8} pdej={25*5.4e-8} m={8*size}   ; OFF side 1.1% of the tail at slow, 1.4% at slow_lowr, 0.03% at tt (driver bench, main pair, clamped mux's 0.24-0.30 V swing)
Nsw_n outp inn tail vss nmos_lvt l=20n nfin=25 asej={25*7.29e-16} adej={25*7.29e-16} psej={25*5.4e-8} pdej={25*5.4e-8} m={8*size}   ; units: one 800-fin device skewed the pad edges 1.05-1.65 ps
Cw_outp outp vss {0.15f*cscale}
Cw_outn outn vss {0.15f*cscale}
.ends outsw
