Design notes
============

Each design failure met while building the slice: what failed, its cause, its fix. Figures are from schematic runs
(ngspice, transistor netlists) of the named bench unless a line says otherwise. Notes are grouped by block, in the
order met inside a section; the clean-clone CI runs themselves are in doc/ci_runs.rst.

- `Channel and link`_: the channel ladders, their fit, the aggressor lines
- `Serializer and flops`_: dff, tapalign, div5, ser5, the serializer bench
- `Clock predriver`_: clkpre and its trim cells
- `CML mux`_: cmlmux4
- `Tap DAC`_: idac, idac5, mismatch, the regulation loop, the dac bench
- `Output stage and code cap`_: outsw, Zout, headroom, the code cap
- `De-emphasis and the tail's dip`_: deemphasis_off and the first bit after a transition
- `Driver bench`_: operating points, seeds, sources, CPU
- `Termination calibration`_: term_leg, termrep, termcal, the term bench
- `Sense path`_: rcavg, azpre, StrongARM, the sense bench, sense_sensitivity
- `Phase trim loop`_: trim_loop and trim_cases
- `Phase trim bench`_: the trim bench, its calibration patterns and sense model
- `Tap training`_: ss_lms, its settle test, lms_cases
- `Logic and logic bench`_: prbs_chk, tx_logic, top_cases, the cocotb harness
- `Logic flow`_: OpenROAD on asap7, timing of the RTL, pins
- `Link model`_: the corner model, its block decks, the statistical eye
- `Sampling instant and CDR`_: the far end's instant, the tracking CDR
- `Long-channel eye`_: eye_height_long_1e12 and the attempts on it
- `Lane bench`_: the transistor lane: settings, window, cost
- `Slice modes and the minimal deck`_: reset, idle, power-down, the integrator's deck
- `IBIS-AMI kit`_: the .ibs tables and the AMI filter
- `Faults`_: the planted faults
- `Measurement and Python code`_: measure, the slice netlist, the mismatch pass, packaging
- `CI cost and signoff`_: signoff's goals, the machine's CPU

Channel and link
----------------

