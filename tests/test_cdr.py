"""The far end's clock recovery (model/cdr.py): known locks of symmetric and skewed pulses, the tracking loop from
either side, its rate and step, a swapped sign or vote, missing input (training with it tracking:
tests/test_corner_run.py)."""
import numpy as np
import pytest

from model import cdr, corner
from txslice.slice import BITS_OF, LSB, TAPS

FINE = corner.FINE
PEAK = 3000


def triangle(rise_ui, fall_ui, height=0.05, size=PEAK + 402 * FINE):
    """Pulse peaking at PEAK, rising over rise_ui and falling over fall_ui (UI)."""
    m = np.arange(size) - PEAK
    up = np.clip(1 + m / (rise_ui * FINE), 0, None)
    down = np.clip(1 - m / (fall_ui * FINE), 0, None)
    return height * np.where(m < 0, up, down)


@pytest.mark.parametrize("noise_v", [0.0, 1e-3])
def test_symmetric_pulse_locks_at_its_peak(noise_v):
    q = triangle(1.25, 1.25)
    assert cdr.bang_bang_lock(q, noise_v) == pytest.approx(PEAK, abs=0.2)
    assert cdr.mueller_muller_lock(q) == pytest.approx(PEAK, abs=1e-9)


@pytest.mark.parametrize("rise_ui, fall_ui", [(1.5, 3.0), (3.0, 1.5)])
def test_skewed_pulse_mueller_muller_locks_where_its_samples_balance(rise_ui, fall_ui):
    # q(x - 1 UI) = q(x + 1 UI) at x = UI (fall - rise) / (rise + fall) from the peak
    x = FINE * (fall_ui - rise_ui) / (rise_ui + fall_ui)
    assert cdr.mueller_muller_lock(triangle(rise_ui, fall_ui)) == pytest.approx(PEAK + x, abs=1e-6)
    assert abs(x) > 20


@pytest.mark.parametrize("rise_ui, fall_ui", [(0.75, 1.5), (1.5, 0.75)])
def test_skewed_pulse_bang_bang_locks_where_its_edge_bits_balance(rise_ui, fall_ui):
    # only the two bits either side of an edge reach its sample: q(x - UI/2) = q(x + UI/2) at
    # x = UI/2 (fall - rise) / (rise + fall)
    x = FINE / 2 * (fall_ui - rise_ui) / (rise_ui + fall_ui)
    assert cdr.bang_bang_lock(triangle(rise_ui, fall_ui), 1e-3) == pytest.approx(PEAK + x, abs=0.5)
    assert abs(x) > 10


def test_bang_bang_dead_zone_locks_at_its_middle():
    # fall 3 UI: the bit before the edge outweighs the edge's own two, every transition's vote is its sign, and
    # the mean vote is zero from where the edge sample's own pair reads -q(x + 3 UI/2) to +q(x + 3 UI/2)
    q = triangle(1.5, 3.0)
    lock = cdr.bang_bang_lock(q, 1e-3)
    assert PEAK - 8 < lock < PEAK + 20
    assert cdr._zero_downward([0, 1, 2, 3, 4, 5], [1, 0, 0, 0, 0, -1], 1e-3) == pytest.approx([2.5], abs=1e-3)
    assert cdr._zero_downward([0, 1, 2], [1.0, 0.5, -1.0]) == pytest.approx([4 / 3])


def test_detector_votes_early_before_the_lock_and_late_after():
    q = triangle(0.75, 1.5)
    bits = corner.measure.prbs(*corner.DATA_PRBS[:1], 2 ** 11 - 1, corner.DATA_PRBS[1])
    votes = cdr.bang_bang_detector(q, bits, [PEAK - 20, PEAK + 40], 1e-3, n_before=4, n_after=8)
    assert votes[0] > 0.5 and votes[1] < -0.5
    # a swapped vote would settle half a UI away, at the eye's edge
    flipped = cdr._zero_downward(np.arange(PEAK - FINE, PEAK + FINE + 1),
                                 -cdr.bang_bang_detector(q, bits, np.arange(PEAK - FINE, PEAK + FINE + 1), 1e-3))
    assert all(abs(x - (PEAK + 10.7)) > 0.4 * FINE for x in flipped)


