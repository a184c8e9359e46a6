"""Known-answer and bad-input tests of the phase-trim bench's measurements (benches/trim.py)."""
import json

import numpy as np
import pytest

from benches import trim
from logicbench import runner
from txslice import mismatch
from txslice.measure import MeasureError

PS = 1e-12
VDD = 0.7
EDGE = 10 * PS


def wave(t, start_level, transitions):
    """Piecewise-linear waveform: transitions [(50% time, new level)], each EDGE long."""
    corners_t, corners_v, level = [t[0]], [start_level], start_level
    for tc, new in sorted(transitions):
        corners_t += [tc - EDGE / 2, tc + EDGE / 2]
        corners_v += [level, new]
        level = new
    corners_t.append(t[-1])
    corners_v.append(level)
    return np.interp(t, corners_t, corners_v)


def clock(t, k, offsets, frames):
    """Bench phase k at the clkpre input: low, rising at rise_time, falling half a frame later."""
    edges = []
    for n in range(frames + 1):
        rise = trim.rise_time(k, offsets) + n * trim.FRAME
        edges += [(rise, VDD), (rise + trim.FRAME / 2, 0.0)]
    return wave(t, 0.0, edges)


def grid(t_stop):
    return np.arange(0.0, t_stop, 0.25 * PS)


# ---- codes and plans

def test_code_levels_known_bits():
    assert trim.code_levels(64, VDD) == [0, 0, 0, 0, 0, 0, VDD]
    assert trim.code_levels(5, VDD) == [VDD, 0, VDD, 0, 0, 0, 0]


@pytest.mark.parametrize("bad", [-1, 128, 1.5, True, None, "64"])
def test_code_levels_bad_code(bad):
    with pytest.raises(ValueError):
        trim.code_levels(bad, VDD)


def test_sweep_plan_reads_each_code_once_and_holds_multiples_of_16():
    plan = trim.sweep_plan()
    assert plan[:trim.WARM_FRAMES] == [(127, False)] * trim.WARM_FRAMES
    assert [c for c, read in plan if read] == list(range(128))
    held = [c for c, read in plan[trim.WARM_FRAMES:] if not read]
    assert held == list(range(0, 128, 16))
    # a held code's unread frame comes just before its read one
    for n, (code, read) in enumerate(plan[trim.WARM_FRAMES:], trim.WARM_FRAMES):
        if not read:
            assert plan[n + 1] == (code, True)
    assert len(plan) == trim.WARM_FRAMES + 128 + 8


def test_slot_levels_1010_and_0101():
    assert [trim.slot_level(0, k) for k in range(4)] == [1, 0, 1, 0]
    assert [trim.slot_level(1, k) for k in range(4)] == [0, 1, 0, 1]


# ---- characterisation

def sweep_waves(delay_of_frame, frames, skew=4 * PS):
    """ck, ph and phb of the four phases, no clock error; ph(k) falls delay_of_frame(k, n) - skew/2 after
    ck(k) falls, phb(k) rises skew/2 after that delay, and both return 40 ps after ck(k) rises."""
    offsets = (0.0,) * 4
    t = grid(trim.rise_time(3, offsets) + (frames + 1) * trim.FRAME)
    w = {}
    for k in range(4):
        w[f"v(ck{k})"] = clock(t, k, offsets, frames)
        ph, phb = [], []
        for n in range(frames + 1):
            rise = trim.rise_time(k, offsets) + n * trim.FRAME
            fall = rise + trim.FRAME / 2
            d = delay_of_frame(k, n) if n < frames else 80 * PS
            ph += [(fall + d - skew / 2, 0.0), (rise + trim.FRAME + 40 * PS, VDD)]
            phb += [(fall + d + skew / 2, VDD), (rise + trim.FRAME + 40 * PS, 0.0)]
        w[f"v(ph{k})"] = wave(t, 0.0, ph + [(trim.rise_time(k, offsets) + 40 * PS, VDD)])
        w[f"v(phb{k})"] = wave(t, VDD, phb + [(trim.rise_time(k, offsets) + 40 * PS, 0.0)])
    return t, w


