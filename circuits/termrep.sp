* termrep: the termination calibration's analog front: a 1/8-scale replica of term_leg from VDD into zq (the
* bench's external 2 kohm +-1% to ground) and a divider reference at the balance level, off with en low.
.subckt termrep rcb0 rcb1 rcb2 rcb3 rcb4 en en_n zq ref vdd vss
* replica: every term_leg resistor x8, every switch fin /8; the fixed leg's enable switch is the replica's only
* extra device: its 4.4 ohm (tt) comes off the fixed resistor, and its +-2 ohm over PVT is ~0.3% of 50 ohm
Nen_rep rf en_n vdd vdd pmos_lvt l=20n nfin=1600 asej={1600*7.29e-16} adej={1600*7.29e-16} psej={1600*5.4e-8} pdej={1600*5.4e-8}   ; ~4.4 ohm: 0.8% of the 536 ohm leg
Rfix rf zq {536*rscale-4.4}
Rleg0 zq l0 {19.2k*rscale}
Rleg1 zq l1 {9.6k*rscale}
Rleg2 zq l2 {4.8k*rscale}
Rleg3 zq l3 {2.4k*rscale}
Rleg4 zq l4 {1.2k*rscale}
Nsw0 l0 rcb0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; term_leg's 16 fins / 8
Nsw1 l1 rcb1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nsw2 l2 rcb2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={8*5.4e-8} pdej={8*5.4e-8}
Nsw3 l3 rcb3 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nsw4 l4 rcb4 vdd vdd pmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8}
* reference: v(zq) at balance with the replica at 8 x 49.57 ohm (50 ohm less half an LSB of conductance, so the
* search's last code below the flip is the rounded one): 2k / (2k + 396.6) = 0.8345 of VDD; the ratio is exact
* over rscale; the footer's ~21 ohm (tt) comes off the lower resistor
Rtop vdd ref {3966*rscale}
Rbot ref nb {20k*rscale-21}
Nfoot nb en vss vss nmos_lvt l=20n nfin=256 asej={256*7.29e-16} adej={256*7.29e-16} psej={256*5.4e-8} pdej={256*5.4e-8}   ; off with en low (no divider current in mission); 256 fins: Ron 0.1-0.2% of Rbot
Cref ref vss {200f*cscale}   ; 0.7 ns against 3.3 kohm: holds ref through the StrongARM's kickback
Cw_rf rf vss {0.15f*cscale}
Cw_zq zq vss {0.15f*cscale}
Cw_l0 l0 vss {0.15f*cscale}
Cw_l1 l1 vss {0.15f*cscale}
Cw_l2 l2 vss {0.15f*cscale}
Cw_l3 l3 vss {0.15f*cscale}
Cw_l4 l4 vss {0.15f*cscale}
Cw_ref ref vss {0.15f*cscale}
Cw_nb nb vss {0.15f*cscale}
.ends termrep
