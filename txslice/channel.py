"""Analytic causal targets of the two channels and the checks that hold the RLGC ladders to them.
SI units (Hz, s, ohm); a bad input or a request outside the data raises ChannelError (a ValueError).
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txslice import spice

Z0 = 50.0
F_REF = 10e9
NP_TO_DB = 20 / np.log(10)
BAND = (10e6, 30e9)         # checked band of magnitude, group delay and |Zin|
MAX_STEP = 10e6             # linear .ac grid: a log sweep aliases the phase of a 5 ns delay

# Tolerances of the model checks (printed by benches/channel.py, not judged by signoff)
MAG_TOL_DB = 0.3
GD_TOL_PS = 10.0            # about 1/30 of the 30 GHz period; covers the ladder's end reflections
ZIN_TOL_PCT = 10.0
PULSE_TOL_PCT = 2.0


class ChannelError(ValueError):
    """An input a channel check cannot use, or a request outside the data."""


@dataclass(frozen=True)
class Target:
    """exp(-a_c c(f) - a_d d(f) - j 2 pi f tau): skin effect with a DC floor, wideband Debye dielectric.

    c(f) = sqrt(2 (f_dc + j f) / F_REF), d(f) = (j f / F_REF) ln((f_hi + j f) / (f_lo + j f)), each scaled so
    its real part is 1 at F_REF: conductor_np and dielectric_np are the two losses at 10 GHz in nepers.
    Both exponents have a non-negative real part over the right half plane, so H is causal; tau is the
    delay as f goes to infinity.
    """
    conductor_np: float
    dc_corner: float        # below it R levels off at its DC value
    dielectric_np: float
    diel_low: float         # Djordjevic-Sarkar corners: tan(delta) flat between them
    diel_high: float
    delay: float

    def _skin(self, f):
        c = np.sqrt(2 * (self.dc_corner + 1j * f) / F_REF)
        return c / np.sqrt(2 * (self.dc_corner + 1j * F_REF) / F_REF).real

    def _dielectric(self, f):
        def d(x):
            return (1j * x / F_REF) * np.log((self.diel_high + 1j * x) / (self.diel_low + 1j * x))
        return d(np.asarray(f, dtype=float)) / d(F_REF).real

    def series_impedance(self, f):
        """Skin impedance of the whole line (ohm) beside j w L: 2 Z0 times the conductor exponent."""
        return 2 * Z0 * self.conductor_np * self._skin(np.asarray(f, dtype=float))

    def shunt_admittance(self, f):
        """Dielectric admittance of the whole line (S) beside j w C: 2/Z0 times the dielectric exponent."""
        return 2 / Z0 * self.dielectric_np * self._dielectric(f)

    def s21(self, f):
        """Target S21 between 50 ohm ends."""
        f = np.asarray(f, dtype=float)
        loss = self.conductor_np * self._skin(f) + self.dielectric_np * self._dielectric(f)
        return np.exp(-loss - 2j * np.pi * f * self.delay)


# Short: 10 cm board trace plus package and breakout routing (1.1 ns), 5 dB at 10 GHz.
# Long: board traces plus 1 m of twinax (5.7 ns), 14 dB at 10 GHz, mostly conductor loss from the twinax.
TARGETS = {
    "short": Target(conductor_np=2.3 / NP_TO_DB, dc_corner=10e6, dielectric_np=2.7 / NP_TO_DB,
                    diel_low=100e6, diel_high=1e12, delay=1.10e-9),
    "long": Target(conductor_np=8.0 / NP_TO_DB, dc_corner=1.5e6, dielectric_np=6.0 / NP_TO_DB,
                   diel_low=100e6, diel_high=1e12, delay=5.70e-9),
}


def _vector(x, name, dtype=float, min_len=2):
    if x is None:
        raise ChannelError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise ChannelError(f"{name} is not numeric: {exc}") from exc
    if a.ndim != 1 or a.size < min_len:
        raise ChannelError(f"{name} must be one-dimensional with at least {min_len} points, has shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ChannelError(f"{name} has non-finite values")
    return a


def _band_mask(freq, band):
    lo, hi = band
    if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
        raise ChannelError(f"data ({freq[0]:g} to {freq[-1]:g} Hz) do not cover {lo:g} to {hi:g} Hz")
    return (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))


def check_grid(freq, band=BAND, max_step=MAX_STEP):
    """The frequency grid as an array, if it is linear with steps <= max_step and covers band; else raises."""
    freq = _vector(freq, "freq", min_len=3)
    step = np.diff(freq)
    if np.any(step <= 0):
        raise ChannelError("freq is not strictly increasing")
    if step.max() > max_step * (1 + 1e-6):
        raise ChannelError(f"frequency step {step.max():g} Hz exceeds {max_step:g} Hz")
    if step.max() - step.min() > 1e-6 * step.max():
        raise ChannelError("frequency grid is not linear: a log sweep aliases the phase of the delay")
    _band_mask(freq, band)
    return freq


def _complex_pair(freq, s21):
    freq = check_grid(freq)
    s21 = _vector(s21, "s21", dtype=complex)
    if s21.size != freq.size:
        raise ChannelError(f"freq has {freq.size} points, s21 has {s21.size}")
    if np.any(s21 == 0):
        raise ChannelError("s21 has zero points")
    return freq, s21


def group_delay(freq, s21):
    """-d(phase)/d(omega) by central differences of the unwrapped phase; raises if the grid aliases it."""
    freq = _vector(freq, "freq", min_len=3)
    s21 = _vector(s21, "s21", dtype=complex, min_len=3)
    if s21.size != freq.size:
        raise ChannelError(f"freq has {freq.size} points, s21 has {s21.size}")
    step = np.angle(s21[1:] / s21[:-1])
    if np.any(np.abs(step) > np.pi / 2):
        raise ChannelError("phase moves more than 90 degrees a step: the grid is too coarse for the delay")
    phase = np.concatenate(([np.angle(s21[0])], np.angle(s21[0]) + np.cumsum(step)))
    return -np.gradient(phase, 2 * np.pi * freq)


def magnitude_error_db(freq, s21, target, band=BAND):
    """Largest |20 log|S21| - 20 log|H|| over band, in dB."""
    freq, s21 = _complex_pair(freq, s21)
    inside = _band_mask(freq, band)
    err = 20 * np.log10(np.abs(s21[inside])) - 20 * np.log10(np.abs(target.s21(freq[inside])))
    return float(np.max(np.abs(err)))


def group_delay_error_ps(freq, s21, target, band=BAND):
    """Largest |group delay - target group delay| over band, in ps (same differences on both)."""
    freq, s21 = _complex_pair(freq, s21)
    inside = _band_mask(freq, band)
    err = group_delay(freq, s21) - group_delay(freq, target.s21(freq))
    return float(np.max(np.abs(err[inside])) * 1e12)


def zin_deviation_pct(freq, zin, band=BAND):
    """Largest | |Zin| / 50 - 1 | over band, in percent."""
    freq = check_grid(freq)
    zin = _vector(zin, "zin", dtype=complex)
    if zin.size != freq.size:
        raise ChannelError(f"freq has {freq.size} points, zin has {zin.size}")
    inside = _band_mask(freq, band)
    return float(np.max(np.abs(np.abs(zin[inside]) / Z0 - 1)) * 100)


@dataclass(frozen=True)
class Pulse:
    """ngspice pulse(0 amplitude start edge edge flat): linear edges; width at half height = flat + edge.
    The default is the test pulse: one 50 ps UI with the 20 ps (0-100%) edges of the lane's sources."""
    amplitude: float = 1.0
    start: float = 100e-12
    edge: float = 20e-12
    flat: float = 30e-12

    def spectrum(self, f):
        # a rectangle of width flat + edge convolved with an edge-wide box, centred mid-pulse
        width = self.flat + self.edge
        centre = self.start + self.edge + self.flat / 2
        return (self.amplitude * width * np.sinc(f * width) * np.sinc(f * self.edge)
                * np.exp(-2j * np.pi * f * centre))

    def spice(self):
        return f"pulse(0 {self.amplitude:g} {self.start:g} {self.edge:g} {self.edge:g} {self.flat:g} 1)"


