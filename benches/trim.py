"""Phase-trim bench: the four clkpre and the main-tap cmlmux4 into outsw, idac, the pads' terminations and the
pads, 5 ps spacing errors on the bench clocks, mismatch seeds 1-5. Per seed: the termination's calibration (its
code on the pads), each phase's delay-versus-code table on transistors, the RTL trim loop on the sense model built
from it (its comparator noise from the sense path's .noise run), then the UIs at the pad before and after trim on
transistors."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import corner_run, sense_noise, termcal_run
from benches.clkpre import trim_figures
from logicbench import runner
from logicbench.trim_runs import read_outcomes, run_logic  # noqa: F401
from model import sense
from txslice import measure, mismatch, spice, stimulus
from txslice.slice import (FRAME, IREF, SIZE, TRIM_BITS, TRIM_CENTRE, UI, clkpath_seed_names, dac_code_ties,
                           dac_unit, tap_seed_names, term_code_ties, trim_main_code)

T0 = 60e-12                  # ph0's first rising 50% point at its bench source
CLOCK_EDGE = 15e-12          # bench phase edges (0-100%), through 50 ohm
BENCH_EDGE = 15e-12          # data and trim-code bench drivers: CMOS edges through BENCH_R
BENCH_R = 100
PAD_C = 150e-15              # pad + ESD, each pad (bench load, unscaled)
MAIN_CODE = trim_main_code()  # the logic's main code through TRIM (63: full scale); side taps' pairs and DACs off, left out
CODES = 2 ** TRIM_BITS
SEEDS = (1, 2, 3, 4, 5)
# phase offsets of the bench sources (ph0 the reference): spacings ph0-ph1, ph1-ph2, ph2-ph3, ph3-ph0. The first
# two move ph1 and ph3 together (the common and pair targets); the third moves them apart (the differential)
ERROR_SETS = {"55/55/45/45": (0.0, 5e-12, 10e-12, 5e-12), "55/45/55/45": (0.0, 5e-12, 0.0, 5e-12),
              "55/45/45/55": (0.0, 5e-12, 0.0, -5e-12)}
# time step: at 2 ps a settled trimmed edge reads the same frame to frame within 0.003 ps rms, as at 1 ps, and
# at 3 ps within 0.03 ps (slow, nominal); at 3 ps the check's UIs moved by up to 0.17 ps at fast against 2 ps
MAX_STEP = 2e-12
# the sweep's step by corner, against runs of seed 1 at finer steps: at tt and slow a 2 ps step reads every delay
# step within 0.018 / 0.007 ps of a 1 ps run, but at fast 2 ps misreads steps by up to 0.072 ps (the largest step
# 0.257 against 0.192 ps, the smallest 0.108 against 0.162) where 1 ps reads within 0.003 ps of 0.5 ps; the
# check's UIs at fast read within 0.04 ps of a 0.5 ps run at 2 ps, so the check keeps 2 ps
SWEEP_STEP = {"fast": 1e-12}
# the other three taps' muxes (sizes 1, 2, 1) in parallel on each ph/phb net are one cmlmux4 of size 4
LOAD_SIZE = SIZE["pre"] + SIZE["post1"] + SIZE["post2"]
# sense model: the lane's (benches/corner_run.py TRIM_OFFSET_V)
SIMULATIONS_AT_ONCE = 2      # ngspice runs side by side, one thread each
# the check runs the DAC at nominal: its offsets move the main tap's static current (dac bench: within 6% at every
# code over 20 seeds), which the four phases share, and no phase's edge against another's; its 1,893 unit
# instances each under its own offset made the bench 3.3x dearer (tt: 1,249 CPU-s); doc/design_notes.rst
CHECK_NOMINAL = ("idac",)
# the load mux's clamps sit on its own outputs (lp, ln), which drive nothing here: their offsets move no ph/phb
# edge (sweep at tt, seed 1: every delay within 0.004 ps, range and steps within 0.001 ps of the clamps under
# mismatch), and their 4 x size unit devices a side were 64 of the sweep deck's 204 instances (92 against 128
# CPU-s); the load's stack devices, whose gates load ph and phb, keep their offsets
LOAD_NOMINAL = ("xload.nlim_p", "xload.nlim_n")
# each device draws its mismatch offset by its name in the flat decks (xclk0, and the main tap's xmux, xsw, xdac);
# the terminations by their names in the output path, as the calibration draws them (termcal_run.SEED_NAMES)
SWEEP_SEED_NAMES = clkpath_seed_names("xclkpath")
PAD_SEED_NAMES = {**SWEEP_SEED_NAMES, **tap_seed_names("xmain"), "xterm_p": "xout.xterm_p", "xterm_n": "xout.xterm_n"}


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])



def rise_time(k, offsets):
    """50% point of bench phase k's first rising edge; frame n of phase k starts FRAME later each."""
    return T0 + k * UI + offsets[k]


