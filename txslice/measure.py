"""Waveform measurements for the benches: crossings, edges, UI sampling, bit alignment, eye, energy, loss, PRBS.
SI units (s, V, A, Hz). A bad input or a request outside the data raises MeasureError (a ValueError), never 0 or NaN.
"""
import numpy as np


class MeasureError(ValueError):
    """An input a measurement cannot use, or a request outside the data."""


def _vector(x, name, dtype=float, min_len=1):
    if x is None:
        raise MeasureError(f"{name} is missing")
    if dtype is float and np.iscomplexobj(x):
        raise MeasureError(f"{name} is complex where a real quantity is expected")
    try:
        a = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not numeric: {exc}") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name} has {a.size} points, needs at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} has non-finite values")
    return a


def _scalar(x, name):
    if x is None:
        raise MeasureError(f"{name} is missing")
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {exc}") from exc
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _count(x, name, minimum):
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {x!r}")
    if x < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {x}")
    return int(x)


def _waveform(t, v, name="v"):
    t = _vector(t, "t", min_len=2)
    v = _vector(v, name, min_len=2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points, {name} has {v.size}")
    # repeated time points are allowed: wrdata rounds the scale to 7 digits
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("t is not sorted in increasing order")
    return t, v


def _bits(x, name, min_len=1):
    a = _vector(x, name, min_len=min_len)
    if not np.all((a == 0) | (a == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return a.astype(np.int8)


def _edge_name(edge, allowed):
    if edge not in allowed:
        raise MeasureError(f"edge must be one of {allowed}, got {edge!r}")
    return edge


def _crossing_times(t, v, level, edge):
    # a sample exactly at level counts as above it, so each pass through the level is one crossing
    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    rising = above[i + 1]
    if edge == "rise":
        i = i[rising]
    elif edge == "fall":
        i = i[~rising]
    v0, v1 = v[i], v[i + 1]
    return t[i] + (t[i + 1] - t[i]) * (level - v0) / (v1 - v0)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level (edge "rise", "fall" or "both"), linearly interpolated; raises if none."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    _edge_name(edge, ("rise", "fall", "both"))
    times = _crossing_times(t, v, level, edge)
    if times.size == 0:
        raise MeasureError(f"v has no {edge} crossing of {level:g} (range {v.min():g} to {v.max():g})")
    return times


def edge_time(t, v, low, high, edge="rise", frac=(0.1, 0.9)):
    """Transition time (frac[0] to frac[1] of low..high) of every complete rise or fall; raises if none.

    A rise counts from the last upward pass of the lower level to the next upward pass of the upper one;
    ringing round the upper level after it is not a new edge.
    """
    t, v = _waveform(t, v)
    low, high = _scalar(low, "low"), _scalar(high, "high")
    _edge_name(edge, ("rise", "fall"))
    if not low < high:
        raise MeasureError(f"low ({low:g}) must be below high ({high:g})")
    try:
        f_lo, f_hi = (float(f) for f in frac)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"frac must be two numbers, got {frac!r}") from exc
    if not 0.0 < f_lo < f_hi < 1.0:
        raise MeasureError(f"frac must satisfy 0 < frac[0] < frac[1] < 1, got {frac!r}")
    lower = low + f_lo * (high - low)
    upper = low + f_hi * (high - low)
    if edge == "rise":
        start_level, end_level, sense = lower, upper, "rise"
    else:
        start_level, end_level, sense = upper, lower, "fall"
    events = [(tc, False) for tc in _crossing_times(t, v, start_level, sense)]
    events += [(tc, True) for tc in _crossing_times(t, v, end_level, sense)]
    events.sort()
    widths, started = [], None
    for tc, completes in events:
        if not completes:
            started = tc    # a later pass restarts the edge: it fell back through the start level
        elif started is not None:
            widths.append(tc - started)
            started = None
    if not widths:
        raise MeasureError(f"no complete {edge} edge between {low:g} and {high:g}")
    return np.array(widths)


def window_average(t, v, t0, t1):
    """Mean of v over [t0, t1]: the trapezoid area, its ends interpolated, over the window's length."""
    t, v = _waveform(t, v)
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4e}..{t1:.4e} s is empty or outside the record {t[0]:.4e}..{t[-1]:.4e} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[inside], [t1]])
    vs = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (t1 - t0))


