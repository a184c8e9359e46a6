"""Statistical eye of the corner link model (model/corner.py): independent equiprobable symbols over the whole
equalised pulse response of the victim and of each aggressor, Gaussian noise, random and dual-Dirac jitter.

At sampling phase phi (from the sampling instant, corner.sampling_index) a +1 symbol's far-end level is

    v(phi)  = q_phi(0) + sum_(n != 0) b_n q_phi(n) + sum_k sum_n a_k,n g_k,phi - s_k(n) + noise

with every b_n, a_k,n = +-1 independent and equiprobable, q the victim's equalised pulse response at its codes
and g_k aggressor k's FEXT response to one of its symbols (launched s_k after the victim's UI starts). Its
distribution is the convolution of each term's two-point distribution (histograms on BIN_V bins), the noise
a Gaussian. A -1 symbol's level is the mirror image, so a slicer at y errs with

    BER(phi, y) = [P(v < y) + P(v < -y)] / 2

and the sampling instant's error tau (a dual Dirac at +-dj/2 convolved with a Gaussian of rj rms) averages
it along the phase axis: BER_j(phi, y) = E[BER(phi - tau, y)].

Takes the linear 'pulses' family, slot-averaged; leaves out the edge-history families (asym, dwell), the
output stage's compression, the slot-to-slot timing (carried instead by the ui_error_trimmed row's bound as the
dual Dirac) and the pulse beyond the kept span.
"""
from pathlib import Path

import numpy as np
from scipy import fft, interpolate, ndimage, signal, special

from model import corner
from model.corner import FINE, N_BEFORE, ModelError
from txslice import measure
from txslice.slice import TAPS, UI

BIN_V = 0.05e-3               # level histograms' bins
SPAN_FRACTION = 1e-3          # symbols kept: from the first to the last |q| at this fraction of the cursor
REFINE = 4                    # phase steps a model-grid step: 0.2 ps, finer than the 0.5 ps rms jitter
PHASE_SPAN_UI = 1.0           # phases scanned either side of the sampling instant, as corner.bathtub
NOISE_REACH = 10              # histogram reach past the worst pattern, in noise rms
TARGET_LOG10_BER = corner.TARGET_LOG10_BER

# the dual Dirac's width: the ui_error_trimmed row's bound (worst trimmed |UI - 50 ps| over both polarities, every
# seed and error set), which the trim holds at every corner and a receiver can rely on; read from the locked limits
# so it follows no one run
LIMITS = Path(__file__).resolve().parents[1] / "signoff/tx_slice.limits.toml"
DJ_ROW = "ui_error_trimmed"


def deterministic_jitter(limits=LIMITS):
    """The dual Dirac's width, s: the DJ_ROW row's max (ps) in the limits file; a missing file, row or bound
    raises ModelError."""
    import tomllib
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, ValueError) as exc:
        raise ModelError(f"no readable limits {limits}: {exc}") from exc
    found = [r for r in rows if isinstance(r, dict) and r.get("name") == DJ_ROW]
    if len(found) != 1 or found[0].get("unit") != "ps" or not isinstance(found[0].get("max"), (int, float)) \
            or not 0 < found[0]["max"] < 50:
        raise ModelError(f"{limits}: no single {DJ_ROW} row with a max in ps")
    return 1e-12 * float(found[0]["max"])


# ---- distributions on the voltage grid --------------------------------------------------------------------

def _pulses(pulses, name):
    p = np.asarray(pulses, dtype=float)
    if p.ndim != 2 or p.shape[0] == 0 or p.shape[1] == 0:
        raise ModelError(f"{name} must be a non-empty [phase, symbol] array, got shape {p.shape}")
    if not np.all(np.isfinite(p)):
        raise ModelError(f"{name} holds a value that is not finite")
    return p


def span(q, cursor, fraction=None):
    """(first, last) index of q at or above `fraction` (SPAN_FRACTION if not given) of the cursor q[cursor] in
    magnitude."""
    fraction = SPAN_FRACTION if fraction is None else fraction
    q = np.asarray(q, dtype=float)
    if q.ndim != 1 or q.size == 0 or not np.all(np.isfinite(q)):
        raise ModelError("a pulse response must be a non-empty finite vector")
    if not 0 <= cursor < q.size or not q[cursor] > 0:
        raise ModelError("the cursor must lie inside the pulse and be positive (a swapped sign?)")
    kept = np.nonzero(np.abs(q) >= fraction * q[cursor])[0]
    return int(kept[0]), int(kept[-1])


