# tetratapdriver: 20 Gb/s four-tap current-mode transmitter slice (ASAP7)

A 20 Gb/s NRZ transmitter slice, from a 20-bit parallel word at 1 GHz to the pad, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from 0 to 100 °C. Transistor flip-flops serialise the word 5:1 into four 5 GHz streams;
four pseudo-differential 4:1 CML muxes on four quarter-rate phases (two complementary quadrature pairs, each
phase with a 7-bit switched-cap trim) drive the current-steering pairs of a four-tap current-summing FIR
(pre, main, post1, post2) whose binary current DACs set 1.5, 6, 3 and 1.5 mA; the taps sum into 50 Ω loads
at the pad. It is a pre-layout design on the kit's predictive models, written as hand-written ngspice
subcircuits (`circuits/`), with the project's own channel models (`channels/`) and Python benches
(`benches/`). Its SystemVerilog logic (`rtl/`: registers, PRBS generator and checker, training sequencer,
phase-trim loop, sign-sign LMS) runs in Icarus under cocotb against a Python link model (`model/`). No
compliance with any standard is claimed.

```
 word[19:0] @1 GHz      ser5 x4 (5:1, ph0)     tapalign (frame delays, retime on ph(k+3))
 ----------------> [div5]->[ser5]--s0..s3--> [tapalign] --d[tap][slot], db--+
                     ^ ph0                         ^ ph0..ph3                |
 ph0..ph3 @5 GHz ----+-----> clkpre x4 (7-bit trim) --ph(k), phb(k)--> cmlmux4 x4 (pre, main, post1, post2)
 (bench, 50 ohm)                                                             | outp/outn
                                   iref -> idac x4 --tail--> outsw x4 (side taps cross-wired)
                                                                             | padp/padn (summed drains)
                       term: 50 ohm to VDD each pad -- 150 fF pad -- channel -- 150 fF -- 50 ohm far end
                                                        ^ FEXT from two aggressor lanes (-30 dB at 10 GHz)
```

## Results

Every row of `signoff/tx_slice.limits.toml`. Source: *schematic* = transistor netlists in ngspice (pre-layout,
with junction areas and 0.15 fF wire loads), *model* = the Python link model, *channel model* = the RLGC ladders.
No figure here comes from an extracted layout: ASAP7 has no analog layout in this project.

