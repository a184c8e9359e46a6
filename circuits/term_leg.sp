* term_leg: one pad's calibrated termination to VDD: a fixed leg and five binary legs, each leg's PMOS switch at
* VDD (cb0..cb4 the code's complement: low turns a leg on). ~50 ohm over rscale 0.8-1.2 at codes ~4 / 15 / 28.
.subckt term_leg pad cb0 cb1 cb2 cb3 cb4 vdd vss
Rfix pad vdd {67*rscale}   ; 53.6 ohm alone at rscale 0.8: code 0 stays above 50 ohm with ~4 LSB to spare
* binary legs; switch Ron ~8.4 kohm x fin at |Vgs| = VDD (tt): ~20% of each leg, half-sized fins against the
* pad capacitance (the drains sit behind the leg resistors); the replica in termcal tracks Ron over PVT
Rleg0 pad l0 {2400*rscale}   ; LSB ~1.7% of 50 ohm's conductance (tt): the rounded code within +-0.9%
Rleg1 pad l1 {1200*rscale}
Rleg2 pad l2 {600*rscale}
Rleg3 pad l3 {300*rscale}
Rleg4 pad l4 {150*rscale}
Nsw0 l0 cb0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}   ; 16 fins: the replica's 1/8 is 2
Nsw1 l1 cb1 vdd vdd pmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={32*5.4e-8} pdej={32*5.4e-8}   ; binary fins: the same Ron share in every leg
Nsw2 l2 cb2 vdd vdd pmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={64*5.4e-8} pdej={64*5.4e-8}
Nsw3 l3 cb3 vdd vdd pmos_lvt l=20n nfin=128 asej={128*7.29e-16} adej={128*7.29e-16} psej={128*5.4e-8} pdej={128*5.4e-8}
Nsw4 l4 cb4 vdd vdd pmos_lvt l=20n nfin=256 asej={256*7.29e-16} adej={256*7.29e-16} psej={256*5.4e-8} pdej={256*5.4e-8}
Cw_pad pad vss {0.15f*cscale}
Cw_l0 l0 vss {0.15f*cscale}
Cw_l1 l1 vss {0.15f*cscale}
Cw_l2 l2 vss {0.15f*cscale}
Cw_l3 l3 vss {0.15f*cscale}
Cw_l4 l4 vss {0.15f*cscale}
.ends term_leg