- channel: a 1 ns ladder holding all of the long channel's skin R had \|Zin\| 21% off 50 ohm at 110 MHz (the
  continuous 5.7 ns line itself 10.5% at 20 MHz); cause: R/(wL) of the compressed ladder is 5.7x the line's, plus
  the skin reactance X = R; fix: low-frequency skin blocks split half in series, half as their Heaviside duals (R'
  = Z0^2/R, C' = L/Z0^2) to ground, which keeps Z0 and leaves exp(-gamma l) unchanged.
- channel: plain 4 ps LC cells: 0.57 rad phase error at 15 GHz over 1 ns, 2 ps cells still 0.14 rad; cause:
  lumped-ladder dispersion (w tau)^3/24 per cell; fix: first- and second-neighbour mutual inductance (M1 = 0.1, M2
  = -1/240 of the cell L) cancels it to sixth order, so 6 ps cells hold phase to 30 GHz.
- channel: first ladder (every skin and dielectric pole in every 12 ps station, 2100 unknowns a line) took 45 s a
  line for a 35 ns transient at 0.5 ps; cause: unknowns; fix: only the high-frequency poles in every station, the
  DC R and low-frequency skin poles in balanced lumps every 144 ps (a dual pair does not reflect, so the lumps need
  no Bragg-safe spacing).
- channel: pole residues fitted to ~0 (3e-15 ohm blocks) made the MNA solve garbage (197 dB loss); cause:
  ill-conditioning; fix: fixed corner sets with non-negative least squares and no block below its useful value.
- channel: the least-squares trim halved the cell L and C (ladder down to 0.55 ns, the rest moved to the T line);
  cause: a shorter cell has less lumped-loss error; fix: cell delay fixed, only the cell impedance trimmed.
- channel: short-channel pulse error 2.3% (limit 2%) with 15 ps edges; cause: the short target above 30 GHz still
  carries 2.6% of the pulse, where the fit did not reach, and the 1 ns ladder's trapezoidal phase warping at 0.5 ps
  steps (about w^3 h^2 tau / 12, 0.14 rad at 30 GHz) adds ~1%; fix: fit extended to 45 GHz with a pulse-error term,
  and the test pulse takes the lane's 20 ps (0-100%) source edges.
- channel: long-channel pulse error 3.8% after a fit weighted on group delay alone; cause: the fit traded 0.16 dB
  of loss at 0.3-1 GHz (the pulse's long tail) for delay; fix: the fit minimises the pulse-error bound sum \|P (H -
  H_target)\| df directly, with the T line's delay chosen by it (0.3-0.6% after).
- channel: FEXT from the Python breakout model came out 0.2 dB off in ngspice (-29.8 dB for -30.0); cause: the
  model leaves out the round trips through the 5.7 ns channels and pads, a ~0.3 dB ripple near 10 GHz; fix: k_l
  trimmed on ngspice's whole link_long.
- channel: the calibration loop regenerated the netlists from a stale import of fitted_constants (Python caches
  modules); cause: import inside a function called repeatedly; fix: load the constants file from disk on each call.
- channel: the least-squares trim reaches the loss targets by moving loss from G into R above 10 GHz (long channel
  at 30 GHz: R about 1.5x, G about 0.45x the target's split; total loss within 0.15 dB); cause: the ladder's own
  loss excess at high frequency (a series R in a ladder loses 11% more at 30 GHz than spread along a line)
  corrected wherever was cheapest; fix: open: a refit that divides each pole fit by the ladder's excess and holds
  the trim to ~5% a residue (R ~ sqrt f and G ~ f within 15% to 10 GHz) was tried but is not in this version, whose
  lane and tap codes were run on the committed fit.
- channel: link_long costs the lane: a 35 ns transient of the link alone takes about 1-5 CPU-minutes, and ngspice
  keeps ~2 GB of node vectors for the whole lane; cause: 1 ns of 30 GHz ladder needs 168 coupled cells and 84 loss
  stations a line, six lines; fix: open: sparse lumps only so far; a .save of the probes is the next step for
  memory.
- aggressor transfer deck: its first form retyped link_long's 150 fF pad beside a bare line_long, a second copy of
  the generated netlist that a refit of the pads would have left behind; cause: link_long held the aggressors' pads
  inline; fix: channels/make_channels.py emits padded_line_long (and padded_line_short for the test), link_long is
  built of four of them, and txslice/aggressor.py takes its .ac of that subcircuit (same elements: the channel
  bench's figures and the line's transfer, 0.9843 at DC and -14.394 dB at 10 GHz, the same to every printed digit).

Serializer and flops
--------------------

- dff: clock pin driving the pass gates directly (ckp = clk, one local inverter for ckn) gave no faster clock-to-Q
  (47.5 vs 46 ps at slow) and a setup requirement of +20 ps; cause: for one stage after the edge only the one-fin
  NMOS of the master pass gate conducts while the keeper NMOS stack is already on, so the two fight; fix: kept the
  matched local ckn/ckp pair (setup about -4 ps, hold about +7 ps at slow).
- tapalign: output splitter with equal n/p fins in its inverter and pass gate left d and db crossing 5 ps apart (db
  late when d rises, early when d falls) at every corner; cause: the splitter inverter's rising output is slower
  than the pass gate's falling one and its falling output faster than the pass gate's rising one, and the 1-fin
  cross-coupled pair (tried up to 3 fins) does not pull them together; fix: P-heavy splitter inverter (main 3n/9p)
  and P-heavy pass gate (3n/6p), scaled per tap: within 2 ps at tt, slow and fast.
- tapalign: launching slot k on ph(k+3) leaves only 100 ps minus the launch path for mux setup against the bench
  phases, and the path (ph pin, clock buffer, dff, splitter, 10 fF output) measures 85-98 ps at slow, 51-58 ps at
  fast; a trial with slot k on ph(k+2) (pre slot 3 through a ph1-high latch) gave 40-50 ps of setup at the bench
  phases but would lose hold in the lane; cause: the muxes' windows come from clkpre, whose window edges lag the
  bench phases by 54-93 ps at tt, 71-127 ps at slow and 42-68 ps at fast over the trim range, so the mux hold is
  the launch path minus that lag with ph(k+2) (negative); fix: kept ph(k+3) as planned (against clkpre's windows at
  mid trim: 90-95 ps setup, 31-43 ps hold over tt, slow, fast), and the bench reports the mux margins against both
  the bench phases and clkpre's windows.
- serializer bench: with PRBS15 seed 0x2a5b, word bits w15 and w19 were 0 in all four words, so two ser5 D nodes
  never moved and the margin code had no crossing to measure (the bench stopped with an error, as it should);
  cause: four words give each bit position only four samples; fix: seed 0x9d, picked so every word bit changes at
  least once.
- div5, ser5, tapalign: same-edge (ph0 -> ph0) crossings had 26-30 ps of hold at fast with two plain 1-fin
  inverters (div5 ring) or the two NANDs of the ser5 mux as the only padding; cause: clock-to-Q is ~24 ps at fast
  and a 1-fin inverter adds only ~4 ps; fix: two stacked 1-fin inverters on every same-edge path (div5 ring, d0 and
  load; ser5 shift input; tapalign ph0 inputs): worst hold at fast 25.9 -> 34.5 ps, 45.6 ps at tt.
- serializer: hold padding by load, a 1-fin flop output into 3-4 fF, gave 28-32 ps of hold at fast, but at slow
  div5 divided by 6 (its NOR path took over 200 ps) and the ser5 hand-over setup fell to 8.5 ps; cause: a weak
  driver into a few fF is about 5x slower at slow than at fast; fix: dffh flops (a stacked 1-fin output) plus 1 fF
  in ser5, and in div5 the ring held in alternating polarity with one stacked inverter a crossing.
- tapalign: the first dffc (complementary outputs) crossed d and db 7-11 ps apart at slow; cause: the slave NMOS
  opens one inverter before its PMOS, and the q side's charge sharing on mb delays mbb; fix: N-heavy outputs and
  mbinv >= minv: within 1.2 ps at every corner (serializer bench).
- tapalign: with the dynamic flop (launch path ~50 ps at slow against 85-98 ps), launching slot k on ph(k+3) would
  leave ~0 ps of mux hold against clkpre's windows (an estimate from the measured launch path, not simulated); fix:
  finals launched on ph(k) with the tap-stream sources re-derived: every crossing 100 or 150 ps, none on the same
  edge, no padding; mux setup/hold against clkpre's windows 69.8-98.2 / 44.0-72.9 ps over the corners.
- lane: with the dynamic flops the operating point failed at fast, .nodeset too; cause: floating dynamic slave
  nodes, and div5's NOR closing an inverting loop through the slaves' leakage; fix: keepers on the div5 flops
  (dffk) and a .ic on every dynamic slave node inside the cells (a bench's own later .ic still wins).
- serializer bench: the d/db pair skew read 399 ps from a crossing 1 ps before the end of the run, and the load
  edge after the last word was judged as a shift edge; fix: crossings in the last quarter frame skipped, and that
  edge counted as a hand-over edge (tests/test_serializer.py; the old bench fails two of the tests).
- serializer: each of the 46 flops made its own ckn with a 1-fin inverter, 92 of the lane's 1,236 BSIM-CMG
  instances (serializer 772); cause: the flops took clk alone; fix: clkbufc, the clock buffer with a ckn output (an
  nfb-fin inverter on y) for each flop group, and clk and ckn as flop pins: serializer 698, lane 1,162 (flattened
  count of slice_netlist). With nfb as the local inverters' fins (5, 4, 7/5/9/5) the shared ckn lagged clk by
  4.9-6.4 ps at slow against 6.6-9.7 ps, and the d/db skew read 1.9 ps at slow (post1: q falls early against qb
  rising), 0.9 at fast; at 3, 3, 4/3/5/3 fins the lag is 5.5-7.9 ps at slow (less overlap than before, no new
  race); post1 at no=10 over-corrected (1.9 ps, the other edge). Serializer bench (python3 benches/serializer.py
  --corner C), before (a8f46b3) / after, tt, slow, slow_lowr, fast: errors 0/320 at every corner both; crossing
  setup 73.8/74.1, 65.8/66.6, 65.8/66.6, 78.1/78.2 ps; crossing hold 43.2/43.0, 62.2/60.8, 62.2/60.8, 30.8/30.3 ps;
  mux setup against clkpre's windows 82.3/83.0, 98.2/99.5, 86.8/88.1, 69.8/70.3 ps, hold 60.6/60.0, 44.0/42.8,
  55.4/54.2, 72.9/72.5 ps; against the bench phases setup 9.6/10.3, -1.7/-0.4, -1.7/-0.4, 16.1/16.5 ps, hold
  135.6/135.0, -50.0/-49.9, -50.0/-49.9, 129.3/129.0 ps (informative: the muxes see clkpre's windows); word setup
  140.3/140.4, 116.4/116.8, 116.4/116.8, 153.4/153.5 ps, hold 492.4/492.3, 509.6/509.3, 509.6/509.3, 482.8/482.8
  ps; d/db skew 1.0/1.2, 1.2/1.4, 1.2/1.4, 1.1/1.2 ps (worst post1 at slow, main at fast); power 0.344/0.319,
  0.296/0.272, 0.296/0.272, 0.418/0.393 mW; 285-313 CPU-s a corner after.
- tx_slice: a plain operating point of the slice (no .ic, no rshunt, static word, phases at 0 V) failed after
  gmin, source stepping and the transient start (5 min, NaN everywhere) while the serializer, clock and output paths
  each solved alone; cause: every dynamic flop's storage node (m with the clock high, s with it low: ~50 flops)
  floats at DC, held only by junction gmin, and the whole slice's Newton ran away on them; fix: rst_n, which stops
  every flop group's clock through its clkbufc (first stage a NAND with rst_n) and pulls each slave node s high
  (dffc's sb low) with a 1-fin device that nothing fights with clk low (2 fins in dffk, against its keeper);
  the cells' .ic lines went. The slice's operating point then solves in ~6 CPU-s at tt (the slice_modes bench);
  with the phases high at the operating point it still failed in the runs made at tt (open: start the phases low).
- tx_slice reset: in reset with the clocks running, a reset pull on every m and s fought any flop whose input
  disagreed with it (tapalign's post2 slots 1 and 3 take pre's complement, div5's ring alternates polarity), and
  a polarity variant of each cell would have been needed; cause: a fixed reset state that is not a fixed point of
  the running clocks; fix: the reset stops the clocks instead, so the masters follow their inputs and only the
  held slaves are set: one polarity for every flop, no contention (the serializer bench at tt reads 74.1 / 44.4 ps
  of crossing setup / hold against 74.1 / 43.0 before, the word hand-over 138.5 / 494.2 against 140.4 / 492.3).

Clock predriver
---------------

- clkpre: first cut (one switch and one 0.15 fF wire load per trim bit, 0.2 fF unit, 2 kohm) stepped 1.19 ps at
  code 63->64 against a 0.31 ps mean at tt; cause: the wire load and switch junction on each bit's bottom-plate net
  did not scale with the bit, so the off-state residue (unit in series with wire + junction) was proportionally
  larger on the LSBs and the six LSBs summed to less than the MSB; fix: each bit modelled as 2^i unit cells, its
  net carrying 2^i x 0.15 fF, so the residue stays binary.
- clkpre: with per-unit wire load, 0.2 fF units lost half their swing to the residue and the mid node's base delay
  grew; at slow, codes 126-127 never crossed the first buffer's threshold before ph_in reset the node (ph0 stayed
  high, meas failed); cause: 2 kohm x (~20 fF of off-state residue + trim caps) put the trimmed edge ~100 ps after
  its input edge, past the 100 ps half period, and a 4p/3n first buffer switched late on the slow ramp; fix: 0.6 fF
  units (residue 25%) with 0.66 kohm for the same step, 6p/8n low-threshold first buffer; slow code 127 now ~122
  ps.
- clkpre: phb rose 5.9 ps before ph fell at tt; cause: the transmission-gate branch (20n/28p) of the splitter was
  faster than the inverter branch; fix: TG 8n/11p, skew now within +-1.5 ps over codes and corners.
- clkpre: step 0.52 ps at slow with 0.8 kohm (limit 0.5); cause: slow/fast delay-per-cap spread is ~2.3x (rscale x
  cscale 1.44/0.64 plus PMOS), so the window between the slow step limit and the fast range limit is narrow; fix:
  0.66 kohm: slow ~0.42 ps, fast range ~11 ps.
- clkpre bench: first bench clocks used a pulse delay of -7.5 ps for ph0; the transient operating point failed
  (timestep too small); cause: negative pulse delay; fix: all phases shifted by +50 ps.
- clkpre bench: with phases 1-3 from bench pulses (one 70 ps delay for both edges) the code-0 ph/phb skew read -2.1
  ps against +0.6 ps with real neighbours; cause: a real clkpre's untrimmed rising edge leads its falling edge by
  12-32 ps, and the neighbours' edges couple into phase 0's load through the mux outputs; fix: phases 1-3 from real
  clkpre at code 64 (the four muxes stay one size-8 cmlmux4, an exact equivalent with equal data).
- clkpre bench: the trim sweep measured the first falling edge after the operating point, taking the strong reset
  of mid to make it periodic; at slow it read code 127 3.2 ps late and the range 27.4 ps against 24.9 ps a cycle
  later; cause: the first cycle starts from the DC state, and the off units' floating bottom plates settle over
  several cycles (0.5, 0.2, 0.1 ps a cycle at code 64); fix: measure the second falling edge (within ~0.3 ps of the
  fifth, steps within ~0.05 ps), at about 1.6x the run time.
- clkpre, trim range at fast against the step at slow (trim sweep of benches/trim.py, nominal, seed 0, slow / fast,
  dev/trim_seeds.py on trial netlists): the ideal-C trim read step_max 0.465 ps at slow (mean 0.416) and range
  11.19 ps at fast (mean 0.181, seed 1 10.51 against the 12.66 that 10 ps plus its 2.16 ps predriver offset and 0.5
  ps need); cause: the step's slow/fast ratio is 2.3 (rscale x cscale 1.44 / 0.64). Missed attempts: (1) a higher
  first-buffer trip point (Nb1 12p/4n, 0.5 kohm) put the ratio at 2.49, 10p/5n at 2.40, and a lower one (3p/12n) at
  2.23: the trip point moves the ratio by a few per cent, not the 30% needed; (2) PMOS gate caps alone (gate on
  mid, source/drain driven to vdd or vss, 6 fins a cell, no ideal part) gave a ratio of 1.0 (0.153 / 0.154 ps) but
  the code-64 delay at slow fell from 98.0 to 74.5 ps (fast 52.2), and with 12 fins a cell the fast delay rose to
  70.2 ps; (3) the hybrid cell (0.3 fF ideal + 6-fin PMOS cap) with 1-fin inverters for the low bits read step_max
  0.596 and step_min 0.055 ps at slow in the sweep, the same at 1 ps and 0.5 ps time steps and gone with every code
  held two frames (0.365 / 0.273); cause: tb and tg settled too slowly at slow for the 50 ps between a code change
  and the next input edge; fix: inverter 1 fin and driver 2 fins a cell: 0.370 / 0.230 ps at slow, 13.66 ps of
  range at fast (6 fins a cell); (4) with 7 fins a cell and each bit's PMOS cap one device (one threshold offset a
  bit), seeds 1-2 at fast read range 14.19 / 14.26 ps (needs 13.47 / 12.68) but step_max 0.394 / 0.467 and step_min
  0.070 / 0.088 ps, all at 63->64; cause: the gate cap over the ramp moves with the device's threshold, and one
  offset on the 64-cell MSB against six others on the LSBs is a large DNL; fix: each bit's cap as 2^i one-cell
  instances (m=2^i, one offset each, as unit cells are), 182 instances a clkpre under mismatch (27 before). With it
  (trim sweep, seeds 1-2, dev/trim_seeds.py): fast range 14.19 ps (seed 1 needs 13.07), step 0.157-0.325 ps; slow
  step 0.201-0.422 ps, range 18.34 ps. Not adopted: the code-64 delay grew by ~7 ps at slow (seed 1 ph0 93.9 ->
  100.7 ps) and ~13 ps at fast (50.8 -> 64.1 ps), the PMOS caps' off-state residue; the characterisation costs ~2x
  its CPU (760 instances a deck, 280 before); seeds 3-5, tt, slow_lowr and the clkpre bench not run on it; the lane
  would carry 140 more device lines (4 x 35) and the trim bench over twice the instances in its sweeps, past both
  benches' CPU budgets, and the later delay was not checked against tapalign's margins. The adopted clkpre is the
  ideal-C cell: with it the trim bench at fast (96fe766) flags 3 of 10 runs (seeds 1, 2 and 4 with 55/55/45/45, ph2
  at code 0), row trim_fails pending. Next: that cell with its delay brought back (a fixed ideal capacitor less, a
  lower R), or ph0 trimmed against ph2 as ph1 is against ph3, which halves the range a 10 ps spacing error needs
  (an architecture change).
- clkpre idle gate (idle_n): the NAND at s2 first drew two 28-fin NMOS in series for the 14-fin inverter; the trim
  step read 0.3135 / 0.2805 ps at tt against 0.299 / 0.272 and the range 18.32 ps against 17.71 (clkpre bench at
  tt, a development run), with the trim bench's worst seed at slow already 0.4903 of the 0.5 ps row; cause: the
  28-fin gate on s1 (14 fin-gates more on the first buffer after the trim node) slows s1 and so the delay's slope
  against the trim caps; fix: the input NMOS kept at 14 fins over a 56-fin foot on the static en: 0.299 / 0.272,
  17.71 ps at tt and 0.445 / 0.346, 24.6 ps at slow, the figures before the gate (clkpre bench, development runs).
- clkpre idle gate, its second sizing in the clean-clone CI run of 8476918: exit 1 on two rows met before:
  training_words_total 21,034 at fast (20,000; the trim under the 55/45/55/45 error set took a third sweep, 17,175
  words against 10,592, with a clkpre delay 0.058 ps longer and a slope 0.02% lower at fast in the model's blocks)
  and ami_eye_agreement 5.23% at slow (5%; 4.9963 before, with the kit remade from those blocks); cause: any
  device in the clock path moves the model and the kit, and both rows sat near their limits; fix: the idle gate left
  the clock path (clkpre as before) for tapalign, whose clocks stop and whose 16 pairs go both low with idle_n
  low, so no mux stack conducts; the model's blocks use bench stream sources and are the runs of before.

CML mux
-------

- cmlmux4: first cut (phb(k-1) top, ph(k) middle, data bottom, 100 fins/unit each) left ~100 mV dips on the high
  output at the four window openings after each transition, and deemphasis_off read -0.52 dB at slow (limit +-0.5)
  with the first idac; cause: a branch that had conducted opens with its data off and shares its discharged stack
  nodes with the output, and through the outsw tail the dips moved the main pad current by up to ~1 mA; fix: Npre,
  a 4-fin/unit NMOS from vdd gated by phb(k), recharges the upper stack node while ph(k) is low: dips halved, slow
  mux swing 355 -> 367 mV and edge 39.8 -> 37.2 ps against the same output stage (deemphasis_off itself moved only
  +0.16 dB; the rest of the change came with the later idac: `De-emphasis and the tail's dip`_).
- cmlmux4: tried 84-fin clock devices over a 160-fin data device (same DC swing, 16% less output cap); cause of
  failure: the larger lower stack node doubled the charge-sharing dips; fix: reverted to 100/100/100 with the
  precharge device.
- cmlmux4's clamp, pulse-width distortion: with the clamp as one device a side (1aa10ba) the trim bench at slow
  (``python3 benches/trim.py --corner slow``, 775 CPU-s) read ui_error_trimmed 1.762 ps against 1.5 (1.208 in the
  CI run of 5ff20d3, 1.007 on a121b2f) and a pulse-width distortion of 1.593 ps (0.73), ones longer than zeros in
  four of five seeds; at fast 0.967 ps, range 10.48 ps, distortion 0.872 ps (0.22; 826 CPU-s); cause: the clamp's
  offset moves its side's low level one for one, where the stack's offsets, in triode under a load, moved it a
  fraction, so one 512-fin device's 10 mV (main) skews rising against falling edges, as outsw's single devices did;
  fix: unit devices whose offsets average. 8 of 16 fins a size unit (b3d1530): 1.016 ps and 0.848 ps at slow (1,351
  CPU-s: 128 instances more a mux under mismatch), but the driver bench's DC deck found no operating point at tt
  and slow_lowr (state 2, gmin stepping failed on the mux nodes; the nominal transient is unchanged, m=N being one
  device line); 4 of 32 fins (310de2f): the DC deck solves at every corner in 6-8 s, the trim bench at slow reads
  ui_error_trimmed 1.017 ps, distortion 0.850 ps, range 22.99 ps, step max 0.4903 ps, untrimmed 9.81 ps, 0 trim
  fails (1,018 CPU-s), and the driver's and model's figures are 1aa10ba's (the worst seeds within 0.1 mVppd); at
  slow_lowr the trim bench reads 1.020 ps, distortion 0.83 ps (0.81 in the CI run of 5ff20d3), range 17.47 ps,
  untrimmed 8.80 ps, 0 trim fails (757 CPU-s); the trim bench at tt and fast not run on 310de2f, the lane and sense
  benches not run on the clamped mux.

Tap DAC
-------

- idac: plain and stacked (2-4 high) NMOS mirrors read 10-25% low at a 0.15 V tail and rise 6-17% by 0.5 V; cause:
  20 nm devices are not saturated at 0.15 V and DIBL gives ~0.3/V of output conductance; fix: gate-switched mirror
  under a regulated cascode whose OTA holds the mirror drains at the reference stack's drain voltage.
- idac: first OTA (single-stage PMOS pair, 1-fin NMOS diode loads) left the mirror drains 20 mV below the reference
  and the DAC 22% low; cause: the diode loads sat at 0.35 V, above the pair's common source less Vdsat, so the pair
  ran in triode with a gain of ~13; fix: wide (16-fin) weak-inversion loads, fewer pair fins for a higher Vsg, and
  a second gain stage.
- idac: two-stage OTA with single 20 nm loads reached a gain of only ~30 and the DAC read 4% low at slow, 0.15 V;
  cause: DIBL limits one device's gain to ~6; fix: two-high stacked loads and current sources in both stages.
- idac: at slow with a 0.15 V tail the cascode gate railed at 0.59 V and the DAC read 2.4% low; cause: 1000-fin
  cascode could not pass 6 mA with 60 mV across it; fix: 1400 fins and a reference stack that puts the mirror
  drains at 87 mV instead of 95 mV.
- idac: the regulated cascode held DC within 0.3%, but in the 20 Gb/s bench at slow the main tail current's 100 ps
  averages swung 5.73-6.04 mA with data; cause: transition-dense stretches pull the tail's mean down 20-45 mV, and
  above the OTA loop bandwidth the 100 fF on the cascode gate let Cgd couple the tail onto it (output conductance
  ~1.2/V x I at 100 MHz-1 GHz) while the mirror, at 0.087 V on its drains, was soft; fix: 1 pF x unit on the
  cascode gate, mirror drains raised to 0.09-0.12 V (10x wider top reference device) and a 1500-fin x unit cascode:
  ~0.3-0.6/V x I, the mirror drains move <=5 mV (~1% of the current).
- idac: from code 0 the current took ~300 ns to settle at slow; cause: the OTA's 3 uA second stage slewed the
  cascode gate's 2.5 pF up from the rail; fix: second stage at ~25 uA (8x): ~150 ns to 1% from code 0; steps
  between non-zero codes settle in 1-5 ns (major carry) and up to ~55 ns for a half-scale step.
- idac under mismatch (the gate-switched mirror of this version): 40 DC copies with 10 mV sigma delvtrand on every
  device gave sigma = 19% (slow) and 25% (tt) of the main current at code 60, and one tt copy lost regulation
  (mirror drains at 3.8 mV against 87 mV); cause: the mirror at gm/Id ~12 /V moves a bit ~12% per 10 mV, with one
  device a bit, one reference device and a single-instance OTA; attempt 1 (not adopted): triode bits with the gate
  on the code pin (1.4% per 10 mV), four reference instances and an OTA with a 28-instance PMOS pair and resistor
  loads (79 devices, +25 a DAC): dac bench over 20 seeds, sigma at code 60 3.9 / 4.4 / 4.7 / 5.8% (slow, slow_lowr,
  tt, fast), worst seed +15.8 to +25.4% against the +-6% aimed at, every seed monotonic, none lost; rejected
  because its regulation loop settles at ~5 kHz, so a code step (the LMS moves codes every few tens of words) would
  take tens of microseconds to reach its current, and above 1 MHz the DAC is ~150 ohm at 6.3 mA against the
  mirror's 777 ohm at 1 MHz and 254 ohm at 10 MHz; the model bench's long-channel eye at slow read ~12 mV lower
  with it; what remains of its mismatch is the OTA's offset (4-5 mV sigma; 0.8-1.5% of current a mV at the
  0.055-0.10 V array drain): ~50 pair instances a side or another architecture would be needed; fix: open, the
  mirror stays and its mismatch rows stand in signoff/pending.
- idac attempt 1, steps inside it: a gate servo holding x at a fraction of vdd settled with the reference off (loop
  polarity), then could not lift the gate above 0.63 V at slow; diode OTA loads shunted by resistors gave a +30 mV
  systematic offset (the second stage's bias no longer tracked); an 8x second stage for a faster loop was limited
  by its 2-fin degenerated PMOS mirror (6.16 instead of 6.29 mA at code 63, slow); two parallel second-stage stacks
  gave sigma 4.05% against 4.2% over 80 copies (no gain).
- idac under mismatch, attempt 2 (not adopted): the reference's bottom device and every mirror bit as one-fin unit
  devices (nfin=1 m=N, 16 a 50 uA unit; nominally the same circuit: ngspice gives nfin=1 m=16 the current of
  nfin=16), each an instance with its own 10 mV (txslice/mismatch.py expands m=N into N devices). A scratch DC run
  at slow, tail 0.3 V, codes 1-63, 3 seeds only (a first look, not the 20-seed loop): main sigma 0.5-1.6% over the
  codes, worst -5.24% (code 1); side sigma 14-16%, worst -28.6%, every code of a seed moved alike; cause: the OTA's
  offset, x - xref = +42.9 / -56.6 / +8.6 mV on the side DAC (+7.2 / -2.4 / -11.1 mV on main) with the cascode gate
  inside its range, the mirror moving about 4.5% per 10 mV of it (side, seed 2: -26% at -57 mV); the OTA's
  single-instance pair and loads are what is left. Cost: 3,150 devices carry offsets in that deck, ~20 CPU-seconds
  an operating point (200 s a seed for 10 codes), so the driver bench's 5 DC seeds would cost ~17 CPU-minutes a
  corner against its 6, and the dac bench's 20 seeds of 192 points ~19 CPU-hours. Of that, ngspice's own counts
  (rusage, one seed, 10 codes): 4,485 Newton iterations against 5,594 for the nominal deck, so each operating point
  takes ~500 iterations from its zero start (gmin stepping) whatever the offsets, and an iteration costs ~31 ms at
  3,150 devices against ~0.7 ms; a start from the nominal solution would cut the first factor; fix: open.
  circuits/idac.sp keeps one device a bit; the m= expansion stays in txslice/mismatch.py with its tests. What is
  left to try: an OTA pair and loads of unit instances (about 16 a side for 2.5 mV), and a cheaper seed deck.
- dac bench, seeds from the nominal solution (make dac CORNER=slow, this machine): all 20 seeds ran (seed 9's
  operating point had failed at code 36 from zero), 452 s wall for the nominal and 3,840 seeded points against ~26
  minutes before; worst +55.7% (seed 9, side code 1, tail 0.5 V), sigma 12.0% at main code 60, smallest step -5.7
  LSB, 15 seeds flagged as lost regulation: the mirror DAC's mismatch as recorded above, unchanged.
- idac under mismatch, attempt 3 (built, commit 4e72890; not adopted, see the next note): the reference and every
  mirror bit as four-high same-gate stacks of unit instances, 32 a level per 50 uA (bit k of 2^k x unit fins, bit 5
  64 a level), so the reference and each bit carry 128 offsets (bit 5 256); the bottom two levels switch, the top
  two sit on the bias line; the reference's top diode as 32 one-fin devices; the OTA's pair (two-high, 64 a level),
  loads (128 a level), second stage and current sources as unit devices, at ~107 uA an OTA (was ~42); no hold
  capacitor on the bias line. A stack is one device of its fins over its height (a 32 x 4 stack reads the Vgs,
  gm/Id and drain sensitivity of 16 x 2 within 4%), so stacking multiplies offsets at a fixed density; it does not
  shield at 0.09-0.12 V of drain (4-6% per 10 mV of x - xref, slow-fast), hence the OTA's instances. dac bench,
  seeds 1-20: slow worst +4.28% (seed 15, main code 1, tail 0.5 V), sigma 1.15% at main code 60, smallest step 0.46
  LSB, none lost; fast -4.79% (seed 9, side code 1, 0.15 V), 1.52%, 0.23 LSB, none lost; tt -4.06% (seed 9, side
  code 1, 0.15 V), 1.37%, 0.34 LSB, none lost; slow_lowr not run (its DC is slow's: rscale and cscale reach only Rz
  and the capacitors); every seed monotonic; nominal within 1.14% (slow), 0.10% (tt), 0.06% (fast) of code x LSB
  for codes >= 4 over a 0.15-0.5 V tail. driver bench (5 seeds): slow launch 350.2 mVppd (worst seed 344.4),
  deemphasis_off -0.14 dB, deemphasis_max_worst_seed 15.72 dB (seed 1; was 9.69); slow_lowr launch 277.8 mVppd
  (worst seed 273.2), deemphasis_off +0.40 dB, deemphasis_max_worst_seed 17.73 dB (seed 1; was 11.63). outstage at
  slow: \|Zout\| at 1 GHz 114 ohm full scale, 284 ohm at the code cap (was 138.1 / 323.9). Code steps (scratch
  bench, main, 0.3 V tail, slow, to 1%): 31->32 12.6 ns, 32->31 9.4, 60->28 7.9, 28->60 19.8, 0->60 50 (the old
  mirror: 4.2 / 1.9 / 74 / 82 / 167). Steps on the way: a three-high stack of 24 a level left fast side code 1 at
  -5.9% in a spot check (seed 1); with a single top diode, seeds 7 and 14 at slow railed the cascode gate at a 0.15
  V tail and full code (that device's offset put xref 13 mV high, half the cascode's room); with 64 load instances
  a side the OTA's offset reached +6.6 mV (side, seed 10: +6.45% at fast), the loads, deeper in weak inversion than
  the pair, weighing most; the 200 fF bias-line capacitor put deemphasis_off at +0.50 dB at slow_lowr (+0.44 with
  50 fF, +0.40 without): x's moves reaching the bias line through the top levels' Cgd trim the first-bit overshoot,
  and cost \|Zout\| (313 / 294 / 284 ohm at the code cap). Cost: 79 device lines a DAC (was 54) and 1,972 instances
  under mismatch; the dac bench takes ~70 CPU-minutes a corner (was 7.5) after the mismatch pass went to once a
  seed, the driver bench ~12 (was 6). Off-state leakage at slow is 1.5 uA (main), +1.5% at code 1.
- idac attempt 3 in the lane and CI (clean-clone CI run of 0f8206b): SIGNOFF FAIL, as model_agreement at slow read
  21.81% (limit 20; 18.28% with the mirror DAC): the model's eye at slow fell from 58.49 to 54.84 mV while the
  transistor lane read 70.14 mV (71.58 before), 0 errors at every corner; the driver rows were met (worst seed
  344.5 / 273.3 mVppd and 15.72 / 17.73 dB at slow / slow_lowr); and the whole CI took 238.9 CPU-minutes, as its 79
  device lines a DAC add ~9% to the lane and ~22% to the output-path decks of the driver and model benches (216 of
  ~460 devices there were the DAC's), and the seeded driver decks carry 8,700 device lines each; cause of the
  model's drop: not found yet (without the bias-line hold capacitor the DAC current moves more with the tail, which
  the model's superposed tap edges may not carry); fix: not adopted, circuits/idac.sp keeps the mirror DAC and
  dac-mismatch stays pending (the dac bench at slow_lowr on attempt 3 was stopped after 16 of its 20 seeds when it
  was set aside; its nominal table matched slow's to six digits). Next: fewer nominal devices (one series switch a
  bit on a stack whose four levels sit on the bias line, with a replica in the reference, in place of the five
  switch devices a bit) and the model's agreement at slow with it.
- idac, lane cost: each bit's gate switch took five devices (an inverter for the complement, a transmission gate, a
  pull-down), 30 of the DAC's 54, so the lane's four DACs spent 120 BSIM-CMG instances on static codes, and a
  static instance costs a transistor bench as much as a switching one (scratch transient at tt, 5 ns at 1 ps: 20
  switching inverters 5.9 CPU-s, with 400 static inverters beside them 117.5 CPU-s); cause: the complement made
  inside the DAC, and a PMOS in a pass gate whose bias line sits at 0.2-0.35 V, where the NMOS alone conducts (Vgs
  >= 0.35 V); fix: the logic registers each code's complement on its own flops (tx_logic code_*_n; top_cases checks
  them inverted), and a bit switch is one NMOS pass and one NMOS pull-down: 36 devices a DAC, 72 fewer in the lane
  and in the driver's and model's output-path decks (txslice/slice.dac_code_ties and dac_code_nets,
  tests/test_slice.py). dac bench at slow (nominal table and seeds 1-2 only): every nominal point within 0.02% of
  before, largest error 0.88% against 2.41% (the old table's code 17 at a 0.15 V tail was an operating point 4%
  off, not seen now), seeds 1-2 the same to 0.01%. driver bench at slow: launch swing 346.9 against 348.3 mVppd,
  deemphasis_off -0.253 against -0.238 dB, deemphasis_max 16.13 against 16.06 dB, worst seed 9.748 against 9.682
  dB; its transient deck 93.9 against 111.9 s of ngspice analysis time (both decks side by side). outstage at slow:
  \|Zout\| at 1 GHz 132.7 / 316.6 ohm at full scale / the code cap, against 138.1 / 323.9. Flow with the 21
  complement outputs (benches/flow.py, one run beside others): 0 route violations, setup slack at slow 47.9 ps
  (94.6 before), hold 37.3 / 14.4 ps at slow / fast, 5,723 cells. Model bench at slow: the long channel trained to
  11/60/28/6 in 5,825 words (9/60/24/7 in 2,657 before; the edges moved by the switches' kick-back change the
  sign-sign path), eye_height_long 37.21 mV (37.05).
- idac under mismatch, attempt 4, tries on the way (scratch runs at slow unless named): (1) attempt 2's one-level
  unit mirror and two- or three-high same-gate stacks of units, judged from the fixed seeds' own offsets
  (txslice/mismatch.py's draw for every instance name, the mirror alone, one sensitivity a group, no OTA): worst
  12.5% (one level), 7.6-10.5% (two-high, 32 a level) and 6.1-7.3% (three-high, 48 a level) at fast; cause: at
  0.09-0.12 V of drain a 20 nm device moves 12 / 15 / 18% per 10 mV (slow / tt / fast) at 16 fins a 50 uA (25 at
  128 fins, slow, weak inversion), so a 50 uA group of N one-fin instances reads sigma = S x 10 mV / sqrt(N):
  3.1-4.4% for 16 bare fins, and a K-high stack at that density about 4.4/K % at fast, so only four-high (attempt
  3) fits; the same estimate for attempt 3's 4 x 32 read -4.37% at fast (seed 9, side code 1) where its dac bench
  read -4.79%; fix: ideal source resistors (36-54 mV fast-slow, no offset) under one level of 128 one-fin instances
  a 50 uA: 9.2-13.5 /V, 0.8-1.2% a group (slow-fast). (2) OTA loads as two-high stacks over source resistors, pair
  at 28 uA a side: x - xref -7.4 mV at a 0.15 V tail (main -1.6%); cause: the load diode at 0.295 V left the
  two-high PMOS pair 0.115 V, and little gain; fix: one-level loads over resistors (0.17 V for the pair): -4.7 mV,
  -1.0%. (3) The new mirror gate-switched as before: main code 1 read +11 to +13% over seeds 1-4 (side +10 to
  +13%); cause: 16,000 off mirror fins at Vgs = 0 leak with x on their drains; fix: switches in series at the bits'
  feet (16 fins a 50 uA, a replica always on in the reference) and every bit's gate on the bias line: +1.6%. (4)
  Series switches with the off bits' sources floating: the operating point of the output-stage bench's four-DAC
  deck (full codes) failed at slow, "timestep too small" at padp; a 1 Gohm bleed on each switch node did not help,
  a 6x top diode or every bit on did; fix: a one-fin clamp on each complement pin from x to the bit's source (no
  floating node; the off bit then has no drain-source voltage). Still fragile, see the next note.
- idac under mismatch, attempt 4 (built, commit ab0ddbc; not adopted, see the end of this note): attempt 2's
  one-line unit mirror devices over ideal source resistors, 128 one-fin instances and 560 ohm + 16 switch fins a 50
  uA (bits 0-1 of main 256 instances, bit 5 256), gates on the bias line, switched in series at their feet by the
  code pins, off sources clamped to x by the complements; the reference the same with its switch always on under a
  5x top diode (m=32); the OTA's PMOS pair 64 one-fin instances a side (two-high, 28 uA a side), one-level loads of
  128 one-fin instances over 1.5 kohm, second stage 256 fins over 750 ohm against a 56 uA two-high PMOS load; ~130
  uA an OTA with its bias by design (was ~42). 36 device lines a DAC (36 before), 12 resistors (1), 3,530 instances
  under mismatch in the dac bench's deck (72), 7,060 DAC instances in a four-DAC deck. dac bench, seeds 1-20: slow
  (make dac CORNER=slow) +4.28% (seed 15, main code 1, tail 0.5 V; attempt 3 read the same figure at the same
  point, with another sigma and step), sigma 1.22% at main code 60, smallest step 0.59 LSB (main 31->32, 0.15 V),
  none lost, 3,485 CPU-s (58 minutes on one core); fast (the bench's own deck, point and figure functions over
  three worker processes) -5.31% (seed 14, main code 1, tail 0.15 V), sigma 1.83% at main code 60, smallest step
  0.36 LSB (main 31->32, 0.15 V), none lost; tt, same runner, on a copy with four-fin clamps (the one-fin version's
  nominal operating point at 0.3 V, code 49 failed from zero at tt; the clamps carry no current in either state,
  and the slow and fast nominal figures read the same to four digits): -4.31% (seed 14, main code 1, 0.15 V),
  1.53%, 0.47 LSB, none lost; every seed monotonic; nominal error from code 4 up 1.00 / 0.10 / 0.06% (slow / tt /
  fast), code 1 +1.6% at slow from the off switches' leakage; OTA offset x - xref at fast 2.0 / 1.7 mV sigma (main
  / side, 0.3 V, code 60; 4.9 mV worst), against tens of mV for attempt 2. One expanded operating point (a seed
  deck of make dac at slow, run alone): 0.8-1.2 CPU-s, 5 Newton iterations from the nominal solution, 0.66-1.01 s
  of ngspice analysis time at 3,530 instances; the dac bench ~58-61 CPU-minutes a corner (3,666 CPU-s at fast,
  3,263 at tt over the workers). Code steps (scratch transient, main, 0.3 V tail held, to 1% of the new current;
  today's mirror in the same bench in brackets): slow 28->60 9.0 ns (83.0), 60->28 5.5 (74.2), 28->31 3.0 (7.8),
  31->32 0.0 (6.1), 32->31 0.4 (2.2), 0->60 34.3 (183.4); tt 10.6 / 9.9 / 2.2 / 0.0 / 0.7 / 36.5 ns; overshoot 0.6%
  on 28->60 and 3.5% on 0->60 at slow. make driver: slow launch 370.5 mVppd (worst seed 363.6), deemphasis_off
  +0.30 dB, deemphasis_max 16.09 dB, worst seed 14.80 dB (9.75 before), 155 CPU-s; slow_lowr launch 286.2 (280.1),
  deemphasis_off +0.65 dB against the +-0.5 dB limit (+0.32 before), worst-seed de-emphasis 16.60 dB (11.66). make
  outstage at slow: \|Zout\| at 1 GHz 129.2 / 311.1 ohm at full scale / the code cap (132.7 / 316.6). Not adopted:
  deemphasis_off fails at slow_lowr (cause not analysed; the launch swing also read 370.5 / 286.2 against 346.9 /
  276.1 mVppd with the mirror DAC, so the bits after a transition carry more current than before); operating points
  from zero are fragile (the tt dac deck above; with four-fin clamps every dac point passed at slow, tt and fast
  but the outstage op at slow failed again); the trim bench's check transients would carry 1,893 DAC instances
  under mismatch instead of 36 (not run); the dac bench costs ~8x its 7.5 CPU-minutes.
  tests/faults/dac_reference_unit.patch is rebased on this circuit (the reference's fins, resistor and replica
  switch scaled with the unit); its catch by the model bench was not re-run.
- idac attempt 4's deemphasis_off (+0.65 dB at slow_lowr against +-0.5; driver bench): cause, read from the driver
  deck's launch run with the main DAC's nodes written out (scratch, slow_lowr): each mux crossing pulls the main
  tail from ~0.26 to ~0.14 V (the outsw gates cross at mid-swing, 0.45 V, and at 3 mA each the pair needs ~0.30 V
  of Vgs), the cascode goes triode and the pair's current falls to 3.3 mA, and x falls from 0.107 to 0.089 V into
  the mirror's drains (16,000 fins for main against ~2,000 in the gate-switched mirror; the bias line follows x by
  about a third through their Cgd); as x recovers over ~100 ps the cascode passes gm times that fall more, so the
  main pair's current peaks at 6.49 mA against 5.97 steady at the next bit's centre (6.27 with the gate-switched
  mirror, whose x recovers in ~40 ps). The transient's launch swing (286 mVppd) is its largest sample, the first
  bit after a transition, against 266 in DC. Tries (launch run alone; deemphasis_off at slow / slow_lowr, main
  DAC's value, each DAC scaled with its unit unless named): the bias line's capacitor 200 fF -> 5 pF: +0.88 at
  slow_lowr; 1 pF on the tail +0.80; 1 pF from x to the tail +1.60; the cascode 1,600 fins a unit +0.84, 750 +0.48;
  a capacitor from the cascode's gate to x, holding its Vgs through the fall (the same value in every DAC): 2 pF
  -0.23 / +0.39, 3 pF -0.37 / +0.31, 5 pF -0.53 / +0.21, and 2.5 pF (1.25 pF a unit) -0.31 / +0.34 in the driver
  bench with the worst-seed de-emphasis 14.55 / 16.45 dB, but the model's long-channel eye at slow fell to 29.4 mV
  (38.3 without it, 46.2 with the gate-switched mirror) and timing_margin at slow to 0.091 UI, under the stretch
  row's 0.3, for any value from 1.5 pF (29.6 mV) up, and \|Zout\| at 1 GHz at the code cap fell from 311 to 217 ohm
  and code steps slowed 2-3x (28->60 20.6 ns against 9.0, main, 0.3 V tail, slow); a clean-clone CI run of that
  version (2e57f3d) read SIGNOFF OPEN with every row met but those two stretch rows (wire2x_eye_height_long 28.06
  mV at slow). Fix: a capacitor from x to ground, which supplies the cascode's deficit so that x falls less: 2 pF
  -0.28 / +0.45, 2.5 pF -0.44 / +0.38, 3 pF -0.57 / +0.32, 5 pF -0.92 / +0.15, and 2.4 pF (Cx, 1.2 pF a unit) -0.41
  / +0.40 dB, the two margins balanced at ~0.1 dB; with it the model's long-channel eye reads 40.9 / 41.6 mV and
  timing_margin 0.342 / 0.475 UI at slow / slow_lowr, the worst-seed launch swing 379.0 / 284.9 mVppd and
  de-emphasis 14.39 / 16.44 dB (seed 4), \|Zout\| at 1 GHz at slow 97.9 ohm at full scale and 237.4 at the code cap
  (9.8% of the signal current lost; make outstage CORNER=slow), code steps 28->60 8.8 ns, 60->28 12.6, 28->31 3.0,
  31->32 0.04. Also tried, not taken: series switches 4x wider (the mirror's drain-source voltage 12-16 mV higher
  at the same x): long-channel eye 41.6 mV without a capacitor and 44.8 with Cx at 2 pF, but four times the off
  switches' leakage, which already reads +1.6% at code 1 at slow; the reference's top diode 45 instances instead of
  32 (x ~14 mV higher): 35.3 mV. The root is the tail's dip at each crossing, which the DAC can only absorb; a
  lower crossing swing or a higher crossing point of the outsw gates would remove it (not tried).
- dac bench on the unit-instance DAC at tt: the nominal deck stopped at (0.3 V, code 49) with "timestep too small;
  trouble with node ref_main" after gmin and source stepping and the transient op (attempt 4's note above: the same
  point); cause: from zero Newton ran every node of both DACs to NaN (the 50 uA bench reference into a gate line
  that carries nothing at zero volts, under 16,000 fins); tries, that point alone: itl1=500 and gmin=1e-15 failed,
  KLU solved it but lost eight other points of the slow deck; fix: .options rshunt=1e9 (1 Gohm from every node to
  ground, as in the driver bench's DC decks): all 192 points solve at tt, slow, slow_lowr and fast, within 0.017%
  of Sparse without it at every code >= 1 where both solve (slow, slow_lowr, fast; at code 0 the side DAC's 0.76 uA
  of leakage moves by 6 nA).
- idac, the regulation loop's phase margin (dac bench --loop-only, new: .ac with the loop broken at the OTA's two
  input gates, a 1 MH inductor holding the operating point and 1 F driving the gates from 1 V ac, T = -v(x) /
  v(xota), every code of main, post1 and a side DAC at tails 0.15 / 0.3 / 0.5 V; measure.phase_margin reads 180 +
  the phase where \|T\| falls through 1): with Cc 1 pF the main loop read 34.7 deg at code 1 at fast (0.3 V; 38.2
  at 0.15 V), ~79 MHz crossover, the gcas node's pole (second stage ~56 uA into ~2.5 pF) and the x node's (the
  cascode's gm at 100 uA into Cx and 16,000 mirror drains) both near it, the margin falling with code as the
  cascode's gm does. Tries at fast: Cx removed 45.0 deg at code 1 (0.5 V); Rz 4 kohm (a left-half-plane zero near
  the crossover) 52.4 deg and ~100 MHz, but deemphasis_off at slow -0.44 dB (driver bench; -0.40 with Cc 2 pF) and
  the model bench at slow with it and idac5 read eye_height_long_1e12 14.4 mV; Cc 2 pF: 64.2 deg at ~49 MHz (fast).
  Fix: Cc 2 pF in idac (main); idac5 keeps 1 pF (half the cascode and gate capacitor: 63.0 deg at post1 code 1,
  fast). Worst margins on 04ed8b3 (``python3 benches/dac.py --corner C --loop-only``), main / post1 / side, all at
  code 1, 0.5 V: tt 70.2 / 69.1 / 81.9, slow 74.3 / 73.5 / 83.7, slow_lowr 71.2 / 70.5 / 79.1, fast 64.2 / 63.0 /
  77.3 deg. Its cost, code steps of main at a held 0.3 V tail to 1% of the new current (a scratch transient,
  04ed8b3 against 9be406b): slow 60->28 11.6 ns (12.6), 28->60 18.4 (8.8), 31->32 0.0 (0.0), 0->60 47.6 (34.3);
  fast 6.1 (7.1), 4.8 (7.6), 0.2 (0.2), 22.8 (23.0); an update of the tap loop moves a code by one LSB every 32
  words.
- idac5: post1, pre and post2 instantiated idac with bit 5 tied off, 18,432 idle fins on x (bit 5's 4096 x unit
  mirror fins and 512 x unit switch fins); fix: idac5 in circuits/idac.sp, bits 0-4 with its cascode, gate
  capacitor and Cx at idac's density for 31 LSB (550 x unit fins, 0.5 pF and 0.6 pF x unit), ten code pins
  (txslice/slice.dac_cell, dac_code_ties and dac_code_nets; every bench, the model's decks and the fault patch).
  dac bench at slow on 04ed8b3, the nominal table and seed 1 only (``python3 benches/dac.py --corner slow --seeds
  1``; the side DAC is now idac5 at unit 1): largest error from code 4 up 1.007% over the 0.15-0.5 V tail (1.00%
  before), tail sensitivity 0.78%, monotonic, seed 1 worst -2.26%, smallest step 0.90 LSB, regulation held; seeds
  2-20 and the other corners not run. Its cost to the model: the bench at slow (``python3 benches/model.py --corner
  slow``) read eye_height_long_1e12 18.15 mV and timing_margin 0.339 UI on 04ed8b3's circuits, against 19.1 / 0.325
  on 9be406b; the long channel trained to 7/60/27/5 (12/60/26/1 before). Variants run the same way: idac5 with
  idac's cascode sizing and the old loop (only the idle bit gone) 14.58 mV / 0.346 UI (codes 8/60/25/4), the same
  with Cc 2 pF in both cells 21.27 / 0.310 (13/60/27/2), halved idac5 with the old loop 16.50 / 0.346, halved with
  Rz 4 kohm 14.40 / 0.369 (4/60/26/4): both figures move with the trained pre code (4-13) more than with any of
  these circuits, and no variant raised both. At slow_lowr on 04ed8b3 (``python3 benches/model.py --corner
  slow_lowr``): 30.6 mV and 0.404 UI (24.1 mV on 8c903a0, 0.440 UI in the CI run of 8dc3a45), codes 8/60/28/3. Lane
  bench at slow on 04ed8b3 (``python3 benches/lane.py --corner slow``, 1,232 CPU-s): 0 errors in 448 bits, eye
  70.78 mV and 0.665 UI (68.41 mV, 0.692 UI in the clean-clone CI run of 8dc3a45), model agreement 1.42% (0.31),
  codes 7/60/27/5; the lane at the other corners not run.
- dac bench on the present DAC (idac5 as the side DAC, main's 2 pF Miller capacitor; ``python3 benches/dac.py
  --corner C --jobs 2`` on 2731fc8, slow on cfe3050): at tt, slow and slow_lowr every figure read as on bb053fe's
  circuit (worst seed -4.264 / +4.498 / +4.777%, sigma at main code 60 1.527 / 1.22 / 1.412%, smallest step 0.474 /
  0.592 / 0.537 LSB, none losing regulation; nominal error from code 4 up 0.095 / 1.007 / 0.573%; loop phase margin
  69.1 / 73.5 / 70.5 degrees; 1,828-1,874 CPU-s, ~16 min wall a corner); at fast the nominal deck stopped at its
  operating point ("timestep too small; trouble with node ref_main", singular matrix at xmain's OTA and bit nodes,
  after gmin and source stepping) with 191 of its 192 points solved, 72 CPU-s in; cause: not analysed (the node of
  the tt failure above that rshunt fixed); the fast seed figures stayed bb053fe's until the retry from the
  neighbouring code's solution (below) let make dac at fast run on the present circuit.
- the DAC bench at fast stopped at its nominal deck (tail 0.3 V, code 10, Sparse from zero); fix: a point with no
  operating point from zero runs again from the neighbouring code's solution (make dac at fast: every figure as
  bb053fe's, the earlier note above; doc/design_review.rst R65).

Output stage and code cap
-------------------------

- outsw: 100 fins per size left the tail at 0.137 V at slow with 12 mA on the pad (below the DAC's 0.15 V) and 1.3%
  of the tail in the OFF device; cause: high current density, so a large Vgs on the ON side and little Vgs margin
  on the OFF side; fix: 200 fins per size (tail 0.22-0.27 V at slow, OFF <0.1%, ~27 fF of gate charge at size 4).
- output stage at slow, full-scale codes on one pad: \|Zout\| 138 ohm at 1 GHz (15.5% of the signal current lost);
  cause: the ON switch (Vds 0.110 against Vdsat 0.196 V) and the main cascode (0.092 against 0.127 V) in triode at
  a 0.325 V pad; fix: the logic caps 2 main + 2 post1 + pre + post2 at 213 (10.65 mA), where \|Zout\| stays at
  323.9 ohm or more at 1 GHz (outstage bench, slow, schematic); ss_lms drops an update's up-steps past it and
  tx_regs refuses a write past it (logic bench cases training_into_the_code_cap,
  cap_hungry_channel_trains_at_the_cap, code_cap_refuses_writes). The trained codes sit inside it.
- output stage at the code cap (213, the max de-emphasis setting; make outstage CORNER=slow on 04ed8b3, the new
  headroom figures, Vds - Vdsat from the op): main ON switch -47 mV, main cascode -0.3 mV, post1 and post2 switches
  -46 mV and cascodes -5 mV: triode. A scratch sweep of the sum at slow (main 60, post1 then post2 raised; the
  bench's op deck): main switch +17 / -10 / -47 mV at sums 160 / 182 / 213 (pad 0.447 / 0.417 / 0.375 V), main
  cascode +20 / +13 / -0.3 mV, so the main switch and every cascode stay saturated up to a sum of about 170 (8.5
  mA); a side switch at a low code reads below zero at any sum (post2 at 10: -61 mV at 192), its small current
  leaving its tail within ~40 mV of the pad, beside a saturated cascode. The switch's saturation wants the pad
  above its gate's high level less a threshold (pad >= vdd - Vt), so neither its width nor the DAC sets it: only a
  lower gate level (the mux) or a lower cap. Fix: open (the cap lives in the logic).
- code cap 170 (design review R37: at 213 the main ON switch and cascode at slow sit in triode; the trial is commit
  7b765f5, run on this machine with other benches beside): CODE_CAP 170 in tx_regs and ss_lms, the benches reading
  it from the RTL (txslice.slice.code_cap). Logic bench (``python3 benches/logic.py --only lms_cases top_cases
  --workers 1``, lms_cases again with starts inside the cap): 27 cases, 8 fail at the new cap: on the long channel
  the loop holds main at 60 and the side taps at the cap, below their balance, and does not settle in 30,000 words
  (9/60/20/1, sum 170, model eye 43.1 mV against 67.1 at the best codes; 4 of 6 feedback phases; from 31/60/4/11
  too); post1_at_rail_steps_main, post1 held at 24 (31 at main 60 needs 182), so main never steps; the cap-hungry
  channel settles at 9/60/13/15 with a closed model eye (-31.0 mV, 44.4 at the best codes); the lane's hand-set
  10/60/29/2 (sum 190) is refused; the whole sequence takes 20,288 training words on the long channel.
  training_into_the_code_cap reads the new cap's answer, 12/60/12/12 (sum 168). Model bench, 170 against 213
  (``make model CORNER=slow`` / ``slow_lowr``; 213 on 9fc293a, the same machine): long channel not settled (30,000
  words) against settled after 11,570 / 12,850, codes 0/60/24/0 and 1/60/24/1 against 6/60/28/2 and 6/60/29/0,
  eye_height_long_mv 32.10 / 32.03 against 58.36 / 43.87, eye_height_long_1e12_mv 14.38 / 13.72 against 35.85 /
  29.98, timing_margin_ui 0.242 / 0.270 against 0.384 / 0.348, training_words_total 34,996 against 16,566 / 17,846;
  the short channel unchanged (4/60/8/4, 212.6 mV at slow). Eyes at fixed codes (scratch, the slow run's blocks,
  corner.channel_eye and stateye.channel_eye; it reads the bench's own 35.85 and 14.38 mV at their codes): every
  setting at main 60 inside 170 tried reads 13.3-17.5 mV at 1e-12 (4/60/21/4, 6/60/20/4, 2/60/22/4, 4/60/22/2),
  while the trained codes scaled into the cap with main read 33.04 mV (6/55/26/2, PRBS eye 53.0 mV), 35.35
  (6/54/27/2, 46.8) and 30.02 (5/56/25/3, 52.8). Driver bench (``make driver CORNER=slow`` / ``slow_lowr``): inside
  170 main 60 leaves 7.7 dB and post1 and post2 at 31 need main 38, whose steady level is of the wrong sign; the
  ratio has no bound short of that, so the bench's codes hold the old steady current (2 main - 2 post1 - post2: 26
  against 27 units) with post1 = post2: 0/49/24/24. deemphasis_max 15.98 / 16.55 dB against 16.94 / 17.90 at
  0/60/31/31, worst seed 14.94 / 15.33 against 15.65 / 16.40 (seed 4), launch swing 323.9 / 260.7 mVppd either way
  (worst seed 317.9 / 255.2). Outstage bench at slow (``make outstage CORNER=slow``): at 0/49/24/24 the main switch
  reads -4.7 mV, the main cascode +44.8 mV and every cascode as much, \|Zout\| 673 ohm at 1 GHz; at 2/60/21/6 (main
  60 on the cap) the main switch +4.3 mV, every cascode +17.2 mV or more, the pre switch at code 2 -72.7 mV, 622
  ohm; at 213 (0/60/31/31, 9fc293a) -46.9 / -0.3 mV, side cascodes -5.2 mV, 252 ohm. Cause: at main 60 the long
  channel needs post1 near 28, past what 170 leaves, and the loop gives up main only at post1's rail; at 170 the
  main switch still sits within 5 mV of triode, as pad >= gate high - Vt says, whatever the split. Not adopted: the
  cap stays 213; the flow was not run (the eye row missed at slow). A lower cap needs a loop that lowers main at
  the cap (the scaled codes meet 30 mV at slow in the model) and the lane's codes inside it.
- code cap 163 with main stepping down at the cap (design review R37; the trial is commit 22b1bea, run on this
  machine with other benches beside): ss_lms gives up one main step (not below main_min) in an update whose
  up-steps the cap drops (decided from the votes alone; the cap's compare picks the main code as it picks the side
  codes), such a push sets a rail bit only with main at main_min, and the settle test's probe above takes the room
  it needs under the cap from main (main down by half the units past the cap's own room, not below main_min, back
  with the tap): a balance on the cap leaves a tap near 0 (post2 at 0-4) neither side free, and the test then never
  passes; CODE_CAP 163 in tx_regs and ss_lms. The cap: the highest at which the outstage bench's op deck at slow
  keeps every ON switch and cascode saturated at the driver bench's max de-emphasis on the cap (post1 = post2, pre
  0, the steady level 2 main - 2 post1 - post2 near 0/60/31/31's 27 units; scratch sweep of that deck, main switch
  / worst side switch): +5.8 / +3.1 mV at 0/47/22/22 (160), +4.3 / +0.6 at 0/48/22/22 (162), +2.1 / +1.2 at
  0/47/23/23 (163), -0.0 / +1.8 at 0/46/24/24 and +0.9 / -0.0 at 0/47/23/24 (164), +0.5 / -1.3 at 0/48/23/23 (165),
  -4.7 / -5.6 at 0/49/24/24 (170), every cascode +49 mV or more; at the long channel's shape on 163 (7/52/25/2) the
  main switch +6.5 mV, the pre and post2 switches at their small codes -39.5 / -67.2 mV (below zero at any sum, as
  above). ``make outstage CORNER=slow`` on 22b1bea: at 0/47/23/23 main switch +2.1 mV, main cascode +51.9 mV, worst
  switch +1.2 mV, worst cascode +51.9 mV, \|Zout\| 755 ohm at 1 GHz. Model bench (``python3 benches/model.py
  --corner slow`` / ``--corner slow_lowr``, 22b1bea's RTL): the long channel settled after 7,554 / 6,674 words at
  7/53/22/4 and 7/55/22/2, training_words_total 12,550 / 13,974, eye_height_long_1e12_mv 26.58 / 17.54 against 30
  (34.59 / 22.56 at 213 on c58550b), timing_margin_long_ui 0.325 / 0.261, eye_height_long_mv 43.80 / 31.33; the
  short channel 3/60/10/4 at slow; 237 / 275 CPU-s. Cause: the taps do not keep their ratios on the cap. post1, two
  units a step, climbs only as main yields one step per capped update while pre and post2 take the room a unit at a
  time (the slow training trace: post1 18 at main 60 on the cap, then 22 at main 53, pre 4 -> 7, post2 2 -> 4), and
  the balance at post1 / main 0.42 (28/60 = 0.47 at 213) passes the settle test: post1's correlation at slow (0.07
  a sample a LSB) lets the centre leg pass it ~3 LSB low. Fixed codes on the slow run's blocks (scratch,
  stateye.channel_eye at the peak-distortion centre; it reads the trained codes 27.54 mV against the bench's 26.58
  at the CDR's lock): 5/53/25/2 31.86, 6/52/25/2 31.66, 5/52/25/3 31.23, 6/53/24/3 30.88, 6/51/26/2 29.57,
  7/50/27/2 24.84 mV, so even at the taps' ratios 163 leaves 1-2 mV over 30 at slow, and the split on the cap moves
  the eye by 7 mV. Logic bench (``python3 benches/logic.py --workers 2`` on 22b1bea, 315 s): 56 cases, 2 failures,
  1 listed miss; long_channel_trained_eye 15/51/21/0 at 54.5 mV against 58.0 at the best codes at main 51 (6.0%
  below, bound 5%: post2 at 0 costs more at main 51 than at 60), flipped_signs_20_percent settled at 11/54/22/0 and
  10/54/22/1 (main 54, the taps squeezed on the cap) at 54.2 / 55.1 mV against 61.6 at main 54's best codes, which
  lie past the cap; the cap's cases passed at the new cap's answers (training_into_the_code_cap 20/40/20/20, main
  at main_min, rail 111; a new case, main_steps_down_at_the_code_cap: first main step at post1 18, settled
  15/51/21/0; post1_at_rail_steps_main with the post-cursor gain 1.8, since at 1.4 the cap now holds post1 below
  its rail; cap_hungry_channel_trains_at_the_cap 19/44/15/22, 32.1 against 31.0 mV),
  top_cases.training_long_channel 16,831 words. At a cap of 160 (scratch tree) long_channel_trained_eye,
  every_feedback_phase_trains and flipped_signs_20_percent passed (13/50/21/1, 56.4 against 57.5 mV), but a lower
  cap only lowers the model's eye. Not adopted: the cap stays 213 and the loop as before; the driver bench and the
  flow were not run on it. Next: a loop that trades main for the taps in proportion on the cap (or a settle test
  that reads the taps' summed pull there); 163 is the highest cap the headroom allows, so the eye at slow has ~1.5
  mV to give at best.
- output stage at the code cap (R37), no circuit fix (analysis and a sweep, nothing built): at the cap at slow the
  main ON switch and its DAC cascode share pad - x = 0.375 - 0.10 V against the two Vdsat's ~0.18 + ~0.14 V. A
  lower gate high level moves room from the cascode to the switch one for one (the tail follows the gate), a wider
  switch moves it back (the switch's own Vds - Vdsat stays pad - vdd + Vt whatever its width, the tail rises), and
  a wider cascode or switch adds the tail capacitance whose recharge is the dip of `De-emphasis and the tail's
  dip`_: nothing short of ~15% less Vdsat on both, or a lower sum, keeps both saturated. The sum at slow (the
  outstage bench's op deck, scratch script, main 60, post1 then post2 raised; outsw and idac as 85591ac): main
  switch +17 / +4 / -10 / -34 / -47 mV at sums 160 / 170 / 182 / 202 / 213, main cascode +20 / +17 / +13 / +5 /
  -0.3 mV, post1's cascode +71 / +42 / +9 / 0 / -5 mV: the main switch is the first out, at ~172; every cascode
  stays saturated to ~202; post1's switch reads -1 / -4 / -9 mV at 160 / 170 / 182 (codes 20-31), and post2's below
  zero at any code (-75 mV at code 4, sum 186: a small current leaves its tail near the pad, as the 04ed8b3 note
  reads). So the main switch and every cascode stay saturated to a sum of 170 at slow, post1's switch within 4 mV
  of it there. ``make outstage CORNER=slow`` on 1aa10ba (53 CPU-s; outsw and idac unchanged): at the cap the main
  switch -46.9 mV, main cascode -0.3 mV, worst side cascode -5.2 mV, \|Zout\| 252 ohm at 1 GHz, as on 04ed8b3. The
  cap (logic) is not changed here.
- output-stage and IBIS buffer benches on the output path (tx_outpath; each tap's mux now drives its pair's gates,
  where bench sources 0.35 V apart had driven them through 100 ohm x 4/size): the outstage bench at slow read the
  DACs' bias power as the clocked run's ground current less the pairs' and muxes' channel currents (ids of the
  pairs' unit devices, of the muxes' data devices), 409.8 uW against 476.5 through the former bench's 0 V tail
  sources; the main DAC's loop held steady through the run (its second stage's Nst2 1.57-1.67 uA, gcas within 2
  mV), and a static operating point at the same codes reads 719.48 uA of bias on the output path and 719.48 on the
  former bench's stage; cause: in the clocked run the muxes' terminals return ~0.1 mA to ground that their channels
  do not carry (not traced further); fix: the figure from that operating point (benches/outstage.py bias_deck),
  478.5 uW at slow. The former bench on 6dafd1b printed no figure at tt or fast: its full-scale output-impedance
  operating point failed ("Transient op failed, timestep too small"); on the output path the bench runs at all four
  corners.

De-emphasis and the tail's dip
------------------------------

- driver (output stage with the later idac, 3000-fin cascode on the main tail): deemphasis_off moved from -0.09
  (tt) / -0.01 (slow_lowr) to +1.19 / +0.57 dB with the same mux and clkpre; cause: the idac cascode grew from 1400
  to 3000 fins (main), and the larger tail capacitance, dragged down at each mux crossing, returns as a ~20%
  current overshoot on the first bit after a transition; fix: open (output stage); a 4 ps break-before-make gap in
  clkpre (TG 5n/7p) measured 0.52 -> 0.39 dB at slow_lowr but was not adopted, as it unmatches the boundary.
- idac + driver: with the regulated cascode at 3000 fins (main), deemphasis_off read +1.11 dB at tt, +0.52 dB at
  slow_lowr (limit +-0.5 at both slow corners) with the side taps off; cause: the cascode's drain capacitance on
  the tail node, pulled down as the mux outputs cross, returns as a current overshoot on the first bit after a
  transition; attempt 1: 1400 fins (main): +0.10 dB at slow_lowr but -0.56 dB at slow and the DAC 3.3% off at slow
  with a 0.15 V tail (A8 limit 2%); fix (attempt 2): 2200 fins (main, 1100 x unit): -0.24 dB at slow, +0.33 dB at
  slow_lowr, DAC within 0.9% at slow; +0.82 dB remains at tt and +0.94 dB at fast, where no row applies (driver
  bench).
- idac + outsw, the tail's dip at each mux crossing (deemphasis_off +1.25 / +1.31 dB at tt / fast on 9be406b; the
  locked row holds the slow corners only), launch runs probed at tt (a scratch script around benches/driver.py's
  deck: the launch transient alone, with the main tail, the mirror drain x and the pair's drain currents written;
  the tree of 9be406b unless named): at each crossing the outsw gates meet at ~0.36 V (the mux's low level
  0.15-0.18 V, its falling edge faster than its rising one), the main tail falls 0.32 -> 0.11 V within ~10 ps, the
  pair passes only 1.2 mA there while the tail's capacitance (~160-240 fF: outsw sources and the cascode's drain)
  feeds the DAC, and as the tail climbs back the pair passes 6.6-7.05 mA into the first bit (DC 6.0); x falls 0.099
  -> 0.085 V with Cx (0.068 without). Cause: the crossing level, Vc - Vgs(I/2) = 0.11 V, far below the cascode's
  compliance (x + Vdsat ~0.16 V at tt); the overshoot is the tail's recharge through the pads plus the cascode's gm
  times x's fall. Tries (deemphasis_off at tt unless named): an ideal 6 mA tail in place of the DAC (diagnosis
  only) +0.27 dB, the part of the pair's own source capacitance and the mux's window dips; the cascode 550 / 300
  fins a unit +0.76 / +0.24, but at slow_lowr the 300 reads a settled launch swing of 252.6 mVppd (x 0.089 V, the
  cascode gate at 0.544 V, out of the OTA's range); Cx removed +1.29 (fast +0.61 with the 300-fin cascode); outsw
  400 fins a size +1.36 (tail +44 mV on average, its floor +10 mV, the mux edge 31.5 -> 36.5 ps); a cross-coupled
  PMOS pair on the outsw gates (20 / 40 fins a size, a mux load in effect) +1.36 / +1.16 with the mux edge at 25.5
  / 23.9 ps; none holds +-0.5 dB at tt and fast, and only the gates' crossing level reaches the cause. Scratch
  copies of cmlmux4 (the mux is not changed here) with the stack devices at 60 / 40 fins a size (100 now), which
  lift its low level: tail floor 0.157 / 0.214 V and deemphasis_off +0.69 / +0.33 dB at tt (9be406b's DAC); on the
  DAC of this change (idac5, Cc 2 pF) 50 fins read +0.50 dB at tt (floor 0.182 V, mux swing 385 mV), and 40 fins
  with Cx removed +0.32 / +0.21 / -0.08 / +0.23 dB at tt / slow / slow_lowr / fast, but its mux swing falls to 343
  / 277 / 205 / 375 mV (the plan's 0.35 V at slow_lowr), its edge to 21.2 / 26.7 / 21.0 / 16.1 ps and the slow_lowr
  launch swing to 251.1 mVppd: the mux needs its own design for a higher low level (a tail source, or a swing set
  apart from its stack). Fix: open (the mux's output levels); Cx stays until then. The tt and fast rows stand in
  signoff/tx_slice.toml (deemphasis_off_tt_fast) and in signoff/pending. Driver bench on 04ed8b3 (``python3
  benches/driver.py --corner C``), tt / slow / slow_lowr / fast: deemphasis_off +1.24 / -0.40 / +0.39 / +1.30 dB,
  launch swing 293.4 / 327.6 / 260.9 / 267.0 mVppd (worst seed 286.9 / 321.5 / 255.3 / 260.2), deemphasis_max 18.31
  / 15.44 / 17.87 / 18.89 dB (worst seed 16.72 / 14.15 / 16.36 / 17.02), mux edge 32.0 / 39.0 / 29.4 / 27.2 ps; the
  CI run of 5ff20d3 read 293.6 / 327.7 / 261.0 / 267.3 mVppd and 15.69 / 17.96 dB at the slow corners (14.39 /
  16.44 worst seed): deemphasis_max lies 0.09-0.25 dB lower at the slow corners with the side DACs changed (cause
  not isolated).
- deemphasis_off at tt and fast with the 105 ohm mux and idac5 (driver bench on a121b2f, ``python3
  benches/driver.py --corner C``): +0.81 / +0.21 / +0.19 / +0.70 dB at tt / slow / slow_lowr / fast (+1.24 / -0.40
  / +0.39 / +1.30 with the 150 ohm mux), launch swing 293.0 / 323.9 / 260.7 / 266.5 mVppd, deemphasis_max 18.51 /
  16.94 / 17.90 / 18.66 dB; the mux's higher low level took 0.4-0.6 dB of the tail's dip. Try: Cx 1.5x and 2x (1.8
  / 2.4 pF a unit on main, the side cells' in step), scratch copies of a121b2f: tt +0.72 / +0.65 dB, slow +0.03 /
  -0.08; so at tt the first bit's excess is not x's charge, which Cx supplies (the dip's note above puts it in the
  tail's own capacitance recharging through the pads); not kept (Cx stays 1.2 pF a unit). The project row
  deemphasis_off_tt_fast stays pending.
- deemphasis_off at tt and fast, the mux's low level (kept: cmlmux4 on 310de2f): probed on the driver bench's
  transient deck alone (scratch copies of 85591ac, the main tail, x and the gates' common mode written), the outsw
  gates' common mode fell from 0.445 V (median) to 0.406 V at each crossing at tt while the gates swung 436 mV from
  vdd: the gates crossed ~140 mV above their 0.26 V low level, a third of the swing, as the falling output (the
  stack pulling) is much faster than the rising one (the load), and the main tail fell 0.299 -> 0.141 V. Fix: an
  NMOS from vdd with its gate at vdd on each mux output (Nlim, 128 fins a size unit), which conducts as the output
  falls past vdd - Vt and so holds the low level near a clamp's Vgs below vdd where the stack is strong, with the
  loads at 90 ohm x 4/size (105) for a faster rising edge: at tt the gates' common mode falls only to 0.482 V
  (median 0.520), the tail to 0.200 V (median 0.305). Driver bench on 310de2f (``python3 benches/driver.py --corner
  C``), tt / slow / slow_lowr / fast: deemphasis_off +0.42 / -0.10 / +0.04 / +0.41 dB (+0.81 / +0.21 / +0.19 /
  +0.70 on a121b2f), launch swing 292.4 / 320.1 / 257.7 / 266.2 mVppd (worst seed 285.9 / 314.1 / 252.2 / 259.4),
  deemphasis_max 18.21 / 16.99 / 17.65 / 18.37 dB (worst seed 16.62 / 15.71 / 16.18 / 16.49), mux swing 302 / 251 /
  244 / 325 mV, mux edge 22.5 / 29.7 / 23.4 / 17.9 ps (24.6 / 29.9 / 25.2 / 19.5), main pair OFF share 0.34 / 1.48
  / 1.62 / 0.12%, driver power 15.48 / 11.95 / 12.08 / 20.26 mW; 207 / 189 / 169 / 589 CPU-s. The cost: 1.62 mW of
  driver power at tt (13.86 -> 15.48 mW, ~2.3 mA more from vdd: the clamps' current in the four muxes; about +0.08
  pJ/bit on the lane's 0.824, the lane not run), the mux swing at slow_lowr (315 -> 244 mV) and with it the main
  pair's OFF share at the slow corners (0.60-0.80% in the CI run of 5ff20d3 -> 1.48 / 1.62%) and the model's
  compression at the pulse codes (0.17 -> 1.19%, slow_lowr); the model bench (``python3 benches/model.py --corner
  C`` on 310de2f) reads eye_height_long_1e12 32.60 mV at slow (35.71 on a121b2f; row met) and 26.94 at slow_lowr
  (29.995; the row stays missed, pending), codes 8/60/27/2 and 6/60/28/0, timing margin 0.319 / 0.364 UI; 229 / 180
  CPU-s. At fixed codes on the slow_lowr blocks of both trees (85591ac against 1aa10ba's, whose nominal circuit is
  310de2f's): 6/60/28/0 28.3 -> 26.9 mV, 8/60/29/2 28.3 -> 28.1, 5/60/27/3 26.8 -> 25.0; main's edge keeps its
  shape (0.93 of its settled level at 0.5 UI in both) but its settled transresistance falls 2% (22.1 -> 21.7 ohm,
  pad_dc_ohm 22.19 -> 21.88): the OFF side's share at the smaller gate swing, against aggressors whose FEXT does
  not fall with it. Left open: the slow_lowr eye wants the gates' swing back there, the dip wants it smaller at tt
  and fast. Steps on the way (the transient deck alone, scratch trees; deemphasis_off at tt unless named): a clamp
  gated from the opposite output (off on the side that falls until the other rises) at 105 ohm, 64 / 128 fins a
  unit: +0.66 / +0.65 dB, mux edge 20.3 / 19.6 ps, swing 366 / 335 mV, the gates' common mode at 0.424 V at its
  lowest with 128 (0.452 with the vdd-gated clamp at 64): the falling side keeps its speed and the crossing stays
  low; not kept. The vdd-gated clamp at 105 ohm, 64 fins: +0.555 (slow_lowr +0.13, launch 259.7 mVppd); 128:
  +0.493, fast +0.501, slow_lowr +0.087 (258.7 mVppd): on the row's edge. 128 at 140 ohm: +0.548, edge 31.5 ps (the
  slower rise lowers the crossing again); 128 at 105 ohm with the openers at 60 fins a unit: +0.491, edge 22.3 ps,
  boundary gap -1.2 ps (no gain); 128 at 105 ohm with Cx 2x (2.4 pF a unit): +0.392, fast +0.446, the DAC loop's
  worst margin at fast 57.4 / 56.3 / 70.2 deg (main / post1 / side; ``python3 benches/dac.py --corner fast
  --loop-only``, 106 CPU-s): Cx trims tt more than fast, and costs margin; 128 at 80 ohm: +0.355, slow_lowr -0.006
  but launch 256.3 mVppd at a 234 mV mux swing, too near 250 for the worst seed (5-6 mV below the nominal there);
  128 at 90 ohm with Cx 1.5x +0.376, at 85 ohm with Cx 1.5x +0.349 and fast +0.362, the slow corners not run: more
  margin at tt and fast, for slow_lowr's launch swing and eye and the DAC loop's margin; not kept.

Driver bench
------------

- driver bench: energy_pj_per_bit refused the ground current as negative; cause: ngspice's i(vgnd) is positive into
  the + node (vss), the sign was flipped; fix: use i(vgnd) as it is.
- driver bench: data first timed from an assumed 55 ps rising-ph delay + 17 ps clock-to-Q left only 24 ps between
  window close and the next data edge at slow; cause: the window edges are the trimmed falling edges, 98 ps after
  the bench edge at slow; fix: a short pre-run measures that delay and the data edges sit 80 ps before each window
  opens (70 ps after it closes), with both margins printed and held >= 10 ps.
- driver bench seed runs: one DC operating point a pad state took gmin stepping at every state (47 s a seed at
  slow); cause: clkpre's floating trim plates and the muxes' off stacks; fix: the seed runs use static phases from
  bench sources (timing plays no part in a DC level) and KLU: 8 s a seed.
- driver bench at fast (clean-clone CI run of d1d39bb): the DC seed deck's sweep failed at state 4 (the max
  de-emphasis codes, "trouble with node ph0"), and so did a fresh operating point at that state; cause: with static
  phases the muxes' off stacks leave nodes with no DC path, and the DAC's regulation loop does not converge from
  there at fast; fix: a fresh operating point for each state and rshunt = 1 Gohm on every node of that DC deck (the
  pad levels move by under 0.05 mV; the transient decks are unchanged).
- driver bench at fast, after that fix: the nominal DC states converge, but seed 2's operating point at a max
  de-emphasis state still fails; cause: the gate-switched DAC's regulation loop under mismatch (the dac bench's
  seed 9 at slow fails the same way); fix: each seed's states started from the nominal solution (two notes below).
- driver bench at tt (clean-clone CI run of d19de96): seed 4's DC operating point at state 1 failed ("timestep too
  small" in source stepping), the same deck that had converged in the CI run of 199d83a (the mismatch code's change
  writes the same deck text: compared); run alone on the machine of that CI run it failed again after 141 s, so it
  fails the same way each time here; cause: each seeded operating point started from zero and took ~500 Newton
  iterations of gmin and source stepping through the DAC's regulation loop, a path that ends in a different place
  with a different processor's arithmetic; fix: each seed's state now starts from the nominal solution of that
  state (.nodeset of every node from the nominal deck's dump, one deck a state): 8 iterations for that state, 0.14
  s; seeds 1-3 at tt read the same eight levels both ways within 1 uV, and all five seeds run at tt (worst
  de-emphasis 10.55 dB, seed 5; no row at tt). The seed runs then cost seconds a corner instead of ~12 CPU-minutes.
- driver bench at fast, with each seed's states started from the nominal solution: all five seeds converge (seed 2
  had not, from zero, in any earlier run), launch swing 303.0 mVppd nominal and 309.2 at the worst seed, worst
  de-emphasis 10.66 dB (seed 5; no row at fast); 5.7 CPU-minutes for the whole bench, transients included (make
  driver CORNER=fast, this machine).
- driver bench, sources and step (make driver at slow and slow_lowr, this machine, other runs beside it): B sources
  for the phases and the tap data moved no row (boundary gaps by under 0.001 ps) and cut the time points by 10%; a
  1 ps maximum step against 0.5 ps then read launch swing 348.3 / 276.7 against 348.3 / 276.6 mVppd, deemphasis_off
  -0.2383 / +0.3312 against -0.2385 / +0.3304 dB, deemphasis_max 16.06 / 18.00 against 16.07 / 18.01 dB, mux edge
  +0.05 / +0.03 ps, the worst seed's de-emphasis 9.682 against 9.686 dB at slow, in 157 / 176 against 309 / 300
  CPU-seconds; fix: 1 ps (the figures move by under a tenth of any margin), B sources. In the CI run of 213a3b8 the
  OFF-side share of the main pair read 0.79% at fast against 0.51% at 0.5 ps (tt 0.77 against 0.73; a small
  current's ratio, sampled; no row, the plan's aim 2%).
- driver bench CPU at fast: 694 CPU-s (``make driver CORNER=fast`` on 85591ac, this machine; 636 in the clean-clone
  CI run of a8ad40c) against 212-231 at the other corners; cause: 14 of the 40 seeded operating points (seeds 2, 3
  and 5 at every launch state, seed 5 at two de-emphasis states) fell back to dynamic gmin stepping, ~300 Newton
  iterations and 25-50 CPU-s each on the 1 MB seeded deck, where the others took 2-3 s: with the side DACs at code
  0 each OTA holds no current, so whether it rails (gcas 0.075 V, the nominal) or regulates (0.12-0.13 V, seed 2)
  turns on its offset, and Newton from the nominal solution does not cross from one to the other (seed 2, state 0:
  1,000 iterations without converging; from its own solution, 4; with the side DACs nominal, 6). Fix: a seed's
  state starts from the seed's own solution of the last state with the same codes, moved by the nominal's change
  between the two states (benches/driver.py seed_guess), so only the first state of each code group starts from the
  nominal: 348 CPU-s (350 s wall, the same command and machine, the tree of 5fc3238); at tt / slow / slow_lowr 194
  / 192 / 244 against 259 / 197 / 269 CPU-s (``python3 benches/driver.py --corner C``, new and old tree one after
  the other; every printed figure the same, four seeded levels of 120 moved by 0.1-1 uV); at fast every printed
  figure the same but deemphasis_off_worst_seed, seed 3 (0.7045 dB) in place of seed 2 (0.7046 dB): seed 2's level
  at state 1 moved by 1 uV (-0.134319 against -0.134318 V), within Newton's tolerance, where the two seeds stood
  0.0001 dB apart.
- driver bench, the main pair's OFF-side share with the output path as one level: the 0 V sources on the main
  pair's drains sat between tx_outpath's taps and its pads and had to go; the share read from the OFF device's
  channel current (ids of the unit devices, outsw's 8 x size a side) is 0.02878% at tt against 0.3353% through the
  sources; cause: at a UI centre the pads still move, and the drains' junction and wire capacitance carry ~18 uA of
  displacement current through the sources, ten times the OFF device's own conduction; the figure now reads the
  conduction, which is what its name says (driver bench at tt: every other figure the same to its printed digit, 93
  against 89 CPU-s).
- driver bench at fast in the clean-clone CI run of a5ffc0b: the nominal DC deck's second state (launch codes, data
  low) found no operating point under KLU ("Transient op failed, timestep too small"; singular-matrix warnings on
  the DAC's bit and bias nodes and a mux's precharge node), and the bench stopped; cause: with term_leg at code 3
  the pads sit a few mV elsewhere and KLU's gmin and source stepping no longer reach the DAC loop's solution from
  zero (the same deck with gmin 1e-14, or 50 gmin and source steps, or itl1 1000 still failed); fix: a DC deck
  whose operating point KLU does not find runs once more under Sparse, where all eight states solve
  (benches/driver.py run_dc), and the bench prints which decks needed it.
- the driver bench at fast with 20 seeds: 374 CPU-s in the clean-clone CI run of 50b0cd0 against its 6 CPU-minutes;
  cause: 11 of the 160 seeded operating points take dynamic gmin stepping from the nominal guess (8-21 CPU-s each),
  each the first launch or max de-emphasis state of its seed; tried: solving the max de-emphasis states first and
  starting each seed's first launch state from its own max de-emphasis solution moved by the nominal's change (of
  five seeds that had stepped, four then solved in 1.5-1.7 CPU-s at the same level), but over all 20 seeds six
  others then stepped and the bench took 490 CPU-s alone, every figure the same; not taken; a first try by direct
  Newton alone (gmin and source stepping off) fell to ngspice's transient operating point, slower still, and was
  stopped. In the clean-clone CI runs of dda6d7d and 882809e the bench at fast took 339 and 346 CPU-s, inside its
  360 (its circuits unchanged: the machine's day), but in that of f2b38f3 397 CPU-s, every bench there 15-30% slower
  than in dda6d7d's; so driver_cpu_fast stays in signoff/pending, its cause the stepped operating points above.

Termination calibration
-----------------------

- termcal's DC table: an operating point of 32 termcal instances (replica, azpre, StrongARM each) in one deck had
  not converged after 12 minutes, and one instance with az low not after 5; cause: with az low the AC-coupled
  stages' gates float at DC, and the latches are bistable; fix: the replica and its reference are a block of their
  own (termrep), whose DC run at every code (one instance, codes by alter, 32 operating points) takes ~1 CPU-s, and
  the comparator is run in transient from auto-zero (az high at the operating point) in the term bench.
- term_leg's first sizing (from circuits/term_trim.sp: four legs of 3% of 50 ohm's conductance, switches at 5% of a
  leg, a 64 ohm fixed leg) reached rscale 0.8 at code 0, 51.2 ohm, and at rscale 1.2 left under a code to spare;
  cause: four 3% bits span 45% of the conductance, where 0.8-1.2 needs 50% with room at both ends; fix: five binary
  legs of ~1.7% (tt) on a 67 ohm fixed leg: the rounded code is 3-4 at fast and slow_lowr, 14-15 at tt and 27-28 at
  slow (term bench), and the switches at ~20% of a leg (half the fins) cut the legs' pad capacitance to 3.5-18 fF.
- termrep's reference: with the divider's NMOS footer at 64 fins the divider read 0.4-0.7% low in ratio (footer
  83-111 ohm against 20 kohm), which moves the calibrated resistance the same; fix: 256 fins (20.5 ohm at tt and
  fast, 28 at slow), 21 ohm taken off the lower resistor.
- term bench's S22 deck: ``ac lin 2 5e9 10e9`` printed one row; cause: not found (ngspice 45 gave one data row for
  that sweep); fix: ``ac lin 6`` and ``meas ac ... find ... at=`` at 5 and 10 GHz, each read by name (a missing one
  fails).
- CPU of the calibration: the lane's slice deck at slow from the clean-clone CI run of a5ffc0b took 308 CPU-s run
  alone with termcal in the slice and 281 with its instance left out (the same 11,094 time points, 39,773 against
  39,856 iterations): termcal's 114 devices, off in mission, cost ~10% of a lane, as ngspice evaluates every OSDI
  instance at every iteration; in the CI run, 8 benches side by side, the same deck took 479 CPU-s. The term bench
  took 34-43 CPU-s a corner there, each bench's own calibration 3-10 CPU-s.

Sense path
----------

- sense path, averager: three 2 ns sections (impedance x3 a section) settled slowly once loaded: poles 1.4 / 2.5 /
  7.1 ns at slow (RC +44%), a step 3.6% short at 28 ns and 2.0% at the logic's 32 settle words (the sense model
  assumes three buffered 3 ns sections, 1.6e-3 at 32 words); the sense bench's pattern read 0.717 mV/ps against the
  0.75 of the pattern's own area; cause: the sections load each other; fix: 1 ns sections (the capacitors halved):
  poles 0.7 / 1.2 / 3.5 ns at slow, the averaged pattern 0.7475 mV/ps at slow, ripple on the calibration pattern
  33-106 uVpp over the corners (sense bench, schematic).
- sense bench, pattern deck: with the preamp held in auto-zero both 20 fF input caps hang on avgp (the crossbar's
  auto-zero state), so the two averagers settle apart: +1.4544 / -1.4893 mV for UI_1 - UI_2 = +-2 ps at slow; fix:
  the pattern runs with the crossbar straight, as in a trim, its gate nodes started at 0.38 V by .ic (an operating
  point with them floating does not converge): +1.4912 / -1.4987 mV.
- sense bench, time step: ngspice stopped with "timestep too small" at 20 and 50 ps maximum steps, at the
  crossbar's release and at the latch's regeneration, first with the logic pins driven through 200 ohm onto nets
  with no capacitance (fixed: 0.15 fF on en, az, swap and clk like every other net), then still at 20 ps with
  trapezoidal or gear, Sparse or KLU, rshunt 1e12-1e13 or trtol 1 (five seeds at fast each: all failed); at 10 ps 1
  run of 10 failed, at 5 ps none of 10; cause: not found (a step cut to 1e-23 s does not converge either, so it is
  not truncation); fix: 10 ps, and a seed whose run stops is run again at 5 ps (the bench prints each seed's step);
  14 against 28 CPU-s a seed at fast.
- sense bench, hold drift: the first hold run started from the ramp's foot, -3 mV at the pads, where stages 3 and 4
  sit 100-300 mV off balance; the auto-zero switch of stage 4, at 170 mV across it, pulled its gate node back by 15
  mV in 30 us, read as 15-30 mV of drift; cause: the run's state, not the one a decision is made in; fix: the hold
  starts from the gate nodes at the up ramp's flip with the pads at the offset found. Summing the four stage
  inputs' changes unreferred then read 1.7-2.1 mV at slow; fix: each change referred to the pads by its stage's
  gain, measured on the same ramp over the 2 ns before the flip: 0.04-0.69 mV over the four corners, stage 1's own
  share under 1 uV.
- sense bench under signoff (signoff sim ... sense --corner slow): no figure read, as the bench printed its figures
  as sense.offset_mv and the rest, where signoff reads each bench's own names (offset_mv); fix: the bench's names
  without the prefix, as the other benches print them; signoff sim at fast then read sense_offset met at 0.6894 mV
  and sense_seeds 5.
- sense path supply: an operating point of the whole sense instance read 23 uA with sense_en low; cause: in an
  operating point the StrongARM's SR latch sits at its metastable point (q = qb = 0.34 V at tt: its .ic acts in a
  transient only) and its output inverters conduct; not a circuit current (in a transient the latch starts at q =
  0); the preamp and bias alone: 56 / 71 / 95 uA at slow / tt / fast with sense_en high, 7 nA with it low.
- sense bench, sensitivity through the transistors (pattern 0110 from the four clkpre, the main-tap mux, outsw,
  idac, term and the pads into rcavg, nominal devices, ph2's bench clock +-5 ps), first form: the rcavg outputs
  read over the last ns of a 5-6 ns run, the averager's caps started by .ic at the ideal answer (0.75 mV/ps x the
  bench's D) and the start corrected by rcavg's own step response (fraction 0.70 over that window at tt): 0.747
  mV/ps at tt against 0.79 from the pads' own mean in the same runs; cause: the output path had not settled: the
  idac's mirror drain x falls from 99 mV (the operating point) to 92 mV at the first mux crossings and its OTA
  brings it back at ~0.6 mV/ns, so the pad swing rose from 168 to 176 mV peak over 5 ns (tt) and the averager, ~2.4
  ns behind, read an earlier, smaller swing; starting the bench clocks in their running state (ph1 and ph2 high at
  the operating point, the pads at full swing, as the bench now does) left the same drift; fix: the figure is
  rcavg's settled gain (0.99999 at 30 ns, its step run from an ideal source) times the change of the pads' mean
  difference over the last ns per ps of D, D and the mean both from the pad crossings of the same runs; the
  averager's start-corrected reading is printed beside it (0.7776 / 0.8613 / 0.6794 / 0.6792 mV/ps at tt / slow /
  slow_lowr / fast against 0.792 / 0.898 / 0.6911 / 0.6828). Residual: the pads' slope still rose 0.0026 / 0.0071 /
  0.0022 / 0.0003 mV/ps over the last ns, so the figure reads low by that rate times the DAC's remaining settling
  (in a trim the DAC has had 256 words of DAC_ON); the same pair run to 20 ns at tt (4 ps step, 144 CPU-s) read
  0.7938 mV/ps from the pads' mean and 0.7936 from the rcavg outputs themselves (step fraction 0.9993), against
  0.7925 at 5 ns with that step: the 5 ns figure reads 0.16% low at tt, and the averager passes the pads' mean. The
  pads' mean moves less than their crossings: 0.792 mV/ps at tt is a 317 mVppd equivalent swing where the pad
  levels sit at about +-176 mV; with ph2's fall moved, the mux's windows 2 and 3 overlap or part for those 5 ps and
  the edge's shape changes with its crossing (not measured further).
- sense bench, sensitivity time step: at 4 ps fast read 0.6708 mV/ps against 0.6814 at 2 ps, D at the pads 0.7 ps
  off (+10.76 / -10.80 against +10.04 / -9.99 ps) and D varying 0.27-0.44 ps rms period to period (0.09 at tt);
  fix: 3 ps, 0.6828 at fast (tt 0.7920 against 0.7925 at 4 ps).
- sense bench, sensitivity runs side by side in one folder: one ngspice found no compact model ("Unknown model type
  bsimcmg_va") as the other run's spice.run rewrote the folder's .spiceinit while it read it; fix: a folder a run.
- sense bench, sensitivity under the goal (>= 0.75 mV/ps at every corner), the sense bench of 9c526ff (3 ps step):
  tt 0.792, slow 0.898, slow_lowr 0.6911, fast 0.6828 mV/ps (equivalent swings 317 / 359 / 276 / 273 mVppd with the
  main tap alone); cause: the launch swing at slow_lowr (R -20%) and at fast, and the pads' mean moving less than
  their crossings (note above), not the averager (gain 0.9996-1.0000); fix: none in the circuits.
- sense bench, hold drift from an off-balance start (the gate nodes at the ramp's foot, the pads at -3 mV, stages
  3-4 off balance) beside the hold from the flip, each stage's change referred to the pads by its own gain:
  0.39-0.81 / 0.40-0.66 / 0.57-0.99 / 0.76-1.40 mV over seeds 1-5 at tt / slow / slow_lowr / fast, against
  0.10-0.38 / 0.04-0.49 / 0.04-0.37 / 0.08-0.69 mV from the flip; the 15-30 mV recorded above for such a hold was
  the sum of unreferred changes. The offset figure now takes the worse of the two holds: 0.961 / 0.965 / 1.287 /
  1.405 mV (was 0.533 / 0.785 / 0.675 / 0.689), within the row's 2 mV; fast's seed 4 is the worst (0.000 + 1.405
  mV).
- sense bench, offset as a trim drives the path (`benches/sense.py --trim-seeds N`, not in the default run): en and
  az high for the logic's 256 az words from the operating point, az low, 48 settle words (the register default
  then; 32 now), the comparator clocked as rtl/trim_loop.sv does (high 2 words of 6, the answer read before the
  next decision), a +-1.5 mV ramp at 0.3 mV a decision straight, then swap high, 48 words, the same ramp swapped;
  the pads carry pattern 0110 (300 mVppd, 15 ps edges) throughout, where the logic sends PRBS during AUTOZERO. Seed
  4 (the seed with the largest drift): straight +0.150 / swapped -0.150 mV, midpoint 0.000 mV at tt; +0.300 /
  -0.300, midpoint 0.000 mV at slow_lowr; the fast ramp read +0.150 / +0.300 mV for the same seed, so the fast
  ramp's straight offset is the one a trim's straight search sees and the swapped search cancels it (the logic's
  midpoint), within the 0.3 mV decision step. Cost: 277 / 310 CPU-s a seed (tt / slow_lowr; ~640 ns at a 10 ps
  step), so the five seeds at every corner would add ~23-26 CPU-minutes a corner against the bench's 2.5; left out
  of the default run for that reason. Not done: the hold from an off-balance state inside that run, and the other
  seeds and corners.
- sense bench CPU after the sensitivity moved to the transistors and the second hold: 200 / 196 / 176 / 182 CPU-s
  at tt / slow / slow_lowr / fast (48-54 of it the sensitivity pair at 3 ps, ~1.5 a seed the two holds), on a
  machine whose other jobs held a load of 4-6 on its 8 cores; the bench of 142e7de (ideal pattern source into the
  sense path) read 189 CPU-s at tt on it at the same time, against the 67-70 recorded in CI, so the 2.5 CPU-minutes
  a corner could not be checked here; what the budget leaves out: the trim-like offset for every seed (~23-26
  CPU-minutes a corner).
- sense_sensitivity, attempt 1 (missed): the main DAC at its full scale in the calibration frames, code 63 (6.3 mA)
  where the register sets 60; ``python3 dev/sense_variants.py --corner C --main-code 63`` (the sense bench's own
  sensitivity(): the same decks, runs and figure; the offset runs, whose pads come from ideal sources, left out;
  the tree of 5f81f94): slow_lowr 0.7254, fast 0.7178 mV/ps (290.2 / 287.1 mVppd equivalent), against 0.6911 /
  0.6828 with code 60, which the same script reads to the digit of the sense bench's figures (tt 0.7920 too); 42-44
  CPU-s a run. Cause: the figure scales with the current, +5% at most, where R 20% low needs +10-11%; tt and slow
  not run. Not adopted.
- sense_sensitivity, attempt 2 (met on development runs; not adopted): circuits/term_trim.sp, each pad's
  termination as a 64 ohm fixed leg and four binary legs (1600 / 800 / 400 / 200 ohm, each scaled by rscale, behind
  a PMOS LVT switch at VDD of 100 / 200 / 400 / 800 fins, Ron ~5% of its leg at tt, 6.6% at slow), a 4-bit code on
  the complement pins cb0..cb3. DC run of the cell, each pad held at VDD less 75 mV (``python3 dev/term_trim_dc.py
  --corner C``): code 7 50.47 ohm at tt, 14 50.17 at slow, 1 49.31 at slow_lowr and at fast (codes 0 / 15 read 64.0
  / 40.6 ohm at tt; padn the same to 0.1 mohm; 10 and 150 mV drops within 0.3 ohm of the 75 mV reading).
  Sensitivity with the cell at that code in place of term (``python3 dev/sense_variants.py --corner C --term-code
  N``): slow_lowr 0.7723, fast 0.7627, tt 0.7956, slow 0.8244 mV/ps (308.9 / 305.1 / 318.2 / 329.8 mVppd
  equivalent), 42-46 CPU-s a run; fast holds 1.7% of margin. Cost: the off legs' switch drains load each pad
  through their resistors, added pad capacitance (.ac of the cell against term at the same code) 52.6 / 54.5 fF at
  1 GHz and 48.3 / 49.7 fF at 10 GHz at code 1 (slow_lowr / fast), 30.6 fF at code 7 (tt), 4.1 fF at code 14
  (slow), beside the 150 fF of pad and ESD; 1/Re(Y) at 10 GHz falls to 47.0-47.2 ohm at code 1. Half the switch
  fins would about halve that capacitance for a Ron of 10-13% of a leg (not run). The code is picked here from the
  cell's own DC run at each corner; a product takes it from a termination calibration against a precision
  reference, which is not built. Not adopted: the trim changes every bench's output path and figures (lane, driver,
  trim, model), which this note does not decide; the sense bench keeps term.
- sense_sensitivity, attempt 3 (met on development runs; not adopted), after a look at the notes' remark that the
  pads' mean moves less than their crossings (probes of the code-60 runs, pad and tail waveforms beside the
  figure's): the +-176 mV are the peaks just after each edge, decaying to +-153 mV before the next (tt); the pads'
  common mode gives the settled current, 5.99 / 5.96 / 6.01 mA at tt / slow_lowr / fast, so the settled swing 2 I
  (R || 50) is 299.6 / 264.8 / 267.2 mVppd, and the figure's equivalent swing (316.8 / 276.4 / 273.1) lies 5.7 /
  4.4 / 2.2% above it, not below. The mean of a frame-periodic pattern follows the settled step at the moved edge
  (A D / T for any pattern whose D is its high less its low time, T = 4 UI fixed by the four phases), so no
  pattern, mux edge or outsw switching recovers the 10% that R 20% low takes; only the current and the resistance
  set it. Built: the term trim of attempt 2 with the main DAC at 63 in the calibration (``python3
  dev/sense_variants.py --corner C --term-code N --main-code 63``, the codes of attempt 2): slow_lowr 0.8109, fast
  0.7985, tt 0.8355, slow 0.8665 mV/ps (324.4 / 319.4 / 334.2 / 346.6 mVppd), 43-48 CPU-s a run: 6.5% of margin at
  fast. Cost: the trim's costs above, and calibration at 6.3 mA where data runs at 6 mA (the mux-to-pad delay at
  the other current not measured). Not adopted, as attempt 2; the row stays pending.
- sense_sensitivity with the calibrated termination alone (main code 60 in the calibration): 0.7416 mV/ps at
  slow_lowr (sense bench on the tree before e86e844, schematic); cause: the pads at 49.5 ohm beside the line's 50
  give V_ppd 0.297 V, and the averaged difference is V_ppd / 400 ps; fix: the main DAC at 63 from DAC_ON through
  TRIM (trim_main): 0.7765 at slow_lowr, 0.7926 at fast (same runs); the post2 tap in phase was not needed and is
  not built.
- the first split of the sense path's noise counted the preamp's sample at the end of auto-zero as decision noise
  (1.91 mV rms at slow); cause: auto-zero runs once, before the termination calibration and the trim, so that
  sample holds for the whole trim: an offset, not noise; fix: a decision sees the averager and one preamp sample
  (1.40 mV), and the trim model adds one draw of the stored sample (1.30 mV rms) to its 2 mV offset
  (doc/design_review.rst R71).
- the .noise deck of the sense path found no operating point (NaN): the preamp's gate nodes hang on their coupling
  capacitors with leakage alone once auto-zero releases; fix: in that deck alone, a 1e12 H choke from each gate
  node to the bias level stands for the charge auto-zero left (a short at DC, noiseless, 6e15 ohm at 1 kHz against
  the coupling capacitor's 8e9); default gmin stepping sometimes ended on a wrong operating point (a gate node
  1.4-10 mV off), so the deck takes source stepping (gminsteps=0) and checks the operating point.
- azpre off (en low): the sense path's operating point failed (gmin, source stepping and the transient start)
  with sense_en and sense_az low, and termcal's alike; cause: outside auto-zero the coupling caps' far plates and the
  crossbar plates float at DC; fix: the auto-zero input is az OR NOT en (a NOR ahead of the buffer), so an off path
  sits in auto-zero with every plate on vb or avgp; the path's operating point then solves in 0.15 CPU-s (tt). The
  release sequence is unchanged: en and az rise together at AUTOZERO as before.
- sense documents: the README read sense_offset as met and signoff/pending as holding no missed row, and pending's
  sense_az_noise said the stored noise "passes" 2 mV in a fifth of slices; cause: the row's figure (1.519 mV at
  fast, dda6d7d's run) is a noiseless transient, and the auto-zero's stored sample alone (1.553 mV rms at
  slow_lowr, the .noise run) puts 20% of slices beyond ±2 mV (2 mV is 1.29 sigma); fix: the row's note (its
  share computed from the run's rms and the row's bound), the Sign-off paragraph, the datasheet's sense section
  and "exceeds" in sense_az_noise and design review R71; the circuit stands as R71 leaves it.

Phase trim loop
---------------

- trim_loop: the plan's rule "trim_fail when a search finds no flip" failed a trimmable phase: true code 1 with a
  +2 mV offset puts two of the four flips 4.5 codes below code 0 (logic bench, trim_cases
  noise_codes_near_range_end); cause: a +-2 mV offset always pushes one search of an offset pair past a range end
  near it; fix: noflip only when both searches of a normal/inverted pair with the same comparator inputs ran off
  the same end.
- trim_loop: with the four-flip mean rounded down on every phase, a static model of the rules at 0.5 ps steps and
  no noise left up to 1.31 ps of UI error (64% of 200 random +-6 ps sets above 0.7 ps); cause: each flip code is
  the first code above the flip, so every phase's tie lands half a code high and the three add in the mode that
  moves all boundaries together; fix: ties round up on ph1 and ph3, down on ph2 (worst 0.81 ps, 4% above 0.7 ps,
  same model; slow_corner_small_errors 0.59 -> 0.34 ps in the RTL); not fixed: quantisation alone can still exceed
  the 0.7 ps budget without dither (open).
- trim_loop: Icarus 13 printed "constant selects in always_* processes are not fully supported" for part-selects
  inside always_comb; cause: a simulator limitation; fix: the search arithmetic in continuous assigns.
- trim_cases: a per-word await with cocotb's Python clock cost 240 us a word; cause: the Python clock and six reads
  a word; fix: an event-driven harness and the C clock (115 us a word).
- trim_loop: an error 3.4 codes past a range end trimmed to 1.32 ps with no fail, and a phase needing code 126.6
  failed; cause: searches clipped at 0 and 127 pulled the four-flip mean inward by about half the offset, and "a
  code ends at 0 or 127" stood for "beyond the range"; fix: searches run 32 codes past each end by moving the
  neighbour phases instead (each interval sees 2 b_k - b_k-1 - b_k+1), and trim_fail means the mean flip lies over
  half a code outside 0..127, or a search ran off -32..159 (trim_cases range_end_just_inside,
  range_end_just_outside_fails). Left: with a neighbour already at its own range end, a phase just inside can read
  as failing; a phase beyond the range never reads as passing.
- trim_loop: a clamp function with part-selects called from always_comb drew Icarus's "constant selects in always_*
  processes are not fully supported"; cause: a simulator limitation; fix: continuous assigns.
- trim harness: a run of six full sweeps went 20 words past the harness's word bound of 28,900; cause: the bound
  left out each decision's step word and the words a phase and a sweep take; fix: logicbench/trim_cases.word_limit
  counts them (29,500; the RTL's own time-out is 60,000 words); the 11 trim cases pass as before.
- trim_cases fast_corner_clamped_first_step, first form on the new loop (ph1 9 ps early, ph2 9 ps late on the +-12
  ps table): code1 112 after sweep 1, and the case's check "sweep 1 puts ph1 at 127" failed; cause: the premise was
  the coupled per-phase loop, whose first sweep reached past the range through the neighbours; the target loop
  lands ph1 at 112 in one sweep; fix: the case's nearest meaning, ph1 needing 127.0 (11.9 ps early), where sweep 1
  puts it at the end and the differential searches on one side of the offset pass 127 (ph3 goes on alone).
- trim_loop, differential target in whole steps (code1 + d, code3 - d): slow_corner_small_errors ended at 61/59/60,
  0.64 ps (bound 0.7); cause: a whole step reads code1 - code3 to two codes and, with no dither, the flip sits up
  to one probe above the crossing; fix: the differential probes in half codes (code1 - code3 to one code) and sets
  the even delta nearest its crossing, which keeps code1 + code3: 60/59/61, 0.39 ps (static model of the rules, 300
  random +-6 ps sets at 0.5 ps a code, no offset: worst 0.82 -> 0.66 ps, 5% -> 0% over 0.7 ps).
- trim_loop, stop rule with moves counted per target: at 1 mV rms noise (trim_cases noise_ends_on_one_lsb_rule, now
  noise_ends_on_small_move_rule, seed 1) sweep 3 moved ph3 by 1 in the common target and 1 more in the
  differential, 2 codes net, and still ended on "none over 1 LSB"; and a phase beyond its range, moved and moved
  back within every sweep, ran all 6 sweeps (20,220 words); fix: a move is a code at the sweep's end against its
  start: seed 1 runs a fourth sweep, and range_end_just_outside_fails ends after 2 sweeps (7,964 words) with fail =
  1.
- trim_loop, FAIL: after a trim time-out the loop kept searching; in a run frozen at the search probe (127, 0, 64)
  STATUS read 0x2e, 0x102e, 0x202e and 0x306e (sweeps 0-3, noflip set) and the loop's committed codes took 3 values
  in FAIL; cause: the loop stopped only at its own end, and tx_logic froze its outputs at the word of the failure,
  probe included; fix: the sequencer's FAIL state holds the loop's ``abort`` (busy low, no frames, comparator clock
  or swap, committed codes and flags held), and in FAIL tx_logic takes trim1..3 from the stopped loop (top_cases
  trim_timeout_fails at 1,000 words: trim_init; trim_timeout_after_commits at 2,700 words: ph2 committed, ph1 and
  ph3 trim_init; STATUS, the loop's outputs and every code still over 5,000 words).
- trim_loop, words: the slow trim bench's ten runs (commit 142e7de, its sense models re-run through the logic
  alone) took 14,292-28,992 words, six of them stopping at max_sweeps, and top_cases' whole sequence reached
  MISSION after 40,352 words (long channel); cause: every sweep ran 12 full 8-decision searches (~4,900 words at
  settle 32, 6,400 at the register's 48), and the coupled interval readings (2 b_k - b_k-1 - b_k+1) left codes
  creeping or toggling by one code from sweep to sweep; a first fix on that loop (searches that start at the last
  flip, over-relaxed moves, a stop on a one-code return) converged the ten runs in 6,870-9,194 words but was not
  kept, as the loop moved to the duty-cycle targets, which are read directly: at slow the ten runs of the trim
  bench (463414e) took 7,964-11,028 words, all converged, and the register default settle is 32 words (rcavg to
  1e-3 in 28 ns at slow, 4 words of pad latency).
- trim_loop, ph0 as the fixed reference: the ph2 target moved ph2 alone, so ph2 had to take all of its error
  against ph0 (10 ps of the bench's 55/55/45/45 plus its seed's predriver and pad offset), past the 10.51 ps the
  fast trim reaches (trim_fails, 3 of 10 fast runs); on the model, trim_cases fast_ph2_12ps_late_shared (+-12 ps
  table, ph2 12 ps late against ph0, +2 mV) ended at code2 0 with fail and noflip on that loop; cause: only the
  intervals matter, and holding ph0 spent none of its range; fix: the first target moves ph0 and ph2 as a pair
  (code2 + ceil(d/2), code0 - floor(d/2), even committed step, code0 + code2 kept), so each takes half: the same
  case ends at codes 96/70/32/69 (ph0 +6.05 ps, ph2 -6.05 ps), 0.181 ps, 2 sweeps, no fail. The trim bench at fast
  was not re-run with it.
- trim_loop, common target on ph1 and ph3 alone, found by working cases through the duty-cycle loop's rules (no
  run): ph1 and ph3 each needing code 126.6 on the tt table with a +-2 mV offset put both at 127 past the step d =
  126, the reading flat at -0.36 mV, two of the four searches run off their span and noflip and trim_fail follow in
  every sweep with no phase needing a code outside 0..127; and a 12 ps I/Q skew at fast (ph1 and ph3 12 ps early
  against ph0 and ph2) reaches 20.7 of the 24 ps b1 + b3 needs; cause: the common target spends only ph1's and
  ph3's range, code0 + code2 pinned. A fix was built and run on the logic bench only: the common target moving all
  four phases (ph1 and ph3 up, ph0 and ph2 down, one phase a step; where both of one sign stop, the other two take
  the excess) with noflip only when the normal and inverted searches with the same comparator inputs ran off the
  same end: both cases trimmed (0.180 ps; 0.094 ps, each phase within 6.05 ps of its start), but the fast clamp
  case's premise went (ph1 112 after sweep 1, the row trim_clamp_case_clamped missed), two range-end cases turned
  into listed misses and an even-step form first tried lost 0.3 ps to quantisation (0.34 -> 0.61 ps on
  slow_corner_small_errors); not adopted in this version, so both cases stay open (doc/design_review.rst R21).
- the trim's I/Q skew at fast: ph1 and ph3 together 10.5 ps late on ph0 and ph2 failed with each phase's reach
  +-11.2 ps, as common moved ph1 and ph3 alone; fix: common moves all four phases and keeps the sum of the four
  codes, over a 9-decision span (d = -255..255); the +-20 ps skew of the specification's range then trims within
  0.16 ps on the +-12 ps table (trim_cases.iq_skew_within_range; doc/design_review.rst R66).
- the four-phase common with ph0 and ph2 moved a code at a time on odd d: at 1 mV rms a decision two of six seeds
  ended 0.75 ps off (slow table, ph1 5.25 ps late) against 0.25 ps with common on ph1 and ph3 alone; cause: code0 +
  code2 took the noise's parity, and the pair's even d then could not reach the code2 - code0 it needed; fix: ph0
  and ph2 move in whole codes each (round(d/4)), ph1 + ph3 take the rest, so code0 + code2 stays even.
- the four-phase common handing a clamped phase's excess to its partner: ph1 alone 20 ps late at fast took 5-6
  sweeps (23,123-24,898 words, one noisy run stopped at max_sweeps unconverged), each common pass undoing part of
  what the differential set; cause: the handover changed the pair's difference, the differential's setting; fix:
  common keeps each pair's difference, a pair's sum stops where a code of it would pass 0..127 and the other pair
  takes the excess: 3 sweeps (trim_cases.no_false_fail_within_range).
- trim_fail on trims that reached their need: the beyond flag took every raw code outside 0..127, also where the
  partner took the excess (fast, model residual 0.19-0.23 ps), and a search clipped by the offset at the reach's
  end counted as no flip (needs 126.4-126.6 codes apart failed); fix: beyond only where a partner cannot take the
  excess, and a clipped flip taken from its pattern partner moved by two measured offsets (doc/design_review.rst
  R67).
- three comparator clocks a decision at the sense path's noise: on the logic bench's linear tables with 1.40 and
  1.64 mV rms a decision (slow), 30 runs each read up to 1.0 ps of model residual; fix: seven clocks on the narrow
  span (its decisions sit near the crossing) and the stop rule's bound at 2 LSB: 0.5 ps, 14,341 words at most
  (three sweeps) against 11,461 (development runs on the logic, before the code path's stages, which add 458 words
  to three sweeps; five votes read 0.48 ps at fast against 0.29, in 12,901 words).

Phase trim bench
----------------

- trim bench, characterisation: one transient a seed steps every phase's code once a frame (138 frames, 27.8 ns).
  Codes switched just before the trimmed node's reset gave boundary errors of up to 1.3 ps that died away over
  frames; cause: a trim unit switched while its cap holds charge; fix: codes change 50 ps after ck(k) rises, while
  ph_in is high and the node is held low. Switching units off left their plates floating, and the first edge after
  misread by up to 0.12 ps; fix: every code that is a multiple of 16 is held two frames and read on the second.
- trim bench, time step (slow and fast, nominal): at 2 ps a settled trimmed edge reads the same frame to frame
  within 0.003 ps rms, as at 1 ps; at 3 ps within 0.03 ps at slow, but the check's UIs at fast moved by up to 0.17
  ps; at 2.5 ps the steps at fast misread by up to 0.13 ps; gear and a looser reltol gave no cut that kept the
  tables; fix: 2 ps for both the characterisation and the check.
- trim bench, residual: the model's own residual after trim is 0.39-0.64 ps over the corners (quantisation of a
  0.27-0.49 ps step and the search), the pad's 0.69-1.08 ps; the rest is the mux's and outsw's offsets at each
  boundary, which the sense model, built from the clkpre tables at the mux gates, does not carry (up to 0.96 ps
  between gates and pad at slow). The model's clock errors are the bench offsets plus each seed's predriver offset
  at code 64 measured at the gates (without that the +-3 ps predriver offsets at slow stay untrimmed).
- trim bench, pulse-width distortion: with one data polarity (1010 or 0101 alone) the trimmed UIs read 1.71 / 1.79
  ps worst at slow / slow_lowr, over the specification's 1.5 ps; cause: 1.58 ps of pulse-width distortion from the
  output pair's mismatch, which moves rising against falling transitions and which no phase trim corrects; the
  row's figure is the UI averaged over both polarities, the part the clock spacing sets and the part the sense
  path's inverted pattern measures; both figures are printed (ui_error_trimmed_ps,
  ui_error_trimmed_one_polarity_ps) and the README states the choice.
- trim bench at fast: seed 1 with 55/55/45/45 put ph2 at code 0 and the loop flagged fail, though its UIs lie
  within 0.54 ps; cause: ph2 carries 10 ps of the bench's error and its own seed's predriver offset, past the 10.51
  ps that the worst seed's trim reaches below the centre at fast (range row: >= 10 ps); a correct flag: the logic's
  failure means an error beyond the trim range. trim_fail_runs prints the count.
- trim bench, tolerances once more (characterisation of seed 1, slow and fast, side by side): reltol 3e-3 with
  vntol 1e-5 against the defaults cut 6-7% of the CPU (35.9 / 42.7 against 38.3 / 45.7 CPU-s) with the same 13,963
  time points (the step sits at its 2 ps maximum), moved the tables by up to 0.006 ps at slow but by 0.068 ps at
  fast, where the largest and smallest steps read 0.203 / 0.154 against 0.246 / 0.107 ps; not taken. The bench's
  cost is set by the 2 ps maximum step over 5 x 27.8 ns of characterisation.
- trim bench with the unit-instance DAC: 1,249 CPU-s at tt (656 s wall; 377 with the gate-switched mirror); cause:
  the check transients carried the DAC's 1,893 unit instances each under its own offset, against 36 devices; fix:
  the check runs the DAC at nominal (benches/trim.py CHECK_NOMINAL, txslice/mismatch.py apply(nominal=)), as its
  offsets move the main tap's static current, which the four phases share, and no phase's edge against another's:
  at tt ui_error_trimmed read 0.7065 ps with the DAC under mismatch and 0.705 ps without, the untrimmed 8.242 /
  8.24 ps; 386 CPU-s. The DAC's own mismatch is judged by the dac bench (every instance, 20 seeds) and the driver
  bench (5 seeds).
- trim sense path, calibration frames: the specification's frames of interval k ("slot k alone high" then "slot k+1
  alone low", alternating frame to frame, and their complements) read at the pads (whole 400 ps cycles, main tap
  alone, codes 64, no clock error, nominal devices; ``python3 dev/frames_probe.py --corner slow``) a half
  normal-less-inverted of +1.83 / +1.76 / +4.01 / +4.32 mV for intervals 0-3 (-0.33 / -0.17 / -0.25 / -0.28 mV at
  tt), about 2-4 ps at the ~1 mV/ps the pads give, where every pad UI of 1010 read 50.0 ps; the four sum to 12 mV
  where real interval differences sum to 0. Cause: the frames change slots' data from frame to frame and put
  isolated bits beside 2-bit runs, and outsw switches hard after a mux whose output has not settled within a UI
  (the mux edge 39 ps at slow): each transition's crossing moves with the bits before it, and summed over a frame
  pair's six transitions those shifts (the three-bit correlations of the pattern; one of them, three UIs back, is 2
  in every ordering of the two frames) do not cancel; they change sign with the data, so the inverted frame keeps
  them, and the comparator swap cancels only what lies after the swap. An ordering of the frames cannot help (tried
  on the correlations for every sequence of up to 8 frames). Fix: patterns that repeat every 200 ps, 0110, 1010 and
  1100 with their complements, every transition with the same history; in the same run they read -0.07 / +0.02 /
  -0.02 mV (1100, 0110, 1010: half normal less inverted) at slow. Each is read by its own target of the loop (ph2;
  ph1 and ph3 together; ph1 against ph3; doc/logic.rst), so the loop changes with them. The sense model of the trim
  bench now takes each pattern's bias and slope from that seed's own transistor run at two code settings
  (sense.MeasuredPatterns); at slow, seeds 1-5, the worst UI of either polarity after trim read 1.304 ps and the
  polarity average 0.643 ps (trim bench at slow on 463414e, against 1.870 / 1.009 ps on the rectangle model and the
  old frames in the CI run of bb053fe); a run file without the measured patterns is refused (tests/test_trim.py
  test_logic_run_without_measured_patterns_fails).
- trim sense model, rectangles: the sense model built each frame's pad average from ideal rectangles on the
  gate-level delay tables, so it did not carry the mux's and output pair's offset at each boundary (up to 0.96 ps
  between gates and pad at slow), the pulse-width distortion or the pattern's own ISI; cause: no transistor run of
  the calibration frames; fix: the pattern run above, per seed in the trim bench and nominal in the lane and model
  benches (benches/trim.py nominal_patterns), whose biases carry those offsets; at slow the normal-less-inverted
  biases of seeds 1-5 read -0.61 to +1.31 mV (0110), -1.64 to +0.19 mV (1010), -0.43 to +0.73 mV (1100), offsets
  that the loop now trims out.
- trim bench, pulse-width distortion by edge polarity: with one data polarity the trimmed UIs read 1.870 ps worst
  at slow (the CI run of bb053fe), over the 1.5 ps; cause: outsw's pair was one 800-fin device a side carrying the
  full 10 mV offset, which moves rising against falling pad edges; fix: each side 8 unit devices of 25 fins a size
  (32 at the main tap), whose offsets average; the worst pulse-width distortion at slow fell from 1.66 to 0.72 ps
  (trim bench at slow on 463414e), and the row's figure is the worst of every UI either polarity gives (each bit
  width of 1010 and 0101, rise to rise, fall to fall). The lane's deck is unchanged in size (m=8*size is one
  ngspice device line without mismatch); under mismatch the trim bench's check carries 62 more device instances,
  the driver's 124.
