* azpre: auto-zeroed preamplifier of the phase-trim sense path: input crossbar (straight, swapped, or
* both inputs on avgp for auto-zero), four AC-coupled resistor-loaded NMOS stages with output offset
* storage, and the release sequence that opens the auto-zero switches stage by stage.
* one gain stage: gain 4.9 at slow, 6.5 at fast (gm/Id ~ 18 x 0.3 V across RL)
.subckt azstage inp inn outp outn en vdd vss
Rlp outp vdd {40k*rscale}   ; 0.3 V across RL at ~6 uA
Rln outn vdd {40k*rscale}
N1 outn inp s vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}   ; 4 fins: moderate inversion at ~6 uA
N2 outp inn s vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
* tail off with en low (sense path off in mission)
Nen s en t vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Rt t vss {5k*rscale}   ; resistor tail: no headroom needed (differential gain gm RL)
Cw_outp outp vss {0.15f*cscale}
Cw_outn outn vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_t t vss {0.15f*cscale}
.ends azstage

* replica half-stage: vb = its diode's drain = a stage's output level at balance, ~0.38-0.41 V over
* corners; it biases every stage input through the auto-zero switches
.subckt azbias vb en vdd vss
Rl vb vdd {40k*rscale}
Nd vb vb s vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*5.4e-8} pdej={4*5.4e-8}
Nen s en t vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Rt t vss {10k*rscale}
Cdec vb vss {200f*cscale}   ; holds vb while eight switch nodes charge from it at the start of auto-zero
Cw_s s vss {0.15f*cscale}
Cw_t t vss {0.15f*cscale}
Cw_vb vb vss {0.15f*cscale}
.ends azbias

