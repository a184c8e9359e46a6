* 5:1 serializer register for one slot stream: loads b0..b4 on the ph0 edge where load is high, then
* shifts toward s (b0 first) on the next four ph0 edges. Each bit is a NAND-NAND mux into a dff.
.subckt ser5 b0 b1 b2 b3 b4 load ph0 s vdd vss
xck ph0 ck vdd vss clkbuf nf=5
* load pin is one 2-fin inverter; loadb and loadp each drive four or five 2-fin NAND inputs
Nloadb_n loadb load vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nloadb_p loadb load vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nloadp_n loadp loadb vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nloadp_p loadp loadb vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* bit mux d(i) = load ? b(i) : q(i+1); the shift input comes through two stacked 1-fin inverters
* (same-edge crossing: clock-to-Q plus the two NANDs gave only 28 ps of hold at fast)
Nsh0a_n1 sh0a_sn q1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0a_n2 sh0a q1 sh0a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0a_p1 sh0a_sp q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0a_p2 sh0a q1 sh0a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0b_n1 sh0b_sn sh0a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0b_n2 sh0b sh0a sh0b_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0b_p1 sh0b_sp sh0a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0b_p2 sh0b sh0a sh0b_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb0_na wb0_x b0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb0_nb wb0 loadp wb0_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb0_pa wb0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb0_pb wb0 loadp vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0_na sh0_x sh0b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh0_nb sh0 loadb sh0_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh0_pa sh0 sh0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh0_pb sh0 loadb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0_na d0_x wb0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd0_nb d0 sh0 d0_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd0_pa d0 wb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd0_pb d0 sh0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1a_n1 sh1a_sn q2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1a_n2 sh1a q2 sh1a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1a_p1 sh1a_sp q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1a_p2 sh1a q2 sh1a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1b_n1 sh1b_sn sh1a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1b_n2 sh1b sh1a sh1b_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1b_p1 sh1b_sp sh1a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1b_p2 sh1b sh1a sh1b_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb1_na wb1_x b1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb1_nb wb1 loadp wb1_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb1_pa wb1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb1_pb wb1 loadp vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1_na sh1_x sh1b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh1_nb sh1 loadb sh1_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh1_pa sh1 sh1b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh1_pb sh1 loadb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_na d1_x wb1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd1_nb d1 sh1 d1_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd1_pa d1 wb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd1_pb d1 sh1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2a_n1 sh2a_sn q3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2a_n2 sh2a q3 sh2a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2a_p1 sh2a_sp q3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2a_p2 sh2a q3 sh2a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2b_n1 sh2b_sn sh2a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2b_n2 sh2b sh2a sh2b_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2b_p1 sh2b_sp sh2a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2b_p2 sh2b sh2a sh2b_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb2_na wb2_x b2 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb2_nb wb2 loadp wb2_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb2_pa wb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb2_pb wb2 loadp vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2_na sh2_x sh2b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh2_nb sh2 loadb sh2_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh2_pa sh2 sh2b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh2_pb sh2 loadb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_na d2_x wb2 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd2_nb d2 sh2 d2_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd2_pa d2 wb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd2_pb d2 sh2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3a_n1 sh3a_sn q4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3a_n2 sh3a q4 sh3a_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3a_p1 sh3a_sp q4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3a_p2 sh3a q4 sh3a_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3b_n1 sh3b_sn sh3a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3b_n2 sh3b sh3a sh3b_sn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3b_p1 sh3b_sp sh3a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3b_p2 sh3b sh3a sh3b_sp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb3_na wb3_x b3 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb3_nb wb3 loadp wb3_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb3_pa wb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb3_pb wb3 loadp vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3_na sh3_x sh3b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh3_nb sh3 loadb sh3_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nsh3_pa sh3 sh3b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nsh3_pb sh3 loadb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_na d3_x wb3 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd3_nb d3 sh3 d3_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nd3_pa d3 wb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd3_pb d3 sh3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* last bit has nothing to shift in: d4 = b4 AND load
Nwb4_na wb4_x b4 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb4_nb wb4 loadp wb4_x vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nwb4_pa wb4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nwb4_pb wb4 loadp vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd4_n d4 wb4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nd4_p d4 wb4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
xf0 d0 ck s vdd vss dff
xf1 d1 ck q1 vdd vss dff
xf2 d2 ck q2 vdd vss dff
xf3 d3 ck q3 vdd vss dff
xf4 d4 ck q4 vdd vss dff
Cw_loadb loadb vss {0.15f*cscale}
Cw_loadp loadp vss {0.15f*cscale}
Cw_sh0a_sn sh0a_sn vss {0.15f*cscale}
Cw_sh0a_sp sh0a_sp vss {0.15f*cscale}
Cw_sh0b_sn sh0b_sn vss {0.15f*cscale}
Cw_sh0b_sp sh0b_sp vss {0.15f*cscale}
Cw_sh0a sh0a vss {0.15f*cscale}
Cw_sh0b sh0b vss {0.15f*cscale}
Cw_wb0_x wb0_x vss {0.15f*cscale}
Cw_wb0 wb0 vss {0.15f*cscale}
Cw_sh0_x sh0_x vss {0.15f*cscale}
Cw_sh0 sh0 vss {0.15f*cscale}
Cw_d0_x d0_x vss {0.15f*cscale}
Cw_d0 d0 vss {0.15f*cscale}
Cw_sh1a_sn sh1a_sn vss {0.15f*cscale}
Cw_sh1a_sp sh1a_sp vss {0.15f*cscale}
Cw_sh1b_sn sh1b_sn vss {0.15f*cscale}
Cw_sh1b_sp sh1b_sp vss {0.15f*cscale}
Cw_sh1a sh1a vss {0.15f*cscale}
Cw_sh1b sh1b vss {0.15f*cscale}
Cw_wb1_x wb1_x vss {0.15f*cscale}
Cw_wb1 wb1 vss {0.15f*cscale}
Cw_sh1_x sh1_x vss {0.15f*cscale}
Cw_sh1 sh1 vss {0.15f*cscale}
Cw_d1_x d1_x vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_sh2a_sn sh2a_sn vss {0.15f*cscale}
Cw_sh2a_sp sh2a_sp vss {0.15f*cscale}
Cw_sh2b_sn sh2b_sn vss {0.15f*cscale}
Cw_sh2b_sp sh2b_sp vss {0.15f*cscale}
Cw_sh2a sh2a vss {0.15f*cscale}
Cw_sh2b sh2b vss {0.15f*cscale}
Cw_wb2_x wb2_x vss {0.15f*cscale}
Cw_wb2 wb2 vss {0.15f*cscale}
Cw_sh2_x sh2_x vss {0.15f*cscale}
Cw_sh2 sh2 vss {0.15f*cscale}
Cw_d2_x d2_x vss {0.15f*cscale}
Cw_d2 d2 vss {0.15f*cscale}
Cw_sh3a_sn sh3a_sn vss {0.15f*cscale}
Cw_sh3a_sp sh3a_sp vss {0.15f*cscale}
Cw_sh3b_sn sh3b_sn vss {0.15f*cscale}
Cw_sh3b_sp sh3b_sp vss {0.15f*cscale}
Cw_sh3a sh3a vss {0.15f*cscale}
Cw_sh3b sh3b vss {0.15f*cscale}
Cw_wb3_x wb3_x vss {0.15f*cscale}
Cw_wb3 wb3 vss {0.15f*cscale}
Cw_sh3_x sh3_x vss {0.15f*cscale}
Cw_sh3 sh3 vss {0.15f*cscale}
Cw_d3_x d3_x vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_wb4_x wb4_x vss {0.15f*cscale}
Cw_wb4 wb4 vss {0.15f*cscale}
Cw_d4 d4 vss {0.15f*cscale}
.ends ser5
