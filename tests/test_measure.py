"""Known-answer and bad-input tests of txslice/measure.py."""
import numpy as np
import pytest

from txslice import measure
from txslice.measure import MeasureError

UI = 50e-12
AMP = 0.1    # single-ended swing of the synthetic differential eye, so the open eye is 0.2 V


def sine(freq=1e9, periods=3, step=1e-13):
    t = np.arange(0.0, periods / freq + step / 2, step)
    return t, np.sin(2 * np.pi * freq * t)


def nrz(bits, edge_jitter, rise=40e-12, step=0.5e-12, t_first=0.0):
    """Linear-edge NRZ, +-AMP, edge k at t_first + k*UI + edge_jitter[k]; edges never overlap."""
    bits = np.asarray(bits)
    t = np.arange(t_first - UI, t_first + (bits.size + 1) * UI + step / 2, step)
    v = np.full(t.size, AMP * (2 * bits[0] - 1))
    for k in range(1, bits.size):
        centre = t_first + k * UI + edge_jitter[k]
        v += (bits[k] - bits[k - 1]) * 2 * AMP * np.clip((t - centre) / rise + 0.5, 0.0, 1.0)
    return t, v


def jittered_eye(t_first=0.0, jitter=5e-12):
    # every edge early or late by jitter: the inner eye closes at +-jitter round each boundary
    bits = measure.prbs(7, 300)
    signs = 2 * measure.prbs(15, 300, seed=0x1234) - 1
    t, v = nrz(bits, jitter * signs, t_first=t_first)
    return t, v, bits


def stepped(levels):
    """Flat level over the middle 90% of each UI, linear between UIs."""
    n = len(levels)
    t = np.concatenate([[0.0], (np.arange(n)[:, None] + np.array([0.05, 0.95])[None, :]).ravel(), [n]]) * UI
    v = np.repeat(levels, 2)
    return t, np.concatenate([[v[0]], v, [v[-1]]])


BAD_WAVEFORMS = [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1j, 0.0]),
    (["0", "x", "2"], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
]


@pytest.mark.parametrize("t, v", BAD_WAVEFORMS)
def test_bad_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.sample(t, v, [0.5])
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, v, 0.7, 20e9, 0.0, 1.0)


def test_crossings_of_a_sine():
    freq = 1e9
    t, v = sine(freq)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    offset = np.arcsin(0.5) / (2 * np.pi * freq)    # 1/12 of a period
    np.testing.assert_allclose(rise, np.arange(3) / freq + offset, atol=1e-15)
    np.testing.assert_allclose(fall, np.arange(3) / freq + 0.5 / freq - offset, atol=1e-15)
    both = measure.crossings(t, v, 0.5, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])))


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    assert list(measure.crossings(t, [0, 1, 2, 1, 0], 1.0, "rise")) == [1.0]
    assert list(measure.crossings(t, [0, 1, 2, 1, 0], 1.0, "fall")) == [3.0]
    assert list(measure.crossings(t, [0, 1, 1, 1, 2], 1.0, "both")) == [1.0]


def test_crossings_requests_outside_the_data_raise():
    t, v = sine()
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 1.5)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(1, 0, t.size), 0.5, "rise")    # falls only
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, v, np.nan)


def test_edge_time_of_a_sine():
    freq = 1e9
    t, v = sine(freq)
    expected = 2 * np.arcsin(0.8) / (2 * np.pi * freq)    # -0.8 to 0.8 of a unit sine
    rise = measure.edge_time(t, v, -1.0, 1.0, "rise")
    fall = measure.edge_time(t, v, -1.0, 1.0, "fall")
    assert rise.size == 2 and fall.size == 3    # the rise at t=0 starts at 50%, so it's incomplete
    np.testing.assert_allclose(rise, expected, rtol=1e-6)
    np.testing.assert_allclose(fall, expected, rtol=1e-6)
    expected_2080 = 2 * np.arcsin(0.6) / (2 * np.pi * freq)
    np.testing.assert_allclose(measure.edge_time(t, v, -1, 1, "rise", (0.2, 0.8)), expected_2080, rtol=1e-6)


