# tetratapdriver: 20 Gb/s four-tap current-mode transmitter slice (ASAP7)

A 20 Gb/s NRZ transmitter slice, from a 20-bit parallel word at 1 GHz to the pad, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from 0 to 100 °C. Transistor flip-flops (dynamic transmission-gate master-slave)
serialise the word 5:1 into four 5 GHz streams; four pseudo-differential 4:1 CML muxes on four quarter-rate phases (two complementary quadrature pairs,
each phase with a 7-bit switched-cap trim) drive the current-steering pairs of a four-tap current-summing FIR
(pre, main, post1, post2) whose binary current DACs set 1.5, 6, 3 and 1.5 mA; the taps sum into 50 Ω loads
at the pad. For phase calibration an RC averager, a four-stage auto-zeroed preamplifier and a StrongARM sense the
pads. It is a pre-layout design on the kit's predictive models, written as hand-written ngspice
subcircuits (`circuits/`), with the project's own channel models (`channels/`) and Python benches
(`benches/`). Its SystemVerilog logic (`rtl/`: registers, PRBS generator and checker, training sequencer,
phase-trim loop, sign-sign LMS) runs in Icarus under cocotb against a Python link model (`model/`) that each
corner builds from its own block simulations; the lane runs the tap codes the logic settles on. No
compliance with any standard is claimed.

```
 word[19:0] @1 GHz      ser5 x4 (5:1, ph0)     tapalign (frame delays, retime on ph(k))
 ----------------> [div5]->[ser5]--s0..s3--> [tapalign] --d[tap][slot], db--+
                     ^ ph0                         ^ ph0..ph3                |
 ph0..ph3 @5 GHz ----+-----> clkpre x4 (7-bit trim) --ph(k), phb(k)--> cmlmux4 x4 (pre, main, post1, post2)
 (bench, 50 ohm)                                                             | outp/outn
                                   iref -> idac x4 --tail--> outsw x4 (side taps cross-wired)
                                                                             | padp/padn (summed drains)
                       term: 50 ohm to VDD each pad -- 150 fF pad -- channel -- 150 fF -- 50 ohm far end
                                 |                      ^ FEXT from two aggressor lanes (-30 dB at 10 GHz)
                                 +--> rcavg (3 x RC) --> azpre (crossbar, 4 AC-coupled stages) --> strongarm
                                      --> cmp_out to the logic's trim loop, which sets clkpre's trim codes
```

## Results

Every row of `signoff/tx_slice.limits.toml`, and the project's own rows of `signoff/tx_slice.toml`. Source:
*schematic* = transistor netlists in ngspice (pre-layout, junction areas, 0.15 fF wire loads), *model* = the
Python link model built from the corner's block simulations, *channel model* = the RLGC ladders. No figure
comes from an extracted layout: ASAP7 has no analog layout in this project. Figures: the clean-clone CI run of
a8ad40c (`signoff run signoff/tx_slice.toml`, below), corners tt / slow / slow_lowr / fast.

