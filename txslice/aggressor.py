"""The lane's crosstalk aggressors as Thevenin sources at the far-end breakout: each aggressor line's near-end
source (behind its pad's termination) and its linear path through padded_line_long (its pad and line_long) to
the breakout, from one .op and one .ac of that path."""
from pathlib import Path

import numpy as np

from txslice import spice

Z0 = 50.0                    # ohm: the T line at line_long's far end, the breakout source's impedance
R_PAD_RANGE = (20.0, 100.0)  # ohm: a calibrated pad termination lies inside (benches/corner_run.py's bound)
DT = 50e-12 / 64             # s: convolution grid, UI/64
RECORD = 128e-9              # s: circular record (7.8125 MHz bins)
F_MAX = 75e9                 # Hz: .ac grid end; the driver's edges and the line leave nothing there
TAPER = (0.9 * F_MAX, F_MAX) # raised-cosine roll-off to the grid's end
RETURN = 1e-9                # s: after t_stop the source ramps back to its first value over this
OUT_EVERY = 2                # B-source points every OUT_EVERY grid steps (UI/32)
N_RECORD = int(round(RECORD / DT))


# Near end: an aggressor is a copy of the slice, a current-steering pair whose differential pad voltage x into
# Z_pad per pad (r_pad || C_pad || the line) is known. Its differential Norton current is i_d = x / Z_pad, and
# with each pair's whole current I on one side or the other the pads draw i_p,n = (I -+ i_d) / 2, so each line
# is driven from vdd - r_pad i_p,n behind r_pad:  v_p,n = V_cm +- r_pad i_d / 2,  V_cm = vdd - r_pad I / 2.
# Far end: line_long ends in a matched lossless 50 ohm T line, so seen from the breakout a line is exactly twice
# its incident wave behind 50 ohm until a wave sent back returns from the ladder and near end (two line delays
# and twice the ladder's loss later, reflected only by their small mismatch); the incident wave is the line's
# voltage into 50 ohm from its source behind r_pad:  v_th = vt + h_th * (v_source - vt),
# h_th = 2 v(out) / v(source). The convolution is circular, on a record long enough that the source holds its
# first value (the transient's operating point) for most of it before t = 0 and the line's tail has died by
# its end.


class AggressorError(ValueError):
    """A transfer or waveform that the Thevenin aggressor can't use."""


def _number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError) as exc:
        raise AggressorError(f"{what} {value!r} is not a number") from exc


def _checked_source_r(r_source):
    r = _number(r_source, "source resistance")
    if not 0 < r < np.inf:
        raise AggressorError(f"source resistance {r_source!r} ohm must be positive and finite")
    return r