def code_levels(code, vdd):
    """Trim pin levels of a code, t0 first (t6 the MSB)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer in 0..{CODES - 1}")
    return [vdd * ((int(code) >> b) & 1) for b in range(TRIM_BITS)]


def code_sources(frame_codes, offsets, vdd):
    """B-source texts of the 4 x 7 trim pins; frame_codes[n][k] is phase k's code in frame n, switched 50 ps
    after ck(k) rises, while ph_in is high and the trimmed node is held low."""
    sources = []
    for k in range(4):
        levels = np.array([code_levels(codes[k], vdd) for codes in frame_codes])
        first = rise_time(k, offsets) + UI
        sources.append([stimulus.source_pwl(stimulus.pwl_points(levels[:, b], first, FRAME, BENCH_EDGE))
                        for b in range(TRIM_BITS)])
    return sources


def bench_lines(corner, vdd, offsets, t_stop, trim_sources, data_sources=None, term_code=None):
    """The bench clocks through 50 ohm, the trim-code drivers, the four clkpre and their loads.

    trim_sources[k][b] and data_sources[k] (true, complement) are B-source texts, each behind BENCH_R. With
    data_sources the main-tap mux carries that data into outsw, its idac, the pads' terminations (term_leg at
    term_code, which data_sources needs) and the pads, and a size-4 mux with static data is the side taps' gate
    load; without, one size-8 mux with static data is the lane's whole load, as the clkpre bench has it (the
    characterisation run). The clock path is tx_clkpath, the main tap tx_tap; the load muxes stand for the gates
    of the taps the bench leaves out."""
    if data_sources and term_code is None:
        raise ValueError("the pads' terminations need a termination code")
    cells = ["tx_clkpath", "cmlmux4"] + (["tx_tap", "term_leg"] if data_sources else [])
    lines = ["* phase-trim bench", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(cells), "vsupply vdd 0 {vdd}", "vgnd vss 0 0"]
    for k in range(4):
        start = rise_time(k, offsets) - CLOCK_EDGE / 2
        if start <= 0:
            raise ValueError(f"phase {k} offset {offsets[k] * 1e12:.1f} ps starts before the run")
        pts = stimulus.clock_points(0.0, vdd, start, CLOCK_EDGE, FRAME, t_stop)
        lines += [f"bclk{k} clksrc{k} 0 {stimulus.source_pwl(pts)}", f"rclk{k} clksrc{k} ck{k} 50"]
        for b in range(TRIM_BITS):
            lines += [f"btr{k}_{b} trs{k}_{b} 0 {trim_sources[k][b]}", f"rtr{k}_{b} trs{k}_{b} tr{k}_{b} {BENCH_R}"]
    phases = "ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3"
    trims = " ".join(f"tr{k}_{b}" for k in range(4) for b in range(TRIM_BITS))
    lines.append(f"xclkpath ck0 ck1 ck2 ck3 {trims} {phases} vdd vss tx_clkpath")
    # load muxes: static data 1, 0, 1, 0, so each side's stacks conduct in two windows
    lines.append("vhi dhi 0 {vdd}")
    if not data_sources:
        return lines + [f"xload dhi vss dhi vss vss dhi vss dhi {phases} lp ln vdd vss cmlmux4 "
                        f"size={SIZE['main'] + LOAD_SIZE}"]
    for k, (true, comp) in enumerate(data_sources):
        lines += [f"bd{k} ds{k} 0 {true}", f"rd{k} ds{k} d{k} {BENCH_R}",
                  f"bdb{k} dbs{k} 0 {comp}", f"rdb{k} dbs{k} db{k} {BENCH_R}"]
    return lines + [
        f"xmain d0 d1 d2 d3 db0 db1 db2 db3 {phases} {dac_code_ties(MAIN_CODE, 6, 'vdd', 'vss')} iref padp padn "
        f"vdd vss tx_tap size={SIZE['main']} unit={dac_unit('main')}",
        f"xload dhi vss dhi vss vss dhi vss dhi {phases} lp ln vdd vss cmlmux4 size={LOAD_SIZE}",
        f"iref vdd iref {IREF}",
        f"xterm_p padp {term_code_ties(term_code)} vdd vss term_leg",
        f"xterm_n padn {term_code_ties(term_code)} vdd vss term_leg",
        f"cpad_p padp 0 {PAD_C:.4g}", f"cpad_n padn 0 {PAD_C:.4g}",
        "vfar vfar 0 {vdd}          ; far-end receiver termination", "rfar_p padp vfar 50", "rfar_n padn vfar 50"]


def control_lines(t_stop, wrfile, vectors, max_step=MAX_STEP):
    # numdgt 10: 7 digits of a 30 ns scale would round the time points to 0.01 ps
    # rshunt: 1 Gohm from every node to ground lets the operating point converge where the DAC's nodes can float
    # (at tt one seed's op failed on a singular matrix at the DAC without it); 0.7 nA a node at most
    # save: only the nodes written out (every node's vector is otherwise kept for the whole run)
    return [".options klu rshunt=1e9", ".control", spice.save_line(vectors),
            f"tran {max_step:.3e} {t_stop:.4e} 0 {max_step:.3e}",
            spice.wrdata_lines(wrfile, vectors).rstrip().replace("numdgt=7", "numdgt=10"),
            "echo DONE", ".endc", ".end"]


# ---- characterisation: every phase's code steps once a frame in one run, no clock error
WARM_FRAMES = 2              # at code 127: every trim plate grounded, none left floating by the operating point
# A code reached by switching trim units off reads its first edge early or late while the floating bottom plates
# settle: by up to 0.12 ps where 4 or more bits go off (multiples of 16), within 0.025 ps elsewhere (slow, nominal,
# against every code held two frames). Multiples of 16 are held two frames and read on the second.
HELD_EVERY = 16


def sweep_plan():
    """[(code, read)] a frame: the warm-up at 127, then 0..127 with each multiple of HELD_EVERY twice."""
    plan = [(CODES - 1, False)] * WARM_FRAMES
    for code in range(CODES):
        if code % HELD_EVERY == 0:
            plan.append((code, False))
        plan.append((code, True))
    return plan


WAVES_SWEEP = [f"v(ck{k})" for k in range(4)] + [f"v(ph{k})" for k in range(4)] + [f"v(phb{k})" for k in range(4)]


def sweep_deck(corner, vdd, wrfile):
    offsets = (0.0,) * 4
    plan = sweep_plan()
    t_stop = rise_time(3, offsets) + len(plan) * FRAME + 100e-12
    trims = code_sources([[code] * 4 for code, _ in plan], offsets, vdd)
    lines = bench_lines(corner, vdd, offsets, t_stop, trims)
    return "\n".join(lines + control_lines(t_stop, wrfile, WAVES_SWEEP, SWEEP_STEP.get(corner, MAX_STEP))) + "\n"


def first_after(times, t_from, window):
    """The first of times in (t_from, t_from + window]; raises when there is none."""
    times = np.asarray(times, dtype=float)
    later = times[(times > t_from) & (times <= t_from + window)]
    if later.size == 0:
        raise measure.MeasureError(f"no edge within {window * 1e12:.0f} ps after {t_from * 1e12:.1f} ps")
    return float(later[0])


def boundary_delays(t, w, vdd, k, frames):
    """Trimmed-edge delay of phase k in its first `frames` frames: the mean of ph(k) falling and phb(k)
    rising at the mux gates (50%) after ck(k) falls (50%) at the clkpre input."""
    ck_falls = measure.crossings(t, w[f"v(ck{k})"], vdd / 2, "fall")
    if ck_falls.size < frames:
        raise measure.MeasureError(f"ck{k} falls {ck_falls.size} times, expected {frames}")
    ph_falls = measure.crossings(t, w[f"v(ph{k})"], vdd / 2, "fall")
    phb_rises = measure.crossings(t, w[f"v(phb{k})"], vdd / 2, "rise")
    window = 0.75 * FRAME     # delays are 30-125 ps; the next falling input edge comes a frame later
    return np.array([0.5 * (first_after(ph_falls, tf, window) + first_after(phb_rises, tf, window)) - tf
                     for tf in ck_falls[:frames]])


def sweep_tables(t, w, vdd):
    """Delay-versus-code table of each phase (4 x 128, s) from the characterisation run."""
    plan = sweep_plan()
    read = [n for n, (_, r) in enumerate(plan) if r]
    codes = [plan[n][0] for n in read]
    if codes != list(range(CODES)):
        raise ValueError("the sweep plan does not read each code once, in order")
    return np.array([boundary_delays(t, w, vdd, k, len(plan))[read] for k in range(4)])


def table_figures(tables):
    """Largest and smallest step and smallest +/- range over the phases of one seed (s)."""
    tables = np.asarray(tables, dtype=float)
    if tables.shape != (4, CODES):
        raise ValueError(f"expected 4 x {CODES} delays, got shape {tables.shape}")
    each = [trim_figures(row, TRIM_CENTRE) for row in tables]
    return {"step_max": max(f["step_max"] for f in each), "step_min": min(f["step_min"] for f in each),
            "range": min(f["range"] for f in each)}


def model_clock_errors(offsets, tables):
    """Clock errors for the sense model: the bench offsets plus each phase's measured delay at the centre code
    against ph0's (the seed's predriver offsets)."""
    tables = np.asarray(tables, dtype=float)
    return np.asarray(offsets, dtype=float) + tables[:, TRIM_CENTRE] - tables[0, TRIM_CENTRE]


# ---- calibration patterns at the pads: each pattern's pad average at the centre codes and at a second setting,
# no clock error; whence the sense model's bias and slope of each pattern (sense.MeasuredPatterns)
# ph0..ph3 steps of the second setting: every pattern's D moves (0110 by 2 x 32 steps, 1010 by 2 x 8, 1100 by
# 2 x 24), and ph0 moves as the loop moves it, so its trim's gate-to-pad gain enters the slopes
SLOPE_STEPS = (-16, 16, 16, -8)
# frames after a change of pattern or codes before the read: at tt the third frame after a change reads within
# 0.12 mV of the tenth, the fourth within 0.05 (dev/frames_probe.py, nominal); a frame-periodic pattern averages
# whole over one frame, and the drift from frame to frame after that is under 0.01 mV
PATTERN_SETTLE = 3
PATTERN_READ = 1
# an average needs no edge timed to a fraction of a ps: at 3 ps every pattern read within 0.03 mV of its 2 ps
# reading, for 20% less CPU (slow, seed 1); the sweep keeps 2 ps (at 3 ps its largest step read 0.501 ps, not 0.492)
PATTERN_STEP = 3e-12


def pattern_settings():
    """Codes of ph0..ph3 at the two settings."""
    return [[TRIM_CENTRE] * 4, [TRIM_CENTRE + s for s in SLOPE_STEPS]]


def pattern_plan():
    """[(setting, slots, read)] a frame: the warm-up at 127 (1010), then every pattern at each setting."""
    plan = [(None, (1, 0, 1, 0), False)] * WARM_FRAMES
    for setting in range(len(pattern_settings())):
        for slots in sense.calibration_patterns():
            plan += [(setting, slots, False)] * PATTERN_SETTLE + [(setting, slots, True)] * PATTERN_READ
    return plan


def data_sources(frame_slots, offsets, centre_delays, vdd):
    """True and complement B-source texts of the main tap's four data inputs; frame_slots[n][k] is slot k's bit
    in frame n. Slot k's data changes DATA_AFTER window k shuts, well before it opens again."""
    out = []
    for k in range(4):
        levels = np.array([vdd * slots[k] for slots in frame_slots])
        # window k of frame n shuts at ck(k)'s n-th fall plus the predriver delay
        first = rise_time(k, offsets) + FRAME / 2 + centre_delays[k] + DATA_AFTER - FRAME
        out.append((stimulus.source_pwl(stimulus.pwl_points(levels, first, FRAME, BENCH_EDGE)),
                    stimulus.source_pwl(stimulus.pwl_points(vdd - levels, first, FRAME, BENCH_EDGE))))
    return out


