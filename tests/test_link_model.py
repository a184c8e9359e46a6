"""Ideal channels through the corner model's link, and the far end: known answers on synthetic pulse responses,
word by word against the convolution, bad inputs."""
import numpy as np
import pytest

from model import corner, farend, link
from txslice import measure
from txslice.slice import LSB, TAPS, UI, WORD_BITS

UI16 = link.OVERSAMPLE
MAIN_ONLY = {"pre": 0, "main": 60, "post1": 0, "post2": 0}


def pulse(cursors, length=64 * UI16, peak_at=20 * UI16):
    """Oversampled response whose cursor-phase samples are cursors {n: V/A}, a narrow triangle round each."""
    r = np.zeros(length)
    for n, value in cursors.items():
        i = peak_at + n * UI16
        r[i - 4:i + 5] += value * (1 - np.abs(np.arange(-4, 5)) / 4)
    return r


def channel(cursors, aggressors=()):
    return link.Channel(pulse(cursors), tuple(pulse(a) for a in aggressors))


def write_npz(path, **overrides):
    arrays = {"ui_s": UI, "dt_s": UI / UI16, "t_pulse_s": 0.25e-9, "edge_s": 22e-12,
              "short_victim": pulse({0: 18.0, 1: 3.0}), "long_victim": pulse({0: 10.0, 1: 4.0}),
              "long_aggressor1": pulse({0: -0.3}), "long_aggressor2": pulse({1: 0.2})}
    arrays.update(overrides)
    np.savez(path, **{k: v for k, v in arrays.items() if v is not None})
    return path