def sample(t, v, times):
    """v linearly interpolated at times; raises if any time lies outside t. On an evenly spaced t (a model
    grid) the interval of each time is computed, not searched: the same values to rounding, for a fraction of
    np.interp's search over millions of points."""
    t, v = _waveform(t, v)
    times = _vector(np.atleast_1d(times) if times is not None else None, "times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times {times.min():g} to {times.max():g} s lie outside t "
                           f"({t[0]:g} to {t[-1]:g} s)")
    dt = (t[-1] - t[0]) / (t.size - 1)
    if np.max(np.abs(np.diff(t) - dt)) > 1e-9 * dt:
        return np.interp(times, t, v)
    position = (times - t[0]) / dt
    i = np.clip(np.floor(position).astype(np.int64), 0, t.size - 2)
    return v[i] + (position - i) * (v[i + 1] - v[i])


def ui_levels(t, v, t_first, ui, n, phase=0.5):
    """v at phase*ui into each of n unit intervals, the first starting at t_first."""
    t_first, ui, phase = _scalar(t_first, "t_first"), _scalar(ui, "ui"), _scalar(phase, "phase")
    n = _count(n, "n", 1)
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui:g}")
    if not 0.0 <= phase <= 1.0:
        raise MeasureError(f"phase must lie in 0..1, got {phase:g}")
    return sample(t, v, t_first + (np.arange(n) + phase) * ui)


def align(sent, decided, max_latency, min_compared=1):
    """Latency (decided[i] answers sent[i - latency]) with the fewest errors over 0..max_latency.

    Returns (latency, errors, compared), compared being the overlap length; ties go to the smaller
    latency. Polarity is not searched, so an inverted link shows as errors.
    """
    sent = _bits(sent, "sent")
    decided = _bits(decided, "decided")
    max_latency = _count(max_latency, "max_latency", 0)
    min_compared = _count(min_compared, "min_compared", 1)
    best = None
    for latency in range(max_latency + 1):
        compared = min(decided.size - latency, sent.size)
        if compared <= 0:
            break    # no overlap at this latency or any larger one
        errors = int(np.count_nonzero(decided[latency:latency + compared] != sent[:compared]))
        if best is None or errors < best[1]:
            best = (latency, errors, compared)
    if best is None:
        raise MeasureError("sent and decided do not overlap at any latency")
    if best[2] < min_compared:
        raise MeasureError(f"best latency {best[0]} compares only {best[2]} bits, fewer than {min_compared}")
    return best