def target_pulse(target, pulse, t_stop, dt=0.25e-12):
    """Far-end voltage (50 ohm source and load) for the pulse through the target, by inverse FFT.

    The FFT period is at least four times t_stop, so the tail that wraps round is negligible.
    Returns (t, v) on a uniform grid from 0 to t_stop.
    """
    n = 1 << int(np.ceil(np.log2(4 * t_stop / dt)))
    f = np.fft.rfftfreq(n, dt)
    spectrum = pulse.spectrum(f) * target.s21(f) / 2       # S21 = 2 Vout / Vsource
    v = np.fft.irfft(spectrum, n) / dt
    t = np.arange(n) * dt
    keep = t <= t_stop
    return t[keep], v[keep]


def pulse_error_pct(t_sim, v_sim, t_ref, v_ref):
    """Largest |v_sim - v_ref| over the reference's span, in percent of the reference's peak."""
    t_sim = _vector(t_sim, "t_sim")
    v_sim = _vector(v_sim, "v_sim")
    t_ref = _vector(t_ref, "t_ref")
    v_ref = _vector(v_ref, "v_ref")
    if t_sim.size != v_sim.size or t_ref.size != v_ref.size:
        raise ChannelError("time and voltage vectors differ in length")
    if np.any(np.diff(t_sim) < 0):
        raise ChannelError("t_sim is not sorted")
    if t_sim[0] > t_ref[0] or t_sim[-1] < t_ref[-1]:
        raise ChannelError(f"simulation ({t_sim[0]:g} to {t_sim[-1]:g} s) does not span the reference "
                           f"({t_ref[0]:g} to {t_ref[-1]:g} s)")
    peak = np.max(np.abs(v_ref))
    if peak <= 0:
        raise ChannelError("reference pulse is zero")
    return float(np.max(np.abs(np.interp(t_ref, t_sim, v_sim) - v_ref)) / peak * 100)