def pattern_deck(corner, vdd, centre_delays, wrfile, term_code):
    offsets = (0.0,) * 4
    plan = pattern_plan()
    settings = pattern_settings()
    # one frame past the plan: the last read window ends a UI past ck0's last fall plus the predriver delay
    t_stop = rise_time(3, offsets) + (len(plan) + 1) * FRAME
    trims = code_sources([[CODES - 1] * 4 if s is None else settings[s] for s, _, _ in plan], offsets, vdd)
    data = data_sources([slots for _, slots, _ in plan], offsets, centre_delays, vdd)
    lines = bench_lines(corner, vdd, offsets, t_stop, trims, data, term_code)
    return "\n".join(lines + control_lines(t_stop, wrfile, WAVES_CHECK, PATTERN_STEP)) + "\n"


def pattern_averages(t, w, vdd, centre_delays):
    """{(setting, slots): V}: the pad difference averaged over each pattern's read frames. The pad shows frame n
    at ck0's n-th fall plus the predriver (the gate delay, centre_delays[0]) plus the mux and output pair; the
    window starts a UI before the gate-level end of slot 0, so it ends inside the segment and starts in a
    settled frame of the same pattern (a frame-periodic pattern averages the same wherever a whole frame
    starts)."""
    plan = pattern_plan()
    ck0_falls = measure.crossings(t, w["v(ck0)"], vdd / 2, "fall")
    if ck0_falls.size < len(plan):
        raise measure.MeasureError(f"ck0 falls {ck0_falls.size} times, the plan has {len(plan)} frames")
    reads = {}
    for n, (setting, slots, read) in enumerate(plan):
        if read:
            reads.setdefault((setting, slots), []).append(n)
    out = {}
    for key, frames in reads.items():
        if frames != list(range(frames[0], frames[0] + len(frames))):
            raise ValueError(f"the read frames of {key} are not consecutive")
        t0 = ck0_falls[frames[0]] + centre_delays[0] - UI
        out[key] = measure.window_average(t, w["v(padp)-v(padn)"], t0, t0 + len(frames) * FRAME)
    return out


