"""Phase-trim bench: the four clkpre and the main-tap cmlmux4 into outsw, idac, term and the pads, 5 ps spacing
errors on the bench clocks, mismatch seeds 1-5. Per seed: each phase's delay-versus-code table on transistors, the
RTL trim loop on the sense model built from it, then the UIs at the pad before and after trim on transistors."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clkpre import trim_figures  # noqa: E402
from logicbench import runner  # noqa: E402
from logicbench.trim_runs import read_outcomes, run_logic  # noqa: E402,F401
from model import corner as corner_model, sense  # noqa: E402
from txslice import measure, mismatch, spice, stimulus  # noqa: E402
from txslice.slice import FRAME, IREF, SIZE, TRIM_BITS, TRIM_CENTRE, UI, dac_code_ties, dac_unit  # noqa: E402

T0 = 60e-12                  # ph0's first rising 50% point at its bench source
CLOCK_EDGE = 15e-12          # bench phase edges (0-100%), through 50 ohm
BENCH_EDGE = 15e-12          # data and trim-code bench drivers: CMOS edges through BENCH_R
BENCH_R = 100
PAD_C = 150e-15              # pad + ESD, each pad (bench load, unscaled)
MAIN_CODE = 60               # main DAC at its launch code (6 mA); the side taps' output pairs and DACs are off, left out
CODES = 2 ** TRIM_BITS
SEEDS = (1, 2, 3, 4, 5)
# phase offsets of the bench sources (ph0 the reference): spacings ph0-ph1, ph1-ph2, ph2-ph3, ph3-ph0
ERROR_SETS = {"55/55/45/45": (0.0, 5e-12, 10e-12, 5e-12), "55/45/55/45": (0.0, 5e-12, 0.0, 5e-12)}
# time step: at 2 ps a settled trimmed edge reads the same frame to frame within 0.003 ps rms, as at 1 ps, and
# at 3 ps within 0.03 ps (slow, nominal); at 3 ps the check's UIs moved by up to 0.17 ps at fast against 2 ps
MAX_STEP = 2e-12
# the other three taps' muxes (sizes 1, 2, 1) in parallel on each ph/phb net are one cmlmux4 of size 4
LOAD_SIZE = SIZE["pre"] + SIZE["post1"] + SIZE["post2"]
# sense model: the lane's (model/corner.py TRIM_V_PPD, TRIM_OFFSET_V)
SIMULATIONS_AT_ONCE = 2      # ngspice runs side by side, one thread each
# the check runs the DAC at nominal: its offsets move the main tap's static current (dac bench: within 6% at every
# code over 20 seeds), which the four phases share, and no phase's edge against another's; its 1,893 unit
# instances each under its own offset made the bench 3.3x dearer (tt: 1,249 CPU-s); doc/design_notes.rst
CHECK_NOMINAL = ("idac",)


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


def bench_lines(corner, vdd, offsets, t_stop, trim_sources, data_sources=None):
    """The bench clocks through 50 ohm, the trim-code drivers, the four clkpre and their loads.

    trim_sources[k][b] and data_sources[k] (true, complement) are B-source texts, each behind BENCH_R. With
    data_sources the main-tap mux carries that data into outsw, its idac, term and the pads, and a size-4 mux
    with static data is the side taps' gate load; without, one size-8 mux with static data is the lane's whole
    load, as the clkpre bench has it (the characterisation run)."""
    cells = ["clkpre", "cmlmux4"] + (["outsw", "idac", "term"] if data_sources else [])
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
        pins = " ".join(f"tr{k}_{b}" for b in range(TRIM_BITS))
        lines.append(f"xclk{k} ck{k} {pins} ph{k} phb{k} vdd vss clkpre")
    phases = "ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3"
    # load muxes: static data 1, 0, 1, 0, so each side's stacks conduct in two windows
    lines.append("vhi dhi 0 {vdd}")
    if not data_sources:
        return lines + [f"xload dhi vss dhi vss vss dhi vss dhi {phases} lp ln vdd vss cmlmux4 "
                        f"size={SIZE['main'] + LOAD_SIZE}"]
    for k, (true, comp) in enumerate(data_sources):
        lines += [f"bd{k} ds{k} 0 {true}", f"rd{k} ds{k} d{k} {BENCH_R}",
                  f"bdb{k} dbs{k} 0 {comp}", f"rdb{k} dbs{k} db{k} {BENCH_R}"]
    return lines + [
        f"xmux d0 d1 d2 d3 db0 db1 db2 db3 {phases} mp mn vdd vss cmlmux4 size={SIZE['main']}",
        f"xload dhi vss dhi vss vss dhi vss dhi {phases} lp ln vdd vss cmlmux4 size={LOAD_SIZE}",
        f"xsw mp mn tail padp padn vdd vss outsw size={SIZE['main']}",
        f"iref vdd iref {IREF}",
        f"xdac iref {dac_code_ties(MAIN_CODE, 6, 'vdd', 'vss')} tail vdd vss idac unit={dac_unit('main')}",
        "xterm padp padn vdd vss term",
        f"cpad_p padp 0 {PAD_C:.4g}", f"cpad_n padn 0 {PAD_C:.4g}",
        "vfar vfar 0 {vdd}          ; far-end receiver termination", "rfar_p padp vfar 50", "rfar_n padn vfar 50"]


def control_lines(t_stop, wrfile, vectors):
    # numdgt 10: 7 digits of a 30 ns scale would round the time points to 0.01 ps
    return [".options klu", ".control",
            f"tran {MAX_STEP:.3e} {t_stop:.4e} 0 {MAX_STEP:.3e}",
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
    return "\n".join(lines + control_lines(t_stop, wrfile, WAVES_SWEEP)) + "\n"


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


def check_deck(corner, vdd, offsets, untrimmed, trimmed, centre_delays, wrfile):
    """The check run: untrimmed and trimmed are the codes of ph0..ph3; centre_delays the characterised trimmed-
    edge delays at code 64, which time the data edges."""
    settings = {"warm": [CODES - 1] * 4, "untrimmed": list(untrimmed), "trimmed": list(trimmed)}
    frame_codes = [settings[name] for name, _, _ in CHECK_PLAN]
    t_stop = rise_time(3, offsets) + len(CHECK_PLAN) * FRAME
    trims = code_sources(frame_codes, offsets, vdd)
    data = []
    for k in range(4):
        levels = np.array([vdd * slot_level(p, k) for _, p, _ in CHECK_PLAN])
        # window k of frame n shuts at ck(k)'s n-th fall plus the predriver delay
        first = rise_time(k, offsets) + FRAME / 2 + centre_delays[k] + DATA_AFTER - FRAME
        data.append((stimulus.source_pwl(stimulus.pwl_points(levels, first, FRAME, BENCH_EDGE)),
                     stimulus.source_pwl(stimulus.pwl_points(vdd - levels, first, FRAME, BENCH_EDGE))))
    lines = bench_lines(corner, vdd, offsets, t_stop, trims, data)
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
        out[name] = {"ui": 0.5 * (ui_a + ui_b), "ui_1010": ui_a, "ui_0101": ui_b, "pwd": sign * (ui_a - ui_b) / 2}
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


def simulate(deck, seed, workdir, name, waves, nominal=()):
    """The deck under the seed's mismatch (but for the cells in nominal), run in its own folder; returns its
    waveforms."""
    text, _ = mismatch.apply(deck, seed, nominal=nominal)
    spice.run(text, workdir, name)
    t, w = spice.read_wrdata(Path(workdir) / f"{name}.dat", waves)
    (Path(workdir) / f"{name}.dat").unlink()     # a few MB a run; nothing reads it again
    return t, w


def run_corner(corner, vdd, workdir, seeds=SEEDS):
    """Characterisation, the logic's trim and the checks for each seed; returns (figures, checks, outcomes,
    cpu_sweep, cpu_logic). Every simulation or logic failure raises."""
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        jobs = {seed: pool.submit(simulate, sweep_deck(corner, vdd, "sweep.dat"), seed,
                                  workdir / f"seed{seed}", "sweep", WAVES_SWEEP) for seed in seeds}
        tables = {seed: sweep_tables(*job.result(), vdd) for seed, job in jobs.items()}
    # a record of the run's tables for reading by eye; nothing reads it back
    (workdir / "tables_ps.json").write_text(json.dumps({s: np.round(1e12 * tab, 4).tolist()
                                                        for s, tab in tables.items()}))
    cpu_sweep = spice.cpu_seconds()
    runs = []
    for seed in seeds:
        for set_name, offsets in ERROR_SETS.items():
            runs.append({"name": f"seed {seed} {set_name}", "tables_s": tables[seed].tolist(),
                         "clock_errors_s": model_clock_errors(offsets, tables[seed]).tolist(),
                         "v_ppd": corner_model.TRIM_V_PPD, "pwd_s": 0.0,
                         "offset_v": corner_model.TRIM_OFFSET_V})
    outcomes = run_logic(runs, workdir / "logic")
    cpu_logic = spice.cpu_seconds()
    checks = {}
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        jobs = {}
        for seed in seeds:
            for i, (set_name, offsets) in enumerate(ERROR_SETS.items()):
                trimmed = [TRIM_CENTRE] + outcomes[f"seed {seed} {set_name}"]["codes"]
                deck = check_deck(corner, vdd, offsets, [TRIM_CENTRE] * 4, trimmed,
                                  tables[seed][:, TRIM_CENTRE], "check.dat")
                jobs[(seed, set_name)] = (pool.submit(simulate, deck, seed, workdir / f"seed{seed}_set{i}",
                                                      "check", WAVES_CHECK, CHECK_NOMINAL), trimmed)
        for (seed, set_name), (job, trimmed) in jobs.items():
            t, w = job.result()
            checks[(seed, set_name)] = check_figures(t, w, vdd, tables[seed], [TRIM_CENTRE] * 4, trimmed)
    per_seed = {seed: table_figures(tables[seed]) for seed in seeds}
    figures = {
        "ui_error_trimmed_ps": 1e12 * worst_ui_error([c["trimmed"]["ui"] for c in checks.values()]),
        "clock_spacing_error_ps": 1e12 * least_spacing_error([c["spacing_error"] for c in checks.values()]),
        "ui_error_untrimmed_ps": 1e12 * worst_ui_error([c["untrimmed"]["ui"] for c in checks.values()]),
        "range_ps": 1e12 * min(f["range"] for f in per_seed.values()),
        "step_max_ps": 1e12 * max(f["step_max"] for f in per_seed.values()),
        "step_min_ps": 1e12 * min(f["step_min"] for f in per_seed.values()),
        "seeds": len(seeds),
        "error_sets": len(ERROR_SETS),
        # the same UIs read with one data polarity: pulse-width distortion included
        "ui_error_trimmed_one_polarity_ps": 1e12 * worst_ui_error(
            [c["trimmed"][key] for c in checks.values() for key in ("ui_1010", "ui_0101")]),
        "pulse_width_distortion_ps": 1e12 * max(float(np.max(np.abs(c["trimmed"]["pwd"])))
                                                 for c in checks.values()),
        "model_ui_error_trimmed_ps": max(o["model_ui_error_ps"] for o in outcomes.values()),
        "trim_fail_runs": sum(o["fail"] for o in outcomes.values()),
        "sweep_frames_per_seed": len(sweep_plan()),
        "check_frames_per_run": len(CHECK_PLAN),
        "logic_words": sum(o["words"] for o in outcomes.values()),
    }
    return figures, checks, outcomes, cpu_sweep, cpu_logic


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/trim" / args.corner).resolve()
    vdd = corner_vdd(args.corner)
    start = time.monotonic()
    try:
        figures, checks, outcomes, cpu_sweep, cpu_logic = run_corner(args.corner, vdd, workdir)
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, runner.BenchError, sense.SenseError,
            ValueError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"# seeds {', '.join(map(str, SEEDS))}: delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) on every device of "
          "the clkpre, muxes and outsw (the idac nominal, CHECK_NOMINAL); per seed one characterisation run (every phase's code stepped a "
          "frame), the RTL trim loop in Icarus on the sense model, and per error set one check run at the pad "
          "(codes 64, then the logic's codes; data 1010 and 0101, UIs averaged over both). Schematic.")
    for (seed, set_name), c in checks.items():
        codes = outcomes[f"seed {seed} {set_name}"]["codes"]
        print(f"# seed {seed} {set_name}: codes {codes}, UIs untrimmed "
              f"{' '.join(f'{1e12 * u:.2f}' for u in c['untrimmed']['ui'])} trimmed "
              f"{' '.join(f'{1e12 * u:.2f}' for u in c['trimmed']['ui'])} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"trim bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s ({cpu_sweep:.0f} to "
          f"the characterisation, {cpu_logic - cpu_sweep:.0f} to the logic)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
