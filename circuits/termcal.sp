* termcal: termination calibration against the bench's external precision resistor on zq: the replica and
* reference (termrep) into a comparator of its own, azpre's auto-zeroed preamplifier and a StrongARM (the sense
* path's sit on the pads). cmp_out = 1 when v(zq) > ref (swap low): the replica's resistance is too low.
.subckt termcal rcb0 rcb1 rcb2 rcb3 rcb4 en en_n az swap clk zq cmp_out vdd vss
xrep rcb0 rcb1 rcb2 rcb3 rcb4 en en_n zq ref vdd vss termrep
xpre zq ref en az swap prep pren vdd vss azpre
xcmp prep pren clk cmp_out vdd vss strongarm
.ends termcal
