"""Statistical eye: the four-point distribution of a cursor and two ISI terms against Q(), a doubled term, a
swapped sign, noise and jitter against closed forms, the joint alignment scan, bad inputs."""
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, special

from model import corner, stateye
from txslice.slice import BITS_OF, LSB, TAPS, UI

BIN = 0.05e-3
CURSOR, H1, H2 = 50e-3, 8e-3, -3e-3   # bin multiples: the histogram holds them exactly


def q(z):
    return special.ndtr(-z)


def four_point_ber(y, sigma, cursor=CURSOR, h1=H1, h2=H2):
    """[P(v < y | +1) + P(v > y | -1)] / 2 with v = +-(cursor) + b1 h1 + b2 h2 + noise."""
    levels = np.array([cursor + s1 * h1 + s2 * h2 for s1 in (1, -1) for s2 in (1, -1)])
    return 0.5 * np.mean(q((levels - y) / sigma) + q((levels + y) / sigma))


def histogram_ber(taps, sigma, cursor=CURSOR, bin_v=BIN):
    """BER at y_i = i bin, i >= 0, through the module's histogram, spectrum and cdf."""
    half = int(round(70e-3 / bin_v))
    hist = stateye.level_histogram(cursor, np.asarray(taps), bin_v, half)
    size = 2 * half + 1 + 600
    spectrum = stateye.circular_spectrum(hist, size) * stateye.noise_spectrum(size, bin_v, sigma)
    return stateye.error_rate(stateye.level_cdf(spectrum, size, half + 300))


def test_four_point_distribution_against_q():
    ber = histogram_ber([H1, H2], 1e-3)
    for y in (32e-3, 34e-3, 36e-3, 45e-3):
        expected = four_point_ber(y, 1e-3)
        assert ber[int(round(y / BIN))] == pytest.approx(expected, rel=0.02), y
    # the height where the BER meets 1e-12, against the closed form's root
    root = optimize.brentq(lambda y: np.log10(four_point_ber(y, 1e-3)) + 12, 20e-3, CURSOR)
    assert stateye.eye_heights(ber[None, :], BIN)[0] == pytest.approx(2 * root, abs=0.02e-3)


def test_taps_off_the_bins_move_the_height_by_their_rounding_alone():
    h1, h2 = 8.013e-3, -3.021e-3
    root = optimize.brentq(lambda y: np.log10(four_point_ber(y, 1e-3, h1=h1, h2=h2)) + 12, 20e-3, CURSOR)
    for bin_v in (BIN, BIN / 2):
        height = stateye.eye_heights(histogram_ber([h1, h2], 1e-3, bin_v=bin_v)[None, :], bin_v)[0]
        rounding = sum(abs(abs(h) - bin_v * round(abs(h) / bin_v)) for h in (h1, h2))
        assert abs(height - 2 * root) <= 2 * rounding + 0.01e-3, bin_v


def test_a_doubled_isi_term_and_a_swapped_sign():
    base = stateye.eye_heights(histogram_ber([H1, H2], 1e-3)[None, :], BIN)[0]
    doubled = stateye.eye_heights(histogram_ber([2 * H1, H2], 1e-3)[None, :], BIN)[0]
    root = optimize.brentq(lambda y: np.log10(four_point_ber(y, 1e-3, h1=2 * H1)) + 12, 15e-3, CURSOR)
    assert doubled == pytest.approx(2 * root, abs=0.02e-3)
    assert base - doubled == pytest.approx(2 * H1, abs=0.3e-3)            # the inner levels move by h1
    # symbols are equiprobable: an ISI term's sign leaves the distribution alone
    assert np.allclose(histogram_ber([H1, -H2], 1e-3), histogram_ber([H1, H2], 1e-3), rtol=1e-9, atol=1e-30)
    # a swapped cursor is caught
    with pytest.raises(corner.ModelError):
        stateye.span(np.array([0.001, -CURSOR, 0.002]), 1)
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(-triangle_pulses()[0], 0, (), UI / 256, 1e-3, 0.0, 0.0)