def launch_time(t, v, bits, t_from, ui, max_latency, min_compared=100):
    """Start of bits[0]'s unit interval on a differential NRZ waveform v (positive for a 1), after t_from.

    The UI grid's phase is the circular mean of v's zero crossings after t_from; the bit each UI carries
    comes from the alignment of its mid-UI sign with bits (UI k from the grid origin carries bits[k +
    latency]). Returns (time, errors, compared); errors count mid-UI signs that disagree with bits.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    t_from, ui = _scalar(t_from, "t_from"), _scalar(ui, "ui")
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui:g}")
    times = _crossing_times(t, v, 0.0, "both")
    times = times[times >= t_from]
    if times.size < 2:
        raise MeasureError(f"v has fewer than two zero crossings after {t_from:g} s")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (times - t_from) / ui)))
    origin = t_from + (angle % (2 * np.pi)) / (2 * np.pi) * ui
    n = int((t[-1] - origin) / ui) - 1
    if n < 1:
        raise MeasureError("no whole UI after the first boundary")
    decided = (ui_levels(t, v, origin, ui, n, 0.5) > 0).astype(int)
    # align(sent=decided, decided=bits): bits[i] answers decided[i - latency], so UI k carries bits[k + latency]
    latency, errors, compared = align(decided, bits, max_latency, min_compared)
    return origin - latency * ui, errors, compared


def _inner_height(levels, bits):
    # worst 1 minus worst 0 at each phase (rows); a reading with no 1 or no 0 can't open an eye
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        return np.full(levels.shape[0], -np.inf)
    return levels[:, ones].min(axis=1) - levels[:, zeros].max(axis=1)


def eye(t, v, t_first, ui, bits, phases=101, at_phase=None):
    """Inner eye of a differential NRZ waveform against the expected bits, scanned over the UI.

    bits[i] is the bit of the UI starting at t_first + i*ui. heights[k] = min(v | 1) - max(v | 0) at phase
    p = k/(phases-1) of the UI (negative when closed). The phase wraps round the UI: a phase p < 0.5 is
    also read one UI later (bit i at t_first + (i+p+1)*ui), a phase p > 0.5 one UI earlier, and the more
    open reading is kept, so an eye centred on the UI edge is measured whole. width_ui is the open run
    around best_phase, its ends interpolated to zero height.
    """
    t, v = _waveform(t, v)
    t_first, ui = _scalar(t_first, "t_first"), _scalar(ui, "ui")
    bits = _bits(bits, "bits")
    phases = _count(phases, "phases", 3)
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui:g}")
    if bits.min() == bits.max():
        raise MeasureError("bits need at least one 1 and one 0 for an eye")
    phase = np.linspace(0.0, 1.0, phases)
    times = t_first + (np.arange(bits.size)[None, :] + phase[:, None]) * ui
    levels = sample(t, v, times.ravel()).reshape(times.shape)
    heights = _inner_height(levels, bits)
    late, early = phase < 0.5, phase > 0.5
    heights[late] = np.maximum(heights[late], _inner_height(levels[late, 1:], bits[:-1]))    # p+1: next sample
    heights[early] = np.maximum(heights[early], _inner_height(levels[early, :-1], bits[1:]))  # p-1: previous
    best = int(np.argmax(heights))
    read = best
    if at_phase is not None:
        at_phase = _scalar(at_phase, "at_phase")
        read = int(round(at_phase * (phases - 1)))
        if not 0 <= at_phase <= 1 or abs(read - at_phase * (phases - 1)) > 1e-6:
            raise MeasureError(f"at_phase {at_phase:g} is not one of the {phases} scanned phases")
    height = float(heights[read])

    # ring of phases-1 distinct points; phase 1 is phase 0 of the next UI, so keep the worse of the two
    ring = heights[:-1].copy()
    ring[0] = min(heights[0], heights[-1])
    size, step = ring.size, 1.0 / (phases - 1)
    start = read % size
    if ring[start] <= 0:
        width = 0.0
    elif np.all(ring > 0):
        width = 1.0
    else:
        left = start
        while ring[(left - 1) % size] > 0:
            left -= 1
        right = start
        while ring[(right + 1) % size] > 0:
            right += 1
        h_in, h_out = ring[left % size], ring[(left - 1) % size]
        left_edge = left - h_in / (h_in - h_out)
        h_in, h_out = ring[right % size], ring[(right + 1) % size]
        right_edge = right + h_in / (h_in - h_out)
        width = (right_edge - left_edge) * step
    return {"height": height, "width_ui": float(width), "best_phase": float(phase[best]),
            "heights": heights}


def energy_pj_per_bit(t, i_ground, vdd, bit_rate, t_start, t_stop):
    """VDD times the mean ground return current over [t_start, t_stop], per bit, in pJ/bit."""
    t, i_ground = _waveform(t, i_ground, "i_ground")
    vdd, bit_rate = _scalar(vdd, "vdd"), _scalar(bit_rate, "bit_rate")
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if vdd <= 0 or bit_rate <= 0:
        raise MeasureError(f"vdd ({vdd:g}) and bit_rate ({bit_rate:g}) must be positive")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty or outside t ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    current = np.interp(grid, t, i_ground)
    mean = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)) / (t_stop - t_start)
    if mean <= 0:
        # the slice only sinks current into ground; a negative mean is a swapped probe sign
        raise MeasureError(f"mean ground current {mean:g} A is not positive: check the current's sign")
    return vdd * mean / bit_rate * 1e12


def loss_db_at(freq, s21, f0):
    """Insertion loss -20 log10|S21| in dB at f0, linear in dB between the two nearest frequencies."""
    freq = _vector(freq, "freq", min_len=2)
    if np.iscomplexobj(s21):
        magnitude = np.abs(_vector(s21, "s21", dtype=complex, min_len=2))
    else:
        magnitude = _vector(s21, "s21", min_len=2)
        if np.any(magnitude < 0):
            raise MeasureError("s21 magnitude is negative: pass |S21| or complex S21, not dB")
    f0 = _scalar(f0, "f0")
    if freq.size != magnitude.size:
        raise MeasureError(f"freq has {freq.size} points, s21 has {magnitude.size}")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("freq is not strictly increasing")
    if np.any(magnitude <= 0):
        raise MeasureError("s21 has zero magnitude: no loss in dB")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 = {f0:g} Hz lies outside freq ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(-np.interp(f0, freq, 20 * np.log10(magnitude)))


def phase_margin(freq, loop_gain):
    """Phase margin (degrees) and its frequency (Hz) of a negative-feedback loop from its complex loop gain T
    (the returned signal over the injected one, sign taken so T is positive at DC): 180 + the phase of T where
    |T| falls through 1, log-log interpolated, the lowest margin where it crosses 1 more than once. A loop whose
    T starts below 1 or never falls to 1, or whose low-frequency phase is not near 0 (positive feedback or a
    swapped sign), raises."""
    freq = _vector(freq, "freq", min_len=3)
    t = _vector(loop_gain, "loop_gain", dtype=complex, min_len=3)
    if freq.size != t.size:
        raise MeasureError(f"freq has {freq.size} points, loop_gain has {t.size}")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq is not positive and strictly increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {freq[0]:g} Hz: not negative feedback (sign?)")
    if mag[0] <= 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} at {freq[0]:g} Hz: no gain to cross")
    db = 20 * np.log10(mag)
    down = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if down.size == 0:
        raise MeasureError(f"loop gain never falls to 1 up to {freq[-1]:g} Hz")
    margins = []
    for k in down:
        frac = db[k] / (db[k] - db[k + 1])
        lf = np.log10(freq[k]) + frac * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        margins.append((180 + phase[k] + frac * (phase[k + 1] - phase[k]), 10 ** lf))
    pm, fc = min(margins)
    return float(pm), float(fc)


# (order, second tap) of x^order + x^tap + 1
_PRBS_TAPS = {7: 6, 15: 14, 31: 28}


def prbs(order, n, seed=1):
    """n bits (0/1) of PRBS7, PRBS15 or PRBS31 from a Fibonacci LFSR loaded with seed.

    Each step shifts the feedback bit s[order-1] ^ s[tap-1] into bit 0 of the state and outputs it,
    so b[k] = b[k - order] ^ b[k - tap], with the seed's bit j as b[-1 - j].
    """
    if order not in _PRBS_TAPS:
        raise MeasureError(f"order must be one of {sorted(_PRBS_TAPS)}, got {order!r}")
    n = _count(n, "n", 1)
    seed = _count(seed, "seed", 1)
    if seed >= 1 << order:
        raise MeasureError(f"seed {seed} does not fit a {order}-bit register")
    tap = _PRBS_TAPS[order]
    out = np.empty(order + n, dtype=np.int8)
    out[:order] = [(seed >> (order - 1 - k)) & 1 for k in range(order)]    # oldest bit first
    # each block of tap bits depends only on bits at least tap older, so it is one vector xor
    for k in range(order, order + n, tap):
        m = min(tap, order + n - k)
        out[k:k + m] = out[k - order:k - order + m] ^ out[k - tap:k - tap + m]
    return out[order:].astype(np.int64)
