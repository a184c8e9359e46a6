# Circuits

One block a file, each a hand-written ngspice subcircuit on the kit's LVT devices (`nmos_lvt`, `pmos_lvt`,
l = 20 nm). Every cell follows the same three conventions:

| what | in the netlist | where it comes from |
|---|---|---|
| junctions | `asej = adej = nfin*7.29e-16`, `psej = pdej = nfin*5.4e-8` (m², m) | per fin, a source or drain of one fin pitch by half a gate pitch, 27 nm x 27 nm, and a perimeter of two fin pitches, 54 nm: the pitches of the ASAP7 design rule manual (FIN and GATE rules), taken as the diffusion of a fin shared between two neighbouring gates |
| wire load | `Cw_<net> <net> vss {0.15f*cscale}` on every local net | the specification's estimated wire load |
| passives | ideal R and C, `{rscale}` and `{cscale}` | the specification's 20% spread, set by each corner |

| block | what |
|---|---|
| `dff`, `clkbuf` | flip-flops and local clock buffers of the serializer; rst_n low stops a group's clock (clkbufc) and clears its flops |
| `div5` | word-clock divider on ph0, load strobe |
| `ser5` | 5:1 load/shift register of one slot stream |
| `tapalign` | frame delays and retiming of the 16 tap-slot streams, complementary outputs; idle_n low stops it with both outputs of each pair low (electrical idle) |
| `clkpre` | clock predriver of one phase with its 7-bit switched-cap trim |
| `cmlmux4` | pseudo-differential 4:1 CML mux of one tap |
| `outsw` | current-steering pair of one tap onto the pads |
| `idac`, `idac5` | tap current DACs: `idac` 6 bits (main), `idac5` 5 bits (pre, post1, post2), one file |
| `irefsw` | the DACs' power-down: dac_en low shorts the four iref pins to vss |
| `term_leg` | one pad's termination to VDD: a fixed 67 ohm x rscale leg and five binary legs with PMOS switches at VDD, code cb0..cb4 active low; ~50 ohm at the calibrated code |
| `termrep` | the termination calibration's front: a 1/8-scale replica of `term_leg` into the external 2 kohm on zq, and the divider reference at the balance level; off with en low |
| `rcavg` | three-section RC averager on each pad (phase-trim sense path) |
| `azpre` | auto-zeroed preamplifier: input crossbar, four AC-coupled stages, release sequence |
| `strongarm` | StrongARM comparator with its SR latch |
| `sense` | the sense path at the pads: rcavg, azpre and strongarm |

The slice and its levels, each a subcircuit of its own file: the benches instantiate these (or a leaf block
alone, or one as a load that drives nothing) and write no connection between blocks; `tests/test_wiring.py`
checks every deck of the lane, driver, trim, sense, model, serializer, clkpre, output-stage and IBIS buffer
benches for it. A level adds no device and no wire load: each net between blocks carries the wire
load of the block that drives it. Pins: the datasheet's Pins table.

| level | what |
|---|---|
| `tx_slice` | the slice: `tx_serpath`, `tx_clkpath`, `tx_outpath`, `sense` on the pads (off in mission, sense_en low) and `termcal` on zq (off in mission, tcal_en low; it shares the sense path's az, swap and comparator clock) and `irefsw` on the DACs' references |
| `tx_serpath` | div5, ser5 x4 and tapalign: the word in, the 16 tap-slot streams and complements out |
| `tx_clkpath` | the four clkpre: the bench phases in, the trimmed mux phases out |
| `tx_outpath` | the four taps cross-wired onto the pads (main straight, side taps crossed) and a `term_leg` on each pad, both at the termination code tcb0..tcb4 |
| `termcal` | the termination calibration: `termrep`, and its own `azpre` and `strongarm` deciding v(zq) against the reference; the logic's term_cal searches the replica's code (rcb0..rcb4) with straight and swapped inputs and puts the midpoint on tcb |
| `tx_tap`, `tx_tap5` | one tap: cmlmux4, outsw and idac (main, 6 bits) or idac5 (side taps, 5 bits), size and unit as parameters; one file |