def test_swapped_sign_or_bad_pulse_fails():
    with pytest.raises(corner.ModelError):
        cdr.bang_bang_lock(-triangle(1.25, 1.25), 1e-3, peak=PEAK)
    with pytest.raises(corner.ModelError):
        cdr.mueller_muller_lock(-triangle(1.25, 1.25), peak=PEAK)
    with pytest.raises(corner.ModelError):
        cdr.bang_bang_lock(np.full(PEAK + 402 * FINE, np.nan), 1e-3)
    with pytest.raises(corner.ModelError):
        cdr.bang_bang_lock(np.zeros(PEAK + 402 * FINE), 1e-3)             # no lock point
    with pytest.raises(corner.ModelError):
        cdr.bang_bang_lock(triangle(1.25, 1.25), -1e-3)
    with pytest.raises(corner.ModelError):
        cdr.bang_bang_lock(triangle(1.25, 1.25, size=PEAK + 2 * FINE), 1e-3)   # the tail runs off the pulse


def delay_line_model(rise_ui, fall_ui):
    """A CornerModel on channel 'x' whose main tap's far-end pulse is triangle(rise_ui, fall_ui) per A and whose
    side taps' pulses are the same one UI apart (one bit each side)."""
    q = triangle(rise_ui, fall_ui, height=10.0, size=corner.N_RECORD)
    pulses = np.zeros((len(TAPS), 4, q.size))
    for i in range(len(TAPS)):
        pulses[i] = q
    dac = {t: np.arange(2 ** BITS_OF[t]) * LSB[t] for t in TAPS}
    return corner.CornerModel({}, None, {"x": np.zeros(q.size)}, {"x": {"pulses": pulses}}, {}, dac, 0.0, 0.0)


def test_equalised_wave_is_the_sampled_equalised_pulse():
    model = delay_line_model(1.5, 3.0)
    codes = {"pre": 9, "main": 60, "post1": 20, "post2": 5}
    q = cdr.equalised_wave(model, "x", codes)
    index = PEAK + 7
    h = {t: corner.sampled(model.far["x"]["pulses"][i].mean(axis=0), index) for i, t in enumerate(TAPS)}
    expected = corner.equalised(h, model.currents(codes), corner.N_BEFORE)
    n = np.arange(-corner.N_BEFORE, 101)
    assert q[index + n * FINE] == pytest.approx(expected, abs=1e-12)
    # the side taps' sign: a pre tap takes the next bit's pulse away from this one's cursor a UI early
    only_pre = cdr.equalised_wave(model, "x", {"pre": 20, "main": 0, "post1": 0, "post2": 0})
    assert only_pre[PEAK - FINE] == pytest.approx(-20 * LSB["pre"] * 10.0)


def test_model_lock_follows_the_codes_and_is_cached():
    model = delay_line_model(0.75, 1.5)
    main_only = corner.sampling_lock(model, "x", corner.START_CODES)
    assert main_only == pytest.approx(PEAK + FINE / 6, abs=0.5)
    # a post1 tap takes the late tail down: the lock moves earlier
    with_post = corner.sampling_lock(model, "x", {"pre": 0, "main": 60, "post1": 25, "post2": 0})
    assert with_post < main_only - 2
    assert len(model._instants) == 2


def test_receiver_margin_and_opening_round_the_instant():
    phase = np.linspace(-1, 1, 201)
    # open from -0.3 to +0.5 UI: the opening 0.8 UI wherever the instant sits inside it; the margin twice the
    # nearer end's distance
    log_ber = np.where((phase > -0.3) & (phase < 0.5), -20.0, 0.0)
    log_ber = np.interp(phase, phase, log_ber)
    assert corner.opening(phase, log_ber, -12.0, at=0.0) == pytest.approx(0.8, abs=0.02)
    assert corner.receiver_margin(phase, log_ber, -12.0, at=0.0) == pytest.approx(0.6, abs=0.02)
    assert corner.receiver_margin(phase, log_ber, -12.0, at=0.2) == pytest.approx(0.6, abs=0.02)
    assert corner.receiver_margin(phase, log_ber, -12.0, at=0.4) == pytest.approx(0.2, abs=0.02)
    assert corner.receiver_margin(phase, log_ber, -12.0, at=0.7) == 0.0
    assert corner.opening(phase, log_ber, -12.0, at=0.7) == 0.0