- trim bench under signoff: at tt seed 2's pattern run stopped on its operating point ("singular matrix: check node
  n.xdac.npx_a#t", gmin and source stepping failed), and at slow the last pattern window ended 1.02e-8 s, at the
  record's last point, and was refused; cause: the DAC's op is fragile from zero (as in the dac bench's DC decks)
  and the run stopped one predriver delay after the last frame; fix: rshunt 1e9 in the trim bench's decks (0.7 nA a
  node at most; the same seed's pattern run then converged) and one frame more after the plan (the clean-clone CI
  run of dfa2dfd, which these stopped, SIGNOFF FAIL).
- trim bench CPU against its 8 CPU-minutes (`python3 benches/trim.py --corner slow`, this machine, two ngspice at a
  time): 926 and 818 CPU-s on 57d10c2 (load averages 5.5-7.5 and 2.3-3.5, the same figures both times), 927 and 950
  with e03cbd6's trim decks, which save only the written nodes (load 2.6-3.5 and 1.8-2.5; every figure and every
  output file the same, ngspice 18 MB in place of 68 MB; one deck with and without the save line side by side:
  sweep 85.1 / 92.4 CPU-s, pattern run 54.4 / 53.9, so the spread is the machine's). Where it goes (seed 1, slow,
  one deck at a time, ngspice rusage): the sweep 75-85 CPU-s (13,963 time points, every one at the 2 ps maximum
  step, 3.5 Newton iterations each on 140 BSIM-CMG instances, 89% of it device evaluation), the pattern run 48-54
  (3,478 points at 3 ps, 272 instances), a check run 23-24 (1,516 points, 272); the operating points 0.7 / 1.9 /
  2.1 s of those. Cause: ngspice evaluates every OSDI instance at every iteration, and the maximum steps set the
  points. Tried on seed 1 and not kept (a 1 ps run read with cubic crossings as the reference): .options bypass=1
  (the same iterations and tables: OSDI devices have no bypass in ngspice-45); abstol 1e-10, vntol 1e-5 (0.5% and
  2.7% fewer iterations); the trim pins held constant (no change: the B sources cost nothing); the sweep step: 2 ps
  reads each step within 0.011 ps of the reference (rms 0.004, 0.0066 of it the crossings' linear interpolation,
  from the 1 ps run decimated), 2.5 ps within 0.013, 2.5 ps with cubic crossings within 0.0105 (rms 0.0026) for 13%
  fewer iterations but step_max 0.4808 against 0.4758 (reference 0.4776), 2.857 ps (frame-aligned) 0.021, 3 ps
  0.078 (step_max 0.501), 4 ps 0.19 (0.628); a check run at 3 ps, 26% cheaper, read its UIs within 0.062 ps of 2 ps
  and 0.054 ps of the reference (0.042 with cubic crossings, 0.040 at 2 ps); the pattern run at 4 ps moved a frame
  average by 0.31 mV and a bias by 0.50 mV (0101), and at 3 ps (the bench's) the averages read within 0.040 mV of 2
  ps, the biases within 0.059; the sweep and pattern run as one deck would carry the output path's 132 more
  instances through the sweep's 138 frames (1.45 CPU-s a frame at 2 ps against 0.58) to save an operating point and
  two warm-up frames (~3-4 CPU-s a seed): not built; the pattern run's frame averages still move 0.1-0.3 mV from
  the third to the fourth frame after a change at slow, so the settle frames stay; the runs' tails past their last
  read (sweep 75 ps, pattern one frame, check 0.8 frame) are 0.3-6% of a run: not cut. The same machine gave
  bb053fe's trim bench 654 CPU-s at slow (319 in its CI run) and its model bench 245 (109-115): ~2.1x. Fix: open:
  the trim bench's simulations alone (5 x (80 + 50) + 10 x 23 CPU-s here) are past its 480 CPU-s on this machine;
  only fewer simulated points (a coarser step, which moves step_max toward its limit, or fewer frames, runs or
  seeds) would bring it under.
- trim bench CPU against its 8 CPU-minutes, again (``python3 benches/trim.py --corner fast`` on 85591ac, this
  machine, two ngspice at a time, other benches beside it, load 5-6 on 8 cores): 775 CPU-s, 456 s wall (883 in the
  clean-clone CI run of a8ad40c): sweeps 64-86 CPU-s a seed (387), pattern runs 33-53 (221), checks 12.8-19.0 a run
  (151), the logic 13, Python ~3 (tt, seed 1, one deck at a time: the sweep's 13,963 points and the pattern run's
  3,478 all at the maximum step, none rejected, 3.8 and 4.1 Newton iterations a point). Two cuts tried, neither
  kept. (1) Pattern run in the order pattern by pattern, the centre codes then the second setting, one frame to
  settle after a change of codes alone (38 frames in place of 50): at tt (seed 1, six frames after each change) the
  second frame after a code change read within 0.15 mV of the sixth, the frames' own spread at 3 ps; in the bench
  at fast, with the same command, the pattern runs took 40-45 CPU-s (211 in all, while the unchanged sweeps read
  472 against 387: the machine's load), and ui_error_trimmed (0.6857 ps), range and the steps stayed, but the codes
  moved by one in 5 of 10 runs, the polarity-averaged UI error read 0.3828 against 0.3573 ps, the model's 0.5841
  against 0.6306, biases moved by up to 0.25 mV and one slope from 0.577 to 0.759 mV/ps (seed 3, 0101, whose second
  setting moves D by only 16 steps); cause: a 1010-family slope rests on ~3 ps of D, so a 0.1-0.25 mV change in one
  average moves it by tens of per cent; not kept. (2) An interpolated sweep, checked on the fast tables of that run
  (5 seeds x 4 phases) with every third code kept (44 of 128) and a fit of a degree-5 or 7 polynomial in the
  binary-weighted code with each bit's weight free: largest table error 0.061 ps, step_max read 0.028-0.060 ps low
  and step_min 0.03-0.08 ps high (tt, seed 1: 0.02-0.03 ps and 0.005-0.016 ps low); cause: the measured steps carry
  the bits' own mismatch and a ripple of about 7 codes (the trimmed edge's place on the 2 ps time grid, 0.28 ps a
  code), which no smooth model holds; not kept. What stands: every deck's points are set by its maximum step, every
  instance is evaluated at each (OSDI has no bypass), and no run or frame is read twice, so the 480 CPU-s needs one
  of the changes already turned down (a coarser step, fewer frames or a fitted table) or a different bench: open.
- trim bench at fast in the clean-clone CI run of 4c7198c: stopped by its bench time-out (20 minutes of wall in
  signoff/tx_slice.toml) and printed no figure, so every trim row at fast failed; at tt / slow / slow_lowr it took
  19.7 / 19.1 / 19.2 minutes of wall (1,416 / 1,338 / 1,356 CPU-s) beside the other benches, against 601 s wall and
  1,039 CPU-s run alone at fast on c58550b (ui_error_trimmed 0.639 ps, range 10.53 ps, 0 trim fails); cause: the
  clamps' unit devices (128 instances more a mux under mismatch) raised the bench's CPU ~25%, and CI's load the
  rest; fix: the bench's time-out at 30 minutes, a hang guard and no figure's bound; not yet run through CI.
- trim bench CPU, the load mux's clamps: at tt (seed 1, each deck run alone, scratch script over benches/trim.py's
  decks) the sweep took 128.0 CPU-s for 13,963 time points (the 2 ps maximum step binds throughout), the pattern
  run 65.6 and a check 28.7; of the sweep deck's 204 device instances 64 were the size-8 load mux's clamps,
  expanded into their unit devices by the mismatch pass; cause: the clamps of the mux that stands for the lane's
  other loads on ph and phb carry their own offsets although they sit on that mux's own outputs, which drive
  nothing in the bench; fix: the load mux's clamps nominal (benches/trim.py LOAD_NOMINAL, txslice/mismatch.py
  apply(nominal_devices=)), its stack devices, whose gates load ph and phb, still under mismatch. Sweep at tt, seed
  1: 91.9 CPU-s, every centre delay within 0.004 ps, range and steps within 0.001 ps (the load mux wholly nominal:
  81.8 CPU-s but the centre delays 0.03-0.04 ps off, not taken). Whole bench at slow (``python3 benches/trim.py
  --corner slow``, alone): 865 CPU-s (647 to the characterisation), every figure within 0.01 ps of the clean-clone
  CI run of 4c7198c (ui_error_trimmed 1.016 against 1.017 ps, range 22.98 against 22.99, step_max 0.4903, untrimmed
  9.813 against 9.812) and every seed's trimmed codes the same; still past the bench's 8 CPU-minutes.
