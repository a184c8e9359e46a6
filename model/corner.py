"""Link model of one corner, built from that corner's block simulations alone (benches/blocks.py decks, read by
benches/corner_run.py).

Near-end Norton waveform of the victim (V at the pad into its 50 ohm pulse-run load), for the bits b_j sent
(slot s = j mod 4) and the tap codes in force, as a sum of edge responses of each tap T:

    x(t)    = sum_T sum_j [ c_T,j p_T,s(t - t_j) + sign_T |dc_T,j| d_T(t - t_j) + k_T,j q_T(t - t_j) ]
    c_T,j   = a_j sign_T I_T(code) b_(j + cursor_T)     b = +-1; sign -1 on the cross-wired side taps
    a_j     = 1 - k_c x_j^2,  x_j the summed signed tap current     the output stage's DC compression
    p_T,s   = e_T(t - o_s) - e_T(t - o_s - W_s),        e_T = (e_rise + e_fall,6) / 2
    d_T     = (e_rise - e_fall,6) / 2                   rise/fall asymmetry, per amp of |dc|
    q_T     = e_fall,1 - e_fall,6                       an edge one UI after the tap's last one (lone bits)
    k_T,j   = dc_T,j if tap T's symbol changed at j and at j - 1, else 0

and the far end  v_far = x * h_link,  h_link = IFFT{ Z_link(f) / Z_pad(f) }.

e_rise is a tap's step response per amp of signed current after a long dwell, e_fall,n its fall after a run
of n ones (n = 6 stands for every run of two or more; a rise after a lone zero is taken as the mirror of the
fall after a lone one), from a lone one and a run of six through the real clkpre, cmlmux4, outsw and idac
into the calibrated terminations (term_leg at the corner's code), 150 fF pads and 50 ohm lines, settled to the
pad's DC transresistance; o_s and W_s are slot s's offset and width from the clkpre edges; Z_pad = R_term || 150
fF || 50 ohm per pad, R_term the calibrated pads' DC resistance, Z_link the far-end transimpedance of the link from
the driver's Norton current (.ac of link_short or link_long, every near end on R_term, 50 ohm far ends).
I_T(code) is the DAC's offset plus bit weights at the corner. Each aggressor is a copy of this slice at the
corner (a neighbouring lane): its taps' slot-averaged bit pulses p_T at its own calibrated pads, at its codes
(the victim's), into the victim's far end, g_k,T = p_T * IFFT{ Z_fext,k(f) / Z_pad(f) }, Z_fext,k the .ac
transimpedance from aggressor k's near end (every near end on R_term) to the victim's far end. Both links
carry the two aggressors (channels/link_*.sp).

Left out: the clock feedthrough at the pad (a few mV at 20 GHz, far less at the far end), the driver's
output capacitance against the link's departure from 50 ohm, any dependence of an edge on the tap's history
beyond a transition one UI before (the fall after a run of two or three is taken as after six), anything
slower than the 6 UI edge window, mismatch, and in an aggressor its edge-history terms and slot timing. Eyes
over PRBS bits are model figures, not error rates; a rate at 1e-12 is an estimate with the Gaussian noise and
jitter it names.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

# scipy.signal and scipy.special are imported where used: the logic's cocotb cases import this module inside
# Icarus, where scipy.signal alone took 9.5 CPU-s to import
from txslice import measure
from txslice.slice import BITS_OF, CODE_MAX, CURSOR, SIGN, SLOTS, TAPS, UI, WORD_BITS

AC_DF = 25e6                 # Hz: 40 ns records, ample for the long link's tail
# Hz: the links' 30 GHz ladders cut off near 67 GHz; every path is below -120 dB from 68 GHz (tt), so the
# grid ends at 75 GHz (it ran to 100 GHz: 25% more .ac points for nothing)
AC_FMAX = 75e9
PAD_C = 150e-15              # the pulse run's load at each pad (pad + ESD), in Z_pad
LINE_R = 50.0                # and each line's 50 ohm to the far end's VDD
RUNS = (1, 6)                # runs of ones whose falls the edges hold: a lone one, and six for every longer run
LONG_RUN = 6
FINE = 64                     # samples a UI on the model's grid
DT = UI / FINE
N_RECORD = int(round(1 / (AC_DF * DT)))      # 40 ns record: the .ac grid's resolution
AGGRESSOR_PRBS = ((15, 0x5a5), (31, 0x2b7c1))
DATA_PRBS = (15, 0x1d3)
N_BEFORE = 8                  # pre-cursor UIs kept in sampled kernels
N_AFTER = {"short": 120, "long": 400}               # post-cursor UIs kept (the long link's tail is slow)
CHANNELS = {c: (f"{c}_victim", (f"{c}_aggressor1", f"{c}_aggressor2")) for c in ("short", "long")}
TAPER = (0.9 * AC_FMAX, AC_FMAX)      # raised-cosine roll-off to the .ac grid's end
AGGRESSOR_OFFSETS = 16        # launch offsets scanned across a UI for the worst FEXT alignment


class ModelError(ValueError):
    """Block results or inputs that the model can't use."""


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


# ---- building blocks ----------------------------------------------------------------------------------

def ac_frequencies():
    """The .ac grid the block decks run the links on: AC_DF to AC_FMAX."""
    return np.arange(1, int(round(AC_FMAX / AC_DF)) + 1) * AC_DF


def grid_frequencies():
    return np.fft.rfftfreq(N_RECORD, DT)


def spectrum_on_grid(z_ac):
    """An .ac result (ac_frequencies) on the record's FFT bins: DC from the lowest point's magnitude
    with its real part's sign (at 25 MHz the long link's delay alone turns the phase by 0.9 rad), rolled off
    over TAPER, zero above."""
    z_ac = np.asarray(z_ac)
    n_ac = ac_frequencies().size
    if z_ac.shape != (n_ac,) or not np.all(np.isfinite(z_ac)):
        raise ModelError(f"an .ac result must hold {n_ac} finite points, got shape {z_ac.shape}")
    f = grid_frequencies()
    out = np.zeros(f.size, dtype=complex)
    out[0] = np.copysign(abs(z_ac[0]), z_ac[0].real)
    out[1:n_ac + 1] = z_ac
    roll = np.clip((f - TAPER[0]) / (TAPER[1] - TAPER[0]), 0, 1)
    return out * 0.5 * (1 + np.cos(np.pi * roll))


def pad_impedance(r_term):
    """Z_pad per amp of signed tap current: the calibrated termination (r_term ohm, its DC resistance), the 150 fF
    pad and the 50 ohm line."""
    if not r_term > 0:
        raise ModelError(f"termination {r_term!r} ohm must be positive")
    w = 2 * np.pi * grid_frequencies()
    return 1 / (1 / r_term + 1 / LINE_R + 1j * w * PAD_C)