def pattern_readings(averages, tables):
    """Bias and slope of each calibration pattern for sense.MeasuredPatterns, from the two settings' averages:
    D of each setting from the seed's delay tables and predriver offsets, no clock error."""
    clocks = sense.PhaseClocks(tables, model_clock_errors((0.0,) * 4, tables))
    settings = pattern_settings()
    out = {}
    for slots in sense.calibration_patterns():
        d = [sense.interval_difference_s(slots, clocks.unit_intervals_s(settings[s])) for s in (0, 1)]
        v = [averages[(s, slots)] for s in (0, 1)]
        if abs(d[1] - d[0]) < 1e-12:
            raise ValueError(f"pattern {sense.pattern_name(slots)}: the settings move its D by under 1 ps")
        slope = (v[1] - v[0]) / (d[1] - d[0])
        if slope <= 0:
            raise ValueError(f"pattern {sense.pattern_name(slots)} reads {1e3 * v[0]:.3f} / {1e3 * v[1]:.3f} mV at "
                             f"D {1e12 * d[0]:.2f} / {1e12 * d[1]:.2f} ps: no positive slope")
        out[sense.pattern_name(slots)] = {"bias_v": v[0] - slope * d[0], "slope_v_per_s": slope}
    return out


# ---- check: the pad's UIs with the untrimmed and then the trimmed codes, data 1010 and 0101 (slot 0 first)
# frames: (codes, data polarity, role); a read frame's four UIs need the slot-3 edge of the frame before and the
# slot-0 data of the frame after, so each read frame sits between frames of its own codes and polarity.
# Codes reach their setting from 127 (grounded plates) and settle two frames before a read.
CHECK_PLAN = ([("warm", 0, "")] + [("untrimmed", 0, "")] * 2 + [("untrimmed", 0, "read"), ("untrimmed", 0, "")]
              + [("untrimmed", 1, ""), ("untrimmed", 1, "read"), ("trimmed", 1, "")] + [("trimmed", 1, "")]
              + [("trimmed", 1, "read"), ("trimmed", 1, ""), ("trimmed", 0, ""), ("trimmed", 0, "read"),
                 ("trimmed", 0, "")])
