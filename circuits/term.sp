* term: on-die 50 ohm termination from each pad to VDD.
.subckt term padp padn vdd vss
Rterm_p padp vdd {50*rscale}
Rterm_n padn vdd {50*rscale}
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
.ends term