def test_edge_time_tells_rise_from_fall_and_ignores_ringing():
    # 0 -> 1 V ramp of 20 ps, ringing across 90% on top, then a 40 ps fall
    t = np.array([0, 10, 30, 35, 40, 45, 50, 100, 140, 200]) * 1e-12
    v = np.array([0, 0, 1.0, 0.85, 1.0, 0.85, 1.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(measure.edge_time(t, v, 0.0, 1.0, "rise"), [16e-12])
    np.testing.assert_allclose(measure.edge_time(t, v, 0.0, 1.0, "fall"), [32e-12])
    with pytest.raises(MeasureError):
        measure.edge_time(t, v, 1.0, 0.0)    # low and high swapped
    with pytest.raises(MeasureError):
        measure.edge_time(t, v, 0.0, 1.0, frac=(0.9, 0.1))
    with pytest.raises(MeasureError):
        measure.edge_time(t, v, 0.0, 2.0)    # never reaches 90% of 2 V


def test_sample_and_ui_levels():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 1.0, -1.0])
    np.testing.assert_allclose(measure.sample(t, v, [0.5, 2.0, 3.0]), [0.5, 0.0, -1.0])
    np.testing.assert_allclose(measure.sample(t, v, 0.25), [0.25])
    for times in ([3.5], [-0.1, 1.0], [], [np.nan], None):
        with pytest.raises(ValueError):
            measure.sample(t, v, times)

    levels = np.array([0.3, -0.2, 0.1, -0.4])
    t, v = stepped(levels)
    np.testing.assert_allclose(measure.ui_levels(t, v, 0.0, UI, 4), levels)
    ramp_t, ramp_v = np.array([0.0, 4 * UI]), np.array([0.0, 4.0])    # v counts UIs
    np.testing.assert_allclose(measure.ui_levels(ramp_t, ramp_v, UI, UI, 2, phase=0.2), [1.2, 2.2])
    with pytest.raises(MeasureError):
        measure.ui_levels(t, v, 0.0, UI, 5)    # fifth UI is past the data
    with pytest.raises(MeasureError):
        measure.ui_levels(t, v, 0.0, UI, 4, phase=1.5)
    with pytest.raises(MeasureError):
        measure.ui_levels(t, v, 0.0, -UI, 2)
    with pytest.raises(MeasureError):
        measure.ui_levels(t, v, 0.0, UI, 0)


@pytest.mark.parametrize("descending", [False, True])
def test_sample_on_an_even_grid_is_the_interpolation(descending):
    # a model grid (computed intervals) against np.interp's search, times in either order, ends included
    t = 1e-9 + np.arange(2001) * 0.78125e-12
    v = np.sin(2 * np.pi * t / 37e-12) + 0.3 * np.cos(2 * np.pi * t / 11e-12)
    times = np.concatenate([[t[0], t[-1], t[700]], np.random.default_rng(4).uniform(t[0], t[-1], 500)])
    if descending:
        times = times[::-1]
    np.testing.assert_allclose(measure.sample(t, v, times), np.interp(times, t, v), rtol=0, atol=1e-12)
    ramp = 3.0 * (t - t[0]) / (t[-1] - t[0])            # known answer: a ramp reads its own value
    np.testing.assert_allclose(measure.sample(t, ramp, [t[0], t[500] + 0.25 * 0.78125e-12, t[-1]]),
                               [0.0, 3.0 * (500.25 / 2000), 3.0], atol=1e-12)
    with pytest.raises(MeasureError):
        measure.sample(t, v, [t[-1] + 1e-15])


def test_sample_on_an_uneven_grid_searches():
    # one step half the others: the even-grid arithmetic would read 15.8 at 4.0 where the data give 16.25
    t = np.array([0.0, 1.0, 2.0, 2.5, 3.5, 4.5])
    v = np.array([0.0, 1.0, 2.0, 2.5, 3.5, 4.5]) ** 2
    np.testing.assert_allclose(measure.sample(t, v, [2.25, 4.0]), [5.125, 16.25])


def test_align_finds_latency_and_errors():
    sent = measure.prbs(7, 400)
    for latency in (0, 5, 12):
        decided = np.concatenate([np.ones(latency, dtype=int), sent])[:400]
        decided[[100, 200, 300]] ^= 1
        assert measure.align(sent, decided, 12) == (latency, 3, 400 - latency)


def test_align_inverted_polarity_shows_as_errors():
    sent = measure.prbs(7, 400)
    decided = 1 - np.concatenate([np.zeros(5, dtype=int), sent])[:400]
    latency, errors, compared = measure.align(sent, decided, 12)
    assert 0.35 < errors / compared < 0.55


def test_align_tie_goes_to_the_smaller_latency():
    sent = np.tile([0, 1], 50)
    decided = np.concatenate([[1, 1], sent])[:100]    # fits latency 2; latency 0 misses one bit
    assert measure.align(sent, decided, 4) == (2, 0, 98)
    assert measure.align(sent, sent, 4) == (0, 0, 100)    # 0, 2 and 4 all error-free


