Design review
=============

Failing cases worked through the architecture at its worst corner (headroom, range, stability and start-up with
real loads and parasitics, the logic's sequences, the CPU of the longest run): rows A, B and C on the specification
and the architecture before any circuit was simulated, rows R on later changes of the architecture and on
results. Each row gives the failing case, its severity, the fix now in the design or the reason for none, and the
test or run that covers it; "not built" marks work not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - A1
     - blocker
     - mux at 1.5 mA with a 3-high stack: 0.35 V of swing at slow cannot steer a ~750-fin pair; edge ~55 ps > 1 UI;
       taps-off de-emphasis -1.3 dB
     - mux currents ~3.3/1.7/0.85/0.85 mA, each mux scaled with its switch (size 4/2/1/1); swing >= 0.35 V at
       slow_lowr
     - ``driver`` bench, every corner: mux_swing_mv, mux_edge_ps, off_fraction_pct, deemphasis_off_db
   * - A2/B1
     - blocker
     - a window boundary made of edges from two predrivers leaves ~8 ps of gap or overlap; trim diverges
     - window k = ph(k) AND phb(k-1) from a matched splitter; boundary k/k+1 is ph(k) alone
     - ``driver`` bench: boundary_gap_ps_0..3 at every corner; ``logic`` bench, trim_cases
       each_phase_5ps_early_and_late (each phase +-5 ps in turn, trim loop on the sense model)
   * - B2
     - blocker
     - a one-hot ring of 5 flops starts in 27 of 32 states that never recover
     - self-correcting ring, D0 = NOR(Q0..Q3); logic reset asynchronous assert, synchronous release
     - ``serializer`` bench: div5_loads_ok from all-0, all-1 and two-hot starts (make serializer, slow and fast);
       ``logic`` bench: top_cases reset_no_unknown_output (row logic_reset_unknown)
   * - B3
     - blocker
     - 50 ps flop-to-flop crossings in ser5/tapalign land a frame late at one corner
     - no crossing shorter than 100 ps (tapalign chains of 100 and 150 ps, finals on ph(k), none on the same edge); >= 25 ps setup and hold
     - ``serializer`` bench: min_crossing_setup_ps, min_crossing_hold_ps, mux_setup_ps, mux_hold_ps
   * - B4
     - major
     - word hand-over on the first ph0 edge after clk_word: 300-330 ps path at slow against 200 ps
     - load on the third ph0 edge after clk_word rises (600 ps after the ph0 edge that raised it, 535-540 ps after
       clk_word at the pins)
     - ``serializer`` bench: word_setup_ps, word_hold_ps (word at 50 and 400 ps); ``flow`` bench:
       word_arrival_min_ps, word_arrival_max_ps (105.07 / 217.94 ps in the clean-clone CI run of 9c04e98, inside
       that window); the serializer at the flow's own arrivals: not run (signoff/pending serializer_flow_arrivals)
   * - C1
     - blocker
     - CI CPU of lane, trim seeds, wire2x and faults at every corner: 210-445 CPU-minutes
     - each bench states its minutes; characterisation in single runs; wire2x trim at slow only; faults on
       short benches
     - CI time of every clean-clone run, 2-core runs among them, in doc/ci_runs.rst; the clean-clone run of
       44ec1d1 took 98.5 CPU-minutes (22 min 11 s on 8 cores), every bench within its share a corner (trim
       317-464 CPU-s against 480), the faults' benches ~7 CPU-minutes; the same code read ~2.5x that on the
       machine of the run of 9c04e98 (250.3 CPU-minutes, doc/design_notes.rst)
   * - C2
     - major
     - 400 + 100 bits simulated leave <= 340 comparable bits after channel delay, pipeline and ISI memory
     - simulate >= 620 bits
     - ``lane`` bench: bits_simulated, bits_compared, latency_ui
   * - C3
     - major
     - a trim bench without model or logic cannot use the logic's codes; a bench that applies no error passes
     - per seed: characterisation, model, trim loop in Icarus, transistor check; spacing error measured
     - ``trim`` bench: per seed (1-5) the four phases' delay tables on transistors, the RTL trim loop on the sense
       model built from them, the pad's UIs before and after trim; rows trim_clock_error (5.023 ps worst, measured
       at the bench clocks' crossings in the clean-clone CI run of 9c04e98) and trim_untrimmed_error (>= 4 ps) hold
       the bench to its applied error. The planted fault tests/faults/trim_sense_polarity.patch (the loop's
       decision inverted) must fail logic_failures: 18 of 55 cases fail on a patched copy of 44ec1d1
   * - A3/B5/C6
     - major
     - 41 codes cannot give <= 0.5 ps at slow and +-10 ps at fast
     - 7-bit switched-cap trim; the model uses the measured delay-against-code table
     - ``clkpre`` bench (make clkpre); ``trim`` bench rows trim_range, trim_step, trim_monotonic over seeds
       1-5 at every corner, the error sets 55/55/45/45 and 55/45/55/45
   * - B6
     - major
     - pulse-width distortion biases the detector by 2w; a repeated ABABA word averages to -20 ps
     - inverted pattern averaged; the calibration patterns repeat every frame (0110, 1010, 1100: each averages to
       zero at its target, so no word-rate ripple is left there; R13)
     - ``logic`` bench, trim_cases pulse_width_distortion (w = +-1 ps); the harness refuses any trim word that is
       not five equal frames of a calibration pattern (model/sense.py word_pattern)
   * - A4/B7
     - major
     - a single RC of 4 ns leaves 2-3 ps of ripple error; the stop rule fails under noise
     - 2-3 RC sections, majority of 3, at most 6 sweeps, end-code failure rule, TRIM time-out
     - ``logic`` bench: trim_cases noise_codes_near_range_end (true codes 1 and 39, 0.5 mV noise), top_cases
       trim_timeout_fails; ``sense`` bench: the averager's ripple on the calibration pattern (33-106 uVpp at
       the four corners, ~0.1 ps), three 1 ns sections (circuits/rcavg.sp)
   * - A5
     - major
     - one preamp at 0.58 V common mode has gain <= 3.3: ~15 mV pad-referred offset
     - 2-3 AC-coupled auto-zeroed stages, gain >= 25, or an offset-trim DAC
     - four AC-coupled stages with output offset storage (gain ~5 each, their input bias set by the
       auto-zero switches, not the pads); ``sense`` bench: sense_offset over seeds 1-5 at every corner, found
       by ramping a 25 ohm pad source up and down through the flip
   * - A6
     - major
     - NMOS switches at 0.58-0.67 V common mode are off
     - PMOS or transmission-gate switches
     - transmission gates in azpre's input crossbar; the auto-zero switches sit at the preamp's own bias
       (0.37-0.40 V) and are NMOS, off at Vgs -0.4 V; ``sense`` bench (the pattern runs through the crossbar)
   * - A7/C5
     - major
     - slow corner with R +20% is the easy case for swing
     - fourth corner slow_lowr; slow rows hold at both slow corners; bench loads unscaled
     - ``driver`` bench at slow and slow_lowr: launch_swing_mvppd, deemphasis_off_db, deemphasis_max_db
   * - A8
     - major
     - a plain mirror DAC reads 3-14% low and moves ~0.24 mA with the tail node
     - regulated-cascode mirror DAC, aimed within 2% for a tail node of 0.15-0.5 V
     - ``dac`` bench (make dac), every corner: dac_max_error_pct, dac_tail_sensitivity_pct; on the circuit of
       bb053fe (schematic) the nominal error from code 4 up read 0.10 / 1.01 / 0.57 / 0.06% at tt / slow /
       slow_lowr / fast (datasheet, Mismatch)
   * - B8
     - major
     - SS-LMS with a fixed target random-walks; per-word updates overshoot; wrong sign runs a code to its rail
     - far end adapts its target and returns d_k; update every 32 words; settle rule with a +-4 vote dead band;
       rail flag
     - ``logic`` bench: lms_cases on both channels, top_cases training_long_channel and training_short_channel;
       [[fault]] tests/faults/lms_sign.patch (side-tap sign as if not cross-wired) must fail logic_failures
   * - C7
     - major
     - a 20,000-word time-out passes the 20,000 limit unconverged
     - time-out 30,000 words; a stuck error sign never settles (both signs of e_k and d_k needed)
     - ``logic`` bench: top_cases stuck_error_sign_times_out (FAIL, cause 3), lms_cases
       stuck_error_sign_never_trains
   * - C4
     - major
     - FEXT costs 15 mV (32 mV worst peak) over 400 bits; post1 needs 0.44-0.49 of main
     - aggressors with the same FFE and independent PRBS15/PRBS31; main may step down
     - ``channel`` bench: fext_strongest_db, fext_weakest_db; ``lane`` bench with both aggressors active
   * - C8
     - major
     - a 6% launch error or 1 ps of UI error uses 20% of a 30-40 mV eye
     - model from per-tap, per-slot step responses, 16 DC pad levels, per-slot UIs, same bits and eye code
     - ``lane`` bench: model_agreement_pct at every corner, the model against the transistor lane on the same bits
       (0.3-9.7% in the CI run of bb053fe, limit 20)
   * - C9
     - major
     - a pulse against the FFT of its own .ac is circular; a log sweep aliases a 5 ns delay; a short ladder's
       \|Z0\| is 76 ohm at 100 MHz
     - analytic causal target; \|Zin\| within 10%; >= 1 ns of ladder delay; linear .ac with <= 10 MHz steps
     - ``channel`` bench: ``*_target_mag_err_db``, ``*_target_gd_err_ps``, ``*_zin_dev_pct``, ``*_pulse_err_pct``
   * - B10
     - minor
     - the ASAP7 flow defaults to the fast corner and SDC in ps; clk_word has 20% duty
     - CORNER = WC, CORNERS = WC BC, period 1000, waveform declared, two-flop synchronisers
     - synchronisers: rtl/tx_logic.sv (cmp_out, fb_toggle with its bus); ``flow`` bench: derate_pct,
       clock_period_ns and setup and hold slack at the slow and the fast corner, one OpenSTA run a corner
   * - B9
     - minor
     - post2 slot 0 written as s2 delayed one frame: a second pre-cursor
     - exact table of streams and frame delays (tapalign)
     - ``serializer`` bench: every tap and slot checked over the words sent, slot 3 included
   * - A9
     - minor
     - sensitivity (V/2) dUI/400 ps gives 0.375 mV/ps, not 0.75
     - V_ppd dUI / 400 ps
     - tests/test_sense_model.py: 0.75 mV/ps at 300 mVppd; ``sense`` bench: sensitivity through the transistor
       output path (R14)
   * - A10/C11
     - minor
     - 8 clock nets, not 4; the slice's VDD pin alone misses the far-end termination's 4.2 mW
     - energy = VDD times all current the slice returns to ground
     - ``outstage`` bench (make outstage): energy_pj_per_bit of the output stage alone, 0.42 pJ/bit +-5% at tt;
       tests/test_measure.py known answer
   * - C10
     - minor
     - post1 alone reaches 9.5 dB, not 12
     - the driver bench names its tap codes and the transition bit
     - ``driver`` bench: deemphasis_max_db with its codes printed
   * - R1
     - major
     - fast corner, +-12 ps of trim: ph1 9 ps early, ph2 9 ps late. The first Gauss-Seidel step aims ph1 midway
       between ph0 and the uncorrected ph2 and needs +13.5 ps; the end code shows no flip and trim_fail is
       raised, though later sweeps converge (worked through the trim loop's rules, no run)
     - a code is clamped at a range end and the sweeps go on; trim_fail only from the last sweep. The loop on the
       duty-cycle targets (R13) lands ph1 in one sweep; the case now has ph1 needing code 127.0 (11.9 ps early)
     - ``logic`` bench, trim_cases fast_corner_clamped_first_step (ph1 at 127 after sweep 1, no fail, 0.0354 ps in the
       clean-clone CI run of 9c04e98);
       rows trim_clamp_case_fail, trim_clamp_case_clamped, trim_clamp_case_ui_error (signoff/tx_slice.toml)
   * - R2
     - major
     - slow corner, 0.5 ps steps, ph1..ph3 late by 1.84, 2.20, 1.59 ps: a loop that stops once no code moved by
       more than 1 LSB stops after one sweep with an interval 1.34 ps long, against a 0.7 ps budget; 0.1 mV of
       sense residual then reaches 1.54 ps (worked through the trim loop's rules, no run)
     - the loop on the duty-cycle targets (R13) stops after a sweep with no net move, or from the third sweep one
       with none over 1 LSB; the differential target probes in half codes
     - ``logic`` bench, trim_cases slow_corner_small_errors (0.1 mV residual bias): worst 0.34 ps after 2 sweeps in
       the clean-clone CI run of 9c04e98;
       rows trim_stop_case_fail, trim_stop_case_ui_error (signoff/tx_slice.toml)
   * - R3
     - blocker
     - a lane corner costs 44-49 CPU-minutes (4.5 CPU-seconds a bit); the four lanes alone need ~190 CPU-minutes,
       so CI on a 2-core machine runs past its 120 minutes (clean-clone run of 0273f6c)
     - serializer in fewer devices; bench edges on common instants (one breakpoint cluster a UI); only the probes
       saved; the maximum step 1.2 ps (eye -0.35 mV against 1 ps at tt; 1.5 and 2 ps moved it 1.2 and 1.4 mV);
       the lane's model without the link check; flow CPU cut; the logic bench's channels from one .ac each;
       bench sources as B-source pwl() (no breakpoints), lane reltol 3e-3 / vntol 1e-5 (eye +0.01 mV at tt),
       driver step 1 ps, the links' .ac to 75 GHz; the flops' ckn from their clock buffers (clkbufc), two-NMOS
       DAC bit switches on complements from the logic, the lane's pipeline bound 1.0 ns (1,090 instances, 32.1 ns);
       the aggressor lines as Thevenin sources at the breakout (txslice/aggressor.py; lane at tt -10% CPU, eye
       -0.12 mV)
     - ``.ci/run`` of a clean clone under ``/usr/bin/time -v`` (doc/ci_runs.rst: wall and CPU time): 183.0 CPU-minutes,
       32 min 51 s on 8 cores (clean-clone run of e25de1e; 183.2 and 32 min 57 s for b58efe3), under the 190;
       on 2 cores (taskset, 2cc6145) 1 h 20 min 11 s and 153.3 CPU-minutes; a later 8-core run of the same code
       (0e1ad51) read 199.5 CPU-minutes, over the 190; with the aggressor change 126.7 and 119.2 CPU-minutes
       (8e51c4b, 5144ea5; 22 min 32 s and 20 min 49 s on 8 cores), most of the drop the machine's (the unchanged model bench 175-187 against 274-327
       CPU-s a corner); open: a lane corner 888 CPU-s at slow and 1,074 at tt run with little or one lane beside
       it, above the 15 CPU-minutes aimed at when the machine is shared
   * - R4
     - major
     - 40 DC copies of the main DAC under 10 mV sigma delvtrand: sigma 19% (slow) and 25% (tt) of the current, one
       copy lost regulation; a quarter of dies would miss the 250 mVppd launch swing at slow_lowr
     - a mirror of one-fin unit instances over ideal source resistors (128 instances and 560 ohm a 50 uA; a
       resistor carries no offset), switched in series at the bits' feet, under a regulated cascode whose OTA is
       built of unit instances, and a capacitor on the cascode's source against the mux crossings (attempt 5,
       after a triode-bit DAC, one-fin mirror devices, four-high stacks and attempt 4; doc/design_notes.rst):
       worst of 20 seeds +4.50 / -4.26 / +4.78 / -5.18% (slow / tt / slow_lowr / fast), sigma at main code 60
       1.22 / 1.53 / 1.41 / 1.83%, every seed monotonic, none lost; worst-seed de-emphasis 14.4 / 16.4 dB
     - ``dac`` bench seed loop (make dac JOBS=2 CORNER=C, 20 seeds, every corner); ``driver`` bench, 5 seeds: rows
       launch_swing_worst_seed, deemphasis_max_worst_seed (signoff/tx_slice.toml)
   * - R5
     - major
     - slow, full-scale codes on one pad (12.47 mA, pad 0.325 V): the ON switch and the main DAC's cascode are in
       triode, so above the DAC loop's bandwidth the output stage is no current source
     - measured: \|Zout\| 138 ohm at 1 GHz (15.5% of the signal current lost) with the gate-switched mirror, 97.9
       ohm (20.9%) with the unit-instance DAC and its capacitor on x; a cap on the summed codes,
       2 main + 2 post1 + pre + post2 <= 213 (\|Zout\| >= 324 ohm at 1 GHz then, 237 ohm now, 9.8% lost), enforced
       by the logic: ss_lms drops an update's up-steps that would pass it, tx_regs refuses a MAIN or SIDE write
       past it (doc/logic.rst)
     - ``outstage`` bench (make outstage CORNER=slow on bb053fe, schematic): zout_full_min_ohm 97.9,
       zout_deemph_min_ohm 237.4 (the cap's codes; 138 and 324 ohm from the same bench on the gate-switched
       mirror before it); ``logic`` bench, lms_cases training_into_the_code_cap and cap_hungry_channel_trains_at_the_cap,
       top_cases code_cap_refuses_writes
   * - R6
     - major
     - the link model took its driver from an ideal 50 ohm source and sampled at the unequalised pulse peak
       (0.06-0.09 UI late on the long channel); its FEXT took zero skew only (an aggressor sweep moved a
       peak-distortion eye from 56 to 39 mV)
     - model from the corner's block simulations (tap edges through clkpre, mux, output stage and DAC, slot
       widths, compression, .ac of the links); sampling at the equalised eye centre from a phase scan; FEXT at
       its worst alignment over 16 offsets across a UI
     - ``model`` bench at every corner: eye_height_short_mv, train_words_short, train_words_long,
       timing_margin_ui; ``lane`` bench: model_agreement_pct on the lane's own bits and alignment
   * - R7
     - blocker
     - ss_lms counted feedback in words 16-30 of a 32-word window: at one of the four feedback phases every window
       held 3 samples and could never reach the +-4 vote, so it "settled" after 513 words at 0/60/0/0 (model eye
       -48 mV)
     - a window closes on the word after its 4th counted sample, never before update_words
     - ``logic`` bench, lms_cases every_feedback_phase_trains (phases 0-3 at a 4-word rate, 0 and 3 at 6 words;
       asserts the eye)
   * - R8
     - major
     - trim_loop clipped a search at a range end: ph1 needing code -3.4 with +2 mV offset ended at 1/67/66 with
       no fail and 1.32 ps of UI error; ph1 needing 126.6 failed
     - on the duty-cycle targets a clamped phase's partner (ph1 or ph3) takes the excess, so a flip past a range
       end is still found; trim_fail only for a need over half a code outside 0..127; ph2 has no partner and fails
       where its need lies within the comparator offset of a range end
     - ``logic`` bench, trim_cases range_end_just_inside, range_end_just_outside_fails
   * - R9
     - major
     - after a trim time-out the codes kept moving in FAIL (trim1..3 changed 151 times over 40,000 words), and
       calibration_cannot_succeed said "codes frozen" without checking it
     - every code output held while the fail flag is latched; the loop itself stops in FAIL (R19)
     - ``logic`` bench, top_cases calibration_cannot_succeed and trim_timeout_fails (5,000 words in FAIL with
       register writes: no code output moves)
   * - R10
     - minor
     - the listed miss long_channel_trains bounds post2 within 2 LSB of a flat optimum (post2 3 and 5 within 1%)
     - stays listed; a case bounded on the trained eye stands beside it
     - ``logic`` bench, lms_cases long_channel_trained_eye (within 5% of the optimum's eye)
   * - R11
     - minor
     - the logic bench accepted nan and inf as case figures
     - a figure must be finite
     - tests/test_logic_bench.py
   * - R12
     - minor
     - the eye plots came from no committed script and named no run; make channel wrote into doc/plots
     - the benches write their plots into the run folder, doc/plots only by make plots; each title names its
       bench, corner and commit
     - make plots; txslice/plots.py run_label
   * - R13
     - blocker
     - the trim closed on an ideal sense model (rectangles on the gate-level delay tables); the specification's
       frames through the transistors (clkpre, mux, outsw, pads) at slow read 1.8-4.3 mV of pattern bias, nominal,
       codes 64, where every pad UI is 50.0 ps; a loop that zeroed them left seed 1's UIs at 53.9 / 47.4 / 48.2 /
       50.6 ps (3.9 ps worst)
     - calibration patterns that repeat every frame (0110, 1010, 1100 and complements), each read by its own
       target of the loop (ph2; ph1 and ph3 together; ph1 against ph3): -0.07 / +0.02 / -0.02 mV at slow in the
       same run; the sense model takes each pattern's bias and slope from a transistor run of the patterns at two
       code settings, per seed in the trim bench, nominal in the lane and model benches (doc/design_notes.rst)
     - ``trim`` bench: ui_error_trimmed at every corner with the seed's pattern readings printed (1.304 ps at slow,
       463414e); ``model`` bench: pattern_offset_ps_* at every corner (the nominal readings in ps: 0.09 / -0.03 /
       0.09 at slow); tests/test_trim.py test_logic_run_without_measured_patterns_fails and
       test_logic_follows_a_measured_pattern_bias; dev/frames_probe.py (both pattern sets, one run)
   * - R14
     - major
     - the sense bench's 0.75 mV/ps was an ideal 300 mVppd source's arithmetic into rcavg alone; through the
       transistors at slow it read 0.965 mV/ps
     - the sensitivity measured through clkpre, mux, outsw, idac, term and the pads into rcavg, D read at the pads
     - ``sense`` bench: sensitivity_mv_per_ps, row sense_sensitivity: 0.792 / 0.898 / 0.691 / 0.683 mV/ps at tt /
       slow / slow_lowr / fast (sense bench of 9c526ff): missed at slow_lowr and fast, in signoff/pending with its
       cause (the main tap alone swings 273-276 mVppd where R is 20% low); three attempts on development runs of
       the bench's sensitivity decks (dev/sense_variants.py, 757cae4): main code 63 missed (0.725 / 0.718 at
       slow_lowr / fast), a termination trim (circuits/term_trim.sp) met at every corner (0.763 worst), with code 63
       too 0.799 worst; the trim not adopted (its code needs a termination calibration, not built)
   * - R15
     - major
     - the sense bench took auto-zero from the operating point, decided with the pads still, clocked the
       comparator at 1 GHz, never swapped its inputs, and held from the flip only (15 mV once seen off balance)
     - the hold also from an off-balance start (the pads 3 mV off, stages 3-4 off balance), the worse of the two
       in the row; a trim-like run (auto-zero for the logic's 256 words in a transient, the comparator at the
       logic's rate, straight and swapped, a pattern on the pads)
     - ``sense`` bench: offset_mv, the worse hold: 0.961 / 0.965 / 1.287 / 1.405 mV (9c526ff); the trim-like run
       behind ``--trim-seeds N`` (seed 4 at tt and slow_lowr: +-0.15 / +-0.30 mV straight and swapped, midpoint
       0.000), not in CI: ~5 CPU-minutes a seed
   * - R16
     - major
     - the trimmed UIs averaged the two data polarities: one polarity read 1.870 ps at slow (seed 1: falling
       crossings late by 0.94-1.69 ps), from outsw's pair, one 800-fin device a side under the full 10 mV
     - outsw as unit devices, 8 of 25 fins a size a side; the row's figure is the worst of every UI of both
       polarities (each bit width of 1010 and 0101, rise to rise, fall to fall)
     - ``trim`` bench: ui_error_trimmed_ps (1.304 ps at slow, 463414e), the polarity average beside it (0.643),
       pulse_width_distortion_ps (0.72, from 1.66)
   * - R17
     - major
     - the trim range at fast was 10.51 ps, where seed 1 with 55/55/45/45 needs 10 ps plus its own predriver
       offset (1 of 10 fast runs flagged fail); the largest step at slow 0.492 ps against 0.5
     - open: a hybrid trim cell (half the ideal capacitor, and PMOS gate capacitance, whose value rises at fast
       against R's fall) met the range on seeds 1-2 at fast (14.19 ps, 13.07 needed) and the step at slow (0.422
       ps), but added 7-13 ps of delay and doubled the characterisation's CPU: not adopted (doc/design_notes.rst);
       with the ideal-C cell and ph0 fixed the loop on the measured patterns flagged 3 of 10 fast runs (clean-clone
       CI run of dfa2dfd); with ph0 and ph2 trimmed as a pair none fails (trim_fails 0 at every corner, clean-clone
       CI run of 9c04e98)
     - ``trim`` bench: rows trim_range, trim_step, trim_fails at every corner
   * - R18
     - major
     - 6 of 10 trim runs at slow stopped at max_sweeps (14,292-28,992 words); the whole sequence passed 20,000
       words
     - the loop on the duty-cycle targets, later searches narrow (+-15 codes) around the committed code, a stop
       that means convergence; settle 32 words at reset
     - ``trim`` bench: words_max and unconverged_runs; ``model`` bench: training_words_total, row
       training_words_total (at slow 11,244 and 0, and 12,518, in the clean-clone CI run of 9c04e98); ``logic``
       bench, top_cases training_long_channel (trim plus adaptation within 20,000 words)
   * - R19
     - major
     - after a trim time-out the loop ran on in FAIL: STATUS stepped through 0x2e, 0x102e, 0x202e, 0x306e and the
       committed codes took 3 values
     - the sequencer's FAIL holds the loop's abort; in FAIL tx_logic takes the loop's committed codes
     - ``logic`` bench, top_cases trim_timeout_fails (trim_init held) and trim_timeout_after_commits (ph2's
       committed code held): the loop idle, codes at the committed ones, STATUS still over 5,000 words
   * - R20
     - major
     - the launch swing was read as the peak of mid-bit samples, the first bits after each change: 291.1 mVppd at
       slow_lowr where the settled bits give 263
     - launch swing from the settled levels of runs of 8 equal bits; the peak printed beside
     - ``driver`` bench: launch_swing_mvppd 261.0 at slow_lowr (peak 291.1), worst seed 255.4 (8670ff2);
       tests/test_driver_benches.py settled_swing known answers
   * - R21
     - major
     - the duty-cycle loop: the common target moves ph1 and ph3 alone, code0 + code2 pinned. ph1 and ph3
       both needing code 126.6 (tt, +-2 mV offset) flatten its reading once both clamp, two searches run off their
       span and trim_fail follows with no phase out of range; a 12 ps I/Q skew at fast reaches 20.7 of the 24 ps
       b1 + b3 needs and fails
     - common moves all four phases (code0 and code2 in whole codes each, code1 + code3 the rest) and keeps the
       four codes' sum and each pair's difference, over a 9-decision span (R66); a clipped search is restored
       from its partner and the measured offset (R67)
     - logic bench: trim_cases.iq_skew_within_range, range_end_just_inside, range_end_just_outside_fails
   * - R22
     - minor
     - the pattern run's second setting moved no ph0 code, so ph0's trim gain never entered the slopes the pair
       target uses (about 0.06 ps of b2 - b0 a per cent of gain difference at +-6 ps moves)
     - second setting (-16, +16, +16, -8) codes on ph0..ph3
     - ``trim`` bench: the printed pattern slopes; tests/test_trim.py pattern readings known answer
   * - R23
     - minor
     - the DAC's swing still rises ~1% a ns after the pattern run's start, so a pattern and its complement, read
       0.8 ns apart, see two amplitudes: ~0.05 ps of D from a 1.6 ps pulse-width distortion
     - none: within the budget; each pattern and its complement are read next to each other
     - ``trim`` bench: the check run measures the trimmed UIs at the pad, where it would show
   * - R24
     - minor
     - one slot's swing 1% high (mux branch mismatch through outsw's off side) reads as that UI 0.375 ps long, and
       the loop trims it into a real crossing error; no pad average separates amplitude from timing
     - none: inherent to an averaging detector; estimated 0.1-0.2 ps at 10 mV sigma, inside the check's figure
     - ``trim`` bench: ui_error_trimmed at the pad carries it
   * - R25
     - major
     - the 1e-12 margin came from noise and jitter on the 32,767 bits of one PRBS15 period, which miss the rare
       patterns of the long channel's ~300 UI tail; the worst FEXT alignment was each aggressor's own worst plus 16
       shared shifts; the trim residual was left out
     - a statistical eye (model/stateye.py): independent symbols over the equalised pulse's span to 0.1% of the
       cursor, both aggressors at their joint worst of 16 x 16 launch offsets, 1 mV + 0.5 ps rms, the trimmed UI
       error as a dual Dirac; the linear pulses' PRBS15 eye printed against the full model's
     - ``model`` bench: eye_height_long_1e12_mv 37.3 / 19.1 / 24.1 / 32.4 mV and timing_margin_ui 0.490 / 0.325 /
       0.440 / 0.492 UI at tt / slow / slow_lowr / fast (clean-clone CI run of 8dc3a45): row eye_height_long_1e12
       missed at both slow corners, in signoff/pending with its causes; tests/test_stateye.py (a cursor with two
       ISI terms against its closed form)
   * - R26
     - major
     - tap training read slowness as convergence: random feedback settled in 513 words, 30% flipped error signs
       settled at 2/60/7/1 with the eye closed (-16.3 mV), one 20% seed at 36.8 mV; at tt the settled 3/60/26/4
       left pre's correlation at +0.230
     - a balance starts a settle test (rtl/ss_lms.sv): a centre leg (each tap's sum of e d over 256 samples within
       +-40, 2.5 sigma of noise; a tap past it steps 1 LSB until it brackets its balance) and a restoring-force
       probe of each side tap 12 LSB below and above its balanced code (128 + 128 samples, signed towards it, at
       least 40), the tap then back at its balanced code; noise passes all three probes with ~2e-7 a test. A
       kick-and-return test without the centre leg and the return to the balanced code (branch lms-settle) cost
       21,541 words at slow and was not kept (doc/design_notes.rst)
     - ``logic`` bench (55 cases on the RTL of 7f19f35, 0 failures, 1 listed miss): lms_cases
       uncorrelated_feedback_never_settles (3 runs, none settles in 30,000 words), flipped_signs_10/20/30_percent
       (each asserts the eye at the settled codes: 65.8 / 62.9 and 66.3 / 68.9 mV against 67.1 at the best
       codes), long_channel_far_start and short_channel_far_start; top_cases noise_feedback_times_out (FAIL, cause
       3); ``model`` bench at slow (7f19f35): training_words_total 13,270, timing_margin_ui 0.325
   * - R27
     - minor
     - the feedback bus has no acknowledge: a far end faster than about one sample each 3 words lost samples
       silently
     - FB_LOST (register 0x17) counts feedback toggles within 3 words of the one before (saturating), bit 8 flags
       any; cleared by train_start
     - ``logic`` bench, top_cases fast_feedback_counts_lost_samples
   * - R28
     - minor
     - register writes reached the DACs during training, and no case said what happens
     - no logic change; doc/logic.rst states it: before ADAPT a MAIN write reaches the DAC the next word, from
       ADAPT on only the registers change
     - ``logic`` bench, top_cases register_writes_during_training
   * - R29
     - minor
     - ``verilator --lint-only -Wall`` on tx_logic warned (unused trim_busy, mid_sum[0]; with verilator 5.046 also
       raw[6:0] of outside() and even_sum[2:0])
     - each warning waived beside its line with its reason (no logic change); .ci/run installs verilator
     - tests/test_rtl.py test_verilator_lint_is_clean and test_verilator_lint_catches_an_unused_signal, in
       ``make test`` (a missing verilator fails the test)
   * - R30
     - minor
     - no plot of the tap training: each code against words
     - ``benches/corner_model.py --plot`` writes doc/plots/model_training_slow.png, titled with its bench, corner and
       commit
     - ``model`` bench at slow with --plot on 7f19f35 (6,898 and 8,274 words on the short and long channels)
   * - R31
     - major
     - the trained codes and every eye followed the model's own best peak-distortion instant, which no receiver's
       clock recovery reproduces (at slow the best pre runs from 4 at -0.31 UI to 21 at 0 UI)
     - an edge-sampling bang-bang CDR (model/cdr.py; Mueller-Mueller not taken, as the sign-sign LMS zero-forces
       q(-1) and q(+1) at any instant) that tracks inside the one training run: the far end's data and edge
       samples at its phase, one 1/64 UI step a word from its own votes on the codes in force, far faster than
       the LMS, so the instant is the lock of the codes in force; the eyes and timing_margin read at its lock at
       the run's end, the best phase beside. Training within 20,000 words and timing_margin over 0.3 UI at
       every corner, eye_height_long_1e12 over 30 mV at tt, slow and fast; at slow_lowr it read 25.97 mV. The
       cause first given here, the LMS's balance at post1 25, was wrong: the settle rule accepted post1 about 2
       LSB short of its balance (R58)
     - ``model`` bench at every corner on aec4182: training_words_total 17,174 / 19,510 / 11,910 / 17,174,
       eye_height_long_1e12 41.46 / 39.50 / 25.97 / 36.38 mV, timing_margin_ui 0.452 / 0.378 / 0.339 / 0.446
       (tt / slow / slow_lowr / fast); ``dev/cdr_tracking.py`` (loop rates at slow and slow_lowr); ``lane`` at
       slow on d225b70 (78.69 mV at a bang-bang lock on its waveform, 81.77 at the best phase);
       tests/test_cdr.py (the tracking loop from either side, its rate, a swapped edge, missing input)
   * - R32
     - minor
     - at fast the model beat an ideal linear driver on the same codes and termination (45.5 against 41.0 mV)
     - none needed in the model: the output stage's edge overshoot, which the model takes from its transistor
       runs (main 1.07x its settled level at 0.75 UI, side taps 1.18-1.20x, then 1.03-1.04x to 4.5 UI); with
       ideal main edges the model reads 37.2 mV; at each driver's own best codes the two agree (51.2 against
       50.4 mV)
     - ``python3 dev/ideal_driver.py --corner fast`` and ``dev/model_variants.py`` (model-cdr, 78d64de)
   * - R33
     - minor
     - the model's block decks took 15 ps bench clock edges where the lane takes 20, a DAC tail held at 0.25 V,
       ideal data sources in place of tapalign, and edges measured at 16/60/16/16 for every code
     - 20 ps edges taken (+0.8 mV PRBS, +1.0 mV statistical at slow); the tail at 0.22 / 0.27 V and tapalign
       driving the muxes each move the eye under 0.1 mV (tapalign's 0.88 ps rms pattern-dependent timing left
       out, at most 3.6 mV at slow taken as random jitter); edges at the trained codes +1.4 mV at slow, not
       taken (a second pulse run, ~100 CPU-s)
     - ``python3 dev/model_variants.py --corner slow`` / ``--corner fast`` (doc/design_notes.rst)
   * - R34
     - minor
     - the lane compares bits from ~54 UI after bit 0 while the long channel's tail is ~300 UI, so its window
       leaves out most of the tail's patterns and reads a more open eye than the whole tail (on an ideal driver)
     - the model bench prints its eye on the lane's window (eye_height_long_lane_window_mv and its best phase)
       beside the eye over the whole tail, so the lane's figure says what it is
     - ``model`` bench at every corner; tests/test_model_bench.py (the window's first bit, a missing channel)
   * - R35
     - major
     - each mux crossing pulls the DAC tail down and the first bit after it carries the recharge:
       deemphasis_off +1.25 dB at tt and +1.31 at fast; Cx, which held the slow corners, cost ~10 degrees of the
       DAC loop's phase margin
     - cmlmux4: an NMOS clamp from VDD on each output (128 fins a size unit) holds the low level where the stack
       is strong, and 90 Ω x 4/size loads speed the rising edge, so the outsw gates cross higher and the main
       tail dips ~105 mV at tt, not ~160: deemphasis_off +0.42 / -0.10 / +0.04 / +0.41 dB at tt / slow /
       slow_lowr / fast; its cost 1.6 mW at tt, and at slow_lowr a 244 mV mux swing, 1.6% in the OFF side and
       eye_height_long_1e12 26.9 mV (30.0 before; slow 32.6 against 35.7). Tries in the output stage and DAC and
       other clamps and loads did not hold the row (doc/design_notes.rst)
     - ``driver`` bench at four corners, ``model`` and ``trim`` at slow and slow_lowr (310de2f); project row
       deemphasis_off_tt_fast (signoff/tx_slice.toml)
   * - R36
     - major
     - the DAC loop's phase margin was 35 degrees at code 1 (main, fast), 43 at code 2 (post1), and no bench
       printed it
     - main's Miller capacitor 1 -> 2 pF; the 5-bit cells' cascode at half of main's (R38); the cost: a 28 -> 60
       step at slow settles to 1% in 18.4 ns (8.8 before), against an update every 32 words
     - ``python3 benches/dac.py --corner C --loop-only``: an .ac loop gain broken at the OTA's input gates,
       every tap, code and tail 0.15 / 0.3 / 0.5 V; worst 69.1 / 73.5 / 70.5 / 63.0 degrees at tt / slow /
       slow_lowr / fast (04ed8b3); tests/test_measure.py phase_margin on two-pole loops against closed form
   * - R37
     - major
     - at the code cap (213) at slow the ON switch and the main cascode sit in triode (Vds 0.132 V against
       Vdsat 0.179 V)
     - open: printed, not fixed; the ON switch and the cascode share the pad's height over the mirror drains,
       and a gate level, a width or a cascode size moves room between them or adds tail capacitance (R35); a
       scratch sweep keeps the main switch and every cascode saturated to a code sum of 170 at slow (1aa10ba). A
       cap of 170 was run (doc/design_notes.rst) and not adopted: at main 60 it starves the long channel's taps
       and the loop gives up main only at post1's rail, so training times out (30,000 words) and the model's
       1e-12 long eye reads 14.4 / 13.7 mV at slow / slow_lowr; the main switch still sits within 5 mV of
       triode there (-4.7 mV at 0/49/24/24, +4.3 at 2/60/21/6). A cap of 163 with main stepping down at the
       cap was run (22b1bea, not adopted): 163 is the highest cap that keeps every ON switch and cascode
       saturated at slow at max de-emphasis on the cap, but the loop settles post1 low against main there
       (7/53/22/4) and the 1e-12 long eye reads 26.6 / 17.5 mV at slow / slow_lowr (the taps at their ratios
       read 30.9-31.9 mV at slow)
     - ``outstage`` bench: headroom_* figures at the cap (main switch -46.3 mV, main cascode +0.3 mV, side
       cascodes -4.5 mV at slow on e21eaf4 with the muxes driving the pairs; -46.9 / -0.3 / -5.2 mV with bench
       sources on the gates, 9fc293a and 1aa10ba; at 170 on 7b765f5 every cascode +17 mV or more; at 163 on
       22b1bea main switch +2.1 mV, worst switch +1.2 mV, cascodes +51.9 mV); ``model`` bench at slow and
       slow_lowr on 22b1bea
   * - R38
     - minor
     - pre, post1 and post2 are 5-bit but instantiated the 6-bit cell with bit 5 tied off: 18,432 idle fins on x
     - idac5 (circuits/idac.sp): no bit 5, the cascode, its gate capacitor and Cx half of idac's
     - tests/test_slice.py (pins against the cells, the cell by bits); ``driver``, ``model``, ``lane`` (slow) and
       ``dac`` (slow, seed 1) benches on 04ed8b3
   * - R39
     - major
     - at slow the model's long eye was 40.9 mV where an ideal linear driver on the same codes reads 66.2 mV:
       the mux's 150 ohm load against ~65 fF (its stack drains and the outsw gates) made a 39 ps mux edge, and
       eye_height_long_1e12 read 19.1 / 24.1 mV at slow / slow_lowr against 30
     - cmlmux4 loads 105 ohm x 4/size (mux edge 29.9 ps at slow); tried and not kept (doc/design_notes.rst):
       stronger clkpre drivers, the stack's fins moved off the output, loads of 80-150 ohm (100 ohm left the
       model's compression deck at tt without an operating point), a negative-capacitance pair on the mux
       outputs (29.63 mV at slow_lowr); slow_lowr still misses (pending)
     - ``model`` bench at four corners (eye_height_long_1e12_mv), ``driver`` bench at four corners (mux_edge_ps,
       deemphasis_off_db), ``trim`` and ``lane`` benches at slow (slow-edge, 3a98252)
   * - R40
     - major
     - the slice wired in Python in five benches (lane, driver, trim, sense and the model's block decks): a change
       of connection made in one and not the others gives benches that test different slices
     - circuits/tx_slice.sp and its levels (tx_serpath, tx_clkpath, tx_outpath, tx_tap / tx_tap5, sense), which
       every bench that wires the slice or a part of it instantiates; each device keeps its flat-deck mismatch
       offset (txslice/mismatch.py seed_names)
     - tests/test_wiring.py (every bench deck: no leaf block wired to another in Python); dev/deck_compare.py
       (each deck device for device against the flat one, offsets included); lane, driver, trim, sense,
       serializer, model and wire2x benches on 7bbb8ee
   * - R41
     - major
     - ngspice 45 reads an instance's nodes past its 99th as parameter text: with vdd as tx_slice's 107th pin the
       lane ran the slice unpowered, with no error (86 pad UIs wrong at tt)
     - the supplies are tx_slice's first pins
     - tests/test_wiring.py (a parameter-named node past an instance's 99th fails); ``lane`` bench at tt on
       ed532e0 (0 errors over 448 bits)
   * - R42
     - minor
     - a link designer has no view of the transmitter for a channel simulator
     - an IBIS-AMI model (ibis/: IBIS 7.0 buffer from the output path's transistor runs, .ami, a C executable
       applying the four-tap FIR of the corner's DAC table and tap step responses) from ``make ibis``
     - the lane bench at tt, slow, fast and slow_lowr (rows ami_pulse_agreement, ami_eye_agreement: the shipped
       kit in an emulated standard flow against the transistor lane, R73); tests/test_ibis_model.py,
       tests/test_ibis_checks.py, tests/test_ibis_flow.py
   * - R43
     - minor
     - the logic drives dac_en (low in RESET), but the slice has no such pin: its DACs cannot be powered down
     - built: irefsw on the slice's iref pins, dac_en a slice pin (R80)
     - ``slice_modes`` bench at tt (R80)
   * - R44
     - major
     - the pads' terminations follow the resistors: at slow_lowr (R 20% low) each pad is 40 ohm beside the line's
       50, the long channel's 1e-12 eye read 22.56 mV (clean-clone CI run of e32996e) and no code set under the
       cap reaches 30 mV; at slow (R 20% high) 60 ohm
     - every pad's termination is calibrated: term_leg (a fixed leg and five binary legs switched at VDD, code
       active low on tcb0..4) on both pads, termcal (termrep: a 1/8 replica into the bench's external 2 kohm
       +-1% on zq and a divider reference at the balance; its own azpre and StrongARM) and term_cal in the logic
       (SAR straight and swapped, midpoint, state TERMCAL before TRIM, time-out and FAIL); every bench of the
       output path runs the calibration at its corner and takes its code, the model its pad resistance
     - ``term`` bench at every corner (rows term_error, term_seeds, term_comparator_decisions); ``logic`` bench
       (term_cases, top_cases through TERMCAL and its FAIL); ``model`` bench (eye_height_long_1e12); fault
       term_replica_leg_order (row term_error_tt)
   * - R45
     - major
     - the replica's balance moves 1.3-1.8 mV a code at the comparator, where a bare StrongARM's offset is tens of
       mV (10 mV sigma a device): an uncancelled offset walks the code to a range end
     - the replica's own comparator is azpre (auto-zeroed with the sense path in AUTOZERO, <= 2 mV after it) into a
       StrongARM, and the logic takes the midpoint of the straight and swapped searches (the offset cancels); the
       sense path's comparator is not switched over, as its averager hangs on the pads
     - ``term`` bench: the comparator in transistors at the found code +-3, nominal and every seed (row
       term_comparator_decisions); ``logic`` bench: term_cases at each corner's table with +-2 mV offsets
   * - R46
     - major
     - sense_sensitivity missed at slow_lowr and fast (0.663 / 0.674 mV/ps): the main tap alone at code 60 swings
       the pads 262 mVppd into 40 ohm beside 50; at exactly 50 ohm it reads 0.750, no margin
     - the calibrated termination and the main DAC at full scale (63) from DAC_ON through TRIM (register trim_main,
       reset 63; benches/trim.py reads it from the RTL), so the calibration pattern swings the pads ~315 mVppd
     - ``sense`` bench at every corner (sensitivity_mv_per_ps); ``trim`` bench (its patterns at the same code)
   * - R47
     - minor
     - a trimmed termination's legs load the pad: circuits/term_trim.sp added 48-55 fF a pad at code 1
     - term_leg's switches sit at VDD behind their leg resistors with half-sized fins (Ron ~20% of a leg, which
       the replica tracks over PVT): 3.5-18 fF a pad over the corners' codes, S22 (magnitude) of pad and termination
       -11.9 against -12.8 dB at 10 GHz with an ideal resistor
     - ``term`` bench: s22_db_5ghz, s22_db_10ghz, legs_c_ff_* beside the ideal resistor's, every corner; the long
       1e-12 eye before (ideal 50 ohm x rscale, the clean-clone CI run of e32996e) and after (term_leg, that of
       ff71d32) differs by the resistance as well: the legs' capacitance alone was not run on the eye
   * - R48
     - major
     - at slow the calibration lowers the terminations from 60 toward 50 ohm: the swing falls ~8% while the
       aggressors (an ideal 50 ohm source with 20 ps edges at every corner) do not, and the long channel's 1e-12
       eye falls from 34.59 to ~28 mV at the trained codes
     - not yet: code sets under the cap reach 32.5 mV at slow on the same model (10/60/29/2 against the
       sign-sign LMS's 7/60/26/3), so the shortfall lies in where the training settles and in the aggressors'
       launch (signoff/pending eye_height_long_1e12, aggressor_launch)
     - ``model`` bench at slow and slow_lowr; dev/long_eye_codes.py on the model bench's block runs
   * - R49
     - minor
     - a replica left powered draws ~0.28 mA through the external resistor in mission, its divider ~30 uA
     - the replica's fixed leg has its own enable switch (1600 fins, its 4.4 ohm taken off the resistor), its
       legs are off with rep_code_n all high, the divider has an NMOS footer (its 21 ohm taken off the lower
       resistor); tcal_en low outside AUTOZERO and TERMCAL
     - ``lane`` bench (energy with the calibration off); ``logic`` bench top_cases (tcal_en, rep_code_n in
       MISSION and FAIL)
   * - R50
     - major
     - with 50 ohm at slow_lowr the pads sit lower: at the code cap the main switch moves into triode there too
       (-23.6 mV, outstage bench at slow_lowr on the calibrated termination; +1.3 mV before)
     - not yet (signoff/pending code_cap_headroom)
     - ``outstage`` bench at slow and slow_lowr
   * - R51
     - minor
     - training_words_total counted the trim and the adaptation alone: the sequence's DAC_ON and AUTOZERO (256
       words each at reset) and now TERMCAL (521) ran uncounted against the 20,000-word limit
     - the model bench counts the whole sequence, the register lengths read from tx_regs.sv
     - ``model`` bench at every corner (row training_words_total); tests/test_slice.py (register_reset)
   * - R52
     - major
     - both aggressors launched from an ideal 50 ohm source with 20 ps linear edges at every corner (the model's
       FEXT kernels, the .ac's aggressor near ends at 50 ohm, the lane's Thevenin sources), where the neighbouring
       lanes are copies of this slice at the same corner
     - the model's aggressor kernels are the corner's own tap pulses at its calibrated pads (slot-averaged, the
       trained codes) through each FEXT path, every near end of the .ac on the calibrated resistance; the lane's
       aggressors are Thevenin sources behind that resistance from the corner model's pad waveform (its edges,
       compression and codes)
     - ``model`` and ``lane`` benches at every corner; tests/test_model_corner.py (an aggressor tap is the victim's
       far-end pulse through the same path), tests/test_lane_aggressors.py (an ideal 20 ps source fails the edge
       check)
   * - R53
     - major
     - the short channel carried no crosstalk: the specification's two neighbours at -30 dB FEXT at 10 GHz apply
       to both channels, and eye_height_short read the victim alone
     - link_short has the long link's far-end breakout (16 coupled LC cells of 3 ps, k_l fitted on ngspice), both
       aggressors run on the short eye, its statistical eye and its training
     - ``channel`` bench: rows channel_fext_short_strongest / _weakest; ``model`` bench: eye_height_short
   * - R54
     - major
     - the timing margin was read at the aggressor alignment worst for height; over every alignment the margin is
       lower (the aggressor's bump at the eye's edge, not its centre)
     - the margin is the worst of every pair of launch offsets on the model grid (64 x 64), the four lowest and
       the height's alignment re-read on the 0.2 ps phases
     - ``model`` bench: timing_margin_ui, timing_margin_height_alignment_ui_*; tests/test_stateye.py (a closed
       form over every launch)
   * - R55
     - minor
     - the clock recovery wanders 0.5-0.7 ps rms with the codes held, at or past the 0.5 ps rms the rows assume
     - the rows keep the specification's 0.5 ps rms; the bench prints beside them the eye and margin with the
       measured wander added (root sum of squares)
     - ``model`` bench: cdr_wander_rms_ps_*, eye_height_*_1e12_with_wander_mv, timing_margin_*_with_wander_ui;
       in the clean-clone CI run of 7ef8518 the wander reads 0.44-0.56 / 0.66-0.69 ps rms (short / long), and with
       it the long channel at slow reads 26.97 mV and 0.269 UI against 28.48 mV and 0.324 UI at 0.5 ps rms
   * - R56
     - minor
     - the eyes' instant was the recovery's mean phase over the last 512 words of training, which the settle's
       probes (each tap 12 LSB either side) move
     - after the settle the recovery runs 2,048 words with the codes held; its lock and wander are read there
     - ``model`` bench: cdr_lock_after_probes_ui_*; logicbench/model_cases.py
   * - R57
     - minor
     - the dual Dirac took a table of an earlier trim run's worst trimmed UI error (0.69-1.01 ps), not a figure a
       receiver can rely on
     - the dual Dirac is the ui_error_trimmed row's bound (1.5 ps), read from the locked limits
     - ``model`` bench: stateye_dj_ps; tests/test_stateye.py (a missing limits file fails)
   * - R58
     - major
     - the settle test's centre leg passed a tap whose correlation over 256 samples (one sample every 4 words)
       read within +-0.156: about 2 LSB on post1 and 4 on pre at slow_lowr, whose slopes are 0.07 and 0.04 a
       sample a LSB. There the loop settled at 8/60/25/1 with post1's correlation still +0.172 (balance near
       27), and with only the feedback phase or the data seed changed the long 1e-12 eye read 20.53-27.08 mV
       over seven runs (model bench at slow_lowr, 0869e16). Holding pre within 1 LSB needs ~16,000 sign
       products, 64,000 words at that rate
     - the far end's receiver correlates every bit it decides and sends per transfer the agreement counts of
       e_k with d_k+1, d_k-1 and d_k-2 (76 bits a transfer at the same 4-word rate); the centre legs step each
       tap by its sum's sign over 8,192 bits until it reverses, and keep the code of the two whose sum read
       smaller
     - ``model`` bench at slow_lowr: case_balance_over_phases_and_seeds (4 feedback phases x 2 data seeds, every
       side code within 1 LSB of the balance its held correlations and measured slopes give), balance_misses,
       eye_height_long_1e12_balance_runs_min/max/spread_mv (the clean-clone CI run of 9677b27: every side code
       within 0.71 LSB, 36.12-37.75 mV); tests/test_model_cases.py (the balance solver)
   * - R59
     - minor
     - the loop only stepped main down, from its start at 60: 9/63/30/2 read 29.3 mV at its own instant at
       slow_lowr against 22.56 mV at the settled 8/60/25/1 (0869e16)
     - main rises, adapting, while post1 sits at 28 or below and a whole update of side steps still fits under
       the cap after it, to its top code 63 (6.3 mA; the side taps' top codes sit likewise 3% above the
       specification's 1.5 and 3 mA); it gives way when post1 is held at 31 or the side up-steps meet the cap
       (with main at 63 a cap-hungry channel's side taps were held at 21/63/21/21: 39.0 mV against 46.9)
     - ``model`` bench at slow_lowr: the balance case checks main at its top where post1 and the cap allow;
       lms_cases.training_into_the_code_cap, cap_hungry_channel_trains_at_the_cap, post1_at_rail_steps_main
   * - R60
     - major
     - FAIL after an ADAPT time-out held whatever code the loop stood at: feedback that stopped in pre's probe
       left pre at 4 against a balanced 16 (15.56 against 22.56 mV on the slow_lowr corner model, 0869e16)
     - when run falls before the loop settled, the codes go back to the last balanced codes (the last balance
       or centre leg), never a probe's
     - ``model`` bench at slow_lowr: case_feedback_stop_in_a_probe_holds_balanced_codes, fail_hold_codes_balanced;
       logic bench: top_cases.adapt_timeout_holds_balanced_codes (the sequence's FAIL, cause 3)
   * - R61
     - minor
     - error signs flipped at random ran only on the ideal link; on the corner model 30% flipped settled after
       24,162 and 28,770 words or timed out, past the 20,000-word limit, as ADAPT's time-out was 30,000 (0869e16)
     - ADAPT's time-out resets to the limit, 20,000 words: a training not settled by then ends in FAIL; the
       flipped cases run on the corner model too
     - ``model`` bench at slow_lowr: case_flipped_signs_on_the_corner_model (10, 20, 30%: settled within 20,000
       words within 2 LSB of the balance, or FAIL holding the balanced codes), flipped_words_max
   * - R62
     - major
     - training_words_total counted a trim with no clock error (one sweep, 4,996 words); with the
       specification's 5 ps phase-spacing errors the trim bench's trims take 8,120-11,244 words, and the total
       read 20,222 at slow_lowr and 21,850-24,974 at fast (0869e16)
     - the model bench runs the trim loop on its sense model with the trim bench's two error sets beside the
       nominal run, and the total counts the worst; the adaptation takes ~3,000 words (R58)
     - ``model`` bench at every corner: row training_words_total, trim_words, trim_words_errors_*,
       trim_words_no_error
   * - R63
     - minor
     - the probe's above side was judged free on a 5-bit sum: for a balanced code of 26 or more, code + 6
       wrapped, so a side tap near its top was probed above by the few LSB left instead of below twice (post1
       at 27-29 on the long channel)
     - the comparison is 6 bits wide
     - lms_cases.training_into_the_code_cap (probes from 31 must pass)
   * - R64
     - major
     - launch swing was judged on the worst of 5 seeds: at slow_lowr 257.7 mVppd nominal, 252.2 the worst seed,
       and 30 DAC copies at 1.15% sigma at code 60 put mean - 3 sigma near 248 mVppd, about 1% of slices under
       250, before the pairs', muxes' and terminations' mismatch (0869e16)
     - the driver bench runs 20 seeds of the whole output path (DACs, pairs, muxes, terminations at each seed's
       own calibrated code) and reads the mean less three sample standard deviations; the present circuit reads
       277.5 mVppd at slow_lowr and 282.1 at slow (sigma 3.20 / 2.77 mVppd; the clean-clone CI run of 50b0cd0,
       schematic)
     - ``driver`` bench at slow and slow_lowr: rows launch_swing_3sigma, launch_swing_3sigma_seeds;
       tests/test_driver_benches.py (mean and n - 1 sigma known answer, fewer than two or non-finite seeds fail)
   * - R65
     - minor
     - the DAC bench stopped at fast at one nominal point (tail 0.3 V, code 10: "timestep too small, trouble with
       node ref_main" under Sparse from zero, the other 191 points solved), so its fast seed figures were those
       of an older circuit; with KLU, or from code 9's solution, the point solves at 1.0001 mA
     - the solver, not the circuit: a point that finds no operating point from zero runs again from the
       neighbouring code's solution at the same tail, Sparse kept (KLU would change every point's solver at
       every corner, and lost eight points at slow before the 1 Gohm shunts), printed as dac_nominal_retried
     - make dac at fast (50b0cd0's bench, a development run before it): 192 points and 20 seeds solve, every figure as the older circuit's
       (-5.18% worst, seed 14, main code 1, tail 0.15 V; 1.83% sigma at code 60; 0.36 LSB smallest step;
       none loses regulation; loop phase margin 62.96 deg at least); tests/test_output_stage_benches.py
   * - R66
     - major
     - an I/Q skew (ph1 and ph3 together against ph0 and ph2) past one phase's reach failed: about 10.5 ps at
       fast, where each phase reaches +-11.2 ps and the specification's range is +-10 ps a phase (R21)
     - common moves all four phases, half the skew each, over d = -255..255 (9 decisions)
     - logic bench: trim_cases.iq_skew_within_range (+-10.5 and +-20 ps on the +-12 ps table, +-2 mV: no fail,
       within 0.16 ps)
   * - R67
     - major
     - trim_fail on good trims near a range end (model residual 0.19-0.23 ps at fast): a phase past 0..127 set
       the beyond flag even where its partner took the excess, and a search clipped by the offset at the reach's
       end counted as no flip
     - beyond only where a partner cannot take the excess; a clipped search takes its pattern partner's flip
       moved by two offsets, measured on the last target with no clip (state ESTIMATE), so the mean stays the
       crossing; only a pattern with both searches clipped, or a clip before any offset is measured, fails
     - logic bench: trim_cases.no_false_fail_within_range (spec-range errors at fast, +-2 mV, 0 and 1 mV rms),
       range_end_just_inside (needs 126.4-126.6 codes apart), fast_corner_clamped_first_step; and the fails
       still caught: range_end_just_outside_fails, error_beyond_range_fails
   * - R68
     - minor
     - a trim that stopped at max_sweeps still moving raised no flag: only ``converged``, in a status register
     - trim_fail at a max_sweeps stop with a move over the stop rule's bound (cause 1 in the sequence)
     - logic bench: trim_cases.unconverged_stop_fails (max_sweeps 1: fail; 6: converged, no fail)
   * - R69
     - minor
     - both of the trim bench's clock-error sets moved ph1 and ph3 together (55/55/45/45, 55/45/55/45), so
       the loop's ph1-against-ph3 target was exercised only by mismatch
     - a third set, 55/45/45/55 (ph1 5 ps late, ph3 5 ps early)
     - ``trim`` bench at every corner: rows ui_error_trimmed, trim_fails, trim_clock_error over three sets
       (error_sets = 3)
   * - R70
     - major
     - the loop's comparator was an ideal sign with a static offset: with 0.6-1.0 mV rms a decision the worst
       trimmed UI rose to 1.07-1.25 ps at slow (0869e16)
     - the sense path's .noise run (rcavg and azpre in the amplify phase, the StrongARM's input load; benches/
       sense_noise.py) gives the decision noise, 1.40 / 1.64 / 1.11 mV rms at slow / slow_lowr / fast, schematic;
       the trim, model, lane and wire2x benches draw it a decision with fixed seeds; seven comparator clocks a
       decision on the narrow span, and the stop rule's bound 2 LSB
     - ``trim`` bench at every corner over three error sets: ui_error_trimmed 0.886 / 1.027 / 1.144 / 0.694 ps
       at tt / slow / slow_lowr / fast, no fail (the clean-clone CI run of 50b0cd0); tests/test_sense_noise.py
       (integral, parts, bad output); logic bench: noise_ends_on_small_move_rule
   * - R71
     - major
     - the preamp's noise stored on its offset capacitors at the end of auto-zero (1.30 mV rms at slow, 1.55 at
       slow_lowr, the same .noise run) stands as an offset until the next auto-zero (one before the trim); the
       sense_offset row's noiseless transient does not see it, and its draw alone exceeds the specification's
       2 mV of offset after auto-zero in about a fifth of slices at slow_lowr. Over half of its power at slow is the
       crossbar's two pass PMOS (0.71 mV each), white up to the preamp's ~1 GHz
     - open (signoff/pending sense_az_noise): a band limit ahead of the first stage; the trim model adds one
       draw of it to the 2 mV offset in every run (the swap cancels it away from the reach's ends, R67)
     - ``trim``, ``model`` and ``lane`` benches (the draw in every trim run); no row on the sense path's offset
       with it yet
   * - R72
     - major
     - the AMI filter carried the swing in volts (2 sum sign I(code) S(t), the tap steps at the pad per A) and
       expected the channel per volt at the pad, while a simulator hands the Tx model the analog channel with the
       .ibs buffer already in it; the .ibs held the main tap alone: in a standard flow from the shipped .ibs the
       analog channel stepped 0.295 V a unit stimulus where the model assumed 0.969, and every eye came out about
       3.3x too small (cursor 34.1 mV for 111.1 at tt)
     - a dimensionless filter: each tap's signed share of the buffer's current through its edge over the
       buffer's (kernels from the tap step responses, rolled off to none over 40-60 GHz), 3 UI late; the .ibs
       tables and V-t hold every tap at the trained codes with all of its current one way (9.60 mA at tt), C_comp
       the die pad
     - ``lane`` bench, rows ami_pulse_agreement and ami_eye_agreement (R73); tests/test_ibis_checks.py (one tap at
       a time gives its share of the analog channel; the kernels of a delayed tap rebuild its step)
   * - R73
     - major
     - the agreement rows ran the executable on the link model's own impulse against the pulse its tables came
       from: 0.006% was arithmetic, and no row held the kit against the transistors or a simulator's flow
     - an emulated standard flow (ibis/standard_flow.py): the .ibs buffer read as a simulator reads it, its
       switching coefficients from the two fixtures, into the long channel's admittance and transfer from an .ac
       of channels/link_long.sp (die pads taken off), then AMI_Init at the lane's codes; against the lane run's
       own pads, each pad's linear response identified from its transistor record, through the same transfer
     - ``lane`` bench at tt, slow, fast and slow_lowr: rows ami_pulse_agreement (2% of the cursor at any sample)
       and ami_eye_agreement (5% of the peak-distortion eye): 1.00 / 2.52 / 1.13 / 1.76% and 0.04 / 5.00 / 1.31 /
       0.54% (the clean-clone CI run of 03211d1; slow's pulse pending, ami_pulse_agreement_slow); tests/test_ibis_flow.py (a linear buffer into a
       lossless 50 ohm line from ngspice's .ac against its closed form; the identification on a known pulse; the
       comparison against a factor of 2, a swapped sign and a delay)
   * - R74
     - major
     - the weakest corner, slow_lowr (launch 257.7 against 320.1 mVppd at slow), was not in the kit, and the tap
       codes defaulted to tt's at every corner
     - a second .ibs model, tx_cml_lowr (slow_lowr in every column), behind the selector tx_cml_select with its own
       .ami; tx_taps_from trained (the default) takes the selected corner's own trained codes
     - tests/test_ibis_model.py (each model and column runs its own trained codes; the lowr model is slow_lowr);
       ``lane`` bench at slow_lowr on tx_cml_lowr
   * - R75
     - minor
     - no Tx_DCD, Tx_Rj or Tx_Dj; the taps only integer codes, nothing an optimiser sweeps; any bit time but 50 ps
       refused; one V-t fixture an edge, so a simulator cannot solve both switching coefficients; the loading
       example needed build/, which only make ibis made
     - Tx_DCD and Tx_Dj (half each of the ui_error_trimmed bound) and Tx_Rj (the specification's assumed 0.5 ps
       rms); a tx_tap branch of Type Tap weights beside the codes (tx_taps_from); bit times 50 ps to 1 ns; V-t
       into 50 ohm to VDD and to ground; ibis/example.py from the shipped files, make ibis-lib
     - tests/test_ibis_model.py (the reserved parameters, the taps at the trained weights give the trained codes,
       the example runs), tests/test_ibis_checks.py (weights of the wrong sign or past reach, 100 ps bits, 40 ps
       refused)
   * - R76
     - major
     - the link model's statistical eye takes the ui_error_trimmed bound E (1.5 ps) as a dual Dirac at +-E/2; but
       four intervals each within UI +- E can put the edges within +-E (errors +E, +E, -E, -E: edges 0, E, 2E, E
       about their mean E), so the margin rows read with half the deterministic jitter a trimmed pattern may hold
       (the AMI kit's Tx_DCD + Tx_Dj carry the full +-E)
     - open: the dual Dirac at +-E in model/stateye.py, or a bound on the edges rather than the intervals; the
       margin rows then read again
     - none yet
   * - R77
     - major
     - a plain operating point of tx_slice failed (NaN after gmin and source stepping), so an integrator's deck
       needed ``.option rshunt`` and the flops' ``.ic v(s)``: every dynamic flop's storage node floats at DC, and
       so do azpre's coupling-cap plates with sense_en low
     - rst_n stops every flop group's clock (clkbufc's first stage a NAND) and pulls each slave node high (dffc's
       complement low); azpre sits in auto-zero while its en is low; the cells' .ic lines removed
     - ``slice_modes`` bench at tt (row slice_op_solved: the minimal deck's operating point with no .ic and no
       rshunt); tests/test_slice_modes.py (the deck's operating point and 300 ps in make test)
   * - R78
     - major
     - no reset pin: the slice came up sending whatever state its flops held, and the first clk_word was undefined
     - tx_slice rst_n (the logic's slice_rst_n, its reset input passed both ways since div5, which makes clk_word,
       is among the flops it clears); clk_word rises first on the fourth ph0 edge after release
     - logic bench case idle_power_down_and_reset; ``slice_modes`` bench at tt (first clk_word rise, the
       deck's bits from reset release: row slice_deck_errors)
   * - R79
     - major
     - no electrical idle: the pads could not be held at their common mode without data
     - idle_n (the logic's POWER[0], and RESET): tapalign's clocks stop and both outputs of each of its 16 pairs
       go low, so no mux stack conducts, every mux output sits at VDD and each tap's pair splits its current (the
       common mode of mission); a gate in clkpre was tried first and moved the trim's sweeps (design notes)
     - ``slice_modes`` bench at tt (rows idle_vdiff, idle_cm_shift, idle_wake_errors); the clock path and the
       model's blocks unchanged by it
   * - R80
     - minor
     - the DACs could not be powered down (R43), and a power-down needs a wake-up the logic waits for
     - irefsw: dac_en low shorts each iref pin to vss (16 fins, the reference flows on); POWER[1] takes dac_en and
       idle_n low, and on release the logic holds the pads idle for DAC_WORDS words
     - ``slice_modes`` bench at tt (row dac_wake against the 256 words; supply in power-down with the phases
       running and stopped); logic bench case idle_power_down_and_reset
   * - R81
     - major
     - the datasheet never said what a deck of the slice needs (includes, corner parameters, options, the start),
       nor the output polarity, the latency, the clock and reference pins' needs, clk_word's drive, the trim
       code's direction or the common mode; it put ser5's edge at 600 ps after clk_word (535-540 ps)
     - a summary page (function, supply, rates, pins with electricals, key figures by corner, power by block),
       the operating sequence and "Simulating the slice" with the minimal deck in tests/cases/
     - tests/test_slice_modes.py (the deck as shipped: operating point, 300 ps); ``slice_modes`` bench in CI at
       tt (latency, polarity through the deck's bits)
   * - R82
     - minor
     - doc/design_notes.rst one heading over 2,000 lines, the datasheet a results log (commit references, run
       history), nothing mapping a block to its bench and tests
     - design notes a section a block, the run logs in doc/ci_runs.rst; the datasheet's history in ci_runs.rst;
       the README's block table (circuit, benches, make target, tests)
     - none (documents)
   * - R83
     - minor
     - stale: doc/plots/eye_long_tt.png titled with an older commit (73.0 mV against 68.80); circuits/outsw.sp
       said the OFF side carries under 0.1% (1.1-1.4% at the slow corners); flow/tx_logic.sdc put ser5's edge at
       600 ps after clk_word
     - the plots made again by ``make plots`` and the model bench on one commit, each titled with it; the
       comments corrected
     - the plots' titles
   * - R84
     - minor
     - make test took 100-103 s alone and 112-140 s in CI against 60 s
     - tests/run_shards.py: the test files in four shards of about equal measured time, a pytest process each;
       every file in exactly one shard, any failure, crash, empty shard or time-out fails
     - the CI run's make test time (README)
   * - R85
     - minor
     - the README's results and the datasheet gave the long-channel transistor eye "with both aggressors" as if
       it held under any crosstalk; the lane bench launches them at one fixed time (their bit 0 at their pads at
       0.2 ns), 0.37 / 0.79 / 0.03 / 0.77 UI after the victim's edges at tt / slow / slow_lowr / fast, away from
       their worst (0.50-0.56 UI), where the model's long PRBS15 eye reads 51.8 mV at slow and 47.3 at slow_lowr
       against the lane's 71.6 and 79.3
     - the rows eye_height_long, eye_width_long and eye_height_long_every_corner, the datasheet's summary and the
       lane table name the bench's alignment as not the worst and give the model's eye at the worst beside it
       (dev/figures_table.py's row notes); the lane section gives each corner's alignment
     - none (documents); tests/test_figures_table.py (the notes as generated from doc/figures.rst's run)
   * - R86
     - minor
     - the README read sense_offset as met with signoff/pending holding no missed row of the specification, and
       pending's sense_az_noise said the stored noise "passes" 2 mV in a fifth of slices: the row's figure is a
       noiseless transient, and the auto-zero's stored noise alone (1.55 mV rms at slow_lowr) puts about a fifth
       of slices beyond ±2 mV
     - the sense_offset row's note and the Sign-off paragraph say so; "exceeds" in sense_az_noise and R71; the
       circuit is as R71 leaves it (open)
     - none (documents); tests/test_figures_table.py (the share beyond a bound, its known answers)