def test_boundary_delays_known_answer():
    t, w = sweep_waves(lambda k, n: (70 + 10 * k + n) * PS, 3)
    for k in range(4):
        assert trim.boundary_delays(t, w, VDD, k, 3) / PS == pytest.approx([70 + 10 * k + n for n in range(3)],
                                                                          abs=0.01)


def test_boundary_delays_uses_falling_ph_and_rising_phb():
    # skew 20 ps: ph falls 10 ps before the delay, phb rises 10 ps after; their mean is the delay itself
    t, w = sweep_waves(lambda k, n: 90 * PS, 2, skew=20 * PS)
    assert trim.boundary_delays(t, w, VDD, 1, 2) / PS == pytest.approx([90, 90], abs=0.01)
    # ph and phb swapped: the edges read are the 40 ps return edges, not the trimmed ones
    swapped = dict(w, **{"v(ph1)": w["v(phb1)"], "v(phb1)": w["v(ph1)"]})
    assert trim.boundary_delays(t, swapped, VDD, 1, 2) / PS == pytest.approx([140, 140], abs=0.01)


def test_boundary_delays_missing_edge_or_frames_fail():
    t, w = sweep_waves(lambda k, n: 80 * PS, 3)
    flat = dict(w, **{"v(ph2)": np.full_like(t, VDD)})
    with pytest.raises(MeasureError):
        trim.boundary_delays(t, flat, VDD, 2, 3)
    with pytest.raises(MeasureError):
        trim.boundary_delays(t, w, VDD, 0, 5)
    with pytest.raises(KeyError):
        trim.boundary_delays(t, {k: v for k, v in w.items() if k != "v(ck1)"}, VDD, 1, 3)


def test_sweep_tables_reads_the_second_frame_of_held_codes():
    plan = trim.sweep_plan()
    read = {n for n, (_, r) in enumerate(plan) if r}

    def delay(k, n):
        code = plan[n][0]
        # an unread frame reads 3 ps off, as floating trim plates settling would
        return (60 + 0.4 * code + 2 * k + (0 if n in read else 3)) * PS
    t, w = sweep_waves(delay, len(plan))
    tables = trim.sweep_tables(t, w, VDD)
    expected = np.array([[60 + 0.4 * c + 2 * k for c in range(128)] for k in range(4)])
    assert tables / PS == pytest.approx(expected, abs=0.01)


def test_table_figures_worst_phase_in_both_orders():
    base = np.arange(128) * 0.3 * PS
    steep = np.arange(128) * 0.45 * PS
    bumpy = base.copy()
    bumpy[65:] -= 0.4 * PS                   # one step of -0.1 ps at 64 -> 65: not monotonic
    for rows in ([base, steep, base, bumpy], [bumpy, base, steep, base]):
        f = trim.table_figures(np.array(rows))
        assert f["step_max"] / PS == pytest.approx(0.45)
        assert f["step_min"] / PS == pytest.approx(-0.1)
        assert f["range"] / PS == pytest.approx(63 * 0.3 - 0.4)   # bumpy's + side


@pytest.mark.parametrize("bad", [np.zeros((3, 128)), np.zeros((4, 127)), np.full((4, 128), np.nan), "x"])
def test_table_figures_bad_input(bad):
    with pytest.raises((ValueError, TypeError)):
        trim.table_figures(bad)


def test_model_clock_errors_add_predriver_offsets_to_bench_offsets():
    tables = np.zeros((4, 128))
    tables[:, 64] = np.array([90.0, 91.5, 88.0, 90.0]) * PS
    errors = trim.model_clock_errors((0.0, 5 * PS, 10 * PS, 5 * PS), tables)
    assert errors / PS == pytest.approx([0.0, 6.5, 8.0, 5.0])


