"""The far end's clock recovery on the link model: an edge-sampling bang-bang (Alexander) loop that tracks word by
word inside tap training (TrackingCdr, the instant training and the eyes use), its lock with the codes held on the
victim's equalised pulse response (bang_bang_lock) and on a sampled waveform (waveform_lock, the lane's); a
Mueller-Mueller rule, q(-1) = q(+1), is kept beside it for comparison.

Alexander: the edge sampler sits half a UI after the data sampler; on each transition b_i != b_i+1 it votes
b_i sign(v_edge) (+1: the edge sample still reads bit i, the clock is early). The loop settles where the mean vote
over PRBS15 is zero with a negative slope, the data sampler half a UI before it. The votes take Gaussian noise on
the edge sample (E[sign(v + n)] = erf(v / (sqrt2 sigma))). The lock with the codes held leaves out crosstalk, the
edge-history families, the output stage's compression and the slot-to-slot timing (the slot-averaged linear pulses
only); the tracking loop reads the whole block model, aggressors included. Both leave out jitter.

Mueller-Mueller is not the model's rule: the transmitter's sign-sign LMS drives q(-1) and q(+1) to zero at
whatever instant it trains at, so with the pre and post taps free the rule's balance holds at every instant and
sets none.
"""
import numpy as np

from model.corner import DATA_PRBS, FINE, N_AFTER, N_BEFORE, NOISE_V, ModelError
from txslice import measure
from txslice.slice import CURSOR, SIGN, TAPS

LOCK_SPAN = FINE              # data-sampler phases scanned either side of the pulse's peak, grid steps


def equalised_wave(model, channel, codes):
    """q[m]: the far-end response to one symbol at these codes on the record's grid, m the index of its data
    sample (corner.equalised on every grid step): sum_T sign_T I_T p_T[m + cursor_T FINE], p_T the tap's
    slot-averaged linear pulse."""
    if channel not in model.far:
        raise ModelError(f"no channel {channel!r} in the model")
    mean = model.far[channel]["pulses"].mean(axis=1)
    currents = model.currents(codes)
    q = np.zeros(mean.shape[-1])
    for i, tap in enumerate(TAPS):
        q = q + SIGN[tap] * currents[tap] * np.roll(mean[i], -CURSOR[tap] * FINE)
    return q


def _pulse(q):
    q = np.asarray(q, dtype=float)
    if q.ndim != 1 or q.size < 4 * FINE or not np.all(np.isfinite(q)):
        raise ModelError("a pulse response must be a finite vector of at least 4 UI")
    return q


DEAD_ZONE = 1e-3              # mean vote taken as zero: a detector flat within it locks at the flat's middle


def _crossing(scan, values, level, start=0):
    """First fractional position from scan[start] where values fall from above level to level or below."""
    for k in range(start, values.size - 1):
        if values[k] > level >= values[k + 1]:
            return k, scan[k] + (scan[k + 1] - scan[k]) * (values[k] - level) / (values[k] - values[k + 1])
    return None


def _zero_downward(scan, values, dead_zone=0.0):
    """Positions where values cross zero downward: the middle of each fall from +dead_zone to -dead_zone
    (a detector flat at zero over a range, as a bang-bang one is on a pulse with a gap in its ISI, settles at
    the range's middle); linear interpolation between the scanned points."""
    scan, values = np.asarray(scan, dtype=float), np.asarray(values, dtype=float)
    out, start = [], 0
    while True:
        upper = _crossing(scan, values, dead_zone, start)
        if upper is None:
            return out
        lower = _crossing(scan, values, -dead_zone, upper[0])
        if lower is None:
            return out
        out.append(0.5 * (upper[1] + lower[1]))
        start = lower[0] + 1


def _nearest_lock(q, scan, detector, peak, rule, dead_zone=0.0):
    locks = _zero_downward(scan, detector, dead_zone)
    if not locks:
        raise ModelError(f"the {rule} phase detector has no lock point within {LOCK_SPAN} steps of the peak")
    lock = min(locks, key=lambda x: abs(x - peak))
    if not np.interp(lock, np.arange(q.size), q) > 0:
        raise ModelError(f"the {rule} lock samples a cursor that is not positive (a swapped sign?)")
    return float(lock)