- trim bench, the sweep's time step at each corner (seed 1, the sweep deck alone at 0.5, 1, 2 and 3 ps, scratch
  script over benches/trim.py's deck; every delay table against the finest run): at fast a 2 ps step misread
  adjacent steps by up to 0.072 ps and delays by 0.31 ps (largest step 0.257 against 0.192 ps, smallest 0.108
  against 0.162) where 1 ps read within 0.003 ps of 0.5 ps; at tt and slow 2 ps read within 0.018 and 0.007 ps of 1
  ps; 3 ps misread steps by 0.21 ps at fast, and a cubic crossing in place of the linear one moved none of these by
  more than 0.006 ps, so the error is the integration's, not the interpolation's; the check's UIs at fast read
  within 0.04 ps of a 0.5 ps run at 2 ps. Cause: the fast corner's trimmed edges are the sharpest, and the note on
  steps above judged 2 ps by frame-to-frame repeatability, not against a finer step; the rows' readings at fast
  were conservative for this seed (step_max high, step_min low). Fix: the sweep at 1 ps at fast (benches/trim.py
  SWEEP_STEP; 112 against 68 CPU-s a seed), 2 ps elsewhere and in every check.

Tap training
------------

- ss_lms: code += sign(sum e_k d_k-j) over the 4 samples of a window dithered every code by 1.4-1.7 LSB rms on the
  long channel, which then never stayed within 1 LSB for 16 updates (no settle in 30,000 words); cause: at the
  balance point a bare sign moves a code in 63% of updates against a restoring bias of only 0.08-0.15 a sample per
  LSB; fix: a dead band, a code moves only on a unanimous vote (\|sum\| >= 4): settled in 3,200 words (long) and
  1,472 (short) in lms_cases.
