* Minimal deck of the transmitter slice (doc/datasheet.rst, "Simulating the slice"): tt, static tap codes, one
* 20-bit word sent over and over, reset released before the first phase edge; ngspice 45 with OSDI, run from here.
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
* corner: supply, and the spread of the ideal R and C (1.2 / 1.2 at slow, 0.8 / 1.2 at slow_lowr, 0.8 / 0.8 at fast)
.param vdd=0.7 rscale=1.0 cscale=1.0

* the slice and every block under it
.include ../../circuits/tx_slice.sp
.include ../../circuits/tx_serpath.sp
.include ../../circuits/div5.sp
.include ../../circuits/ser5.sp
.include ../../circuits/tapalign.sp
.include ../../circuits/dff.sp
.include ../../circuits/clkbuf.sp
.include ../../circuits/tx_clkpath.sp
.include ../../circuits/clkpre.sp
.include ../../circuits/tx_outpath.sp
.include ../../circuits/tx_tap.sp
.include ../../circuits/cmlmux4.sp
.include ../../circuits/outsw.sp
.include ../../circuits/idac.sp
.include ../../circuits/irefsw.sp
.include ../../circuits/term_leg.sp
.include ../../circuits/sense.sp
.include ../../circuits/rcavg.sp
.include ../../circuits/azpre.sp
.include ../../circuits/strongarm.sp
.include ../../circuits/termcal.sp
.include ../../circuits/termrep.sp

vsupply vdd 0 {vdd}
vhi hi 0 {vdd}                ; static pins' high level (a node past the slice's 99th must not be named vdd)

* four 5 GHz phases, 50 ps apart, 20 ps edges through 50 ohm; low at time 0, so the operating point has them low
vph0 phs0 0 pulse(0 {vdd} 90p 20p 20p 80p 200p)
vph1 phs1 0 pulse(0 {vdd} 140p 20p 20p 80p 200p)
vph2 phs2 0 pulse(0 {vdd} 190p 20p 20p 80p 200p)
vph3 phs3 0 pulse(0 {vdd} 240p 20p 20p 80p 200p)
rph0 phs0 ph0 50
rph1 phs1 ph1 50
rph2 phs2 ph2 50
rph3 phs3 ph3 50

* the word, w0 first on the pads: 1100 1011 1010 0011 0100, held (the logic changes it after each clk_word rise)
vw0 ws0 0 {vdd}
vw1 ws1 0 {vdd}
vw2 ws2 0 0
vw3 ws3 0 0
vw4 ws4 0 {vdd}
vw5 ws5 0 0
vw6 ws6 0 {vdd}
vw7 ws7 0 {vdd}
vw8 ws8 0 {vdd}
vw9 ws9 0 0
vw10 ws10 0 {vdd}
vw11 ws11 0 0
vw12 ws12 0 0
vw13 ws13 0 0
vw14 ws14 0 {vdd}
vw15 ws15 0 {vdd}
vw16 ws16 0 0
vw17 ws17 0 {vdd}
vw18 ws18 0 0
vw19 ws19 0 0
rw0 ws0 w0 100
rw1 ws1 w1 100
rw2 ws2 w2 100
rw3 ws3 w3 100
rw4 ws4 w4 100
rw5 ws5 w5 100
rw6 ws6 w6 100
rw7 ws7 w7 100
rw8 ws8 w8 100
rw9 ws9 w9 100
rw10 ws10 w10 100
rw11 ws11 w11 100
rw12 ws12 w12 100
rw13 ws13 w13 100
rw14 ws14 w14 100
rw15 ws15 w15 100
rw16 ws16 w16 100
rw17 ws17 w17 100
rw18 ws18 w18 100
rw19 ws19 w19 100

* reset: low through the operating point (every flop cleared, clk_word low), released at 40 ps, before ph0 rises
vrst rsts 0 pwl(0 0 30p 0 50p {vdd})
rrst rsts rst_n 100

* the DACs' references, 50 uA each into the slice
iref_pre vdd iref_pre 50u
iref_main vdd iref_main 50u
iref_post1 vdd iref_post1 50u
iref_post2 vdd iref_post2 50u

* pins in the datasheet's order: supplies; word; clk_word; phases; trim codes 64 (phase 0 first, bit 0 first);
* tap codes pre 8, main 63, post1 29, post2 0 (bit 0 first), then their complements; references; pads; sense path
* off (sense_en, sense_az, sense_swap, cmp_clk low) and cmp_out; termination code 15 (tcb0..4 active low); the
* replica's legs off (rcb0..4 high), tcal_en low, tcal_en_n high, zq, tcal_out; rst_n, idle_n high, dac_en high
xslice vdd 0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 clk_word ph0 ph1 ph2 ph3
+ 0 0 0 0 0 0 hi 0 0 0 0 0 0 hi 0 0 0 0 0 0 hi 0 0 0 0 0 0 hi
+ 0 0 0 hi 0 hi hi hi hi hi hi hi 0 hi hi hi 0 0 0 0 0
+ hi hi hi 0 hi 0 0 0 0 0 0 0 hi 0 0 0 hi hi hi hi hi
+ iref_pre iref_main iref_post1 iref_post2 padp padn 0 0 0 0 cmp_out
+ 0 0 0 0 hi hi hi hi hi hi 0 hi zq tcal_out rst_n hi hi tx_slice

rzq zq 0 2k                   ; the board's precision resistor for the termination calibration
xclkin clk_word clk_word_b vdd 0 clkbuf nf=2   ; the logic's clock input
* the pads: die pad capacitance and a receiver's 50 ohm to vdd on each
cpadp padp 0 150f
cpadn padn 0 150f
rrxp padp vdd 50
rrxn padn vdd 50

.control
op
print v(padp) v(padn) i(vsupply) v(clk_word) v(rst_n)
tran 0.5p 4n 0 2p
set wr_singlescale
set wr_vecnames
wrdata tx_slice_minimal.txt v(padp) v(padn) v(clk_word) i(vsupply)   ; time, then one column each
echo DONE
.endc
.end
