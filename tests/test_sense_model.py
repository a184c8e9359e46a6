"""Known-answer and bad-input tests of model/sense.py (phase-trim sense path)."""
import numpy as np
import pytest

from model import sense
from model.sense import SenseError

PS = 1e-12
MV = 1e-3
STEP = 0.3 * PS
# trim words written out literally, nibble f = frame f, bit s of a nibble = slot s (bit 0 first in time)
K1_EVEN, K1_ODD = 0x2B2B2, 0xB2B2B          # interval 1: A = 0010 (slot 1 high), B = 1011 (slot 2 low)
K2_EVEN, K2_ODD = 0x47474, 0x74747          # interval 2: A = 0100, B = 0111
K2_INV_EVEN, K2_INV_ODD = 0xB8B8B, 0x8B8B8  # interval 2 inverted: A = 1011, B = 1000


def clocks(ph1=0.0, ph2=0.0, ph3=0.0, step=STEP, ph0=0.0):
    return sense.PhaseClocks(sense.linear_delay_tables(step), np.array([ph0, ph1, ph2, ph3]) * PS)


CENTRE = (64, 64, 64, 64)


def two_word_mean(even, odd, ui_s, v_ppd=0.3, pwd_s=0.0):
    """Mean pad voltage over the two-word cycle, with the edges between the words counted."""
    last_odd = (odd >> 19) & 1
    last_even = (even >> 19) & 1
    area = sense.word_area(even, ui_s, v_ppd, pwd_s, last_odd) + sense.word_area(odd, ui_s, v_ppd, pwd_s, last_even)
    return area / (2 * sense.WORD_S)


def test_sensitivity_is_0p75_mv_per_ps_at_300_mvppd():
    assert sense.sensitivity(0.3) * PS / MV == pytest.approx(0.75, rel=1e-12)
    assert sense.sensitivity(0.6) == pytest.approx(2 * sense.sensitivity(0.3), rel=1e-12)


@pytest.mark.parametrize("bad", [None, 0.0, -0.3, float("nan"), float("inf"), "x", True])
def test_sensitivity_rejects_bad_swing(bad):
    with pytest.raises(SenseError):
        sense.sensitivity(bad)


def test_late_ph2_lengthens_ui2_and_shortens_ui3():
    ui = clocks(ph2=5.0).unit_intervals_s(CENTRE) / PS
    assert ui == pytest.approx([50.0, 50.0, 55.0, 45.0], abs=1e-9)


def test_late_ph3_wraps_into_ui0():
    ui = clocks(ph3=2.0).unit_intervals_s(CENTRE) / PS
    assert ui == pytest.approx([48.0, 50.0, 50.0, 52.0], abs=1e-9)


def test_larger_code_delays_its_phase_only():
    ui = clocks().unit_intervals_s((64, 66, 64, 64)) / PS  # ph1 two codes later: UI1 +0.6 ps, UI2 -0.6 ps
    assert ui == pytest.approx([50.0, 50.6, 49.4, 50.0], abs=1e-9)
    ui = clocks().unit_intervals_s((61, 64, 64, 64)) / PS  # ph0 three codes earlier: UI0 -0.9 ps, UI1 +0.9 ps
    assert ui == pytest.approx([49.1, 50.9, 50.0, 50.0], abs=1e-9)


def test_codes_and_errors_of_ph0_enter_as_the_other_phases_do():
    # ph0 1.2 ps late, taken out by code0 60 (4 codes earlier): every UI 50 ps; ph0 late alone shortens UI1
    assert clocks(ph0=1.2).ui_errors_ps((60, 64, 64, 64)) == pytest.approx(np.zeros(4), abs=1e-9)
    assert clocks(ph0=1.2).unit_intervals_s(CENTRE) / PS == pytest.approx([51.2, 48.8, 50.0, 50.0], abs=1e-9)
    # the four boundaries' common delay moves no UI
    assert clocks().unit_intervals_s((70, 70, 70, 70)) == pytest.approx(clocks().unit_intervals_s(CENTRE), abs=1e-18)


def test_ui_errors_in_ps_and_codes_that_cancel_the_clock_errors():
    tables = sense.linear_delay_tables(STEP)
    errors = sense.clock_errors_for_codes(tables, (70, 1, 39, 64))
    assert errors / PS == pytest.approx([-6 * 0.3, 63 * 0.3, 25 * 0.3, 0.0], abs=1e-9)
    phases = sense.PhaseClocks(tables, errors)
    assert phases.ui_errors_ps((70, 1, 39, 64)) == pytest.approx(np.zeros(4), abs=1e-9)
    assert phases.ui_errors_ps(CENTRE) == pytest.approx([1.8, 18.9 + 1.8, 18.9 - 7.5, 7.5], abs=1e-9)