WAVES_CHECK = [f"v(ck{k})" for k in range(4)] + ["v(padp)-v(padn)"]
DATA_AFTER = 75e-12          # slot k's data changes this long after window k shuts (it opens 150 ps later)


def slot_level(polarity, k):
    """Data of slot k: 1010 (polarity 0) or 0101 (polarity 1)."""
    return int((k % 2 == 0) != bool(polarity))


def check_deck(corner, vdd, offsets, untrimmed, trimmed, centre_delays, wrfile, term_code):
    """The check run: untrimmed and trimmed are the codes of ph0..ph3; centre_delays the characterised trimmed-
    edge delays at code 64, which time the data edges; term_code the pads' termination code."""
    settings = {"warm": [CODES - 1] * 4, "untrimmed": list(untrimmed), "trimmed": list(trimmed)}
    frame_codes = [settings[name] for name, _, _ in CHECK_PLAN]
    t_stop = rise_time(3, offsets) + len(CHECK_PLAN) * FRAME
    trims = code_sources(frame_codes, offsets, vdd)
    data = data_sources([[slot_level(p, k) for k in range(4)] for _, p, _ in CHECK_PLAN], offsets, centre_delays, vdd)
    lines = bench_lines(corner, vdd, offsets, t_stop, trims, data, term_code)
    return "\n".join(lines + control_lines(t_stop, wrfile, WAVES_CHECK)) + "\n"


def pad_boundaries(t, vpad, ck_falls, gate_delays, frames, polarities):
    """Pad zero crossing of every boundary k of each listed frame: {(n, k): s}.

    ck_falls[k][n]: ck(k)'s fall in frame n; gate_delays[n][k]: the expected trimmed-edge delay there, so the
    boundary reaches the gates at ck_falls + gate_delays and the pad a common latency later (the median over the
    frames). Boundary k of a frame of polarity p is a fall of padp - padn where slot k is 1."""
    rises = measure.crossings(t, vpad, 0.0, "rise")
    falls = measure.crossings(t, vpad, 0.0, "fall")
    both = np.sort(np.concatenate([rises, falls]))
    gates = {(n, k): ck_falls[k][n] + gate_delays[n][k] for n in frames for k in range(4)}
    # the pad follows the gates by the mux and output stage's delay, well under a UI: the first crossing after
    # each expected boundary (less a quarter UI for the estimate's own error) gives it
    lags = [first_after(both, g - UI / 4, UI) - g for g in gates.values()]
    latency = float(np.median(lags))
    out = {}
    for (n, k), g in gates.items():
        edges = falls if slot_level(polarities[n], k) else rises
        i = int(np.argmin(np.abs(edges - g - latency)))
        if abs(edges[i] - g - latency) > UI / 2:
            raise measure.MeasureError(f"frame {n}: no pad crossing within {UI / 2 * 1e12:.0f} ps of boundary {k}")
        out[(n, k)] = float(edges[i])
    return out


def unit_intervals(boundaries, n):
    """UI_0..UI_3 of frame n: slot k ends at boundary k; slot 0 starts at the previous frame's boundary 3."""
    try:
        b = [boundaries[(n - 1, 3)]] + [boundaries[(n, k)] for k in range(4)]
    except KeyError as exc:
        raise measure.MeasureError(f"frame {n}: boundary {exc} was not measured") from None
    ui = np.diff(b)
    if np.any(ui <= 0) or np.any(ui >= FRAME / 2):
        raise measure.MeasureError(f"frame {n}: UIs {np.round(ui * 1e12, 2)} ps are not four slots of a frame")
    return ui