def test_noise_zero_reads_the_worst_pattern_and_noise_closes_it():
    quiet = stateye.eye_heights(histogram_ber([H1, H2], 0.0)[None, :], BIN)[0]
    assert quiet == pytest.approx(2 * (CURSOR - abs(H1) - abs(H2)), abs=BIN)
    noisy = stateye.eye_heights(histogram_ber([H1, H2], 1e-3)[None, :], BIN)[0]
    # the worst pattern alone (a quarter of the +1 symbols): BER = Q((level - y) / sigma) / 8 = 1e-12
    z = -special.ndtri(8e-12)
    assert noisy == pytest.approx(2 * (CURSOR - abs(H1) - abs(H2) - z * 1e-3), abs=0.05e-3)
    assert quiet - noisy > 10e-3


def triangle_pulses(amplitude=0.05, half_width_ui=0.5, step_ui=1 / 256, reach_ui=1.0):
    """One symbol's pulse A (1 - |phase| / half-width) at phases -reach..reach (rows), no ISI: (pulses,
    phase step s)."""
    phase = np.arange(-round(reach_ui / step_ui), round(reach_ui / step_ui) + 1) * step_ui
    return amplitude * (1 - np.abs(phase) / half_width_ui)[:, None], step_ui * UI


@pytest.mark.parametrize("skew_ui", [24 / 128, -24 / 128])
def test_readings_at_an_instant_off_the_best_phase(skew_ui):
    # the pulse peaks skew_ui from the reference row (the receiver's instant): A (1 - |phase - skew| / 0.5 UI)
    pulses, step = triangle_pulses()
    pulses = np.roll(pulses, int(round(skew_ui * 256)), axis=0)
    eye = stateye.statistical_eye(pulses, 0, (), step, 0.0, 0.0, 0.0)
    assert eye["best_height_v"] == pytest.approx(0.1, abs=2 * BIN)
    assert eye["height_v"] == pytest.approx(0.1 * (1 - abs(skew_ui) / 0.5), abs=2 * BIN)
    assert eye["best_phase_ui"] == pytest.approx(skew_ui, abs=1e-9)
    # open over the pulse's whole unit interval; the instant 0.19 UI off its middle, 0.31 UI from the nearer end
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.005)
    assert eye["margin_ui"] == pytest.approx(2 * (0.5 - abs(skew_ui)), abs=0.005)


def test_jitter_moves_the_width_of_a_linear_edge():
    pulses, step = triangle_pulses()
    clean = stateye.statistical_eye(pulses, 0, (), step, 0.0, 0.0, 0.0)
    assert clean["width_ui"] == pytest.approx(1.0, abs=0.005)
    assert clean["height_v"] == pytest.approx(0.1, abs=2 * BIN)      # a bin each side: the FFT floor
    rj = 2e-12
    random = stateye.statistical_eye(pulses, 0, (), step, 0.0, rj, 0.0)
    # BER(phase) = Q((0.5 UI - |phase|) / rj): open where that argument reaches Q^-1(1e-12)
    assert random["width_ui"] == pytest.approx(1.0 - 2 * (-special.ndtri(1e-12)) * rj / UI, abs=0.005)
    dj = 6e-12
    both = stateye.statistical_eye(pulses, 0, (), step, 0.0, rj, dj)
    # half the instants sit dj/2 nearer the edge: Q((0.5 UI - |phase| - dj/2) / rj) / 2 = 1e-12
    expected = 1.0 - 2 * (dj / 2 + (-special.ndtri(2e-12)) * rj) / UI
    assert both["width_ui"] == pytest.approx(expected, abs=0.005)
    assert both["width_ui"] < random["width_ui"] - 0.1