@pytest.mark.parametrize("tables", [
    None,
    np.zeros((4, 128)),                                      # flat: not monotonic
    sense.linear_delay_tables(STEP)[:, ::-1],                # falling with the code
    sense.linear_delay_tables(STEP)[:3],                     # a phase missing
    np.full((4, 128), np.nan),
    [["a"] * 128] * 4,
])
def test_bad_delay_tables_raise(tables):
    with pytest.raises(SenseError):
        sense.PhaseClocks(tables, np.zeros(4))


@pytest.mark.parametrize("codes", [None, (64, 64, 64), (64, 64, 64, 64, 64), (64, 64, 64, 128), (-1, 64, 64, 64),
                                   (64, 64.5, 64, 64), (64, "64", 64, 64), (True, 64, 64, 64)])
def test_bad_codes_raise(codes):
    with pytest.raises(SenseError):
        clocks().unit_intervals_s(codes)


def test_bad_clock_errors_raise():
    with pytest.raises(SenseError):
        sense.PhaseClocks(sense.linear_delay_tables(STEP), [0.0, 1e-12, np.nan, 0.0])
    with pytest.raises(SenseError):
        sense.PhaseClocks(sense.linear_delay_tables(STEP), [0.0, 1e-12])


def test_trim_pattern_average_is_v_times_ui_difference_over_400_ps():
    ui = np.array([50.0, 55.0, 45.0, 50.0]) * PS             # UI1 - UI2 = +10 ps
    assert two_word_mean(K1_EVEN, K1_ODD, ui) / MV == pytest.approx(7.5, rel=1e-9)
    swapped = np.array([50.0, 45.0, 55.0, 50.0]) * PS        # the other sign
    assert two_word_mean(K1_EVEN, K1_ODD, swapped) / MV == pytest.approx(-7.5, rel=1e-9)


def test_pulse_width_distortion_has_one_sign_in_both_patterns():
    # interval 2 has two runs of 1s per two frames: +V 2w / 400 ps, normal and inverted alike
    ui = np.full(4, 50.0) * PS
    normal = two_word_mean(K2_EVEN, K2_ODD, ui, pwd_s=1 * PS)
    inverted = two_word_mean(K2_INV_EVEN, K2_INV_ODD, ui, pwd_s=1 * PS)
    assert normal / MV == pytest.approx(1.5, rel=1e-9)
    assert inverted / MV == pytest.approx(1.5, rel=1e-9)
    assert two_word_mean(K2_EVEN, K2_ODD, ui, pwd_s=-1 * PS) / MV == pytest.approx(-1.5, rel=1e-9)


@pytest.mark.parametrize("word", [None, -1, 1 << 20, 3.0, "0x2b2b2", True])
def test_bad_words_raise(word):
    with pytest.raises(SenseError):
        sense.word_area(word, np.full(4, 50 * PS), 0.3)


@pytest.mark.parametrize("ui", [None, np.full(3, 50 * PS), np.array([50, 50, -50, 50]) * PS,
                                np.array([50, np.nan, 50, 50]) * PS])
def test_bad_uis_raise(ui):
    with pytest.raises(SenseError):
        sense.word_area(K1_EVEN, ui, 0.3)


def test_averager_step_response_is_three_pole():
    averager = sense.Averager(tau_s=3e-9)
    out = [averager.step(1.0) for _ in range(9)]
    for n in (3, 9):                                         # t / tau = 1 and 3
        u = n * 1e-9 / 3e-9
        assert out[n - 1] == pytest.approx(1 - np.exp(-u) * (1 + u + u * u / 2), rel=1e-9)


def test_averager_removes_the_two_word_ripple():
    averager = sense.Averager()
    for n in range(60):
        out = averager.step(15 * MV if n % 2 else -15 * MV)  # +-15 mV per-word ripple of a trim pattern
    assert abs(out) < 0.03 * MV


def test_bad_averager_raises():
    for kwargs in ({"tau_s": 0.0}, {"tau_s": None}, {"sections": 0}, {"sections": 2.5}):
        with pytest.raises(SenseError):
            sense.Averager(**kwargs)
    with pytest.raises(SenseError):
        sense.Averager().step(float("nan"))


def settled_path(v_avg, **kwargs):
    path = sense.SensePath(clocks(), **kwargs)
    path.averager.state_v[:] = v_avg
    return path


def test_swap_inverts_the_signal_but_not_the_offset():
    assert settled_path(1 * MV).decide(0) and not settled_path(1 * MV).decide(1)
    assert settled_path(-1 * MV).decide(1) and not settled_path(-1 * MV).decide(0)
    # offset 2 mV beats -1 mV either way: both decisions 1, so the straight/swapped midpoint removes it
    assert settled_path(-1 * MV, offset_v=2 * MV).decide(0) and settled_path(-1 * MV, offset_v=2 * MV).decide(1)
    # a bias of 2 mV before the swap looks like signal: straight 1, swapped 0
    assert settled_path(-1 * MV, bias_v=2 * MV).decide(0) and not settled_path(-1 * MV, bias_v=2 * MV).decide(1)


