"""Bench stimulus: bit sequences as piecewise-linear sources with real edges."""
import numpy as np


def pwl_points(levels, t_first, period, edge):
    """(time, value) corners of a waveform holding levels[i] from t_first + i*period, edges of `edge` seconds
    centred on each boundary; only changes make corners, so long runs stay cheap."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty finite 1-D sequence")
    if not 0 < edge < period:
        raise ValueError("edge must lie between 0 and one period")
    points = [(0.0, levels[0])]
    for i in range(1, levels.size):
        if levels[i] != levels[i - 1]:
            t = t_first + i * period
            points.append((t - edge / 2, levels[i - 1]))
            points.append((t + edge / 2, levels[i]))
    return points


def pwl(points):
    """ngspice PWL() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def source_pwl(points, hold=1.0):
    """B-source text v=pwl(time, ...) from (time, value) pairs. Unlike a V source's PWL it sets no breakpoints,
    so the time step is not cut short at every corner (doc/design_notes.rst). A B source's pwl() extrapolates
    its first and last segments, so the first value is held from 0 and the last for `hold` seconds more."""
    if len(points) < 1 or any(b[0] <= a[0] for a, b in zip(points, points[1:])) or points[0][0] < 0:
        raise ValueError("PWL times must start at or after 0 and rise strictly")
    points = list(points)
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    points.append((points[-1][0] + hold, points[-1][1]))
    return "v=pwl(time, " + ", ".join(f"{t:.6e}, {v:.6g}" for t, v in points) + ")"


def clock_points(v_low, v_high, delay, edge, period, t_stop):
    """(time, value) corners of a 50% square wave up to t_stop: low until delay, then a rising edge of `edge`
    seconds (0-100%), high for period/2 - edge, a falling edge, and so on (as pulse(v_low v_high delay edge
    edge period/2-edge period))."""
    if not 0 < edge < period / 2 or delay < 0 or t_stop <= delay:
        raise ValueError("a clock needs 0 < edge < period/2 and t_stop after its delay")
    points = [(0.0, v_low)] if delay > 0 else []
    t = delay
    while t < t_stop:
        points += [(t, v_low), (t + edge, v_high), (t + period / 2, v_high), (t + period / 2 + edge, v_low)]
        t += period
    return points


def fir_current(bits, taps, t_first, ui, edge):
    """Current of a four-tap FIR into the p pad, as PWL corners, for an aggressor with the victim's taps.

    taps = (pre, main, post1, post2) in amperes; the output is main*b[n] - pre*b[n+1] - post1*b[n-1]
    - post2*b[n-2] with b in +-1, shifted to the p-side current (half the tap sum, plus half this)."""
    b = 2 * np.asarray(bits, dtype=float) - 1
    pre, main, post1, post2 = taps
    nxt = np.roll(b, -1)
    prev1 = np.roll(b, 1)
    prev2 = np.roll(b, 2)
    diff = main * b - pre * nxt - post1 * prev1 - post2 * prev2
    total = pre + main + post1 + post2
    i_p = (total - diff) / 2  # bit 1 steers main current away from padp, so padp rises
    return i_p, total - i_p