- ss_lms: with the dead band a stuck error sign settled after 512 words at the start codes (the codes never moved);
  cause: a unanimous vote among random decisions is rare, so the codes stood still and read as settled; fix:
  settling also needs both signs of e_k and both values of d_k in the window, and a window with no counted feedback
  does not count (lms_cases and top_cases stuck-sign cases).
- lms_cases long_channel_trains (listed miss): trained post2 1 against the peak-distortion optimum 5 (bound 2 LSB),
  pre and post1 equal; cause: sign-sign settles where E[sign(e_k) d_k-2] = 0, near zero forcing (17/60/26/0), while
  the peak-distortion eye is flat in post2; the model eye is 67.6 against 70.0 mV; fix: none yet; the case stays in
  as a listed miss (benches/logic.py LISTED_MISSES).
- ss_lms main step-down: on the long channel with its post-cursor scaled by 1.4, main stepping from 60 to 51 keeps
  post1 off its rail but the model eye falls from 53.5 mV (main 60, post1 31) to 44.8 mV; cause: the step-down
  trades cursor for post1 while the peak-distortion eye is flat in main; fix: open (main_min bounds it: 51.1 mV at
  main_min 56).
- ss_lms: one feedback phase never voted and the loop settled untrained (0/60/0/0, model eye -48 mV); cause: a
  fixed 32-word window counted 15 words, so a feedback every 4th word gave one of the four phases 3 samples and the
  +-4 vote was out of reach, and updates with no move read as settled; fix: a window closes on the word after its
  4th counted sample, and never before `update_words` (lms_cases every_feedback_phase_trains: phases 0-3 at a
  4-word rate and 0, 3 at a 6-word rate settle in 2,753-5,334 words, model eye 66.6-69.2 mV).
- lms_cases long_channel_trains (listed miss), with the channels from one .ac each: trained 18/60/25/0 against the
  peak-distortion optimum 17/60/26/4 (post2 4 LSB off, bound 2), model eye 64.9 against 67.1 mV (-3.3%); with the
  transient-built channels it had read post2 1 against 5, 67.6 against 70.0 mV; cause: the same (sign-sign settles
  near zero forcing on a post2 the eye is flat in), the channel responses moving by under 1% of their peak; the
  listed reason now states these figures (logic bench of the clean-clone CI run of 9a6b16c).
- ss_lms settle rule, finding: random e_k and d_k read settled after 513 words, and with 20% / 30% of the long
  channel's error signs flipped the loop settled with the eye at 25.2 / -8.3 mV against 67.1 at the best codes
  (link model, cases built for it); cause: a step needs a unanimous 4-of-4 vote, so a weak correlation moves a code
  ~0.1 LSB an update and none at all 1/8 of updates, and "within 1 LSB for 16 updates" reads that as converged; the
  cursor correlation cannot tell them apart, since the far end's target loop holds E[e_k d_k] at zero. Attempt (not
  adopted; branch lms-settle, 162c36d): at balance each side tap in turn is kicked 12 LSB towards mid-range and
  must vote back 9 times with no vote away, settled at the next balance with all three verified. On the logic bench
  (54 cases, 0 failures, 2 listed misses) random feedback and 30% flipped never settle in 30,000 words, 10% / 20%
  settle at 63.3 / 63.8 mV; but the model bench at slow read train_words_short 12,545, train_words_long 16,545,
  training_words_total 21,541 (row <= 20,000; 9,061 with the present rule), timing_margin_ui 0.274 (0.342 then)
  with codes 17/60/23/5, and two cases (post1_at_rail_steps_main, training_into_the_code_cap) moved off their
  premise; cause: the corner model's correlations near balance (pre about 0.04 a LSB) are weaker than the link
  model's, so returns miss and retests cost words, and post1 ended 3 LSB below its balance after its return; next:
  snap each tap back to its balanced code after its return. Earlier forms on the same branch: all three taps kicked
  at once never passed on the long channel; all three retested after any miss ran past 30,000 words at slow; an
  activity count and a step score on a word-level Python model let random feedback settle in 0-60 of 100-200 runs.
- ss_lms settle test, attempt 1 (branch lms-converge, not kept): at a balance, a centre leg (every tap's raw sum S
  = sum e_k d_k-j over 256 samples within +-40, or its rail bit set) and a restoring-force probe of each side tap
  in turn (128 samples 12 LSB below and 128 above its balanced code, S_below - S_above >= 40; a side a rail or the
  cap keeps within 6 LSB replaced by the other side twice), the tap then back at its balanced code. Slow corner
  model (the kernels of the model bench at slow, model_cases): short 6,898 words, long 8,274, the codes of the
  present rule (5/60/10/6, 12/60/26/1). Logic bench, lms_cases (15 cases): 14 pass, short_channel_trains not
  settled in 30,000 words (3/60/10/3); cause: the short channel's correlations are steep (0.1-0.3 a sample a LSB on
  the link model), the dead-band loop stands up to 1 LSB off the balance, and the centre sums read 52-168 of 256 at
  every balance; fix: a tap past +-40 steps 1 LSB and the centre leg runs again, and a tap that steps back has its
  balance bracketed within that LSB.
- ss_lms settle test, attempt 2 (not kept): attempt 1 with that centre step, repeated leg after leg until each tap
  passes. Logic bench (54 cases): flipped_signs_30_percent settled after 20,562 words (limit 20,000; model eye 64.4
  mV); cause: from a false balance at 2/60/9/1 (post1 17 LSB off, its sum 68 of 256 with 30% of the signs flipped)
  the centre legs walked post1 1 LSB a leg, 1,040 words each, for 10 legs, where the loop itself moves several LSB
  in that time so far off; fix: a tap that steps the same way twice ends the test, and the loop adapts on from the
  new codes.
- ss_lms settle test as kept (doc/logic.rst): attempt 2 with that exit, and registered for the flow's 1 ns: the
  centre leg's step is decided the word after (its codes against the ones it measured, no compare behind the update
  path), and a probe's room under the cap is registered from the balanced codes' sum in the BELOW leg's first word,
  its codes set in the second; 62 flops more in tx_logic (ss_lms 98 -> 150, FB_LOST 10), ss_lms 908 -> 1,976 cells
  and tx_logic 4,937 -> 6,079 in Yosys's generic synthesis (make flow not run on it). Logic bench (python3
  benches/logic.py --workers 2, on the tree of the commit that adds it): 55 cases, 0 failures, 1 listed miss
  (long_channel_trains, post2 0 against 4 as before); uncorrelated feedback, three runs (two from 0/60/0/0, one
  from 15/60/15/15), never settled in 30,000 words; top_cases noise_feedback_times_out: FAIL, cause 3, at the
  time-out; flipped signs 10% settled after 11,218 words at 17/60/27/0 (65.8 mV against 67.1 at the best codes),
  20% after 12,786 (21/60/25/0, 62.9 mV) and 7,602 (second seed, 15/60/24/3, 66.3 mV), 30% after 16,450
  (15/60/25/6, 68.9 mV); long 7,410 (18/60/25/0), short 6,306 (2/60/10/2), far starts 7,698 (long, from 31/60/6/20)
  and 8,866 (short, from 20/60/30/10), feedback phases 7,410-12,257; post1_at_rail_steps_main and
  training_into_the_code_cap on their premises (main 51 and post1 30 at main_min 40; 23/60/23/23, rail 111). Slow
  corner model: the codes of the present rule, 2,689 -> 6,898 words (short) and 4,065 -> 8,274 (long). tt corner
  model (the model bench at tt on attempt 2's tree): long 8,242 words at 5/60/26/4, where E[e_k d_k+1] read +0.121
  (1,024 samples; 0.04 a LSB: about 3 LSB below pre's balance, inside the centre leg's resolution of 0.16), and on
  the same kernels with the exit (model_cases) 11,586 words at 9/60/27/2 (peak-distortion pre 9); short 6,642 at
  4/60/7/4. Model bench at slow on 7f19f35 (python3 benches/model.py --corner slow --plot, 205 CPU-s):
  train_words_short 6,898, train_words_long 8,274, training_words_total 13,270 (trim 4,996; 9,061 with the old
  rule), the old rule's codes (long 12/60/26/1) and so its eyes and timing_margin_ui 0.325; the training trace from
  that run is doc/plots/model_training_slow.png. Model bench at tt on 4ea0fa0: 6,642 and 11,586 words,
  training_words_total 16,582, codes long 9/60/27/2 (peak-distortion pre 9), eye_height_long_1e12_mv 42.4,
  timing_margin_ui 0.461; fast and slow_lowr not run on the kept tree. Cost: about 4,200 words a test; the
  resolution on a weak tap is that of 256 samples.
- the settle test's resolution: the centre leg (256 samples, one every 4 words, \|sum\| <= 40) passed post1 about 2
  LSB and pre about 4 LSB from their balances on the long channel at slow_lowr (slopes 0.07 / 0.04 a sample a LSB),
  and a longer leg can't help at that rate (1 LSB on pre needs ~16,000 sign products, 64,000 words); cause: one
  error sign a transfer; fix: the far end sends per transfer the agreement counts of every bit it decided (76 a
  transfer), the centre legs step each tap by the sign of its sum over 8,192 bits until it reverses and keep the
  one of its two codes whose sum read smaller; on the slow_lowr corner model every side code of 8 runs (4 feedback
  phases x 2 data seeds) then sits within 0.72 LSB of its balance, in 2,632-3,626 words, and the long 1e-12 eye
  reads 36.12-37.75 mV (model bench at slow_lowr on the tree of this note; doc/design_review.rst R58).
- main free to rise starved a cap-hungry channel: with main climbing to 63 first, its side taps met the cap at
  21/63/21/21 and the ideal-link case's model eye read 39.0 mV against 46.9 at the best codes (lms_cases
  cap_hungry_channel_trains_at_the_cap); cause: main's rise took room the side taps need; fix: main rises only
  where a whole update of side steps still fits under the cap after it, and gives way a code whenever the side
  up-steps meet the cap (25/57/21/28, 39.1 mV against 42.8 at the best codes at main 57).
- a second data seed for the balance case, 0x5a5, trained the long channel to post1 31 and main 56-57; cause:
  aggressor 1 sends PRBS15 from the same seed, so the crosstalk was the victim's own data (post1's correlation 0.36
  against 0.02 at the same codes); fix: seed 0x2a1, whose sequence lies 11,961 bits from the default's and 27,937
  from aggressor 1's, far past the channel's 400-UI memory.
- the probe's above side was judged free on a 5-bit sum (code + 6 wrapped for codes of 26 and more), found when the
  all-agreeing feedback of lms_cases.training_into_the_code_cap never passed pre's probe from 31; fix: a 6-bit
  comparison (doc/design_review.rst R63).

Logic and logic bench
---------------------

- logicbench runner: case modules that import txslice or model did not load; cause: cocotb's runner builds the
  simulator's PYTHONPATH from sys.path and drops the one passed in its environment; fix: the project root goes on
  sys.path before the run.
- prbs_chk: "lock when a whole word equals its prediction" locks on an all-zero register, so a dead link reads
  locked with 0 errors (and a PRBS31 stream from seed 0x53, whose first 20 bits are 0, counts every 1 as an error);
  cause: zero is a fixed point of the LFSR; fix: lock only with a non-zero register (prbs_chk_cases
  constant_streams_never_lock).
- prbs_chk: lock within 2 words cannot hold at PRBS31 with a whole-word match; cause: 31 register bits plus 20
  checked bits exceed 40; fix: none needed, it locks on the 3rd word (2nd at PRBS7 and 15), as the cases hold.
- logic bench: the cocotb logs reached the bench's standard output beside its figures; cause: the runner let the
  simulator inherit stdout; fix: each build and case run logs to a file in its build folder.
- top_cases training_short_channel: passed with the planted LMS sign fault applied (taps run to 0/0/1, model eye
  143.8 mV); cause: the case asked only for an open eye, and the short channel is open with no equalisation; fix:
  the trained eye must be within 10% of the eye at the best peak-distortion codes (the fault then fails both
  training cases).
- prbs_chk_cases, after the count was pipelined: the saturation case read one word short (64,516 against 64,522);
  cause: the harness's flush awaited falling edges right after a Timer that ended on a falling edge's own instant,
  so one edge was lost; fix: the flush counts rising edges.
- tx_logic: after a trim time-out the trim codes moved 76 times in 5,000 words of FAIL, and a register write in
  FAIL reached the DAC codes; cause: the trim loop kept searching and tx_logic passed its codes and the register
  values through; fix: every code output is held while the fail flag is latched (top_cases
  calibration_cannot_succeed and trim_timeout_fails write MAIN, SIDE and TRIM_REF in FAIL and assert no code output
  moves).
- logic bench: nan and inf passed as case figures; cause: float() accepts them; fix: a figure must be finite
  (tests/test_logic_bench.py).
- logic bench: its CPU is mostly the channel characterisation (237 s with 2 workers) and the Python link and
  far-end models, not the cocotb harness; signal reads through cocotb's LogicArray took 40% of a training case's
  profile; fix: the case modules read the simulator's bit string (logicbench/runner.read_int, which fails on any x
  or z bit) and use the C clock: top_cases 97 -> 79 s, trim_cases 53 -> 37 s under the same load, same words and
  results.
- logic bench: the channel characterisation took 237 CPU-seconds (four transients of 6-16 ns at 0.5 ps steps);
  cause: a transient of a passive network where one .ac gives the same response; fix: one .ac of each link
  (benches/blocks.py link_ac_deck, the victim's near end on the driver's 50 ohm) and an inverse FFT of the pulse's
  spectrum times it (benches/characterise.py): 73 CPU-seconds for all four, the short link's pulse within 1% of its
  peak of a 0.25 ps-step transient (tests/test_link_model.py); logic bench 209 s wall, 7.1 CPU-minutes, same 40
  cases and results.