def to_record(t_rel, v):
    """Samples v at times t_rel (s, from a reference) onto the circular record; negative times wrap."""
    idx = np.rint(np.asarray(t_rel) / DT).astype(int)
    if np.any(np.abs(np.diff(idx) - 1) > 0) or idx.size >= N_RECORD:
        raise ModelError("times must sit on the model grid, one step apart, shorter than the record")
    out = np.zeros(N_RECORD)
    out[idx % N_RECORD] = v
    return out


def through(record, transfer):
    """Circular convolution of a record with a transfer on the FFT bins."""
    return np.fft.irfft(np.fft.rfft(record) * transfer, N_RECORD)


def rect_pulse_spectrum(edge, width=UI):
    """One unit-high pulse from 0 to width with linear edges of `edge` centred on each boundary, per bin,
    as a record's spectrum (the DFT of its samples)."""
    f = grid_frequencies()
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * width) / DT


def _held(e, rel, x):
    return np.interp(x, rel, e, left=0.0, right=e[-1])


def near_kernels(edges, rel, offsets, widths):
    """Near-end kernels on times kernel_rel (from -1 UI to 2 UI past the edge window): [tap, slot, :] bit
    pulses p from the mean edge, the asymmetry d, and the dwell correction q_n of each run in DWELLS, each
    referred to its UI's nominal start."""
    kernel_rel = np.arange(rel[0] / DT, rel[-1] / DT + 2 * FINE + 1) * DT
    shape = (len(TAPS), SLOTS, kernel_rel.size)
    out = {name: np.zeros(shape) for name in FAMILIES}
    for i, tap in enumerate(TAPS):
        rise, falls = edges[tap]
        fall = falls[LONG_RUN]
        mean = 0.5 * (rise + fall)
        for s in range(SLOTS):
            x = kernel_rel - offsets[s]
            out["pulses"][i, s] = _held(mean, rel, x) - _held(mean, rel, x - widths[s])
            out["asym"][i, s] = np.interp(x, rel, 0.5 * (rise - fall), left=0.0, right=0.0)
            for n in DWELLS:
                out[f"dwell{n}"][i, s] = np.interp(x, rel, falls[n] - fall, left=0.0, right=0.0)
    return kernel_rel, out


# ---- the model -------------------------------------------------------------------------------------------

DWELLS = tuple(n for n in RUNS if n != LONG_RUN)   # runs whose fall has its own correction
FAMILIES = ("pulses", "asym") + tuple(f"dwell{n}" for n in DWELLS)


@dataclass
class CornerModel:
    """One corner's link model. near[family] is [tap, slot, :] on kernel_rel (V at the pad per A, time 0 at
    the UI's nominal start at the mux gates); h_link[channel] the far-end response per V at the pad on the
    model grid; far[channel][family] the same kernels at the far end, on the record (N_RECORD);
    aggressors[channel] is [k, tap, N_RECORD] per A of the aggressor tap's signed current, time 0 at the
    aggressor's UI start at its mux gates;
    dac_currents[tap][code] in A."""
    near: dict
    kernel_rel: np.ndarray
    h_link: dict
    far: dict
    aggressors: dict
    dac_currents: dict
    compression: float                     # k_c, 1/A^2
    pad_latency_s: float                   # pad 50% crossing of the main tap's rise after its boundary

    def currents(self, codes):
        """Tap currents in A at these codes, from the corner's DAC table."""
        return {tap: float(self.dac_currents[tap][code]) for tap, code in checked_codes(codes).items()}


def build(blocks_result, r_term):
    """CornerModel from the block results (benches/corner_run.py: DAC table, slot timing, edge responses,
    compression, .ac transimpedances) and the near-end termination they ran at, r_term ohm a pad (the corner's
    calibrated pad resistance)."""
    kernel_rel, near = near_kernels(blocks_result["edges"], blocks_result["edge_rel"],
                                    blocks_result["slot_offset"], blocks_result["slot_width"])
    z_pad = pad_impedance(r_term)
    h_link, far, aggressors = {}, {}, {}
    for channel, (victim_key, aggressor_keys) in CHANNELS.items():
        transfer = spectrum_on_grid(blocks_result["ac"][victim_key]) / z_pad
        h_link[channel] = np.fft.irfft(transfer, N_RECORD)
        far[channel] = {name: np.array([[through(to_record(kernel_rel, k[i, s]), transfer) for s in range(SLOTS)]
                                        for i in range(len(TAPS))]) for name, k in near.items()}
        # a neighbour is this slice at the corner: each tap's slot-averaged bit pulse at its own pads (the same
        # calibrated termination, edges and codes), through its FEXT path
        mean_pulses = [to_record(kernel_rel, near["pulses"][i].mean(axis=0)) for i in range(len(TAPS))]
        aggressors[channel] = np.array([[through(p, spectrum_on_grid(blocks_result["ac"][k]) / z_pad)
                                         for p in mean_pulses] for k in aggressor_keys])
    rise = blocks_result["edges"]["main"][0]
    rel = blocks_result["edge_rel"]
    latency = float(measure.crossings(rel, rise, 0.5 * rise[-1], "rise")[0])
    dac = blocks_result["dac"]
    dac_currents = {t: np.array([dac.current(t, c) for c in range(2 ** BITS_OF[t])]) for t in TAPS}
    return CornerModel(near, kernel_rel, h_link, far, aggressors, dac_currents, blocks_result["compression"],
                       latency)


# ---- sampling and the peak-distortion optimum ----------------------------------------------------------

def sampled(pulses, index, n_before=N_BEFORE, n_after=100):
    """pulses[..., index + n UI] for n = -n_before..n_after (index on the model grid)."""
    n = np.arange(-n_before, n_after + 1)
    idx = index + n * FINE
    if idx.min() < 0 or idx.max() >= pulses.shape[-1]:
        raise ModelError("sampled kernel runs off the record")
    return pulses[..., idx]


def cursor_index(model, channel):
    """Grid index of the main tap's far-end peak (slot-averaged)."""
    return int(np.argmax(model.far[channel]["pulses"][TAPS.index("main")].mean(axis=0)))


def equalised(h_by_tap, currents, n_before):
    """q(n) = I_main h_main(n) - I_pre h_pre(n+1) - I_post1 h_post1(n-1) - I_post2 h_post2(n-2), the
    response to one bit b_i; h_by_tap[tap] sampled at n = -n_before.."""
    q = np.zeros(h_by_tap["main"].shape[-1])
    for tap in TAPS:
        shift = CURSOR[tap]      # bit i rides on tap t at launch j = i - cursor
        h = _shifted(h_by_tap[tap], shift)
        q = q + SIGN[tap] * currents[tap] * h
    return q


def _shifted(h, k):
    """h(n + k) on the same index grid, zero past the ends."""
    out = np.zeros_like(h)
    if k >= 0:
        out[..., :h.shape[-1] - k] = h[..., k:]
    else:
        out[..., -k:] = h[..., :h.shape[-1] + k]
    return out