def test_align_bad_inputs_raise():
    sent = measure.prbs(7, 50)
    for decided in ([], None, [0, 1, 2], [0.5, 1.0], [0, np.nan, 1]):
        with pytest.raises(ValueError):
            measure.align(sent, decided, 4)
    with pytest.raises(MeasureError):
        measure.align(sent, sent, -1)
    with pytest.raises(MeasureError):
        measure.align(sent, sent[:3], 8, min_compared=10)
    with pytest.raises(MeasureError):
        measure.align(sent, np.concatenate([np.zeros(45, int), sent])[:50], 48, min_compared=10)


def test_eye_of_a_jittered_nrz():
    # 40 ps edges, +-5 ps edge jitter: peak 2*AMP at mid-UI, open from 5 ps to 45 ps
    t, v, bits = jittered_eye()
    result = measure.eye(t, v, 0.0, UI, bits)
    assert result["height"] == pytest.approx(2 * AMP, rel=1e-6)
    assert result["best_phase"] == pytest.approx(0.5)
    assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)
    heights = result["heights"]
    assert heights.size == 101
    assert heights[0] == pytest.approx(-4 * AMP * 5e-12 / 40e-12, rel=1e-6)
    assert heights[25] == pytest.approx(4 * AMP * 7.5e-12 / 40e-12, rel=1e-6)


@pytest.mark.parametrize("offset", [0.5 * UI, -0.5 * UI])
def test_eye_centred_on_the_ui_edge_is_measured_whole(offset):
    # UI i starts mid-way through bit i (offset > 0) or bit i-1 (offset < 0): the eye straddles phase 0/1
    t, v, bits = jittered_eye()
    result = measure.eye(t, v, offset, UI, bits[:-1])
    assert result["height"] == pytest.approx(2 * AMP, rel=1e-6)
    assert min(result["best_phase"], 1 - result["best_phase"]) == pytest.approx(0.0, abs=1e-9)
    assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)
    assert result["heights"][50] < 0


def test_eye_best_phase_follows_a_skew_both_ways():
    for skew, phase in ((0.2 * UI, 0.7), (-0.2 * UI, 0.3)):
        t, v, bits = jittered_eye(t_first=skew)
        result = measure.eye(t, v, 0.0, UI, bits[:-1])
        assert result["best_phase"] == pytest.approx(phase)
        assert result["height"] == pytest.approx(2 * AMP, rel=1e-6)
        assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("skew, at, height_fraction", [(0.2 * UI, 0.5, 0.5), (-0.2 * UI, 0.5, 0.5),
                                                        (0.2 * UI, 0.7, 1.0)])
def test_eye_read_at_a_given_phase(skew, at, height_fraction):
    # 40 ps edges, +-5 ps jitter, the eye's peak 0.2 UI off: read 10 ps from it, the height falls by 4 AMP
    # 10 ps / 40 ps; the width is the same open run
    t, v, bits = jittered_eye(t_first=skew)
    result = measure.eye(t, v, 0.0, UI, bits[:-1], at_phase=at)
    assert result["height"] == pytest.approx(2 * AMP * height_fraction, rel=1e-6)
    assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)
    assert result["best_phase"] == pytest.approx(0.5 + skew / UI)
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, bits[:-1], at_phase=0.505)     # not a scanned phase
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, bits[:-1], at_phase=1.5)


def test_eye_with_swapped_sign_is_closed():
    t, v, bits = jittered_eye()
    result = measure.eye(t, -v, 0.0, UI, bits)
    assert result["height"] == pytest.approx(-2 * AMP, rel=1e-6)
    assert result["width_ui"] == 0.0


@pytest.mark.parametrize("worst_one_first", [True, False])
def test_eye_takes_worst_one_and_worst_zero_in_either_order(worst_one_first):
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    levels = np.where(bits == 1, AMP, -AMP)
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    low_one = ones[0] if worst_one_first else ones[-1]
    high_zero = zeros[-1] if worst_one_first else zeros[0]
    levels[low_one] -= 0.03
    levels[high_zero] += 0.02
    t, v = stepped(levels)
    result = measure.eye(t, v, 0.0, UI, bits, phases=21)
    assert result["height"] == pytest.approx(2 * AMP - 0.05)
    assert 0.05 <= result["best_phase"] <= 0.95


def test_eye_bad_inputs_raise():
    t, v, bits = jittered_eye()
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, np.ones(bits.size, int))
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, np.zeros(bits.size, int))
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, UI, np.where(bits == 1, 1, -1))    # +-1 symbols, not bits
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, np.concatenate([bits, bits]))    # past the end of the data
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, 0.0, bits)
    with pytest.raises(MeasureError):
        measure.eye(t, v, 0.0, UI, [])


