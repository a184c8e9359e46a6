"""Sense path of the phase trim: boundaries and UIs from the trim codes, pad area of a trim word (ideal
rectangles, or the calibration patterns' own pad averages measured on transistors), the 3-section RC averager and
the auto-zeroed StrongARM decision. SI units (s, V); a missing or garbled input raises SenseError.
"""
import numpy as np
from scipy.linalg import expm

UI_S = 50e-12                 # 20 Gb/s
SLOTS = 4                     # quarter-rate phases ph0..ph3
FRAME_S = SLOTS * UI_S        # 200 ps
WORD_BITS = 20
WORD_S = WORD_BITS * UI_S     # 1 ns, one clk_word
CODES = 128                   # 7-bit trim
CENTRE_CODE = 64              # the start code, and the zero of every delay table
# calibration patterns, slot 0 first; every frame of a word the same. Each reads its high slots' UIs less its low
# slots' (interval difference D), zero when every UI is 50 ps; the inverted pattern reads -D.
PATTERNS = {"ph2": (0, 1, 1, 0),           # (UI1+UI2) - (UI3+UI0) = 2 (b2 - b0) - 200 ps: ph2 against ph0
            "common": (1, 0, 1, 0),        # (UI0+UI2) - (UI1+UI3): ph1 and ph3 moved together
            "differential": (1, 1, 0, 0)}  # (UI0+UI1) - (UI2+UI3): ph1 against ph3


class SenseError(ValueError):
    """An input the sense model cannot use."""


def sensitivity(v_ppd):
    """Averaged pad voltage per second of UI_k - UI_k+1: V_ppd / 400 ps (two frames), in V/s."""
    v_ppd = _positive(v_ppd, "v_ppd")
    return v_ppd / (2 * FRAME_S)


def _positive(x, name):
    value = _finite(x, name)
    if value <= 0:
        raise SenseError(f"{name} must be finite and positive, is {value}")
    return value


def _finite(x, name):
    if x is None or isinstance(x, (bool, np.bool_)):
        raise SenseError(f"{name} is missing or not a number")
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise SenseError(f"{name} is not a number: {exc}") from exc
    if not np.isfinite(value):
        raise SenseError(f"{name} is not finite")
    return value


def _array(x, name, shape):
    if x is None:
        raise SenseError(f"{name} is missing")
    if np.iscomplexobj(x):
        raise SenseError(f"{name} is complex")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise SenseError(f"{name} is not numeric: {exc}") from exc
    if a.shape != shape:
        raise SenseError(f"{name} must have shape {shape}, has {a.shape}")
    if not np.all(np.isfinite(a)):
        raise SenseError(f"{name} has non-finite values")
    return a


class PhaseClocks:
    """Quarter-rate clock phases: boundary b_k ends slot k and is set by ph(k) alone; codes are (code0..code3).

    b_k = k * 50 ps + clock_error_k + delay_k(code_k) - delay_k(64)
    UI_k = b_k - b_(k-1) (k = 1, 2, 3),  UI_0 = b_0 + 200 ps - b_3
    """

    def __init__(self, delay_tables_s, clock_error_s):
        self.delay_s = _array(delay_tables_s, "delay_tables_s", (SLOTS, CODES))
        if np.any(np.diff(self.delay_s, axis=1) <= 0):
            raise SenseError("each delay table must rise with the code (a larger code delays the phase)")
        self.clock_error_s = _array(clock_error_s, "clock_error_s", (SLOTS,))

    def _codes(self, codes):
        """(code0, code1, code2, code3) -> a list of the four, checked."""
        if codes is None or len(codes) != SLOTS:
            raise SenseError(f"codes must be the four trim codes of ph0..ph3, got {codes!r}")
        out = []
        for code in codes:
            if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
                raise SenseError(f"trim code {code!r} is not an integer in 0..{CODES - 1}")
            out.append(int(code))
        return out

    def boundaries_s(self, codes):
        phase_codes = self._codes(codes)
        k = np.arange(SLOTS)
        trim_s = self.delay_s[k, phase_codes] - self.delay_s[k, CENTRE_CODE]
        return k * UI_S + self.clock_error_s + trim_s

    def unit_intervals_s(self, codes):
        """UI_0..UI_3; they always sum to one frame."""
        b = self.boundaries_s(codes)
        return np.array([b[0] + FRAME_S - b[3], b[1] - b[0], b[2] - b[1], b[3] - b[2]])

    def ui_errors_ps(self, codes):
        """|UI_k - 50 ps| for k = 0..3, in ps."""
        return np.abs(self.unit_intervals_s(codes) - UI_S) / 1e-12


def word_bits(word):
    """Bit i of a 20-bit word, bit 0 first in time; slot of bit i is i % 4."""
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise SenseError(f"word must be an integer, got {word!r}")
    if not 0 <= word < 1 << WORD_BITS:
        raise SenseError(f"word {word:#x} is not a 20-bit word")
    return [(int(word) >> i) & 1 for i in range(WORD_BITS)]


