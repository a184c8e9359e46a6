"""The corner model's inputs from the corner's block runs (the decks of benches/blocks.py run and read: edges at
the pad, slot timing, DC compression, the links' .ac), and the RTL trained on the model: ss_lms and the trim loop
in Icarus under cocotb."""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks
from logicbench import runner
from logicbench.trim_runs import run_logic
from model import cdr, corner, sense
from model.corner import DT, FINE, N_RECORD, ModelError
from txslice import measure, spice
from txslice.slice import SIGN, SLOTS, TAPS, TERM_BITS, UI


def near_end_edges(t, waves, delay, dac, offsets, dc_ohm):
    """Edge responses of each tap at the pad, per amp of signed tap current, from the pulse run: the rise
    after a long dwell, and the fall after each run of n ones it sends (blocks.RUN_STARTS), on times rel from
    -1 to +6 UI of each boundary's measured instant (nominal + its slot's offset). The run of n ones is
    p_n(t) = e_rise(t) - e_fall,n(t - n UI), so e_fall,n(t) = e_rise(t + n UI) - p_n(t + n UI). The clock
    feedthrough is taken out by a template of the quiet frames before the first pulse; each edge is brought
    over its last two UIs to dc_ohm, the pad's DC transresistance, so a rise and a fall cancel once settled.
    Returns ({tap: (rise, {n: fall_n})}, rel)."""
    vdiff = waves["v(padp)"] - waves["v(padn)"]
    positions = blocks.pulse_positions()
    q_end = blocks.window_start(positions[0][2], delay) + blocks.PULSE_WINDOW_UI[0] * UI
    q_start = q_end - 2 * blocks.FRAME
    if q_start < 0.4e-9:
        raise ModelError("the pulse run leaves no two quiet frames after start-up")
    if not dc_ohm > 0:
        raise ModelError(f"DC transresistance {dc_ohm!r} ohm must be positive")
    rel = np.arange(blocks.PULSE_WINDOW_UI[0] * FINE, blocks.PULSE_WINDOW_UI[1] * FINE) * DT
    long_run = corner.LONG_RUN

    def window(u, shift=0.0):
        times = blocks.window_start(u, delay) + offsets[u % SLOTS] + rel + shift
        phase = q_start + np.mod(times - q_start, blocks.FRAME)
        return measure.sample(t, vdiff, times) - measure.sample(t, vdiff, phase)

    edges = {}
    for tap, _, u in positions:
        swing = SIGN[tap] * 2 * dac.current(tap, blocks.PULSE_CODES[tap])
        rise = window(u + blocks.RUN_STARTS[long_run]) / swing
        # held from a UI before the long run's fall, at the mean of the UI before that: it averages out
        # the mux's window ripple and keeps clear of the fall's own edge
        hold_from = (long_run - 1) * UI
        level = rise[(rel >= hold_from - UI) & (rel < hold_from)].mean()
        rise = _settled(np.where(rel < hold_from, rise, level), rel, dc_ohm)
        falls = {}
        for n, start in blocks.RUN_STARTS.items():
            run = window(u + start, n * UI) / swing            # p_n(t + n UI)
            falls[n] = _settled(np.interp(rel + n * UI, rel, rise, right=dc_ohm) - run, rel, dc_ohm)
        for e in [rise] + list(falls.values()):
            reached = e[-2 * FINE - 1]                           # just before the blend to dc_ohm
            if not (1 - EDGE_REACH) * dc_ohm < reached < (1 + EDGE_REACH) * dc_ohm:
                raise ModelError(f"{tap}: an edge reaches {reached:.2f} V/A against the pad's "
                                 f"{dc_ohm:.2f} ohm (a swapped sign or a wrong current)")
        edges[tap] = (rise, falls)
    return edges, rel


EDGE_REACH = 0.3              # an edge must come within this fraction of the pad's DC transresistance


def _settled(e, rel, final):
    w = 0.5 * (1 - np.cos(np.pi * np.clip((rel - (rel[-1] - 2 * UI)) / (2 * UI), 0, 1)))
    return e * (1 - w) + final * w


TERM_FILE = "term.json"      # the calibration the block decks ran at, beside them


