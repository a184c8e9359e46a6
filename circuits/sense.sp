* sense: phase-trim sense path at the pads: RC averager, auto-zeroed preamplifier, StrongARM.
* cmp_out = 1 when the averaged padp - padn exceeds the pad-referred offset (swap low), inverted with swap high.
.subckt sense padp padn en az swap clk_cmp cmp_out vdd vss
xavg padp padn avgp avgn vss rcavg
xpre avgp avgn en az swap prep pren vdd vss azpre
xcmp prep pren clk_cmp cmp_out vdd vss strongarm
.ends sense