def level_histogram(cursor, taps, bin_v, half_bins):
    """Probability on the bins v_i = i bin_v, i = -half_bins..half_bins, of cursor + sum_k b_k taps[k] with the
    b_k = +-1 independent and equiprobable: the cursor split between its two nearest bins (its mean kept), each
    tap's two-point distribution convolved in at its nearest bin."""
    shifts = np.abs(np.rint(np.asarray(taps, dtype=float) / bin_v)).astype(int)
    x = cursor / bin_v + half_bins
    low = int(np.floor(x))
    if low - shifts.sum() < 0 or low + 1 + shifts.sum() > 2 * half_bins:
        raise ModelError("the levels reach past the histogram")
    p = np.zeros(2 * half_bins + 1)
    p[low] = 1 - (x - low)
    p[low + 1] += x - low
    for m in shifts[shifts > 0]:
        both = np.zeros_like(p)
        both[m:] = p[:-m]
        both[:-m] += p[m:]
        p = 0.5 * both
    return p


def circular_spectrum(histogram, size):
    """rfft of a centred histogram laid on a circle of `size` bins, 0 V at index 0."""
    half = (histogram.size - 1) // 2
    if size < 2 * half + 1:
        raise ModelError("the circle is shorter than the histogram")
    ring = np.zeros(size)
    ring[:half + 1] = histogram[half:]
    ring[size - half:] = histogram[:half]
    return np.fft.rfft(ring)


def noise_spectrum(size, bin_v, noise_v):
    """Characteristic function of Gaussian noise of noise_v rms on the circle's frequencies (1/V)."""
    if not noise_v >= 0 or not np.isfinite(noise_v):
        raise ModelError(f"noise {noise_v!r} V rms must be zero or positive")
    if 0 < noise_v < 2 * bin_v:
        raise ModelError("noise under two bins rms: take finer bins")
    f = np.fft.rfftfreq(size, bin_v)
    return np.exp(-2 * (np.pi * noise_v * f) ** 2)


def level_cdf(spectrum, size, half_bins, levels=None):
    """P(v < y_i) at y_i = i bin, i = -levels..levels (half_bins if not given; half of y_i's own bin counted),
    from the level distribution's spectrum on a circle of `size` bins holding levels to +-half_bins. The FFT's
    round-off (~1e-19 a bin, summed over the bins below) sets a floor near 1e-16."""
    levels = half_bins if levels is None else min(levels, half_bins)
    mass = np.fft.irfft(spectrum, size, axis=-1)
    below = mass[..., size - half_bins:size - levels].sum(axis=-1, keepdims=True)
    centred = np.concatenate((mass[..., size - levels:], mass[..., :levels + 1]), axis=-1)
    return np.maximum(below + np.cumsum(centred, axis=-1) - 0.5 * centred, 0.0)


def error_rate(cdf):
    """BER of a slicer at y_i = i bin, i = 0..half_bins: [P(v < y) + P(v < -y)] / 2 from the +1 symbol's
    P(v < y) at i = -half_bins..half_bins."""
    half = (cdf.shape[-1] - 1) // 2
    return 0.5 * (cdf[..., half:] + cdf[..., half::-1])


# ---- jitter along the phase axis ---------------------------------------------------------------------------

def jitter_weights(step_s, rj_s, dj_s):
    """Probability that the sampling instant's error lies within half a step of j step, j = -reach..reach: a
    dual Dirac at +-dj_s/2 convolved with a Gaussian of rj_s rms."""
    for name, value in (("phase step", step_s), ("random jitter", rj_s), ("deterministic jitter", dj_s)):
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"{name} {value!r} s must be zero or positive")
    if not step_s > 0:
        raise ModelError("the phase step must be positive")
    reach = int(np.ceil((dj_s / 2 + 9 * rj_s) / step_s)) + 1
    edges = (np.arange(-reach, reach + 2) - 0.5) * step_s
    weights = np.zeros(2 * reach + 1)
    for centre in (-dj_s / 2, dj_s / 2):
        below = special.ndtr((edges - centre) / rj_s) if rj_s > 0 else (edges >= centre).astype(float)
        weights += 0.5 * np.diff(below)
    return weights


def jittered(ber, weights):
    """BER_j(phi) = sum_j w_j BER(phi - j step) along axis 0; phases past the ends take the end's value."""
    return ndimage.convolve1d(ber, weights, axis=0, mode="nearest")