def pulse_peak_time(t, v):
    """Time of the pulse's peak, refined by a parabola through the three samples round it."""
    t = _vector(t, "t", min_len=3)
    v = _vector(v, "v", min_len=3)
    i = int(np.argmax(v))
    if i == 0 or i == v.size - 1:
        raise ChannelError("pulse peak lies at the end of the record")
    y0, y1, y2 = v[i - 1:i + 2]
    curve = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / curve if curve < 0 else 0.0
    return float(t[i] + shift * (t[i + 1] - t[i - 1]) / 2)


def read_ac(path, names):
    """Frequency and complex vectors from a wrdata file holding re(x) im(x) for each name in names."""
    columns = [f"{part}({n})" for n in names for part in ("re", "im")]
    try:
        freq, data = spice.read_wrdata(Path(path), columns)
        head = Path(path).open().readline().split()
    except spice.SpiceError as exc:
        raise ChannelError(str(exc)) from exc
    if [h.lower() for h in head[1:]] != [c.lower() for c in columns]:
        raise ChannelError(f"{path}: columns {head[1:]}, expected {columns}")
    return freq, {n: data[f"re({n})"] + 1j * data[f"im({n})"] for n in names}


def fext_deck(link_file, aggressor, sweep, vectors, link=None):
    """link (link_short or link_long; by default the file's name) with aggressor 1 or 2 driven differentially
    (1 V), every other port 50 ohm per line; the far-end differential FEXT, 2 (v(rxp) - v(rxn)), written by
    wrdata to ac.txt as `vectors` of `fext`."""
    if aggressor not in (1, 2):
        raise ChannelError(f"aggressor must be 1 or 2, got {aggressor!r}")
    link = link or Path(link_file).stem
    quiet = 2 if aggressor == 1 else 1
    return f"""* {link}: FEXT from aggressor {aggressor}, all ports 50 ohm per line
.include "{link_file}"
vap srcp 0 dc 0 ac 0.5
van srcn 0 dc 0 ac 0.5 180
rap srcp agg{aggressor}p 50
ran srcn agg{aggressor}n 50
rqp agg{quiet}p 0 50
rqn agg{quiet}n 0 50
rtp txp 0 50
rtn txn 0 50
rrp rxp 0 50
rrn rxn 0 50
xlink txp txn rxp rxn agg1p agg1n agg2p agg2n 0 {link}
.control
ac {sweep}
let fext = 2*(v(rxp)-v(rxn))
{spice.wrdata_lines("ac.txt", vectors)}echo DONE
.endc
.end
"""
