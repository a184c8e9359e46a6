"""Termination calibration's comparator on the replica (circuits/termcal.sp), a decision at a time: the table of
v(zq) - v(ref) over the replica codes from a transistor DC run, the comparator's offset and its noise. SI units (V);
a missing or garbled input raises TermcalError."""
import numpy as np

CODES = 32                    # 5-bit replica code, legs on active high (the pins rcb0..rcb4 are its complement)


class TermcalError(ValueError):
    """An input the replica comparator cannot use."""


def _table(table_v):
    if table_v is None:
        raise TermcalError("table_v is missing")
    if np.iscomplexobj(table_v):
        raise TermcalError("table_v is complex")
    try:
        table = np.asarray(table_v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise TermcalError(f"table_v is not numeric: {exc}") from exc
    if table.shape != (CODES,):
        raise TermcalError(f"table_v must hold {CODES} values, has shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise TermcalError("table_v has non-finite values")
    # more legs on, lower resistance, higher v(zq): the table rises over the codes. Mismatch may ripple a step,
    # but a table falling from code 0 to 31 (or on its fitted slope) is a swapped sign or a garbled run
    slope = np.polyfit(np.arange(CODES), table, 1)[0]
    if not (table[-1] > table[0] and slope > 0):
        raise TermcalError("table_v must rise from code 0 to code 31 (v(zq) - v(ref) grows with the legs on)")
    return table


def _level(x, name, positive_or_zero=False):
    if x is None or isinstance(x, (bool, np.bool_)):
        raise TermcalError(f"{name} is missing or not a number")
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise TermcalError(f"{name} is not a number: {exc}") from exc
    if not np.isfinite(value) or (positive_or_zero and value < 0):
        raise TermcalError(f"{name} must be finite{' and not negative' if positive_or_zero else ''}, is {value}")
    return value


class ReplicaComparator:
    """termcal's comparator at each replica code: straight, 1 when table_v[code] + offset_v (+ noise) > 0, i.e.
    v(zq) above ref, the replica's resistance too low; swapped inputs read -table_v[code] + offset_v, so the
    offset enters with the other sign against the reading."""

    def __init__(self, table_v, offset_v, noise_v=0.0, seed=None):
        self.table_v = _table(table_v)
        self.offset_v = _level(offset_v, "offset_v")
        self.noise_v = _level(noise_v, "noise_v", positive_or_zero=True)
        self.rng = np.random.default_rng(seed)

    def decide(self, code, swap):
        """The comparator's bit (0/1) at a replica code (0..31) and swap (0: straight, 1: inputs exchanged)."""
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise TermcalError(f"code must be an integer 0..{CODES - 1}, is {code!r}")
        if swap not in (0, 1):
            raise TermcalError(f"swap must be 0 or 1, is {swap!r}")
        noise = self.noise_v * self.rng.standard_normal() if self.noise_v else 0.0
        reading = -self.table_v[code] if swap else self.table_v[code]
        return int(reading + self.offset_v + noise > 0)