def spacing_errors(t, w, vdd, frames):
    """Phase-spacing errors of the bench clocks at the clkpre inputs, rising and falling 50% points, in each
    listed frame: spacing k = ph(k) - ph(k-1) (ph3 to the next ph0 for k = 0), minus one UI. Shape (edges,
    frames, 4)."""
    out = []
    for edge in ("rise", "fall"):
        times = [measure.crossings(t, w[f"v(ck{k})"], vdd / 2, edge) for k in range(4)]
        rows = []
        for n in frames:
            if any(times[k].size <= n for k in range(4)) or times[0].size <= n + 1:
                raise measure.MeasureError(f"bench clocks stop before frame {n + 1} ({edge})")
            row = [times[0][n + 1] - times[3][n] - UI] + [times[k][n] - times[k - 1][n] - UI for k in (1, 2, 3)]
            rows.append(row)
        out.append(rows)
    return np.array(out)


def check_figures(t, w, vdd, tables, untrimmed, trimmed):
    """UIs (polarity-averaged and each polarity), pulse-width distortion and bench spacing errors of one check
    run: {"untrimmed": {...}, "trimmed": {...}, "spacing_error": (edges, frames, 4)}."""
    settings = {"warm": [CODES - 1] * 4, "untrimmed": list(untrimmed), "trimmed": list(trimmed)}
    ck_falls = [measure.crossings(t, w[f"v(ck{k})"], vdd / 2, "fall") for k in range(4)]
    n_frames = len(CHECK_PLAN)
    if any(c.size < n_frames for c in ck_falls):
        raise measure.MeasureError("the bench clocks stop before the last check frame")
    gate_delays = [[tables[k][settings[name][k]] for k in range(4)] for name, _, _ in CHECK_PLAN]
    polarities = [p for _, p, _ in CHECK_PLAN]
    reads = [n for n, (_, _, role) in enumerate(CHECK_PLAN) if role == "read"]
    frames = sorted({m for n in reads for m in (n - 1, n)})
    boundaries = pad_boundaries(t, w["v(padp)-v(padn)"], ck_falls, gate_delays, frames, polarities)
    out = {"spacing_error": spacing_errors(t, w, vdd, reads)}
    for name in ("untrimmed", "trimmed"):
        by_polarity = {}
        for n in reads:
            if CHECK_PLAN[n][0] == name:
                by_polarity.setdefault(CHECK_PLAN[n][1], []).append(unit_intervals(boundaries, n))
        if sorted(by_polarity) != [0, 1]:
            raise ValueError(f"the check plan reads {name} in polarities {sorted(by_polarity)}, not both")
        ui_a, ui_b = (np.mean(by_polarity[p], axis=0) for p in (0, 1))
        # slot k carries 1 in polarity 0 for even k: a run of 1s widened by w reads UI + w there, UI - w in 0101
        sign = np.array([1 if slot_level(0, k) else -1 for k in range(4)])
        # each boundary against its own frame's ck0 fall (the bench clocks repeat every frame exactly)
        relative = {CHECK_PLAN[n][1]: [boundaries[(n, k)] - ck_falls[0][n] for k in range(4)]
                    for n in reads if CHECK_PLAN[n][0] == name}
        rise_rise, fall_fall = edge_intervals(relative)
        out[name] = {"ui": 0.5 * (ui_a + ui_b), "ui_1010": ui_a, "ui_0101": ui_b, "pwd": sign * (ui_a - ui_b) / 2,
                     "ui_rise": rise_rise, "ui_fall": fall_fall}
    return out


def edge_intervals(relative):
    """UI_0..UI_3 between boundaries of one edge polarity: (rise to rise, fall to fall). relative[p][k] is
    boundary k of the polarity-p frame (1010 or 0101) against that frame's start; boundary k falls where slot k
    carries 1. Slot 0 starts at boundary 3 less a frame."""
    if sorted(relative) != [0, 1] or any(len(relative[p]) != 4 for p in (0, 1)):
        raise ValueError("edge intervals need the four boundaries of a 1010 and a 0101 frame")
    out = []
    for falling in (False, True):
        b = np.array([relative[p][k] for k in range(4) for p in (0, 1) if bool(slot_level(p, k)) == falling],
                     dtype=float)
        out.append(np.diff(np.concatenate([[b[3] - FRAME], b])))
    return out


def worst_ui_error(uis):
    """Largest |UI - 50 ps| over a list of UI arrays (s)."""
    uis = np.asarray(uis, dtype=float)
    if uis.size == 0 or not np.all(np.isfinite(uis)):
        raise ValueError("no finite UI to judge")
    return float(np.max(np.abs(uis - UI)))


def least_spacing_error(spacing_errors_by_run):
    """The smallest, over the runs, of each run's largest |spacing error|: every run's applied error shows."""
    if not spacing_errors_by_run:
        raise ValueError("no run measured its bench clocks")
    largest = [float(np.max(np.abs(np.asarray(e, dtype=float)))) for e in spacing_errors_by_run]
    if not np.all(np.isfinite(largest)):
        raise ValueError("a spacing error is not finite")
    return min(largest)