def bang_bang_detector(q, bits, data_indices, noise_v, n_before=N_BEFORE, n_after=N_AFTER["long"]):
    """Mean vote of an Alexander phase detector against the data sampler's index d on q's grid: the edge sample
    of each transition b_i != b_i+1 at d + FINE/2, v = sum_n b_i-n q[d + FINE/2 + n FINE] over the periodic
    sequence `bits`, voting b_i erf(v / (sqrt2 noise_v)) (hard signs if noise_v is 0)."""
    q = _pulse(q)
    b = 2.0 * measure._bits(bits, "bits", min_len=2 * (n_before + n_after + 2)) - 1
    if not noise_v >= 0:
        raise ModelError(f"noise {noise_v!r} V must be zero or positive")
    d = np.asarray(data_indices, dtype=int)
    n = np.arange(-n_before, n_after + 1)
    idx = d[:, None] + FINE // 2 + n[None, :] * FINE
    if idx.min() < 0 or idx.max() >= q.size:
        raise ModelError("the detector's samples run off the pulse")
    kernel = np.zeros((d.size, b.size))
    kernel[:, n % b.size] = q[idx]
    # v[i] = sum_n b[i - n] kernel[n]: circular over one sequence period
    edge = np.fft.irfft(np.fft.rfft(b)[None, :] * np.fft.rfft(kernel, axis=1), b.size, axis=1)
    transition = b != np.roll(b, -1)
    level = edge[:, transition]
    from scipy import special           # here, not at the top: the tracking loop runs inside Icarus
    vote = np.sign(level) if noise_v == 0 else special.erf(level / (np.sqrt(2) * noise_v))
    return (b[transition][None, :] * vote).mean(axis=1)


def bang_bang_lock(q, noise_v, bits=None, peak=None, n_after=N_AFTER["long"]):
    """Data-sampler index (fractional, on q's grid) where the Alexander detector settles nearest the pulse's
    peak (argmax q unless given), over PRBS15 (the lane's victim seed) unless bits are given; the edge samples
    take n_after UIs of the pulse's tail."""
    q = _pulse(q)
    bits = measure.prbs(DATA_PRBS[0], 2 ** DATA_PRBS[0] - 1, DATA_PRBS[1]) if bits is None else bits
    peak = int(np.argmax(q)) if peak is None else int(peak)
    scan = np.arange(peak - LOCK_SPAN, peak + LOCK_SPAN + 1)
    detector = bang_bang_detector(q, bits, scan, noise_v, N_BEFORE, n_after)
    return _nearest_lock(q, scan, detector, peak, "bang-bang", DEAD_ZONE)


def mueller_muller_lock(q, peak=None):
    """Data-sampler index (fractional) nearest the pulse's peak where q(-1 UI) = q(+1 UI): the detector
    q[d + FINE] - q[d - FINE] crosses from positive to negative."""
    q = _pulse(q)
    peak = int(np.argmax(q)) if peak is None else int(peak)
    scan = np.arange(peak - LOCK_SPAN, peak + LOCK_SPAN + 1)
    if scan[0] - FINE < 0 or scan[-1] + FINE >= q.size:
        raise ModelError("the detector's samples run off the pulse")
    detector = q[scan + FINE] - q[scan - FINE]
    return _nearest_lock(q, scan, detector, peak, "Mueller-Mueller")