- verilator -Wall on tx_logic warned 4 times (trim_busy unread, outside()'s low bits, mid_sum[0], even_sum[2:0]);
  cause: a status output no logic reads and bits the halving and quartering drop on purpose; fix: lint_off comments
  with the reason around those declarations, no change of logic; make test runs the lint (tests/test_rtl.py), and
  .ci/run installs verilator (Debian's 5.032 reads the RTL in the order tests/test_rtl.py lists it; given
  ``rtl/*.sv`` it fails on the package's order).
- logic bench CPU: 510 CPU-s alone (``/usr/bin/time python3 benches/logic.py``, 55 cases), rerun whole by the LMS
  fault; a profile of one LMS case (stuck_error_sign_never_trains, 30,000 words) put 18.3 of its 49 s in
  model/link.py Link.word, which built a 20 x 320 index array and gathered it three times a word, and 9.0 s in
  model/farend.py FarEnd.word, which stepped numpy scalars bit by bit; cause: per-word Python overhead, not
  arithmetic; fix: the link reads its windows from views of its buffers made once (the same matrix copied and the
  same product, so the same samples to the last bit: 3,000 random words of both channels compared against the old
  code, identical), and the far end steps Python floats (the same IEEE operations). Link and far end 302 against
  601 us a word (long channel); the logic bench 341 CPU-s, every case's words, codes and figures the same as before
  (its case logs compared); the model bench at tt the same figures (its training runs on the corner's own link,
  model/corner.py BlockLink, which this leaves as it was).

Logic flow
----------

- flow (stock OpenROAD flow on asap7, RVT cells, utilisation 40%, density 0.60): routed clean but setup slack at
  slow with the 5% derate was -0.702 ns (fast +0.159 ns); cause: 35-45 cells of logic in one 1 ns cycle at the slow
  corner: prbs_chk's 20-bit popcount into its 16-bit saturating count, trim_loop's path from the comparator vote
  through the flip-code sum and clamp to the codes, ss_lms's path from the feedback through the vote to the settle
  check; fix: pipelining in rtl/ (trim_loop: a decision, a search's end, a phase's end and a sweep's end each take
  their own word; ss_lms: votes from the registered sums and the settle check in the word after the update;
  prbs_chk: the count runs two words behind) and, in the flow, LVT cells (the slice's own devices) and no adder map
  file (next note). The shares of these changes were not measured one by one.
- flow: with LVT cells (RTL not yet pipelined) the flow's own worst setup slack was still -0.254 ns before derate;
  cause: Yosys's full-adder extraction mapped the counters and sums into ripple chains of 20-30 carry stages; fix:
  ADDER_MAP_FILE left empty so that ABC maps that logic for delay. With all fixes: +0.141 / +0.038 ns setup / hold
  at slow, +0.248 / +0.013 ns at fast (flow bench, 5% derate, CI run of 392e547); with RVT cells and no adder map
  the setup margin after CTS was only +0.031 ns before derate.
- flow: detailed routing takes about 11 of the flow's 14-16 minutes on 2 cores, against 5 minutes planned for the
  whole flow; cause: the router's first passes over ~47,000 vias; tried utilisation 55% and density 0.70 (no gain);
  fix: none; the flow bench's time limit is 45 minutes.
- flow: detailed routing took 29 of the flow's 37.5 CPU-minutes, its first two passes re-routing every net at 6-8
  CPU-minutes each; cause: ASAP7 pin access and M2 end-of-line rules on ~5,400 nets, not congestion (global routing
  peaked at 27% on M2); fix: 2-site cell padding in placement, top routing layer M5, placement density 0.70 and the
  stage metrics off: 1,291 s user+sys, 0 violations, slack +0.113/+0.037 ns setup/hold at slow and +0.234/+0.013 ns
  at fast (flow bench). Tried and not kept: one shared tie cell for the flops' set pins (SKIP_REPAIR_TIE_FANOUT),
  which made the router's first pass slower (one buffered net across the die costs more than 634 short ones).
- flow, ROUTING_LAYER_ADJUSTMENT 0.7 against the platform's 0.5 (one trial run, 2 cores, beside other work):
  detailed routing's first pass ended with the same 1,351 violations as before and took 12:51 CPU-minutes against
  9:36 in CI; cause: the global guides it gave the router were no easier; fix: none, the trial was stopped and the
  flow's settings stand.
- flow, five more trials on the detailed router's CPU time (each beside a baseline run of the unchanged
  configuration, 2 cores a run, up to three flows at a time): the baseline took 1,281-1,437 CPU-s (detailed routing
  1,042-1,162), with the same 1,468 -> 114 -> 65 -> 0 violations over its passes and the same figures every time;
  3-site padding with density 0.80 +1%, top routing layer M4 +9%, density 0.85 +16%, utilisation 30% +8%, AO221x1
  and OA211x2 also on the don't-use list +10%, each against its own baseline, each routed clean with every slack
  met; cause: the router re-routes every net in its first three passes whatever the placement (passes 0 and 1 take
  13-15 of its 17-19 CPU-minutes), and three candidates left one violation whose repair pass cost 2-3 CPU-minutes;
  the CUGR global router (GLOBAL_ROUTE_ARGS=-use_cugr) stopped in the repair after global routing (RSZ-0074); the
  earlier ROUTING_LAYER_ADJUSTMENT trial changed nothing, as on asap7 the platform's fastroute.tcl sets its own
  0.25 and the variable is not read (its slower time was the machine's load); fix: none, flow/config.mk stands.
- flow with the pin floorplan (flow/pins.tcl; one run, 2 cores): detailed routing took 1,380 CPU-s against 1,154
  for the unconstrained flow run right after it on the same machine (flow/run.sh 1,600 against 1,396), violations
  1199 -> 165 -> 98 -> 1 -> 1 -> 0 against 1468 -> 114 -> 65 -> 0; cause: one M3 spacing violation in the core (the
  pins are on M4) left after the guided passes, whose stubborn-tiles pass cost 2:22 CPU-minutes, plus ~83 CPU-s in
  passes 0-3 on the new placement; fix: none, routed clean with every slack met (setup +0.079 / +0.224 ns, hold
  +0.040 / +0.014 ns at slow / fast); pin order and spacing not tried.
- flow on the duty-cycle trim loop: setup slack at slow -4.72 ps (clean-clone CI run of dfa2dfd: trim.target
  through the probe arithmetic, the code mux and tx_logic's code muxes into trim3), and with ph0 paired against ph2
  the detailed router was still repairing after the flow bench's 30 minutes under the CI run's load (clean-clone CI
  run of 5ff20d3); cause: the loop's code outputs were combinational from its state, so the probe arithmetic and
  tx_logic's muxes shared one 1 ns cycle; fix: the codes leave the loop through a register (a code reaches the
  switches a word later; the settle counts that word, and the logic bench's harness reads the committed codes from
  the loop's own registers).
- flow with the codes through a register (make flow on 90a141c, 29.6 min on 2 cores): 0 route violations, hold
  +0.041 / +0.017 ns, setup +0.226 ns at fast but -0.0022 ns at slow (with CORE_UTILIZATION 30 in place of 40:
  -0.0111 ns); cause: the path from the four flips' sum (flip_sum) through the rounding of its mean, the code
  arithmetic and the clamp into the code register; fix: the rounded mean registered from the sum's next value
  (estimate_q), so TARGET takes the estimate from a flop; the logic bench reads the same figures on it (46 cases,
  trim_clamp_case 0.0354 ps, trim_stop_case 0.34 ps); make flow on 57d10c2 (31.8 min wall, 3,250 CPU-s on 2
  threads): 0 route violations, setup +0.0305 / +0.228 ns, hold +0.0386 / +0.0149 ns (slow / fast), 6,808 cells.
- logic flow with the termination calibration (another register window, the TERM_OUT read-back): setup slack at
  slow -14.2 ps on the first run; cause: the code-cap check of a MAIN or SIDE write summed the register's new value
  behind the address decode, ~200 ps of hold buffers on reg_addr before it; fix: each write is checked against the
  room the other register leaves, computed from flops, so the address only gates the enable (the same writes are
  refused): +40.4 ps at slow, +214.3 at fast, hold +41.1 / +14.2 ps (benches/flow.py's readers on the tree before
  e86e844).
- the logic's setup slack at slow with the count bus: -18.6 ps over 25 endpoints (flow bench, 2 cores), 19 of them
  in ss_lms from the 16-bit sums through the votes, the \|S\| comparison and the cap's adders into the codes and
  the settle flags; cause: the decision took the sums' votes in the same word; fix: the votes and the \|S\|
  comparison are registered every word and a window or leg decides the word after its count is full (its sums stand
  still from then): +6.9 ps, the worst path now in trim_loop, unchanged (9,755 cells against 8,554; flow bench on
  the tree of this note).
- the four-phase common's probe-to-codes arithmetic in one word: setup slack -740 ps at slow (flow bench on the
  tree of this note, 13,045 cells against 9,755), the path from the state through the common's sums, bounds, shift,
  clamp and split into the committed codes; fix: three stages (two registers and the code outputs'), the settle
  counting the two extra words and TARGET waiting for them: 332 more words a two-sweep trim, setup slack +9.9 ps at
  slow and +195 ps at fast, 12,177 cells (flow bench on the tree of this note, 2 threads).

Link model
----------

- model/link best_codes: the victim was scored as crosstalk (best eye -236 mV on the short channel); cause: an
  identity test against an array the property rebuilds on each access; fix: victim picked by position.
- model/link load_channel: accepted a response file sampled at UI/8; cause: np.isclose's default absolute tolerance
  is far above picosecond quantities; fix: atol=0 (tests/test_link_model.py).
- model: a separate baseline run for the tap pulse responses doubled the model bench's CPU (132 s each at slow);
  cause: none needed, the clock feedthrough at the pad is frame-periodic after 0.5 ns; fix: the baseline is taken
  from two quiet frames before the first pulse.
- model: one-UI pulses used as a linear single-bit response gave 10% less area than the DC transresistance (24.4
  against 27.27 V/A UI at slow); cause: a fall one UI after a rise comes about 3 ps early (the mux output has not
  settled); fix: a double-edge model from a lone one and a run of six, per tap.
- model: edges held at their last quarter UI drifted the model by 0.3 V/A per rise-fall pair (-15 mV over the check
  pattern); cause: the mux's window ripple (+-1 V/A at the UI rate); fix: hold the mean of a whole UI, then settle
  every edge to the measured DC transresistance.
- model spectrum_on_grid: taking DC from the real part at 25 MHz put the long link 40% low; cause: 0.9 rad of delay
  phase at that point; fix: the magnitude with the sign of the real part (tests: a pure delay keeps its area).
- model: the .ac-to-pulse check of the short link read 2.18% (limit 2%); cause: the reference transient's own
  trapezoidal phase error at 1 ps steps; fix: the reference at 0.25 ps steps, 0.14% after.
- model compression: the fit against the DAC table's currents read 6.4% at fast; cause: the DAC still sinks 0.5 mA
  at a reduced reference; fix: fit against the tail currents measured in the same run (linear within 0.04%).
- model: falls after runs of two and three as edges of their own (rises taken as their mirrors) made the transistor
  check worse, errors up to 32 mV; reverted; open: at slow the model's far-end waveform into the short link misses
  the transistors' by up to 34% of the peak (inner eye at the bit centres 150.1 against 155.6 mV, -3.5%), positive
  bits after a short dwell 10-30 mV low (model bench --check).
- model bench at fast (clean-clone CI run of d1d39bb): stopped with "the bathtub's opening reaches the end of the
  scanned phases"; cause: with the gate-switched DAC the fast corner's short-channel eye is open at 1e-12 past
  +-0.5 UI of the equalised centre, the scan's edge; fix: the bathtub scans +-1 UI (the grid inside +-0.5 UI is
  unchanged, so no other figure moves): fast then reads 0.83 / 0.47 UI short / long.
- model blocks, .ac grid: the links' .ac ran to 100 GHz, where the pulse spectra and the links carry nothing (every
  path below -120 dB from 68 GHz at tt: the ladders' cutoff); fix: the grid ends at 75 GHz, 3,000 points instead of
  4,000 for each of the model's four .ac runs and the logic bench's characterisation; model bench at tt: every
  figure the same to its printed digits (ac_pulse_error_pct 0.140322 both ways). The .ac-to-pulse known answer had
  been a pure delay, whose pulse at a 75 GHz grid shows 1.1% Gibbs ripple on its peak; the test now takes a 1 ns
  delay with a Gaussian low-pass (sigma 10 ps) against the same pulse convolved in time (within 0.5% of its peak; a
  factor of 2 or 20 ps of delay misses by 97% and 61%).
- model, pulse codes: model_agreement read 17.19% at slow (limit 20) against 2.7-8.7% at the other corners, the
  model's eye below the transistors'; the check against the transistor output path into the short link at slow
  (model bench --check) gave a model/transistor ratio of 0.93-0.94 over 4-14 GHz and 0.84 over 0.3-1 GHz, rms error
  12.0 mV (6.5 mV at slow_lowr). Cause: a side tap's edge per amp of its current depends on its code, and the pulse
  run took the side taps at full scale: at slow the edge holds ~1.04x the pad's DC transresistance over 1-4 UI at
  code 31, 1.11-1.13x at 16, 1.15-1.16x (pre at 11) and 1.27-1.31x (post2 at 6), as the charge its tail node (the
  switch pair's sources and the DAC cascode's drain) exchanges at each transition does not scale with the current;
  the model scales one code's edge linearly to every code, so it took the trained side taps (codes 4-11 and 25-28)
  as too weak, and with them too little high-frequency boost. Scratch runs on the lanes of the CI run of e25de1e
  (their waveforms, codes and model blocks, the pulse run redone at other codes): agreement at slow 17.19% with the
  pulse run at 31/60/31/31, 5.94% at the lane's own 11/60/28/6, 4.83% at 16/60/20/16, 2.39% at 16/60/16/16; at
  16/60/16/16 tt 7.21% (8.71), slow_lowr 4.46% (2.73), fast 6.69% (3.11). Fix: the pulse run takes the side taps at
  half scale (PULSE_CODES 16/60/16/16), and the compression fit's low-current band goes to 0.4 of the pulse codes'
  sum (the lowest state sits at 0.30 at unit scale; at 0.3 the fit found one point and stopped, caught by
  test_compression_fit_known_answer). Model bench at slow after it (--check): rms error 7.69 mV, largest 21.4% of
  the peak (24.0), inner eye 165.0 against 168.9 mV (160.9), long channel trained to 3/60/26/5 in 2,273 words,
  eye_height_long 46.2 mV, timing_margin 0.487 UI (0.072 before); at fast 4/60/24/5, 50.8 mV, 0.543 UI. The fix
  takes the edges at one code still: an edge family per code range would carry the dependence itself.
- model, half-scale pulse codes in CI (clean-clone run of b58efe3): model_agreement 1.38 / 6.37 / 0.93 / 7.51% at
  tt / slow / slow_lowr / fast (8.71 / 17.19 / 2.73 / 3.11 with full-scale pulse codes), the model now above the
  transistors at slow and fast; the logic trained the long channel to 3/60/25/5, 3/60/26/5, 7/60/25/6, 4/60/24/5 in
  2,273-2,561 words, and the lane ran them with 0 errors over 448 bits, eyes 70.44 / 69.50 / 69.65 / 65.82 mV;
  timing_margin (stretch, model estimate) 0.551 / 0.487 / 0.391 / 0.543 UI, met at every corner (0.072 and 0.263 at
  slow and slow_lowr before). Next: DAC attempt 3 failed CI only by model_agreement at slow (21.81%) under the
  full-scale pulse run; it has not been re-run under this one.
- wire2x bench at slow, first run: the model refused to build, "clkpre delay 103.8 ps lies outside half a period";
  the clock predriver's delay at code 64 is 97.6 ps at slow and 103.8 with every wire load of clkpre and cmlmux4
  doubled (91.2 at slow_lowr doubled); cause: the trim deck's guard on the delay was half a frame, though only its
  record bounds it (the second falling edge must fall inside it) and the block decks place each UI's data and
  window from the delay itself; fix: the record runs 200 ps past the bench edge and the guard is 0-150 ps
  (tests/test_blocks.py: 155 ps and a negative delay fail, 104 ps passes); the model at every corner takes the same
  edge as before. wire2x at slow then: codes 6/60/26/3, model eye 44.17 mV, width 0.585 UI, margin 0.419 UI
  (estimate at 1e-12, 1 mV rms noise, 0.5 ps rms jitter), 137 CPU-s (make wire2x CORNER=slow).
- model bench with rshunt in every block deck (the clean-clone CI run of 57d10c2, SIGNOFF FAIL): at tt the
  compression deck's operating point failed ("timestep too small, trouble with node xclk0.pu"), so every model row
  at tt failed and the model fault read "fails without the fault too"; under the fault the DAC deck's op failed at
  fast as well; cause: the compression sweep started at zero reference current, where the DACs' nodes all but
  float, and its op from scratch converged or not with rshunt by corner (scratch runs of that deck: 1e9 failed at
  tt, none or 1e10 failed at slow under the fault, 1e12 passed all eight decks); fix: the sweep runs down from full
  scale, the zero point reached by continuation, rshunt 1e9 in that deck alone (all eight compression decks, four
  corners with and without the fault, passed; then the model's block simulations at every corner, with and without
  the fault, in this form; the whole model bench at tt with the downward sweep and rshunt still in every deck read
  the short eye 209.2 mV, as before).
- statistical eye, CPU of the alignment scan: the first form read all 256 launch-offset pairs on the refined
  phases, 21 CPU-s for the long channel at slow (the model bench's budget is 5 CPU-minutes a corner); fix: the scan
  ranks the pairs on the model grid and re-reads the four lowest on the refined phases, 6-8 CPU-s, with the same
  alignment and height on that code (19.10 mV).
- model bench CPU against its 5 CPU-minutes (`python3 benches/model.py --corner slow`, this machine): 324 and 312
  CPU-s on 57d10c2 (load 5.0-3.4 and 2.3-3.7); against the 109-115 of the CI run of bb053fe what grew is the
  nominal pattern run (38-43 CPU-s) and the trim loop on the model (7-8); the block decks are the same work (the
  pulse decks of bb053fe and 57d10c2 run side by side: 55.5 / 57.4 CPU-s, 5,157 points and 16,243 iterations each)
  and bb053fe's whole bench read 245 CPU-s here: the rest is the machine (trim bench CPU, `Phase trim bench`_).
  Cause of the Python share: np.interp's search over a 4 M-point model grid for 2.1 M sample times (0.6 CPU-s a
  call, 20 calls for the long channel's eye), the near-end waveform as 48 FFT convolutions of trains zero but once
  a frame (5-6 s a waveform), BlockLink.word gathering its 20 x 409 windows by fancy indexing (4.5 ms a word on the
  long channel, 6,754 training words at slow), and scipy.signal's import inside Icarus (9.5 CPU-s of the training
  case's 14.5 before it starts); and of the blocks, three .ac runs of one long link (13-14 CPU-s each). Fix
  (e03cbd6): measure.sample computes each time's interval on an evenly spaced grid (np.interp otherwise), the
  near-end waveform is one direct product a slot (corner.sparse_train_sum), word() reads views of its record,
  scipy.signal and scipy.special are imported where used, and the long link's three paths come from one .ac driven
  at the victim's far end (blocks.link_ac_long_deck; reciprocal network, the three runs' files to every written
  digit at slow and fast). Model bench on e03cbd6: 249 CPU-s at slow (load 2.2-2.5), 274 at fast (load 2.5-2.6; 326
  on 57d10c2 at load 2.5-2.6), every printed figure the same at both corners; the stages after the block decks but
  the pattern run, interleaved runs: 93.7 / 98.5 CPU-s on 57d10c2 against 44.4 / 43.1 (training 44-45 -> 15.5-16.1,
  eyes 42-47 -> 20.5-20.8). Not done: the trim cases' scipy.linalg import inside Icarus (3.4 CPU-s; expm of the
  averager), the logic bench's characterisation (benches/characterise.py) still runs the three long .ac.
- model against an ideal linear driver, fast, codes 3/60/24/4, long channel, both aggressors, at the CDR instant
  (``python3 dev/ideal_driver.py --corner fast --blocks B --codes 3,60,24,4``, B the block runs of the model bench
  at fast on 9be406b): the model's PRBS15 eye 45.5 mV against 42.2 for an ideal driver (each tap's DAC-table
  current a 10 ps linear-edged pulse into Z_pad and the model's own .ac links; 42.2 with code x the nominal LSB
  too), statistical eye 32.3 against 27.1 mV. Cause: the output stage's edges overshoot, a transmit-side
  high-frequency boost that an ideal current source lacks: at the pad, per amp, the main tap's rise reaches 1.07 x
  its settled level at 0.75 UI and is back at 1.00 by 1.5 UI; pre, post1 and post2 reach 1.18-1.20 at 0.75 UI and
  hold 1.03-1.04 to 4.5 UI. The model takes its edges from the transistor pulse run, so it carries them; one term
  at a time made ideal: main's edges 37.2 mV, post1's 39.0, pre's 45.5, post2's 46.8, no compression 45.5, slots on
  time 45.5. At each driver's own peak-distortion codes the two agree: model (7/60/27/2) 51.2 mV PRBS, 35.1
  statistical; ideal (8/60/28/3) 50.4 / 34.6: the same-code comparison favours the driver the codes were trained
  on. The edge family at the trained codes in place of 16/60/16/16 (below) reads 45.4 / 32.1 mV at fast. Not a
  model error: no change; the overshoot is the circuits', and the model follows circuits/ through its block runs.
- model block decks against the lane's conditions (``python3 dev/model_variants.py --corner C --blocks B --codes
  ...``, eyes at fixed codes, long channel, both aggressors at their worst alignment, at the CDR instant; slow at
  22/60/21/4 on the blocks of 14aaf72, fast at 3/60/24/4 on those of 9be406b, both with 15 ps edges): bench edges
  of 20 ps (the lane's) against 15: slow PRBS15 eye 25.0 -> 25.8 mV, statistical 5.1 -> 6.1 mV, fast 45.5 -> 45.5
  and 32.3 -> 32.4 mV, clkpre delay +0.41 / +0.43 ps; adopted (78d64de), at no CPU. The DAC tail held at 0.22 or
  0.27 V against 0.25: every eye within 0.1 mV at both corners, and the compression deck's in-stage tail currents
  at the trained codes match the table within 0.11% on every tap; kept. The edge family at the trained codes
  against 16/60/16/16 (pulse and compression decks at those codes): slow 26.7 mV PRBS, 6.5 statistical (+1.7 /
  +1.4), fast 45.4 / 32.1 (-0.1 / -0.2); at slow post2 at code 4 holds 40.0 V/A for 1-4 UI against the pad's 27.24
  ohm (1.47 x, past the model's 30% guard, corner_run.EDGE_REACH, widened to 0.6 for this run; pre at 22 and post1
  at 21 1.08-1.09 x; main 1.00) while its DC current matches the table: a side tap's edge per amp does not scale
  with its code at a few LSB. Not adopted: a second pulse run costs ~100 CPU-s at slow against the bench's 5-minute
  budget, and the codes come from the model built on the first; open. tapalign's final flops driving the muxes (its
  four streams from 100 ohm sources 30 ps after ph0 rises, standing in for ser5's flop; ser5 not run) against the
  ideal sources, one PRBS7 stream of 128 UI at the pulse codes, slow: the pad crossings 0.86 ps earlier on average,
  by slot -0.87 / -0.83 / -0.97 / -0.78 ps, 0.88 ps rms left over 64 crossings; that slot timing in the model moves
  the eyes < 0.1 mV. The 0.88 ps rms of pattern-dependent timing is not in the model: taken as random jitter beside
  the 0.5 ps assumed it would take the slow statistical eye at those codes from 5.1 to 1.5 mV (an upper estimate,
  from 64 crossings). 460 CPU-s of decks at slow: not in the bench.
- one link model (model/link.py's Link and its own eye, best-codes and file-loading code taken out; the logic
  bench's lms and top cases on corner.BlockLink with the ideal channels as kernels, link.kernels): the first
  BlockLink run read up to 71 mV off Link on the same words; cause: BlockLink's idle line sends zeros (symbol -1)
  before bit 0, so the post taps of the first bits carried current, where Link sent nothing; fix:
  BlockLink(from_rest=True), no tap current for a bit before bit 0. It then matched Link to the last bit but cost
  164 against 84 us a word on the long channel (per-tap launch, the edge families and their history read every
  word); fix: kernels of one pulse for every tap and slot and no edge family are read as Link read them, the taps'
  currents summed first (main first, so the sum is the same to the bit) and one product a word, 77 against 78 us,
  every training word and code of the logic bench the same. Link's eye height, from a convolution of its equalised
  pulse, dropped the pulse's last samples through the post taps and its first through the pre tap: 0.03-0.05 mV on
  the long channel (66.48 against 66.53 mV at the trained codes, the same with the pulse padded by 3 UI of zeros);
  the eyes now read the same samples the loop trained on (corner.sampled_eye), so four printed eyes of lms_cases
  move by 0.1 mV and train_long's eye_mv by 0.05.
- model bench, the compression deck's tail currents: its four 0 V sources between each tap's pair and its DAC sit
  inside tx_tap now; the tail current read as the pair's channel currents agrees with the sources within the DC
  sweep's Newton tolerance (pre at scale 1.0: 0.79999 against 0.79981 mA, main 5.99669 against 5.99665 mA; at scale
  0 0.358 against 0.356 uA), and the fitted compression moved 0.048 to 0.060% at the pulse codes, the pad's DC
  resistance 24.996 to 25.000 ohm; at tt the long-channel training then settled post2 at 3, not 2 (eye_height_long
  58.20 against 58.87 mV, eye_height_long_1e12 40.20 against 40.95, timing_margin 0.450 against 0.477 UI; short eye
  195.31 against 195.52 mV); at slow_lowr the codes held and every figure moved in its fourth digit or later
  (timing_margin 0.3161 against 0.3158 UI); model bench at tt and slow_lowr on 7bbb8ee against 2a27b53; the wire2x
  bench at slow read its eye at 50.5215 against 50.5219 mV, its codes and every trim figure the same. At tt the
  lane trained post2 to 3 as well: 0 errors over 448 bits, eye 68.80 mV (70.12 on 2a27b53), energy 0.9008 pJ/bit
  (0.8991), model_agreement 0.36% (0.22); at 2a27b53's codes 6/60/26/2 it read 69.51 mV and 0.8991 pJ/bit, the
  sense path's own part. Cause: the training's choice at tt sits within the DC sweep's tolerance of its edge; a
  deck that ngspice solves along another path moves it. Not changed: the training or the sweep.
- the model's .ac-to-pulse check with the crosstalk on the short link: the short link's transient took 30.0 CPU-s
  (ngspice on the slow_lowr deck, run alone), as the whole link carries four more ladders of 568 nodes; cause: the
  check had taken the victim's path through the whole nine-port link; fix: the check runs link_short_victim with
  each quiet aggressor line at the breakout on 50 ohm, which it is (line_short ends in a matched lossless line)
  until a wave sent back returns from its near end 2.2 ns and twice the line's loss later, coupled back at -30 dB:
  8.8 CPU-s, ac_pulse_error_pct 0.14% at slow against the .ac of the whole link (model bench at slow on the tree of
  this note).

Sampling instant and CDR
------------------------

- model, the sampling instant: the trained codes and every eye followed the model's own choice of instant, the
  widest peak-distortion eye over +-0.5 UI at its own best codes (corner.equalised_centre), and the eyes were read
  at their best phase: no receiver samples there. Fix: the far end samples where an edge-sampling bang-bang
  (Alexander) CDR locks (model/cdr.py): on each transition the edge sample half a UI after the data sample votes
  b_i sign(v), with 1 mV rms noise on it (erf), over PRBS15 on the victim's slot-averaged linear pulses at the
  codes in force (crosstalk, edge history, compression and jitter left out); the lock is where the mean vote falls
  through zero nearest the main pulse's peak, a flat zero run taken at its middle. Mueller-Mueller (q(-1) = q(+1))
  was not taken: the sign-sign LMS drives q(-1) and q(+1) to zero at whatever instant it trains at, so with the pre
  and post taps free its balance sets no instant. The fixed point: the CDR locks at the start codes, the RTL trains
  (ss_lms in Icarus) on kernels sampled there, the CDR re-locks at the trained codes and the RTL trains on from
  those codes at the new instant, until the lock moves less than a grid step (0.78 ps), at most 5 passes
  (ModelError past that); the words are summed over the passes. The PRBS15 eyes, the statistical eye's height and
  width and timing_margin are read at the instant; timing_margin is now twice the distance from the instant to the
  nearer end of the 1e-12 opening (the receiver's margin), the opening itself printed as ``eye_width_*_1e12_ui``,
  and the best phase's heights beside (``*_best_phase_mv``). Tests: tests/test_cdr.py (a symmetric pulse locks at
  its peak; skewed pulses lock where q(+-1 UI) or the edge's two bits balance, both orders; a swapped vote settles
  half a UI off; a negated pulse fails; the pass limit). Model bench on 78d64de (``python3 benches/model.py
  --corner C``), tt / slow / slow_lowr / fast, against 9be406b: eye_height_long_1e12 33.0 / 8.5 / 28.9 / 36.0 mV
  (37.3 / 19.1 / 24.1 / 32.4; at the best phase 35.0 / 14.8 / 29.8 / 36.5), timing_margin 0.405 / 0.124 / 0.377 /
  0.443 UI (0.490 / 0.325 / 0.440 / 0.492), eye_height_long 49.2 / 29.5 / 44.7 / 48.6 mV (53.9 / 40.9 / 41.5 /
  45.5), eye_height_short 204.9 / 190.0 / 175.0 / 185.8 mV (209.2 / 192.1 / 177.5 / 189.5), training_words_total
  8,518 / 10,470 / 12,551 / 11,719 (7,429 / 9,061 / 7,237 / 6,853), long codes 14/60/21/9, 23/60/23/3, 9/60/26/2,
  8/60/24/6; the instant on the long channel -0.051 / -0.036 / -0.075 / -0.057 UI from the main pulse's far-end
  peak, +0.074 / +0.058 / +0.019 / +0.036 UI from the peak-distortion centre, reached in 2 / 2 / 3 / 3 passes; 210
  / 214 / 231 / 243 CPU-s (these include the 20 ps edges of the block-deck note in `Link model`_). The fixed point
  is not unique at slow: the pre tap and the instant trade against each other (a later instant wants more pre).
  From the start codes' lock (+0.069 UI, the unequalised signal, as a link comes up) the loop ends at -0.036 UI
  with 23/60/23/3 and 8.5 mV; started at the peak-distortion centre (-0.094 UI) it holds at -0.063 UI with
  13/60/27/5, 23.3 mV and 0.294 UI; started at -0.078 UI it holds there with 8/60/25/6, 16.2 mV and 0.342 UI (from
  the start codes at that instant, re-locked and retrained as the bench does: two passes and one; the same model,
  corner_run._train_pass and the statistical eye run from a script outside the bench). The bench keeps the start
  from the start codes' lock, the sequence a link runs; which rule holds the instant while the taps adapt (a frozen
  phase, a fixed pre tap, an offset on the CDR's lock) is a receiver choice left open; the slow rows fall with it
  (eye_height_long_1e12 pending, timing_margin a stretch).
- model, training at the CDR's instant with the settle test (R26) in the RTL (model bench at slow on fee985e, the
  merge of both): train_words_short 22,644 over two lock-and-train passes (14,178 + 8,466), long 13,892 (8,690 +
  5,202), training_words_total 27,640 against the row's 20,000 (met before both changes), eye_height_long_1e12 8.5
  mV, timing_margin 0.124 UI. Cause: at the instant locked at the start codes the short channel's pre correlation
  is weak, so the settle test's centre leg walks pre 1 LSB a leg (~1,040 words: pre 4 -> 8 from word 5,042 to 7,539
  of pass 0), and each re-lock repeats the whole test from the codes it reached. Not kept: training and every eye
  are back at the peak-distortion centre, one pass from the start codes (corner_run.train, corner.sampling_index),
  and the bench prints where the CDR would lock at the trained codes beside it (cdr_lock_from_instant_ui_short /
  _long: +0.018 / +0.018 UI at slow, model bench at slow on the commit after fee985e). There: training_words_total
  16,150 at slow (trim 4,996 + long 11,154), 16,582 at tt; eye_height_long_1e12 19.47 / 39.08 mV and timing_margin
  (now the receiver's margin round the instant, corner.receiver_margin) 0.291 / 0.383 UI at slow / tt. Next: a CDR
  that tracks inside one training run (the far end's kernels at each instant the lock passes, the lock from the
  codes in force), whose words are the link's, and a centre leg that costs fewer words on a weak tap; the model-cdr
  figures above are what the receiver's instant reads until then.
- model, a CDR that tracks inside the one training run (kept; the next step the note on training at the CDR's
  instant named): the far end's data samples are taken at the CDR's phase and its edge samples half a UI later,
  word by word on the codes in force, from a bank of far-end kernels at every grid index from half a UI before the
  main pulse's far-end peak to a UI after it (corner.KernelBank; the aggressors at the peak-distortion centre's
  worst launch offsets); the error signs the RTL's ss_lms adapts on come from those data samples. Rule
  (model/cdr.py TrackingCdr): an Alexander detector on the far end's own decisions, each transition d_k != d_k+1
  voting b_k sign(v_edge) with 1 mV rms Gaussian noise on the edge sample (the last bit of a word voted with the
  next word's first), the word's votes summed, and the phase moved one grid step (1/64 UI, 0.78 ps: a 64-step phase
  interpolator) later on a positive sum, earlier on a negative, held at zero: a first-order bang-bang loop updated
  once a word (1 ns), slewing up to 780 ppm. It starts at the main pulse's far-end peak with the start codes and
  acquires inside the run (its words are the link's; one run, no second pass). The eyes (PRBS15, statistical,
  timing_margin round the instant, the lane-window eye) are read at its lock at the run's end, the mean phase over
  the last 512 words rounded to the grid, the best-phase heights beside; the bench also prints the bang-bang lock
  with the trained codes held on the slot-averaged linear pulses (cdr_static_lock_from_instant_ui_*: +0.011 to
  +0.026 UI, the crosstalk and compression the tracking loop sees and that lock leaves out). What holds the instant
  while the taps adapt: the CDR's loop far faster than the LMS's, as a receiver's is (it tracks its reference
  offset and wander; the LMS moves a code at most 1 LSB a 32-word window), so the instant is at every moment the
  edge lock of the codes in force and the joint fixed point is reached continuously. Shown on the block runs of the
  model bench at slow and slow_lowr (``python3 dev/cdr_tracking.py --corner C --loop 1,1 --loop 1,4 --loop 1,64
  --loop 1,256``, long channel; step 1, an update every 1 / 4 / 64 / 256 words): slow 14,514 / 14,514 / 13,730 /
  12,434 words, 8/60/29/0, 9/60/28/0, 10/60/28/0, 8/60/29/0, the instant -0.117 / -0.107 / -0.102 / -0.117 UI from
  the main pulse's peak, eye_height_long_1e12 39.50 / 36.77 / 38.19 / 37.23 mV; slow_lowr 6,674 / 6,674 / 7,650 /
  7,522 words, 8/60/25/4, 8/60/25/3, 8/60/25/4, 9/60/26/3, -0.088 / -0.087 / -0.086 / -0.086 UI, 25.97 / 26.04 /
  27.39 / 28.89 mV. The loop's rate moves the instant by 0.015 UI at slow and 0.002 at slow_lowr: on the present
  circuits the fixed point is unique (the lock-and-retrain spread above, pre 8 to 23 at slow on 78d64de, does not
  recur), and at slow_lowr training with the CDR frozen from the start codes at -6 / -4 / -2 grid steps from the
  peak (scratch, corner_run._train_pass on the bank) gives codes whose own lock sits +0.010 / -0.019 / -0.033 UI
  from that instant: a single crossing near -5.4 steps, where tracking ends (-5.6). Not taken: a loop slower than
  the LMS (one step in 256 words tracks 3 ppm, which no receiver can run in mission mode, and the settle test can
  pass while the instant still moves); a fixed phase offset between the data sampler and the lock (the LMS
  re-centres the pulse behind it: at slow_lowr, a scratch edit of the case with the data sampler 2 or 4 grid steps
  before the lock moved the instant 0.037 / 0.082 UI earlier and read 24.41 / 21.63 mV, 2 steps after it 0.045 UI
  later and 24.87 mV); pre frozen until lock (an RTL change, and nothing here for it to fix). Model bench on
  aec4182 (``make model CORNER=C``), tt / slow / slow_lowr / fast, against the peak-distortion centre on 85591ac:
  training_words_total 17,174 / 19,510 / 11,910 / 17,174 (at the centre 16,566 at slow on 85591ac, 16,582 at tt on
  4ea0fa0), train_words_short 5,778 / 6,386 / 6,914 / 7,682, train_words_long 12,178 / 14,514 / 6,674 / 12,178
  (trim 4,996 each); long codes 5/60/26/2, 8/60/29/0, 8/60/25/4, 5/60/26/4, short 2/60/8/4, 2/60/10/4, 1/60/10/4,
  1/60/9/3; the long channel's instant -0.087 / -0.116 / -0.088 / -0.091 UI from the main pulse's far-end peak,
  +0.006 / +0.009 / +0.037 / +0.034 UI from the peak-distortion centre (short -0.071 / -0.082 / -0.076 / -0.108);
  eye_height_long_1e12 41.46 / 39.50 / 25.97 / 36.38 mV (at the best phase 42.99 / 39.92 / 28.07 / 37.51; 45.00 /
  35.71 / 29.995 / 33.07 at the centre), timing_margin_ui 0.452 / 0.378 / 0.339 / 0.446 (the long channel's; short
  0.785 / 0.724 / 0.782 / 0.805), eye_height_short_1e12 176.8 / 177.7 / 150.4 / 166.1 mV (best phase 195.7 / 193.9
  / 163.1 / 173.4), eye_height_long 59.73 / 57.49 / 40.33 / 51.35 mV, eye_height_short 194.9 / 208.3 / 165.4 /
  181.0 mV; 250 / 243 / 220 / 304 CPU-s (129 / 122 / 126 / 172 of them the block runs, which vary with the
  machine's load: 148 at slow on 85591ac); on 6cf8b23 (the word's two instants read in one stacked pass) every
  corner prints the same figures, in 214 / 303 / 195 / 222 CPU-s (125 / 184 / 120 / 121 the block runs). At slow
  the words are 2,944 above the centre's: at the CDR's instant pre's correlation is weak and the settle test's
  centre leg walked pre 5 -> 7 and 7 -> 9, 1,040 words a step, before the balance held (490 words under the row).
  The lane (benches/lane.py) now prints beside its best-of-20 decision phase the eye at a bang-bang lock read on
  its transistor waveform (bang_bang_phase_ui, eye_height_bang_bang_mv: the same detector, hard votes, on the
  compared bits, read on a 1/64 UI grid). Its first run (lane at slow on bbc887e) stopped in that analysis: the
  eye's best phase, 0.74 UI, reads each bit one UI early (measure.eye's phase wraps round the UI), and the detector
  scanned round 0.74 found no lock; fix: the lock's scan is centred a whole UI either side of the best phase where
  the bits read open there (d225b70, a test with a wrapped eye). Lane at slow on d225b70 (``make lane
  CORNER=slow``, 1,376 CPU-s): 0 errors over 448 bits, codes 8/60/29/0 from the tracking run, eye 81.77 mV at the
  best of 20 phases (best phase 0.740 UI), width 0.589 UI, at the bang-bang lock on the waveform (0.760 UI) 78.69
  mV; the model's eye on the same bits 81.72 mV (model_agreement 0.06%); not run at the other corners. Tests:
  tests/test_cdr.py (the tracking loop locks where the detector balances from either side on skewed pulses of both
  orders, slips to the next bit's lock from past half a UI, its rate and step, a swapped edge runs to the eye's
  edge, the transition across words, missing or garbled samples and settings fail; the training's report without
  the CDR fails), tests/test_model_corner.py (the bank reads each instant as its own kernels, garbled or
  single-instant files fail, the stacked read against one read each), tests/test_model_cases.py (MODEL_CDR),
  tests/test_lane_analysis.py (the lock on a clean waveform offset either way, the eye there against the best phase
  on a slow edge, an inverted or short waveform fails).

Long-channel eye
----------------

- eye_height_long_1e12, the statistical eye's first reading (model bench at slow on 7175d27, ``python3
  benches/model.py --corner slow --plot``): 19.1 mV against the row's 30 (tt 37.3); timing_margin 0.325 UI (row
  0.3, met; tt 0.490). Cause, one term at a time on the same model (long channel, trained codes 12/60/26/1): the
  victim alone reads 51.7 mV with noise and both jitters; both aggressors' FEXT at their joint worst alignment
  takes 32.6 mV of it (the same offsets as each one's own worst, 0.9375 UI; their best alignment would leave 36.8
  mV); the symbols from 10 to 232 UI, each between 1% and 0.1% of the cursor, 5.7 mV; the trimmed UI error as a
  dual Dirac 0.07 mV; noise and random jitter 4.4 mV (23.5 mV with neither). The PRBS15 period's 40.9 mV held
  neither the tail's rare patterns nor the aggressors' joint worst. The trained codes are not the cause (the
  peak-distortion codes 14/60/30/4 read 25.1 mV), and the method's linear pulses, which read 4.9 mV under the full
  model on PRBS15 at slow (the lone bit's dwell correction), do not close the 10.9 mV. Not fixed: no design change
  was made; the FEXT at slow is the term to work on; the row stays pending.
- eye_height_long_1e12 at slow, which term an edge moves (read on the model bench's slow blocks of 9be406b, scratch
  scripts on model/corner.py and model/stateye.py): the model's aggressors are the lane's Thevenin copies, 20 ps
  linear edges carrying the victim's FIR currents, so the driver's edge moves the victim's ISI alone and the FEXT
  only through the codes it trains to; a larger current scales the FEXT with the signal. Every tap edge of the
  pulse run through (1 + s 20 ps) / (1 + s tau): tau 15 ps read 33.7 mV at the trained codes 12/60/26/1 (19.1
  without), 10 ps 41.3 mV, 30 ps 8.6 mV at its own peak-distortion codes. .ac of the main mux's output at slow
  (high side, window open): 54 fF of the stack's own drains, 11 fF more with the outsw pair, R 180 ohm (150 x
  rscale). Cause: the mux's output pole; fix: the attempts below.
- eye_height_long_1e12, attempt 1 (not kept): clkpre's output drivers 1.5x (165p/120n): mux edge 37.76 against
  39.05 ps at slow (the driver bench's transient deck alone on a scratch tree, seeds not run), boundary gap 2.26
  against 0.09 ps; cause: the clock edge (ph fall 17 ps, phb rise 21 ps 10-90 at slow) is a small part of the mux
  edge, and the drivers load the splitter's inverter and transmission-gate branches unequally; the same drivers
  with the splitter 1.5x, beside attempt 3's 100 ohm loads, stopped the model's block parse at slow_lowr (the pulse
  run's last window read 0.2 ps past the run's end, which ends at the nominal window); not built further.
- eye_height_long_1e12, attempt 2 (not kept): the stack's fins moved off the output for the same DC stack
  resistance, 60/150/150 a size unit (opener/closer/data) for 100/100/100: mux edge 43.05 ps at slow, boundary gap
  7.50 ps; 70/130/130 with a 4-fin precharge on the lower node too: 40.06 ps, gap 4.41 ps (same transient deck);
  cause: the opening branch's upper node rides with the output while its opener is on, so the larger inner nodes
  slow the edge, and the phb and ph loads no longer match.
- eye_height_long_1e12, attempt 3 (100 ohm: built, 9e38579, then moved to 105 ohm, below): cmlmux4's loads 100 ohm
  x 4/size for 150 (main ~4.7 mA at tt, 1.5x): driver bench at slow / slow_lowr / tt / fast (``python3
  benches/driver.py --corner C``): mux edge 28.95 / 24.68 / 23.81 / 18.79 ps (39.05 / 29.4 / 32.1 / 27.3 before),
  launch swing 323.6 / 260.6 / 293.1 / 266.6 mVppd (worst seed 317.6 / 255.1 / 286.6 / 259.8), deemphasis_off +0.22
  / +0.16 / +0.73 / +0.64 dB (-0.41 / +0.40 / +1.25 / +1.31), deemphasis_max 17.12 / 17.93 / 18.36 / 18.75 dB
  (worst seed 15.82 / 16.42 / 16.77 / 16.87), mux swing 359 / 306 / 432 / 466 mV, OFF share 0.49-0.83%, driver
  power 11.24 / 11.87 / 14.01 / 17.66 mW (10.4 / 11.3 / 12.8 / 15.8). Model bench (``python3 benches/model.py
  --corner C``): eye_height_long_1e12 35.64 mV at slow (19.09 on 9be406b the same day), 29.27 at slow_lowr (24.1 in
  the CI run of 8dc3a45), codes 2/60/28/3 and 5/60/27/3, timing margin 0.463 / 0.441 UI, PRBS15 long eye 55.7 /
  41.9 mV, short 1e-12 eye 193.6 / 162.5 mV, training_words_total 7,237 / 7,461. At slow_lowr the victim alone
  reads 61.5 mV with noise and jitter and both aggressors' FEXT takes 32.2 mV of it. The load against the swing at
  slow_lowr (model blocks on scratch trees, eye at the fixed codes 5/60/27/3 / at each tree's peak-distortion
  codes): 80 ohm 27.16 / 29.23 mV (mux swing 0.27 V), 110 ohm 29.65 / 31.07, 100 ohm with 115 fins 29.63 / 31.38,
  110 ohm with 115 fins 29.61 / 31.32, 100 ohm with 130 fins 29.44 / 31.12; 110 ohm through the whole model bench
  trained to 5/60/26/3 and read 27.78 mV. Trim bench at slow (``python3 benches/trim.py --corner slow``):
  ui_error_trimmed 1.005 ps (1.208 in the CI run of 5ff20d3), untrimmed 9.77, range 23.04, step max / min 0.4914 /
  0.3023 ps, 0 trim fails. The sense path's sensitivity (``python3 dev/sense_variants.py --corner C``, main code
  60) fell with the edge: 0.7716 / 0.8527 / 0.6753 / 0.6844 mV/ps at tt / slow / slow_lowr / fast against 0.792 /
  0.898 / 0.6911 / 0.6828 (sense bench of 9c526ff), as the pads' mean now follows the settled swing more closely
  (equivalent swing 308.6 mVppd at tt against 316.8, where sense_sensitivity attempt 3 (`Sense path`_) reads the
  settled swing 299.6); its row stays pending at slow_lowr and fast, met at tt and slow. At slow the victim alone
  now reads 67.7 mV with noise and jitter (51.7 before), the FEXT takes 32.0 mV, the 10-232 UI tail 5.1 mV. The
  model bench at tt then stopped: the compression deck's second DC state (every tap's data high) found no operating
  point (gmin and source stepping failed, "trouble with node ck0"; 1 min 51 s of CPU before the error), where 150
  ohm and 105 ohm converge in 6-15 s at every corner (the same deck on scratch trees); cause: a fragile operating
  point of the static-clock deck, not a circuit fault, but a row the bench can't read is missed; fix: 105 ohm
  (attempt 3 at 105 ohm, below).
- eye_height_long_1e12 at slow_lowr, attempt 4 (not kept): on the 100 ohm mux, a cross-coupled NMOS pair across
  each mux's outputs with its sources joined by a capacitor and held at DC by resistors (a negative capacitance at
  the edge, loop gain under (Rload / Rneg)^2 at DC). 12 fins a size unit, 600 ohm x 4/size, 20 fF x size/4: mux
  swing 327 against 306 mV, edge 23.66 against 24.68 ps, deemphasis_off +0.25 dB, launch swing 262.5 mVppd, driver
  power 12.44 against 11.87 mW (driver transient deck alone at slow_lowr, scratch tree); its model blocks read
  30.80 mV at the codes 5/60/27/3 and 32.58 at its peak-distortion codes (29.27 / 30.87 without the pair). 16 fins,
  400 ohm, 30 fF: 31.43 / 32.22 mV, and the whole model bench at slow_lowr (``python3 benches/model.py --corner
  slow_lowr``, the tree of b6cacbc with the pair) trained to 3/60/27/3 and read 29.63 mV, PRBS15 long eye 45.8 mV,
  timing margin 0.458 UI. Cause of the miss: the trained pre-cursor code (3 where the fixed-code reading took 5)
  gives back most of the 2.2 mV the pair adds at fixed codes; not kept, as the row is still missed, the slow corner
  and the driver, trim and lane benches were not run on it, and it adds a device pair and 0.57 mW of driver power
  at 12 fins (the 16-fin pair's not measured); the next step for slow_lowr if the row is to be met in the mux.
- eye_height_long_1e12, attempt 3 at 105 ohm (kept): cmlmux4's loads 105 ohm x 4/size (main ~4.5 mA at tt). Model
  bench (``python3 benches/model.py --corner C``, the tree of b6cacbc at 105 ohm): eye_height_long_1e12 33.97 mV at
  slow (row met), 26.57 at slow_lowr (row missed, 24.1 before), 41.05 at tt, 34.21 at fast (37.3 / 32.4 before),
  codes 4/60/27/3, 6/60/25/4, 3/60/26/2, 1/60/26/2; timing margin 0.462 / 0.438 / 0.510 / 0.497 UI; short eye 211.1
  / 175.2 / 205.8 / 185.9 mV; training words long 2,273 / 2,561 / 2,145 / 1,857. The slow_lowr figure moves with
  the trained codes more than with the load (100 / 105 / 110 ohm: 29.27 / 26.57 / 27.78 mV at 5/60/27/3, 6/60/25/4,
  5/60/26/3). Driver bench at slow / slow_lowr / tt / fast: mux edge 29.89 / 25.15 / 24.57 / 19.53 ps, launch swing
  323.9 / 260.7 / 293.1 / 266.7 mVppd (worst seed 317.9 / 255.2 / 286.6 / 259.8), deemphasis_off +0.21 / +0.19 /
  +0.81 / +0.71 dB, deemphasis_max 17.02 / 17.96 / 18.38 / 18.78 dB (worst seed 15.72 / 16.44 / 16.79 / 16.91), mux
  swing 362 / 315 / 436 / 470 mV, driver power 11.15 / 11.82 / 13.86 / 17.43 mW. Lane bench at slow (``python3
  benches/lane.py --corner slow``): 0 errors over 448 of 620 bits, eye 79.77 mV, width 0.603 UI, model agreement
  3.57%, codes 4/60/27/3, trim codes 64 x 4, energy 0.677 pJ/bit (0.620 in the lane at slow with the logic's trim
  codes, `Lane bench`_); 1,331 CPU-s. Trim bench at slow (``python3 benches/trim.py --corner slow``):
  ui_error_trimmed 1.007 ps, untrimmed 9.80, range 23.05, step max / min 0.4891 / 0.3028 ps, 0 trim fails. The
  sense path's sensitivity was read at 100 ohm only (attempt 3 above), not at 105. Left open: slow_lowr short of
  the row (best bench reading 29.63 mV, attempt 4; 29.27 at 100 ohm); its 40 ohm termination lowers the victim
  against aggressors whose level does not scale with it, the FEXT takes ~32 mV there, and the trained pre-cursor
  code moves the figure by 2-3 mV.
- eye_height_long_1e12 at slow_lowr with the tracking CDR (row missed: 25.97 mV against 30; 29.995 at the
  peak-distortion centre): cause, the codes the sign-sign LMS balances at from the receiver's instant, not the
  instant itself. At the instant the tracking run ends at (-0.088 UI from the peak, +0.037 from the centre), the
  codes trained at the centre (6/60/29/0, 12,850 words with the CDR frozen there; they read 29.99 mV there, as the
  bench on 85591ac) read 30.06 mV, the peak-distortion codes 7/60/30/2 28.0, and the codes trained at the instant,
  8/60/25/4, 25.97 (28.07 at their best phase; scratch stateye.channel_eye on the bench's slow_lowr blocks). The
  LMS zero-forces q(-1), q(+1) and q(+2) at its own instant; 0.03-0.04 UI later on the falling pulse q(+1) is
  smaller and post1 balances at 25-26 (26 frozen at the same instant from the start codes), where the 1e-12 eye,
  both aggressors' FEXT at their joint worst and the whole tail summed, wants 29-30. Tried: loop rates of 1 to 256
  words a step (25.97-28.89 mV), data-sampler offsets of -4, -2 and +2 grid steps (21.63-24.87 mV, the tracking
  CDR's note in `Sampling instant and CDR`_); none reaches 30. At slow the same effect runs the other way: the
  codes trained at the instant (8/60/29/0) read 39.50 mV there against 36.65 for the centre-trained 6/60/28/2.
  Open: moving the LMS's balance towards the 1e-12 optimum is a logic change (its error target or a post1
  weighting), not made; the row stays missed at slow_lowr.
- eye_height_long_1e12 at slow with the calibrated termination: 28.10 mV (model bench at slow on the tree before
  e86e844; 34.59 in the clean-clone CI run of e32996e at 60 ohm); cause: the pads at 49.2 ohm cut the swing ~8%
  while the ideal aggressors keep theirs, and the sign-sign LMS settles at 7/60/26/3; dev/long_eye_codes.py on the
  same blocks reads 32.54 mV at 10/60/29/2, the best of 336 code sets (pre 5-10, post1 24-31, post2 0-6, main 60);
  open (signoff/pending).
- eye_height_long_1e12 at slow, attempt: the LMS started from the best code set of dev/long_eye_codes.py
  (10/60/29/2, START_CODES in a scratch copy of the tree before e86e844, model bench at slow): it settles back at
  7/60/27/1 in 6,770 words and reads 29.06 mV; cause: sign-sign LMS balances the pre-cursor's error correlation at
  the recovered clock's instant, which is not where the 1e-12 eye with both aggressors peaks (pre 10); not kept.
- eye_height_long_1e12 at slow, attempt: the main tap at full scale (63) in mission (START_CODES main 63, scratch
  copy, model bench at slow): 7/63/27/4, 29.49 mV; cause: 5% more cursor against the same aggressors and ISI gains
  1.4 mV, not 1.9; not kept (6.3 mA is past the specification's 6 mA main tap).
- eye_height_long_1e12 with both aggressors launched by copies of this slice at the corner and the dual Dirac at
  the ui_error_trimmed bound (1.5 ps): 28.48 mV at slow, 33.79 at slow_lowr (model bench at slow and slow_lowr on
  the tree of this note; 28.10 / 30.92 mV with ideal 50 ohm, 20 ps aggressors and 1.01 / 0.90 ps in the clean-clone
  CI run of ff71d32); the wider dual Dirac alone costs 0.14 / 0.21 mV (the same models and codes at 1.007 / 0.897
  ps: 28.62 / 34.00 mV), so the rest is the aggressors' launch and the codes the training settles on with them
  (7/60/25/5 at slow against 7/60/26/3, 7/60/27/2 at slow_lowr against 8/60/26/2); still missed at slow
  (signoff/pending), no further attempt on this figure.
- eye_height_long_1e12 at slow with main free to rise and the balance held within 1 LSB: 33.73 mV at 10/63/29/0
  (model bench at slow on the tree of this note) against 28.48 at 7/60/25/5; the earlier attempt with main at 63
  (29.49 mV at 7/63/27/4) had kept the old settle rule.

Lane bench
----------

- lane bench: the lane's first run under signoff stopped with 'unknown subckt link_long'; cause: signoff's cell
  netlist ends without a newline, so the channel's .include joined its last line; fix: spice.cells() ends what it
  returns with a newline (tests/test_spice.py).
- lane bench: a 4 ns trial of the whole lane took 237 s with ngspice's Sparse solver; cause: ~1900 BSIM-CMG devices
  and about 1.6 time steps a picosecond; fix: .option klu (about 30% faster on a 1.5 ns trial, same waveforms); a
  lane corner now takes about 40-50 CPU-minutes for 35 ns.
- lane bench: the bench's first energy sign was negated; cause: ngspice's i(vgnd) is positive into the source's +
  node (the slice's vss); fix: use it as it is (tests/test_lane_analysis.py: 12 mA at 0.7 V reads 0.42 pJ/bit).
- lane bench, simulator settings (tt, the serializer of 0273f6c, hand-set codes, 35 ns, all runs side by side on a
  loaded machine): a maximum step of 2 ps or 3 ps against 1 ps gave the same 0 errors over 458 bits but an eye of
  69.30 and 67.91 mV against 70.68 mV, for 44 CPU-minutes each against 61; cause: truncation error at the larger
  step (2 ps already misses the 1 mV that a setting may move the eye), and past 2 ps the local truncation error,
  not the maximum, sets the step, so 3 ps saved nothing more; fix: the maximum step stays 1 ps.
- lane bench, 3 ns trials at a 2 ps maximum step (tt): reltol 2e-3 cut the Newton iterations by 4%, abstol 1e-9
  with vntol 1e-5 by 2% (about 3.6 iterations a time point either way, ~88% of the time in device evaluation);
  cause: the step, not convergence, sets the work; fix: tolerances left at their defaults. Bench edges moved onto
  common instants cut the time points by 16% (CPU -10%): each source breakpoint restarts the step at a tenth of its
  size, and the phase (15 ps) and data (20 ps) edges put breakpoints 2.5 ps apart; fix: every bench edge 20 ps,
  centred on a multiple of 50 ps. Saving only the probes cut CPU by 9% in 3 ns and the memory of a 35 ns run from
  ~2.5 GB.
- lane bench: bench sources as B-source pwl() (no breakpoints at all) stopped with "the abscissa of points must be
  monotonic" in the whole deck, though each source alone ran; cause: not found; fix: none, the aligned PWL sources
  stand.
- lane bench, maximum step again with the 772-device serializer (tt, logic's codes 7/60/27/4, 35 ns, loaded
  machine): 1.5 ps gave 0 errors over 458 bits and an eye of 72.25 mV against 73.46 mV at 1 ps (-1.21 mV), 26.7
  against 34.0 CPU-minutes; cause: as at 2 ps, the step's truncation error moves the worst bit by more than the 1
  mV a setting may; fix: none, the maximum step stays 1 ps. Model agreement at tt: 9.2% (1 ps run).
- lane bench: 35.1 ns a corner, of which 3.6 ns before the pipeline bound; the serializer's pipeline from word to
  pad measures ~0.45 ns (pad_bit0_ns) and div5 settles in 3 cycles; fix: the pipeline bound 2.5 ns (10 cycles of
  div5 plus the pipeline) and 490 bit times after the channel delay: 620 bits simulated, 448 compared, 33.6 ns.
- lane bench: the lane's model built the short link's .ac-to-transient check (27 CPU-seconds a corner) that only
  the model bench prints; fix: long_channel_training builds the model without it (corner_run.from_blocks
  link_check=False); the model bench keeps it.
- lane bench, maximum step and method (tt, codes 7/60/27/4, 620 bits simulated, four runs side by side on a loaded
  machine): 1 ps trapezoidal (the reference) 0 errors over 448 bits, eye 73.47 mV, width 0.773 UI, 37,632 time
  points, 35.3 CPU-minutes; 1.2 ps trapezoidal 0 errors, 73.12 mV (-0.35 mV), 0.774 UI, 32,255 points, 33.1
  CPU-minutes; gear at 1.2 ps 0 errors but 67.40 mV (-6.07 mV); gear at 1.5 ps 65.47 mV (-8.00 mV); cause of the
  gear runs' loss: gear's numerical damping of the link's and pads' ringing, not truncation; fix: the maximum step
  1.2 ps (within the 1 mV a setting may move the eye), trapezoidal kept. A 1.25 ps trial had been meant: the deck
  printed the step with two digits, so the run took 1.2 ps, and 1.2 ps is what the bench now sets (printed with
  four digits).
- lane bench, bench sources and tolerances (tt, codes 7/60/27/4, the whole 33.6 ns deck of the clean-clone CI run
  of f67dbea, 620 bits simulated, four runs side by side with other work on the machine): the reference (V-source
  pulse and PWL, 1.2 ps, default tolerances) 0 errors over 448 bits, eye 73.12 mV, width 0.774 UI, 32,255 time
  points; B sources with pwl(time), which set no breakpoints, 73.12 mV, 0.775 UI, 28,009 points (-13%), 97,187
  Newton iterations; the same with reltol 3e-3 and vntol 1e-5, 73.13 mV, 0.775 UI, 88,710 iterations (-9%), 1,716
  against 1,880 CPU-seconds; at 1.5 ps with both, 72.16 mV (-0.96 mV against the reference, -1.31 mV against the 1
  ps run), 22,410 points; at 2 ps, 69.28 mV (-3.84 mV); 0 errors in every run; cause of the earlier B-source
  failure (note above, "abscissa must be monotonic") not found again: this version's decks ran; a B source's pwl()
  extrapolates its last segment, so a word source whose last corner fell before the end ran away (found in the
  first try of these runs); fix: B sources that hold their last value (stimulus.source_pwl,
  tests/test_stimulus.py), reltol 3e-3 and vntol 1e-5, the maximum step stays 1.2 ps. The model's block decks take
  the same B sources (model bench at tt: every figure within 0.03% of the CI run's, the pulse deck 5,132 time
  points against 5,984). The lane is still about twice its 15 CPU-minutes: 1,236 BSIM-CMG instances at ~8 us an
  evaluation, ~3.2 Newton iterations a time point and a time point every 1.2 ps over 33.6 ns set it.
- lane bench with these settings (make lane CORNER=tt, this machine with other runs beside it): 0 errors over 448
  of 620 bits, eye 73.13 mV, width 0.775 UI, model_agreement 8.76%, 29.4 CPU-minutes for the whole bench (its model
  and training included) against 33-38 in the CI runs of the previous settings.
- lane bench, time before the first counted bit: each corner's 33.6 ns began with a 2.5 ns pipeline bound, ten div5
  cycles of settling and the word-to-pad delay, while bit 0 reaches the pad 0.51-0.56 ns after the first ph0 edge
  at every corner (pad_bit0_ns 0.613-0.664 in the CI run of 213a3b8); cause: a bound set for settling the lane's
  div5 does not take; fix: the bound is 1.0 ns and the bench fails when bit 0 reaches the pad after it, so each
  counted bit is on the pad: 620 bits simulated in 32.1 ns (-4.5%), 448 compared, now 1.5 ns earlier in the
  sequence. Lane at slow with the two-device DAC switches and this bound (one run beside the flow and a serializer
  run): 0 errors over 448 bits, eye 69.50 mV (71.67 in the CI run of 213a3b8, on other codes and bits), width 0.620
  UI (0.662), model_agreement 17.11% (18.39), codes 11/60/28/6, energy 0.642 pJ/bit, 1,545 CPU-seconds with its
  model.
- lane and CI after the three cuts (clkbufc in the serializer, two-NMOS DAC bit switches, the 1.0 ns bound; 1,090
  instances in the lane, 32.1 ns a corner): the lane at fast alone on the merged tree, 0 errors over 448 bits, eye
  70.65 mV (69.57 in the CI run of 213a3b8), width 0.579 UI (0.574), model_agreement 3.11% (3.39), codes 6/60/26/4,
  1,517 CPU-seconds with its model; in the clean-clone CI run of e25de1e every row as before (lane eyes 71.18 /
  69.56 / 68.46 / 70.65 mV, model_agreement 8.71 / 17.19 / 2.73 / 3.11%). Not met: a lane corner costs ~25.5
  CPU-minutes against 15; what is left is the ~1,090 instances themselves, each evaluated at every Newton iteration
  whether it switches or not.
- lane bench, aggressor channels: each aggressor ran its own channel_long (two 2,192-element ladders and two T
  lines) inside the lane's transient, though they are linear and only carry the bench's Thevenin sources to the
  breakout; 1.5 ns trials at tt side by side: 68.3 CPU-s for the whole deck, 58.1 without the aggressor channels
  (their lines joined straight to the breakout), 51.9 with no link at all; cause: ngspice steps every ladder
  element at 1.2 ps with the transistors' ~3 Newton iterations a point; fix: link_long_victim (the victim's pads,
  channel and breakout; channels/make_channels.py, link_long instantiates it beside the two aggressor channels, the
  same elements) and each aggressor line in the lane as a Thevenin source at the breakout, twice its incident wave
  behind 50 ohm, exact for a line ending in line_long's matched lossless T line until a wave sent back returns from
  its near end, two line delays and twice the ladder's loss later (txslice/aggressor.py: one .op and one .ac of one
  line, ~1 CPU-s, and an FFT over a 128 ns record; tests/test_aggressor.py holds it within 1% of the swing of an
  ngspice transient of line_short). dev/lane_behavioural.py (ideal drivers, 32 ns, the whole link): 0 errors over
  597 bits both, eye 76.82 against 76.61 mV, width 0.628 against 0.629 UI, 30.9 against 100.7 CPU-s. The lane at
  tt, both versions side by side (make lane, codes 3/60/25/5 from the logic both): 0 errors over 448 of 620 bits
  both, eye 70.32 against 70.44 mV (-0.12 mV), width 0.783 against 0.788 UI, energy 0.7512 pJ/bit both,
  model_agreement 1.22 against 1.38%, 26,760 time points both (the step sits at its 1.2 ps maximum throughout),
  1,074 against 1,198 CPU-s (-10%) for the whole bench, 118 of them its model (block simulations 102, training 15).
  Not met: the lane's 15 CPU-minutes (17.9 here); what is left is the ~1,090 BSIM-CMG instances at ~3.05 Newton
  iterations on each of 26,760 points, the victim's link (~9%) and the model (~2 CPU-minutes). Tolerances once more
  (1.5 ns trials at tt, this deck): reltol 5e-3 and 1e-2 with vntol 1e-4 cut the Newton iterations by 1.3% and 4.0%
  against reltol 3e-3; not taken, as too little to be worth the looser Newton test.
- lane, phase-trim codes: the lane's four clkpre sat at code 64; fix: the lane bench runs the RTL trim loop
  (logicbench/trim_runs.py, the trim bench's harness) on the corner's sense model, whose phases come from its own
  block simulations (model/corner.trim_clocks: the trim deck's three codes for the table, the pulse run's slot
  offsets for the boundaries), and runs the codes it settles on; at slow on a doubled-wire-load model of the same
  shape, codes 64/64/63/64, 4 s wall.
- lane at slow with the logic's trim codes (make lane CORNER=slow, beside a wire2x run): trim 64/64/64/65, tap
  codes 3/60/26/5, 0 errors over 448 of 620 bits, eye 68.70 mV (68.86 at codes 64 in the CI run of 5144ea5), width
  0.635 UI, model_agreement 7.62% (7.35), energy 0.620 pJ/bit, 1,008 CPU-s for the whole bench (the trim loop's run
  ~8 of them).
- lane bench window: the lane compares 448 bits from 2 ns after its pipeline and channel-delay bounds, ~54 UI after
  bit 0, where the long channel's tail is ~300 UI, so its eye (and the model's eye on the same bits,
  model_agreement) is not the full-tail figure. Not moved (the lane is ~1,500 CPU-s a corner); instead the model
  bench prints the model's eye on the lane's window, model.eye_height_long_lane_window_mv at the CDR instant and
  ``*_best_phase_mv`` as the lane reads its transistors (the lane's bits and aggressor sequences, bit 0 at the pad
  at the pipeline bound: the fewest bits before the window the bench allows; lane_window_first_bit), beside
  model.eye_height_long_mv (32,767 bits after 300 UI, worst alignment). Model bench on 78d64de, tt / slow /
  slow_lowr / fast: 84.1 / 66.7 / 73.3 / 76.5 mV at the instant and 84.1 / 69.3 / 73.4 / 77.0 at the best phase on
  the lane's window (first bit 54), against 49.2 / 29.5 / 44.7 / 48.6 mV over the full tail. The window figure
  depends on where bit 0 sits, which moves the window and the aggressors' alignment: with the lane's own bit 0 at
  slow (pad_bit0_ns 0.6657 in the lane run below) the same function reads first bit 63, 52.1 mV at the instant and
  54.5 at the best phase, against the lane's own model figure of 54.43 on its first bit 62
  (lane.model_eye_height_mv, like for like with its transistors).
- lane at slow with the codes trained at the CDR instant (``python3 benches/lane.py --corner slow`` on c26188f): 0
  errors over 448 bits (620 simulated), eye 62.94 mV, width 0.693 UI (68.41 mV, 0.692 UI with 12/60/26/1 in the
  clean-clone CI run of 8dc3a45), codes 23/60/23/3, model 54.43 mV, model_agreement 13.53%, 1,334 CPU-s.
- lane bench, where a corner's CPU goes (``make lane CORNER=tt`` on 85591ac with ``rusage all`` after the
  transient, other work on the machine): 1,430 CPU-s, 181 of them the model and its training (its block decks rerun
  alone: pulse 83, ac_long 12.5, trim 11.3, compression 10.2, dac 5.0, ac_short 1.9 CPU-s; the RTL's training 27 s
  wall for 14,354 words; the trim patterns' run ~29 s); the transient 1,264 s: 26,759 time points, every one at the
  1.2 ps maximum and none rejected, 84,813 Newton iterations (3.17 a point), 1,106 s of them loading the 1,090
  BSIM-CMG instances (13 ms an iteration), factor, solve and truncation ~8%, 5,316 equations. The link alone with
  the same sources (3 ns trial): 2.0 iterations a point at 0.2 ms each, ~1.5% of the lane's load. reltol 1e-2
  against 3e-3 cut the iterations by 2.6% (3 ns trial at 1.2 ps); vntol 1e-4 with abstol 1e-9 by 5.6% at 2 ps, but
  the operating point took 1,687 iterations against 279: neither taken.
- lane bench, time no compared bit needs: each corner's last 5.86 ns (the link's delay) ran the whole slice only to
  carry the last compared bits through the linear link; fix: two runs. The slice run (slice, link and both
  aggressors) stops 5.5 ns before t_stop and records the pads; the link run (the same link, far end and aggressor
  sources, the pads held at the slice run's record by B sources) runs to t_stop and gives the far end. Beyond the
  pads it is the same network with the same sources, so up to t_stop it gives the same far end as one run, as long
  as the record is cut less than the link's first arrival before the end: on a 7.5 ns test deck
  (tests/test_lane_split.py) a record cut 5.0 to 5.7 ns before the end moved the far end by 0.01 uV, 5.8 ns by 126
  uV, 6.5 ns by over 5 mV. The pad record of the 85591ac tt run above cut 5.5 ns before its end, through the link
  run: the far end the same to 0.0001 mV, eye 72.875 mV and width 0.7887 UI as the whole run's, 34 CPU-s for the
  link run. The energy is read over the slice run (1.1-26.6 ns against 1.1-32.1 ns: 0.8232 against 0.8237 pJ/bit on
  that record).
- lane bench, the slice run's step: the step's eye loss noted above (1.5 ps -0.96 mV, 2 ps -3.84 mV) is the link's:
  on the pads of a 3 ns tt trial at 1.2 ps, a link run at 2 ps moved the far end by up to 4.03 mV and at 0.6 ps by
  up to 1.59 mV against 1.2 ps (the ladder's trapezoidal dispersion), while under a link run at 1.2 ps the slice at
  2 ps moved it by at most 0.50 mV (its far end ~0.5% smaller) and at 2.4 ps by 0.84 mV, with 5,514 and 4,735
  Newton iterations against 7,836 (1,510 and 1,260 time points against 2,509). Fix: the slice run at a 2.4 ps
  maximum step, the link run at 1.2 ps. Like for like at tt (``make lane CORNER=tt``, the same codes 5/60/28/0 and
  trim codes 64 x 4 in every run), one run at 1.2 ps on 85591ac / the two runs with the slice at 2 ps (4dcbfa6) /
  at 2.4 ps (bf16969): 0 errors over 448 of 620 bits in each, eye 72.88 / 72.90 / 72.95 mV, width 0.789 / 0.788 /
  0.787 UI, energy 0.8237 / 0.8234 / 0.8235 pJ/bit, model_agreement 1.19 / 1.22 / 1.29%, pad_bit0 0.6326 / 0.6327 /
  0.6328 ns; the far end moved by up to 0.54 / 0.88 mV (0.24 / 0.40 mV rms) over the compared window against the
  one run; Newton iterations 84,813 / 49,773 / 42,804 in the slice (26,759 / 13,310 / 11,094 time points), plus
  53,516 in the link run (26-41 s); the bench 1,430 / 882 / 832 CPU-s, of which the model and training, the same
  work in each, 181 / 153 / 197 (the machine's load moves a figure by ~15%). At 2 ps fast read 927 CPU-s (144 the
  model), 0 errors, eye 67.70 mV (67.92 in the CI run of a8ad40c on the same codes 2/60/27/1), width 0.554 UI
  (0.551), model_agreement 9.12% (8.76); slow 849 CPU-s (175), 0 errors, eye 82.45 mV (82.64), width 0.597 UI
  (0.595), model_agreement 1.56% (1.34), codes 6/60/28/2 as in that run; hence 2.4 ps. At 2.4 ps (``python3
  benches/lane.py --corner C`` on bf16969, the same codes as that CI run, trim codes 64 x 4), against the CI run of
  a8ad40c: slow 884 CPU-s (188 the model), 0 errors, eye 82.31 mV (82.64), width 0.598 UI (0.595), model_agreement
  1.29% (1.34), energy 0.6796 pJ/bit, 39,377 slice iterations after a 3,396-iteration operating point; fast 834
  CPU-s (159), 0 errors, eye 67.59 mV (67.92), width 0.557 UI (0.551), model_agreement 8.41% (8.76), 45,070 slice
  iterations; slow_lowr 804 CPU-s (201), 0 errors, eye 70.83 mV (70.90), width 0.675 UI (0.676), model_agreement
  6.55% (6.64). A 1.6 ps slice run at tt was stopped unfinished to keep to two cores.
- lane at fast with the clamped mux (clean-clone CI run of 23ac96f, stopped after it, unfinished): the slice deck's
  transient operating point failed (dynamic and true gmin stepping and source stepping all failed, "timestep too
  small" at div5's clock node), so the lane at fast printed no figure; the lane at tt and slow had run on the
  merged tree beside it (tt 690 CPU-s before the clamp's merge, slow 784 CPU-s after it: 0 errors, eye 79.27 mV);
  cause: the clamps' added devices on nodes whose DC path runs only through off devices (the muxes' off stacks, the
  DACs' off bits), as the driver's DC deck and the trim decks had met before; fix: ``.option rshunt=1e9`` on the
  lane's decks as on theirs (1 Gohm from every node to ground): the same deck's ``op`` at fast converges in 16
  CPU-s with dynamic gmin stepping and fails without it (the deck of that CI run, op alone, both variants side by
  side).
- lane documents: the README's results and the datasheet gave the long-channel eye "with both aggressors" (71.63
  mV at slow in the clean-clone CI run of dda6d7d) with no word of their alignment; cause: the bench launches them
  at one fixed time (their bit 0 at their pads at 0.2 ns, the victim's at 0.61-0.66 ns), so their edges fall 0.37
  / 0.79 / 0.03 / 0.77 UI after the victim's at tt / slow / slow_lowr / fast, away from the worst that the model
  bench's scan finds (0.50-0.56 UI; its long PRBS15 eye there 59.1 / 51.8 / 47.3 / 58.8 mV in the same run); fix:
  the three eye rows, the summary and the lane table name the bench's alignment as not the worst, with the model's
  eye at the worst beside it (dev/figures_table.py's row notes); no bench was run for it.

Slice modes and the minimal deck
--------------------------------

- slice_modes latency: the first rise of padp - padn after clk_word's first rise read 1.52 UI; cause: after reset
  div5's load rises on the first ph0 edge and ser5 takes the word on the second, before clk_word's first rise (the
  fourth), so the first bits on the pads are no word's bit 0 after that rise; fix: w0 falls 100 ps after the
  second clk_word rise, as the logic launches a word, and the latency runs from that rise to the start of the first
  bit 0 read as 0: 17.11 UI at tt (slice_modes bench at tt, a development run).
- slice_modes analysis: the bench stopped with "no flip to time" although the flip was on the pads; cause: the
  sampling-phase search ran the flip match at every phase and raised at an edge phase that read garbage; fix: no
  flip counts as errors there, and only the chosen phase must show it (tests/test_slice_modes.py).
- slice_modes supply: power-down read 248.7 uA at the operating point; cause: the deck's four 50 uA references come
  from vdd and flow on through the shunts; fix: the bench leaves the references out of every supply figure
  (48.7 uA left at tt).

IBIS-AMI kit
------------

- IBIS buffer tables: the generator refused the first slow run (``python3 ibis/sources.py --corner slow``: "the low
  sweep -0.732..1.389 V misses the table"); cause: each corner swept its pad over -1.1 to 2.1 times its own VDD,
  while the tables' voltages are the typical corner's -VDD to 2 VDD (-0.7 to 1.4 V) and a pullup's pin voltage is
  each corner's VDD less the table's; fix: one sweep, -0.8 to 1.5 V, at every corner (benches/ibis_buffer.py
  SWEEP), and the generator still refuses a sweep that misses its table.
- tests of the IBIS-AMI checks: the trim tests' cocotb cases died on import ("cannot import name 'corner' from
  partially initialized module 'model'") when run after tests that imported ibis/sources.py; cause: it put benches/
  at the front of sys.path, cocotb's runner builds the simulator's PYTHONPATH from sys.path, and benches/model.py
  then hid the model package in the Icarus child; fix: ibis/sources.py and benches/ibis_buffer.py appended benches/
  after the project root; since the package install (pyproject.toml) neither patches sys.path.
- the IBIS-AMI kit in a standard flow: every eye about 3.3x too small; cause: the executable carried the swing (the
  tap steps at the pad per A times the DAC currents) and took the channel per volt at the pad, while a simulator
  hands it the analog channel with the .ibs buffer in it, and that buffer held the main tap alone; fix: a
  dimensionless filter (each tap's share of the buffer's current through its edge over the buffer's) and a buffer
  of the whole current at the trained codes (doc/design_review.rst R72).
- edge kernels over +-64 model steps left 0.35% of their area outside at tt: the taps' pads settle apart over a few
  hundred ps (each mux's own load), not within 50 ps; fix: kernels from 96 steps before the boundary to 576 after,
  and the response 3 UI late (2 before) so that the pre tap's stays causal.
- the kernels' correction is rolled off over 40-60 GHz; there they rebuild the taps' pad steps within 1.4 / 0.43 /
  1.9 / 0.51% at tt / slow / fast / slow_lowr (make ibis on 8b0a4b5 with the kit's changes); a roll-off at 60-90
  GHz read 1.5% at fast but left 0.4-1.6% of the kernels outside their window at tt and slow; kept at 40-60 GHz:
  the long channel leaves nothing of the pads above 40 GHz, and the lane's far end reads 1.0-1.1% at tt and fast
  (development lane runs on that tree).
- the ground fixture of the V-t: padn, all of the current on it, sits at 0.15 V, where its pair loses compliance
  and part of the current crosses to padp (0.32 V high against the 0.35 V that padp's own table gives); a
  single-ended IBIS model per pin cannot hold that, and the two-fixture solve reads the high state's Ku as 0.84; in
  the channel, the pads above 0.45 V, this moves a level by about 0.2% (kept, written into the datasheet's list of
  what the kit leaves out).
- make ibis at four corners took 336 CPU-s against its 5 CPU-minutes (the buffer's two V-t runs at 0.5 ps steps,
  7.4 CPU-s each, and 231-point I-V sweeps); fix: V-t at 1 ps steps (4.6 CPU-s; the windows move by 0.7 mV of 226
  at tt) and the sweeps at 20 mV (the tables are 50 mV apart).
- the emulated standard flow at slow read 3.04% of the cursor (pulse) and 5.47% (eye) against the transistor lane
  (rows' 2 and 5), where tt, fast and slow_lowr read 1.00 / 1.12 / 1.13%; the kit's main and post1 come out 2.5%
  small at the pads (312.6 against 320.8 mV at main's UI), the link model's own tap steps within 0.6% (318.9); of
  that, the analog channel's edge (the .ibs V-t, the data stepping through an open window) reads 0.7-1.3% below the
  model's clocked edges 10-40 ps after its middle, and the model's edges dip 4.6% 2 UI after the edge (the next
  windows' switching) where the V-t does not. Tried: (1) the edge kernels against the .ibs fixture's own V-t in
  place of the model's mix: 3.79 / 6.62%, worse; (2) V-t runs with the muxes on their four phases (mission edges,
  one boundary): 7.76 / 14.6% at slow and 2.87 / 7.32% at slow_lowr, worse, and 9-18 CPU-s a run; (3) the shares
  taken of the current the .ibs tables steer (its own step) in place of the DAC table's sum, which the stage's
  compression at the whole current puts 0.55% lower at slow and 1.4% at slow_lowr: 2.51 / 4.95% at slow, 1.00 /
  0.09 at tt, 1.13 / 1.34 at fast, 1.78 / 0.50 at slow_lowr (taken). The pulse row stays missed at slow
  (signoff/pending; all four from the lane records of development runs on this tree, the kit of a make ibis run on
  it).
- ami_eye_agreement at slow after the reset, idle and power-down devices: 5.0493% on e578158 and 5.0459% on 559c572
  (lane bench at slow, development runs; 4.9963% in the clean-clone CI run of 03211d1), the kit's eye 68.84 mV as
  before (its blocks, the model's, are unchanged) against the transistor lane's 72.50 mV (72.46); cause: the kit's
  deficit at slow (above) with the lane's eye 0.04 mV higher; tried: dffc's s and sb given matched reset devices
  (one more junction on s; 5.0493 to 5.0459%); the lane is not made worse to meet the kit: the row at slow is
  split off as ami_eye_agreement_slow and stands in signoff/pending with the pulse's three attempts.

Faults
------

- sense path, a release-order slip tried on a copy (not a [[fault]] entry): the crossbar decoded from the first
  release a1 instead of the last, ain, so the input switches to the pads while stages 2-4 still hold their inputs;
  sense bench at tt, seeds 1-2, on a patched copy: no flip inside the +-3 mV ramp, the offset printed as 3 mV (its
  lower bound) for both seeds, against 0.15 mV on the circuit; as an entry it would cost ~6 CPU-minutes over the
  four corners beside the logic fault's run, past the faults' 10.
- faults, a circuit slip that moves a row of the model (model bench on patched copies): idac's code pins written
  MSB first in its port list (main code 60 then sinks 15 units) stopped the model bench, "the DC sweeps hold too
  few low-current points for the slope", at tt; outsw with 20 fins a size unit for 200 stopped it at slow_lowr,
  "pre: an edge reaches 13.03 V/A against the pad's 9.95 ohm"; both are the model's guards refusing a broken block,
  and signoff counts a crash as no catch; fix: the entry takes a slip whose effect is graded, the reference diode
  scaled with the DAC's unit (LSBs of main and post1 50 uA): eye_height_short 91.6 mV at slow_lowr under `signoff
  sim`, the row missed (tests/faults/dac_reference_unit.patch).
- pin constraints, a stale port name: a pattern in flow/pins.tcl that matches no port (a lone {wd[*]}, and
  code_precursor[*] inside the codes' list, two trials on copies) stops the floorplan step with "Error:
  floorplan.tcl, 158 stoi", so make flow-pins fails as "flow pins failed": a crash, no catch; fix: the planted slip
  is the DAC codes given the west edge (tests/faults/pin_edge.patch), which make flow-pins catches as 42 of 168
  pins off their edge with the flow run through.
- model fault (tests/faults/dac_reference_unit.patch) in the clean-clone CI run of 5ff20d3: the model bench at slow
  stopped in its compression deck ("Transient op failed, timestep too small" on the DAC's nodes), so the fault read
  as a crash, not a catch; cause: the DAC's operating point from zero is fragile (as in the trim bench and the dac
  bench's DC decks); fix: rshunt 1e9 in every deck of the model's block simulations (benches/blocks.py).
- LMS sign fault in the clean-clone CI run of 19e8899 (the run before a8ad40c, stopped in its flow, unfinished):
  tests/faults/lms_sign.patch no longer applied to the settle test's ss_lms.sv; fix: the patch rebased, and
  tests/test_fault_patches.py checks that every planted fault applies (the rebased fault, applied to a copy and run
  on the logic bench: 10 failures of 55 cases).
- faults, CPU: the DAC reference fault and the sense release-order fault reran the model bench and the sense bench
  at four corners (1,175 and 605 CPU-s in the clean-clone CI run of 4c7198c; the fault runs read eye_height_short
  94.9 / 110.2 / 87.2 / 89.4 mV at tt / slow / slow_lowr / fast, and offset 3 mV at every corner); cause: a fault
  reruns its row at each of the row's corners; fix: each fault's row is a project row at tt alone on the locked
  row's figure and bound (signoff/tx_slice.toml eye_height_short_tt, sense_offset_tt), where the fault fails it
  with margin (94.9 against 100 mV, clean 195.5 at tt in the clean-clone CI runs of 4c7198c and c2c727b; 3 against
  2 mV, clean 0.96). The LMS fault still reruns the logic bench (510 CPU-s alone: ``/usr/bin/time python3
  benches/logic.py``, 4 min 4 s wall on 3 workers) and the pin fault the flow to pin placement, so the faults stay
  past their 10 CPU-minutes.
- trim-polarity fault (tests/faults/trim_sense_polarity.patch, the loop's decision inverted, on a patched copy of
  44ec1d1): the logic bench stopped, "the case trim_stop_case wrote no report", so the fault read as a crash, not a
  catch; cause: the case's run failed before it recorded its outcome, and the bench read every trim report as
  required; fix: a report missing where its case failed leaves that report's figures out (its rows then read no
  figure) and the case counts in failures; a report missing where its case passed or did not run still stops the
  bench (benches/logic.py case_figures, tests/test_logic_bench.py). The patched copy then read 18 failures of 55
  cases (every trim case, trim_clamp_case_first_sweep_code1 0: the searches walk to a range end), the LMS listed
  miss as before.

Measurement and Python code
---------------------------

- measure.eye: an eye centred on the UI edge measured only half its width; cause: with one bit label per UI, the
  phases past the boundary sample the neighbouring bit under the wrong label, so wrapping the phase ring alone
  can't join the two halves; fix: a phase p < 0.5 is also read one UI later and p > 0.5 one UI earlier, keeping the
  more open reading (covers an eye centred anywhere in the UI).
- measure.edge_time: first cut also tracked falls back through the start level to abandon an edge; cause:
  redundant, a new pass through the start level always restarts the edge; fix: removed, and the mutation run showed
  the reset after a completed edge is the part that rejects ringing round the 90% level.
- test_measure: the stepped-level eye case failed with "sample times outside t"; cause: the synthetic waveform
  stopped at 95% of the last UI while eye() reads up to phase 1 of it; fix: the waveform holds its end levels to
  the UI boundaries.
- Python packages (pyproject.toml, `pip install -e .`): with the path patches gone, tests/test_model_corner.py's
  `from tests.test_model_blocks import` failed when pytest ran from another folder; cause: `tests` imported only
  because `python3 -m pytest` puts the current folder on sys.path; fix: the test imports its sibling as pytest's
  own test folder gives it (`from test_model_blocks import`). benches/model.py could no longer be run as a script
  beside the package `model` (its own folder comes first on sys.path, so `import model` found the bench); fix: the
  bench is benches/corner_model.py (signoff bench `model` and `make model` keep their names). The logic runner's
  sys.path insert for cocotb's simulator is gone: the installed package's finder loads in the simulator's Python
  too.
- slice netlist, ngspice's node limit: the lane on tx_slice (its 108 pins in the datasheet's order, vdd the 107th)
  failed at tt with 86 pad UIs against the bits sent; both pads sat at 0.445 V, the ground current read 10.1 mA
  against 25.6, every internal swing ~0.43 V; cause: ngspice 45 reads the nodes of an instance past its 99th as
  parameter text, so the node vdd, a .param name, became a node of its own, ``{vdd}``, left unconnected with no
  error or warning (a 101-pin test cell: the node at 100 braced, one at 102 connected as written); fix: tx_slice's
  supplies first (a 101-pin cell reads every node right when none past the 99th names a parameter), and the wiring
  test fails an instance with a parameter-named node past its 99th (txslice/netlist.py node_limit_faults).
- mismatch pass, instance lines with a comment: an X line ending in ``; comment`` gave the comment's last word as
  its subcircuit (tx_serpath's ``; slot 0: w[0], ... w[16]`` read ``w[16]``); cause: the subcircuit name is the
  last word before the parameters, taken from the whole line; fix: the comment is cut before the line is read
  (txslice/mismatch.py), as _retarget already did.
- size reasons moved beside their devices (comments only; every non-comment line of ``circuits/*.sp`` compared
  before and after, comments stripped, equal): tests/test_cmlmux4.py then failed on the two output clamps; cause:
  it split whole lines into tokens, so each clamp's own end-of-line comment read as a size difference; fix: the
  test drops a line's ``;`` comment first. tests/faults/sense_release_order.patch no longer applied
  (tests/test_fault_patches.py); cause: its last context line was the transmission gates' comment above them; fix:
  the patch rebuilt on the new azpre.sp, the same four lines changed. ``python3 benches/sense.py --corner tt`` and
  ``python3 benches/driver.py --corner tt`` on the moved comments read every figure as the clean-clone CI run of
  9c04e98 at tt (58 and 92 CPU-s, two cores).
- the slice's new pins (tcb, rcb, tcal_en, tcal_en_n, zq, tcal_out) sit past its 99th node, where ngspice 45 reads
  a node named after a parameter (vdd) as the parameter: the lane ties them high on a net of its own (vdd_tie, a 0
  V source from vdd) rather than on vdd.

CI cost and signoff
-------------------

- CI run of e88022a (clean clone): SIGNOFF FAIL on two counts: (1) the goal sense.sensitivity_mv_per_ps read "this
  run measured no figure": signoff's goals see only the run's spec.* figures, and the locked goal names a bench
  figure with no row; fix: none in the project (the goal is locked), a pending row with a 'tool:' reason, the
  figure printed by the sense bench and recorded in the README; (2) the wire2x bench stopped at slow and slow_lowr,
  "no wire loads scaled in ['clkpre', 'cmlmux4']": under signoff the cell netlist is a list of .include lines, not
  the cells' text; fix: txslice/spice.cells inlines those includes before it scales (tests/test_spice.py: a
  signoff-style include list scales, a missing include fails); signoff sim ... wire2x --corner slow_lowr then read
  wire2x_eye_height_long met at 44.85 mV.
- CI cost, this machine against the one the budgets were set on: the trim bench of 2934323, unchanged, took 524
  CPU-s at slow run alone here (``python3 benches/trim.py --corner slow`` in a worktree of that commit, 307 s
  wall), against 347 CPU-s at slow inside the clean-clone CI run of 2934323 under that run's 8-way load (161.1
  CPU-minutes for the whole run); eight copies of one ngspice deck side by side here read 7% above one alone (the
  model's trim block deck, 12.7 against 11.9 CPU-s), so the run's load explains little of it; cause: the machine
  gives ~1.5-2x the CPU-seconds for the same work that it gave then; fix: none on the project's side; the whole run
  stays past its 190 CPU-minutes (signoff/pending ci_cpu_budget).
- CI's CPU with the aggressors launched by copies of the slice: the clean-clone CI run of 7ef8518 took 151.9
  CPU-minutes and 32 min 11 s on 8 cores, past both budgets; cause: mostly the machine, as the benches the change
  left as they were read 12-43% more CPU than in the run of 1546446 (trim at tt 418 to 469 CPU-s), and that of
  85c3ac4, the same benches and figures, took 130.0 CPU-minutes and 27 min 48 s; the change's own share, run alone,
  is ~4-5 CPU-minutes (the model bench 122-143 CPU-s a corner against ~100, its statistical eye 12 CPU-s against
  2.6); no cut made yet (signoff/pending ci_cpu_budget).
