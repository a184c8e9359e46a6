"""The far end's clock recovery on the link model: the instant a receiver samples at, from the victim's equalised
pulse response at the codes in force. The model's rule is an edge-sampling bang-bang (Alexander) phase detector;
a Mueller-Mueller rule, q(-1) = q(+1), is kept beside it for comparison.

Alexander: the edge sampler sits half a UI after the data sampler; on each transition b_i != b_i+1 it votes
b_i sign(v_edge) (+1: the edge sample still reads bit i, the clock is early). The loop settles where the mean vote
over PRBS15 is zero with a negative slope, the data sampler half a UI before it. The votes take Gaussian noise on
the edge sample (E[sign(v + n)] = erf(v / (sqrt2 sigma))). Left out: crosstalk, the edge-history families, the
output stage's compression, the slot-to-slot timing (the slot-averaged linear pulses only), jitter.

Mueller-Mueller is not the model's rule: the transmitter's sign-sign LMS drives q(-1) and q(+1) to zero at
whatever instant it trains at, so with the pre and post taps free the rule's balance holds at every instant and
sets none.
"""
import numpy as np
from scipy import special

from model import blocks
from model.corner import DATA_PRBS, FINE, N_AFTER, N_BEFORE, ModelError
from txslice import measure
from txslice.slice import TAPS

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
        q = q + blocks.SIGN[tap] * currents[tap] * np.roll(mean[i], -blocks.CURSOR[tap] * FINE)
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


def lock(model, channel, codes, noise_v):
    """The receiver's data-sampler index on the model grid (fractional) at these codes: the Alexander lock on
    the victim's equalised pulse, searched round the main tap's far-end peak."""
    q = equalised_wave(model, channel, codes)
    peak = int(np.argmax(model.far[channel]["pulses"][TAPS.index("main")].mean(axis=0)))
    # a channel other than the two (a test's) takes the longer tail
    return bang_bang_lock(q, noise_v, peak=peak, n_after=N_AFTER.get(channel, N_AFTER["long"]))
