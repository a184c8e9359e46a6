"""Bit-by-bit link model: far-end samples y_k = sum_n p(n) b_(k-n) + FEXT of the four-tap FIR over a channel's
pulse response, word by word with the codes in force; eye height and peak-distortion codes for fixed codes."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from txslice import measure

UI = 50e-12                   # s
OVERSAMPLE = 16               # response samples a UI
WORD_BITS = 20
TAPS = ("pre", "main", "post1", "post2")
LSB_A = {"pre": 50e-6, "main": 100e-6, "post1": 100e-6, "post2": 50e-6}   # A a code step
CODE_MAX = {"pre": 31, "main": 63, "post1": 31, "post2": 31}
AGGRESSOR_PRBS = ((15, 0x5a5), (31, 0x2b7c1))   # (order, seed) of each aggressor, as the lane bench
DATA_PRBS = (15, 0x1d3)
RESPONSE_KEYS = {"short": ("short_victim", ()), "long": ("long_victim", ("long_aggressor1", "long_aggressor2"))}


class ModelError(ValueError):
    """A response file, code or bit sequence that the model can't use."""


@dataclass(frozen=True)
class Channel:
    """Pulse responses in V per A of tap current (b = +-1), sampled every UI/16 on one time grid.

    The cursor phase is the largest peak of the victim's response; h(n) is the victim sampled n UI after it,
    and each aggressor's FEXT response is sampled at the same instants (aggressors launch with the victim).
    """
    victim: np.ndarray
    aggressors: tuple = ()
    dt_s: float = UI / OVERSAMPLE

    @property
    def cursor_index(self):
        return int(np.argmax(self.victim))

    @property
    def n_before(self):
        """Pre-cursor samples held: every UI back to the start of the record."""
        return self.cursor_index // OVERSAMPLE

    def sampled(self, response):
        """response at the cursor phase, one sample a UI: index m is n = m - n_before."""
        first = self.cursor_index - OVERSAMPLE * self.n_before
        return np.asarray(response[first::OVERSAMPLE], dtype=float)

    @property
    def h(self):
        return self.sampled(self.victim)

    @property
    def h_aggressors(self):
        return tuple(self.sampled(a) for a in self.aggressors)


def _checked_array(data, key):
    if key not in data:
        raise ModelError(f"response file lacks {key!r}")
    a = np.asarray(data[key])
    if a.ndim != 1 or a.size < 4 * OVERSAMPLE or not np.issubdtype(a.dtype, np.floating):
        raise ModelError(f"{key}: expected a 1-D float array of at least {4 * OVERSAMPLE} samples, "
                         f"got {a.dtype} {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{key} has non-finite values")
    return a


def load_channel(path, name):
    """Channel "short" or "long" from an npz written by benches/characterise.py; a bad file raises ModelError."""
    if name not in RESPONSE_KEYS:
        raise ModelError(f"channel must be one of {sorted(RESPONSE_KEYS)}, got {name!r}")
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no response file {path}")
    try:
        data = dict(np.load(path, allow_pickle=False))
    except (OSError, ValueError) as exc:
        raise ModelError(f"unreadable response file {path}: {exc}") from exc
    for key in ("ui_s", "dt_s"):
        if key not in data or np.asarray(data[key]).shape != ():
            raise ModelError(f"response file lacks the scalar {key!r}")
    ui, dt = float(data["ui_s"]), float(data["dt_s"])
    # atol=0: picosecond quantities sit far below isclose's default absolute tolerance
    if not (np.isclose(ui, UI, rtol=1e-9, atol=0) and np.isclose(dt, UI / OVERSAMPLE, rtol=1e-9, atol=0)):
        raise ModelError(f"response file has UI {ui:g} s and step {dt:g} s; the model needs {UI:g} and UI/16")
    victim_key, aggressor_keys = RESPONSE_KEYS[name]
    victim = _checked_array(data, victim_key)
    aggressors = tuple(_checked_array(data, k) for k in aggressor_keys)
    if any(a.size != victim.size for a in aggressors):
        raise ModelError(f"{name}: aggressor and victim responses differ in length")
    if victim.max() <= 0:
        raise ModelError(f"{victim_key} has no positive peak: not a pulse response")
    return Channel(victim, aggressors, dt)


def checked_codes(codes, error=ModelError):
    """{tap: int} from codes {pre, main, post1, post2}; a missing, non-integer or out-of-range code raises error."""
    if codes is None:
        raise error("codes are missing")
    out = {}
    for tap in TAPS:
        if tap not in codes:
            raise error(f"code of {tap} is missing")
        code = codes[tap]
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise error(f"{tap} code must be an integer, got {code!r}")
        if not 0 <= code <= CODE_MAX[tap]:
            raise error(f"{tap} code {code} lies outside 0..{CODE_MAX[tap]}")
        out[tap] = int(code)
    return out


def tap_currents(codes):
    """Tap currents in A from codes {pre, main, post1, post2}; a missing or out-of-range code raises."""
    return {tap: code * LSB_A[tap] for tap, code in checked_codes(codes).items()}