def simulate(deck, seed, workdir, name, waves, nominal=(), seed_names=PAD_SEED_NAMES):
    """The deck under the seed's mismatch (but for the cells in nominal and the load mux's clamps), run in its
    own folder; returns its waveforms."""
    text, _ = mismatch.apply(deck, seed, nominal=nominal, nominal_devices=LOAD_NOMINAL, seed_names=seed_names)
    spice.run(text, workdir, name)
    t, w = spice.read_wrdata(Path(workdir) / f"{name}.dat", waves)
    (Path(workdir) / f"{name}.dat").unlink()     # a few MB a run; nothing reads it again
    return t, w


def characterise(corner, vdd, seed, workdir, term_code):
    """One seed's delay tables (the sweep run), then its calibration patterns' pad averages at those delays
    (the pattern run, the pads at the seed's termination code): (tables, averages)."""
    tables = sweep_tables(*simulate(sweep_deck(corner, vdd, "sweep.dat"), seed, workdir, "sweep", WAVES_SWEEP,
                                    seed_names=SWEEP_SEED_NAMES), vdd)
    centre = tables[:, TRIM_CENTRE]
    t, w = simulate(pattern_deck(corner, vdd, centre, "pattern.dat", term_code), seed, workdir, "pattern",
                    WAVES_CHECK, CHECK_NOMINAL)
    return tables, pattern_averages(t, w, vdd, centre)


def nominal_patterns(corner, vdd, tables, workdir, term_code):
    """The calibration patterns' readings (pattern_readings) from one pattern run with nominal devices, the
    delay tables given (4 x 128, s), the pads at the caller's termination code: the sense model of a bench that
    trims the nominal slice."""
    tables = np.asarray(tables, dtype=float)
    centre = tables[:, TRIM_CENTRE]
    spice.run(pattern_deck(corner, vdd, centre, "pattern.dat", term_code), workdir, "pattern")
    t, w = spice.read_wrdata(Path(workdir) / "pattern.dat", WAVES_CHECK)
    (Path(workdir) / "pattern.dat").unlink()
    return pattern_readings(pattern_averages(t, w, vdd, centre), tables)


def noise_seed(seed, set_index):
    """Fixed seed of the comparator's noise in the trim run of a mismatch seed and error set (0-based)."""
    return 100 * seed + set_index + 1


def run_corner(corner, vdd, workdir, terms, noise, seeds=SEEDS):
    """Characterisation, the logic's trim and the checks for each seed, the pads at the seed's own termination
    code (terms: {seed: its calibration, termcal_run.calibrate}), the loop's comparator with the sense path's
    noise (a sense_noise.SenseNoise; corner_run.trim_comparator, seeds noise_seed); returns (figures, checks,
    outcomes, readings, cpu_sweep, cpu_logic). A seed without its calibration, and every simulation or logic
    failure, raises."""
    missing = [seed for seed in seeds if seed not in terms]
    if missing:
        raise ValueError(f"seeds {missing} have no termination calibration")
    codes = {seed: terms[seed]["code"] for seed in seeds}
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        jobs = {seed: pool.submit(characterise, corner, vdd, seed, workdir / f"seed{seed}", codes[seed])
                for seed in seeds}
        results = {seed: job.result() for seed, job in jobs.items()}
    tables = {seed: r[0] for seed, r in results.items()}
    readings = {seed: pattern_readings(r[1], r[0]) for seed, r in results.items()}
    # a record of the run's tables and pattern readings for reading by eye; nothing reads it back
    (workdir / "tables_ps.json").write_text(json.dumps({s: np.round(1e12 * tab, 4).tolist()
                                                        for s, tab in tables.items()}))
    (workdir / "patterns.json").write_text(json.dumps(readings, indent=1))
    cpu_sweep = spice.cpu_seconds()
    runs = []
    for seed in seeds:
        for i, (set_name, offsets) in enumerate(ERROR_SETS.items()):
            runs.append({"name": f"seed {seed} {set_name}", "tables_s": tables[seed].tolist(),
                         "clock_errors_s": model_clock_errors(offsets, tables[seed]).tolist(),
                         "patterns": readings[seed], **corner_run.trim_comparator(noise, noise_seed(seed, i))})
    outcomes = run_logic(runs, workdir / "logic")
    cpu_logic = spice.cpu_seconds()
    checks = {}
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        jobs = {}
        for seed in seeds:
            for i, (set_name, offsets) in enumerate(ERROR_SETS.items()):
                trimmed = list(outcomes[f"seed {seed} {set_name}"]["codes"])   # ph0..ph3
                deck = check_deck(corner, vdd, offsets, [TRIM_CENTRE] * 4, trimmed,
                                  tables[seed][:, TRIM_CENTRE], "check.dat", codes[seed])
                jobs[(seed, set_name)] = (pool.submit(simulate, deck, seed, workdir / f"seed{seed}_set{i}",
                                                      "check", WAVES_CHECK, CHECK_NOMINAL), trimmed)
        for (seed, set_name), (job, trimmed) in jobs.items():
            t, w = job.result()
            checks[(seed, set_name)] = check_figures(t, w, vdd, tables[seed], [TRIM_CENTRE] * 4, trimmed)
    per_seed = {seed: table_figures(tables[seed]) for seed in seeds}
    figures = {
        # every UI a receiver sees: each bit width of 1010 and 0101, rise to rise and fall to fall
        "ui_error_trimmed_ps": 1e12 * worst_ui_error(
            [c["trimmed"][key] for c in checks.values() for key in UI_READINGS]),
        "ui_error_trimmed_polarity_average_ps": 1e12 * worst_ui_error([c["trimmed"]["ui"] for c in checks.values()]),
        "clock_spacing_error_ps": 1e12 * least_spacing_error([c["spacing_error"] for c in checks.values()]),
        "ui_error_untrimmed_ps": 1e12 * worst_ui_error(
            [c["untrimmed"][key] for c in checks.values() for key in UI_READINGS]),
        "range_ps": 1e12 * min(f["range"] for f in per_seed.values()),
        "step_max_ps": 1e12 * max(f["step_max"] for f in per_seed.values()),
        "step_min_ps": 1e12 * min(f["step_min"] for f in per_seed.values()),
        "seeds": len(seeds),
        "error_sets": len(ERROR_SETS),
        "pulse_width_distortion_ps": 1e12 * max(float(np.max(np.abs(c["trimmed"]["pwd"])))
                                                 for c in checks.values()),
        "model_ui_error_trimmed_ps": max(o["model_ui_error_ps"] for o in outcomes.values()),
        "trim_fail_runs": sum(o["fail"] for o in outcomes.values()),
        "sweep_frames_per_seed": len(sweep_plan()),
        "pattern_frames_per_seed": len(pattern_plan()),
        "check_frames_per_run": len(CHECK_PLAN),
        "words_max": max(o["words"] for o in outcomes.values()),
        "logic_words": sum(o["words"] for o in outcomes.values()),
    }
    figures["unconverged_runs"] = sum(1 - o["converged"] for o in outcomes.values())
    return figures, checks, outcomes, readings, cpu_sweep, cpu_logic