def word_area(word, ui_s, v_ppd, pwd_s=0.0, last_bit=None):
    """Area of padp - padn over one word, V*s.

    Each bit is +V/2 (1) or -V/2 (0) for its slot's UI; pulse-width distortion w moves every rising edge
    w/2 earlier and every falling edge w/2 later (each run of 1s longer by w, the 0s beside it shorter), so
    each transition adds V w / 2. last_bit: the previous word's last bit, for the edge at the word boundary.
    """
    bits = word_bits(word)
    ui_s = _array(ui_s, "ui_s", (SLOTS,))
    if np.any(ui_s <= 0):
        raise SenseError("every UI must be positive")
    v_ppd = _positive(v_ppd, "v_ppd")
    pwd_s = _finite(pwd_s, "pwd_s")
    if last_bit not in (None, 0, 1):
        raise SenseError(f"last_bit must be 0, 1 or None, got {last_bit!r}")
    levels = v_ppd / 2 * (2 * np.array(bits) - 1)
    area = float(np.sum(levels * np.tile(ui_s, WORD_BITS // SLOTS)))
    stream = bits if last_bit is None else [last_bit] + bits
    transitions = int(np.count_nonzero(np.diff(stream)))
    return area + transitions * v_ppd * pwd_s / 2


class Averager:
    """Three buffered RC sections of tau each, driven by the per-word average (zero-order hold over a word)."""

    def __init__(self, tau_s=3e-9, sections=3, step_s=WORD_S):
        tau_s = _positive(tau_s, "tau_s")
        step_s = _positive(step_s, "step_s")
        if isinstance(sections, bool) or not isinstance(sections, (int, np.integer)) or sections < 1:
            raise SenseError(f"sections must be a positive integer, got {sections!r}")
        # x' = A x + B u: each section's capacitor charges from the previous one through R
        a = (np.eye(sections, k=-1) - np.eye(sections)) / tau_s
        b = np.zeros(sections)
        b[0] = 1 / tau_s
        self.a_step = expm(a * step_s)
        self.b_step = np.linalg.solve(a, (self.a_step - np.eye(sections)) @ b)
        self.state_v = np.zeros(sections)

    def step(self, v_in):
        """Advance one word with input v_in (V); returns the output (V)."""
        self.state_v = self.a_step @ self.state_v + self.b_step * _finite(v_in, "v_in")
        return self.output_v

    @property
    def output_v(self):
        return float(self.state_v[-1])


class SensePath:
    """Pad -> averager -> swap switch -> auto-zeroed preamp and StrongARM.

    decision = (s * (v_avg + bias) + offset + noise) > 0, s = +1 straight, -1 swapped. The bias sits before the
    swap switch, so swapping does not cancel it (the inverted pattern does); the offset is the pad-referred
    residue after auto-zero; noise is gaussian per decision from a seeded generator.
    """

    def __init__(self, clocks, v_ppd=0.3, pwd_s=0.0, offset_v=0.0, bias_v=0.0, noise_v=0.0, seed=1,
                 averager=None):
        if not isinstance(clocks, PhaseClocks):
            raise SenseError("clocks must be a PhaseClocks")
        self.clocks = clocks
        self.v_ppd = _positive(v_ppd, "v_ppd")
        self.pwd_s = _finite(pwd_s, "pwd_s")
        self.offset_v = _finite(offset_v, "offset_v")
        self.bias_v = _finite(bias_v, "bias_v")
        self.noise_v = _finite(noise_v, "noise_v")
        if self.noise_v < 0:
            raise SenseError("noise_v is an rms value, must not be negative")
        self.rng = np.random.default_rng(seed)
        self.averager = averager if averager is not None else Averager()
        self.last_bit = None
        self._area_cache = {}       # (word, codes, last_bit) -> V*s: a trim run uses a few hundred

    def step_word(self, word, codes):
        """One word on the pad with trim codes (code0..code3); returns v_avg (V)."""
        key = (word, tuple(codes), self.last_bit)
        if key not in self._area_cache:
            ui_s = self.clocks.unit_intervals_s(codes)
            self._area_cache[key] = word_area(word, ui_s, self.v_ppd, self.pwd_s, self.last_bit)
        area = self._area_cache[key]
        self.last_bit = (word >> (WORD_BITS - 1)) & 1
        return self.averager.step(area / WORD_S)

    def decide(self, swapped):
        if not isinstance(swapped, (bool, np.bool_, int, np.integer)) or swapped not in (0, 1):
            raise SenseError(f"swapped must be 0 or 1, got {swapped!r}")
        sign = -1.0 if swapped else 1.0
        noise = self.noise_v * self.rng.standard_normal() if self.noise_v > 0 else 0.0
        return sign * (self.averager.output_v + self.bias_v) + self.offset_v + noise > 0


def linear_delay_tables(step_s, phases=SLOTS):
    """Delay tables of a uniform step, zero at the centre code."""
    step_s = _positive(step_s, "step_s")
    row = (np.arange(CODES) - CENTRE_CODE) * step_s
    return np.tile(row, (phases, 1))


def clock_errors_for_codes(delay_tables_s, codes):
    """Clock errors of ph0..ph3 for which the given codes of ph0..ph3 make every UI 50 ps (each error the
    delay its code takes out)."""
    tables = _array(delay_tables_s, "delay_tables_s", (SLOTS, CODES))
    phase_codes = PhaseClocks(tables, np.zeros(SLOTS))._codes(codes)
    k = np.arange(SLOTS)
    return tables[k, CENTRE_CODE] - tables[k, phase_codes]


def pattern_name(slots):
    """'0110' from (0, 1, 1, 0): slot 0 first."""
    return "".join(str(int(b)) for b in slots)


def calibration_patterns():
    """The six calibration patterns (each target's and its inverse) as slot tuples."""
    out = []
    for slots in PATTERNS.values():
        out += [tuple(slots), tuple(1 - b for b in slots)]
    return out


def pattern_word(slots):
    """20-bit word of five equal frames of a 4-slot pattern (bit i is slot i % 4)."""
    if len(slots) != SLOTS or any(b not in (0, 1) for b in slots):
        raise SenseError(f"a pattern is four slots of 0 or 1, got {slots!r}")
    frame = sum(int(b) << k for k, b in enumerate(slots))
    return sum(frame << (SLOTS * f) for f in range(WORD_BITS // SLOTS))


def word_pattern(word):
    """The 4-slot pattern of a word whose five frames are equal; any other word raises."""
    bits = word_bits(word)
    slots = tuple(bits[:SLOTS])
    if any(tuple(bits[SLOTS * f:SLOTS * (f + 1)]) != slots for f in range(WORD_BITS // SLOTS)):
        raise SenseError(f"word {word:#07x} is not five equal frames")
    return slots


def interval_difference_s(slots, ui_s):
    """D of a pattern: its high slots' UIs less its low slots' (s)."""
    ui_s = _array(ui_s, "ui_s", (SLOTS,))
    signs = 2 * np.array(slots, dtype=float) - 1
    if signs.shape != (SLOTS,) or not np.all(np.abs(signs) == 1):
        raise SenseError(f"a pattern is four slots of 0 or 1, got {slots!r}")
    return float(signs @ ui_s)


class MeasuredPatterns:
    """Pad average of each calibration pattern as the transistors give it: v = bias + slope x D(codes), where
    D comes from the delay tables and clock errors (PhaseClocks), and bias and slope were measured on the pads
    of a transistor run of that pattern at two code settings. bias carries what the gate-level tables leave out
    (the mux's and output pair's offset at each boundary, pulse-width distortion, the pattern's own ISI)."""

    def __init__(self, readings):
        if not isinstance(readings, dict) or not readings:
            raise SenseError("readings must map pattern names to bias_v and slope_v_per_s")
        self.bias_v, self.slope = {}, {}
        for name, item in readings.items():
            if not isinstance(name, str) or len(name) != SLOTS or set(name) - {"0", "1"}:
                raise SenseError(f"pattern name {name!r} is not four slots of 0 or 1")
            if not isinstance(item, dict):
                raise SenseError(f"pattern {name}: reading is not a table")
            slots = tuple(int(c) for c in name)
            self.bias_v[slots] = _finite(item.get("bias_v"), f"{name} bias_v")
            self.slope[slots] = _positive(item.get("slope_v_per_s"), f"{name} slope_v_per_s")

    def average_v(self, slots, ui_s):
        if slots not in self.bias_v:
            raise SenseError(f"pattern {pattern_name(slots)} was not measured")
        return self.bias_v[slots] + self.slope[slots] * interval_difference_s(slots, ui_s)


class MeasuredSensePath(SensePath):
    """SensePath whose pad average per word is the measured one of its calibration pattern (MeasuredPatterns),
    not the area of ideal rectangles."""

    def __init__(self, clocks, patterns, offset_v=0.0, bias_v=0.0, noise_v=0.0, seed=1, averager=None):
        if not isinstance(patterns, MeasuredPatterns):
            raise SenseError("patterns must be a MeasuredPatterns")
        super().__init__(clocks, offset_v=offset_v, bias_v=bias_v, noise_v=noise_v, seed=seed, averager=averager)
        self.patterns = patterns

    def step_word(self, word, codes):
        """One calibration word on the pad with trim codes (code0..code3); returns v_avg (V)."""
        key = (word, tuple(codes))
        if key not in self._area_cache:
            ui_s = self.clocks.unit_intervals_s(codes)
            self._area_cache[key] = self.patterns.average_v(word_pattern(word), ui_s)
        return self.averager.step(self._area_cache[key])
