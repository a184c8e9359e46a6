* term_trim: trimmed on-die termination from each pad to VDD, a fixed leg and four binary legs switched by a 4-bit
* code (cb0..cb3 the code's complement: low turns a leg on); about 50 ohm over rscale 0.8-1.2, codes ~1 / 7 / 14.
.subckt term_trim padp padn cb0 cb1 cb2 cb3 vdd vss
* fixed leg
Rfix_p padp vdd {64*rscale}   ; 51.2 ohm alone at rscale 0.8 (code 0 reaches R 22% low); all legs on: 50 ohm at ~1.22
Rfix_n padn vdd {64*rscale}
* binary legs, each with its switch at VDD (Vgs = -vdd; its drain cap is seen through the leg)
Rleg0_p padp l0p {1600*rscale}   ; LSB 3% of 50 ohm's conductance: the nearest code within +-0.8 ohm
Rleg1_p padp l1p {800*rscale}
Rleg2_p padp l2p {400*rscale}
Rleg3_p padp l3p {200*rscale}
Nsw0_p l0p cb0 vdd vdd pmos_lvt l=20n nfin=100 asej={100*7.29e-16} adej={100*7.29e-16} psej={100*5.4e-8} pdej={100*5.4e-8}   ; Ron ~8.4 kohm x fin (tt): ~5% of the leg
Nsw1_p l1p cb1 vdd vdd pmos_lvt l=20n nfin=200 asej={200*7.29e-16} adej={200*7.29e-16} psej={200*5.4e-8} pdej={200*5.4e-8}   ; binary fins: the same share in every leg (6.6% at slow)
Nsw2_p l2p cb2 vdd vdd pmos_lvt l=20n nfin=400 asej={400*7.29e-16} adej={400*7.29e-16} psej={400*5.4e-8} pdej={400*5.4e-8}
Nsw3_p l3p cb3 vdd vdd pmos_lvt l=20n nfin=800 asej={800*7.29e-16} adej={800*7.29e-16} psej={800*5.4e-8} pdej={800*5.4e-8}
Rleg0_n padn l0n {1600*rscale}
Rleg1_n padn l1n {800*rscale}
Rleg2_n padn l2n {400*rscale}
Rleg3_n padn l3n {200*rscale}
Nsw0_n l0n cb0 vdd vdd pmos_lvt l=20n nfin=100 asej={100*7.29e-16} adej={100*7.29e-16} psej={100*5.4e-8} pdej={100*5.4e-8}
Nsw1_n l1n cb1 vdd vdd pmos_lvt l=20n nfin=200 asej={200*7.29e-16} adej={200*7.29e-16} psej={200*5.4e-8} pdej={200*5.4e-8}
Nsw2_n l2n cb2 vdd vdd pmos_lvt l=20n nfin=400 asej={400*7.29e-16} adej={400*7.29e-16} psej={400*5.4e-8} pdej={400*5.4e-8}
Nsw3_n l3n cb3 vdd vdd pmos_lvt l=20n nfin=800 asej={800*7.29e-16} adej={800*7.29e-16} psej={800*5.4e-8} pdej={800*5.4e-8}
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
Cw_l0p l0p vss {0.15f*cscale}
Cw_l1p l1p vss {0.15f*cscale}
Cw_l2p l2p vss {0.15f*cscale}
Cw_l3p l3p vss {0.15f*cscale}
Cw_l0n l0n vss {0.15f*cscale}
Cw_l1n l1n vss {0.15f*cscale}
Cw_l2n l2n vss {0.15f*cscale}
Cw_l3n l3n vss {0.15f*cscale}
.ends term_trim