def test_pattern_readings_recover_bias_and_slope_from_the_four_codes():
    """Averages made from a known bias and slope on the D that the four codes of each setting give (ph2's
    predriver 1.5 ps late): the readings give them back; a setting that leaves D still is refused."""
    from model import sense
    tables = sense.linear_delay_tables(0.3 * PS)
    tables[2] += 1.5 * PS
    clocks = sense.PhaseClocks(tables, trim.model_clock_errors((0.0,) * 4, tables))
    bias = {slots: 0.2e-3 * (k - 2) for k, slots in enumerate(sense.calibration_patterns())}
    slope = {slots: (0.7 + 0.05 * k) * 1e9 for k, slots in enumerate(sense.calibration_patterns())}
    averages = {(s, slots): bias[slots] + slope[slots] * sense.interval_difference_s(
                    slots, clocks.unit_intervals_s(codes))
                for s, codes in enumerate(trim.pattern_settings()) for slots in sense.calibration_patterns()}
    found = trim.pattern_readings(averages, tables)
    for slots in sense.calibration_patterns():
        item = found[sense.pattern_name(slots)]
        assert item["bias_v"] == pytest.approx(bias[slots], abs=1e-9)
        assert item["slope_v_per_s"] == pytest.approx(slope[slots], rel=1e-9)
    flat = {key: 1e-3 for key in averages}
    with pytest.raises(ValueError):
        trim.pattern_readings(flat, tables)       # no positive slope


# ---- check run

OFFSETS = (0.0, 5 * PS, 10 * PS, 5 * PS)


def check_waves(offsets, boundary_extra, pwd, tables, latency=22 * PS, drop=None):
    """ck of the four phases and a pad waveform whose boundary (n, k) crosses at ck(k)'s n-th fall + the
    table's delay at the frame's code + latency + boundary_extra[setting][k]; runs of 1s widened by pwd."""
    settings = {"warm": [127] * 4, "untrimmed": [64] * 4, "trimmed": [64, 60, 50, 58]}
    frames = len(trim.CHECK_PLAN)
    t = grid(trim.rise_time(3, offsets) + frames * trim.FRAME)
    w = {f"v(ck{k})": clock(t, k, offsets, frames) for k in range(4)}
    levels = [(n, k, trim.slot_level(p, k)) for n, (_, p, _) in enumerate(trim.CHECK_PLAN) for k in range(4)]
    transitions = []
    for (n, k, level), (_, _, nxt) in zip(levels, levels[1:]):
        if level == nxt or (n, k) == drop:
            continue
        name = trim.CHECK_PLAN[n][0]
        fall = trim.rise_time(k, offsets) + n * trim.FRAME + trim.FRAME / 2
        tc = fall + tables[k][settings[name][k]] + latency + boundary_extra.get(name, [0] * 4)[k]
        tc += pwd / 2 if level else -pwd / 2          # a 1 ends late, a 0 ends early: 1s wider by pwd
        transitions.append((tc, 0.15 if nxt else -0.15))
    first = 0.15 if levels[0][2] else -0.15
    w["v(padp)-v(padn)"] = wave(t, first, transitions)
    return t, w, settings


def table_rows():
    return np.array([[(80 + 0.4 * (c - 64) + k) * PS for c in range(128)] for k in range(4)])


def test_check_figures_known_uis_pwd_and_spacing():
    tables = table_rows()
    extra = {"untrimmed": [0, 2 * PS, -1 * PS, 3 * PS], "trimmed": [0, 0.5 * PS, 0, -0.25 * PS]}
    t, w, settings = check_waves(OFFSETS, extra, 1.2 * PS, tables)
    c = trim.check_figures(t, w, VDD, tables, settings["untrimmed"], settings["trimmed"])
    # boundaries k*50 + offset + table(code) + extra (each phase's table 1 ps apart); slot k ends at boundary k
    def uis(codes, e):
        b = [k * 50 + (OFFSETS[k] + tables[k][codes[k]] + e[k]) / PS for k in range(4)]
        return [b[0] + 200 - b[3], b[1] - b[0], b[2] - b[1], b[3] - b[2]]
    assert c["untrimmed"]["ui"] / PS == pytest.approx(uis(settings["untrimmed"], extra["untrimmed"]), abs=0.02)
    assert c["trimmed"]["ui"] / PS == pytest.approx(uis(settings["trimmed"], extra["trimmed"]), abs=0.02)
    assert c["trimmed"]["pwd"] / PS == pytest.approx([1.2] * 4, abs=0.02)
    # 1010 puts 1s in slots 0 and 2: those read wider by the pwd
    assert (c["trimmed"]["ui_1010"] - c["trimmed"]["ui"]) / PS == pytest.approx([1.2, -1.2, 1.2, -1.2], abs=0.02)
    spacing = c["spacing_error"] / PS
    assert spacing.shape == (2, 4, 4)
    assert spacing[0, 0] == pytest.approx([-5, 5, 5, -5], abs=0.01)   # ph3 to ph0, ph0-ph1, ph1-ph2, ph2-ph3
    assert spacing[1, 3] == pytest.approx([-5, 5, 5, -5], abs=0.01)


