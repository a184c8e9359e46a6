* 5:1 serializer register for one slot stream: loads b0..b4 on the ph0 edge where load is high, then
* shifts toward s (b0 first) on the next four ph0 edges. Each bit is a pass-gate mux into a flop. rst_n low
* stops its clock and clears every flop.
.subckt ser5 b0 b1 b2 b3 b4 load ph0 s rst_n vdd vss
* clock buffer: 5 flops of 2 fin-gates each on ck and on ckn, and the 3-fin ckn inverter on ck
xck ph0 rst_n ck ckn vdd vss clkbufc nf=5 nfb=3
* load strobe: loadb, then loadp = load again; each drives nine or ten 1-fin mux gates
Nloadb_n loadb load vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins: the load pin sees one inverter
Nloadb_p loadb load vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nloadp_n loadp loadb vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}   ; 3 fins: ten mux gates
Nloadp_p loadp loadb vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={3*5.4e-8} pdej={3*5.4e-8}
* bit mux d(i) = load ? b(i) : q(i+1), two 1-fin pass gates
Nwb0_n b0 loadp d0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb0_p b0 loadb d0 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0_n q1 loadb d0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0_p q1 loadp d0 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb1_n b1 loadp d1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb1_p b1 loadb d1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1_n q2 loadb d1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1_p q2 loadp d1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb2_n b2 loadp d2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb2_p b2 loadb d2 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2_n q3 loadb d2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2_p q3 loadp d2 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb3_n b3 loadp d3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb3_p b3 loadb d3 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3_n q4 loadb d3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3_p q4 loadp d3 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* last bit has nothing to shift in: d4 = load ? b4 : 0
Nwb4_n b4 loadp d4 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb4_p b4 loadb d4 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd4z d4 loadb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* f0 launches s into tapalign (100 and 150 ps crossings); f1..f4 launch the same-edge shift into the next mux:
* hold flops (dffh) and 1 fF a shift net, 31 ps of hold at fast (17.5 ps with dff and 1 fF)
xf0 d0 ck ckn s rst_n vdd vss dff
xf1 d1 ck ckn q1 rst_n vdd vss dffh
xf2 d2 ck ckn q2 rst_n vdd vss dffh
xf3 d3 ck ckn q3 rst_n vdd vss dffh
xf4 d4 ck ckn q4 rst_n vdd vss dffh
Cpad_q1 q1 vss {1f*cscale}   ; hold padding of the same-edge shift
Cpad_q2 q2 vss {1f*cscale}
Cpad_q3 q3 vss {1f*cscale}
Cpad_q4 q4 vss {1f*cscale}
Cw_loadb loadb vss {0.15f*cscale}
Cw_loadp loadp vss {0.15f*cscale}
Cw_d0 d0 vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_d2 d2 vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_d4 d4 vss {0.15f*cscale}
.ends ser5