def pad_sources(x, dt, r_pad, i_total, vdd, pad_c, line_r):
    """Per-line Thevenin sources (v_p, v_n) behind r_pad, on x's samples, of a current-steering pad pair whose
    differential pad voltage into Z_pad = 1 / (1/r_pad + 1/line_r + j w pad_c) per pad is x (sampled every dt,
    positive when padp is high); i_total is the pair's whole current (A). x / Z_pad is taken on its own FFT
    record: x, its last value held for RETURN, then a raised-cosine return to its first value over RETURN, so
    the wrap is smooth."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise AggressorError("the pad waveform must be a finite 1-D record of at least two samples")
    dt, r_pad, i_total, vdd, pad_c, line_r = (_number(v, name) for v, name in (
        (dt, "sample step"), (r_pad, "pad resistance"), (i_total, "pair current"), (vdd, "vdd"),
        (pad_c, "pad capacitance"), (line_r, "line resistance")))
    if not 0 < dt < np.inf:
        raise AggressorError(f"sample step {dt!r} s must be positive")
    if not R_PAD_RANGE[0] < r_pad < R_PAD_RANGE[1]:
        raise AggressorError(f"pad resistance {r_pad!r} ohm is not a termination's")
    if not 0 < i_total < np.inf or not np.isfinite(vdd) or not 0 <= pad_c < np.inf or not 0 < line_r < np.inf:
        raise AggressorError("the pair's current, vdd, pad capacitance and line resistance must be finite, the "
                             "current and line resistance positive")
    n_return = int(np.ceil(RETURN / dt))
    n = 1 << int(np.ceil(np.log2(x.size + 3 * n_return)))
    record = np.full(n, x[0])
    record[:x.size] = x
    record[x.size:x.size + n_return] = x[-1]
    ramp = 0.5 * (1 - np.cos(np.pi * np.arange(1, n_return + 1) / n_return))
    record[x.size + n_return:x.size + 2 * n_return] = x[-1] + (x[0] - x[-1]) * ramp
    admittance = 1 / r_pad + 1 / line_r + 2j * np.pi * np.fft.rfftfreq(n, dt) * pad_c
    i_d = np.fft.irfft(np.fft.rfft(record) * admittance, n)[:x.size]
    v_cm = vdd - r_pad * i_total / 2
    return v_cm + r_pad * i_d / 2, v_cm - r_pad * i_d / 2


def ac_frequencies():
    return np.arange(1, int(round(F_MAX * RECORD)) + 1) / RECORD


def transfer_deck(link_file, line="padded_line_long", r_source=Z0):
    """One aggressor line (link_long's own subcircuit, pad included) from a 1 V source (dc and ac) through
    r_source into 50 ohm: h_th at DC by .op (printed as h_dc in the log) and on ac_frequencies() by .ac
    (ac.txt)."""
    r_source = _checked_source_r(r_source)
    f = ac_frequencies()
    return f"""* one aggressor line from its source resistance into a matched load: its Thevenin transfer at the far end
.include "{link_file}"
vs src 0 dc 1 ac 1
rs src near {r_source:.9g}
xline near out {line}
rload out 0 {Z0:g}
.control
op
let h_dc = 2*v(out)
print h_dc
ac lin {f.size} {f[0]:.6e} {f[-1]:.6e}
let hr = real(2*v(out))
let hi = imag(2*v(out))
{spice.wrdata_lines("ac.txt", ["hr", "hi"])}echo DONE
.endc
.end
"""


def read_transfer(log, workdir, r_source=Z0):
    """(h_th at DC, h_th on ac_frequencies()) from transfer_deck's log and ac.txt, for the deck's r_source; a
    missing or garbled value or file raises (spice.SpiceError or AggressorError)."""
    workdir = Path(workdir)
    h_dc = spice.measures(log, ["h_dc"])["h_dc"]
    f, ac = spice.read_wrdata(workdir / "ac.txt", ["hr", "hi"])
    want = ac_frequencies()
    lossless = 2 * Z0 / (_checked_source_r(r_source) + Z0)     # a line without loss
    if not 0 < h_dc <= lossless:
        raise AggressorError(f"the line's DC transfer {h_dc} lies outside (0, {lossless:.4g}]")
    if f.size != want.size or not np.allclose(f, want, rtol=1e-6):
        raise AggressorError(f"{workdir}/ac.txt: frequencies do not match the grid ({f.size} of {want.size})")
    h = ac["hr"] + 1j * ac["hi"]
    if not np.all(np.isfinite(h)):
        raise AggressorError(f"{workdir}/ac.txt holds non-finite values")
    return h_dc, h


def line_transfer(link_file, workdir, line="padded_line_long", r_source=Z0):
    """h_th of one aggressor line driven through r_source, from ngspice (about a second): (DC value, .ac
    points)."""
    log = spice.run(transfer_deck(link_file, line, r_source), workdir, "aggressor_line")
    return read_transfer(log, workdir, r_source)


def on_record(h0, h_ac):
    """h_th on the record's rfft bins: DC from the .op, the .ac points above, rolled off over TAPER."""
    h_ac = np.asarray(h_ac, dtype=complex)
    n_ac = ac_frequencies().size
    if h_ac.shape != (n_ac,) or not np.all(np.isfinite(h_ac)) or not np.isfinite(h0):
        raise AggressorError(f"a transfer needs a finite DC value and {n_ac} finite .ac points")
    f = np.fft.rfftfreq(N_RECORD, DT)
    out = np.zeros(f.size, dtype=complex)
    out[0] = h0
    out[1:n_ac + 1] = h_ac
    roll = np.clip((f - TAPER[0]) / (TAPER[1] - TAPER[0]), 0, 1)
    return out * 0.5 * (1 + np.cos(np.pi * roll))


def thevenin_points(points, t_stop, vt, transfer):
    """(time, value) points of v_th from 0 to t_stop, every OUT_EVERY grid steps, for the source given by its
    PWL corners or samples `points` (held before the first and after the last): the source is taken to t_stop,
    ramped back to its first value over RETURN and held there to the record's end."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 2 or pts.shape[0] < 1 or not np.all(np.isfinite(pts)):
        raise AggressorError("source points must be finite (time, value) pairs")
    if np.any(np.diff(pts[:, 0]) <= 0) or pts[0, 0] < 0:
        raise AggressorError("source times must start at or after 0 and rise strictly")
    if not 0 < t_stop < RECORD / 2:
        raise AggressorError(f"t_stop must lie in (0, {RECORD / 2:g}) s, got {t_stop!r}")
    transfer = np.asarray(transfer)
    if transfer.shape != (N_RECORD // 2 + 1,):
        raise AggressorError(f"the transfer must sit on the record's {N_RECORD // 2 + 1} bins")
    t = np.arange(N_RECORD) * DT
    v = np.interp(t, pts[:, 0], pts[:, 1])
    v_end = np.interp(t_stop, pts[:, 0], pts[:, 1])
    back = (t > t_stop) & (t < t_stop + RETURN)
    v[back] = v_end + (pts[0, 1] - v_end) * (t[back] - t_stop) / RETURN
    v[t >= t_stop + RETURN] = pts[0, 1]
    out = vt + np.fft.irfft(np.fft.rfft(v - vt) * transfer, N_RECORD)
    keep = np.arange(0, int(np.ceil(t_stop / DT)) + 1, OUT_EVERY)
    return list(zip(t[keep], out[keep]))
