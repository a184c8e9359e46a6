"""Known-answer and bad-input tests of the figure code in benches/sense.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import sense
from benches.sense import SenseBenchError

RATE = 0.3e-3 / 1e-9


def ramp_record(offset, lag, span=3e-3, rate=RATE, t0=8e-9, period=1e-9):
    """Decisions of an ideal comparator behind a pure delay `lag` (s) on the pad ramp, threshold `offset`."""
    ramp = sense.ramp_points(-span, span, rate, t0)
    tr, vr = [p[0] for p in ramp], [p[1] for p in ramp]
    t = np.arange(t0, ramp[-1][0], period)
    return t, np.interp(t - lag, tr, vr) > offset, tr, vr


def test_ramp_points_known_answer():
    pts = sense.ramp_points(-3e-3, 3e-3, RATE, 8e-9)
    assert pts == [(0.0, -3e-3), (8e-9, -3e-3), (pytest.approx(28e-9), pytest.approx(3e-3)),
                   (pytest.approx(48e-9), pytest.approx(-3e-3))]


@pytest.mark.parametrize("offset", [0.9e-3, -1.2e-3, 0.0])
def test_ramp_flips_cancel_the_lag(offset):
    t, d, tr, vr = ramp_record(offset, lag=4e-9)     # 4 ns of averager delay: 1.2 mV on the ramp
    up, down, t_up, t_down = sense.ramp_flips(t, d, tr, vr)
    assert 0.5 * (up + down) == pytest.approx(offset, abs=0.16e-3)   # within half a decision step
    assert 0.5 * (up - down) == pytest.approx(1.2e-3, abs=0.16e-3)   # the lag shows as the flips' spread
    assert t_up < t_down


def test_ramp_flips_sign_of_the_offset():
    up_hi, down_hi, *_ = sense.ramp_flips(*ramp_record(1.5e-3, 0.0))
    up_lo, down_lo, *_ = sense.ramp_flips(*ramp_record(-1.5e-3, 0.0))
    assert 0.5 * (up_hi + down_hi) > 1e-3 and 0.5 * (up_lo + down_lo) < -1e-3


def test_ramp_flips_offset_beyond_the_ramp_is_its_own_error():
    with pytest.raises(sense.BeyondRamp):
        sense.ramp_flips(*ramp_record(3.5e-3, 0.0))          # never flips
    with pytest.raises(sense.BeyondRamp):
        sense.ramp_flips(*ramp_record(-3.5e-3, 0.0))         # high from the start


def test_ramp_flips_garbled_inputs_fail():
    t, d, tr, vr = ramp_record(0.0, 0.0)
    noisy = d.copy()
    i = int(np.argmax(d))
    noisy[i + 1] = False                                     # a second flip on the way up
    with pytest.raises(SenseBenchError) as err:
        sense.ramp_flips(t, noisy, tr, vr)
    assert not isinstance(err.value, sense.BeyondRamp)
    with pytest.raises(SenseBenchError):
        sense.ramp_flips(t, d.astype(float), tr, vr)         # not booleans
    with pytest.raises(SenseBenchError):
        sense.ramp_flips(t[:-1], d, tr, vr)                  # lengths differ
    with pytest.raises(SenseBenchError):
        sense.ramp_flips(t, d, tr[:2], vr[:2])               # no ramp
    bad = t.copy()
    bad[3] = np.nan
    with pytest.raises(SenseBenchError):
        sense.ramp_flips(bad, d, tr, vr)


def test_stage_gains_known_answer():
    t = np.linspace(0, 20e-9, 2001)
    v_pad = RATE * t
    diffs = [0.98 * v_pad, 5 * 0.98 * v_pad + 0.01, 25 * v_pad - 0.02]
    g = sense.stage_gains(t, diffs, 15e-9, 2e-9, RATE)
    assert g == pytest.approx([0.98, 4.9, 25.0], rel=1e-6)


def test_stage_gains_inverted_or_short_record_fails():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(SenseBenchError):
        sense.stage_gains(t, [-RATE * t], 15e-9, 2e-9, RATE)          # a sign inversion in the chain
    with pytest.raises(SenseBenchError):
        sense.stage_gains(t, [RATE * t], 1e-9, 2e-9, RATE)            # window before the record
    with pytest.raises(SenseBenchError):
        sense.stage_gains(t, [RATE * t[:-1]], 15e-9, 2e-9, RATE)      # garbled vector


def test_worst_offsets_both_orders():
    a = {1: (0.3e-3, 1e-3, 0.1e-3, 1e-11), 2: (-0.6e-3, 1e-3, 0.05e-3, 1e-11), 3: (0.1e-3, 1e-3, 0.7e-3, 1e-11)}
    b = dict(reversed(list(a.items())))
    for r in (a, b):
        early, late = sense.worst_offsets(r)
        assert early == pytest.approx(0.6e-3)          # seed 2's sign does not hide it
        assert late == pytest.approx(0.8e-3)           # seed 3: small offset, large drift


def test_hold_drift_referred_by_each_gain():
    assert sense.hold_drift([1e-6, -5e-6, 25e-3, 0.15], [1.0, 5.0, 25.0, 125.0]) == pytest.approx(2.202e-3)
    with pytest.raises(SenseBenchError):
        sense.hold_drift([1e-6, 2e-6], [1.0, -5.0])                   # an inverted stage
    with pytest.raises(SenseBenchError):
        sense.hold_drift([np.nan], [1.0])
    with pytest.raises(SenseBenchError):
        sense.hold_drift([1e-6], [1.0, 2.0])


def test_worst_offsets_beyond_ramp_seed_counts():
    r = {1: (0.1e-3, 1e-3, 0.1e-3, 1e-11), 2: (3e-3, np.nan, 0.0, 1e-11)}
    assert sense.worst_offsets(r) == (pytest.approx(3e-3), pytest.approx(3e-3))


@pytest.mark.parametrize("bad", [{}, {1: (np.nan, 0.0, 0.0, 1e-11)}, {1: (0.0, 0.0, -1e-3, 1e-11)}, {1: (0.0,)}])
def test_worst_offsets_bad_input(bad):
    with pytest.raises(SenseBenchError):
        sense.worst_offsets(bad)


def pad_wave(d, v_ppd=0.3, offset=0.0, frames=12, edge=15e-12, step=1e-12, t0=37e-12):
    """Pad difference of a frame-periodic duty pattern: high for (200 ps + d) / 2 of each 200 ps frame, linear
    edges of `edge`, swing v_ppd, plus a constant offset; mean v_ppd d / 400 ps + offset."""
    t = np.arange(0, frames * 200e-12, step)
    high = (200e-12 + d) / 2
    phase = (t - t0) % 200e-12
    rise = np.clip((phase + edge / 2) / edge, 0, 1) - np.clip((phase - high + edge / 2) / edge, 0, 1)
    back = np.clip((phase - 200e-12 + edge / 2) / edge, 0, 1)   # the next frame's rising edge starts before it
    level = np.clip(rise + back, 0, 1)
    return t, v_ppd * (level - 0.5) + offset


@pytest.mark.parametrize("d", [10e-12, -10e-12, 3e-12])
def test_pad_intervals_known_d_and_mean(d):
    t, v = pad_wave(d)
    got_d, mean = sense.pad_intervals(t, v, 0.3e-9, 2.3e-9)
    assert got_d == pytest.approx(d, abs=0.02e-12)                  # a swapped sign or a factor 2 misses
    assert mean == pytest.approx(0.3 * d / 400e-12, abs=2e-6)       # 0.75 mV/ps at 300 mVppd


def test_pad_intervals_offset_moves_the_crossings_not_the_sign():
    t, v = pad_wave(0.0, offset=0.015)                              # 10% of the half swing: crossings move
    d, mean = sense.pad_intervals(t, v, 0.3e-9, 2.3e-9)
    assert d == pytest.approx(4 * 0.015 / 0.3 * 15e-12, rel=1e-2)   # each crossing 0.75 ps out: D +3 ps
    assert mean == pytest.approx(0.015, abs=2e-6)


def test_pad_intervals_garbled_or_short_fails():
    t, v = pad_wave(5e-12)
    with pytest.raises(SenseBenchError):
        sense.pad_intervals(t, v, 0.3e-9, 0.5e-9)                   # under two whole periods
    bad = v.copy()
    bad[700] = np.nan
    with pytest.raises(SenseBenchError):
        sense.pad_intervals(t, bad, 0.3e-9, 2.3e-9)
    with pytest.raises(SenseBenchError):
        sense.pad_intervals(t[:-1], v, 0.3e-9, 2.3e-9)
    glitch = v.copy()
    glitch[(t > 0.88e-9) & (t < 0.89e-9)] = -0.15                  # a dip through zero inside a high slot
    with pytest.raises(SenseBenchError):
        sense.pad_intervals(t, glitch, 0.3e-9, 2.3e-9)
    with pytest.raises(SenseBenchError):
        sense.pad_intervals(t, np.full_like(t, 0.1), 0.3e-9, 2.3e-9)   # no crossing at all


def test_window_mean_known_answer_and_bad_window():
    t = np.linspace(0, 10e-9, 1001)
    assert sense.window_mean(t, 2 * t / 1e-9, 2e-9, 4e-9) == pytest.approx(6.0)
    for lo, hi in ((-1e-9, 2e-9), (5e-9, 11e-9), (4e-9, 2e-9)):
        with pytest.raises(SenseBenchError):
            sense.window_mean(t, t, lo, hi)
    with pytest.raises(SenseBenchError):
        sense.window_mean(t, t[:-1], 1e-9, 2e-9)


def test_settled_change_solves_the_start():
    settled, start, s = 15.8e-3, 15e-3, 0.7
    read = start * (1 - s) + settled * s                             # a linear averager started at `start`
    assert sense.settled_change(read, start, s) == pytest.approx(settled, rel=1e-12)
    assert sense.settled_change(-read, -start, s) == pytest.approx(-settled, rel=1e-12)
    assert sense.settled_change(read, start, 1.0) == pytest.approx(read)
    for bad in (0.1, 1.2, np.nan):
        with pytest.raises(SenseBenchError):
            sense.settled_change(read, start, bad)


def test_transistor_slope_known_answer_both_orders_and_bad_input():
    a, b = 8.0e-3, -7.9e-3
    assert sense.transistor_slope(a, b, 10e-12, -10e-12) == pytest.approx(15.9e-3 / 20e-12)
    assert sense.transistor_slope(b, a, -10e-12, 10e-12) == pytest.approx(15.9e-3 / 20e-12)
    assert sense.transistor_slope(a, b, -10e-12, 10e-12) < 0                 # D's sign swapped shows
    for args in ((np.nan, b, 10e-12, -10e-12), (a, b, 1e-12, 0.0), (a, b, 10e-12, np.inf)):
        with pytest.raises(SenseBenchError):
            sense.transistor_slope(*args)


def test_sensitivity_deck_starts_the_averager_and_shifts_ph2():
    deck, start = sense.sensitivity_deck("tt", 0.7, 5e-12, "s.dat", 4)
    assert start == pytest.approx(7.5e-3)                             # 0.75 mV/ps x D = +10 ps
    assert "xavg padp padn avgp avgn 0 rcavg" in deck
    assert "v(avgp)=0.6287500" in deck and "v(avgn)=0.6212500" in deck
    for cell in sense.OUTPUT_CELLS + ["rcavg"]:
        assert f"/{cell}.sp" in deck
    assert "xterm_n padn vdd vdd vss vdd vdd vdd vss term_leg" in deck              # code 4: leg 2 on
    _, start = sense.sensitivity_deck("tt", 0.7, -5e-12, "s.dat", 4)
    assert start == pytest.approx(-7.5e-3)


def test_clock_lines_run_from_before_zero():
    lines = [f"bclk{k} clksrc{k} 0 v=0" for k in range(4)] + ["other"]
    out = sense.clock_lines(lines, 0.7, (0.0,) * 4, 1e-9)
    firsts = [float(line.split("pwl(time, ")[1].split(",")[1]) for line in out[:4]]
    assert firsts[1] == pytest.approx(0.7) and firsts[2] == pytest.approx(0.7)   # ph1, ph2 high at t = 0
    assert firsts[0] == pytest.approx(0.0) and firsts[3] == pytest.approx(0.0)
    with pytest.raises(SenseBenchError):
        sense.clock_lines(lines[1:], 0.7, (0.0,) * 4, 1e-9)


def test_decisions_sample_after_each_edge():
    t = np.linspace(0, 10e-9, 10001)
    cmp_v = np.where((t % 2e-9) > 1e-9, 0.7, 0.0)               # high in the second half of each 2 ns
    edges, dec = sense.decisions(t, cmp_v, 0.7, 0.5e-9, 9e-9)
    assert edges[0] == pytest.approx(0.5e-9)
    assert list(dec[:4]) == [True, False, True, False]          # 0.5 + 0.8 = 1.3 ns: high; 2.3 ns: low


def test_trim_constants_match_the_rtl():
    import re
    root = Path(__file__).resolve().parent.parent / "rtl"
    regs = (root / "tx_regs.sv").read_text()
    loop = (root / "trim_loop.sv").read_text()
    assert int(re.search(r"az_words <= 16'd(\d+);", regs).group(1)) == sense.AZ_WORDS
    assert int(re.search(r"settle_words <= 8'd(\d+);", regs).group(1)) == sense.SETTLE_WORDS
    assert int(re.search(r"CMP_HIGH = 3'd(\d+);", loop).group(1)) == sense.CMP_HIGH_WORDS
    assert int(re.search(r"CMP_PERIOD = 3'd(\d+);", loop).group(1)) == sense.CMP_PERIOD_WORDS


def trim_record(straight, swapped, lag=0.0):
    """cmp_out of an ideal comparator behind a delay `lag` in the trim-like run: high when the pad differential
    exceeds `straight`; with swap high its answer inverted, so high when the differential is below `swapped`."""
    t_az, sections, t_stop = sense.trim_schedule()
    tr = [0.0] + [p[0] for _, _, r in sections for p in r[1:]]
    vr = [-sense.TRIM_SPAN] + [p[1] for _, _, r in sections for p in r[1:]]
    t = np.arange(0, t_stop, 0.1e-9)
    v = np.interp(t - lag, tr, vr)
    swap = t >= sections[1][1] - sense.SETTLE_WORDS * sense.WORD_S
    return t, np.where(swap, v < swapped, v > straight) * 0.7


@pytest.mark.parametrize("straight, swapped", [(0.6e-3, -0.4e-3), (-0.5e-3, 0.7e-3)])
def test_trim_offsets_known_answer(straight, swapped):
    t, cmp_v = trim_record(straight, swapped, lag=4e-9)            # the averager's delay cancels up and down
    got = sense.trim_offsets(t, cmp_v, 0.7)
    assert got[0] == pytest.approx(straight, abs=0.16e-3)
    assert got[1] == pytest.approx(swapped, abs=0.16e-3)


def test_trim_offsets_missing_flip_fails():
    t, cmp_v = trim_record(2e-3, -0.4e-3)                           # straight beyond the +-1.5 mV ramp
    with pytest.raises(sense.BeyondRamp):
        sense.trim_offsets(t, cmp_v, 0.7)
    with pytest.raises(SenseBenchError):
        sense.trim_offsets(t, np.full_like(t, 0.7), 0.7)           # stuck high


def test_trim_schedule_az_then_two_searches():
    t_az, sections, t_stop = sense.trim_schedule()
    assert t_az == pytest.approx(256e-9)
    assert sections[0][1] == pytest.approx(288e-9)                   # 32 settle words after auto-zero
    assert [swap for swap, _, _ in sections] == [0, 1]
    up = sections[0][2]
    assert up[2][0] - up[1][0] == pytest.approx(10 * 6e-9)           # 10 decisions of 0.3 mV to the peak
    assert t_stop == pytest.approx(sections[1][2][-1][0] + 32e-9)


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    """main's report from canned run results: figure names without the bench prefix, the worse hold counted."""
    runs = {1: (10e-12, 7.9e-3, 7.88e-3, 9.4e-3, 7.5e-3), -1: (-10e-12, -8.0e-3, -7.98e-3, -6.1e-3, -7.5e-3)}
    monkeypatch.setattr(sense, "sensitivity", lambda *a: (0.795e9, runs, 0.7, 0.99999, 0.78e9))
    monkeypatch.setattr(sense, "seed_offset", lambda c, v, s, w: (0.15e-3 * (-1) ** s, 1.2e-3, 0.8e-3, 1e-11,
                                                                  0.2e-3, 0.8e-3))
    monkeypatch.setattr(sense, "trim_offset", lambda *a: (0.15e-3, -0.15e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["sense.py", "--corner", "tt", "--trim-seeds", "4"])
    assert sense.main() == 0
    out = capsys.readouterr().out
    assert "sensitivity_mv_per_ps = 0.795" in out
    assert "offset_mv = 0.95" in out                                   # 0.15 + the worse hold, 0.8
    assert "midpoint +0.000 mV" in out