def test_check_figures_negative_pwd_reads_negative():
    tables = table_rows()
    t, w, settings = check_waves((0.0,) * 4, {}, -0.8 * PS, tables)
    c = trim.check_figures(t, w, VDD, tables, settings["untrimmed"], settings["trimmed"])
    assert c["untrimmed"]["pwd"] / PS == pytest.approx([-0.8] * 4, abs=0.02)
    assert c["untrimmed"]["ui"] / PS == pytest.approx([47, 51, 51, 51], abs=0.02)   # tables k ps apart


def test_check_figures_missing_pad_edge_fails():
    tables = table_rows()
    # boundary 1 of the first trimmed read frame never crosses
    n = next(n for n, (name, _, role) in enumerate(trim.CHECK_PLAN) if name == "trimmed" and role == "read")
    t, w, settings = check_waves((0.0,) * 4, {}, 0.0, tables, drop=(n, 1))
    with pytest.raises(MeasureError):
        trim.check_figures(t, w, VDD, tables, settings["untrimmed"], settings["trimmed"])


def test_check_figures_short_run_fails():
    tables = table_rows()
    t, w, settings = check_waves((0.0,) * 4, {}, 0.0, tables)
    cut = t < t[-1] - 3 * trim.FRAME
    with pytest.raises(MeasureError):
        trim.check_figures(t[cut], {k: v[cut] for k, v in w.items()}, VDD, tables, settings["untrimmed"],
                           settings["trimmed"])


def test_unit_intervals_known_and_missing():
    b = {(0, 3): 160 * PS, (1, 0): 205 * PS, (1, 1): 257 * PS, (1, 2): 306 * PS, (1, 3): 360 * PS}
    assert trim.unit_intervals(b, 1) / PS == pytest.approx([45, 52, 49, 54])
    with pytest.raises(MeasureError):
        trim.unit_intervals({k: v for k, v in b.items() if k != (0, 3)}, 1)
    with pytest.raises(MeasureError):
        trim.unit_intervals({**b, (1, 1): 200 * PS}, 1)     # boundaries out of order


def test_spacing_errors_sign_of_a_late_phase():
    offsets = (0.0, 0.0, 3 * PS, 0.0)                     # ph2 late: ph1-ph2 wider, ph2-ph3 narrower
    t = grid(trim.rise_time(3, offsets) + 5 * trim.FRAME)
    w = {f"v(ck{k})": clock(t, k, offsets, 5) for k in range(4)}
    e = trim.spacing_errors(t, w, VDD, [1, 2]) / PS
    assert e[0, 0] == pytest.approx([0, 0, 3, -3], abs=0.01)
    assert e[1, 1] == pytest.approx([0, 0, 3, -3], abs=0.01)
    with pytest.raises(MeasureError):
        trim.spacing_errors(t, w, VDD, [8])


# ---- worst over runs

def test_worst_ui_error_both_orders():
    a = np.array([50, 51, 49, 50]) * PS
    b = np.array([47.5, 50, 52.5, 50]) * PS
    assert trim.worst_ui_error([a, b]) / PS == pytest.approx(2.5)
    assert trim.worst_ui_error([b, a]) / PS == pytest.approx(2.5)


@pytest.mark.parametrize("bad", [[], [np.array([50 * PS, np.nan])]])
def test_worst_ui_error_bad_input(bad):
    with pytest.raises(ValueError):
        trim.worst_ui_error(bad)