# ---- readings -------------------------------------------------------------------------------------------------

def eye_heights(ber, bin_v, log10_target=TARGET_LOG10_BER):
    """Height at each phase (rows) of the threshold range round 0 V with BER at or below the target: twice the
    first threshold y >= 0 (columns y_i = i bin) whose BER is above it, interpolated in log10 BER; 0 where the
    BER at 0 V is above it."""
    log_ber = np.log10(np.maximum(ber, 1e-300))
    above = log_ber > log10_target
    if not np.all(above.any(axis=-1)):
        raise ModelError("the eye stays open to the histogram's edge")
    first = np.argmax(above, axis=-1)
    rows = np.arange(ber.shape[0])
    inner, outer = log_ber[rows, np.maximum(first - 1, 0)], log_ber[rows, first]
    fraction = (log10_target - inner) / np.where(first > 0, outer - inner, 1.0)
    return np.where(first > 0, 2 * (first - 1 + fraction) * bin_v, 0.0)


def worst_alignment(height_of, offsets_1, offsets_2=None):
    """The pair of aggressor launch offsets (s1, s2) with the smallest height_of(s1, s2) over offsets_1 x
    offsets_2 (offsets_1 again if not given); inf marks a pair not read. Returns (s1, s2, height)."""
    offsets_1 = list(offsets_1)
    offsets_2 = offsets_1 if offsets_2 is None else list(offsets_2)
    if not offsets_1 or not offsets_2:
        raise ModelError("no aggressor offsets to scan")
    worst = None
    for s1 in offsets_1:
        for s2 in offsets_2:
            height = height_of(s1, s2)
            if np.isnan(height) or height == -np.inf:
                raise ModelError(f"the height at offsets {s1}, {s2} is not a number")
            if worst is None or height < worst[2]:
                worst = (s1, s2, height)
    return worst


# ---- the eye from sampled pulses ------------------------------------------------------------------------------

class LevelSpectra:
    """Spectra of the level histograms at each phase: the victim's (cursor and every other symbol) and each
    aggressor's, the latter by relative phase (phase less launch offset) and made on first use."""

    def __init__(self, victim, cursor, aggressors, bin_v):
        self.victim = _pulses(victim, "victim pulses")
        if not 0 <= cursor < self.victim.shape[1]:
            raise ModelError("the cursor lies outside the victim's pulse")
        if not bin_v > 0:
            raise ModelError(f"bin {bin_v!r} V must be positive")
        self.aggressors = [_pulses(a, f"aggressor {k + 1} pulses") for k, a in enumerate(aggressors)]
        self.cursor, self.bin_v = cursor, bin_v
        self.isi = np.delete(self.victim, cursor, axis=1)
        # reach of the rounded taps
        self.victim_half = int(np.max(np.abs(self.victim[:, cursor]) / bin_v
                                      + np.abs(np.rint(self.isi / bin_v)).sum(axis=1))) + 2
        self.aggressor_half = [int(np.abs(np.rint(a / bin_v)).sum(axis=1).max()) + 2 for a in self.aggressors]
        self._victim_spectra = None
        self._aggressor_spectra = [{} for _ in self.aggressors]

    def size(self, noise_v):
        """Circle length holding every level with noise_v's reach, and its half width in bins."""
        half = self.victim_half + sum(self.aggressor_half) + int(np.ceil(NOISE_REACH * noise_v / self.bin_v))
        return fft.next_fast_len(2 * half + 1, real=True), half

    def victim_spectra(self, size):
        if self._victim_spectra is None or self._victim_spectra[0] != size:
            spectra = np.array([circular_spectrum(level_histogram(v[self.cursor], isi, self.bin_v, self.victim_half),
                                                  size) for v, isi in zip(self.victim, self.isi)])
            self._victim_spectra = (size, spectra)
        return self._victim_spectra[1]

    def aggressor_spectra(self, k, rows, size):
        """Aggressor k's spectra at its pulse rows `rows` (phase index less launch offset)."""
        cache = self._aggressor_spectra[k]
        for r in set(int(r) for r in rows):
            if (r, size) not in cache:
                if not 0 <= r < self.aggressors[k].shape[0]:
                    raise ModelError(f"aggressor {k + 1} has no pulse at row {r}")
                cache[(r, size)] = circular_spectrum(
                    level_histogram(0.0, self.aggressors[k][r], self.bin_v, self.aggressor_half[k]), size)
        return np.array([cache[(int(r), size)] for r in rows])


