* rcavg: three-section RC averager on each pad for the phase-trim sense path.
* Loaded, the slowest pole sits at 3.5 ns at slow (RC +44%): a step settles to 1e-3 in 28 ns; 2.5 GHz ripple -80 dB.
.subckt rcavg padp padn avgp avgn vss
Rp1 padp ap1 {4k*rscale}   ; 4 kohm first: the pad sees >= 3.2 kohm, nothing beside its 25 ohm
Cp1 ap1 vss {250f*cscale}   ; 1 ns a section
Rp2 ap1 ap2 {12k*rscale}   ; impedance x3 a section: barely loads the one before
Cp2 ap2 vss {83.3f*cscale}
Rp3 ap2 avgp {36k*rscale}
Cp3 avgp vss {27.8f*cscale}   ; the preamp's 20 fF input caps hang on it only in series with ~1 fF of gate
Rn1 padn an1 {4k*rscale}
Cn1 an1 vss {250f*cscale}
Rn2 an1 an2 {12k*rscale}
Cn2 an2 vss {83.3f*cscale}
Rn3 an2 avgn {36k*rscale}
Cn3 avgn vss {27.8f*cscale}
Cw_ap1 ap1 vss {0.15f*cscale}
Cw_ap2 ap2 vss {0.15f*cscale}
Cw_an1 an1 vss {0.15f*cscale}
Cw_an2 an2 vss {0.15f*cscale}
Cw_avgp avgp vss {0.15f*cscale}
Cw_avgn avgn vss {0.15f*cscale}
.ends rcavg