def _signed_responses(h_by_tap, h_aggressors):
    """The victim's and each aggressor's responses of each tap, shifted to the bit it carries and signed; an
    aggressor's response is one for every tap (an ideal driver's) or one a tap ({tap: h})."""
    def signed(h):
        return {t: _shifted(np.asarray(h[t] if isinstance(h, dict) else h), CURSOR[t]) * SIGN[t] for t in TAPS}
    return [signed(h_by_tap)] + [signed(h) for h in h_aggressors]


def _pd_eyes(dac, responses, main, pre_codes, post1_codes, post2_codes, n_before):
    """peak_distortion_eyes on _signed_responses."""
    ip = dac["pre"][pre_codes][:, None, None, None]
    i1 = dac["post1"][post1_codes][None, :, None, None]
    i2 = dac["post2"][post2_codes][None, None, :, None]
    im = dac["main"][main]
    total = 0
    for r, resp in enumerate(responses):
        q = im * resp["main"] + ip * resp["pre"] + i1 * resp["post1"] + i2 * resp["post2"]
        if r == 0:
            cursor = q[..., n_before]
            total = total + 2 * cursor - 2 * (np.abs(q).sum(axis=-1) - np.abs(cursor))
        else:
            total = total - 2 * np.abs(q).sum(axis=-1)
    return total


def peak_distortion_eyes(dac, h_by_tap, h_aggressors, main, pre_codes, post1_codes, post2_codes,
                         n_before=N_BEFORE):
    """2 (q(0) - sum over n != 0 of |q(n)| - sum over aggressors and n of |q_a(n)|), the worst-case eye, at every
    side-tap code combination given ([pre, post1, post2] in V); dac[tap] is the current per code, h_by_tap[tap]
    and each aggressor's response sampled at n = -n_before.."""
    return _pd_eyes(dac, _signed_responses(h_by_tap, h_aggressors), main, pre_codes, post1_codes, post2_codes,
                    n_before)


def peak_distortion_eye(dac, h_by_tap, h_aggressors, codes, n_before=N_BEFORE):
    """peak_distortion_eyes at one set of codes, V."""
    c = checked_codes(codes)
    return float(peak_distortion_eyes(dac, h_by_tap, h_aggressors, c["main"], [c["pre"]], [c["post1"]], [c["post2"]],
                                      n_before)[0, 0, 0])


def best_codes(dac, h_by_tap, h_aggressors, main=60, n_before=N_BEFORE, exhaustive=False):
    """Side-tap codes with the widest peak-distortion eye at this main code: a search over every fourth code, then
    every code within 4 of the best, or (exhaustive) over every code; returns (codes, eye in V)."""
    responses = _signed_responses(h_by_tap, h_aggressors)

    def search(pre_codes, post1_codes, post2_codes):
        total = _pd_eyes(dac, responses, main, pre_codes, post1_codes, post2_codes, n_before)
        i, j, k = np.unravel_index(np.argmax(total), total.shape)
        return (int(pre_codes[i]), int(post1_codes[j]), int(post2_codes[k])), float(total[i, j, k])

    if exhaustive:
        every, found = np.arange(32), None
        for pre in every:          # a pre code at a time: 32^3 x 320 samples of the long pulse are 84 MB an array
            codes, eye = search(every[pre:pre + 1], every, every)
            if found is None or eye > found[1]:
                found = (codes, eye)
        (a, b, c), eye = found
    else:
        coarse = np.arange(0, 32, 4)
        (a, b, c), _ = search(coarse, coarse, coarse)
        near = lambda x: np.arange(max(0, x - 4), min(31, x + 4) + 1)   # noqa: E731
        (a, b, c), eye = search(near(a), near(b), near(c))
        (a, b, c), eye = search(near(a), near(b), near(c))
    return {"pre": a, "main": int(main), "post1": b, "post2": c}, eye


def aggressor_kernel(model, channel, k, index, offset_index, n_before=N_BEFORE, n_after=100):
    """Aggressor k's response of each tap [tap, n] sampled at the victim's instants `index` when its UI starts
    offset_index grid steps after the victim's at the mux gates."""
    return sampled(np.roll(model.aggressors[channel][k], offset_index, axis=-1), index, n_before, n_after)


def aggressor_taps(model, channel, k, index, offset_index, n_before=N_BEFORE, n_after=100):
    """aggressor_kernel as {tap: h}."""
    return dict(zip(TAPS, aggressor_kernel(model, channel, k, index, offset_index, n_before, n_after)))