def test_jitter_weights_are_a_dual_dirac_under_a_gaussian():
    w = stateye.jitter_weights(0.1e-12, 0.5e-12, 1.2e-12)
    taus = (np.arange(w.size) - (w.size - 1) // 2) * 0.1e-12
    assert w.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(w * taus) == pytest.approx(0.0, abs=1e-18)
    assert np.sum(w * taus ** 2) == pytest.approx(0.5e-12 ** 2 + 0.6e-12 ** 2 + 0.1e-12 ** 2 / 12, rel=1e-3)
    assert np.array_equal(stateye.jitter_weights(0.1e-12, 0.0, 0.0), [0.0, 1.0, 0.0])


def test_bad_inputs_raise():
    pulses, step = triangle_pulses()
    garbled = pulses.copy()
    garbled[3, 0] = np.nan
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(garbled, 0, (), step, 1e-3, 0.5e-12, 0.0)
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(np.zeros((0, 1)), 0, (), step, 1e-3, 0.5e-12, 0.0)
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(pulses, 0, (), step, -1e-3, 0.5e-12, 0.0)
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(pulses, 0, (), step, 1e-3, -0.5e-12, 0.0)
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(pulses, 3, (), step, 1e-3, 0.5e-12, 0.0)         # cursor outside the pulse
    with pytest.raises(corner.ModelError):
        stateye.statistical_eye(pulses, 0, (pulses[:10],), step, 1e-3, 0.5e-12, 0.0)   # rows don't match
    with pytest.raises(corner.ModelError):
        stateye.span(np.array([]), 0)
    with pytest.raises(corner.ModelError):
        stateye.deterministic_jitter(Path("/nonexistent/limits.toml"))


def test_worst_alignment_picks_the_smallest_in_both_orders():
    offsets = list(range(0, 64, 4))
    table = {(a, b): 0.030 + 0.0001 * ((a * 7 + b * 3) % 11) for a in offsets for b in offsets}
    table[(12, 44)] = 0.010
    table[(44, 12)] = 0.012
    assert stateye.worst_alignment(lambda a, b: table[(a, b)], offsets) == (12, 44, 0.010)
    table[(12, 44)], table[(44, 12)] = 0.012, 0.010
    assert stateye.worst_alignment(lambda a, b: table[(a, b)], offsets) == (44, 12, 0.010)
    with pytest.raises(corner.ModelError):
        stateye.worst_alignment(lambda a, b: np.nan, offsets)
    with pytest.raises(corner.ModelError):
        stateye.worst_alignment(lambda a, b: 0.0, [])


# ---- a synthetic corner model: a triangle pulse on main, two raised-cosine FEXT bumps ----------------------

CENTRE = 900                  # grid index of the victim's peak
I_MAIN = 60 * LSB["main"]


def synthetic_model(bumps):
    """A CornerModel on channel 'x': the main tap's far-end pulse a triangle of 10 V/A peak at CENTRE and 0.75 UI
    half-width, each aggressor k a raised cosine of bumps[k] = (amplitude V/A, launch offset in grid steps at
    which it peaks at the victim's centre), five UIs later than the victim."""
    n = corner.N_RECORD
    t = np.arange(n)
    triangle = 10.0 * np.clip(1 - np.abs(t - CENTRE) / (0.75 * corner.FINE), 0, None)
    pulses = np.zeros((len(TAPS), 4, n))
    pulses[TAPS.index("main")] = triangle
    aggressors = []
    for amplitude, offset in bumps:
        peak = CENTRE + 5 * corner.FINE - offset
        x = np.clip(np.abs(t - peak) / (corner.FINE / 2), 0, 1)
        aggressors.append(amplitude * 0.5 * (1 + np.cos(np.pi * x)))
    dac = {tap: np.arange(2 ** BITS_OF[tap]) * LSB[tap] for tap in TAPS}
    # the same FEXT response on every tap of an aggressor (only main carries current at CODES)
    per_tap = np.repeat(np.array(aggressors)[:, None, :], len(TAPS), axis=1)
    return corner.CornerModel({}, None, {"x": np.zeros(n)}, {"x": {"pulses": pulses}}, {"x": per_tap}, dac, 0.0, 0.0)


CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}


@pytest.mark.parametrize("bumps, expected", [(((3.0, 16), (1.5, 40)), (16, 40)),
                                              (((1.5, 40), (3.0, 16)), (40, 16))])
def test_channel_eye_finds_the_joint_worst_alignment(bumps, expected):
    model = synthetic_model(bumps)
    # 8 x 8 offsets and 0.2 mV bins keep the test short
    eye = stateye.channel_eye(model, "x", CODES, 1e-3, 0.0, 0.0, bin_v=0.2e-3, offsets=8, n_after=8)
    assert tuple(round(a * corner.FINE) for a in eye["alignment_ui"]) == expected
    assert min(eye["scan"].values()) == pytest.approx(eye["height_v"], abs=0.2e-3)
    # both bumps on the centre: 2 (60 - 18 - 9 mV) less the noise's reach; every other pair reads higher
    assert eye["height_v"] == pytest.approx(2 * (I_MAIN * (10.0 - 4.5) - (-special.ndtri(8e-12)) * 1e-3), abs=0.5e-3)
    assert sorted(eye["scan"].values())[1] > eye["height_v"] + 1e-3
    assert eye["span"] == (0, 0)


