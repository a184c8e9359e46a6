"""Development run: circuits/term_trim.sp's pad resistance at each of its 16 codes from a DC run (each pad held at
VDD less 75 mV, the main tap's mean drop), the code nearest 50 ohm, and the pad capacitance the legs add (.ac)."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from txslice import spice

CODES = 16
TARGET = 50.0
DROPS = (0.075, 0.01, 0.15)     # the mean pad drop first (6 mA x 25 ohm / 2), then the swing's two ends
AC_FREQS = (1e9, 5e9, 10e9)


class TermTrimError(ValueError):
    """A DC or AC reading the run cannot use."""


def code_ties(code, high="vdd", low="vss"):
    """term_trim's cb0..cb3 for a code: a set bit's leg on, its complement pin low."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise TermTrimError(f"term code {code!r} is not an integer in 0..{CODES - 1}")
    return " ".join(low if (code >> b) & 1 else high for b in range(4))


def pad_resistances(drop, currents):
    """Chord resistance (ohm) of each code's pad: the drop below VDD over the current it draws; a drop or current
    not positive and finite raises."""
    currents = np.asarray(currents, dtype=float)
    if not np.isfinite(drop) or drop <= 0:
        raise TermTrimError(f"pad drop {drop!r} must be positive")
    if currents.ndim != 1 or currents.size == 0 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise TermTrimError("one positive finite current a code")
    return drop / currents


def nearest_code(resistances, target=TARGET):
    """(code, resistance) nearest the target; the lower code on a tie. Non-finite or empty readings raise."""
    r = np.asarray(resistances, dtype=float)
    if r.ndim != 1 or r.size == 0 or not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise TermTrimError("resistances must be positive and finite")
    code = int(np.argmin(np.abs(r - target)))
    return code, float(r[code])


def dc_deck(corner):
    """Every code as its own cell instance, padp held at VDD less each drop in turn (padn at the mean drop)."""
    lines = ["* term_trim DC, every code", spice.header(corner), spice.cells(["term_trim"]), "vsup vdd 0 {vdd}",
             "vdrop drop 0 0.075"]
    for code in range(CODES):
        lines += [f"bp{code} bp{code} 0 v=v(vdd)-v(drop)", f"vp{code} bp{code} p{code} 0",
                  f"bn{code} bn{code} 0 v=v(vdd)-0.075", f"vn{code} bn{code} n{code} 0",
                  f"xt{code} p{code} n{code} {code_ties(code, 'vdd', '0')} vdd 0 term_trim"]
    lines += [".control"]
    for k, drop in enumerate(DROPS):
        lines += [f"alter vdrop dc={drop}", "op"]
        lines += [f"let i{k}_{code} = -i(vp{code})" for code in range(CODES)]
        lines += ["print " + " ".join(f"i{k}_{code}" for code in range(CODES))]
    lines += [f"let in_{code} = -i(vn{code})" for code in range(CODES)]      # padn, at the mean drop throughout
    lines += ["print " + " ".join(f"in_{code}" for code in range(CODES))]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(corner, code):
    """Each pad's admittance at VDD less 75 mV: term_trim at the code beside the plain 50 ohm term."""
    lines = ["* term_trim pad admittance", spice.header(corner), spice.cells(["term_trim", "term"]),
             "vsup vdd 0 {vdd}",
             "vt pt 0 dc {vdd-0.075} ac 1", "vtn nt 0 {vdd-0.075}",
             f"xt pt nt {code_ties(code, 'vdd', '0')} vdd 0 term_trim",
             "vr pr 0 dc {vdd-0.075} ac 1", "vrn nr 0 {vdd-0.075}",
             "xr pr nr vdd 0 term", ".control", "ac lin 10 1e9 10e9",
             # the pad's admittance is the source's current out of its + node: -i(v)
             "let btrim = imag(-i(vt))", "let bterm = imag(-i(vr))", "let gtrim = real(-i(vt))"]
    for n, f in enumerate(AC_FREQS):
        lines += [f"meas ac yt{n} find btrim at={f:.3e}", f"meas ac yr{n} find bterm at={f:.3e}",
                  f"meas ac gt{n} find gtrim at={f:.3e}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_table(corner, workdir):
    """{drop: 16 padp resistances (ohm), code 0 first} from one DC run of the cell at the corner, and "padn" the
    16 padn resistances at the mean drop."""
    log = spice.run(dc_deck(corner), workdir, "dc")
    table = {}
    for k, drop in enumerate(DROPS):
        m = spice.measures(log, [f"i{k}_{code}" for code in range(CODES)])
        table[drop] = pad_resistances(drop, [m[f"i{k}_{code}"] for code in range(CODES)])
    m = spice.measures(log, [f"in_{code}" for code in range(CODES)])
    table["padn"] = pad_resistances(DROPS[0], [m[f"in_{code}"] for code in range(CODES)])
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    workdir = Path(__file__).resolve().parent.parent / "build/dev/term_trim" / args.corner
    table = dc_table(args.corner, workdir)
    mean = table[DROPS[0]]
    code, r = nearest_code(mean)
    rscale = spice.corners()[args.corner]["params"]["rscale"]
    print(f"# {args.corner} (rscale {rscale}): pad resistance a code at VDD less {DROPS[0] * 1e3:g} mV (ohm), "
          f"and at {DROPS[1] * 1e3:g} / {DROPS[2] * 1e3:g} mV")
    for c in range(CODES):
        print(f"code {c:2d}: {mean[c]:7.3f}  ({table[DROPS[1]][c]:7.3f} / {table[DROPS[2]][c]:7.3f})")
    print(f"padn against padp: {np.max(np.abs(table['padn'] - mean)):.4f} ohm at worst")
    print(f"nearest_code = {code}\nresistance_ohm = {r:.3f}\nplain_term_ohm = {50 * rscale:.3f}")
    log = spice.run(ac_deck(args.corner, code), workdir, "ac")
    names = [f"{p}{n}" for n in range(len(AC_FREQS)) for p in ("yt", "yr", "gt")]
    m = spice.measures(log, names)
    for n, f in enumerate(AC_FREQS):
        w = 2 * math.pi * f
        print(f"pad capacitance at {f / 1e9:g} GHz: {m[f'yt{n}'] / w * 1e15:.2f} fF with term_trim at code {code}, "
              f"{m[f'yr{n}'] / w * 1e15:.2f} fF with term; added {(m[f'yt{n}'] - m[f'yr{n}']) / w * 1e15:.2f} fF; "
              f"1/Re(Y) {1 / m[f'gt{n}']:.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