def run_loop(q, start, words, step=1, update_words=1, swap=False, noise_v=1e-3):
    """TrackingCdr on pulse q's own samples: word w carries bits 20w .. 20w + 19 of PRBS15, each data sample
    sum_n b_k-n q[phase + n UI] at the phase in force, each edge sample half a UI later (negated if swap)."""
    b = 2.0 * corner.measure.prbs(15, words * 20 + 64, 0x1d3) - 1
    loop = cdr.TrackingCdr(start, step, update_words, noise_v)
    n = np.arange(-4, 8)

    def level(k, index):
        return float(np.dot(b[k - n], q[index + n * FINE]))
    for w in range(words):
        ks = 32 + 20 * w + np.arange(20)
        data = [level(k, loop.phase) for k in ks]
        edge = [(-1 if swap else 1) * level(k, loop.phase + FINE // 2) for k in ks]
        loop.word(data, edge)
    return loop


@pytest.mark.parametrize("rise_ui, fall_ui", [(0.75, 1.5), (1.5, 0.75)])
@pytest.mark.parametrize("start", [-20, +20])
def test_tracking_loop_locks_where_the_detector_balances_from_either_side(rise_ui, fall_ui, start):
    q = triangle(rise_ui, fall_ui)
    static = cdr.bang_bang_lock(q, 1e-3)
    first = int(round(static)) + start
    loop = run_loop(q, first, 300)
    # far from the lock every word's votes agree: one step a word towards it, then a step or two round it
    assert loop.history[:10] == [first - np.sign(start) * w for w in range(10)]
    assert loop.lock(200) == pytest.approx(static, abs=1.0)
    assert max(abs(p - static) for p in loop.history[-200:]) <= 3
    # past half a UI off, the edge sampler reads the eye's centre and the loop slips to the next bit's lock
    slipped = run_loop(q, int(round(static)) - 36, 300)
    assert slipped.lock(200) == pytest.approx(static - FINE, abs=1.0)


def test_tracking_loop_rate_and_step():
    q = triangle(1.25, 1.25)
    # 24 steps early: the loop moves later by `step` every update_words words while every vote says early
    slow = run_loop(q, PEAK - 24, 40, step=1, update_words=4)
    assert slow.history[-1] == PEAK - 24 + 9 and slow.phase == PEAK - 24 + 10
    coarse = run_loop(q, PEAK - 24, 6, step=2)
    assert coarse.history == [PEAK - 24 + 2 * w for w in range(6)]


def test_tracking_loop_with_a_swapped_edge_runs_to_the_eye_edge():
    q = triangle(0.75, 1.5)
    static = cdr.bang_bang_lock(q, 1e-3)
    loop = run_loop(q, int(round(static)), 300, swap=True)
    assert abs(loop.lock(100) - static) > 0.35 * FINE


def test_tracking_loop_votes_the_transition_across_words():
    for edge_sign, moved in ((+1, +1), (-1, -1)):
        loop = cdr.TrackingCdr(100, update_words=2, noise_v=0.0)
        # no transition inside either word; bit 19 -> next bit 0 is one, its edge sample in the first word
        loop.word(np.ones(20), np.r_[np.ones(19), edge_sign])
        loop.word(-np.ones(20), -np.ones(20))
        assert loop.phase == 100 + moved
    loop = cdr.TrackingCdr(100, noise_v=0.0)
    loop.word(np.ones(20), np.ones(20))
    assert loop.phase == 100                     # no votes: the phase holds


def test_tracking_loop_bad_input_fails():
    loop = cdr.TrackingCdr(100)
    with pytest.raises(corner.ModelError):
        loop.lock()
    for data, edge in ((None, np.ones(20)), (np.ones(20), None), (np.ones(20), np.ones(19)),
                       (np.r_[np.ones(19), np.nan], np.ones(20)), (np.ones(1), np.ones(1))):
        with pytest.raises(corner.ModelError):
            loop.word(data, edge)
    for args in ((100.5,), (100, 0), (100, 1, 0), (100, 1, 1, -1e-3)):
        with pytest.raises(corner.ModelError):
            cdr.TrackingCdr(*args)