def test_least_spacing_error_is_the_smallest_runs_largest():
    one = np.array([[-5.0, 5.0, 4.0, -5.0]]) * PS
    two = np.array([[0.2, -4.8, 4.8, 0.0]]) * PS
    assert trim.least_spacing_error([one, two]) / PS == pytest.approx(4.8)
    assert trim.least_spacing_error([two, one]) / PS == pytest.approx(4.8)
    with pytest.raises(ValueError):
        trim.least_spacing_error([])
    with pytest.raises(ValueError):
        trim.least_spacing_error([np.array([np.nan])])


# ---- the logic's report

def outcome(name, codes=(66, 60, 50, 58), fail=0):
    return {"name": name, "codes": list(codes), "fail": fail, "noflip": 0, "converged": 1, "sweeps": 2,
            "words": 900, "model_ui_error_ps": 0.2}


def test_read_outcomes_known(tmp_path):
    path = tmp_path / "outcomes.json"
    path.write_text(json.dumps([outcome("a"), outcome("b", (4, 1, 2, 3), 1)]))
    found = trim.read_outcomes(path, ["b", "a"])
    assert found["b"]["codes"] == [4, 1, 2, 3] and found["b"]["fail"] == 1
    assert found["a"]["codes"] == [66, 60, 50, 58]


@pytest.mark.parametrize("items", [[outcome("a")], [outcome("a"), outcome("b", (1, 2, 3))],
                                   [outcome("a"), outcome("b", (1, 2, 3, 4, 5))],
                                   [outcome("a"), outcome("b", (1, 2, 3, 128))], [outcome("a"), outcome("b", fail=2)],
                                   [outcome("a"), dict(outcome("b"), codes="1 2 3 4")],
                                   [outcome("a"), {k: v for k, v in outcome("b").items() if k != "converged"}],
                                   [outcome("a"), dict(outcome("b"), converged=2)]])
def test_read_outcomes_missing_or_bad_run_fails(tmp_path, items):
    path = tmp_path / "outcomes.json"
    path.write_text(json.dumps(items))
    with pytest.raises(runner.BenchError):
        trim.read_outcomes(path, ["a", "b"])


def test_read_outcomes_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        trim.read_outcomes(tmp_path / "none.json", ["a"])
    (tmp_path / "bad.json").write_text("[{")
    with pytest.raises(runner.BenchError):
        trim.read_outcomes(tmp_path / "bad.json", ["a"])


# ---- decks

def test_decks_carry_every_device_but_the_dac_under_mismatch():
    tables = table_rows()
    sweep = trim.sweep_deck("slow", 0.665, "sweep.dat")
    check = trim.check_deck("slow", 0.665, OFFSETS, [64] * 4, [64, 60, 50, 58], tables[:, 64], "check.dat", 11)
    sweep_text, sweep_offsets = mismatch.apply(sweep, 1, nominal_devices=trim.LOAD_NOMINAL,
                                               seed_names=trim.SWEEP_SEED_NAMES)
    check_text, check_offsets = mismatch.apply(check, 1, nominal=trim.CHECK_NOMINAL, nominal_devices=trim.LOAD_NOMINAL,
                                               seed_names=trim.PAD_SEED_NAMES)
    # clkpre x4 (27 devices each), one size-8 load mux (32 stack and precharge devices; its two clamps nominal, one line each)
    assert len(sweep_offsets) == 4 * 27 + 32
    assert not any(p.startswith("xload.nlim") for p in sweep_offsets) and sweep_text.count("nfin=32 ") >= 2
    # clkpre x4, the main mux (clamps of 16 unit devices), the load mux's stacks, outsw (two sides of 32 unit
    # devices), both pads' term_leg (five switches each); the DAC nominal
    assert len(check_offsets) == 4 * 27 + (32 + 2 * 16) + 32 + 2 * 32 + 2 * 5
    assert sum(p.startswith("xmain.xmux.nlim") for p in check_offsets) == 2 * 16
    assert trim.CHECK_NOMINAL == ("idac",) and not any(".xdac" in p or p.startswith("xdac") for p in check_offsets)
    dac = check_text.split(".subckt idac ")[1].split(".ends idac")[0]
    assert "delvtrand" not in dac and "m=128" in dac
    # the same seed puts the same offsets on the clkpre in both runs
    clkpre = [p for p in sweep_offsets if p.startswith("xclkpath.xclk")]
    assert len(clkpre) == 4 * 27 and all(sweep_offsets[p] == check_offsets[p] for p in clkpre)
    # the pads' switches carry the offsets the seed's calibration put on them: its code is theirs
    from benches import termcal_run
    _, calibrated = mismatch.apply(termcal_run.dc_deck(corner="slow"), 1, seed_names=termcal_run.SEED_NAMES)
    pads = [p for p in check_offsets if p.startswith(("xterm_p.", "xterm_n."))]
    assert len(pads) == 10 and all(check_offsets[p] == calibrated[p] for p in pads)
    assert "xterm_p padp vss vss vdd vss vdd vdd vss term_leg" in check          # code 11 = 01011