| row | figure | limit | corners | result | source | run |
|---|---|---|---|---|---|---|
| prbs_typical | lane.bit_errors | ≤ 0 bits | tt | met: 0 | schematic | CI: `signoff run`, bench lane |
| prbs_typical_bits | lane.bits_compared | ≥ 400 | tt | met: 458 compared (630 simulated) | schematic | CI, bench lane |
| prbs_every_corner | lane.bit_errors | ≤ 0 bits | all four | met: 0 at tt, slow, slow_lowr, fast | schematic | CI, bench lane |
| prbs_every_corner_bits | lane.bits_compared | ≥ 400 | all four | met: 458 at each | schematic | CI, bench lane |
| eye_height_long | lane.eye_height_mv | ≥ 30 mV | slow, slow_lowr | met: 79.5 / 70.2 mV (hand-set taps) | schematic, hand-set taps | CI, bench lane |
| eye_width_long | lane.eye_width_ui | ≥ 0.5 UI | slow, slow_lowr | met: 0.60 / 0.67 UI (hand-set taps) | schematic, hand-set taps | CI, bench lane |
| eye_height_long_every_corner (stretch) | lane.eye_height_mv | ≥ 30 mV | all four | met: tt 70.7, fast 68.4 mV (fast width 0.52 UI) | schematic, hand-set taps | CI, bench lane |
| model_agreement | lane.model_agreement_pct | ≤ 20% | all four | not built (no link model) | | |
| energy | lane.energy_pj_per_bit | ≤ 3.5 pJ/bit | tt | met: 0.781 | schematic | CI, bench lane |
| energy_stretch (stretch) | lane.energy_pj_per_bit | ≤ 1.6 pJ/bit | tt | met: 0.781 | schematic | CI, bench lane |
| launch_swing | driver.launch_swing_mvppd | ≥ 250 mVppd | slow, slow_lowr | met: 348.3 / 276.6 | schematic | CI, bench driver |
| launch_swing_every_corner (stretch) | driver.launch_swing_mvppd | ≥ 250 mVppd | all four | met: tt 329.2, fast 303.0 | schematic | CI, bench driver |
| deemphasis_off | driver.deemphasis_off_db | ±0.5 dB | slow, slow_lowr | met: -0.24 / +0.33 (tt +0.82, fast +0.94, no row there) | schematic | CI, bench driver |
| deemphasis_max | driver.deemphasis_max_db | ≥ 12 dB | slow, slow_lowr | met: 16.07 / 18.01 (main 60, post1 31, post2 31, pre 0) | schematic | CI, bench driver |
| ui_error_trimmed | trim.ui_error_trimmed_ps | ≤ 1.5 ps | all four | not built (trim bench) | | |
| trim_clock_error | trim.clock_spacing_error_ps | ≥ 4.9 ps | all four | not built | | |
| trim_untrimmed_error | trim.ui_error_untrimmed_ps | ≥ 4 ps | all four | not built | | |
| trim_range | trim.range_ps | ≥ 10 ps | all four | not built; clkpre alone, no mismatch: 17.8 / 24.9 / 19.1 / 11.2 (tt, slow, slow_lowr, fast) | schematic | make clkpre |
| trim_step | trim.step_max_ps | ≤ 0.5 ps | all four | not built; clkpre alone: 0.30 / 0.46 / 0.35 / 0.19 | schematic | make clkpre |
| trim_monotonic | trim.step_min_ps | ≥ 0 ps | all four | not built; clkpre alone: 0.27 / 0.35 / 0.28 / 0.17 | schematic | make clkpre |
| trim_seeds | trim.seeds | ≥ 5 | all four | not built | | |
| sense_offset | sense.offset_mv | ≤ 2 mV | all four | not built (sense path) | | |
| sense_seeds | sense.seeds | ≥ 5 | all four | not built | | |
| wire2x_eye_height_long (stretch) | wire2x.eye_height_mv | ≥ 30 mV | slow, slow_lowr | not built | | |
| wire2x_ui_error_trimmed (stretch) | wire2x.ui_error_trimmed_ps | ≤ 1.5 ps | slow | not built | | |
| eye_height_short | model.eye_height_short_mv | ≥ 100 mV | all four | not built (link model) | | |
| train_words_short | model.train_words_short | ≤ 20,000 | all four | not built | | |
| train_words_long | model.train_words_long | ≤ 20,000 | all four | not built | | |
| timing_margin (stretch) | model.timing_margin_ui | ≥ 0.3 UI | all four | not built | | |
| logic_failures | logic.failures | ≤ 0 | once | met: 0 (one listed miss, below) | RTL in Icarus around the model | CI, bench logic |
| logic_cases | logic.cases | ≥ 4 | once | met: 33 | RTL in Icarus around the model | CI, bench logic |
| logic_reset_unknown | logic.reset_unknown_outputs | ≤ 0 | once | met: 0 of 18 outputs | RTL in Icarus | CI, bench logic |
| flow_route_violations | flow.route_violations | ≤ 0 | once | met: 0 | routed layout of the logic (stock OpenROAD flow) | CI, bench flow |
| flow_period | flow.clock_period_ns | ≤ 1.0 ns | once | met: 1.0 | SDC as read by OpenSTA | CI, bench flow |
| flow_derate | flow.derate_pct | ≥ 5% | once | met: 5 (early and late, cells and nets) | OpenSTA session | CI, bench flow |
| flow_setup_slack_slow | flow.setup_slack_slow_ns | ≥ 0 | once | met: +0.141 | routed layout, extracted parasitics | CI, bench flow |
| flow_hold_slack_slow | flow.hold_slack_slow_ns | ≥ 0 | once | met: +0.038 | routed layout, extracted parasitics | CI, bench flow |
| flow_setup_slack_fast | flow.setup_slack_fast_ns | ≥ 0 | once | met: +0.248 | routed layout, extracted parasitics | CI, bench flow |
| flow_hold_slack_fast | flow.hold_slack_fast_ns | ≥ 0 | once | met: +0.013 | routed layout, extracted parasitics | CI, bench flow |
| channel_short_loss | channel.short_loss_db | 4.75-5.25 dB | once | met: 5.05 | channel model | CI, bench channel |
| channel_long_loss | channel.long_loss_db | 13.75-14.25 dB | once | met: 14.08 | channel model | CI, bench channel |
| channel_fext_strongest | channel.fext_strongest_db | -30.5 to -29.5 dB | once | met: -30.00 | channel model | CI, bench channel |
| channel_fext_weakest | channel.fext_weakest_db | -30.5 to -29.5 dB | once | met: -30.01 | channel model | CI, bench channel |
| goal sense.sensitivity_mv_per_ps | | recorded | | not built (sense path) | | |

