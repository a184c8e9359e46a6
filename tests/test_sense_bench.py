"""Known-answer and bad-input tests of the figure code in benches/sense.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sense  # noqa: E402
from sense import SenseBenchError  # noqa: E402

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


def test_worst_offsets_beyond_ramp_seed_counts():
    r = {1: (0.1e-3, 1e-3, 0.1e-3, 1e-11), 2: (3e-3, np.nan, 0.0, 1e-11)}
    assert sense.worst_offsets(r) == (pytest.approx(3e-3), pytest.approx(3e-3))


@pytest.mark.parametrize("bad", [{}, {1: (np.nan, 0.0, 0.0, 1e-11)}, {1: (0.0, 0.0, -1e-3, 1e-11)}, {1: (0.0,)}])
def test_worst_offsets_bad_input(bad):
    with pytest.raises(SenseBenchError):
        sense.worst_offsets(bad)


def test_pattern_levels_area_and_sensitivity():
    """The pattern's mean is V (UI_k - UI_k+1) / 400 ps: 0.75 mV/ps at 300 mVppd, sign with delta."""
    for k in range(4):
        for delta in (1e-12, -2e-12):
            dur, lev = sense.pattern_levels(k, delta, 3)
            mean = 0.15 * np.dot(dur, lev) / np.sum(dur)          # +-150 mV levels
            assert mean == pytest.approx(0.3 * 2 * delta / 400e-12, rel=1e-9)
            assert np.sum(dur) == pytest.approx(3 * 400e-12)


def test_pattern_levels_frames():
    dur, lev = sense.pattern_levels(1, 1e-12, 1)
    assert lev == [-1, 1, -1, -1, 1, 1, -1, 1]                    # A: slot 1 alone high; B: slot 2 alone low
    assert dur[1] == pytest.approx(51e-12) and dur[2] == pytest.approx(49e-12)
    with pytest.raises(SenseBenchError):
        sense.pattern_levels(4, 1e-12, 1)
    with pytest.raises(SenseBenchError):
        sense.pattern_levels(1, 30e-12, 1)


def test_pattern_pwl_keeps_the_area():
    dur, lev = sense.pattern_levels(2, 1e-12, 2)
    pts = np.array(sense.pattern_pwl(dur, lev, 0.6, 0.075, 15e-12).split(), dtype=float).reshape(-1, 2)
    assert pts[0, 1] == pytest.approx(0.6)                       # the operating point sits at the mean
    assert np.all(np.diff(pts[:, 0]) > 0)
    t_end = np.sum(dur)
    t = np.append(pts[:, 0], t_end + 15e-12)
    v = np.append(pts[:, 1], pts[-1, 1])
    area = np.trapezoid(v - 0.6, t)
    assert area == pytest.approx(0.075 * np.dot(dur, lev), abs=0.075 * 16e-12)   # the start-up edge's share only


def test_averaged_slope_known_answer_and_bad_input():
    assert sense.averaged_slope(1.5e-3, -1.5e-3, 1e-12) == pytest.approx(0.75e-3 / 1e-12)
    assert sense.averaged_slope(-1.5e-3, 1.5e-3, 1e-12) < 0
    for args in ((np.nan, 0.0, 1e-12), (1e-3, -1e-3, 0.0), (1e-3, -1e-3, -1e-12)):
        with pytest.raises(SenseBenchError):
            sense.averaged_slope(*args)


def test_decisions_sample_after_each_edge():
    t = np.linspace(0, 10e-9, 10001)
    cmp_v = np.where((t % 2e-9) > 1e-9, 0.7, 0.0)               # high in the second half of each 2 ns
    edges, dec = sense.decisions(t, cmp_v, 0.7, 0.5e-9, 9e-9)
    assert edges[0] == pytest.approx(0.5e-9)
    assert list(dec[:4]) == [True, False, True, False]          # 0.5 + 0.8 = 1.3 ns: high; 2.3 ns: low