def test_pad_decks_need_a_termination_code():
    tables = table_rows()
    with pytest.raises(TypeError):
        trim.check_deck("slow", 0.665, OFFSETS, [64] * 4, [64] * 4, tables[:, 64], "check.dat")
    with pytest.raises(ValueError):
        trim.check_deck("slow", 0.665, OFFSETS, [64] * 4, [64] * 4, tables[:, 64], "check.dat", 32)
    with pytest.raises(ValueError):
        trim.bench_lines("slow", 0.665, OFFSETS, 1e-9, trim.code_sources([[64] * 4], OFFSETS, 0.665),
                         trim.data_sources([[1, 0, 1, 0]], OFFSETS, tables[:, 64], 0.665))


def test_check_deck_rejects_a_phase_before_the_start():
    with pytest.raises(ValueError):
        trim.check_deck("slow", 0.665, (0.0, -120 * PS, 0, 0), [64] * 4, [64] * 4, table_rows()[:, 64], "c.dat", 9)


# ---- the logic on the sense model, in Icarus

def ideal_patterns(v_ppd=0.3, bias_v=0.0):
    from model import sense
    return {sense.pattern_name(p): {"bias_v": bias_v, "slope_v_per_s": v_ppd / 400e-12}
            for p in sense.calibration_patterns()}


def test_logic_finds_the_codes_that_cancel_known_errors(tmp_path):
    from model import sense
    tables = sense.linear_delay_tables(0.3 * PS)
    # ph2 3.6 ps late against ph0, ph1 3.6 ps early against ph3, ph1 + ph3 1.2 ps early against ph0 + ph2; the
    # loop keeps the four codes' sum (the start's 256), so needs that sum to 256 are the codes it lands on
    errors = sense.clock_errors_for_codes(tables, (60, 56, 72, 68))
    run = {"name": "known", "tables_s": tables.tolist(), "clock_errors_s": errors.tolist(),
           "patterns": ideal_patterns(), "offset_v": 2e-3, "noise_v": 0.0, "seed": 1}
    found = trim.run_logic([run], tmp_path)["known"]
    assert found["fail"] == 0
    assert np.abs(np.array(found["codes"]) - [60, 56, 72, 68]).max() <= 1


def test_logic_follows_a_measured_pattern_bias(tmp_path):
    """A pad-level offset that only the measured patterns carry: 1100 and its inverse read 1.5 mV apart, as a
    boundary 1 late by 1 ps at the pad does (D = 2 ps); the loop moves b1 - b3 back by about 1 ps (ph1 earlier,
    ph3 later)."""
    from model import sense
    tables = sense.linear_delay_tables(0.3 * PS)
    patterns = ideal_patterns()
    patterns["1100"]["bias_v"], patterns["0011"]["bias_v"] = 1.5e-3, -1.5e-3
    run = {"name": "bias", "tables_s": tables.tolist(), "clock_errors_s": [0.0] * 4, "patterns": patterns,
           "offset_v": 2e-3, "noise_v": 0.0, "seed": 1}
    codes = trim.run_logic([run], tmp_path)["bias"]["codes"]
    assert codes[1] < 64 and codes[3] > 64
    assert abs((codes[3] - codes[1]) * 0.3 - 1.0) <= 0.45