def simulate_blocks(workdir, term, workers=2, link_check=True):
    """Run every block simulation of the corner in force under workdir (two ngspice at a time), the output path's
    terminations at the calibration's code and the links' near ends on its pad resistance (term: a
    benches/termcal_run.py result), then parse them (parse_blocks). link_check: also the short link's transient
    pulse that the .ac is checked against."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    code, r_pad = checked_term(term)
    (workdir / TERM_FILE).write_text(json.dumps({"code": code, "r_pad": r_pad}))

    def run(name, deck):
        return spice.run(deck, workdir / name, name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        dac_job = pool.submit(run, "dac", blocks.dac_deck())
        delays, _ = blocks.parse_trim(pool.submit(run, "trim", blocks.trim_deck()).result())
        pulse_job = pool.submit(run, "pulse", blocks.pulse_deck(delays[blocks.TRIM_CENTRE], code))
        for channel in ("short", "long"):
            run(f"ac_{channel}", blocks.link_paths_deck(channel, r_pad))
        if link_check:
            run("link_transient", blocks.link_transient_deck(LINK_CHECK_EDGE, LINK_CHECK_T0, LINK_CHECK_STOP, r_pad))
        run("compression", blocks.compression_deck(code))
        dac_job.result()
        pulse_job.result()
    return parse_blocks(workdir, link_check)


def checked_term(term):
    """(code, pad resistance) of a calibration result; a code outside 0..31 or a resistance that is not a
    termination's raises ModelError."""
    try:
        code, r_pad = term["code"], float(term["r_pad"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"not a calibration result: {term!r}") from exc
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** TERM_BITS:
        raise ModelError(f"termination code {code!r} is not one of 0..{2 ** TERM_BITS - 1}")
    if not 20 < r_pad < 100:
        raise ModelError(f"pad resistance {r_pad!r} ohm is not a termination's")
    return int(code), r_pad


def read_term(workdir):
    """The calibration the block runs under workdir were made at: {code, r_pad}; missing or garbled raises."""
    path = Path(workdir) / TERM_FILE
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise ModelError(f"no readable calibration beside the block runs: {path}: {exc}") from exc
    code, r_pad = checked_term(found)
    return {"code": code, "r_pad": r_pad}


def parse_blocks(workdir, link_check=True):
    """The blocks result that build() takes, with the figures of each measurement, from the simulations
    under workdir; a missing or garbled one raises. Without link_check, no ac_pulse_error_pct figure. "term"
    holds the calibration the decks ran at (code, r_pad: the model's near-end termination)."""
    workdir = Path(workdir)
    term = read_term(workdir)
    delays, slope = blocks.parse_trim((workdir / "trim" / "trim.log").read_text())
    delay = delays[blocks.TRIM_CENTRE]
    dac = blocks.parse_dac((workdir / "dac" / "dac.log").read_text())
    linear = {**blocks.read_link_paths("short", workdir / "ac_short"),
              **blocks.read_link_paths("long", workdir / "ac_long")}
    t, waves = blocks.read_pulse_run(workdir / "pulse")
    starts = blocks.ui_starts(t, waves, delay, blocks.pulse_run_length_ui())
    offsets, widths = blocks.slot_timing(starts, delay)
    r_dc, k_c, pad_levels = compression_fit(blocks.read_compression(workdir / "compression"), dac)
    # edges are per amp of the DAC table's current: settle them to the pad's level per table amp
    edges, rel = near_end_edges(t, waves, delay, dac, offsets, r_dc * pad_levels["dac_in_stage_ratio"])
    figures = {"clkpre_delay_ps": delay * 1e12, "trim_slope_ps_per_code": slope * 1e12,
               "dac_nonlinearity_lsb": dac.worst_nonlinearity_lsb(), "pad_dc_ohm": r_dc,
               "compression_pct_at_pulse_codes": 100 * k_c * pad_levels["full_a"] ** 2}
    if link_check:
        figures["ac_pulse_error_pct"] = 100 * ac_pulse_error(linear["short_victim"], workdir / "link_transient")
    figures.update({f"dac_lsb_ua_{tap}": 1e6 * dac.lsb(tap) for tap in TAPS})
    figures.update({f"slot_width_ps_{k}": 1e12 * widths[k] for k in range(SLOTS)})
    figures["dac_in_stage_error_pct"] = 100 * (pad_levels["dac_in_stage_ratio"] - 1)
    figures.update({f"pad_dc_mv_{name}": 1e3 * v for name, v in pad_levels.items() if name.startswith("state_")})
    return {"dac": dac, "delay": delay, "trim_delays": delays, "slot_offset": offsets, "slot_width": widths,
            "edges": edges, "edge_rel": rel, "compression": k_c, "ac": linear, "figures": figures, "term": term}


LINK_CHECK_T0 = 0.25e-9       # the .ac-to-pulse check's transient pulse starts here
LINK_CHECK_EDGE = 20e-12      # and has linear 0-100% edges


LINK_CHECK_STOP = 4e-9


def ac_pulse_error(z_short, workdir):
    """Largest difference between the .ac-built far-end pulse of the short link and its transient, over the
    transient's peak."""
    t, cols = spice.read_wrdata(Path(workdir) / "far.txt", ["v(rxp)-v(rxn)"])
    reference = cols["v(rxp)-v(rxn)"] / 1e-3                   # the deck sends 1 mA of signed current
    built = np.fft.irfft(corner.rect_pulse_spectrum(LINK_CHECK_EDGE) * corner.spectrum_on_grid(z_short), N_RECORD)
    times = LINK_CHECK_T0 + np.arange(N_RECORD) * DT
    inside = times <= t[-1]
    diff = built[inside] - np.interp(times[inside], t, reference)
    peak = np.abs(reference).max()
    if not peak > 0:
        raise ModelError("the link transient has no pulse")
    return float(np.abs(diff).max() / peak)


def compression_fit(rows, dac):
    """The output stage's DC transfer from the sweeps: pad DC transresistance R (ohm, slope at the lowest
    currents) and k_c of V = R x (1 - k_c x^2), x the summed signed tap current the tail ammeters read; the
    DAC's current in the stage at the pulse codes (scale 1) against its table, and the pad levels there.
    (Against the table's currents the fit would fold in the DAC's offset at a reduced reference, 0.5 mA at
    fast, which the codes never see.)"""
    xs, vs, levels = [], [], {}
    nominal = {t: dac.current(t, blocks.PULSE_CODES[t]) for t in TAPS}
    full = sum(nominal.values())
    in_stage = []
    for state, scale, v, tails in rows:
        x = sum(SIGN[t] * (1 if state[t] else -1) * tails[t] for t in TAPS)
        xs.append(x)
        vs.append(v)
        name = "".join(str(state[t]) for t in TAPS)
        levels[f"state_{name}"] = float(np.interp(1.0, scale, v))
        in_stage.append(sum(float(np.interp(1.0, scale, tails[t])) for t in TAPS) / full)
    x, v = np.concatenate(xs), np.concatenate(vs)
    # the lowest state's sum, main against half-scale side taps, is 0.30 of full at unit scale
    low = (np.abs(x) > 0.01 * full) & (np.abs(x) <= 0.4 * full)
    if low.sum() < 2:
        raise ModelError("the DC sweeps hold too few low-current points for the slope")
    r_dc = float(np.sum(v[low] * x[low]) / np.sum(x[low] ** 2))
    big = np.abs(x) > 0.01 * full
    # v / (R x) - 1 = -k_c x^2, least squares
    k_c = float(-np.sum((v[big] / (r_dc * x[big]) - 1) * x[big] ** 2) / np.sum(x[big] ** 4))
    if not 15 < r_dc < 40:
        raise ModelError(f"pad DC transresistance {r_dc:.2f} ohm is not that of a ~50 ohm termination || 50 ohm")
    levels["full_a"] = full
    levels["dac_in_stage_ratio"] = float(np.mean(in_stage))
    return r_dc, k_c, levels


def from_blocks(workdir, term, link_check=True):
    """(CornerModel, block figures) at the corner in force and the calibration term."""
    result = simulate_blocks(workdir, term, link_check=link_check)
    return corner.build(result, result["term"]["r_pad"]), result["figures"]


def _train_pass(model, channels, banks, start_codes, workdir, settings):
    """One run of the RTL's ss_lms through ADAPT on each channel's kernel bank (banks[channel]), from
    start_codes[channel], the far end sampling where its tracking CDR (settings[channel]: phase, step,
    update_words; model/cdr.py) stands: {channel: report}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    listed = []
    for channel in channels:
        path = banks[channel].save(workdir / f"kernels_{channel}.npz")
        listed.append(f"{channel}={path}")
        (workdir / f"train_{channel}.json").unlink(missing_ok=True)
    os.environ["MODEL_KERNELS"] = ",".join(listed)
    os.environ["MODEL_START_CODES"] = json.dumps({c: start_codes[c] for c in channels})
    os.environ["MODEL_CDR"] = json.dumps({c: settings[c] for c in channels})
    os.environ["MODEL_REPORT_DIR"] = str(workdir)
    runner.run_cases("ss_lms", "model_cases", workdir / "build_model_cases")
    out = {}
    for channel in channels:
        path = workdir / f"train_{channel}.json"
        if not path.is_file():
            raise ModelError(f"the training case wrote no report for {channel}")
        report = json.loads(path.read_text())
        for key in ("settled", "words", "codes", "trace", "lock", "phase_final", "phase_trace", "wander_rms",
                    "lock_before_hold"):
            if key not in report:
                raise ModelError(f"{path.name} lacks {key}")
        out[channel] = report
    return out


BANK_SPAN = (-FINE // 2, FINE // 2)     # data instants a bank holds, grid steps from the main pulse's peak


def train(model, channels, workdir, step=None, update_words=None):
    """The RTL's ss_lms through ADAPT (Icarus under cocotb) on each channel from START_CODES, one run, the far
    end sampling where its tracking bang-bang CDR stands (model/cdr.py TrackingCdr, `step` grid steps every
    `update_words` words, from the main pulse's far-end peak), the aggressors at the peak-distortion centre's
    worst launch offsets. Returns {channel: report}: words, settled, codes, trace, the CDR's phase trace, the
    instant the eyes read at (index: the CDR's lock over the words it runs on with the settled codes held, once
    the settle's probes are done, rounded; lock, fractional; lock_before_hold over the words before them), its
    rms wander there (wander_rms, grid steps), the bang-bang lock with the trained codes held on the linear
    pulses (static_lock), the main pulse's peak and the peak-distortion centre's instant, codes and eye."""
    step = cdr.STEP if step is None else step
    update_words = cdr.UPDATE_WORDS if update_words is None else update_words
    workdir = Path(workdir)
    centres = {c: corner.equalised_centre(model, c) for c in channels}
    model.__dict__.setdefault("_centres", {}).update({c: centres[c][0] for c in channels})
    peaks = {c: centres[c][4] for c in channels}
    banks = {c: corner.kernel_bank(model, c, peaks[c] + BANK_SPAN[0], peaks[c] + BANK_SPAN[1] + FINE // 2,
                            centres[c][3]) for c in channels}
    settings = {c: {"phase": int(peaks[c]), "step": int(step), "update_words": int(update_words)} for c in channels}
    reports = _train_pass(model, channels, banks, {c: dict(corner.START_CODES) for c in channels}, workdir, settings)
    tracked = model.__dict__.setdefault("_tracked", {})
    for c in channels:
        index, pd_codes, eye, _, peak = centres[c]
        codes = {t: int(reports[c]["codes"][t]) for t in TAPS}
        lock = float(reports[c]["lock"])
        tracked[c] = (tuple(codes[t] for t in TAPS), int(round(lock)))
        reports[c].update({"codes": codes, "index": int(round(lock)), "lock": lock,
                           "static_lock": corner.sampling_lock(model, c, codes), "peak": peak, "pd_index": index,
                           "pd_codes": pd_codes, "pd_eye_v": eye, "cdr": settings[c]})
    return reports


BALANCE_REPORTS = ("balance_runs.json", "flipped_runs.json", "fail_hold.json")


def balance_cases(workdir):
    """The long channel's cases of logicbench/model_balance_cases.py on the kernel bank and clock recovery that
    train() last used (its MODEL_* environment and its workdir's kernels_long.npz): {case: passed} and the
    cases' reports by file name. A case that crashed or wrote no report raises ModelError."""
    workdir = Path(workdir)
    if "long=" not in os.environ.get("MODEL_KERNELS", ""):
        raise ModelError("balance cases need train() on the long channel first")
    os.environ["MODEL_REPORT_DIR"] = str(workdir)
    for name in BALANCE_REPORTS:
        (workdir / name).unlink(missing_ok=True)
    results_file = workdir / "build_balance_cases" / "model_balance_cases.xml"
    try:
        results = dict(runner.run_cases("ss_lms", "model_balance_cases", workdir / "build_balance_cases"))
    except SystemExit:                       # cocotb's runner exits when a case fails: its results file stays
        results = dict(runner.read_results(results_file))
    reports = {}
    for name in BALANCE_REPORTS:
        path = workdir / name
        if not path.is_file():
            raise ModelError(f"the balance cases wrote no {name} (results {results})")
        reports[name] = json.loads(path.read_text())
    return results, reports


def long_channel_training(workdir, term):
    """Block simulations at the corner in force and the calibration term (the caller's), the model built from
    them, and the RTL trained on its long channel with both aggressors: returns (codes, model, block results).
    Codes are the logic's settled codes; a training that does not settle raises ModelError."""
    # the .ac-to-transient check of the links is the model bench's figure; the lane only uses the model
    result = simulate_blocks(Path(workdir) / "blocks", term, link_check=False)
    model = corner.build(result, result["term"]["r_pad"])
    report = train(model, ["long"], Path(workdir) / "train")["long"]
    if not report["settled"]:
        raise ModelError(f"the logic did not settle on the long channel in {report['words']} words")
    return {t: int(report["codes"][t]) for t in TAPS}, model, result


# the sense model of the trim: the calibration patterns' pad averages from a transistor run of the corner (the
# caller's), and the comparator's pad-referred offset at the specification's 2 mV bound (the swap cancels it)
TRIM_OFFSET_V = 2e-3


def trim_comparator(noise, seed):
    """The trim loop's comparator for one run, {offset_v, noise_v, seed}: noise from the sense path's .noise run
    at the corner (benches/sense_noise.py, a SenseNoise): each decision draws noise.total_v rms from the run's
    seeded generator (model/sense.py), and the offset is the specification's 2 mV bound plus one draw of the
    preamp noise that the end of auto-zero stores (noise.az_offset_v rms; one auto-zero before the trim), from
    a generator of the same fixed seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"noise seed {seed!r} is not a positive integer")
    for name in ("total_v", "az_offset_v"):
        value = getattr(noise, name, None)
        if value is None or not np.isfinite(value) or value < 0:
            raise ValueError(f"sense noise {name} is {value!r}, not a finite rms")
    az_draw = np.random.default_rng(seed).standard_normal()
    return {"offset_v": TRIM_OFFSET_V + noise.az_offset_v * az_draw, "noise_v": float(noise.total_v), "seed": seed}


def trim_tables(result):
    """Delay-versus-code table of each of the four phases (4 x 128, s): the trim deck's three codes of ph0's
    clkpre, interpolated; the four are alike without mismatch."""
    delays = result["trim_delays"]
    points = sorted(delays)
    if len(points) < 2 or blocks.TRIM_CENTRE not in delays:
        raise ModelError(f"trim delays at codes {points} do not span the centre code")
    table = np.interp(np.arange(sense.CODES), points, [delays[c] for c in points])
    return np.tile(table, (SLOTS, 1))


def train_trim(result, workdir, patterns, noise, error_sets=None):
    """Trim codes of ph0..ph3 from the RTL's trim loop on the corner's sense model, and the loop's outcome (words,
    sweeps). patterns: each calibration pattern's bias and slope from a transistor run at the pads
    (sense.MeasuredPatterns' readings); their biases carry the boundaries' offsets at the pad, so the model's
    clocks carry no error of their own. noise: the sense path's (trim_comparator), seed 1 on the mission run and
    2, 3, ... on the error sets in order. error_sets ({name: the four phases' clock offsets, s}): the same loop run
    on those clock errors as well, in the same Icarus run; their outcomes come back by name (the third value,
    {} without). A run that flags fail raises ModelError."""
    tables = trim_tables(result)
    runs = [{"name": "mission", "tables_s": tables.tolist(), "clock_errors_s": [0.0] * SLOTS,
             "patterns": patterns, **trim_comparator(noise, 1)}]
    for i, (name, offsets) in enumerate((error_sets or {}).items()):
        errors = np.asarray(offsets, dtype=float) + tables[:, blocks.TRIM_CENTRE] - tables[0, blocks.TRIM_CENTRE]
        runs.append({"name": f"errors {name}", "tables_s": tables.tolist(), "clock_errors_s": errors.tolist(),
                     "patterns": patterns, **trim_comparator(noise, 2 + i)})
    outcomes = run_logic(runs, workdir)
    for name, outcome in outcomes.items():
        if outcome["fail"]:
            raise ModelError(f"the trim loop flagged fail on the corner's model, {name} (codes {outcome['codes']})")
    outcome = outcomes["mission"]
    with_errors = {name[len("errors "):]: o for name, o in outcomes.items() if name != "mission"}
    return [int(c) for c in outcome["codes"]], outcome, with_errors