.subckt azpre avgp avgn en az swap outp outn vdd vss
xbias vb en vdd vss azbias
* control: a1 = az OR !en buffered; a2..a4 and ain each fall ~1 ns after the one before (RC delay, OR),
* so each stage's switch opens while the next stage still holds its input: stage k's charge
* injection and offset are stored on the next coupling cap; the crossbar leaves auto-zero last. Off (en low)
* the path sits in auto-zero: every coupling cap's far plate on vb, so no node floats at DC
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nazb_n azn az vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; azn = NOR(az, enb)
Nazb_ne azn enb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nazb_pe azb_m enb vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2-fin series pair: the 1-fin inverter's pull-up
Nazb_p azn az azb_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nazbuf_n a1 azn vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nazbuf_p a1 azn vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* delay 1
Ndl1a_n dl1b a1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl1a_p dl1b a1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Rdl1 dl1b dl1r {50k*rscale}   ; 50 kohm x 20 fF: ~1 ns between releases
Cdl1 dl1r vss {20f*cscale}
Ndl1c_n dl1d dl1r vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl1c_p dl1d dl1r vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor1_na or1n a1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor1_nb or1n dl1d vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor1_pa or1_m a1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor1_pb or1n dl1d or1_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor1i_n a2 or1n vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor1i_p a2 or1n vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* delay 2: 50 kohm x 20 fF, ~1 ns
Ndl2a_n dl2b a2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl2a_p dl2b a2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Rdl2 dl2b dl2r {50k*rscale}
Cdl2 dl2r vss {20f*cscale}
Ndl2c_n dl2d dl2r vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl2c_p dl2d dl2r vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor2_na or2n a2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor2_nb or2n dl2d vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor2_pa or2_m a2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor2_pb or2n dl2d or2_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor2i_n a3 or2n vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor2i_p a3 or2n vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* delay 3: 50 kohm x 20 fF, ~1 ns
Ndl3a_n dl3b a3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl3a_p dl3b a3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Rdl3 dl3b dl3r {50k*rscale}
Cdl3 dl3r vss {20f*cscale}
Ndl3c_n dl3d dl3r vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl3c_p dl3d dl3r vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor3_na or3n a3 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor3_nb or3n dl3d vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor3_pa or3_m a3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor3_pb or3n dl3d or3_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor3i_n a4 or3n vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor3i_p a4 or3n vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
* delay 4: 50 kohm x 20 fF, ~1 ns
Ndl4a_n dl4b a4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl4a_p dl4b a4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Rdl4 dl4b dl4r {50k*rscale}
Cdl4 dl4r vss {20f*cscale}
Ndl4c_n dl4d dl4r vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndl4c_p dl4d dl4r vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor4_na or4n a4 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor4_nb or4n dl4d vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor4_pa or4_m a4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor4_pb or4n dl4d or4_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Nor4i_n ain or4n vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nor4i_p ain or4n vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* crossbar decode: x = NOR(swap, ain) turns on avgn->cn, y = NOR(!swap, ain) avgn->cp; avgp->cp is on
* unless y, avgp->cn unless x, so in auto-zero both plates sit on avgp (zero differential input)
Nswb_n swapn swap vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nswb_p swapn swap vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndx_na x swap vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndx_nb x ain vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndx_pa dx_m swap vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ndx_pb x ain dx_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ndxi_n xb x vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndxi_p xb x vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndy_na y swapn vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndy_nb y ain vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndy_pa dy_m swapn vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ndy_pb y ain dy_m vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Ndyi_n yb y vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Ndyi_p yb y vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* transmission gates into the 20 fF plates
Nxpp_n avgp yb cp vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; 1 fin each: 20 fF plates
Nxpp_p avgp y cp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}   ; the pads' common mode, 0.58-0.67 V, needs the PMOS
Nxnn_n avgn x cn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nxnn_p avgn xb cn vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nxpn_n avgp xb cn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nxpn_p avgp x cn vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nxnp_n avgn y cp vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nxnp_p avgn yb cp vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* coupling caps
Cin_p cp g1p {20f*cscale}   ; ~2% lost into the ~0.4 fF gate node; 1 fA of leak moves it 1.5 uV in 30 us
Cin_n cn g1n {20f*cscale}
* stage 1: auto-zero switches from vb, then the stage
Naz1p g1p a1 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}   ; 2 fins from vb: on at Vgs 0.28-0.32 V, off at -0.4 V (gate at 0): the offset holds through a trim
Naz1n g1n a1 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
xs1 g1p g1n o1p o1n en vdd vss azstage
Cc1p o1p g2p {20f*cscale}
Cc1n o1n g2n {20f*cscale}
* stage 2: auto-zero switches as stage 1's, then the stage
Naz2p g2p a2 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Naz2n g2n a2 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
xs2 g2p g2n o2p o2n en vdd vss azstage
Cc2p o2p g3p {20f*cscale}
Cc2n o2n g3n {20f*cscale}
* stage 3: auto-zero switches as stage 1's, then the stage
Naz3p g3p a3 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Naz3n g3n a3 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
xs3 g3p g3n o3p o3n en vdd vss azstage
Cc3p o3p g4p {20f*cscale}
Cc3n o3n g4n {20f*cscale}
* stage 4: auto-zero switches as stage 1's, then the stage
Naz4p g4p a4 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
Naz4n g4n a4 vb vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*5.4e-8} pdej={2*5.4e-8}
xs4 g4p g4n outp outn en vdd vss azstage
Cw_en en vss {0.15f*cscale}
Cw_az az vss {0.15f*cscale}
Cw_swap swap vss {0.15f*cscale}
Cw_azn azn vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_azb_m azb_m vss {0.15f*cscale}
Cw_a1 a1 vss {0.15f*cscale}
Cw_dl1b dl1b vss {0.15f*cscale}
Cw_dl1r dl1r vss {0.15f*cscale}
Cw_dl1d dl1d vss {0.15f*cscale}
Cw_or1n or1n vss {0.15f*cscale}
Cw_a2 a2 vss {0.15f*cscale}
Cw_or1_m or1_m vss {0.15f*cscale}
Cw_dl2b dl2b vss {0.15f*cscale}
Cw_dl2r dl2r vss {0.15f*cscale}
Cw_dl2d dl2d vss {0.15f*cscale}
Cw_or2n or2n vss {0.15f*cscale}
Cw_a3 a3 vss {0.15f*cscale}
Cw_or2_m or2_m vss {0.15f*cscale}
Cw_dl3b dl3b vss {0.15f*cscale}
Cw_dl3r dl3r vss {0.15f*cscale}
Cw_dl3d dl3d vss {0.15f*cscale}
Cw_or3n or3n vss {0.15f*cscale}
Cw_a4 a4 vss {0.15f*cscale}
Cw_or3_m or3_m vss {0.15f*cscale}
Cw_dl4b dl4b vss {0.15f*cscale}
Cw_dl4r dl4r vss {0.15f*cscale}
Cw_dl4d dl4d vss {0.15f*cscale}
Cw_or4n or4n vss {0.15f*cscale}
Cw_ain ain vss {0.15f*cscale}
Cw_or4_m or4_m vss {0.15f*cscale}
Cw_swapn swapn vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
Cw_dx_m dx_m vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_yb yb vss {0.15f*cscale}
Cw_dy_m dy_m vss {0.15f*cscale}
Cw_cp cp vss {0.15f*cscale}
Cw_cn cn vss {0.15f*cscale}
Cw_g1p g1p vss {0.15f*cscale}
Cw_g1n g1n vss {0.15f*cscale}
Cw_g2p g2p vss {0.15f*cscale}
Cw_g2n g2n vss {0.15f*cscale}
Cw_g3p g3p vss {0.15f*cscale}
Cw_g3n g3n vss {0.15f*cscale}
Cw_g4p g4p vss {0.15f*cscale}
Cw_g4n g4n vss {0.15f*cscale}
.ends azpre