def test_logic_run_without_measured_patterns_fails(tmp_path):
    """The bench's sense model is the transistors' pattern averages: a run without them is refused, never
    read as ideal rectangles."""
    from model import sense
    tables = sense.linear_delay_tables(0.3 * PS)
    run = {"name": "rectangles", "tables_s": tables.tolist(), "clock_errors_s": [0.0] * 4, "v_ppd": 0.3,
           "pwd_s": 0.0, "offset_v": 2e-3, "noise_v": 0.0, "seed": 1}
    with pytest.raises(runner.BenchError):
        trim.run_logic([run], tmp_path)


def test_logic_with_no_run_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        trim.run_logic([], tmp_path)


def test_logic_case_that_fails_is_a_bench_error(tmp_path):
    from model import sense
    tables = sense.linear_delay_tables(0.3 * PS)
    # not monotonic: the case's sense model refuses it, so the case fails
    tables[1, 10] = tables[1, 12]
    run = {"name": "bad", "tables_s": tables.tolist(), "clock_errors_s": [0.0] * 4, "patterns": ideal_patterns(),
           "offset_v": 2e-3, "noise_v": 0.0, "seed": 1}
    with pytest.raises(runner.BenchError):
        trim.run_logic([run], tmp_path)


def test_logic_run_without_its_noise_fails(tmp_path):
    """A run that names no comparator noise is refused, never read as a noiseless comparator."""
    from model import sense
    run = {"name": "quiet", "tables_s": sense.linear_delay_tables(0.3 * PS).tolist(), "clock_errors_s": [0.0] * 4,
           "patterns": ideal_patterns(), "offset_v": 2e-3, "seed": 1}
    with pytest.raises(runner.BenchError):
        trim.run_logic([run], tmp_path)


class Noise:
    def __init__(self, total_v, az_offset_v):
        self.total_v, self.az_offset_v = total_v, az_offset_v


def test_trim_comparator_known_answers():
    from benches import corner_run
    quiet = corner_run.trim_comparator(Noise(1.4e-3, 0.0), 3)
    assert quiet == {"offset_v": pytest.approx(2e-3), "noise_v": pytest.approx(1.4e-3), "seed": 3}
    draw = np.random.default_rng(3).standard_normal()
    noisy = corner_run.trim_comparator(Noise(1.4e-3, 1.3e-3), 3)
    assert noisy["offset_v"] == pytest.approx(2e-3 + 1.3e-3 * draw)
    assert corner_run.trim_comparator(Noise(1.4e-3, 1.3e-3), 4)["offset_v"] != noisy["offset_v"]
    assert corner_run.trim_comparator(Noise(1.4e-3, 1.3e-3), 3) == noisy        # a fixed seed repeats


@pytest.mark.parametrize("noise, seed", [(Noise(-1e-3, 0.0), 1), (Noise(1e-3, np.nan), 1), (None, 1),
                                         (Noise(1e-3, 1e-3), 0), (Noise(1e-3, 1e-3), True)])
def test_trim_comparator_bad_input_fails(noise, seed):
    from benches import corner_run
    with pytest.raises(ValueError):
        corner_run.trim_comparator(noise, seed)


def test_noise_seeds_differ_over_seeds_and_sets():
    seeds = [trim.noise_seed(s, i) for s in trim.SEEDS for i in range(len(trim.ERROR_SETS))]
    assert len(set(seeds)) == len(seeds) and min(seeds) >= 1


def test_sweep_step_is_finer_at_fast_alone():
    def step(corner):
        line = next(l for l in trim.sweep_deck(corner, 0.7, "sweep.dat").splitlines() if l.startswith("tran "))
        return float(line.split()[-1])
    assert step("fast") == pytest.approx(1e-12) and step("slow") == pytest.approx(2e-12)
    assert step("tt") == pytest.approx(2e-12) and step("slow_lowr") == pytest.approx(2e-12)
