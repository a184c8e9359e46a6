CI runs
=======

Every clean-clone run of ``.ci/run``, newest first: the commit, the machine and what else ran on it, wall time,
the time ``.ci/run`` printed, CPU time (``/usr/bin/time -v``: user + sys), the exit code and the verdict line.
Each ran in a fresh clone with an empty HOME and only ``../shared`` beside it; a run stopped before its end
is listed with what it had shown. Design failures met in these runs: doc/design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 14 16 8 6 16 40

   * - commit
     - machine
     - wall
     - CI time
     - CPU user+sys
     - exit, last line
   * - 89a03db (since 7fe4cbd: the two long-eye rows' notes share one text in dev/figures_table.py, its comment)
     - 8 cores, nothing else running
     - 38 min 40 s
     - 2,320 s
     - 185.5 CPU-min (10,809 s user, 319 s sys); make test 42.3 s (900 tests); every bench figure as in dda6d7d's
       run (dev/figures_table.py on both: only the CPU lines differ), every bench 5-26% more CPU than in 7fe4cbd's
       run (the lane 567-643 CPU-s a corner, the trim 523-742, the driver 279-444, slice_modes 204 at tt)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 70 of 91, every failure pending (as dda6d7d); faults 6 of 6 caught in
       167 s
   * - 7fe4cbd (documents since f2b38f3: the results' notes on the long eye's aggressor alignment and the sense
       offset's stored noise, the datasheet's rows of the model's eye at the worst alignment)
     - 8 cores, nothing else running
     - 35 min 4 s
     - 2,104 s
     - 166.1 CPU-min (9,663 s user, 303 s sys); make test 31.8 s (900 tests); every bench figure as in dda6d7d's
       run (dev/figures_table.py on both: only the CPU lines differ), the lane 502-567 CPU-s a corner, the trim
       421-615, the driver 266-414, slice_modes 192 at tt
     - 0, ``SIGNOFF OPEN tx_slice``: spec 70 of 91, every failure pending (as dda6d7d); faults 6 of 6 caught in
       157 s
   * - f2b38f3 (documents since 882809e: the README's targets table and wrapped lines, pending's text)
     - 8 cores, nothing else running
     - 36 min 59 s
     - 2,219 s
     - 168.1 CPU-min (9,892 s user, 194 s sys); make test 43.5 s (896 tests); every bench figure as in dda6d7d's
       run (dev/figures_table.py on both: only the CPU lines differ), every bench 15-30% more CPU (the lane 503-569
       CPU-s a corner, the trim 434-589, the driver 248-397, slice_modes 182 at tt)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 70 of 91, every failure pending (as dda6d7d); faults 6 of 6 caught in
       164 s
   * - 882809e (documents since dda6d7d: tables, the datasheet's other corners of slice_modes, pending's text)
     - 8 cores, nothing else running
     - 33 min 26 s
     - 2,006 s
     - 153.6 CPU-min (9,032 s user, 181 s sys); make test 27.1 s (896 tests); every bench figure as in dda6d7d's
       run (dev/figures_table.py on both: only the CPU lines differ), every bench 10-25% more CPU (the lane 428-497
       CPU-s a corner, the trim 408-574, the driver 211-346, slice_modes 168 at tt)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 70 of 91, every failure pending (as dda6d7d); faults 6 of 6 caught in
       167 s
   * - dda6d7d (idle at tapalign, clkpre as before; dffc's matched reset devices; ami_eye_agreement at slow split
       off and pending; plots of 559c572)
     - 8 cores, nothing else running
     - 28 min 43 s
     - 1,724 s
     - 135.2 CPU-min (7,856 s user, 255 s sys); make test 27.9 s (896 tests); the lane 400-459 CPU-s a corner, the
       trim 366-499, the driver 213-339, slice_modes 132 at tt
     - 0, ``SIGNOFF OPEN tx_slice``: spec 70 of 91, every failure pending (the 25 Gb/s rows, ami_pulse_agreement_slow
       2.4985%, ami_eye_agreement_slow 5.0459%); faults 6 of 6 caught in 134 s
   * - 8476918 (reset, electrical idle at clkpre, DAC power-down, the minimal deck and slice_modes; make test in
       four shards)
     - 8 cores, nothing else running
     - 30 min 53 s
     - 1,853 s
     - 145.3 CPU-min (8,441 s user, 279 s sys); make test 28.8 s (896 tests)
     - 1, ``SIGNOFF FAIL tx_slice``: spec 67 of 90; failed training_words_total (21,034 at fast, a third trim sweep),
       ami_eye_agreement (5.2336% at slow) and idle_vdiff (printed 0.187 mV, read by signoff as a unit slip); the
       idle gate then left clkpre (doc/design_notes.rst); faults 6 of 6 caught in 132 s
   * - 491e81e (documents and pending's text since 03211d1)
     - 8 cores, nothing else running
     - 38 min 35 s
     - 2,315 s
     - 176.3 CPU-min (10,261 s user, 319 s sys); make test 112 s
     - 0, ``SIGNOFF OPEN tx_slice``: spec 63 of 83, every failure pending; every bench figure as in 03211d1 (all
       bench logs compared, CPU lines aside); faults 6 of 6 caught in 201 s
   * - 03211d1 (the IBIS-AMI kit for a standard flow: a dimensionless filter, the .ibs at the whole current with
       two fixtures, tx_cml_lowr, tap weights and jitter; the lane bench's emulated standard flow against its own
       pads; the model bench's AMI step removed)
     - 8 cores, nothing else running
     - 38 min 32 s
     - 2,312 s
     - 162.9 CPU-min (9,453 s user, 322 s sys); the lane 406-451 CPU-s a corner, the model 155-266
     - 0, ``SIGNOFF OPEN tx_slice``: spec 63 of 83, every failure pending (the 25 Gb/s rows and
       ami_pulse_agreement_slow at 2.52%); every other bench figure as in 50b0cd0 (doc/figures.rst against its
       table, CPU lines aside); faults 6 of 6 caught in 198 s
   * - f20d216 (a comment of trim_loop and documents since 50b0cd0)
     - 8 cores, nothing else running
     - 35 min 52 s
     - 2,152 s
     - 167.2 CPU-min (9,734 s user, 295 s sys); every bench 15-30% more than in the run of 50b0cd0 (the lane's
       fixed work 408-463 to 537-596 CPU-s a corner)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 63 of 82, every failure pending; every bench figure as in 50b0cd0
       (29 bench logs compared, CPU lines aside); faults 6 of 6 caught in 174 s
   * - 50b0cd0 (launch swing over 20 seeds; the DAC bench's retry at fast; the trim loop's four-phase common,
       clipped searches restored, unconverged fail, seven votes near the crossing, its code path in three stages;
       the sense path's .noise in the loop's decisions; a third trim error set)
     - 8 cores, nothing else running
     - 35 min 6 s
     - 2,106 s
     - 155.6 CPU-min (9,052 s user, 285 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 63 of 82, every failure pending (the 25 Gb/s rows; launch_swing_3sigma
       and its seeds met); faults 6 of 6 caught in 220 s
   * - 1ad455f (the feedback bus's driver and the random transfer written once; documents since 9677b27)
     - 8 cores, nothing else running
     - 32 min 17 s
     - 1,937 s
     - 147.5 CPU-min (8,623 s user, 225 s sys); the benches 1-17% more than in the run of 9677b27
     - 0, ``SIGNOFF OPEN tx_slice``: spec 61 of 82, every failure pending; every bench figure as in 9677b27;
       faults 6 of 6 caught in 168 s
   * - 9677b27 (tap training to its balance: the far end's agreement counts, the centre legs to a reversal, main
       free to rise, FAIL at the balanced codes, ADAPT's time-out at 20,000, the trim counted with the 5 ps errors,
       the balance cases at slow_lowr; the IBIS-AMI kit regenerated)
     - 8 cores, nothing else running
     - 30 min 2 s
     - 1,802 s
     - 135.8 CPU-min (7,938 s user, 212 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 61 of 82, every failure pending (eye_height_long_1e12 met at every
       corner); faults 6 of 6 caught in 133 s
   * - 85c3ac4 (the margin scan's row lookup made one table; documents since 7ef8518)
     - 8 cores, nothing else running
     - 27 min 48 s
     - 1,668 s
     - 130.0 CPU-min (7,599 s user, 199 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 59 of 81, every failure pending; every bench figure as in 7ef8518;
       faults 6 of 6 caught in 126 s
   * - fa2dba9 (documents generated from 7ef8518)
     - 2 cores (taskset -c 0,1), nothing else on them
     - 1 h 11 min 35 s
     - 4,296 s
     - 137.6 CPU-min (8,031 s user, 222 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 59 of 81, every failure pending; faults 6 of 6 caught in 426 s
   * - 7ef8518 (the aggressors launched by copies of this slice on both links, the short link's FEXT, the margin
       over every alignment, the recovery's lock after the probes and its wander, the dual Dirac at the
       ui_error_trimmed bound; plots from ef3879a)
     - 8 cores, nothing else running
     - 32 min 11 s
     - 1,931 s
     - 151.9 CPU-min (8,888 s user, 227 s sys); the benches left as they were read 12-43% more than in the run
       of 1546446
     - 0, ``SIGNOFF OPEN tx_slice``: spec 59 of 81, every failure pending; faults 6 of 6 caught in 133 s
   * - 56a2d29 (documents since 1546446)
     - 2 cores (taskset -c 0,1), nothing else on them
     - 1 h 2 min 49 s
     - 3,770 s
     - 120.8 CPU-min (7,062 s user, 186 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 57 of 81, every failure pending; faults 6 of 6 caught in 397 s
   * - 1546446 (documents generated from ff71d32; the three stretch rows' pending lines under the project's key
       stretch_25g)
     - 8 cores, nothing else running
     - 26 min 59 s
     - 1,619 s
     - 126.5 CPU-min (7,408 s user, 181 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 57 of 81, every failure pending; every bench figure as in ff71d32;
       faults 6 of 6 caught in 126 s
   * - ff71d32 (the termination calibration: term_leg, termrep and termcal, term_cal in the logic, the term
       bench; every bench on its own calibrated code; the driver's Sparse retry; training_words_total over the
       whole sequence)
     - 8 cores, nothing else running
     - 27 min 27 s
     - 1,647 s
     - 122.3 CPU-min (7,150 s user, 188 s sys)
     - 1, ``SIGNOFF FAIL tx_slice``: spec 57 of 84, every failing row pending but for three pending rows under which
       nothing failed (the stretch rows energy_25g_stretch, eye_height_short_25g_1e12_every_corner and
       timing_margin_25g, not measured, which signoff wants off the list); faults 6 of 6 caught in 140 s
   * - ab4f44a (the driver's Sparse retry)
     - 8 cores
     - stopped after 3 min
     -
     -
     - stopped by hand during its benches, to run with the training total's change (ff71d32)
   * - a5ffc0b (the termination calibration, the IBIS-AMI model regenerated on it)
     - 8 cores, nothing else running
     - 30 min 18 s
     - 1,817 s
     - 135.5 CPU-min (7,930 s user, 198 s sys)
     - 1, ``SIGNOFF FAIL tx_slice``: the driver bench stopped at fast (its DC deck's operating point, KLU;
       doc/design_notes.rst), and the same three stretch rows' pending lines; faults 6 of 6 caught in 142 s
   * - e32996e (the trim-polarity fault, the logic bench's reading of a failed case's report; documents
       generated from 44ec1d1)
     - 8 cores, nothing else running
     - 22 min 45 s
     - 1,366 s
     - 104.0 CPU-min (6,144 s user, 93 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 52 of 54, the same two misses pending; faults 5 of 5 caught in 116 s;
       every figure as in 44ec1d1 but CPU (per corner, tt / slow / slow_lowr / fast: lane 371 / 349 / 353 / 393,
       trim 356 / 341 / 340 / 494, driver 90 / 88 / 87 / 134, model 89 / 94 / 87 / 97, sense 58 / 57 / 56 / 60;
       wire2x 196 / 56 at slow / slow_lowr)
   * - 44ec1d1 (the slice as one subcircuit with its levels, the output path's benches on them, one Python
       package and one link model, the IBIS-AMI model and its rows, the README for a newcomer)
     - 8 cores, nothing else running
     - 22 min 11 s
     - 1,331 s
     - 98.5 CPU-min (5,819 s user, 90 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 52 of 54 (the two new ami rows met), the same two misses pending;
       faults 4 of 4 caught in 110 s; the trim and sense figures as in 9c04e98, the driver's within 0.0002 dB or ps
       but off_fraction_pct (now the OFF device's own current, 0.029 against 0.335% at tt), wire2x's eyes within
       0.001 mV; the model's compression deck reads the pairs' currents in place of 0 V sources, and the codes
       trained move at tt (6/60/26/3 against 6/60/26/2) and fast (7/60/28/2 against 4/60/27/1): lane eyes 68.80 /
       78.76 / 60.35 / 68.76 mV at tt / slow / slow_lowr / fast (70.12 / 79.26 / 61.01 / 66.39), model_agreement
       0.36 / 1.52 / 6.39 / 3.72%; the same benches read ~2.5-3x less CPU than on the day before on unchanged code
       (`Notes on the runs`_)
   * - 1d34844 (documents since 9c04e98)
     - 8 cores, nothing else running
     - 58 min 52 s
     - 3,532 s
     - 260.3 CPU-min (15,352 s user, 264 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 50 of 52, the same two misses pending; faults 4 of 4 caught in 296 s; every figure as in 9c04e98
   * - 9c04e98 (the trim sweep at 1 ps at fast; documents since c2c727b)
     - 8 cores, nothing else running
     - 56 min 59 s
     - 3,419 s
     - 250.3 CPU-min (14,751 s user, 269 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 50 of 52, the same two misses pending; faults 4 of 4 caught in 313 s; every figure as in c2c727b but the trim's at fast (step_max 0.199 against 0.273 ps, step_min 0.163 against 0.089, ui_error_trimmed 0.602 against 0.640)
   * - c2c727b (the trim bench's load-mux clamps nominal, the faults on one-corner rows, the link model's per-word cost halved, the trim time-out at 30 minutes)
     - 8 cores, nothing else running
     - 51 min 28 s
     - 3,088 s
     - 228.7 CPU-min (13,475 s user, 244 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 50 of 52, the two misses pending (sense_sensitivity at slow_lowr and fast, eye_height_long_1e12 at slow_lowr); faults 4 of 4 caught in 281 s; flow 27.6 min on 2 cores, 0 violations, slack as before
   * - 4c7198c (rshunt on the lane decks)
     - 8 cores, nothing else running
     - 1 h 15 min 19 s
     - 4,520 s
     - 354.7 CPU-min (20,930 s user, 351 s sys)
     - 1, ``SIGNOFF FAIL tx_slice``, ``ERROR spec 40 of 50``: the trim bench at fast stopped by its 20-minute
       time-out (19.1-19.7 min at the other corners under the run's load), so every trim row at fast failed; every
       other row met or pending (eye_height_long_1e12 at slow_lowr, sense_sensitivity); flow 33.1 min on 2 cores, 0
       violations, slack as before; the time-out is 30 minutes since (c5faf7d), not yet run through CI
   * - 23ac96f (the clamped mux, the tracking CDR, the two-run lane, the driver's seeded operating points)
     - 8 cores, nothing else running
     - stopped after ~60 min, unfinished
     -
     -
     - would fail: the lane's transient operating point at fast failed (no rshunt on the lane decks; fixed in 4c7198c)
   * - a8ad40c (the LMS settle test, idac5 and the DAC loop's phase margin, cmlmux4 at 105 ohm, the CDR's lock printed, the lane-window eye)
     - 8 cores, a niced logic-bench run of the LMS fault beside it for its first ~45 minutes
     - 1 h 10 min 47 s
     - 4,248 s
     - 331.8 CPU-min (19,585 s user, 325 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 47 of 50, the three misses pending (sense_sensitivity, eye_height_long_1e12 at slow_lowr, deemphasis_off_tt_fast); faults 4 of 4 caught in 564 s
   * - e48d8a2 (documents since 8dc3a45)
     - 8 cores, nothing else running
     - 56 min 40 s
     - 3,401 s
     - 292.6 CPU-min (17,286 s user, 272 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 47 of 49, the same two misses pending; faults 4 of 4 caught in 320 s; every figure as in 8dc3a45
   * - 8dc3a45 (the compression sweep downward, the statistical eye, the model's CPU work)
     - 8 cores, nothing else running
     - 1 h 1 min 30 s
     - 3,690 s
     - 306.0 CPU-min (18,069 s user, 289 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``: spec 47 of 49, the two misses pending (sense_sensitivity, eye_height_long_1e12); faults 4 of 4 caught in 395 s
   * - 5ff20d3 (ph0 against ph2 as a pair, rshunt in the trim decks)
     - 8 cores, the logic bench and two flow runs beside it in its last 15 minutes (the last run)
     - 1 h 8 min 24 s
     - 4,105 s
     - 284.6 CPU-min (16,870 s user, 207 s sys)
     - 1, ``SIGNOFF FAIL tx_slice``: the flow ran past its 30 minutes, the model fault crashed at slow, the pin fault was stopped by a kill outside the run; every other row met or pending
   * - dfa2dfd (calibration patterns, measured sense model, outsw unit devices, the duty-cycle trim loop with ph0 fixed)
     - 6 cores (``taskset -c 2-7``), other runs on the other two
     - stopped in its faults, unfinished
     -
     -
     - ``SIGNOFF FAIL`` would stand: the trim bench stopped at tt (an operating point) and slow (a window at the record's end), and the flow's setup slack read -4.72 ps at slow (doc/design_notes.rst)
   * - 80689c1 (documents since bb053fe)
     - 8 cores, nothing else running
     - 25 min 47 s
     - 1,547 s
     - 133.4 CPU-min (7,813 s user, 191 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 183 s; every figure the same as in bb053fe
   * - 1680821 (documents since bb053fe)
     - 2 cores (``taskset -c 0,1``), the 6-core run of dcc1d55 beside it for its first 39 minutes
     - 1 h 17 min 14 s
     - 4,635 s
     - 149.6 CPU-min (8,764 s user, 209 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 551 s; every figure the same as in bb053fe
   * - dcc1d55 (documents and plots since bb053fe)
     - 6 cores (``taskset -c 2-7``), a 2-core run of 1680821 on the other two
     - 38 min 45 s
     - 2,325 s
     - 152.8 CPU-min (8,950 s user, 220 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 394 s; every figure the same as in bb053fe
   * - bb053fe (the unit-instance DAC with its capacitor on the cascode's source)
     - 8 cores, the outstage bench at four corners on one core beside it for its first ~5 minutes
     - 29 min 39 s
     - 1,779 s
     - 151.3 CPU-min (8,863 s user, 215 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 212 s; every row met, every stretch row met
   * - 2e57f3d (the unit-instance DAC with a capacitor from the cascode's gate to its source)
     - 8 cores, with the DAC's 20-seed runs at four corners (8 processes) and DAC studies beside it
     - 56 min 33 s
     - 3,393 s
     - 171.0 CPU-min (10,019 s user, 238 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 511 s; every row met, but the stretch rows timing_margin (0.091 UI at slow) and wire2x_eye_height_long (28.06 mV at slow) missed: not kept (doc/design_notes.rst)
   * - 2d120b4 (documents since 2934323)
     - 8 cores, nothing else running
     - 27 min 30 s
     - 1,649 s
     - 149.1 CPU-min (8,754 s user, 193 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 208 s; every figure as in 9ad17ca
   * - 2934323 (the benches print their CPU; documents)
     - 8 cores, nothing else running
     - 28 min 54 s
     - 1,734 s
     - 161.1 CPU-min (9,461 s user, 204 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 179 s; every figure as in 9ad17ca
   * - 9ad17ca
     - 2 cores (``taskset -c 0,1``), DAC DC studies on four of the other six cores for most of it
     - 1 h 27 min 7 s
     - 5,227 s
     - 168.4 CPU-min (9,881 s user, 225 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught in 637 s
   * - 9ad17ca
     - 8 cores, nothing else running
     - 31 min 1 s
     - 1,861 s
     - 164.4 CPU-min (9,644 s user, 217 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``; faults 4 of 4 caught
   * - 056a4b4
     - 8 cores, nothing else running
     - 28 min 13 s
     - 1,693 s
     - 159.0 CPU-min (9,377 s user, 165 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 3b8477e (documents since e08bcf1)
     - 2 cores (``taskset -c 0,1``), a few short runs on the other six cores in its first minutes
     - 1 h 23 min 53 s
     - 5,033 s
     - 161.1 CPU-min (9,497 s user, 171 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - e08bcf1
     - 8 cores, nothing else running
     - 27 min 41 s
     - 1,661 s
     - 157.6 CPU-min (9,292 s user, 164 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - e88022a
     - 8 cores, nothing else running
     - 26 min 59 s
     - 1,619 s
     - 154.3 CPU-min (9,099 s user, 162 s sys)
     - 1, ``SIGNOFF FAIL tx_slice`` (goals: the locked goal's figure unseen by signoff, now a 'tool:' pending row; the wire2x bench failed on signoff's include-only netlist, fixed since)
   * - 5144ea5
     - 8 cores, nothing else running
     - 20 min 49 s
     - 1,249 s
     - 119.2 CPU-min (7,013 s user, 139 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 8e51c4b
     - 8 cores, nothing else running
     - 22 min 32 s
     - 1,353 s
     - 126.7 CPU-min (7,453 s user, 148 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 0e1ad51
     - 8 cores, nothing else running
     - 34 min 43 s
     - 2,083 s
     - 199.5 CPU-min (11,788 s user, 183 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 2cc6145
     - 2 cores (``taskset -c 0,1``), nothing else running
     - 1 h 20 min 11 s
     - 4,812 s
     - 153.3 CPU-min (9,061 s user, 138 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - b58efe3
     - 8 cores, alone (the last 8-core run)
     - 32 min 57 s
     - 1,977 s
     - 183.2 CPU-min (10,824 s user, 168 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - e25de1e
     - 8 cores, alone
     - 32 min 51 s
     - 1,971 s
     - 183.0 CPU-min (10,814 s user, 167 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 213a3b8
     - 8 cores, alone
     - 36 min 15 s
     - 2,175 s
     - 202.6 CPU-min (11,990 s user, 164 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 0f8206b
     - 8 cores, one niced dac bench beside it
     - 40 min 48 s
     - 2,447 s
     - 238.9 CPU-min (14,133 s user, 198 s sys)
     - 1, ``SIGNOFF FAIL tx_slice`` (model_agreement 21.81% at slow with DAC attempt 3; not adopted)
   * - f67dbea
     - 8 cores, alone
     - 36 min 46 s
     - 2,206 s
     - 212.6 CPU-min (12,603 s user, 154 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 9a6b16c
     - 2 cores (``taskset -c 0,1``), the two 6-core runs beside it
     - 2 h 9 min 39 s
     - 7,779 s
     - 249.8 CPU-min (14,793 s user, 192 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - c5295c9
     - 6 cores (``taskset -c 2-7``), the 2-core run of 9a6b16c on the other two
     - 52 min 55 s
     - 3,175 s
     - 266.0 CPU-min (15,773 s user, 188 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 9a6b16c
     - 6 cores (``taskset -c 2-7``), a 2-core run of the same commit on the other two
     - 54 min 10 s
     - 3,250 s
     - 271.5 CPU-min (16,093 s user, 200 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - d19de96
     - 8 cores, alone
     - 45 min 16 s
     - 2,716 s
     - 272.2 CPU-min (16,114 s user, 215 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``
   * - 199d83a
     - 8 cores, alone
     - 35 min 50 s
     - 2,150 s
     - 197.7 CPU-min (11,710 s user, 150 s sys)
     - 0, ``SIGNOFF OPEN tx_slice``

CPU by bench
------------

The README's results are from the clean-clone CI run of 9c04e98 (8 cores, nothing else running). In that run
the benches took a corner (tt / slow / slow_lowr / fast): the lane 801 / 733 / 724 / 861 CPU-s, the trim 768 / 739
/ 741 / 1,164 (its sweep at 1 ps at fast), the driver 225 / 221 / 214 / 309, the model 293 / 300 / 285 / 307, the
sense 145 / 144 / 145 / 153, wire2x 568 at slow and 179 at slow_lowr, the flow 30.1 min on 2 threads (3,122 CPU-s,
2,679 of them detailed routing), the faults 313 s of wall (the model bench at tt 232 CPU-s, the sense bench at tt
127, the logic bench once, the flow to pin placement). The lane and driver stand within their 15 and 6 CPU-minutes
at every corner, the model and sense within their 5 and 2.5 but at fast (307 and 153 CPU-s; 245 and 125 in the run
of c2c727b the hour before, on the same code); the trim (8) and the faults (10 in all) do not, and the whole run,
250.3 CPU-minutes, stands past its 190 (signoff/pending ci_cpu_budget), most of the excess the trim bench's ~27 and
the flow's ~27 CPU-minutes past their shares. The machine's speed moves: the same code read 228.7 CPU-minutes in
the run of c2c727b (but for the trim's 1 ps sweep at fast, ~6 CPU-minutes), 354.7 in the run of 4c7198c the day
before (but for three cuts worth ~25), and the same trim bench of 2934323 took 524 CPU-s at slow run alone against
347 in that commit's own CI run (doc/design_notes.rst).

The figures of bb053fe: its benches' CPU a corner (tt / slow / slow_lowr / fast): the lane 830 / 747 / 816 / 853
CPU-s (101-107 of it the model and its training), under its 15 CPU-minutes at every corner; the trim 340 / 319 /
324 / 352, under its 6 (with the DAC's 1,893 instances under mismatch in its check transient it took 1,249 at tt:
doc/design_notes.rst); the driver 133 / 128 / 127 / 192; the model 114 / 109 / 112 / 115; the sense 68 / 69 / 67 /
70; wire2x 187 at slow and 93 at slow_lowr. Its faults: the model fault reruns the model bench at four corners (564
CPU-s; eye_height_short 106.8 / 111.7 / 89.2 / 89.6 mV, two under the limit), the sense fault the sense bench (345
CPU-s; 3 mV at every corner), the layout fault the flow to pin placement on a clean and a patched copy, the logic
fault the logic bench once (87 s on three workers): ~20-22 CPU-minutes in all, past the 10 CPU-minutes that faults
were given. The run of 2934323 (the gate-switched mirror DAC) read the lane at 951 / 886 / 910 / 996 CPU-s and the
trim at 377 / 347 / 364 / 398. Against 056a4b4 the run of 9ad17ca adds the model's circuit fault
(dac_reference_unit: eye_height_short 91.1-112.3 mV over the four corners, two under the limit), the logic layout's
pin floorplan with its row and the layout fault (pin_edge: 42 of 168 pins off their edge), and the flow's slacks
move (setup +0.079 / +0.224 ns against +0.048 / +0.228, hold +0.040 / +0.014 against +0.037 / +0.014, word 106-238
ps); every other figure is the same. Its faults took 219 s on 8 cores: the model fault reruns the model bench at
four corners (130-168 CPU-s each, 592 in all), the sense fault the sense bench (76-91, 331 in all), the layout
fault runs the flow to pin placement on a clean and on the patched copy (~73 CPU-s each), and the logic fault the
logic bench once: ~19-22 CPU-minutes, past the 10 CPU-minutes that faults were given. In it the trim bench took
309-364 CPU-s a corner, the sense bench 74-91, the model bench 158-185, the wire2x bench 308 at slow and 131 at
slow_lowr. The figures of e08bcf1 were the same as the run of e88022a's but for the wire2x rows, which failed
there. Against 5144ea5 these add the trim, sense and wire2x benches and the sense fault, and the lane runs the
logic's trim codes: at tt and fast they are all 64 and every lane figure is the same; at slow and slow_lowr ph3
runs at 65 (eye 68.70 / 69.50 mV against 68.86 / 69.45, model_agreement 7.62 / 1.14% against 7.35 / 1.21). In the
run of e08bcf1 the trim bench took 371-415 CPU-s a corner (its characterisation ~65%), past its 6 CPU-minutes
(379-424 in the run of e88022a); the sense bench 84-91; the wire2x bench 246 at slow and 128 at slow_lowr (6.2
CPU-minutes in all); the model bench 138-155. Earlier, the run of 5144ea5 read every figure as the run of 8e51c4b
(5144ea5 builds link_long's aggressor lines from one padded_line_long subcircuit, the same elements). Against
b58efe3 they change the lane bench alone: the aggressor lines enter the breakout as Thevenin sources instead of
running through their own ladders in the lane's transient (lane eyes 70.32 / 68.86 / 69.45 / 64.96 mV against 70.44
/ 69.50 / 69.65 / 65.82, model_agreement 1.22 / 7.35 / 1.21 / 8.94% against 1.38 / 6.37 / 0.93 / 7.51, errors,
codes and energy the same; every model, driver, channel, logic and flow figure the same). Earlier cuts of the
lane's cost, each in doc/design_notes.rst: the serializer's 46 flops take ckn from their clock buffer (clkbufc; 772
-> 698 devices), each DAC bit switches on two NMOS with the code's complement registered in the logic (54 -> 36
devices a DAC), and the 620 simulated bits count from a 1.0 ns pipeline bound (32.1 ns a corner), the bench failing
if bit 0 reaches the pad later; the lane is 1,090 BSIM-CMG instances. The run of 0f8206b carried DAC attempt 3
(unit-instance stacks and OTA): it met the DAC's mismatch aim and the driver's worst-seed rows, but model_agreement
at slow read 21.81% and CI failed; it is set aside (doc/design_notes.rst).

With the unit-instance DAC the whole CI read 151.3 CPU-minutes and 29 min 39 s on 8 cores (bb053fe), and 149.6
CPU-minutes and 1 h 17 min 14 s on 2 cores (1680821, documents since), inside the 100 minutes aimed at for a 2-core
machine and the 120-minute limit. The CPU time of the same work moves with the machine's load: 0e1ad51 and b58efe3,
the same code, read 199.5 and 183.2 CPU-minutes on 8 cores, and 153.3 on 2 cores (2cc6145), as 8 runs side by side
cost each other CPU time. The run of e08bcf1, with the trim, sense and wire2x benches, read 157.6 CPU-minutes, and
the run of 9ad17ca, with four faults, 164.4 (on 2 cores 168.4 CPU-minutes in 1 h 27 min 7 s), under the 190 that
keeps a 2-core machine within 100 minutes; the same code on 2 cores (3b8477e, documents changed since) took 1 h 23
min 53 s and 161.1 CPU-minutes, with every figure the same as on 8 cores. The runs of 8e51c4b and 5144ea5 read
126.7 and 119.2 CPU-minutes; the lane change saves ~10% of a lane corner (1,074 against 1,198 CPU-s at tt, both
versions side by side), and the rest of the drop is the machine: the model bench, whose code did not change, took
175-187 CPU-s a corner in it against 274-327 in the runs of b58efe3 and 0e1ad51. A lane corner is inside the 15
CPU-minutes aimed at in the run of bb053fe (747-853 CPU-s; 886-996 in the run of 2934323 with the gate-switched
mirror DAC; 1,074 at tt beside a second lane and flow runs, and more when 8 benches share the machine); ~1,090
instances at ~3.05 Newton iterations on each of 26,760 time points (the step sits at its 1.2 ps maximum throughout)
set it, and a static instance (a DAC's switch or bias device) costs as much as a switching one, since ngspice
evaluates every OSDI instance at every iteration. The flow costs ~21-24 CPU-minutes run alone (detailed routing
17-19; five trials of other settings, none cheaper, in doc/design_notes.rst), more in CI; a driver corner ~1.6 (97
CPU-s at slow, run alone), a model corner ~3 (175-187 CPU-s in the run of 8e51c4b); the logic bench took 101 s wall
in that run (three Icarus workers) and its fault run 88 s.

Notes on the runs
-----------------

What single runs showed beyond the table, newest first.

44ec1d1: 98.5 CPU-minutes against 250.3 for 9c04e98 the day before; the same benches on unchanged code read ~3x
less CPU on that day's machine (the model bench of 2a27b53 at tt 94 CPU-s alone against 285 in the run of 9c04e98),
so the drop is the machine's, not the design's. Per corner (tt / slow / slow_lowr / fast): lane 355 / 332 / 328 /
375 CPU-s, trim 335 / 318 / 317 / 464, driver 86 / 85 / 84 / 129, model 88 / 92 / 85 / 96, sense 55 / 54 / 52 / 56;
wire2x 189 / 53 at slow / slow_lowr. The faults' benches alone on the same machine: model at tt 85 CPU-s and sense
at tt 51 (their fault runs), the logic bench 124 and flow-pins 52 (/usr/bin/time, 44ec1d1): ~5.2 CPU-minutes for
the four, ~7.3 with the trim-polarity fault's logic rerun.

9c04e98: the trim bench at fast also read range 10.54 ps (10.53 in the run of c2c727b) and pulse-width distortion
0.436 ps (0.431), six trimmed codes moved by one, in 1,164 CPU-s (806); the other benches read 0-25% above their
figures in the run of c2c727b an hour before on the same code (the model 285-307 against 224-245 CPU-s), the
machine's variation.

c2c727b: the two misses read sense_sensitivity 0.663 / 0.674 mV/ps at slow_lowr / fast and eye_height_long_1e12
22.56 mV at slow_lowr; the faults eye_height_short_tt 94.9 mV, sense_offset_tt 3 mV, logic_failures 10 and 42 pins
off their edge; every figure as in the run of 4c7198c within the trim's 0.01 ps, and the trim rows at fast met
(ui_error_trimmed 0.639 ps, range 10.53 ps). Bench CPU a corner (tt / slow / slow_lowr / fast): lane 813 / 729 /
739 / 833, trim 770 / 762 / 735 / 806, driver 211 / 200 / 202 / 320, model 226 / 230 / 224 / 245, sense 129 / 126 /
126 / 125, wire2x 453 / 141 at slow / slow_lowr, flow 2,842 CPU-s in 27.6 min. The same code but for the three cuts
read 25-45% more a bench in the run of 4c7198c the day before, so most of the drop is the machine's; still past the
190 CPU-minutes: the trim bench ~19 and the flow ~22 CPU-minutes past their shares (signoff/pending ci_cpu_budget).

a8ad40c: the three misses read sense_sensitivity 0.677 / 0.683 mV/ps at slow_lowr / fast, eye_height_long_1e12
29.995 mV at slow_lowr and deemphasis_off_tt_fast +0.81 / +0.70 dB. The run before it, of 19e8899, was stopped in
its flow, unfinished: tests/faults/lms_sign.patch no longer applied to the settle test's ss_lms.sv
(doc/design_notes.rst, Faults).

8dc3a45: the model fault no longer crashes; the lane, trim, sense and driver figures are those of 5ff20d3, the
flow's those of make flow on 57d10c2; the statistical eye reads 37.3 / 19.1 / 24.1 / 32.4 mV and 0.490 / 0.325 /
0.440 / 0.492 UI at tt / slow / slow_lowr / fast; the CPU stands past its budget (signoff/pending ci_cpu_budget).

5ff20d3: bench CPU a corner: lane 1,543-1,786 CPU-s, trim 915-973, driver 287-410, model 319-349, sense 143-150,
wire2x 578 at slow; the unchanged lane code read 747-853 in the run of bb053fe, so the machine gave about twice the
CPU-seconds for the same work.

bb053fe met 45 of 45 rows. 80689c1, the same code, read 133.4 CPU-minutes against bb053fe's 151.3: the drop is the
machine's.

2d120b4: the 12 CPU-minutes under 2934323 are the machine's, as the code is the same.

2934323: the lane (951 / 886 / 910 / 996 CPU-s) stood under its 15 CPU-minutes at slow alone; the lane and the trim
bench stood over their 15 and 6 at three corners by 1-11%; not cut.

9ad17ca: the faults' ~19-22 CPU-minutes were not cut. On 2 cores it read every figure as on 8 cores; its faults
took 637 s there, against 327 s for the two faults of the 2-core run of 3b8477e.

056a4b4 (the trim sense-model settings in one place, the lane calling train_trim itself) read every figure as the
run of e08bcf1.

e08bcf1 left open deemphasis_max_worst_seed (pending) and the sensitivity goal ('tool:' pending);
wire2x_eye_height_long read 44.17 / 44.85 mV and wire2x_ui_error_trimmed 1.095 ps (stretch rows, met).

e88022a: the spec rows were all met but deemphasis_max_worst_seed (pending) and the faults caught (2 of 2, 85 s);
its two failures, the sensitivity goal that signoff could not see and the wire2x bench on signoff's include-only
netlist, are in doc/design_notes.rst.

8e51c4b: lane widths 0.783 / 0.635 / 0.683 / 0.592 UI at tt / slow / slow_lowr / fast, 0 errors over 448 bits at
every corner. Beside the model bench's figures (CPU by bench), four runs of flow/run.sh on the machine that day
read 1,281-1,437 CPU-s against 2,284 CPU-s for one flow bench run of the earlier version beside other work: more of
the drop is the machine's.

e25de1e: the model bench took 302-327 CPU-s a corner (183.0 CPU-minutes in all against 202.6 for 213a3b8).

d19de96 to c5295c9: 272.2 CPU-minutes for d19de96 on 8 cores, 271.5 and 266.0 for 9a6b16c and c5295c9 on 6 cores
(taskset), and 249.8 for 9a6b16c on 2 cores (taskset -c 0,1; 2 h 9 min 39 s wall, past CI's 120-minute limit, same
figures), against 197.7 for 199d83a on the earlier machine, with the lanes ~10% and the flow and model benches
1.5-2x dearer; the cause, as far as measured, is the machine (the same flow run alone took 19.0 minutes on 2 cores
on that machine against ~13 on the earlier one, the lane at tt 35.3 CPU-minutes at 1 ps against 34.0); the lanes'
~34-38 CPU-minutes each stay the larger part either way (open: the lane's 15 CPU-minutes a corner).

Figures of earlier runs once quoted in the datasheet
----------------------------------------------------

History and run-by-run comparisons once in the datasheet, kept verbatim by the datasheet section they sat in. A comment
line before a passage names the sentence it belonged to; the current figure of that sentence stays in the
datasheet.

Blocks
~~~~~~

.. cmlmux4 row; the datasheet now gives the driver table's 29.53 ps (clean-clone CI run of 03211d1)

mux edge 29.7 ps at slow

Driver
~~~~~~

.. after "The OFF-side share of the main pair is its OFF device's channel current (ids)"

since the bench took the output path whole: the table's figures, read through 0 V sources on the pair's drains,
carry the drains' displacement current at the UI centres (0.3353% at tt in the CI run of 9c04e98, 0.02878% on
the channel; driver bench at tt on ed532e0, every other figure the same).

Other block figures
~~~~~~~~~~~~~~~~~~~

.. the serializer figures from make serializer on bd85d5f (its circuits unchanged since ...)

at tt every figure the same on f7c23f2

.. the clkpre figures from make clkpre on e806c5f (...)

before,
as recorded in 18286c7 on the earlier mux, the range read 17.8 / 24.9 / 19.1 / 11.2 ps

Mismatch
~~~~~~~~

.. the DAC bench's runs; the datasheet keeps the runs, the fast point's restart, the CPU figures and the phase
   margin, reworded

The DAC bench (``make dac
JOBS=2 CORNER=C``, the circuit of bb053fe; re-run on the present DAC, idac5 as the side DAC, on 2731fc8 at tt and
slow_lowr, on cfe3050 at slow and at fast on 50b0cd0's DAC bench (a development run before it; the nominal point at 0.3 V, code 10, that
found no operating point from zero there runs again from code 9's solution and reads 1.0001 mA; 2,283 CPU-s,
20 min wall on 2 cores), schematic, ~1,830-1,870 CPU-s a corner: every figure below the same to its last digit
shown; loop phase margin at fast 62.96 degrees at least)

.. after the DAC's nominal error and its leakage at code 1

The earlier
DACs (gate-switched mirror: +55.7% at slow, sigma 12.0%, non-monotonic; a triode-bit DAC; four-high stacks)
are in doc/design_notes.rst.

.. the output stage's |Zout| at slow (make outstage CORNER=slow on e21eaf4); its figures now stand under
   "Other block figures", the reason for the low-frequency figure kept there

Below 100 MHz
that is about a third of what bench gates 0.35 V apart gave (1,493 / 415 Ω at 1 / 10 MHz on 6dafd1b):

The capacitor on the cascode's source costs part of the 1 GHz figure: without it 129 / 311 Ω (bench
gates); the gate-switched mirror read 133 / 317 Ω.

Phase trim (mismatch)
~~~~~~~~~~~~~~~~~~~~~

.. end of the bench paragraph, after "the loop trims ph0 against ph2, ph1 and ph3 against ph0 and ph2, and ph1
   against ph3 (doc/logic.rst)"

With ph0 held as the reference (the CI run of dfa2dfd) 3 of 10 fast runs flagged fail: ph2 alone needed 10 ps plus its offsets.

Sense path (mismatch)
~~~~~~~~~~~~~~~~~~~~~

.. after "Run: the sense bench and (the pattern offsets) the model bench in CI, schematic."; the present
   sensitivity figures are in the sense table (clean-clone CI run of 03211d1)

Before the calibrated termination the
pads sat at 40 Ω where R runs 20% low and the row missed at slow_lowr and fast (0.663 / 0.674 mV/ps, clean-clone
CI run of e32996e); with it and main at 60 slow_lowr read 0.7416, at 63 0.7765 (fast 0.7926; development runs
of the sense bench, doc/design_notes.rst).

Channels (channel model)
~~~~~~~~~~~~~~~~~~~~~~~~

.. the channel figures against the analytic target, from benches/channel.py in the clean-clone CI run of 9c04e98

the same on
2a27b53

Lane
~~~~

.. the bench's run, named before its table; the table is generated from the clean-clone CI run of 03211d1, which
   the datasheet now names

Run: the lane bench in CI (the clean-clone
CI run of 9677b27), schematic;

Model of each corner
~~~~~~~~~~~~~~~~~~~~

.. the bench's run, named before its table; the table is generated from the clean-clone CI run of 03211d1, which
   the datasheet now names

Model figures; run: the model bench
in CI (the clean-clone CI run of 9677b27).

.. limits of the model: the transistor check at slow on 490c8d0

every other model figure at slow as in the clean-clone CI run of 9c04e98

on b58efe3 with the gate-switched mirror DAC: 21.4%, 7.7 mV rms, 2.3%

.. model_agreement; the datasheet now gives the lane table's 0.93 / 1.82 / 0.10 / 5.89% (clean-clone CI run of
   03211d1)

model_agreement reads 0.93 / 2.39 / 0.10 / 5.89% at tt /
slow / slow_lowr / fast (limit 20; the clean-clone CI run of 9677b27).

Statistical eye at 1e-12
~~~~~~~~~~~~~~~~~~~~~~~~

.. the runs of the section's bounds and term-by-term figures (the model bench at tt and slow on 7175d27); the
   datasheet now names the mux and DAC they were not run on

worktree runs, not CI, before the 105 Ω mux
and idac5

IBIS-AMI model
~~~~~~~~~~~~~~

.. Against the transistors, after the kit's 2.5% shortfall at slow and its cause

three attempts are in doc/design_notes.rst.

Logic
~~~~~

.. before the logic table

The bench's counts now:

.. the flow paragraph, after "the pin floorplan of ``flow/pins.tcl``": the run of its 30.1 minutes, named twice, now
   named once

the flow bench in the clean-clone CI run of 9c04e98

.. the word's window after clk_word; the datasheet now gives the third ph0 edge after clk_word rises, 535-540 ps
   after it

(ser5 takes it at 600 ps;