Tap codes in the lane are set by hand from the long channel's pulse response (`dev/tap_codes.py`: main 60,
pre 10, post1 29, post2 2) and the phase-trim codes sit at the centre (64): the logic trains on the model in
the logic bench, but the lane does not run it yet (`signoff/pending`: lane-codes-from-logic,
lane-trim-codes-from-logic). No mismatch run has been made yet. The lane compares about 500 bits: that shows
the lane carries data, and proves no error rate.

The logic bench (`benches/logic.py`, `make logic`) runs 33 cocotb cases: each module alone, then the whole
`tx_logic` trained through RESET, DAC_ON, AUTOZERO, TRIM, ADAPT and MISSION on both channels, a phase error
beyond the trim range (must fail as trim_fail), a stuck error sign (must time out) and a trim time-out. Its
model (`model/`) takes the channels from ngspice pulse responses with an ideal 50 Ω driver stand-in; the
model from the corner's block simulations, which the model rows need, is not built. One case is a listed miss
that does not count as a failure (`LISTED_MISSES` in `benches/logic.py`): on the long channel the LMS alone
settles post2 at 1 where the peak-distortion optimum is 5 (bound 2 LSB); its model eye is 3.4% below the
optimum's. Two cases of the plan's second review stand as rows of `signoff/tx_slice.toml` itself
(trim_clamp_case_*: a phase error in range whose first step needs more than the range must not fail;
trim_stop_case_*: the stop rule must reach 0.7 ps at 0.5 ps steps). A planted slip in the logic (`tests/faults/lms_sign.patch`, run by signoff as a [[fault]]) must
fail logic_failures. Rules and registers of the logic: `doc/logic.rst`.

Block benches behind the design review's rows, run by `make NAME CORNER=C` (schematic; figures in
`doc/datasheet.rst`): `serializer` (div5 start states, crossing margins, word hand-over), `dac` (current
against code, tail 0.15-0.5 V), `outstage` (output stage alone, energy known answer), `clkpre` (trim sweep).

## Commands

On a fresh machine (Debian, with the kit under `$PDK_ROOT`):

    make lane CORNER=tt        # the whole lane at the typical corner: PRBS through the long channel
    make test                  # the project's tests (pytest)
    make logic                 # the logic in Icarus under cocotb, around the model

Sign-off is the machine's `signoff` command, a tool this project needs (`signoff run signoff/tx_slice.toml`,
also `make signoff`). Its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
everything that failed stands in `signoff/pending` with its reason. `.ci/run` installs the Python packages
(`requirements.txt`, cocotb among them) and Icarus if it is missing, checks that ngspice, signoff, Icarus
and Yosys are there, runs `make test`, prints `signoff/pending`, then runs `signoff run` on each
configuration in `signoff/`.

The last whole CI run on a clean clone (commit 392e547, 8 cores, empty HOME, only `../shared` beside it) took
3,716 s (62 minutes), verdict SIGNOFF OPEN: every failing item stands in `signoff/pending`. In it: tests 194
passed; channel bench a few minutes; driver bench 3-4 CPU-minutes a corner; logic bench about 4 minutes (33
cases, 0 failures, one listed miss); flow bench about 15 minutes on 2 cores; the logic's fault caught in 177 s;
and the lane about 60 minutes a corner, its time set by ~1,900 BSIM-CMG devices beside the six-line channel
ladder. That is past the 30 minutes CI aims at; shortening the lane (fewer ladder unknowns, or a lighter
serializer) is open. The lane, driver and channel figures equal those of the run of 10b5d92 before it; the flow
figures in the table are from 392e547 (the PRBS order selection moved into a shared package between the two).

Eyes from that run: `doc/plots/eye_long_tt.png`, `doc/plots/eye_long_slow.png`; channel loss:
`doc/plots/channel_loss.png` (`make channel`).

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | one subcircuit a file: dff, clkbuf, div5, ser5, tapalign, clkpre, cmlmux4, outsw, idac, term |
| `channels/` | generated RLGC ladder channels and links (generator beside them) |
| `benches/` | the benches signoff runs (lane, driver, channel) and block benches run by make |
| `txslice/` | ngspice runner, measurement code, stimulus, channel checks, plots |
| `rtl/` | the logic, SystemVerilog, one module a file (top `tx_logic`) |
| `model/` | Python link model: channel characterisation, bit-by-bit link, far end, sense path |
| `logicbench/` | cocotb case modules of the logic and their runner |
| `flow/` | the logic through the kit's stock OpenROAD flow |
| `dev/` | development decks (behavioural lane) |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote |
| `doc/` | datasheet, design review table, design notes, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