def worst_offsets(model, channel, index, codes):
    """Per aggressor, the launch offset (grid steps, 0..FINE-1 over a UI) with the largest peak FEXT at
    these codes."""
    if channel not in model.aggressors:
        return ()
    currents = model.currents(codes)
    steps = np.arange(AGGRESSOR_OFFSETS) * (FINE // AGGRESSOR_OFFSETS)
    out = []
    for k in range(model.aggressors[channel].shape[0]):
        fext = [np.abs(equalised(aggressor_taps(model, channel, k, index, s), currents, N_BEFORE)).sum()
                for s in steps]
        out.append(int(steps[int(np.argmax(fext))]))
    return tuple(out)


def equalised_centre(model, channel, main=60, span_ui=0.5, step=2):
    """The sampling instant (grid index) with the widest peak-distortion eye at its own best codes, over
    +-span_ui round the main pulse's far-end peak, with each aggressor at its worst launch offset.
    Returns (index, codes, eye, offsets, peak index)."""
    peak = cursor_index(model, channel)
    best = None
    for index in range(peak - int(span_ui * FINE), peak + int(span_ui * FINE) + 1, step):
        h = {t: sampled(model.far[channel]["pulses"][i].mean(axis=0), index) for i, t in enumerate(TAPS)}
        codes, _ = best_codes(model.dac_currents, h, (), main)
        offsets = worst_offsets(model, channel, index, codes)
        aggs = [aggressor_taps(model, channel, k, index, s) for k, s in enumerate(offsets)]
        codes, eye = best_codes(model.dac_currents, h, aggs, main)
        if best is None or eye > best[2]:
            best = (index, codes, eye, offsets)
    return best + (peak,)


# ---- word by word, for the logic ------------------------------------------------------------------------

def load_npz(path, what, keys):
    """(path, arrays) of a saved npz, every key present; a missing, unreadable or short file raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no {what} {path}")
    try:
        data = dict(np.load(path, allow_pickle=False))
    except (OSError, ValueError) as exc:
        raise ModelError(f"unreadable {what} {path}: {exc}") from exc
    missing = [k for k in keys if k not in data]
    if missing:
        raise ModelError(f"{path} lacks {missing}")
    return path, data


def _load_kernel_file(path, what, extra_keys):
    """(path, arrays) of a saved kernel file or bank, every key present; a missing or unreadable file fails."""
    keys = ([f"family_{n}" for n in FAMILIES] + extra_keys + ["aggressors", "compression", "n_before"]
            + [f"dac_{t}" for t in TAPS])
    return load_npz(path, what, keys)


@dataclass
class Kernels:
    """Far-end kernels sampled at one instant, m = n + n_before: families[name] is [tap, slot, m] for each of
    FAMILIES (the terms of the model's equation), aggressors [k, tap, m] per A of each aggressor tap's signed
    current; dac[tap] current per code; k_c."""
    families: dict
    aggressors: np.ndarray
    dac: dict
    compression: float
    n_before: int = N_BEFORE

    def save(self, path):
        np.savez(path, aggressors=self.aggressors, compression=self.compression, n_before=self.n_before,
                 **{f"family_{n}": k for n, k in self.families.items()}, **{f"dac_{t}": self.dac[t] for t in TAPS})
        return path

    @classmethod
    def load(cls, path):
        path, data = _load_kernel_file(path, "kernel file", [])
        families = {n: data[f"family_{n}"] for n in FAMILIES}
        shape = families["pulses"].shape
        if len(shape) != 3 or shape[:2] != (len(TAPS), SLOTS):
            raise ModelError(f"{path}: pulse kernels garbled, shape {shape}")
        if any(k.shape != shape or not np.all(np.isfinite(k)) for k in families.values()):
            raise ModelError(f"{path}: kernel families garbled")
        aggs = data["aggressors"]
        if aggs.ndim != 3 or aggs.shape[1:] != (len(TAPS), shape[2]) or not np.all(np.isfinite(aggs)):
            raise ModelError(f"{path}: aggressor kernels garbled")
        for t in TAPS:
            if data[f"dac_{t}"].shape != (2 ** BITS_OF[t],):
                raise ModelError(f"{path}: DAC table of {t} garbled")
        return cls(families, data["aggressors"], {t: data[f"dac_{t}"] for t in TAPS}, float(data["compression"]),
                   int(data["n_before"]))


@dataclass
class KernelBank:
    """Kernels of one channel at every grid index first .. first + count - 1, the aggressors at fixed launch
    offsets: the instants a tracking clock recovery may sample at. families[name] is [index, tap, slot, m],
    aggressors [index, k, tap, m]; at(index) is the Kernels of one instant."""
    first: int
    families: dict
    aggressors: np.ndarray
    dac: dict
    compression: float
    n_before: int = N_BEFORE

    @property
    def last(self):
        return self.first + self.families["pulses"].shape[0] - 1

    def at(self, index):
        if not isinstance(index, (int, np.integer)) or not self.first <= index <= self.last:
            raise ModelError(f"instant {index!r} outside the kernel bank's {self.first} .. {self.last}")
        k = int(index) - self.first
        return Kernels({n: f[k] for n, f in self.families.items()}, self.aggressors[k], self.dac, self.compression,
                       self.n_before)

    def save(self, path):
        np.savez(path, first=self.first, aggressors=self.aggressors, compression=self.compression,
                 n_before=self.n_before, **{f"family_{n}": k for n, k in self.families.items()},
                 **{f"dac_{t}": self.dac[t] for t in TAPS})
        return path

    @classmethod
    def load(cls, path):
        path, data = _load_kernel_file(path, "kernel bank", ["first"])
        families = {n: data[f"family_{n}"] for n in FAMILIES}
        shape = families["pulses"].shape
        if len(shape) != 4 or shape[0] < 1 or shape[1:3] != (len(TAPS), SLOTS):
            raise ModelError(f"{path}: pulse kernels garbled, shape {shape}")
        if any(k.shape != shape or not np.all(np.isfinite(k)) for k in families.values()):
            raise ModelError(f"{path}: kernel families garbled")
        aggs = data["aggressors"]
        if aggs.ndim != 4 or aggs.shape[0] != shape[0] or aggs.shape[2:] != (len(TAPS), shape[3]) \
                or not np.all(np.isfinite(aggs)):
            raise ModelError(f"{path}: aggressor kernels garbled")
        for t in TAPS:
            if data[f"dac_{t}"].shape != (2 ** BITS_OF[t],):
                raise ModelError(f"{path}: DAC table of {t} garbled")
        return cls(int(data["first"]), families, aggs, {t: data[f"dac_{t}"] for t in TAPS},
                   float(data["compression"]), int(data["n_before"]))


def kernel_bank(model, channel, first, last, offsets, n_after=None):
    """KernelBank of a channel at grid indices first..last, aggressors at `offsets`."""
    if last < first:
        raise ModelError(f"an empty kernel bank ({first} .. {last})")
    each = [kernels(model, channel, index, offsets, n_after) for index in range(first, last + 1)]
    return KernelBank(int(first), {n: np.stack([k.families[n] for k in each]) for n in FAMILIES},
                      np.stack([k.aggressors for k in each]), model.dac_currents, model.compression)


def kernels(model, channel, index, offsets, n_after=None):
    """Kernels of a channel sampled at grid index `index` after each UI's start, aggressors at `offsets`."""
    n_after = N_AFTER[channel] if n_after is None else n_after
    fam = {name: sampled(model.far[channel][name], index, N_BEFORE, n_after) for name in FAMILIES}
    aggs = [aggressor_kernel(model, channel, k, index, s, N_BEFORE, n_after) for k, s in enumerate(offsets)]
    width = fam["pulses"].shape[-1]
    return Kernels(fam, np.array(aggs).reshape(len(aggs), len(TAPS), width), model.dac_currents, model.compression)


def family_weights(c, c_prev, changed_history):
    """Weights of each family for launched currents c and the currents one bit before, c_prev;
    changed_history[m] says whether the tap's symbol changed m bits earlier (m = 0: at this bit)."""
    dc = c - c_prev
    out = {"pulses": c, "asym": np.abs(dc)}
    quiet = np.ones_like(changed_history[0])
    for n in DWELLS:
        # the last change before this one came exactly n bits earlier
        out[f"dwell{n}"] = np.where(changed_history[0] & quiet & changed_history[n], dc, 0.0)
        quiet = quiet & ~changed_history[n]
    return out


def weights(c, symbols):
    """Per-tap weights of each family from launched currents c [tap, j] and the taps' symbols."""
    c_prev = np.concatenate((c[:, :1], c[:, :-1]), axis=1)
    changed = np.diff(symbols, axis=1, prepend=symbols[:, :1]) != 0
    history = [changed] + [np.concatenate((np.zeros((c.shape[0], m), bool), changed[:, :-m]), axis=1)
                           for m in range(1, max(DWELLS) + 1)]
    return family_weights(c, c_prev, history)


def tap_symbols(b, j):
    """Symbol (+-1) each tap carries at bits j: b[j + cursor_tap], from a padded sequence b."""
    return np.array([b[j + CURSOR[t]] for t in TAPS])


# main, then the side taps: the same sum to the bit as _launch's rows in TAPS order (-pre + main is main - pre)
SUM_ORDER = ("main",) + tuple(t for t in TAPS if t != "main")


def _one_pulse(kern):
    """One pulse for every tap and slot, and no edge family: kernels of an ideal driver."""
    pulses = kern.families["pulses"]
    return bool(np.all(pulses == pulses[0, 0]) and np.all(kern.aggressors == kern.aggressors[:, :1])
                and not any(np.any(kern.families[name]) for name in FAMILIES if name != "pulses"))


class BlockLink:
    """The link bit by bit, for the logic: word(bits, codes) launches 20 bits (bit 0 first, slot = bit mod 4)
    with the codes in force and returns 20 far-end samples, those of the bits launched `latency_bits`
    earlier. Aggressors send their own PRBS with the same codes, at the kernels' launch offsets. Before bit 0
    the line sends zeros at the first word's codes, or (from_rest) nothing: no tap carries current for a bit
    before bit 0."""

    def __init__(self, kern, max_words, from_rest=False):
        if not isinstance(max_words, (int, np.integer)) or max_words < 1:
            raise ModelError(f"max_words must be a positive integer, got {max_words!r}")
        self.k = kern
        self.from_rest = bool(from_rest)
        self.width = kern.families["pulses"].shape[-1]
        # one pulse for every tap and slot and no edge families (an ideal driver): the sum over taps comes out,
        # y_k = sum_n h(n) x_(k-n) with x the summed launched current, one product a word
        self._shared = _one_pulse(kern)
        self.latency_bits = kern.n_before + 1
        n = max_words * WORD_BITS + 2
        self._pad = int(np.ceil(self.width / SLOTS)) * SLOTS + SLOTS      # idle line (zeros) before bit 0
        total = self._pad + n
        idle = 0.0 if self.from_rest else -1.0       # the symbol of every bit before bit 0
        # past the idle bits every buffer is written before it is read: zeros, which take no memory until then
        self._b = np.zeros(total)
        self._b[:self._pad] = idle
        self._agg_b = [np.concatenate((np.full(self._pad, idle), 2.0 * measure.prbs(o, n, s) - 1))
                       for o, s in AGGRESSOR_PRBS[:kern.aggressors.shape[0]]]
        self._amps = np.zeros((len(TAPS), total))             # DAC current of each tap at each bit, A
        self._c = np.zeros((len(TAPS), total))                # signed launched current per tap and bit
        self._sym = np.zeros((len(TAPS), total))
        self._sym[:, :self._pad] = -1.0
        self._agg_x = [np.zeros(total) for _ in self._agg_b]  # an aggressor's summed current (shared pulse)
        # or its signed launched current per tap: a neighbour is a copy of this slice, each tap its own pulse
        self._agg_c = [] if self._shared else [np.zeros((len(TAPS), total)) for _ in self._agg_b]
        self._x = np.zeros(total)                             # summed launched current per bit (shared pulse)
        self._sign = np.array([SIGN[t] for t in TAPS])[:, None]
        if self._shared:
            # row m of a window view is x[m : m + width]: views of the buffers, which each word fills in place
            self._x_rows = [sliding_window_view(x, self.width) for x in [self._x] + self._agg_x]
        self._own = self.reader(kern)
        self.words_sent = 0
        self.max_words = max_words

    def reader(self, *kerns):
        """The reversed kernels that read the samples of one or more instants (word_at): each of kerns sampled at
        its instant, of this link's width, pre-cursors and aggressors; stacked, so one pass reads them all."""
        if not kerns:
            raise ModelError("a reader needs kernels of at least one instant")
        families, aggressors = {name: [] for name in FAMILIES}, []
        for kern in kerns:
            if kern.families["pulses"].shape[-1] != self.width or kern.n_before != self.k.n_before \
                    or kern.aggressors.shape[0] != self.k.aggressors.shape[0]:
                raise ModelError("kernels of another width, pre-cursor count or aggressor count than the link's")
        if self._shared:
            if not all(_one_pulse(kern) for kern in kerns):
                raise ModelError("kernels of more than one pulse on a link that sums its taps")
            return [[kern.families["pulses"][0, 0][::-1]] + [a[0][::-1] for a in kern.aggressors] for kern in kerns]
        for kern in kerns:
            n_idx = np.arange(self.width) - kern.n_before
            cols = np.arange(self.width)
            # the slots of a word's 20 samples (the same every word): sample s of a word launched k0 = pad +
            # 20 w - latency bits after the record's start sits in slot (k0 + s - pad) mod 4; the kernel of a
            # sample of slot q: the launching bit k - n sits in slot (q - n) mod 4
            slots = (np.arange(WORD_BITS) - self.latency_bits) % SLOTS
            for name in FAMILIES:
                rev = np.stack([kern.families[name][:, (q - n_idx) % SLOTS, cols] for q in range(SLOTS)])[..., ::-1]
                families[name].append(rev[slots])
            aggressors.append(kern.aggressors[..., ::-1])
        return ({name: np.ascontiguousarray(np.stack(f)) for name, f in families.items()},
                np.ascontiguousarray(np.stack(aggressors)))

    def _summed(self, b, first, last):
        """The launched currents summed over the taps without compression, main first (I_main b_k - I_pre b_k+1
        - I_post1 b_k-1 - I_post2 b_k-2): the sum of _launch's rows to the last bit, as its first two terms
        commute."""
        x = None
        for tap in SUM_ORDER:
            i, cursor = TAPS.index(tap), CURSOR[tap]
            term = self._amps[i, first:last] * b[first + cursor:last + cursor]
            x = (term if SIGN[tap] > 0 else -term) if x is None else (x + term if SIGN[tap] > 0 else x - term)
        return x

    def _launch(self, b, first, last, compressed):
        sym = np.array([b[first + CURSOR[t]:last + CURSOR[t]] for t in TAPS])
        c = self._sign * self._amps[:, first:last] * sym
        if compressed and self.k.compression:          # a factor of exactly 1 without compression
            c = c * (1 - self.k.compression * c.sum(axis=0) ** 2)
        return c, sym

    def word(self, bits, codes):
        return self.word_at(bits, codes, self._own)[0]

    def word_at(self, bits, codes, reader):
        """word(bits, codes) read at each of a reader's instants (reader()): [instant, 20] samples."""
        first = self._send(bits, codes)
        if self._shared:
            rows = slice(first, first + WORD_BITS)
            windows = [np.ascontiguousarray(x_rows[rows]) for x_rows in self._x_rows]
            out = []
            for revs in reader:
                y = windows[0] @ revs[0]
                for window, rev in zip(windows[1:], revs[1:]):
                    y = y + window @ rev
                out.append(y)
            return np.array(out)
        deepest = max(DWELLS)
        near = _windows(self._sym, first - deepest - 1, WORD_BITS + self.width + deepest, 1)[:, 0]
        changed = near[:, 1:] != near[:, :-1]
        history = [_windows(changed, deepest - m, self.width) for m in range(deepest + 1)]
        fam = family_weights(_windows(self._c, first, self.width), _windows(self._c, first - 1, self.width), history)
        rev_word, agg_rev = reader
        # a word is 20 bits, a multiple of the 4 slots: every word's samples take the same slots
        y = sum(np.einsum("tsm,rstm->rs", fam[name], rev_word[name]) for name in FAMILIES)
        for k, agg_c in enumerate(self._agg_c):
            y = y + np.einsum("tsm,rtm->rs", _windows(agg_c, first, self.width), agg_rev[:, k])
        return y

    def run(self, bits, codes):
        """Whole words of bits (a multiple of 20) at fixed codes: the samples word() gives word by word (to the
        rounding), in one convolution where the pulse is shared."""
        if not self._shared:
            return np.concatenate([self.word(w, codes) for w in np.asarray(bits).reshape(-1, WORD_BITS)])
        first = self._send(bits, codes, np.size(bits) // WORD_BITS)
        # sample s is sum_m x[first + s + m] rev[m]: the valid part of x convolved with the pulse
        segment = slice(first, first + np.size(bits) + self.width - 1)
        revs = self._own[0]
        y = np.convolve(self._x[segment], revs[0][::-1], "valid")
        for agg_x, rev in zip(self._agg_x, revs[1:]):
            y = y + np.convolve(agg_x[segment], rev[::-1], "valid")
        return y

    def _launch_range(self, first, last):
        """The victim's bits first .. last - 1: each tap's current and symbol, or with one shared pulse and no
        compression their sum alone."""
        if self._shared and not self.k.compression:
            self._x[first:last] = self._summed(self._b, first, last)
            return
        self._c[:, first:last], self._sym[:, first:last] = self._launch(self._b, first, last, True)
        if self._shared:
            self._x[first:last] = self._c[:, first:last].sum(axis=0)

    def _send(self, bits, codes, n_words=1):
        """Launch n_words words; returns the first bit their samples read (sample s reads bits first + s + m, m
        across the kernel)."""
        if self.words_sent + n_words > self.max_words:
            raise ModelError(f"more than max_words = {self.max_words} words")
        if bits is None:
            raise ModelError("bits are missing")
        b = np.asarray(bits)
        n = n_words * WORD_BITS
        if n_words < 1 or b.shape != (n,) or not np.all((b == 0) | (b == 1)):
            raise ModelError(f"a word is {WORD_BITS} bits of 0 and 1")
        currents = {tap: self.k.dac[tap][code] for tap, code in checked_codes(codes).items()}
        start = self._pad + self.words_sent * WORD_BITS
        self._b[start:start + n] = 2.0 * b - 1
        self._amps[:, start:start + n] = np.array([[currents[t]] for t in TAPS])
        if self.words_sent == 0 and not self.from_rest:
            self._amps[:, :start] = self._amps[:, [start]]     # the idle line sends zeros at these codes
            self._launch_range(2, start)
        # the last bit waits for the next word's bit 0 (its pre tap)
        first, last = start - 1, start + n - 1
        self._launch_range(first, last)
        for k, agg_b in enumerate(self._agg_b):
            if self._shared:
                self._agg_x[k][first:last] = self._summed(agg_b, first, last)
            else:
                self._agg_c[k][:, first:last] = self._launch(agg_b, first, last, True)[0]
        self.words_sent += n_words
        return start - self.latency_bits - (self.width - 1 - self.k.n_before)


def sampled_eye(kern, codes, n_bits=20000, seed=DATA_PRBS[1]):
    """Inner eye at the kernels' instant over PRBS15 data with fixed codes, the aggressors on their own PRBS:
    min y over the ones less max y over the zeros, the samples of BlockLink from rest, over the bits whose whole
    pulse lies inside the sequence."""
    if n_bits % WORD_BITS:
        raise ModelError(f"{n_bits} bits is not a whole number of {WORD_BITS}-bit words")
    bits = measure.prbs(DATA_PRBS[0], n_bits, seed)
    line = BlockLink(kern, n_bits // WORD_BITS, from_rest=True)
    y = line.run(bits, codes)
    # y[i] decides bit i - latency; the first bits' pulses reach back before bit 0
    first = line.width - 1 - kern.n_before
    if n_bits - line.latency_bits - first < 2:
        raise ModelError(f"{n_bits} bits don't cover the pulse's {line.width} UI")
    decided = bits[first:n_bits - line.latency_bits]
    y = y[first + line.latency_bits:]
    return float(y[decided == 1].min() - y[decided == 0].max())


def _windows(x, first, width, count=WORD_BITS):
    """x[..., first + s + m] at [..., s, m] for s < count and m < width: a read-only view."""
    part = x[..., max(first, 0):first + count + width - 1]
    if first < 0 or part.shape[-1] != count + width - 1:
        raise ModelError(f"a window of {count + width - 1} bits from bit {first} runs past the record")
    return np.lib.stride_tricks.as_strided(part, part.shape[:-1] + (count, width),
                                           part.strides + part.strides[-1:], writeable=False)


# ---- far-end waveform, eyes and the statistical bathtub -----------------------------------------------

def launched(model, codes, bits, compressed=True):
    """Signed launched current [tap, j] and the taps' symbols [tap, j] for bits (0/1) with these codes;
    the line is idle (zeros) before bit 0, and the last bit's pre tap sees it repeated."""
    b = _bits(bits) * 2.0 - 1
    currents = model.currents(codes)
    padded = np.concatenate(([-1.0, -1.0], b, [b[-1]]))
    sym = tap_symbols(padded, np.arange(b.size) + 2)
    c = np.array([SIGN[t] * currents[t] for t in TAPS])[:, None] * sym
    if compressed:
        c = c * (1 - model.compression * c.sum(axis=0) ** 2)
    return c, sym


def _bits(bits, name="bits"):
    if bits is None:
        raise ModelError(f"{name} are missing")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise ModelError(f"{name} must be a 1-D sequence of 0 and 1")
    return b.astype(np.int8)


IDLE_BITS = 12                # zeros sent before bit 0: longer than the near-end kernels' reach


def sparse_train_sum(w, kernels, n_bits, length):
    """sum over family, tap r and slot s of the train of weights w[name][r, s::SLOTS], one a frame at grid
    index s FINE + m SLOTS FINE, convolved with kernels[name][r, s]; the first `length` samples. A train
    holds one weight a frame, so each slot's sum is the product of the weights' Toeplitz matrix and the
    kernels cut into frames: the direct sum, with no FFT of trains that are zero but once a frame."""
    period = SLOTS * FINE
    size = next(iter(kernels.values())).shape[-1]
    frames = -(-size // period)                  # frames a kernel spans
    x = np.zeros(n_bits * FINE + frames * period)
    for s in range(SLOTS):
        columns, rows = [], []
        for name in FAMILIES:
            for r in range(len(TAPS)):
                weights_s = w[name][r, s::SLOTS]
                padded = np.concatenate((np.zeros(frames - 1), weights_s, np.zeros(frames - 1)))
                # toeplitz[q, a] = weights_s[q - a]
                columns.append(np.lib.stride_tricks.sliding_window_view(padded, frames)[:, ::-1])
                kernel = np.zeros(frames * period)
                kernel[:size] = kernels[name][r, s]
                rows.append(kernel.reshape(frames, period))
        # einsum, not @: numpy's BLAS would spread this over every core of the machine
        block = np.einsum("qk,kp->qp", np.concatenate(columns, axis=1), np.concatenate(rows, axis=0))
        x[s * FINE:s * FINE + block.size] += block.ravel()
    return x[:length]


def near_waveform(model, codes, bits, from_rest=False):
    """Near-end Norton waveform x(t) (V at the pad into the pulse run's load) on the model grid, IDLE_BITS
    zeros before bit 0 and the idle level held before them (from_rest: no current at all before bit 0, as
    a transient starting from its operating point with the clocks off), the last bit held after the
    sequence (as a data source holds its level); time 0 at bit 0's UI start at the mux gates."""
    b = _bits(bits)
    idle = 0 if from_rest else IDLE_BITS
    sent = np.concatenate((np.zeros(idle, dtype=np.int8), b, np.full(IDLE_BITS, b[-1], dtype=np.int8)))
    c, sym = launched(model, codes, sent)
    w = weights(c, sym)
    n_bits = c.shape[1]
    length = n_bits * FINE + model.kernel_rel.size - 1
    x = sparse_train_sum(w, model.near, n_bits, length)
    t = model.kernel_rel[0] + np.arange(length) * DT - idle * UI
    if not from_rest:
        settled = int(np.searchsorted(t, -UI))     # the idle zeros' kernels have all reached here
        x[:settled] = x[settled]
    held = int(np.searchsorted(t, (b.size + IDLE_BITS - 1) * UI))
    x[held:] = x[held]
    return t, x


def waveform(model, channel, codes, bits, aggressor_bits=(), aggressor_delays_s=(), from_rest=False):
    """Far-end differential waveform (V) on the model grid from time 0, bit 0's UI start at the mux gates;
    the line sends zeros before bit 0 (from_rest: nothing). Aggressor k's bit 0's UI starts
    aggressor_delays_s[k] after that instant at its own mux gates, with the victim's codes."""
    from scipy import signal
    if channel not in model.h_link:
        raise ModelError(f"no channel {channel!r} in the model")
    t_near, x = near_waveform(model, codes, bits, from_rest)
    # idle for a whole record before; after the last bit's kernels, a quarter record for the channel delay
    x_full = np.concatenate((np.full(N_RECORD, x[0]), x, np.full(N_RECORD // 4, x[-1])))
    y = signal.oaconvolve(x_full, model.h_link[channel])[:x_full.size]
    t = t_near[0] + (np.arange(x_full.size) - N_RECORD) * DT
    start = int(np.searchsorted(t, -DT / 2))
    t, v = t[start:] - t[start], y[start:]
    if len(aggressor_bits) != len(aggressor_delays_s):
        raise ModelError("give one launch delay per aggressor sequence")
    if aggressor_bits and channel not in model.aggressors:
        raise ModelError(f"channel {channel!r} has no aggressors")
    for k, (a_bits, delay) in enumerate(zip(aggressor_bits, aggressor_delays_s)):
        shift = int(round(delay / DT))
        if shift < 0:
            raise ModelError("an aggressor must launch after the victim's first bit")
        v = v + aggressor_wave(model, channel, k, codes, a_bits, v.size, shift)
    return t, v


def aggressor_wave(model, channel, k, codes, bits, length, shift=0):
    """Aggressor k's FEXT at the victim's far end (V, `length` samples on the model grid) for its bits at these
    codes, its bit 0's UI starting `shift` grid steps after time 0: each tap's launched current (a copy of this
    slice, its compression included) as a train of one weight a UI, through that tap's aggressor kernel."""
    from scipy import signal
    a = _bits(bits, "aggressor bits")
    c = launched(model, codes, a)[0]
    pos = shift + np.arange(a.size) * FINE
    inside = pos < length
    out = np.zeros(length)
    for i in range(len(TAPS)):
        train = np.zeros(length)
        train[pos[inside]] = c[i, inside]
        out += signal.oaconvolve(train, model.aggressors[channel][k][i])[:length]
    return out


def eye_of(t, v, first_index, bits, phases=65, at_instant=True):
    """measure.eye on the waveform, bits[i] sampled at grid index first_index + i FINE (the sampling
    instant): the scan runs from half a UI before to half a UI after; height and width read at the instant
    (at_instant) or at the best phase."""
    t_first = (first_index - FINE // 2) * DT
    return measure.eye(t, v, t_first, UI, bits, phases, at_phase=0.5 if at_instant else None)


def bathtub(t, v, first_index, bits, noise_v, jitter_s, phases=129):
    """Estimated error rate against sampling phase: each bit's level and slope at each phase from the
    waveform, Gaussian noise_v on the level and jitter_s on the instant, Q of the signed distance to zero,
    averaged over the bits. The scan spans +-1 UI round the centre, so an eye open past half a UI on one side
    (a centre off the middle) still closes inside it. Returns (phase in UI from -1, log10 BER)."""
    from scipy import special
    bits = _bits(bits)
    if not noise_v > 0 or not jitter_s >= 0:
        raise ModelError("noise must be positive and jitter not negative")
    phase = np.linspace(-1.0, 1.0, 2 * phases - 1)
    times = (first_index * DT + (np.arange(bits.size)[None, :] + phase[:, None]) * UI)
    slope_v = np.gradient(v, DT)
    level = measure.sample(t, v, times.ravel()).reshape(times.shape)
    slope = measure.sample(t, slope_v, times.ravel()).reshape(times.shape)
    sign = 2.0 * bits - 1
    z = sign[None, :] * level / np.sqrt(noise_v ** 2 + (jitter_s * slope) ** 2)
    log_q = special.log_ndtr(-z)                              # natural log of Q(z)
    log_ber = special.logsumexp(log_q, axis=1) - np.log(bits.size)
    return phase, log_ber / np.log(10)


def opening_edges(phase, log10_ber, target=-12.0, at=None):
    """(low, high) phase of the run of phases round the best one (or round the scanned phase nearest `at`)
    with log10 BER at or below target, its ends interpolated; None when that phase is above the target."""
    phase = np.asarray(phase)
    y = np.asarray(log10_ber)
    best = int(np.argmin(y)) if at is None else int(np.argmin(np.abs(phase - at)))
    if y[best] > target:
        return None
    left = best
    while left > 0 and y[left - 1] <= target:
        left -= 1
    right = best
    while right < y.size - 1 and y[right + 1] <= target:
        right += 1
    if left == 0 or right == y.size - 1:
        raise ModelError("the bathtub's opening reaches the end of the scanned phases: scan wider")
    lo = phase[left - 1] + (phase[left] - phase[left - 1]) * (y[left - 1] - target) / (y[left - 1] - y[left])
    hi = phase[right] + (phase[right + 1] - phase[right]) * (target - y[right]) / (y[right + 1] - y[right])
    return float(lo), float(hi)


def opening(phase, log10_ber, target=-12.0, at=None):
    """Width (UI) of opening_edges' run; 0 when closed."""
    edges = opening_edges(phase, log10_ber, target, at)
    return 0.0 if edges is None else edges[1] - edges[0]


def receiver_margin(phase, log10_ber, target=-12.0, at=0.0):
    """Timing margin (UI) of a receiver sampling at phase `at`: twice the distance from it to the nearer end of
    the open run round it (the full opening when it sits in the middle); 0 when closed there."""
    edges = opening_edges(phase, log10_ber, target, at)
    return 0.0 if edges is None else 2 * min(at - edges[0], edges[1] - at)


# ---- from the corner's block simulations to trained codes --------------------------------------------

NOISE_V = 1e-3                # the timing-margin row's assumptions: 1 mV rms noise, 0.5 ps rms random jitter
JITTER_S = 0.5e-12
TARGET_LOG10_BER = -12.0
EYE_BITS = 2 ** 15 - 1        # one PRBS15 period compared
SKIP_UI = {"short": 60, "long": 300}               # bits sent before the compared ones: the pulse's memory


START_CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}


def sampling_lock(model, channel, codes):
    """Where a receiver's clock recovery settles at these codes held (fractional grid index): the far end's
    bang-bang lock on the slot-averaged linear pulses (model/cdr.py, NOISE_V on its edge samples); cached on
    the model."""
    from model import cdr
    cache = model.__dict__.setdefault("_instants", {})
    key = (channel,) + tuple(checked_codes(codes).values())
    if key not in cache:
        cache[key] = cdr.lock(model, channel, codes, NOISE_V)
    return cache[key]


def sampling_index(model, channel, codes):
    """The grid index the eyes sample at: at the codes training ended on, the tracking CDR's lock at the end
    of that run (train); at any other codes, the bang-bang lock with those codes held (sampling_lock),
    rounded."""
    if channel not in model.far:
        raise ModelError(f"no channel {channel!r} in the model")
    key = tuple(checked_codes(codes).values())
    tracked = model.__dict__.get("_tracked", {}).get(channel)
    if tracked is not None and tracked[0] == key:
        return tracked[1]
    return int(round(sampling_lock(model, channel, codes)))


def eye_on_bits(model, codes, sent_bits, aggressor_bits, aggressor_delay_ui, n_skip, n_compare,
                channel="long", at_instant=False):
    """The model's far-end eye for exactly these bits: victim bits from bit 0, aggressor sequences whose bit
    0 crosses its pad aggressor_delay_ui after the victim's bit 0 crosses its own (the main tap's rising 50%
    point), each a copy of this slice at the victim's codes. Compared bits n_skip .. n_skip +
    n_compare - 1, read at the best phase over them (measure.eye), as the lane reads its transistors, or at the
    sampling instant (at_instant). Returns {height_v, width_ui, best_phase, width_1e12_ui}: the last an
    estimate at 1e-12 with NOISE_V and JITTER_S."""
    sent = _bits(sent_bits)
    if not isinstance(n_skip, (int, np.integer)) or not isinstance(n_compare, (int, np.integer)) \
            or n_skip < 0 or n_compare < 2 or n_skip + n_compare + 2 > sent.size:
        raise ModelError(f"compare window {n_skip}+{n_compare} does not fit {sent.size} bits")
    # a neighbour is this slice: its bit 0 crosses its pad pad_latency_s after its UI starts, as the victim's does
    delays = [aggressor_delay_ui * UI] * len(aggressor_bits)
    t, v = waveform(model, channel, codes, sent, list(aggressor_bits), delays)
    centre = sampling_index(model, channel, codes)
    first = centre + n_skip * FINE
    if first + (n_compare + 1) * FINE >= v.size:
        raise ModelError("the compared bits run past the waveform")
    compared = sent[n_skip:n_skip + n_compare]
    eye = eye_of(t, v, first, compared, at_instant=at_instant)
    phase, log_ber = bathtub(t, v, first, compared, NOISE_V, JITTER_S)
    return {"height_v": eye["height"], "width_ui": eye["width_ui"], "best_phase": eye["best_phase"],
            "width_1e12_ui": opening(phase, log_ber, TARGET_LOG10_BER, at=0.0 if at_instant else None)}


def equalised_centre_index(model, channel):
    """The peak-distortion centre's grid index for a channel (cached on the model)."""
    cache = model.__dict__.setdefault("_centres", {})
    if channel not in cache:
        cache[channel] = equalised_centre(model, channel)[0]
    return cache[channel]


def _shift(v, steps):
    """v delayed by `steps` grid steps (zeros shifted in)."""
    out = np.zeros_like(v)
    out[steps:] = v[:v.size - steps]
    return out


def channel_eye(model, channel, codes, n_compare=EYE_BITS):
    """Eye over n_compare PRBS15 bits (the lane's victim seed) at the given codes, read at the sampling
    instant (sampling_index); on a channel with aggressors (their lane sequences, the victim's codes) at the
    worst alignment found among each aggressor's worst peak-FEXT offset and 16 common shifts across a UI.
    Returns the eye (height and width at the instant, the best phase's height beside), the estimated bathtub
    (NOISE_V, JITTER_S, phase from the instant), its opening round the instant at 1e-12 and the receiver's
    margin there."""
    n_skip = SKIP_UI[channel]
    n = n_skip + n_compare + 8
    bits = measure.prbs(DATA_PRBS[0], n, DATA_PRBS[1])
    t, v = waveform(model, channel, codes, bits)
    index = sampling_index(model, channel, codes)
    first = index + n_skip * FINE
    compared = bits[n_skip:n_skip + n_compare]
    alignment = ()
    if channel in model.aggressors:
        parts = [aggressor_wave(model, channel, k, codes, measure.prbs(o, n, s), v.size)
                 for k, (o, s) in enumerate(AGGRESSOR_PRBS)]
        worst = worst_offsets(model, channel, index, codes)
        candidates = [worst] + [tuple((w + s) % FINE for w in worst) for s in range(0, FINE, FINE // 16)]
        best = None
        for cand in candidates:
            total = v + sum(_shift(p, s) for p, s in zip(parts, cand))
            height = eye_of(t, total, first, compared)["height"]
            if best is None or height < best[0]:
                best = (height, cand, total)
        _, alignment, v = best
    eye = eye_of(t, v, first, compared)
    phase, log_ber = bathtub(t, v, first, compared, NOISE_V, JITTER_S)
    return {"height_v": eye["height"], "width_ui": eye["width_ui"], "best_phase": eye["best_phase"],
            "best_height_v": float(eye["heights"].max()),
            "width_1e12_ui": opening(phase, log_ber, TARGET_LOG10_BER, at=0.0),
            "margin_ui": receiver_margin(phase, log_ber, TARGET_LOG10_BER), "bathtub": (phase, log_ber),
            "alignment_ui": tuple(s / FINE for s in alignment), "bits": int(n_compare)}
