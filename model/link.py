"""Ideal channels for the corner model: far-end pulse responses per A of tap current from an ideal 50 ohm
current-mode driver (benches/characterise.py), every UI/16, taken at the cursor phase as the corner model's kernels
(model/corner.py): one pulse for every tap and slot, no edge families, no compression, each code times its LSB.
The logic bench trains on them through corner.BlockLink; the zero-forcing codes are here, the corner model has none."""
from dataclasses import dataclass

import numpy as np

from model import corner
from txslice.slice import BITS_OF, CODE_MAX, LSB, SLOTS, TAPS, UI

OVERSAMPLE = 16               # response samples a UI
RESPONSE_KEYS = {"short": ("short_victim", ()), "long": ("long_victim", ("long_aggressor1", "long_aggressor2"))}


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
        raise corner.ModelError(f"response file lacks {key!r}")
    a = np.asarray(data[key])
    if a.ndim != 1 or a.size < 4 * OVERSAMPLE or not np.issubdtype(a.dtype, np.floating):
        raise corner.ModelError(f"{key}: expected a 1-D float array of at least {4 * OVERSAMPLE} samples, "
                                f"got {a.dtype} {a.shape}")
    if not np.all(np.isfinite(a)):
        raise corner.ModelError(f"{key} has non-finite values")
    return a


def load_channel(path, name):
    """Channel "short" or "long" from an npz written by benches/characterise.py; a bad file raises ModelError."""
    if name not in RESPONSE_KEYS:
        raise corner.ModelError(f"channel must be one of {sorted(RESPONSE_KEYS)}, got {name!r}")
    path, data = corner.load_npz(path, "response file", ["ui_s", "dt_s"])
    for key in ("ui_s", "dt_s"):
        if np.asarray(data[key]).shape != ():
            raise corner.ModelError(f"response file lacks the scalar {key!r}")
    ui, dt = float(data["ui_s"]), float(data["dt_s"])
    # atol=0: picosecond quantities sit far below isclose's default absolute tolerance
    if not (np.isclose(ui, UI, rtol=1e-9, atol=0) and np.isclose(dt, UI / OVERSAMPLE, rtol=1e-9, atol=0)):
        raise corner.ModelError(f"response file has UI {ui:g} s and step {dt:g} s; the model needs {UI:g} and UI/16")
    victim_key, aggressor_keys = RESPONSE_KEYS[name]
    victim = _checked_array(data, victim_key)
    aggressors = tuple(_checked_array(data, k) for k in aggressor_keys)
    if any(a.size != victim.size for a in aggressors):
        raise corner.ModelError(f"{name}: aggressor and victim responses differ in length")
    if victim.max() <= 0:
        raise corner.ModelError(f"{victim_key} has no positive peak: not a pulse response")
    return Channel(victim, aggressors, dt)


def dac_table():
    """Current (A) of each tap at each code: code x LSB, the ideal DAC."""
    return {tap: np.arange(2 ** BITS_OF[tap]) * LSB[tap] for tap in TAPS}


def kernels(channel):
    """The channel as the corner model's kernels at its cursor phase: h for every tap and slot, the aggressors'
    FEXT at the same instants, no edge families, no compression."""
    h = channel.h
    families = {name: np.zeros((len(TAPS), SLOTS, h.size)) for name in corner.FAMILIES}
    families["pulses"][:] = h
    # an ideal driver: one FEXT response for every tap of an aggressor
    shared = np.array(channel.h_aggressors).reshape(len(channel.aggressors), 1, h.size)
    aggressors = np.repeat(shared, len(TAPS), axis=1)
    return corner.Kernels(families, aggressors, dac_table(), 0.0, channel.n_before)


def eye_height(channel, codes, n_bits=20000):
    """Inner eye at the cursor phase over PRBS15 data with both aggressors on their own PRBS (corner.sampled_eye)."""
    return corner.sampled_eye(kernels(channel), codes, n_bits)


def peak_distortion_eye(channel, codes):
    """The worst-case eye at these codes (corner.peak_distortion_eye), V."""
    return corner.peak_distortion_eye(dac_table(), {t: channel.h for t in TAPS}, channel.h_aggressors, codes,
                                      channel.n_before)


def best_codes(channel, main):
    """Side-tap codes with the widest peak-distortion eye at this main code, over every code (corner.best_codes);
    returns (codes, eye in V)."""
    return corner.best_codes(dac_table(), {t: channel.h for t in TAPS}, channel.h_aggressors, main,
                             channel.n_before, exhaustive=True)


def zero_forcing_currents(channel, main):
    """Side-tap currents (A) that null p(-1), p(1) and p(2) at this main code, unbounded."""
    h, c = channel.h, channel.n_before
    # rows: p(-1), p(1), p(2); columns: I_pre, I_post1, I_post2
    a = np.array([[h[c], h[c - 2], h[c - 3]],
                  [h[c + 2], h[c], h[c - 1]],
                  [h[c + 3], h[c + 1], h[c]]])
    rhs = main * LSB["main"] * np.array([h[c - 1], h[c + 1], h[c + 2]])
    return dict(zip(("pre", "post1", "post2"), np.linalg.solve(a, rhs)))


def zero_forcing_codes(channel, main):
    """zero_forcing_currents rounded to codes and clamped to each DAC's range."""
    codes = {tap: int(np.clip(np.rint(i / LSB[tap]), 0, CODE_MAX[tap]))
             for tap, i in zero_forcing_currents(channel, main).items()}
    codes["main"] = int(main)
    return codes