def waveform_lock(t, v, t_first, ui, bits, centre, steps=FINE):
    """The Alexander detector's lock on a sampled far-end waveform (the lane's), in UI from t_first: bits[i]
    is the bit of the UI from t_first + i ui, read near data phase `centre` (UI), or a whole UI either side of
    it where they read more open there (measure.eye's phase wraps round the UI); at each data phase p from
    that centre - 0.5 to + 0.5 UI (steps a UI) each transition bits[i] != bits[i+1] votes b_i sign(v) at
    t_first + (i + p + 1/2) ui, hard votes (the waveform's own noise); the lock is where the mean vote falls
    through zero nearest the centre, a flat zero run at its middle."""
    b = 2.0 * measure._bits(bits, "bits", min_len=8) - 1
    if not ui > 0 or not np.isfinite(centre) or not isinstance(steps, (int, np.integer)) or steps < 4:
        raise ModelError(f"ui {ui!r} must be positive, centre {centre!r} finite and steps {steps!r} at least 4")
    i = np.arange(2, b.size - 3)                    # clear of the record's ends at either end of the scan

    def inner(p):
        level = measure.sample(t, v, t_first + (i + p) * ui)
        return level[b[i] > 0].min() - level[b[i] < 0].max()
    centre = max((centre - 1, centre, centre + 1), key=inner)
    scan = centre + np.arange(-(steps // 2), steps // 2 + 1) / steps
    edges = i[b[i] != b[i + 1]]
    times = t_first + (edges[None, :] + scan[:, None] + 0.5) * ui
    level = measure.sample(t, v, times.ravel()).reshape(times.shape)
    detector = (b[edges][None, :] * np.sign(level)).mean(axis=1)
    locks = _zero_downward(scan, detector, DEAD_ZONE)
    if not locks:
        raise ModelError("the bang-bang detector has no lock point on the waveform within half a UI of "
                         f"{centre:.3f} UI (an inverted pair?)")
    return float(min(locks, key=lambda x: abs(x - centre)))


def lock(model, channel, codes, noise_v):
    """The receiver's data-sampler index on the model grid (fractional) at these codes: the Alexander lock on
    the victim's equalised pulse, searched round the main tap's far-end peak."""
    q = equalised_wave(model, channel, codes)
    peak = int(np.argmax(model.far[channel]["pulses"][TAPS.index("main")].mean(axis=0)))
    # a channel other than the two (a test's) takes the longer tail
    return bang_bang_lock(q, noise_v, peak=peak, n_after=N_AFTER.get(channel, N_AFTER["long"]))


# ---- the loop a receiver runs, word by word inside tap training ------------------------------------------

STEP = 1                      # grid steps a phase update: a 64-step phase interpolator, 1/64 UI (0.78 ps)
UPDATE_WORDS = 1              # words of votes summed to one update: one decision a word (1 ns)
LOCK_WORDS = 512              # the lock read at the end of a run: the mean phase over its last this many words


class TrackingCdr:
    """First-order bang-bang (Alexander) loop on the far end's own samples. Each word brings the data samples
    y_k at the phase in force and the edge samples half a UI later; on each transition d_k != d_k+1 of the
    decisions (the last bit of a word waits for the next word's first) the edge sample, with noise_v rms
    Gaussian noise, votes b_k sign(v_edge) (+1: it still reads bit k, the clock is early). Every update_words
    words the summed votes move the phase `step` grid steps later when positive, earlier when negative, and
    hold it at zero. The phase is the data sampler's grid index."""

    def __init__(self, phase, step=STEP, update_words=UPDATE_WORDS, noise_v=NOISE_V, seed=1):
        if not isinstance(phase, (int, np.integer)):
            raise ModelError(f"the CDR's phase is a grid index, got {phase!r}")
        if not isinstance(step, (int, np.integer)) or step < 1:
            raise ModelError(f"the CDR's step must be a positive number of grid steps, got {step!r}")
        if not isinstance(update_words, (int, np.integer)) or update_words < 1:
            raise ModelError(f"update_words must be a positive integer, got {update_words!r}")
        if not noise_v >= 0:
            raise ModelError(f"noise {noise_v!r} V must be zero or positive")
        self.phase, self.step, self.update_words, self.noise_v = int(phase), int(step), int(update_words), noise_v
        self._rng = np.random.default_rng(seed)
        self._carry = None            # (decision, edge sample) of the previous word's last bit
        self._votes = 0
        self.words = 0
        self.history = []             # phase in force at each word

    def word(self, data, edge):
        """One word's data and edge samples (V, bit 0 first, 20 each); returns the phase for the next word."""
        if data is None or edge is None:
            raise ModelError("data or edge samples are missing")
        y, v = np.asarray(data, dtype=float), np.asarray(edge, dtype=float)
        if y.ndim != 1 or y.size < 2 or v.shape != y.shape or not np.all(np.isfinite(y)) \
                or not np.all(np.isfinite(v)):
            raise ModelError(f"a word's data and edge samples are two finite vectors of one length, got "
                             f"{y.shape} and {v.shape}")
        self.history.append(self.phase)
        b = np.where(y > 0, 1, -1)
        v = v + self.noise_v * self._rng.standard_normal(v.size) if self.noise_v else v
        if self._carry is not None:
            b = np.concatenate(([self._carry[0]], b))
            v = np.concatenate(([self._carry[1]], v))
        transition = b[:-1] != b[1:]
        self._votes += int(np.sum(b[:-1][transition] * np.sign(v[:-1][transition])))
        self._carry = (b[-1], v[-1])
        self.words += 1
        if self.words % self.update_words == 0:
            self.phase += self.step * int(np.sign(self._votes))
            self._votes = 0
        return self.phase

    def lock(self, words=LOCK_WORDS):
        """The mean phase (fractional grid index) over the last `words` words (all of them if fewer)."""
        if not self.history:
            raise ModelError("the CDR has run no words")
        return float(np.mean(self.history[-int(words):]))