def test_channel_eye_without_aggressors_and_its_prbs_eye():
    model = synthetic_model(((3.0, 12), (1.5, 40)))
    model.aggressors = {}
    eye = stateye.channel_eye(model, "x", CODES, 1e-3, 0.0, 0.0, n_after=8)
    assert eye["alignment_ui"] == () and eye["scan"] == {}
    # a lone triangle of 60 mV: BER(y) = [Q((60 mV - y) / sigma) + Q((60 mV + y) / sigma)] / 2 at its peak, and
    # at 0 V open where 60 mV (1 - |phase| / 0.75 UI) reaches Q^-1(1e-12) mV
    assert eye["height_v"] == pytest.approx(2 * (I_MAIN * 10.0 - (-special.ndtri(2e-12)) * 1e-3), abs=0.1e-3)
    assert eye["width_ui"] == pytest.approx(1.5 * (1 - (-special.ndtri(1e-12)) * 1e-3 / (I_MAIN * 10.0)), abs=0.01)
    assert stateye.prbs_eye(model, "x", CODES, (), n_compare=2000, n_skip=20, n_after=8) == pytest.approx(
        2 * I_MAIN * 10.0, rel=1e-6)
    with pytest.raises(corner.ModelError):
        stateye.prbs_eye(model, "x", CODES, (12,), n_compare=2000, n_skip=20, n_after=8)   # no aggressor to place


def closed_form_margin(amplitude, offset, s, sigma=1e-3, step=1 / 1024):
    """The synthetic model's margin at 0 V with one aggressor bump launched at s, no jitter: the triangle's level
    plus each of the bump's symbols (one a UI, +-1 each) that reaches the phase, averaged over their signs."""
    phase = np.arange(-1.0, 1.0 + step / 2, step)
    level = I_MAIN * 10.0 * np.clip(1 - np.abs(phase) / 0.75, 0, None)
    bumps = [I_MAIN * amplitude * 0.5 * (1 + np.cos(np.pi * np.clip(np.abs(phase * corner.FINE + offset - s
                                                                            + m * corner.FINE) / (corner.FINE / 2),
                                                                     0, 1))) for m in (-2, -1, 0, 1, 2)]
    ber = 0
    signs = np.array(np.meshgrid(*[[1, -1]] * len(bumps))).reshape(len(bumps), -1).T
    for sign in signs:           # a +1 symbol errs where its level plus noise falls below 0 V (a -1 mirrors it)
        ber = ber + q((level + sum(b * a for b, a in zip(sign, bumps))) / sigma) / len(signs)
    return corner.receiver_margin(phase, np.log10(np.maximum(ber, 1e-300)), -12.0, at=0.0)


@pytest.mark.parametrize("bumps", [((3.0, 16), (0.0, 40)), ((0.0, 40), (3.0, 16))])
def test_margin_is_the_worst_over_every_alignment(bumps):
    model = synthetic_model(bumps)
    eye = stateye.channel_eye(model, "x", CODES, 1e-3, 0.0, 0.0, bin_v=0.2e-3, offsets=8, n_after=8)
    amplitude, offset = max(bumps)
    want = min(closed_form_margin(amplitude, offset, s) for s in range(corner.FINE))
    assert len(eye["margin_scan"]) == corner.FINE ** 2
    assert eye["margin_ui"] == pytest.approx(want, abs=0.01)
    # the bump at the eye's edge, not at the centre where it costs most height: the height's alignment is kinder
    assert eye["margin_height_alignment_ui"] > eye["margin_ui"] + 0.05
    alone = closed_form_margin(0.0, offset, 0)
    assert alone - eye["margin_ui"] > 0.3                   # the aggressor costs what it should, not half of it


def test_zero_threshold_rates_match_the_full_convolution():
    model = synthetic_model(((3.0, 16), (1.5, 40)))
    pulses = stateye.ChannelPulses(model, "x", CODES, np.arange(corner.FINE), 8)
    spectra, n_phase, rows = pulses.spectra(1, 0.05e-3)
    window = np.arange(n_phase)
    pairs = [(0, 0), (16, 40), (40, 16), (63, 5)]
    got = stateye.zero_threshold_rates(spectra, window, lambda shift: rows([shift])[0], pairs, 1e-3)
    for j, pair in enumerate(pairs):
        _, want = stateye.error_rates(spectra, window, rows(pair), 1e-3, np.ones(1), levels=0)
        big = want[:, 0] > 1e-14
        assert got[big, j] == pytest.approx(want[big, 0], rel=1e-6), pair
        assert np.all(np.abs(got[~big, j]) < 1e-13)