def test_energy_known_answer():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full(t.size, 12e-3)
    assert measure.energy_pj_per_bit(t, current, 0.7, 20e9, 1e-9, 9e-9) == pytest.approx(0.42, rel=1e-3)
    assert measure.energy_pj_per_bit(t, 2 * current, 0.7, 20e9, 1e-9, 9e-9) == pytest.approx(0.84, rel=1e-3)


def test_energy_weights_by_time_not_by_sample():
    # 12 mA on a dense first half, 0 on a sparse second half: the time average is 6 mA
    t = np.concatenate([np.linspace(0.0, 5e-9, 1001), np.linspace(5.01e-9, 10e-9, 10)])
    current = np.where(t <= 5e-9, 12e-3, 0.0)
    assert measure.energy_pj_per_bit(t, current, 0.7, 20e9, 0.0, 10e-9) == pytest.approx(0.21, rel=2e-3)
    # window ends between samples of a ramp take the interpolated current: 0 to 12 mA over 5 ns
    t = np.linspace(0.0, 10e-9, 11)
    ramp = 12e-3 * t / 5e-9
    assert measure.energy_pj_per_bit(t, ramp, 0.7, 20e9, 0.5e-9, 1.5e-9) == pytest.approx(0.084, rel=1e-6)
    assert measure.energy_pj_per_bit(t, ramp, 0.7, 20e9, 2.5e-9, 7.5e-9) == pytest.approx(0.42, rel=1e-6)


def test_energy_bad_inputs_raise():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full(t.size, 12e-3)
    for args in ((-current, 0.7, 20e9, 0.0, 1e-9),    # swapped current sign
                 (current, 0.7, 20e9, 2e-9, 1e-9),
                 (current, 0.7, 20e9, 0.0, 11e-9),
                 (current, 0.7, 0.0, 0.0, 1e-9),
                 (current, np.nan, 20e9, 0.0, 1e-9),
                 (current, None, 20e9, 0.0, 1e-9)):
        with pytest.raises(MeasureError):
            measure.energy_pj_per_bit(t, *args)


def test_loss_db_interpolates_in_db():
    freq = np.array([1e9, 10e9, 20e9])
    loss = np.array([1.0, 5.0, 12.0])
    magnitude = 10 ** (-loss / 20)
    assert measure.loss_db_at(freq, magnitude, 10e9) == pytest.approx(5.0)
    assert measure.loss_db_at(freq, magnitude, 15e9) == pytest.approx(8.5)
    complex_s21 = magnitude * np.exp(-2j * np.pi * freq * 1e-9)
    assert measure.loss_db_at(freq, complex_s21, 5.5e9) == pytest.approx(3.0)


def test_loss_db_bad_inputs_raise():
    freq = np.array([1e9, 10e9, 20e9])
    magnitude = np.array([0.9, 0.5, 0.2])
    for args in ((freq, magnitude, 25e9),
                 (freq, magnitude, 0.5e9),
                 (freq, 20 * np.log10(magnitude), 10e9),    # dB values, not |S21|
                 (freq, [0.9, 0.0, 0.2], 10e9),
                 (freq[::-1], magnitude, 10e9),
                 (freq, magnitude[:2], 10e9),
                 (freq, [0.9, np.nan, 0.2], 10e9),
                 (None, magnitude, 10e9)):
        with pytest.raises(ValueError):
            measure.loss_db_at(*args)


def test_prbs_periods_and_balance():
    p7 = measure.prbs(7, 2 * 127)
    assert np.array_equal(p7[:127], p7[127:]) and p7[:127].sum() == 64
    p15 = measure.prbs(15, 2 * 32767, seed=0x7FFF)
    assert np.array_equal(p15[:32767], p15[32767:]) and p15[:32767].sum() == 16384
    for divisor in (7, 31, 151, 217, 1057, 4681):    # 32767 = 7 * 31 * 151: no shorter period
        assert not np.array_equal(p15[:32767 - divisor], p15[divisor:32767])
    assert set(np.unique(p7)) == {0, 1}


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14), (31, 28)])
def test_prbs_follows_its_polynomial(order, tap):
    seed = 0x2D
    bits = measure.prbs(order, 400, seed=seed)
    state = seed    # plain shift register, one bit a step
    for k in range(400):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        assert bits[k] == new


def test_prbs_bad_inputs_raise():
    for args in ((9, 10), (7, 0), (7, 10.0), (7, 10, 0), (7, 10, 128), (31, 10, -1)):
        with pytest.raises(MeasureError):
            measure.prbs(*args)