UI_READINGS = ("ui_1010", "ui_0101", "ui_rise", "ui_fall")


def seed_term_figures(terms):
    """Each seed's calibration figures (term_code, term_r_pad_ohm, ...) named with its seed: term_code_seed1."""
    return {f"{name}_seed{seed}": value for seed, r in terms.items() for name, value in r["figures"].items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/trim" / args.corner).resolve()
    vdd = corner_vdd(args.corner)
    start = time.monotonic()
    os.environ["SIGNOFF_CORNER"] = args.corner      # the calibration runs at the corner in force
    try:
        # each seed's own termination code, from the logic's calibration on that seed's replica (benches share no
        # results)
        terms = termcal_run.calibrate(workdir / "termcal", SEEDS)
        noise = sense_noise.input_noise(args.corner, workdir / "noise", vdd)
        cpu_term = spice.cpu_seconds()
        figures, checks, outcomes, readings, cpu_sweep, cpu_logic = run_corner(args.corner, vdd, workdir, terms,
                                                                               noise)
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, runner.BenchError, sense.SenseError,
            termcal_run.TermCalError, sense_noise.SenseNoiseError, ValueError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"# seeds {', '.join(map(str, SEEDS))}: delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) on every device of "
          "the clkpre, muxes, outsw and terminations (the idac and the load mux's clamps nominal); per seed the "
          "termination's calibration by the logic on the seed's replica, its code on the pads, one characterisation "
          "run (every phase's code stepped a frame) and one run of the six calibration patterns at the pads at two code "
          "settings (the sense model's bias and slope of each), the RTL trim loop in Icarus on that sense model (its "
          "comparator: the 2 mV offset bound plus one draw of the auto-zero's stored noise, and the decision noise, "
          "fixed seeds), and "
          "per error set one check run at the pad (codes 64, then the logic's codes; data 1010 and 0101; the UI "
          "error is the worst of each bit width, rise to rise and fall to fall). Schematic.")
    for seed, table in readings.items():
        print(f"# seed {seed} patterns: " + ", ".join(
            f"{name} bias {1e3 * r['bias_v']:+.3f} mV slope {1e-9 * r['slope_v_per_s']:.3f} mV/ps"
            for name, r in table.items()))
    for (seed, set_name), c in checks.items():
        o = outcomes[f"seed {seed} {set_name}"]
        tr = c["trimmed"]
        print(f"# seed {seed} {set_name}: codes {o['codes']} ({o['words']} words, {o['sweeps']} sweeps), UIs "
              f"untrimmed {' '.join(f'{1e12 * u:.2f}' for u in c['untrimmed']['ui'])}, trimmed "
              + "; ".join(f"{key[3:]} {' '.join(f'{1e12 * u:.2f}' for u in tr[key])}" for key in UI_READINGS)
              + " ps")
    figures.update(seed_term_figures(terms))
    figures.update(sense_noise.figures(noise))
    print(sense_noise.describe(noise))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"trim bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s ({cpu_term:.0f} to "
          f"the termination's calibration, {cpu_sweep - cpu_term:.0f} to the characterisation, "
          f"{cpu_logic - cpu_sweep:.0f} to the logic)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