def test_noise_is_gaussian_and_seeded():
    path = settled_path(0.0, offset_v=0.5 * MV, noise_v=1 * MV, seed=3)
    ones = np.mean([path.decide(0) for _ in range(4000)])
    assert ones == pytest.approx(0.691, abs=0.025)           # P(N(0.5, 1) > 0)
    first, again = settled_path(0.0, noise_v=1 * MV, seed=7), settled_path(0.0, noise_v=1 * MV, seed=7)
    assert [first.decide(0) for _ in range(50)] == [again.decide(0) for _ in range(50)]


def test_path_settles_to_the_ui_difference_on_the_real_pattern():
    path = sense.SensePath(clocks(ph1=5.0))                  # UI1 55 ps, UI2 45 ps at the centre codes
    for n in range(40):
        path.step_word(K1_ODD if n % 2 else K1_EVEN, CENTRE)
    assert path.averager.output_v / MV == pytest.approx(7.5, abs=0.05)


@pytest.mark.parametrize("kwargs", [{"v_ppd": 0.0}, {"noise_v": -1e-3}, {"offset_v": None}, {"pwd_s": "1ps"}])
def test_bad_sense_settings_raise(kwargs):
    with pytest.raises(SenseError):
        sense.SensePath(clocks(), **kwargs)


def test_bad_swap_and_missing_clocks_raise():
    with pytest.raises(SenseError):
        settled_path(0.0).decide(2)
    with pytest.raises(SenseError):
        sense.SensePath(None)


# ---- calibration patterns and the measured sense path

def test_pattern_words_and_their_frames():
    assert sense.pattern_word((0, 1, 1, 0)) == 0x66666
    assert sense.word_pattern(0x66666) == (0, 1, 1, 0)
    assert sense.word_pattern(sense.pattern_word((1, 1, 0, 0))) == (1, 1, 0, 0)
    with pytest.raises(sense.SenseError):
        sense.word_pattern(0x66667)              # one frame differs
    with pytest.raises(sense.SenseError):
        sense.pattern_word((0, 1, 2, 0))


def test_interval_difference_known_and_signs():
    ui = np.array([51, 49, 50, 50]) * 1e-12
    assert sense.interval_difference_s((1, 1, 0, 0), ui) == pytest.approx(0.0)
    assert sense.interval_difference_s((1, 0, 1, 0), ui) == pytest.approx(2e-12)
    assert sense.interval_difference_s((0, 1, 0, 1), ui) == pytest.approx(-2e-12)
    assert sense.interval_difference_s((0, 1, 1, 0), ui) == pytest.approx(-2e-12)


def test_measured_path_with_ideal_readings_equals_the_rectangles():
    tables = sense.linear_delay_tables(0.3e-12)
    clocks = sense.PhaseClocks(tables, np.array([0, 1.5, -2, 0.5]) * 1e-12)
    ideal = {sense.pattern_name(p): {"bias_v": 0.0, "slope_v_per_s": 0.3 / 400e-12}
             for p in sense.calibration_patterns()}
    measured = sense.MeasuredSensePath(clocks, sense.MeasuredPatterns(ideal))
    rectangles = sense.SensePath(clocks, v_ppd=0.3)
    for slots in sense.calibration_patterns():
        word = sense.pattern_word(slots)
        for _ in range(40):
            a, b = measured.step_word(word, (66, 60, 70, 64)), rectangles.step_word(word, (66, 60, 70, 64))
        assert a == pytest.approx(b, abs=1e-7)


def test_measured_path_carries_its_bias_and_refuses_other_words():
    tables = sense.linear_delay_tables(0.3e-12)
    clocks = sense.PhaseClocks(tables, np.zeros(4))
    readings = {"1100": {"bias_v": 1.5e-3, "slope_v_per_s": 0.75e9}}
    path = sense.MeasuredSensePath(clocks, sense.MeasuredPatterns(readings))
    for _ in range(60):
        v = path.step_word(sense.pattern_word((1, 1, 0, 0)), CENTRE)
    assert v == pytest.approx(1.5e-3, rel=1e-3)
    with pytest.raises(sense.SenseError):
        path.step_word(sense.pattern_word((0, 0, 1, 1)), CENTRE)           # not measured
    with pytest.raises(sense.SenseError):
        path.step_word(0x12345, CENTRE)                                   # not a pattern word


@pytest.mark.parametrize("bad", [{}, None, {"110": {"bias_v": 0, "slope_v_per_s": 1e9}},
                                 {"1100": {"bias_v": 0}}, {"1100": {"bias_v": 0, "slope_v_per_s": -1e9}},
                                 {"1100": {"bias_v": float("nan"), "slope_v_per_s": 1e9}}])
def test_measured_patterns_bad_readings(bad):
    with pytest.raises(sense.SenseError):
        sense.MeasuredPatterns(bad)