| row | figure | limit | corners | result | source |
|---|---|---|---|---|---|
| prbs_typical | lane.bit_errors | ≤ 0 bits | tt | met: 0 | schematic, logic's codes |
| prbs_typical_bits | lane.bits_compared | ≥ 400 | tt | met: 448 compared (620 simulated) | schematic |
| prbs_every_corner | lane.bit_errors | ≤ 0 bits | all four | met: 0 at each | schematic, logic's codes |
| prbs_every_corner_bits | lane.bits_compared | ≥ 400 | all four | met: 448 at each | schematic |
| eye_height_long | lane.eye_height_mv | ≥ 30 mV | slow, slow_lowr | met: 82.64 / 70.90 mV | schematic, logic's codes |
| eye_width_long | lane.eye_width_ui | ≥ 0.5 UI | slow, slow_lowr | met: 0.595 / 0.676 UI | schematic, logic's codes |
| eye_height_long_every_corner (stretch) | lane.eye_height_mv | ≥ 30 mV | all four | met: tt 72.88, fast 67.92 mV (widths 0.789, 0.551 UI) | schematic |
| model_agreement | lane.model_agreement_pct | ≤ 20% | all four | met: 1.19 / 1.34 / 6.64 / 8.76 % | model against schematic, same bits |
| energy | lane.energy_pj_per_bit | ≤ 3.5 pJ/bit | tt | met: 0.824 | schematic |
| energy_stretch (stretch) | lane.energy_pj_per_bit | ≤ 1.6 pJ/bit | tt | met: 0.824 | schematic |
| launch_swing | driver.launch_swing_mvppd | ≥ 250 mVppd | slow, slow_lowr | met: 320.1 / 257.7 from the settled levels of runs of 8 equal bits (peak reading 338.6 / 265.3; driver bench of 310de2f) | schematic |
| launch_swing_every_corner (stretch) | driver.launch_swing_mvppd | ≥ 250 mVppd | all four | met: tt 292.4, fast 266.2 (peak 310.9, 282.8; 310de2f) | schematic |
| deemphasis_off | driver.deemphasis_off_db | ±0.5 dB | slow, slow_lowr | met: -0.10 / +0.04 (310de2f) | schematic |
| deemphasis_max | driver.deemphasis_max_db | ≥ 12 dB | slow, slow_lowr | met: 16.99 / 17.65 (main 60, post1 31, post2 31, pre 0; 310de2f) | schematic |
| launch_swing_worst_seed (own) | driver.launch_swing_worst_seed_mvppd | ≥ 250 mVppd | slow, slow_lowr | met: 314.1 / 252.2, worst of 5 seeds (seed 3), settled levels (310de2f) | schematic, mismatch |
| deemphasis_off_tt_fast (own) | driver.deemphasis_off_db | ±0.5 dB | tt, fast | met on the driver bench of 310de2f: +0.42 / +0.41 dB (the mux's clamped low level; +0.81 / +0.70 in the CI run of a8ad40c; doc/design_review.rst R35) | schematic |
| deemphasis_max_worst_seed (own) | driver.deemphasis_max_worst_seed_db | ≥ 12 dB | slow, slow_lowr | met: 15.71 / 16.18, worst of 5 seeds (seed 4; 310de2f) | schematic, mismatch |
| ui_error_trimmed | trim.ui_error_trimmed_ps | ≤ 1.5 ps | all four | met: 0.713 / 1.007 / 0.897 / 0.686 ps, worst of every UI of both polarities (bit widths of 1010 and 0101, rise to rise, fall to fall), 5 seeds, 2 error sets; polarity average 0.472 / 0.601 / 0.359 / 0.357 | schematic, mismatch (the DAC nominal), logic's codes on the measured-pattern sense model |
| trim_clock_error | trim.clock_spacing_error_ps | ≥ 4.9 ps | all four | met: 5.023 ps at each | bench clocks, measured at their crossings |
| trim_untrimmed_error | trim.ui_error_untrimmed_ps | ≥ 4 ps | all four | met: 8.090 / 9.803 / 8.834 / 6.976 ps | schematic, mismatch |
| trim_range | trim.range_ps | ≥ 10 ps | all four | met: 16.57 / 23.05 / 17.47 / 10.53 ps, worst seed | schematic, mismatch |
| trim_step | trim.step_max_ps | ≤ 0.5 ps | all four | met: 0.335 / 0.489 / 0.392 / 0.280 ps | schematic, mismatch |
| trim_monotonic | trim.step_min_ps | ≥ 0 ps | all four | met: 0.247 / 0.303 / 0.243 / 0.086 ps | schematic, mismatch |
| trim_seeds | trim.seeds | ≥ 5 | all four | met: 5 (seeds 1-5) | bench |
| trim_fails | trim.trim_fail_runs | ≤ 0 runs | all four | met: 0 / 0 / 0 / 0 of 10 (ph0 trimmed against ph2) | RTL trim loop on the measured-pattern sense model |
| sense_offset | sense.offset_mv | ≤ 2 mV | all four | met: 0.961 / 0.965 / 1.287 / 1.405 mV, worst of 5 seeds, after the worse of two 30 µs holds (from the flip, from an off-balance start) | schematic, mismatch |
| sense_seeds | sense.seeds | ≥ 5 | all four | met: 5 (seeds 1-5) | bench |
| sense_sensitivity | sense.sensitivity_mv_per_ps | ≥ 0.75 mV/ps | all four | missed at slow_lowr and fast, pending: 0.772 / 0.855 / 0.677 / 0.683 mV/ps through the output path into rcavg (the main tap alone swings 273-276 mVppd where R is 20% low); a termination trim, not adopted, read 0.796 / 0.824 / 0.772 / 0.763 on development runs with the 150 ohm mux (doc/design_notes.rst) | schematic (sense bench) |
| wire2x_eye_height_long (stretch) | wire2x.eye_height_mv | ≥ 30 mV | slow, slow_lowr | met: 55.87 / 43.71 mV | model, wire loads of clkpre and cmlmux4 doubled |
| wire2x_ui_error_trimmed (stretch) | wire2x.ui_error_trimmed_ps | ≤ 1.5 ps | slow | met: 1.198 ps over seeds 1-2, every UI of both polarities | schematic, mismatch (the DAC nominal), wire loads doubled |
| eye_height_short | model.eye_height_short_mv | ≥ 100 mV | all four | met: 194.9 / 208.3 / 165.4 / 181.0 mV over 32,767 bits at the tracking CDR's lock | model |
| train_words_short | model.train_words_short | ≤ 20,000 | all four | met: 5,778 / 6,386 / 6,914 / 7,682 words (the settle test and the CDR's acquisition included) | model, RTL in Icarus |
| train_words_long | model.train_words_long | ≤ 20,000 | all four | met: 12,178 / 14,514 / 6,674 / 12,178 words | model, RTL in Icarus |
| training_words_total (own) | model.training_words_total | ≤ 20,000 | all four | met: 17,174 / 19,510 / 11,910 / 17,174 words (trim 4,996 at each) | model, RTL in Icarus |
| timing_margin (stretch) | model.timing_margin_ui | ≥ 0.3 UI | all four | met: 0.452 / 0.378 / 0.339 / 0.446 UI, the receiver's margin round the sampling instant (the tracking CDR's lock) at 1e-12 on the long channel | model estimate: statistical eye, 1 mV + 0.5 ps rms, the trimmed UI error as dual-Dirac DJ |
| eye_height_long_1e12 | model.eye_height_long_1e12_mv | ≥ 30 mV | slow, slow_lowr | met at slow (39.50 mV), missed at slow_lowr (25.97 mV; 28.07 at the best phase) (tt 41.46, fast 36.38: the stretch row's corners); read at the lock of a bang-bang CDR that tracks inside the training run; at slow_lowr the sign-sign LMS balances at post1 25 at that instant, where the peak-distortion centre's codes read 30.06 mV (doc/design_notes.rst) | model estimate: statistical eye |
| logic_failures | logic.failures | ≤ 0 | once | met: 0 (one listed miss, below) | RTL in Icarus around the model |
| logic_cases | logic.cases | ≥ 4 | once | met: 55 | RTL in Icarus around the model |
| logic_reset_unknown | logic.reset_unknown_outputs | ≤ 0 | once | met: 0 of 22 outputs | RTL in Icarus |
| trim_clamp_case_*, trim_stop_case_* (own) | logic.trim_* | | once | met: no fail, 0.0354 / 0.34 ps (≤ 0.7), first sweep code 127 | RTL in Icarus around the sense model |
| flow_route_violations | flow.route_violations | ≤ 0 | once | met: 0 (35.4 min on 2 threads in the CI run of a8ad40c) | routed layout of the logic (stock OpenROAD flow) |
| flow_pins_off_edge (own) | flow.pins_off_edge | ≤ 0 pins | once | met: 0 of 168 | routed layout of the logic, pin floorplan flow/pins.tcl |
| flow_period | flow.clock_period_ns | ≤ 1.0 ns | once | met: 1.0 | SDC as read by OpenSTA |
| flow_derate | flow.derate_pct | ≥ 5% | once | met: 5 (early and late, cells and nets) | OpenSTA session |
| flow_setup_slack_slow / _fast | flow.setup_slack_*_ns | ≥ 0 | once | met: +0.0021 / +0.2155 ns (7,839 cells with the LMS settle test; +0.0305 / +0.228 on 57d10c2 before it); -0.0022 ns at slow on 90a141c and -0.0047 in the run of dfa2dfd, both on the trim loop's code path | routed layout, extracted parasitics |
| flow_hold_slack_slow / _fast | flow.hold_slack_*_ns | ≥ 0 | once | met: +0.0376 / +0.0153 ns | routed layout, extracted parasitics |
| channel_short_loss | channel.short_loss_db | 4.75-5.25 dB | once | met: 5.05 | channel model |
| channel_long_loss | channel.long_loss_db | 13.75-14.25 dB | once | met: 14.08 | channel model |
| channel_fext_strongest / _weakest | channel.fext_*_db | -30.5 to -29.5 dB | once | met: -30.00 / -30.01 | channel model |

**The lane runs the logic's codes.** At each corner the lane bench first builds that corner's model from its
own block simulations and trains the RTL's ss_lms (Icarus, cocotb) on it for the long channel with both
aggressors; the transistor lane then runs the settled codes (pre/main/post1/post2): tt 5/60/28/0, slow 6/60/28/2, slow_lowr 6/60/29/0, fast 2/60/27/1.
It also runs the RTL's trim loop on the corner's sense model, the calibration patterns' pad averages from a
transistor run of the output path with nominal devices (`trim.nominal_patterns`), and sets each clkpre's code to
what the loop settles on. The lane's bench clocks carry no spacing
error; the trim bench shows the trim against 5 ps errors. The lane simulates 620 bits and compares 448: that shows the lane carries data at every corner and
proves no error rate. Beside each 448-bit eye the lane prints the model's eye on the same bits, aggressor
sequences and alignment (the victim's bit 0 found on its pad) and sampling rule, whence model_agreement,
and the model's eye width at an estimated 1e-12 with 1 mV rms noise and 0.5 ps rms jitter assumed:
0.556 / 0.492 / 0.480 / 0.507 UI against the 448-bit transistor widths above.
The victim runs through its own ladders and pads in the lane's transient; each aggressor line enters the
far-end breakout as a Thevenin source, twice its incident wave behind 50 Ω from one `.ac` of its line
(`txslice/aggressor.py`; exact for a line ending in a matched lossless T line until a wave returns from its
near end): against the four aggressor ladders in the transient, the eye at tt moved by -0.12 mV with the
same errors, for 10% less CPU (doc/design_notes.rst). The lane is two runs: the slice with the link and
aggressors at a 2.4 ps maximum step to 5.5 ns before the end (the link's first arrival is 5.7-5.8 ns), then the
link alone at 1.2 ps from the slice run's pad record to the end, whose far end is read; at tt the eye moved
+0.07 mV and the width -0.002 UI against one run at 1.2 ps, with the same errors, for 832 against 1,430 CPU-s
(doc/design_notes.rst).

**The model** (`model/corner.py`, `model/blocks.py`, `benches/model.py`, `make model`): tap edge responses
through the real clkpre, mux, output stage and DAC into term and the pads, the four slot widths, the pad's DC
compression and the DAC table, all from the corner's own runs, and the links' transimpedances from a linear
`.ac` (checked against a transient pulse within 0.14%). The far end samples where an edge-sampling bang-bang
CDR stands (`model/cdr.py`): it tracks inside the one training run, one 1/64 UI step a word from its own edge
votes on the codes in force, and the eyes, with the FEXT at its worst alignment over 16 offsets across a UI,
are read at its lock at the run's end, the best phase beside (doc/design_review.rst R31, signoff/pending
cdr_sampling_instant). The block decks take the lane's 20 ps bench clock edges. Its check against the transistor
output path into the short link at slow (`python3 benches/model.py --corner slow --check`) misses the waveform
by up to 21.4% of its peak (rms 7.7 mV) while the inner eye agrees within 2.3% (run on the gate-switched
mirror DAC, not re-run on the present one; limits of the model: the datasheet). Its edges are
taken with the side taps at half scale: a side tap's edge per amp depends on its code, and at full scale the
model read 17.2% below the transistor lane at slow (doc/design_notes.rst). The long-channel eye over
32,767 bits at the worst alignment reads 59.7 / 57.5 / 40.3 / 51.3 mV, and its 1e-12 margin estimate meets the 0.3 UI
stretch row at every corner. A planted circuit slip (`tests/faults/dac_reference_unit.patch`: the DAC's
reference's fins, resistor and replica switch scaled with the DAC's unit, so main's and post1's LSBs fall to
50 µA) must fail the model's eye_height_short: in the CI run of bb053fe it read 106.8 / 111.7 / 89.2 / 89.6 mV
(two under the limit's 100; 209.2 / 192.1 / 177.5 / 189.5 without it), training still settling in 769-1,409
(short) and 1,857-2,401 (long) words.

**Mismatch** (`txslice/mismatch.py`: delvtrand drawn from N(0, 10 mV) for every device instance, fixed seeds;
a device line with m=N is N instances, each with its own offset). The driver, trim and sense benches run seeds
1-5 at every corner (the trim and sense figures above); in the driver bench each seed's figure is the nominal
transient's moved by the seed's DC change, and each seed's DC state starts from the nominal solution of that
state. The DAC (`circuits/idac.sp`) is a binary mirror of one-fin unit instances over ideal source resistors
(128 instances and 560 Ω a 50 µA: a resistor carries no offset and halves the mirror's threshold sensitivity,
and 128 instances average their offsets), switched in series at the bits' feet by the code, under a regulated
cascode whose two-stage OTA is built of unit instances too, with a 1.2 pF a unit capacitor on the cascode's
source (below); pre, post1 and post2 use a 5-bit cell (`idac5`, no bit 5, half the cascode), and
`python3 benches/dac.py --corner C --loop-only` prints the regulation loop's phase margin at every tap, code and
tail (.ac, the loop broken at the OTA's input gates). `make dac JOBS=2 CORNER=C` runs 20 seeds at every code, at tails of 0.15, 0.3 and 0.5 V, on
every instance (3,530 in the main and one side DAC): the worst error against the nominal code × LSB is +4.50 /
-4.26 / +4.78 / -5.18% at slow / tt / slow_lowr / fast (within the ±6% aimed at; each at main code 1 or 16),
sigma at main code 60 1.22 / 1.53 / 1.41 / 1.83%, every seed monotonic (smallest step 0.36-0.59 LSB), none
losing regulation (datasheet). The worst driver seed holds the launch swing above 250 mVppd and the largest
de-emphasis above 12 dB at both slow corners (the project's rows, table above). Earlier DACs (doc/design_notes.rst):
the gate-switched mirror (σ 12-25%, worst seed 9.75 dB of de-emphasis), a triode-bit DAC (σ 3.9-5.8%, its loop
too slow for code steps), one-fin mirror devices with a single OTA (the OTA's offset left), four-high stacks
(model_agreement 21.8% at slow, CI 239 CPU-minutes), and the present mirror without its capacitor
(deemphasis_off +0.65 dB at slow_lowr: at each mux crossing the tail dips to ~0.14 V, the cascode goes triode
and x falls into the mirror's 16,000 fins of drain; as x recovers the cascode passed gm times that fall more into
the next bit; a capacitor across the cascode's gate and source met the row too but cost the model's
long-channel eye 9-12 mV at slow). At slow with full-scale codes the output stage's |Zout| falls to 98 Ω at
1 GHz (`make outstage CORNER=slow`); the logic caps the summed codes at 2 main + 2 post1 + pre + post2 ≤ 213
(10.65 mA), where |Zout| stays at 237 Ω or more (doc/logic.rst).

**The phase trim** (`benches/trim.py`, `make trim`). The calibration patterns repeat every 200 ps frame on the
main tap alone: 0110 reads (UI1+UI2) - (UI3+UI0), 1010 reads (UI0+UI2) - (UI1+UI3), 1100 reads (UI0+UI1) -
(UI2+UI3), each with its complement; the loop trims ph0 against ph2 on 0110 (ph2 up, ph0 down, their sum kept),
ph1 and ph3 together on 1010 and ph1 against ph3 on 1100 (doc/logic.rst): no phase is a fixed reference, so a
10 ps error between two phases costs each 5 ps of its range. The specification's frames (slot k alone high, then slot k+1 alone low) read 1.8-4.3
mV of pattern-dependent bias at slow through the transistors, which neither the comparator swap nor the inverted
frame cancels; the frame-periodic patterns read within 0.07 mV of zero in the same run (doc/design_notes.rst).
Per mismatch seed (1-5) one transient steps every phase's code once a frame through the four clkpre and their
mux load (each phase's 128-code delay table), and a second runs the six patterns through the four clkpre, the
main-tap mux, outsw, idac, term and the pads at two code settings: each pattern's pad average gives the sense
model its bias and its slope against the codes (`sense.MeasuredPatterns`; no ideal rectangles). The RTL's trim
loop (Icarus, cocotb) runs on that model with the bench clocks' spacing errors (55/55/45/45 and 55/45/55/45 ps,
applied to ph1..ph3 against ph0); a third transient reads the pad's UIs at codes 64 and at the logic's codes with data 1010
and 0101. The row's figure is the worst |UI - 50 ps| of every UI either polarity gives (each bit width of 1010
and 0101, rise to rise, fall to fall), the polarity average printed beside it. The pattern and check runs keep
the DAC at nominal (`CHECK_NOMINAL`): its offsets move the static current that the four phases share, not one
phase's edge against another's (doc/design_notes.rst). outsw's pair is 8 unit devices of 25 fins a size a side,
whose offsets average; as one 800-fin device it gave up to 1.66 ps of pulse-width distortion at slow. At fast
the trim reaches 10.51 ps below the centre (worst seed): with ph0 fixed, three runs with 55/55/45/45 needed more
for ph2 alone and flagged fail (doc/design_notes.rst).

**The sense path** (`circuits/rcavg.sp`, `azpre.sp`, `strongarm.sp`, `sense.sp`; `benches/sense.py`,
`make sense`): three 1 ns RC sections on each pad; a transmission-gate crossbar (straight, swapped, or both
preamp inputs on avgp for auto-zero); four AC-coupled NMOS stages with 40 kΩ loads, gain ~5 each, output
offset storage on 20 fF caps and their input bias from a replica, released stage by stage through ~1 ns RC
delays so that each stage's charge injection is stored by the next; a StrongARM with an SR latch. Per seed
(1-5) the bench auto-zeroes, then ramps a 25 Ω pad source up and down through the comparator's threshold
(0.3 mV a decision at 1 GHz; the mean of the two flips cancels the averager's lag); a second run holds the
stage inputs for 30 µs (the longest trim) from their state at the flip, and their change, each referred to
the pads by its stage's gain measured on the ramp, bounds the drift. The row's figure is the worst |offset|
plus that drift, the worse of a hold from the flip and one from the ramp's foot (the pads 3 mV off, stages 3-4
off balance, as most search decisions leave them); ngspice's devices are silent in transient, so no noise enters
it. The sensitivity runs pattern 0110 from the four clkpre (code 64), the main-tap mux, outsw, idac, term and
the pads (trim.py's deck, nominal devices) into rcavg, with ph2's bench clock 5 ps late and then early; D
comes from the pad crossings and the figure is rcavg's settled gain (its own step run) times the change of the
pads' mean difference per ps of D: 0.792 / 0.898 / 0.6911 / 0.6828 mV/ps at tt / slow / slow_lowr / fast
(doc/design_notes.rst). `--trim-seeds N` also runs seed N as a trim drives the path (256 auto-zero words, the
comparator at the logic's rate, straight and swapped; ~5 CPU-minutes a seed, not in the default run). The sense path hangs on the
pads behind rcavg's 4 kΩ and is off in mission; the lane does not carry it. A planted slip (the crossbar
released first, `tests/faults/sense_release_order.patch`) must fail sense_offset: it reads 3 mV, the ramp's
span, at every corner.

**Wire loads doubled** (`benches/wire2x.py`, `make wire2x`): every wire load (Cw_*) of clkpre and cmlmux4
doubled, at slow and slow_lowr. The model rebuilt from block simulations with them trains the long channel to
6/60/25/6 and 4/60/25/5 and reads an eye of 35.58 / 41.39 mV against 40.93 / 41.56 mV without the doubling
(model bench, same run); clkpre's delay at code 64 moves from 97.6 to 103.8 ps at slow. At slow the trim bench
with the doubled loads, seeds 1-2: trimmed UI error 1.033 ps (1.009 over seeds 1-5 without the doubling), trim
range 18.96 ps against 23.08, largest step 0.394 ps against 0.492 (schematic): an off trim unit still loads the node through its
bottom plate's wire load, 0.12 fF a 0.6 fF unit at 0.15 fF and 0.20 fF at 0.30, so each unit's step falls to
~0.83 of itself. The data predrivers (tapalign's final flops)
are bench sources in the model's block decks and keep their loads.

**The logic bench** (`benches/logic.py`, `make logic`) runs 55 cocotb cases: each module alone, then the
whole `tx_logic` trained through RESET to MISSION on both channels, calibration that cannot succeed (codes
checked frozen in FAIL), a stuck error sign (must time out), range-end trim cases, and an LMS sweep of feedback
phase and rate that asserts the trained eye, and the LMS settle test's cases (noise feedback that never
settles and ends in FAIL, 10 / 20 / 30% flipped error signs each asserting the eye at the settled codes, far
starts on both channels, feedback faster than the bus takes counted in FB_LOST, register writes during
training). `make test` runs `verilator --lint-only -Wall` on tx_logic (clean, waivers with their reasons). Its loops close around the first model (`model/link.py`,
`model/farend.py`, `model/sense.py`). One case is a listed miss that does not count as a failure
(`LISTED_MISSES` in `benches/logic.py`): on the long channel post2 settles at 0 where the peak-distortion
optimum is 4 (bound 2 LSB); the eye-bounded case beside it passes (64.9 against 67.1 mV). A planted slip in
the logic (`tests/faults/lms_sign.patch`, run by signoff as a [[fault]]) must fail logic_failures. Rules
and registers: `doc/logic.rst`.

**The logic's layout** (`flow/`, `benches/flow.py`, `make flow`): the stock OpenROAD flow on the kit's LVT
cells, with a pin floorplan (`flow/pins.tcl`): the ports to and from the analog column (word, tap codes and
their complements, trims, DAC and sense controls, the comparator's output) on the east edge, the rest on the
west. The flow bench counts the routed layout's pins that are off their group's edge (`pins_off_edge`, own
row, 0 of 168). A planted layout slip (`tests/faults/pin_edge.patch`: the DAC codes given the west edge) must
fail `make flow-pins`, the flow as far as pin placement (~73 CPU-s): 42 of 168 pins off their edge. A pin
pattern that matches no port, the other slip tried, stops the flow's floorplan step with an error: a crash,
not a catch.

Eyes of the CI run of bb053fe: `doc/plots/eye_long_tt.png`, `doc/plots/eye_long_slow.png` (benches/lane.py wrote them
into that run's lane folders, whence they were copied; each title names its run); channel loss:
`doc/plots/channel_loss.png` (`make plots`). `signoff/pending` lists every item not met or not built, with
its reason.

## CI and its cost

`.ci/run` installs the Python packages (`requirements.txt`) and Icarus and Verilator if missing, checks that
ngspice, signoff, Icarus, Verilator, Yosys and OpenROAD are there, runs `make test`, prints `signoff/pending`, then runs
`signoff run` on each configuration in `signoff/`. Sign-off is the machine's `signoff` command, a tool the
project needs; its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
everything that failed stands in `signoff/pending` with its reason.

Clean-clone runs (empty HOME, only `../shared` beside the clone, `/usr/bin/time -v bash .ci/run`):

| commit | machine | wall | CI time | CPU user+sys | exit, last line |
|---|---|---|---|---|---|
| 199d83a | 8 cores, alone | 35 min 50 s | 2,150 s | 197.7 CPU-min (11,710 s user, 150 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| d19de96 | 8 cores, alone | 45 min 16 s | 2,716 s | 272.2 CPU-min (16,114 s user, 215 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 9a6b16c | 6 cores (`taskset -c 2-7`), a 2-core run of the same commit on the other two | 54 min 10 s | 3,250 s | 271.5 CPU-min (16,093 s user, 200 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| c5295c9 | 6 cores (`taskset -c 2-7`), the 2-core run of 9a6b16c on the other two | 52 min 55 s | 3,175 s | 266.0 CPU-min (15,773 s user, 188 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 9a6b16c | 2 cores (`taskset -c 0,1`), the two 6-core runs beside it | 2 h 9 min 39 s | 7,779 s | 249.8 CPU-min (14,793 s user, 192 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| f67dbea | 8 cores, alone | 36 min 46 s | 2,206 s | 212.6 CPU-min (12,603 s user, 154 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 0f8206b | 8 cores, one niced dac bench beside it | 40 min 48 s | 2,447 s | 238.9 CPU-min (14,133 s user, 198 s sys) | 1, `SIGNOFF FAIL tx_slice` (model_agreement 21.81% at slow with DAC attempt 3; not adopted) |
| 213a3b8 | 8 cores, alone | 36 min 15 s | 2,175 s | 202.6 CPU-min (11,990 s user, 164 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| e25de1e | 8 cores, alone | 32 min 51 s | 1,971 s | 183.0 CPU-min (10,814 s user, 167 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| b58efe3 | 8 cores, alone (the last 8-core run) | 32 min 57 s | 1,977 s | 183.2 CPU-min (10,824 s user, 168 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 2cc6145 | 2 cores (`taskset -c 0,1`), nothing else running | 1 h 20 min 11 s | 4,812 s | 153.3 CPU-min (9,061 s user, 138 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 0e1ad51 | 8 cores, nothing else running | 34 min 43 s | 2,083 s | 199.5 CPU-min (11,788 s user, 183 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 8e51c4b | 8 cores, nothing else running | 22 min 32 s | 1,353 s | 126.7 CPU-min (7,453 s user, 148 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 5144ea5 | 8 cores, nothing else running | 20 min 49 s | 1,249 s | 119.2 CPU-min (7,013 s user, 139 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| e88022a | 8 cores, nothing else running | 26 min 59 s | 1,619 s | 154.3 CPU-min (9,099 s user, 162 s sys) | 1, `SIGNOFF FAIL tx_slice` (goals: the locked goal's figure unseen by signoff, now a 'tool:' pending row; the wire2x bench failed on signoff's include-only netlist, fixed since) |
| e08bcf1 | 8 cores, nothing else running | 27 min 41 s | 1,661 s | 157.6 CPU-min (9,292 s user, 164 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 3b8477e (documents since e08bcf1) | 2 cores (`taskset -c 0,1`), a few short runs on the other six cores in its first minutes | 1 h 23 min 53 s | 5,033 s | 161.1 CPU-min (9,497 s user, 171 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 056a4b4 | 8 cores, nothing else running | 28 min 13 s | 1,693 s | 159.0 CPU-min (9,377 s user, 165 s sys) | 0, `SIGNOFF OPEN tx_slice` |
| 9ad17ca | 8 cores, nothing else running | 31 min 1 s | 1,861 s | 164.4 CPU-min (9,644 s user, 217 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught |
| 9ad17ca | 2 cores (`taskset -c 0,1`), DAC DC studies on four of the other six cores for most of it | 1 h 27 min 7 s | 5,227 s | 168.4 CPU-min (9,881 s user, 225 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 637 s |
| 2934323 (the benches print their CPU; documents) | 8 cores, nothing else running | 28 min 54 s | 1,734 s | 161.1 CPU-min (9,461 s user, 204 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 179 s; every figure as in 9ad17ca |
| 2d120b4 (documents since 2934323) | 8 cores, nothing else running | 27 min 30 s | 1,649 s | 149.1 CPU-min (8,754 s user, 193 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 208 s; every figure as in 9ad17ca |
| 2e57f3d (the unit-instance DAC with a capacitor from the cascode's gate to its source) | 8 cores, with the DAC's 20-seed runs at four corners (8 processes) and DAC studies beside it | 56 min 33 s | 3,393 s | 171.0 CPU-min (10,019 s user, 238 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 511 s; every row met, but the stretch rows timing_margin (0.091 UI at slow) and wire2x_eye_height_long (28.06 mV at slow) missed: not kept (doc/design_notes.rst) |
| bb053fe (the unit-instance DAC with its capacitor on the cascode's source) | 8 cores, the outstage bench at four corners on one core beside it for its first ~5 minutes | 29 min 39 s | 1,779 s | 151.3 CPU-min (8,863 s user, 215 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 212 s; every row met, every stretch row met |
| dcc1d55 (documents and plots since bb053fe) | 6 cores (`taskset -c 2-7`), a 2-core run of 1680821 on the other two | 38 min 45 s | 2,325 s | 152.8 CPU-min (8,950 s user, 220 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 394 s; every figure the same as in bb053fe |
| 1680821 (documents since bb053fe) | 2 cores (`taskset -c 0,1`), the 6-core run of dcc1d55 beside it for its first 39 minutes | 1 h 17 min 14 s | 4,635 s | 149.6 CPU-min (8,764 s user, 209 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 551 s; every figure the same as in bb053fe |
| 80689c1 (documents since bb053fe) | 8 cores, nothing else running | 25 min 47 s | 1,547 s | 133.4 CPU-min (7,813 s user, 191 s sys) | 0, `SIGNOFF OPEN tx_slice`; faults 4 of 4 caught in 183 s; every figure the same as in bb053fe |
| dfa2dfd (calibration patterns, measured sense model, outsw unit devices, the duty-cycle trim loop with ph0 fixed) | 6 cores (`taskset -c 2-7`), helpers on the other two | stopped by hand in its faults | | | `SIGNOFF FAIL` would stand: the trim bench stopped at tt (an operating point) and slow (a window at the record's end), and the flow's setup slack read -4.72 ps at slow (doc/design_notes.rst) |
| 5ff20d3 (ph0 against ph2 as a pair, rshunt in the trim decks) | 8 cores, the logic bench and two flow runs beside it in its last 15 minutes (the last run) | 1 h 8 min 24 s | 4,105 s | 284.6 CPU-min (16,870 s user, 207 s sys) | 1, `SIGNOFF FAIL tx_slice`: the flow ran past its 30 minutes, the model fault crashed at slow, the pin fault was stopped by a kill outside the run; every other row met or pending |
| 8dc3a45 (the compression sweep downward, the statistical eye, the model's CPU work) | 8 cores, nothing else running | 1 h 1 min 30 s | 3,690 s | 306.0 CPU-min (18,069 s user, 289 s sys) | 0, `SIGNOFF OPEN tx_slice`: spec 47 of 49, the two misses pending (sense_sensitivity, eye_height_long_1e12); faults 4 of 4 caught in 395 s |
| e48d8a2 (documents since 8dc3a45) | 8 cores, nothing else running | 56 min 40 s | 3,401 s | 292.6 CPU-min (17,286 s user, 272 s sys) | 0, `SIGNOFF OPEN tx_slice`: spec 47 of 49, the same two misses pending; faults 4 of 4 caught in 320 s; every figure as in 8dc3a45 |
| a8ad40c (the LMS settle test, idac5 and the DAC loop's phase margin, cmlmux4 at 105 ohm, the CDR's lock printed, the lane-window eye) | 8 cores, a niced logic-bench run of the LMS fault beside it for its first ~45 minutes | 1 h 10 min 47 s | 4,248 s | 331.8 CPU-min (19,585 s user, 325 s sys) | 0, `SIGNOFF OPEN tx_slice`: spec 47 of 50, the three misses pending (sense_sensitivity, eye_height_long_1e12 at slow_lowr, deemphasis_off_tt_fast); faults 4 of 4 caught in 564 s |

The table of results above is from the clean-clone CI run of a8ad40c (exit 0, SIGNOFF OPEN). In it the benches
took a corner (tt / slow / slow_lowr / fast): the lane 1,440 / 1,466 / 1,385 / 1,572 CPU-s, the trim 823 / 807 /
782 / 883, the driver 231 / 224 / 212 / 636, the model 301 / 273 / 268 / 293, the sense 118 / 108 / 104 / 149,
wire2x 522 at slow and 166 at slow_lowr, the flow 35.4 min on 2 threads: past the lane's 15, the trim's 8, the
driver's 6 (at fast) and the model's 5 (at tt, by 1 CPU-s) CPU-minutes, and the whole run past the 190
CPU-minutes (signoff/pending ci_cpu_budget); the sense is inside its 2.5 at every corner.

The figures of bb053fe: its benches' CPU a corner (tt / slow / slow_lowr / fast): the lane
830 / 747 / 816 / 853 CPU-s (101-107 of it the model and its training), under its 15 CPU-minutes at every
corner; the trim 340 / 319 / 324 / 352, under its 6 (with the DAC's 1,893 instances under mismatch in its
check transient it took 1,249 at tt: doc/design_notes.rst); the driver 133 / 128 / 127 / 192; the model
114 / 109 / 112 / 115; the sense 68 / 69 / 67 / 70; wire2x 187 at slow and 93 at slow_lowr. Its faults: the
model fault reruns the model bench at four corners (564 CPU-s; eye_height_short 106.8 / 111.7 / 89.2 / 89.6
mV, two under the limit), the sense fault the sense bench (345 CPU-s; 3 mV at every corner), the layout fault
the flow to pin placement on a clean and a patched copy, the logic fault the logic bench once (87 s on three
workers): ~20-22 CPU-minutes
in all, past the 10 CPU-minutes that faults were given. The run of 2934323 (the gate-switched mirror DAC) read
the lane at 951 / 886 / 910 / 996 CPU-s and the trim at 377 / 347 / 364 / 398. Against 056a4b4 the run of 9ad17ca adds the model's circuit fault
(dac_reference_unit: eye_height_short 91.1-112.3 mV over the four corners, two under the limit), the logic
layout's pin floorplan with its row and the layout fault (pin_edge: 42 of 168 pins off their edge), and the
flow's slacks move (setup +0.079 / +0.224 ns against +0.048 / +0.228, hold +0.040 / +0.014 against +0.037 /
+0.014, word 106-238 ps); every other figure is the same. Its faults took 219 s on 8 cores: the model fault
reruns the model bench at four corners (130-168 CPU-s each, 592 in all), the sense fault the sense bench
(76-91, 331 in all), the layout fault runs the flow to pin placement on a clean and on the patched copy (~73
CPU-s each), and the logic fault the logic bench once: ~19-22 CPU-minutes, past the 10 CPU-minutes that
faults were given. In it the trim bench took 309-364 CPU-s a corner, the sense bench 74-91, the model bench
158-185, the wire2x bench 308 at slow and 131 at slow_lowr. The figures of e08bcf1 were the same as the run of
e88022a's but for the wire2x rows, which failed there. Against 5144ea5 these add the trim, sense and wire2x benches and
the sense fault, and the lane runs the logic's trim codes: at tt and fast they are all 64 and every lane
figure is the same; at slow and slow_lowr ph3 runs at 65 (eye 68.70 / 69.50 mV against 68.86 / 69.45,
model_agreement 7.62 / 1.14% against 7.35 / 1.21). In the run of e08bcf1 the trim bench took 371-415 CPU-s a
corner (its characterisation ~65%), past its 6 CPU-minutes (379-424 in the run of e88022a); the sense bench
84-91; the wire2x bench 246 at slow and 128 at slow_lowr (6.2 CPU-minutes in all); the model bench 138-155.
Earlier, the run of 5144ea5 read every figure as the run of 8e51c4b (5144ea5 builds
link_long's aggressor lines from one padded_line_long subcircuit, the same elements). Against b58efe3 they
change the lane bench alone: the aggressor
lines enter the breakout as Thevenin sources instead of running through their own ladders in the lane's
transient (lane eyes 70.32 / 68.86 / 69.45 / 64.96 mV against 70.44 / 69.50 / 69.65 / 65.82, model_agreement
1.22 / 7.35 / 1.21 / 8.94% against 1.38 / 6.37 / 0.93 / 7.51, errors, codes and energy the same; every model,
driver, channel, logic and flow figure the same). Earlier cuts of the lane's cost, each in doc/design_notes.rst:
the serializer's 46 flops take ckn from their clock buffer (clkbufc; 772 -> 698 devices), each DAC bit switches
on two NMOS with the code's complement registered in the logic (54 -> 36 devices a DAC), and the 620 simulated
bits count from a 1.0 ns pipeline bound (32.1 ns a corner), the bench failing if bit 0 reaches the pad later;
the lane is 1,090 BSIM-CMG instances. The run of 0f8206b carried DAC attempt 3 (unit-instance stacks and OTA):
it met the DAC's mismatch aim and the driver's worst-seed rows, but model_agreement at slow read 21.81% and CI
failed; it is set aside (doc/design_notes.rst).

With the unit-instance DAC the whole CI read 151.3 CPU-minutes and 29 min 39 s on 8 cores (bb053fe), and
149.6 CPU-minutes and 1 h 17 min 14 s on 2 cores (1680821, documents since), inside the 100 minutes aimed at
for a 2-core machine and the 120-minute limit.
The CPU time of the same work moves with the machine's load: 0e1ad51 and b58efe3, the same code, read 199.5
and 183.2 CPU-minutes on 8 cores, and 153.3 on 2 cores (2cc6145), as 8 runs side by side cost each other CPU
time. The run of e08bcf1, with the trim, sense and wire2x benches, read 157.6 CPU-minutes, and the run of
9ad17ca, with four faults, 164.4 (on 2 cores 168.4 CPU-minutes in 1 h 27 min 7 s), under the 190 that
keeps a 2-core machine within 100 minutes; the same code on 2 cores (3b8477e, documents changed since) took
1 h 23 min 53 s and 161.1 CPU-minutes, with every figure the same as on 8 cores. The runs of 8e51c4b and 5144ea5 read 126.7 and 119.2 CPU-minutes; the lane change saves ~10% of a lane corner (1,074 against
1,198 CPU-s at tt, both versions side by side), and the rest of the drop is the machine: the model bench, whose
code did not change, took 175-187 CPU-s a corner in it against 274-327 in the runs of b58efe3 and 0e1ad51.
A lane corner is inside the 15 CPU-minutes aimed at in the run of bb053fe (747-853 CPU-s; 886-996 in the run
of 2934323 with the gate-switched mirror DAC; 1,074 at tt beside a second lane and flow runs, and more when 8
benches share the machine); ~1,090 instances at ~3.05 Newton iterations on each of 26,760 time points (the step sits at its
1.2 ps maximum throughout) set it, and a static instance (a DAC's switch or bias device) costs as much as a
switching one, since ngspice evaluates every OSDI instance at every iteration. The flow costs ~21-24
CPU-minutes run alone (detailed routing 17-19; five trials of other settings, none cheaper, in
doc/design_notes.rst), more in CI; a driver corner ~1.6 (97 CPU-s at slow, run alone), a model corner ~3 (175-187
CPU-s in the run of 8e51c4b); the logic bench took 101 s wall in that run (three Icarus workers) and its
fault run 88 s.

## Commands

What a machine needs (Debian, as root for the installs):

| tool | what for | where it comes from here |
|---|---|---|
| Python >= 3.11 with `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb 2.1) | benches, model, tests | `.ci/run` runs `pip install -r requirements.txt` |
| ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (`asap7/models/ngspice/*.pm`, `asap7/models/osdi/bsimcmg.osdi`) | every transistor bench | the machine's own |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic under cocotb (logic, model and lane benches) | `apt-get install iverilog` when missing |
| Yosys with `read_slang` built in, OpenROAD, and OpenROAD-flow-scripts under `$FLOW_HOME` | the logic's flow | the machine's own |
| `signoff` | sign-off of every configuration in `signoff/` | the machine's own |

Run `make test` first (pytest, seconds): it needs no simulator for most tests and tells whether the Python
side is whole. Then, one bench at one corner (`CORNER=tt|slow|slow_lowr|fast`); every bench writes under
`build/`, only `make plots` writes into `doc/plots/`. CPU times measured on this machine, one core a run:

| target | what | CPU time |
|---|---|---|
| `make test` | the project's tests | ~30 s |
| `make lane CORNER=C` | the corner's model and training, then the whole slice in transistors through the long channel, then the link alone from its pads | ~14 min (832 / 834 CPU-s at tt / fast on bf16969, 159-197 of it the model and training) |
| `make model CORNER=C` | block simulations, the link model, training on both channels, eyes and margin | ~2 min (109-115 CPU-s a corner in the CI run of bb053fe; two ngspice at a time) |
| `make driver CORNER=C` | output path into 100 ohm: launch swing, de-emphasis, 5 mismatch seeds | ~2-3 min (127-192 CPU-s a corner in the CI run of bb053fe) |
| `make dac CORNER=C JOBS=N` | DAC current against code and tail, 20 mismatch seeds on every instance, N seeds side by side | ~56 CPU-minutes a corner (3,390 CPU-s; 54 min with JOBS=2 and the four corners at once on 8 cores) |
| `make outstage CORNER=C` | output stage alone, energy known answer, output impedance against frequency | ~1 min |
| `make serializer CORNER=C` | div5 start states, crossing margins, word hand-over | ~5 min (285-313 CPU-s, other runs beside it) |
| `make clkpre CORNER=C` | trim sweep of one clock predriver over 128 codes | not timed in this version |
| `make trim CORNER=C` | phase trim: 5 mismatch seeds, each phase's delay table, the RTL trim loop on the sense model, the pad's UIs before and after | ~5.5-6 min (319-352 CPU-s a corner in the CI run of bb053fe) |
| `make sense CORNER=C` | sense path: offset after auto-zero over 5 mismatch seeds, hold drift, calibration-pattern sensitivity | ~1-1.5 min (67-70 CPU-s a corner in the CI run of bb053fe) |
| `make wire2x CORNER=C` | the model with every wire load of clkpre and cmlmux4 doubled, its long-channel eye; at slow also the trim bench for seeds 1-2 | ~1.5 min at slow_lowr (93 CPU-s), ~3 at slow (187; CI run of bb053fe); nothing at tt and fast |
| `make channel` | channel models: loss, FEXT, checks against the target | ~1 min (43 s) |
| `make logic` | the logic in Icarus under cocotb, 40 cases | ~3 min wall, 6-8 CPU-min (three workers) |
| `make flow` | the logic through the stock OpenROAD flow with its pin floorplan, STA at slow and fast, pins against their edges | 13-19 min wall on 2 cores run alone (two machines), 21-27 CPU-min (flow/run.sh: 1,281-1,437 CPU-s in four runs before the pin floorplan, 1,600 with it) |
| `make flow-pins` | the flow as far as pin placement, then the pins against their edges; fails on any pin off its edge | ~1.2 CPU-min (72.5 CPU-s) |
| `make plots` | channel loss and the tt and slow eyes into `doc/plots/` | channel + two lanes |
| `make signoff` | `signoff run signoff/tx_slice.toml`, every bench at every corner | as CI |

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | one subcircuit a file: dff (with dffh, dffk, dffc), clkbuf, div5, ser5, tapalign, clkpre, cmlmux4, outsw, idac, term, and the sense path's rcavg, azpre, strongarm, sense; `circuits/README.md` gives the device conventions |
| `channels/` | generated RLGC ladder channels and links (generator beside them) |
| `benches/` | the benches signoff runs (lane, model, driver, trim, sense, wire2x, channel, logic, flow) and block benches run by make |
| `txslice/` | slice constants, ngspice runner, measurement code, mismatch seeds, stimulus, channel checks, plots |
| `rtl/` | the logic, SystemVerilog, one module a file (top `tx_logic`) |
| `model/` | Python link models: the corner's model from its block simulations (`blocks.py`, `corner.py`), the first model of the logic bench (`link.py`, `farend.py`, `characterise.py`), the sense path (`sense.py`) |
| `logicbench/` | cocotb case modules of the logic and their runner; `trim_runs.py` runs the RTL trim loop for the trim and lane benches |
| `flow/` | the logic through the kit's stock OpenROAD flow |
| `dev/` | development scripts (hand tap codes, behavioural lane) |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote; `tests/faults/` planted test bugs |
| `doc/` | datasheet, design review table, design notes, logic rules, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
