* tx_tap: one FIR tap, its mux into its current-steering pair over its DAC; tx_tap (main: idac, 6 bits) and
* tx_tap5 (pre, post1, post2: idac5, 5 bits). outp - outn follows the open slot's d - db; the output path
* cross-wires the side taps onto the pads. size: mux and pair, units of 1.5 mA; unit: DAC LSB, units of 50 uA.
* No wire load here: mp, mn and tail carry those of the mux and the DAC that drive them.
.subckt tx_tap d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 iref outp outn vdd vss params: size=4 unit=2
xmux d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b mp mn vdd vss cmlmux4 size={size}
xsw mp mn tail outp outn vdd vss outsw size={size}
xdac iref c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 tail vdd vss idac unit={unit}
.ends tx_tap

.subckt tx_tap5 d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 iref outp outn vdd vss params: size=1 unit=1
xmux d0 d1 d2 d3 d0b d1b d2b d3b ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b mp mn vdd vss cmlmux4 size={size}
xsw mp mn tail outp outn vdd vss outsw size={size}
xdac iref c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 tail vdd vss idac5 unit={unit}
.ends tx_tap5