def far_end(ch, codes, bits):
    """(samples, the bits they decide) of the channel through the corner model's link from rest, over the bits
    whose whole pulse lies inside the sequence (a multiple of 20)."""
    line = corner.BlockLink(link.kernels(ch), bits.size // WORD_BITS, from_rest=True)
    y = line.run(bits, codes)
    first = line.width - 1 - ch.n_before
    return y[first + line.latency_bits:], bits[first:bits.size - line.latency_bits]


def test_single_tap_pulse_gives_current_times_cursor():
    ch = channel({0: 10.0})
    bits = np.tile([1, 0, 0, 1, 1, 0, 1], 40)
    y, decided = far_end(ch, MAIN_ONLY, bits)
    # y = I_main h(0) b: 6 mA x 10 V/A = 60 mV
    assert np.allclose(y, 0.060 * (2 * decided - 1), atol=1e-12)
    assert link.eye_height(ch, MAIN_ONLY, n_bits=2000) == pytest.approx(0.120, abs=1e-12)


def test_two_tap_channel_and_post1():
    ch = channel({0: 10.0, 1: 4.0})
    codes = {"pre": 0, "main": 50, "post1": 20, "post2": 0}
    bits = np.tile([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0], 40)
    y, decided = far_end(ch, codes, bits)
    b = 2.0 * bits - 1
    k = np.arange(bits.size)[(np.arange(bits.size) >= 2)]
    # p(0) = 5 mA x 10, p(1) = 5 mA x 4 - 2 mA x 10, p(2) = -2 mA x 4 (post1 cross-wired)
    expected = 0.050 * b[k] + (0.020 - 0.020) * b[k - 1] - 0.008 * b[k - 2]
    first = ch.h.size - ch.n_before - 1
    assert np.allclose(y, expected[first - 2:first - 2 + y.size], atol=1e-12)
    assert link.zero_forcing_codes(ch, 50)["post1"] == 20


def test_pre_tap_subtracts_the_next_bit_not_the_last():
    ch = channel({0: 10.0})
    codes = {"pre": 20, "main": 60, "post1": 0, "post2": 0}
    bits = np.array([0, 1, 1, 0, 1, 0, 0] * 40)
    y, decided = far_end(ch, codes, bits)
    first = ch.h.size - ch.n_before - 1
    nxt = bits[first + 1:first + 1 + y.size]
    b = 2 * decided - 1
    # y_k = (I_main b_k - I_pre b_k+1) h(0): 60 mV less 10 mV when the next bit agrees, plus 10 when not
    assert np.allclose(y, 0.060 * b - 0.010 * (2 * nxt - 1), atol=1e-12)


def test_best_and_zero_forcing_codes_null_post1():
    ch = channel({0: 10.0, 1: 2.5})
    best, eye = link.best_codes(ch, 60)
    # p(1) = 6 mA x 2.5 - I_post1 x 10 = 0 at 1.5 mA = 15 codes; pre and post2 would only add ISI
    assert best == {"pre": 0, "main": 60, "post1": 15, "post2": 0}
    assert eye == pytest.approx(2 * (0.060 - 0.0015 * 2.5), abs=1e-12)
    assert link.zero_forcing_codes(ch, 60) == best


def test_exhaustive_search_finds_what_the_coarse_one_misses():
    # the exhaustive search is the best of the whole 32 x 32 x 32 grid of side-tap codes
    ch = channel({0: 10.0, 1: 2.3, 2: -0.9})
    dac, h = link.dac_table(), {t: ch.h for t in TAPS}
    every = np.arange(32)
    eyes = corner.peak_distortion_eyes(dac, h, (), 60, every, every, every, ch.n_before)
    best, eye = link.best_codes(ch, 60)
    assert eye == pytest.approx(eyes.max(), abs=1e-15)
    assert (best["pre"], best["post1"], best["post2"]) == np.unravel_index(np.argmax(eyes), eyes.shape)
    assert corner.peak_distortion_eye(dac, h, (), best, ch.n_before) == pytest.approx(eye, abs=1e-15)


def test_crosstalk_closes_the_eye_by_its_peak():
    quiet = channel({0: 10.0})
    noisy = channel({0: 10.0}, aggressors=({0: 1.0}, {1: -0.5}))
    assert link.eye_height(quiet, MAIN_ONLY, 4000) == pytest.approx(0.120, abs=1e-12)
    # each aggressor subtracts 2 |I h_a| in the worst of its PRBS: 12 mV and 6 mV
    assert link.eye_height(noisy, MAIN_ONLY, 4000) == pytest.approx(0.120 - 0.012 - 0.006, abs=1e-9)
    assert link.peak_distortion_eye(noisy, MAIN_ONLY) == pytest.approx(0.120 - 0.012 - 0.006, abs=1e-12)


@pytest.mark.parametrize("codes", [{"pre": 7, "main": 55, "post1": 12, "post2": 3},
                                   {"pre": 0, "main": 40, "post1": 31, "post2": 9}])
def test_word_by_word_is_the_sum_of_kernels_times_symbols(codes):
    ch = channel({-1: 1.5, 0: 10.0, 1: 4.0, 2: 1.5, 5: -0.5}, aggressors=({0: 0.4, 1: -0.3}, {-1: 0.2}))
    words = 40
    bits = np.random.default_rng(3).integers(0, 2, words * WORD_BITS)
    line = corner.BlockLink(link.kernels(ch), words, from_rest=True)
    stream = np.concatenate([line.word(bits[20 * w:20 * w + 20], codes) for w in range(words)])
    assert line.latency_bits == ch.n_before + 1
    # y_k = sum_n h(n) x_(k-n) + FEXT, x_k = I_main b_k - I_pre b_k+1 - I_post1 b_k-1 - I_post2 b_k-2, nothing
    # before bit 0 (the last bit's pre tap waits for the next word)
    i = {t: codes[t] * LSB[t] for t in TAPS}

    def launched(b):
        s = np.concatenate(([0.0, 0.0], 2.0 * b - 1, [0.0]))
        x = i["main"] * s[2:-1] - i["pre"] * s[3:] - i["post1"] * s[1:-2] - i["post2"] * s[:-3]
        x[-1] = 0.0
        return x

    def through(x, h):
        return np.convolve(x, h)[ch.n_before:ch.n_before + x.size]
    expected = through(launched(bits), ch.h)
    for h_a, (order, seed) in zip(ch.h_aggressors, corner.AGGRESSOR_PRBS):
        expected += through(launched(measure.prbs(order, bits.size, seed)), h_a)
    # stream[j] is bit j - latency
    assert np.allclose(stream[line.latency_bits:], expected[:stream.size - line.latency_bits], atol=1e-12)
    again = corner.BlockLink(link.kernels(ch), words, from_rest=True)
    assert np.allclose(again.run(bits, codes), stream, rtol=0, atol=1e-15)   # all words at once: the same samples


def test_codes_change_at_the_word_they_are_given():
    ch = channel({0: 10.0})
    line = corner.BlockLink(link.kernels(ch), 5, from_rest=True)
    ones = np.ones(20, dtype=int)
    out = [line.word(ones, MAIN_ONLY), line.word(ones, {"pre": 0, "main": 30, "post1": 0, "post2": 0})]
    out += [line.word(ones, MAIN_ONLY) for _ in range(3)]
    y = np.concatenate(out)[line.latency_bits:line.latency_bits + 60]
    assert np.allclose(y, np.repeat([0.060, 0.030, 0.060], 20), atol=1e-12)


def test_from_rest_sends_nothing_before_bit_0():
    # the corner model's idle line sends zeros at the first word's codes; from rest, no current at all
    ch = channel({0: 10.0, 3: 2.0})
    ones = np.ones(20, dtype=int)
    rest, idle = (corner.BlockLink(link.kernels(ch), 3, from_rest=r) for r in (True, False))
    y_rest, y_idle = (np.concatenate([line.word(ones, MAIN_ONLY) for _ in range(3)]) for line in (rest, idle))
    latency = rest.latency_bits
    assert np.allclose(y_rest[:latency], 0.0, atol=1e-15)
    # bit 0 reads 60 mV either way; bits 0..2 see the idle zeros' post-cursor (-12 mV) only when not from rest
    assert y_rest[latency] == pytest.approx(0.060) and y_idle[latency] == pytest.approx(0.060 - 0.012)


def test_load_channel_reads_what_characterise_writes(tmp_path):
    path = write_npz(tmp_path / "r.npz")
    long = link.load_channel(path, "long")
    assert len(long.aggressors) == 2 and long.h[long.n_before] == pytest.approx(10.0)
    assert link.load_channel(path, "short").aggressors == ()


@pytest.mark.parametrize("overrides", [{"long_victim": None}, {"long_aggressor2": None},
                                       {"long_victim": np.full(64 * UI16, np.nan)},
                                       {"long_victim": np.zeros((2, 64 * UI16))},
                                       {"long_aggressor1": pulse({0: 0.1}, length=40 * UI16)},
                                       {"long_victim": -pulse({0: 10.0})},
                                       {"dt_s": UI / 8}, {"ui_s": None}, {"ui_s": np.array([UI, UI])}])
def test_garbled_response_file_fails(tmp_path, overrides):
    path = write_npz(tmp_path / "bad.npz", **overrides)
    with pytest.raises(corner.ModelError):
        link.load_channel(path, "long")


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(corner.ModelError):
        link.load_channel(tmp_path / "none.npz", "long")
    (tmp_path / "text.npz").write_text("not an npz")
    with pytest.raises(corner.ModelError):
        link.load_channel(tmp_path / "text.npz", "long")
    with pytest.raises(corner.ModelError):
        link.load_channel(write_npz(tmp_path / "r.npz"), "medium")


def test_bad_codes_and_bits_fail():
    ch = channel({0: 10.0})
    line = corner.BlockLink(link.kernels(ch), 1, from_rest=True)
    with pytest.raises(corner.ModelError):
        line.word(np.ones(20, dtype=int), {"pre": 0, "main": 60, "post1": 0})
    with pytest.raises(corner.ModelError):
        line.word(np.ones(20, dtype=int), {"pre": 32, "main": 60, "post1": 0, "post2": 0})
    with pytest.raises(corner.ModelError):
        line.word(np.ones(19, dtype=int), MAIN_ONLY)
    with pytest.raises(corner.ModelError):
        line.word(np.full(20, 2), MAIN_ONLY)
    with pytest.raises(corner.ModelError):
        line.run(np.ones(40, dtype=int), MAIN_ONLY)                 # two words on a one-word link
    with pytest.raises(corner.ModelError):
        corner.sampled_eye(link.kernels(ch), MAIN_ONLY, n_bits=2010)  # not whole words


# far end

def test_error_sign_against_target_and_decision():
    # (y, d, e) with target 0.1 V; e agrees with d_k+1, d_k-1 and d_k-2 (all d) exactly when e == d
    cases = [(0.15, 1, 1), (0.05, 1, 0), (-0.15, 0, 0), (-0.05, 0, 1)]
    for y, d, e in cases:
        far = farend.FarEnd(target_v=0.1, step_v=1e-9)
        fb = [far.word(np.full(20, y)) for _ in range(8)][-1]     # words 4..7: the history is this word's too
        assert fb.n == 4 * farend.COUNTED_BITS
        agree = fb.n if e == d else 0
        assert (fb.pre, fb.post1, fb.post2) == (agree, agree, agree), y
        assert fb.seen == (0b1000 if d else 0b0100) | (0b10 if e else 0b01), y


@pytest.mark.parametrize("start_v", [0.0, 0.2])
def test_target_tracks_the_cursor_from_either_side(start_v):
    far = farend.FarEnd(target_v=start_v)
    rng = np.random.default_rng(5)
    for _ in range(40):
        far.word(0.08 * (2 * rng.integers(0, 2, 20) - 1) + 0.002 * rng.standard_normal(20))
    # sign-sign converges on the median |y| = 80 mV and dithers by a step or two
    assert far.target_v == pytest.approx(0.080, abs=3e-3)


def counts_by_hand(bits, errors, words):
    """Agreements of e_k with d_k+1, d_k-1, d_k-2 over bits 0..18 of each listed word (d before bit 0: zeros)."""
    d = np.concatenate(([0, 0], bits))
    n = pre = post1 = post2 = 0
    for w in words:
        for i in range(19):
            k = 20 * w + i
            e = errors[k]
            n += 1
            pre += e == d[k + 3]
            post1 += e == d[k + 1]
            post2 += e == d[k]
    return n, pre, post1, post2


@pytest.mark.parametrize("phase", [0, 3])
def test_feedback_counts_every_fourth_word(phase):
    # samples +-0.1 V and +-0.02 V about a 0.05 V target: d from the sign, e from |y| against the target
    far = farend.FarEnd(target_v=0.05, step_v=1e-9, phase=phase)
    rng = np.random.default_rng(9)
    words = [rng.integers(0, 2, 20) for _ in range(40)]
    big = [rng.integers(0, 2, 20) for _ in range(40)]
    bits, errors = np.concatenate(words), np.concatenate([np.where(b == 1, w, 1 - w) for w, b in zip(words, big)])
    got = []
    for w, (word, b) in enumerate(zip(words, big)):
        y = np.where(b == 1, 0.1, 0.02) * (2 * word - 1)
        fb = far.word(y)
        assert (fb is not None) == (w >= phase and (w - phase) % 4 == 3), w
        if fb is not None:
            got.append((w, fb))
    assert got
    for w, fb in got:
        assert (fb.n, fb.pre, fb.post1, fb.post2) == counts_by_hand(bits, errors, range(w - 3, w + 1)), w
        assert fb.seen == 0b1111
        assert fb.bus() == {"fb_n": fb.n, "fb_pre": fb.pre, "fb_post1": fb.post1, "fb_post2": fb.post2,
                            "fb_seen": fb.seen}


def test_flipped_and_stuck_error_signs():
    y = np.full(20, 0.15)                      # e = d = 1 at target 0.1: every bit agrees
    counts = []
    for far in (farend.FarEnd(target_v=0.1, step_v=1e-9, flip=0.25, flip_seed=3),
                farend.FarEnd(target_v=0.1, step_v=1e-9, stuck_err=0)):
        fbs = [far.word(y) for _ in range(400)]
        counts.append(sum(fb.pre for fb in fbs if fb) / sum(fb.n for fb in fbs if fb))
    assert counts[0] == pytest.approx(0.75, abs=0.02) and counts[1] == 0.0


@pytest.mark.parametrize("kwargs", [{"feedback_words": 7}, {"phase": 4}, {"flip": 1.5}, {"stuck_err": 2},
                                    {"feedback_words": 0}])
def test_far_end_rejects_bad_settings(kwargs):
    with pytest.raises(farend.FarEndError):
        farend.FarEnd(**kwargs)


def test_far_end_rejects_a_bad_word():
    far = farend.FarEnd()
    with pytest.raises(farend.FarEndError):
        far.word(np.zeros(19))
    with pytest.raises(farend.FarEndError):
        far.word(np.full(20, np.nan))
    with pytest.raises(farend.FarEndError):
        far.word(None)


def test_random_transfer_counts_half_of_its_bits():
    rng = np.random.default_rng(4)
    fbs = [farend.random_transfer(rng) for _ in range(400)]
    assert all(fb.n == 76 and fb.seen == 0b1111 and 0 <= min(fb.pre, fb.post1, fb.post2) for fb in fbs)
    assert sum(fb.post1 for fb in fbs) / sum(fb.n for fb in fbs) == pytest.approx(0.5, abs=0.01)