def shifted(h, k):
    """h(n + k) on the same index grid, zero beyond the record."""
    out = np.zeros_like(h)
    if k >= 0:
        out[:h.size - k] = h[k:]
    else:
        out[-k:] = h[:h.size + k]
    return out


def equalised_pulse(h, currents):
    """p(n) = I_main h(n) - I_pre h(n+1) - I_post1 h(n-1) - I_post2 h(n-2): side taps are cross-wired."""
    return (currents["main"] * h - currents["pre"] * shifted(h, 1)
            - currents["post1"] * shifted(h, -1) - currents["post2"] * shifted(h, -2))


def _bits(bits, name="bits"):
    if bits is None:
        raise ModelError(f"{name} are missing")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ModelError(f"{name} must be a non-empty 1-D sequence of 0 and 1")
    return b.astype(np.int8)


def _symbols(bits, name="bits"):
    return 2.0 * _bits(bits, name) - 1.0


def far_end_samples(channel, codes, bits, aggressor_bits=None):
    """y_k at the cursor phase for a whole bit sequence with fixed codes; the first and last samples whose
    pulse reaches outside the sequence are dropped. Returns (y, the bits they decide)."""
    b = _symbols(bits)
    currents = tap_currents(codes)
    y = _convolved(equalised_pulse(channel.h, currents), b, channel.n_before)
    if channel.aggressors:
        if aggressor_bits is None or len(aggressor_bits) != len(channel.aggressors):
            raise ModelError(f"the channel has {len(channel.aggressors)} aggressors: give their bits")
        for h_a, a_bits in zip(channel.h_aggressors, aggressor_bits):
            a = _symbols(a_bits, "aggressor bits")
            if a.size < b.size:
                raise ModelError("aggressor bits are shorter than the data")
            y = y + _convolved(equalised_pulse(h_a, currents), a[:b.size], channel.n_before)
    n_after = channel.h.size - channel.n_before - 1
    keep = slice(n_after, b.size - channel.n_before - 1)
    if keep.stop - keep.start < 2:
        raise ModelError(f"{b.size} bits don't cover the pulse's {channel.h.size} UI")
    return y[keep], _bits(bits)[keep]


def _convolved(p, b, n_before):
    # y_k = sum_n p(n) b_(k-n) with p's index m = n + n_before
    full = np.convolve(b, p)
    return full[n_before:n_before + b.size]


def default_aggressor_bits(n, count=len(AGGRESSOR_PRBS)):
    """n bits of each aggressor's own PRBS, the first `count` of them."""
    return [measure.prbs(order, n, seed) for order, seed in AGGRESSOR_PRBS[:count]]


def eye_height(channel, codes, n_bits=20000, seed=DATA_PRBS[1]):
    """Inner eye at the cursor phase over PRBS15 data (both aggressors on their own PRBS where the channel
    has them): min y over the ones less max y over the zeros, as txslice.measure.eye at one phase."""
    bits = measure.prbs(DATA_PRBS[0], n_bits, seed)
    aggressor_bits = default_aggressor_bits(n_bits, len(channel.aggressors)) if channel.aggressors else None
    y, decided = far_end_samples(channel, codes, bits, aggressor_bits)
    return float(y[decided == 1].min() - y[decided == 0].max())


def peak_distortion_eye(channel, codes):
    """2 (p(0) - sum over n != 0 of |p(n)| - sum over aggressors and n of |p_a(n)|): the worst-case eye."""
    currents = tap_currents(codes)
    p = equalised_pulse(channel.h, currents)
    cursor = p[channel.n_before]
    isi = np.abs(p).sum() - abs(cursor)
    fext = sum(np.abs(equalised_pulse(h_a, currents)).sum() for h_a in channel.h_aggressors)
    return 2 * (cursor - isi - fext)


def best_codes(channel, main):
    """Side-tap codes with the widest peak-distortion eye at this main code, by brute force over 32^3;
    returns (codes, eye in V)."""
    i_main = main * LSB_A["main"]
    post1 = np.arange(32)[:, None, None] * LSB_A["post1"]
    post2 = np.arange(32)[None, :, None] * LSB_A["post2"]
    responses = (channel.h,) + channel.h_aggressors      # victim first
    best = None
    for pre_code in range(32):
        i_pre = pre_code * LSB_A["pre"]
        eye = 0.0
        for r, response in enumerate(responses):
            p = (i_main * response - i_pre * shifted(response, 1))[None, None, :] \
                - post1 * shifted(response, -1)[None, None, :] - post2 * shifted(response, -2)[None, None, :]
            if r == 0:
                cursor = p[..., channel.n_before]
                eye = eye + 2 * cursor - 2 * (np.abs(p).sum(axis=-1) - np.abs(cursor))
            else:
                eye = eye - 2 * np.abs(p).sum(axis=-1)
        i, j = np.unravel_index(np.argmax(eye), eye.shape)
        if best is None or eye[i, j] > best[1]:
            best = ({"pre": pre_code, "main": int(main), "post1": int(i), "post2": int(j)}, float(eye[i, j]))
    return best