def error_rates(spectra, phases, rows, noise_v, weights, keep=slice(None), levels=None):
    """BER_j at victim phase indices `phases` (which must hold every phase the jitter reaches from those kept),
    aggressor k at its pulse rows rows[k] (one a phase), thresholds y_i = i bin for i <= levels: (phases kept,
    BER_j [phase, y])."""
    size, half = spectra.size(noise_v)
    product = spectra.victim_spectra(size)[phases] * noise_spectrum(size, spectra.bin_v, noise_v)
    for k, r in enumerate(rows):
        product = product * spectra.aggressor_spectra(k, r, size)
    ber = error_rate(level_cdf(product, size, half, levels))
    return np.asarray(phases)[keep], jittered(ber, weights)[keep]


def statistical_eye(victim, cursor, aggressors, phase_step_s, noise_v, rj_s, dj_s, bin_v=BIN_V,
                    log10_target=TARGET_LOG10_BER):
    """Eye of pulses sampled at equally spaced phases (rows, step phase_step_s, the middle row the reference
    phase) for symbols (columns; the victim's cursor at column `cursor`), aggressors aligned row for row. Returns
    {phase_ui, threshold_v, log10_ber [phase, threshold >= 0], heights_v, height_v, best_height_v, best_phase_ui,
    width_ui, margin_ui}: height at the reference phase and at the best, width at 0 V, all at the target."""
    spectra = LevelSpectra(victim, cursor, aggressors, bin_v)
    n_phase = spectra.victim.shape[0]
    if any(a.shape[0] != n_phase for a in spectra.aggressors):
        raise ModelError("every aggressor needs one pulse a victim phase")
    if not spectra.victim[n_phase // 2, cursor] > 0:
        raise ModelError("the cursor at the reference phase must be positive (a swapped sign?)")
    weights = jitter_weights(phase_step_s, rj_s, dj_s)
    phases = np.arange(n_phase)
    _, ber = error_rates(spectra, phases, [phases] * len(spectra.aggressors), noise_v, weights)
    return readings(ber, phases, n_phase // 2, phase_step_s, bin_v, log10_target)


def readings(ber, phases, reference, phase_step_s, bin_v, log10_target=TARGET_LOG10_BER):
    """The eye's figures from BER_j [phase, y_i = i bin] at phase indices `phases` (reference: the index of
    phase 0, the sampling instant): the height at the instant and at the best phase, the width at 0 V of the
    open run round the instant and the receiver's margin there (corner.receiver_margin)."""
    phase_ui = (np.asarray(phases) - reference) * phase_step_s / UI
    heights = eye_heights(ber, bin_v, log10_target)
    log_ber = np.log10(np.maximum(ber, 1e-300))
    best = int(np.argmax(heights))
    at = int(np.argmin(np.abs(phase_ui)))
    return {"phase_ui": phase_ui, "threshold_v": np.arange(ber.shape[1]) * bin_v, "log10_ber": log_ber,
            "heights_v": heights, "height_v": float(heights[at]), "best_height_v": float(heights[best]),
            "best_phase_ui": float(phase_ui[best]),
            "width_ui": corner.opening(phase_ui, log_ber[:, 0], log10_target, at=0.0),
            "margin_ui": corner.receiver_margin(phase_ui, log_ber[:, 0], log10_target, at=0.0)}


# ---- the corner model's channels ------------------------------------------------------------------------------

SCAN_RECHECK = 4              # alignments re-read on the refined phases after the scan on the model grid


def victim_pulses(model, channel, codes, steps, n_after=None):
    """The victim's equalised far-end response to one symbol, q(n) for n = -N_BEFORE..n_after, sampled at grid
    index centre + p for each p in steps: the 'pulses' family averaged over the slots (corner.sampled,
    corner.equalised at the codes' currents)."""
    n_after = corner.N_AFTER[channel] if n_after is None else n_after
    centre = corner.sampling_index(model, channel, codes)
    mean = model.far[channel]["pulses"].mean(axis=1)
    currents = model.currents(codes)
    return np.array([corner.equalised({t: corner.sampled(mean[i], centre + p, N_BEFORE, n_after)
                                       for i, t in enumerate(TAPS)}, currents, N_BEFORE) for p in steps])


def aggressor_pulses(model, channel, codes, k, steps, n_after=None):
    """Aggressor k's FEXT response to one of its symbols through its FIR at the victim's codes, sampled at the
    victim's instants centre + r for each r in steps (r = phase less launch offset, grid steps;
    corner.aggressor_kernel, corner.equalised)."""
    n_after = corner.N_AFTER[channel] if n_after is None else n_after
    centre = corner.sampling_index(model, channel, codes)
    currents = model.currents(codes)
    return np.array([corner.equalised(corner.aggressor_taps(model, channel, k, centre + r, 0, N_BEFORE, n_after),
                                      currents, N_BEFORE) for r in steps])


def refined(samples, first_step, factor, first, count):
    """Rows sampled at grid steps first_step, first_step + 1, ..., cubic-spline interpolated at steps
    (first + j) / factor for j = 0..count - 1."""
    grid = first_step + np.arange(samples.shape[0])
    at = (first + np.arange(count)) / factor
    if at[0] < grid[0] or at[-1] > grid[-1]:
        raise ModelError("refined phases run past the sampled ones")
    return interpolate.CubicSpline(grid, samples, axis=0)(at)


class ChannelPulses:
    """A channel's pulses on the model grid at these codes: the victim at phases -reach..reach grid steps from
    the sampling instant, cut to its span there; each aggressor at every phase less launch offset for the
    launches given (grid steps), cut to its own span (where any of those rows reaches SPAN_FRACTION of the
    victim's cursor)."""

    def __init__(self, model, channel, codes, launches, n_after=None):
        self.reach = int(round(PHASE_SPAN_UI * FINE))
        self.launches = np.asarray(launches, dtype=int)
        steps = np.arange(-self.reach - 2, self.reach + 3)          # two more each side for the spline
        victim = victim_pulses(model, channel, codes, steps, n_after)
        centre = victim[self.reach + 2]
        first, last = span(centre, N_BEFORE)
        self.span = (first - N_BEFORE, last - N_BEFORE)
        self.cursor = N_BEFORE - first
        self.victim = victim[:, first:last + 1]
        left_out = [np.abs(centre[:first]).sum() + np.abs(centre[last + 1:]).sum()]
        n_aggressors = model.aggressors[channel].shape[0] if channel in model.aggressors else 0
        self.lowest = -self.reach - int(self.launches.max(initial=0))
        agg_steps = np.arange(self.lowest - 2, self.reach + 3)
        self.aggressors, self.aggressor_first = [], []
        for k in range(n_aggressors):
            pulses = aggressor_pulses(model, channel, codes, k, agg_steps, n_after)
            reached = np.nonzero(np.abs(pulses).max(axis=0) >= SPAN_FRACTION * centre[N_BEFORE])[0]
            a_first, a_last = (reached[0], reached[-1]) if reached.size else (N_BEFORE, N_BEFORE)
            self.aggressors.append(pulses[:, a_first:a_last + 1])
            self.aggressor_first.append(int(a_first) - N_BEFORE)
            # at the centre phase, the part of each launch left out; the worst launch
            rows = np.abs(pulses[-self.launches - self.lowest + 2])
            left_out.append(float(np.max(rows[:, :a_first].sum(axis=1) + rows[:, a_last + 1:].sum(axis=1),
                                         initial=0.0)))
        self.left_out_v = float(sum(left_out))

    def spectra(self, refine, bin_v):
        """(LevelSpectra on phases step / refine, phase count, rows): rows(shifts) gives each aggressor's pulse
        row at every victim phase for launch offsets `shifts` (grid steps)."""
        n_phase = 2 * self.reach * refine + 1
        victim = refined(self.victim, -self.reach - 2, refine, -self.reach * refine, n_phase)
        lowest = self.lowest * refine
        count = self.reach * refine - lowest + 1
        aggressors = [refined(a, self.lowest - 2, refine, lowest, count) for a in self.aggressors]
        spectra = LevelSpectra(victim, self.cursor, aggressors, bin_v)
        if not spectra.victim[n_phase // 2, spectra.cursor] > 0:
            raise ModelError("the cursor at the sampling instant must be positive (a swapped sign?)")
        phases = np.arange(n_phase)

        def rows(shifts):
            # phase index less the launch offset, counted from the lowest row
            return [phases - (self.reach + s) * refine - lowest for s in shifts]
        return spectra, n_phase, rows


def alignment_heights(spectra, n_phase, rows, pairs, noise_v, weights, log10_target=TARGET_LOG10_BER):
    """Eye height at the target at the sampling instant (the middle phase) for each pair of launch offsets;
    read on the phases where the victim's eye alone is open (aggressors only widen the levels), the instant
    among them, and the thresholds up to its cursor."""
    phases = np.arange(n_phase)
    reach = (weights.size - 1) // 2
    window = scan_window(spectra, phases, noise_v, weights, log10_target, n_phase // 2)
    inner = slice(reach, window.size - reach)
    at = int(np.nonzero(window[inner] == n_phase // 2)[0][0])
    levels = int(np.ceil(np.abs(spectra.victim[:, spectra.cursor]).max() / spectra.bin_v)) + 2
    out = {}
    for pair in pairs:
        shifted = [r[window] for r in rows(pair)]
        _, ber = error_rates(spectra, window, shifted, noise_v, weights, inner, levels)
        out[pair] = float(eye_heights(ber, spectra.bin_v, log10_target)[at])
    return out, window[inner]


def scan_window(spectra, phases, noise_v, weights, log10_target, keep):
    """Phase indices where the victim's eye alone is open at the target, and the phase `keep`, with the
    jitter's reach either side; every phase if it is closed everywhere."""
    _, ber = error_rates(spectra, phases, [], noise_v, weights)
    open_ = np.nonzero(eye_heights(ber, spectra.bin_v, log10_target) > 0)[0]
    reach = (weights.size - 1) // 2
    if open_.size == 0 or keep - reach < 0 or keep + reach > phases[-1]:
        return phases
    low, high = min(open_[0], keep), max(open_[-1], keep)
    return phases[max(low - reach, 0):min(high + reach, phases[-1]) + 1]


def zero_threshold_rates(spectra, window, rows_of, pairs, noise_v):
    """BER at a 0 V threshold, no jitter yet, at victim phases `window` for each pair of launch offsets (two
    aggressors): [phase, pair]; rows_of(shift) gives the aggressors' pulse row at every phase for a launch offset
    (ChannelPulses.spectra's rows, the same for either aggressor). The victim and noise come from their level CDF round 0 V; the two aggressors'
    levels A = A1 + A2 (each symmetric, independent) from their histograms on a small circle, so
    P(v < 0) = sum_a P(A = a) P(V < -a) is one inner product of spectra a pair and phase."""
    h1, h2 = spectra.aggressor_half
    levels = h1 + h2
    size, half = spectra.size(noise_v)
    victim = spectra.victim_spectra(size)[window] * noise_spectrum(size, spectra.bin_v, noise_v)
    cdf = level_cdf(victim, size, half, levels)             # P(V < i bin), i = -levels..levels
    small = fft.next_fast_len(2 * levels + 1, real=True)
    ring = np.zeros((window.size, small))
    a = np.arange(-levels, levels + 1)
    ring[:, a % small] = cdf[:, ::-1]                       # g(a) = P(V < -a) at a mod small
    g = np.conj(np.fft.rfft(ring, axis=-1))
    # sum over the circle of p(a) g(a) from rfft halves: each bin but DC (and an even circle's last) counts twice
    w = np.full(small // 2 + 1, 2.0)
    w[0] = 1.0
    if small % 2 == 0:
        w[-1] = 1.0
    g *= w / small
    shifts = sorted({s for pair in pairs for s in pair})
    index = {s: j for j, s in enumerate(shifts)}
    row = np.array([rows_of(s) for s in shifts])            # [shift, phase]
    used = np.unique(row[:, window])
    spec1 = {r: circular_spectrum(level_histogram(0.0, spectra.aggressors[0][r], spectra.bin_v, h1), small)
             for r in used}
    spec2 = {r: circular_spectrum(level_histogram(0.0, spectra.aggressors[1][r], spectra.bin_v, h2), small)
             for r in used}
    i1 = np.array([index[p[0]] for p in pairs])
    i2 = np.array([index[p[1]] for p in pairs])
    out = np.zeros((window.size, len(pairs)))
    for j, phase in enumerate(window):
        a1 = np.array([spec1[r] for r in row[:, phase]]) * g[j]
        a2 = np.array([spec2[r] for r in row[:, phase]])
        # einsum, not @: numpy's BLAS would spread this over every core
        full = np.einsum("ik,jk->ij", a1, a2).real
        out[j] = full[i1, i2]
    return np.clip(out, 0.0, 1.0)


def margin_scan(pulses, noise_v, rj_s, dj_s, bin_v, log10_target=TARGET_LOG10_BER):
    """The receiver's timing margin at the target (corner.receiver_margin at the sampling instant) for every pair
    of the two aggressors' launch offsets in pulses.launches, on the model grid's phases: {(s1, s2): UI}. Phases
    where the victim's eye alone is closed at the target count as closed (aggressors only widen the levels)."""
    spectra, n_phase, rows = pulses.spectra(1, bin_v)
    if len(spectra.aggressors) != 2:
        raise ModelError("the margin scan takes two aggressors")
    weights = jitter_weights(UI / FINE, rj_s, dj_s)
    reach = (weights.size - 1) // 2
    phases = np.arange(n_phase)
    window = scan_window(spectra, phases, noise_v, weights, log10_target, n_phase // 2)
    pairs = [(int(a), int(b)) for a in pulses.launches for b in pulses.launches]
    ber = zero_threshold_rates(spectra, window, lambda shift: rows([shift])[0], pairs, noise_v)
    ber = jittered(ber, weights)
    inner = slice(reach, window.size - reach) if window.size < n_phase else slice(None)
    full = np.ones((n_phase, len(pairs)))
    full[window[inner]] = ber[inner]
    phase_ui = (phases - n_phase // 2) / FINE
    log_ber = np.log10(np.maximum(full, 1e-300))
    return {pair: corner.receiver_margin(phase_ui, log_ber[:, j], log10_target, at=0.0)
            for j, pair in enumerate(pairs)}


def margin_at(spectra, n_phase, rows, alignment, noise_v, weights, step_s, log10_target=TARGET_LOG10_BER):
    """The receiver's margin (UI) at one alignment on the spectra's phases, from the BER at 0 V."""
    phases = np.arange(n_phase)
    _, ber = error_rates(spectra, phases, rows(alignment), noise_v, weights, levels=0)
    phase_ui = (phases - n_phase // 2) * step_s / UI
    return corner.receiver_margin(phase_ui, np.log10(np.maximum(ber[:, 0], 1e-300)), log10_target, at=0.0)


def channel_eye(model, channel, codes, noise_v, rj_s, dj_s, bin_v=BIN_V, refine=REFINE,
                offsets=corner.AGGRESSOR_OFFSETS, n_after=None, log10_target=TARGET_LOG10_BER, alignment=None):
    """Statistical eye of a channel at these codes on phases UI / (FINE refine), its aggressors (if any) at
    their joint worst alignment: the pair of launch offsets, each of `offsets` across a UI, with the smallest
    eye height at the target, scanned on the model grid and the SCAN_RECHECK lowest re-read on the refined
    phases (or at `alignment`, grid steps, if given). The timing margin is the worst over every pair of launch
    offsets (each of the FINE grid steps of a UI: margin_scan on the model grid, the SCAN_RECHECK lowest and the
    height's alignment re-read on the refined phases), or at `alignment` if given. Returns statistical_eye's
    readings and {span, left_out_v, alignment_ui, scan, margin_alignment_ui, margin_height_alignment_ui,
    margin_scan}: the symbols kept (n from the cursor), the sum of |pulse| left outside them at the centre
    (victim and each aggressor's worst launch), the height's offsets (UI) and the scan's heights on the model
    grid, the margin's worst offsets (UI), the margin at the height's offsets, and the margin scan (UI by pair of
    grid steps)."""
    if not isinstance(refine, (int, np.integer)) or refine < 1:
        raise ModelError(f"refine must be a positive integer, got {refine!r}")
    if not isinstance(offsets, (int, np.integer)) or not 1 <= offsets <= FINE or FINE % offsets:
        raise ModelError(f"offsets must divide the {FINE} grid steps of a UI, got {offsets!r}")
    has_aggressors = channel in model.aggressors
    scanned = has_aggressors and alignment is None
    launches = np.arange(offsets) * (FINE // offsets) if scanned else \
        np.asarray(alignment if alignment is not None else [], dtype=int)
    # every grid step of a UI for the margin's scan (the height's launches are among them)
    pulses = ChannelPulses(model, channel, codes, np.arange(FINE) if scanned else launches, n_after)
    n_aggressors = len(pulses.aggressors)
    fine_spectra, n_phase, fine_rows = pulses.spectra(refine, bin_v)
    step_s = UI / (FINE * refine)
    weights = jitter_weights(step_s, rj_s, dj_s)
    scan, checked = {}, None
    if alignment is not None:
        alignment = tuple(int(s) for s in alignment)
        if len(alignment) != n_aggressors:
            raise ModelError(f"give {n_aggressors} launch offsets")
    elif not n_aggressors:
        alignment = ()
    else:
        if n_aggressors != 2:
            raise ModelError("the joint alignment scan takes two aggressors")
        coarse, coarse_phases, coarse_rows = pulses.spectra(1, bin_v)
        pairs = [(int(a), int(b)) for a in launches for b in launches]
        scan, _ = alignment_heights(coarse, coarse_phases, coarse_rows, pairs, noise_v,
                                    jitter_weights(UI / FINE, rj_s, dj_s), log10_target)
        lowest = sorted(scan, key=scan.get)[:SCAN_RECHECK]
        rechecked, checked = alignment_heights(fine_spectra, n_phase, fine_rows, lowest, noise_v, weights,
                                               log10_target)
        s1, s2, _ = worst_alignment(lambda a, b: rechecked.get((a, b), np.inf), sorted({p[0] for p in lowest}),
                                    sorted({p[1] for p in lowest}))
        alignment = (s1, s2)
    phases = np.arange(n_phase)
    _, ber = error_rates(fine_spectra, phases, fine_rows(alignment), noise_v, weights)
    out = readings(ber, phases, n_phase // 2, step_s, bin_v, log10_target)
    if checked is not None and not checked[0] <= n_phase // 2 <= checked[-1]:
        raise ModelError("the sampling instant lies outside the phases the scan read")
    out.update({"span": pulses.span, "left_out_v": pulses.left_out_v,
                "alignment_ui": tuple(s / FINE for s in alignment), "scan": scan,
                "margin_height_alignment_ui": out["margin_ui"], "margin_scan": {}})
    out["margin_alignment_ui"] = out["alignment_ui"]
    if scanned and n_aggressors:
        margins = margin_scan(pulses, noise_v, rj_s, dj_s, bin_v, log10_target)
        fine = {pair: margin_at(fine_spectra, n_phase, fine_rows, pair, noise_v, weights, step_s, log10_target)
                for pair in sorted(margins, key=margins.get)[:SCAN_RECHECK]}
        fine[alignment] = out["margin_ui"]
        worst = min(fine, key=fine.get)
        out.update({"margin_ui": fine[worst], "margin_alignment_ui": tuple(s / FINE for s in worst),
                    "margin_scan": margins})
    return out


def prbs_eye(model, channel, codes, alignment=(), n_compare=corner.EYE_BITS, n_skip=None, n_after=None):
    """Inner eye height (V) of the statistical eye's linear pulses over corner.channel_eye's PRBS15 bits: the
    victim's span at each model-grid phase, each aggressor's lane sequence launched alignment[k] grid steps
    after the victim's UI starts; no noise, no jitter, read by corner.eye_of as channel_eye reads its own."""
    pulses = ChannelPulses(model, channel, codes, alignment, n_after)
    if len(alignment) != len(pulses.aggressors):
        raise ModelError(f"give {len(pulses.aggressors)} launch offsets")
    n_skip = corner.SKIP_UI[channel] if n_skip is None else n_skip
    memory = max([pulses.span[1]] + [f + a.shape[1] - 1 for f, a in zip(pulses.aggressor_first, pulses.aggressors)])
    if n_skip - 2 < memory:
        raise ModelError(f"{n_skip} bits before the compared ones are fewer than the pulse's memory")
    n = n_skip + n_compare + 8
    bits = measure.prbs(corner.DATA_PRBS[0], n, corner.DATA_PRBS[1])
    half = FINE // 2
    steps = np.arange(-half, half)

    def levels(symbols, samples, first_n):
        # sum_n s[i - n] pulse_p(n), n from first_n, for bits i = n_skip - 2 .. n_skip + n_compare + 1: [bit, phase]
        full = signal.fftconvolve(symbols[None, :], samples, axes=1)
        return full[:, n_skip - 2 - first_n:n_skip + n_compare + 2 - first_n].T

    v = levels(2.0 * bits - 1, pulses.victim[steps + pulses.reach + 2], pulses.span[0])
    for k, ((order, seed), s) in enumerate(zip(corner.AGGRESSOR_PRBS, alignment)):
        a = 2.0 * measure.prbs(order, n, seed) - 1
        v = v + levels(a, pulses.aggressors[k][steps - int(s) - pulses.lowest + 2], pulses.aggressor_first[k])
    first = corner.sampling_index(model, channel, codes) + n_skip * FINE
    t = (first - 2 * FINE - half + np.arange(v.size)) * corner.DT
    eye = corner.eye_of(t, v.ravel(), first, bits[n_skip:n_skip + n_compare])
    return eye["height"]
