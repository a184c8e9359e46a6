Design review
=============

The plan's review: one round, worked by hand on the specification and the plan (no circuit simulated), by
reviewers who had no part in the plan. Each row is a failing case they showed, the fix now in the design, and
the test or run that covers it. "not built yet" marks work of later parts of the specification.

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
     - ``driver`` bench: boundary_gap_ps_0..3 at every corner; logic-on-model case with each phase off by 5 ps:
       not built yet
   * - B2
     - blocker
     - a one-hot ring of 5 flops starts in 27 of 32 states that never recover
     - self-correcting ring, D0 = NOR(Q0..Q3); logic reset asynchronous assert, synchronous release
     - ``serializer`` bench: div5_loads_ok from all-0, all-1 and two-hot starts (make serializer, slow and fast);
       logic reset: not built yet
   * - B3
     - blocker
     - 50 ps flop-to-flop crossings in ser5/tapalign land a frame late at one corner
     - no crossing shorter than 100 ps (tapalign chains of 100, 150 and 200 ps); >= 25 ps setup and hold
     - ``serializer`` bench: min_crossing_setup_ps, min_crossing_hold_ps, mux_setup_ps, mux_hold_ps
   * - B4
     - major
     - word hand-over on the first ph0 edge after clk_word: 300-330 ps path at slow against 200 ps
     - load on the third ph0 edge after clk_word rises (600 ps)
     - ``serializer`` bench: word_setup_ps, word_hold_ps; flow report of the word ports: not built yet
   * - C1
     - blocker
     - CI CPU of lane, trim seeds, wire2x and faults at every corner: 210-445 CPU-minutes
     - each bench states its minutes; characterisation in single runs; wire2x trim at slow only; faults on
       short benches
     - CI time recorded in README; a 2-core run: not run yet
   * - C2
     - major
     - 400 + 100 bits simulated leave <= 340 comparable bits after channel delay, pipeline and ISI memory
     - simulate >= 620 bits
     - ``lane`` bench: bits_simulated, bits_compared, latency_ui
   * - C3
     - major
     - a trim bench without model or logic cannot use the logic's codes; a bench that applies no error passes
     - per seed: characterisation, model, trim loop in Icarus, transistor check; spacing error measured
     - not built yet
   * - A3/B5/C6
     - major
     - 41 codes cannot give <= 0.5 ps at slow and +-10 ps at fast
     - 7-bit switched-cap trim; the model uses the measured delay-against-code table
     - ``clkpre`` bench (make clkpre): trim_step_max_ps, trim_range_ps; rows trim_*: not built yet
   * - B6
     - major
     - pulse-width distortion biases the detector by 2w; a repeated ABABA word averages to -20 ps
     - inverted pattern averaged; two-word cycle ABABA/BABAB
     - not built yet
   * - A4/B7
     - major
     - a single RC of 4 ns leaves 2-3 ps of ripple error; the stop rule fails under noise
     - 2-3 RC sections, majority of 3, at most 6 sweeps, end-code failure rule, TRIM time-out
     - not built yet
   * - A5
     - major
     - one preamp at 0.58 V common mode has gain <= 3.3: ~15 mV pad-referred offset
     - 2-3 AC-coupled auto-zeroed stages, gain >= 25, or an offset-trim DAC
     - not built yet
   * - A6
     - major
     - NMOS switches at 0.58-0.67 V common mode are off
     - PMOS or transmission-gate switches
     - not built yet
   * - A7/C5
     - major
     - slow corner with R +20% is the easy case for swing
     - fourth corner slow_lowr; slow rows hold at both slow corners; bench loads unscaled
     - ``driver`` bench at slow and slow_lowr: launch_swing_mvppd, deemphasis_off_db, deemphasis_max_db
   * - A8
     - major
     - a plain mirror DAC reads 3-14% low and moves ~0.24 mA with the tail node
     - cascoded mirror DAC, within 2% for a tail node of 0.15-0.5 V
     - ``dac`` bench (make dac), every corner: dac_max_error_pct, dac_tail_sensitivity_pct
   * - B8
     - major
     - SS-LMS with a fixed target random-walks; per-word updates overshoot; wrong sign runs a code to its rail
     - far end adapts its target and returns d_k; update every 32 words; settle rule; rail flag
     - not built yet
   * - C7
     - major
     - a 20,000-word time-out passes the 20,000 limit unconverged
     - time-out 30,000 words
     - not built yet
   * - C4
     - major
     - FEXT costs 15 mV (32 mV worst peak) over 400 bits; post1 needs 0.44-0.49 of main
     - aggressors with the same FFE and independent PRBS15/PRBS31; main may step down
     - ``channel`` bench: fext_strongest_db, fext_weakest_db; ``lane`` bench with both aggressors active
   * - C8
     - major
     - a 6% launch error or 1 ps of UI error uses 20% of a 30-40 mV eye
     - model from per-tap, per-slot step responses, 16 DC pad levels, per-slot UIs, same bits and eye code
     - not built yet (row model_agreement pending)
   * - C9
     - major
     - a pulse against the FFT of its own .ac is circular; a log sweep aliases a 5 ns delay; a short ladder's
       |Z0| is 76 ohm at 100 MHz
     - analytic causal target; |Zin| within 10%; >= 1 ns of ladder delay; linear .ac with <= 10 MHz steps
     - ``channel`` bench: *_target_mag_err_db, *_target_gd_err_ps, *_zin_dev_pct, *_pulse_err_pct
   * - B10
     - minor
     - the ASAP7 flow defaults to the fast corner and SDC in ps; clk_word has 20% duty
     - CORNER = WC, CORNERS = WC BC, period 1000, waveform declared, two-flop synchronisers
     - not built yet
   * - B9
     - minor
     - post2 slot 0 written as s2 delayed one frame: a second pre-cursor
     - exact table of streams and frame delays (tapalign)
     - ``serializer`` bench: every tap and slot checked over the words sent, slot 3 included
   * - A9
     - minor
     - sensitivity (V/2) dUI/400 ps gives 0.375 mV/ps, not 0.75
     - V_ppd dUI / 400 ps
     - not built yet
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