def zero_forcing_currents(channel, main):
    """Side-tap currents (A) that null p(-1), p(1) and p(2) at this main code, unbounded."""
    h, c = channel.h, channel.n_before
    # rows: p(-1), p(1), p(2); columns: I_pre, I_post1, I_post2
    a = np.array([[h[c], h[c - 2], h[c - 3]],
                  [h[c + 2], h[c], h[c - 1]],
                  [h[c + 3], h[c + 1], h[c]]])
    rhs = main * LSB_A["main"] * np.array([h[c - 1], h[c + 1], h[c + 2]])
    return dict(zip(("pre", "post1", "post2"), np.linalg.solve(a, rhs)))


def zero_forcing_codes(channel, main):
    """zero_forcing_currents rounded to codes and clamped to 0..31."""
    codes = {tap: int(np.clip(np.rint(i / LSB_A[tap]), 0, CODE_MAX[tap]))
             for tap, i in zero_forcing_currents(channel, main).items()}
    codes["main"] = int(main)
    return codes


class Link:
    """The link bit by bit: word(bits, codes) launches 20 bits (bit 0 first) with the codes in force and
    returns the 20 far-end samples taken in that word's time, which belong to bits launched `latency_bits`
    earlier (the channel's cursor delay, whole UIs). Aggressors send their own PRBS with the same codes."""

    def __init__(self, channel, max_words, aggressor_prbs=AGGRESSOR_PRBS):
        if not isinstance(max_words, (int, np.integer)) or max_words < 1:
            raise ModelError(f"max_words must be a positive integer, got {max_words!r}")
        self.channel = channel
        self.latency_bits = channel.n_before + 1        # the pre tap needs b_(k+1) a UI later
        self.h = channel.h
        self.h_aggressors = channel.h_aggressors
        n = max_words * WORD_BITS + 1
        self._pad = self.h.size                          # leading zeros: the line is idle before bit 0
        self._b = np.zeros(self._pad + n)                # victim symbols, +-1
        self._agg_b = [np.concatenate((np.zeros(self._pad), _symbols(measure.prbs(o, n, s), "aggressor")))
                       for o, s in aggressor_prbs[:len(self.h_aggressors)]]
        self._currents = np.zeros((4, self._pad + n))    # pre, main, post1, post2 of each bit, A
        self._x = np.zeros(self._pad + n)                # launched victim symbol of each bit, A
        self._agg_x = [np.zeros(self._pad + n) for _ in self._agg_b]
        self._h_rev = self.h[::-1]
        # row m of a window view is x[m : m + h.size]: views of the buffers, which word() fills in place
        self._x_rows = sliding_window_view(self._x, self.h.size)
        self._agg_rows = [sliding_window_view(agg_x, self.h.size) for agg_x in self._agg_x]
        self._agg_rev = [h_a[::-1] for h_a in self.h_aggressors]
        self.words_sent = 0
        self.max_words = max_words

    def _launch(self, b, first, last):
        # x_k = I_main b_k - I_pre b_(k+1) - I_post1 b_(k-1) - I_post2 b_(k-2), codes of bit k's word
        i = self._currents[:, first:last]
        return (i[1] * b[first:last] - i[0] * b[first + 1:last + 1] - i[2] * b[first - 1:last - 1]
                - i[3] * b[first - 2:last - 2])

    def word(self, bits, codes):
        """Far-end samples (V) of one word's time; bits are the 20 bits launched now, bit 0 first."""
        if self.words_sent >= self.max_words:
            raise ModelError(f"more than max_words = {self.max_words} words")
        b = _symbols(bits)
        if b.size != WORD_BITS:
            raise ModelError(f"a word has {WORD_BITS} bits, got {b.size}")
        currents = tap_currents(codes)
        start = self._pad + self.words_sent * WORD_BITS
        self._b[start:start + WORD_BITS] = b
        self._currents[:, start:start + WORD_BITS] = np.array([[currents[t]] for t in TAPS])
        # bit start + 19 waits for the next word's bit 0 (its pre tap)
        first, last = start - 1, start + WORD_BITS - 1
        if self.words_sent == 0:
            first = start
        self._x[first:last] = self._launch(self._b, first, last)
        for agg_b, agg_x in zip(self._agg_b, self._agg_x):
            agg_x[first:last] = self._launch(agg_b, first, last)
        self.words_sent += 1
        # y_k = sum_n h(n) x_(k-n) for k = start - latency .. + 19: needs x up to k + n_before = last - 1
        k0 = start - self.latency_bits
        n_after = self.h.size - 1 - self.channel.n_before
        # rows x[k0 - n_after + j : + h.size] for j = 0..19, copied whole from the window view (the same matrix
        # and product as an index gather, without building the index)
        rows = slice(k0 - n_after, k0 - n_after + WORD_BITS)
        y = np.ascontiguousarray(self._x_rows[rows]) @ self._h_rev
        for agg_rows, h_rev in zip(self._agg_rows, self._agg_rev):
            y = y + np.ascontiguousarray(agg_rows[rows]) @ h_rev
        return y