def test_window_average_known_answer_with_ends_between_points():
    t = np.linspace(0, 1e-9, 11)                 # 100 ps points
    v = np.where(t < 0.45e-9, 1.0, -1.0)
    v = np.interp(np.linspace(0, 1e-9, 1001), t, v)
    tt = np.linspace(0, 1e-9, 1001)
    # a ramp from 1 to -1 over 0.4..0.5 ns: the mean over 0.35..0.55 ns is 0, over 0.15..0.35 ns it is 1
    assert measure.window_average(tt, v, 0.35e-9, 0.55e-9) == pytest.approx(0.0, abs=1e-9)
    assert measure.window_average(tt, v, 0.153e-9, 0.351e-9) == pytest.approx(1.0)
    ramp = np.linspace(0, 1, 7)
    assert measure.window_average(np.linspace(0, 6, 7), ramp, 0.5, 2.5) == pytest.approx(1.5 / 6)


@pytest.mark.parametrize("window", [(-1e-12, 1e-10), (5e-10, 2e-9), (3e-10, 3e-10), (3e-10, 2e-10)])
def test_window_average_window_outside_or_empty_fails(window):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(t, np.ones(11), *window)


def test_window_average_garbled_input_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(t, np.ones(10), 1e-10, 2e-10)
    with pytest.raises(measure.MeasureError):
        measure.window_average(t, np.r_[np.ones(10), np.nan], 1e-10, 2e-10)


def two_pole_loop(freq, a0, p1, p2):
    s = 1j * np.asarray(freq)
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_answer(a0, p1, p2):
    """Unity crossing and margin of a0 / ((1 + jf/p1)(1 + jf/p2)) in closed form: |T|^2 = 1 is a quadratic in f^2."""
    b, c = 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f2 = (-b + np.sqrt(b ** 2 - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    fc = np.sqrt(f2)
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2)), fc


@pytest.mark.parametrize("p2", [2e6, 1e7, 4e7])
def test_phase_margin_of_a_two_pole_loop(p2):
    freq = np.logspace(2, 10, 321)
    pm, fc = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e4, p2))
    want_pm, want_fc = two_pole_answer(1000, 1e4, p2)
    assert pm == pytest.approx(want_pm, abs=0.5) and fc == pytest.approx(want_fc, rel=0.02)


def test_phase_margin_sees_a_factor_of_two_in_the_second_pole():
    freq = np.logspace(2, 10, 321)
    low, _ = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e4, 5e6))
    high, _ = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e4, 1e7))
    assert low == pytest.approx(38.8, abs=0.5) and high == pytest.approx(51.9, abs=0.5)


def test_phase_margin_takes_the_worst_of_several_crossings():
    # one pole crossing at 10 MHz (margin 90), then a Q = 8 resonance at 50 MHz lifts |T| over 1 again: the
    # second fall through 1 has the smaller margin
    freq = np.logspace(2, 10, 4001)
    s = 1j * freq
    f0, q = 5e7, 8
    t = 1000 / (1 + s / 1e4) / (1 + s / (q * f0) + (s / f0) ** 2)
    pm, fc = measure.phase_margin(freq, t)
    db = 20 * np.log10(np.abs(t))
    falls = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    assert falls.size == 2 and fc > freq[falls[0] + 1]
    assert pm == pytest.approx(180 + np.degrees(np.unwrap(np.angle(t)))[falls[1]], abs=1.0) and pm < 30


def test_phase_margin_refuses_a_positive_feedback_sign():
    freq = np.logspace(2, 10, 321)
    with pytest.raises(MeasureError, match="sign"):
        measure.phase_margin(freq, -two_pole_loop(freq, 1000, 1e4, 1e7))


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(2, 10, 50), two_pole_loop(np.logspace(2, 10, 50), 0.5, 1e4, 1e7)),    # no gain to cross
    (np.logspace(2, 5, 50), two_pole_loop(np.logspace(2, 5, 50), 1e6, 1e4, 1e7)),      # never falls to 1
    (np.logspace(10, 2, 50), two_pole_loop(np.logspace(10, 2, 50), 1000, 1e4, 1e7)),   # swapped order
    (np.logspace(2, 10, 50), None),                                                     # missing
    (np.logspace(2, 10, 50), np.full(50, np.nan)),                                      # garbled
    (np.logspace(2, 10, 49), two_pole_loop(np.logspace(2, 10, 50), 1000, 1e4, 1e7)),   # lengths differ
])
def test_phase_margin_bad_inputs_raise(freq, gain):
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, gain)
