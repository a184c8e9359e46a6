"""Fit of the channel ladders to their analytic targets (txslice/channel.py) and of each link's FEXT breakout to
-30 dB at 10 GHz; writes channels/fitted_constants.py, then the netlists through make_channels.py."""
import argparse
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla
from scipy.optimize import least_squares, lsq_linear

from channels import make_channels
from txslice import channel
from txslice.channel import F_REF, TARGETS, Z0, Pulse, target_pulse

HERE = Path(__file__).resolve().parent

LADDER_DELAY = 1.0e-9       # at least 1 ns in the ladder (design review C9), the rest in the T line
CELL_DELAY = 6e-12
CELLS_PER_SECTION = 2       # a loss station every 12 ps: its Bragg band sits at 42 GHz, above the 30 GHz band
LUMP_EVERY = 12             # sections between low-frequency lumps (144 ps)
# pole corners placed (minimax) for the flattest fit: R within 3% of the target's over 10 MHz to 30 GHz,
# G within 1.5% over 0.3 to 30 GHz (below 200 MHz the dielectric loss is negligible)
SKIN_LF = (2.7e6, 12.1e6, 66.5e6, 248e6, 1.58e9)    # skin blocks held in the lumps
SKIN_HF = (7.08e9, 27.1e9)                          # skin blocks in every station
DIELECTRIC = (0.232e9, 1.254e9, 6.947e9, 45.95e9)   # dielectric branches in every station
SKIN_BAND = np.geomspace(1e6, 60e9, 300)
DIELECTRIC_BAND = np.geomspace(200e6, 60e9, 200)
RESIDUE_SPREAD = 0.05       # the trim may move a residue by about this much (log), so R and G keep their shape


def mna(elements, ports):
    """MNA matrices A0 + j w A1 (node voltages, then inductor currents) with 50 ohm from each port to ground."""
    nodes = {}

    def index(name):
        if name == "0":
            return -1
        return nodes.setdefault(name, len(nodes))

    for kind, _, pins, _ in elements:
        if kind in "RLC":
            index(pins[0])
            index(pins[1])
    inductors = {}
    for kind, name, _, value in elements:
        if kind == "L":
            inductors["L" + name] = (len(nodes) + len(inductors), value)
    size = len(nodes) + len(inductors)
    g_entries, c_entries = [], []

    def stamp(entries, a, b, y):
        if a >= 0:
            entries.append((a, a, y))
        if b >= 0:
            entries.append((b, b, y))
        if a >= 0 and b >= 0:
            entries += [(a, b, -y), (b, a, -y)]

    for kind, name, pins, value in elements:
        if kind == "K":
            (i, li), (j, lj) = inductors[pins[0]], inductors[pins[1]]
            mutual = value * np.sqrt(li * lj)
            c_entries += [(i, j, -mutual), (j, i, -mutual)]
            continue
        a, b = index(pins[0]), index(pins[1])
        if kind == "R":
            stamp(g_entries, a, b, 1 / value)
        elif kind == "C":
            stamp(c_entries, a, b, value)
        elif kind == "L":
            row = inductors["L" + name][0]
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node >= 0:
                    g_entries += [(node, row, sign), (row, node, sign)]
            c_entries.append((row, row, -value))
    for p in ports:
        g_entries.append((nodes[p], nodes[p], 1 / Z0))

    def matrix(entries):
        r, c, v = zip(*entries)
        return sp.csc_matrix((v, (r, c)), shape=(size, size))

    return matrix(g_entries), matrix(c_entries), nodes


def ladder_response(d, f):
    """S21 (50 ohm ends, T line included) and Zin of one line at frequencies f."""
    elements = make_channels.line_elements(d)
    out = make_channels.end_node(d)
    a0, a1, nodes = mna(elements, ["in", out])
    i_in, i_out = nodes["in"], nodes[out]
    rhs = np.zeros(a0.shape[0], complex)
    rhs[i_in] = 1 / Z0                       # 1 V behind 50 ohm, as a Norton source
    s21 = np.empty(len(f), complex)
    zin = np.empty(len(f), complex)
    for k, fk in enumerate(f):
        x = sla.spsolve((a0 + 2j * np.pi * fk * a1).tocsc(), rhs)
        s21[k] = 2 * x[i_out]
        zin[k] = Z0 * x[i_in] / (1 - x[i_in])
    # the T line behind the ladder is matched: it only delays
    return s21 * np.exp(-2j * np.pi * f * d["tline_delay"]), zin


def _fit_poles(target, f, corners, kind):
    """Non-negative pole residues (and a free j w term) fitting target over f: real and imaginary parts
    each to their own relative error, so the loss is fitted as closely as the reactance."""
    s = 2j * np.pi * f
    if kind == "series":      # R s/(s + wk): a parallel R-L block of R, L = R/wk
        cols = [s / (s + 2 * np.pi * fc) for fc in corners] + [s * 1e-9]
    else:                     # C s wk/(s + wk) / wk ...: a series R-C branch, Y = s C / (1 + s R C)
        cols = [s * 1e-12 / (1 + s / (2 * np.pi * fc)) for fc in corners] + [s * 1e-12]
    a = np.array(cols).T
    wr, wi = 1 / np.abs(target.real), 1 / np.abs(target.imag)
    lower = [0.0] * len(corners) + [-np.inf]
    sol = lsq_linear(np.vstack([a.real * wr[:, None], a.imag * wi[:, None]]),
                     np.concatenate([target.real * wr, target.imag * wi]),
                     bounds=(lower, [np.inf] * (len(corners) + 1)))
    return sol.x


def series_loss_factor(f):
    """Loss of a flat series R in the ladder over that of the same R spread along a continuous line: the
    cell current at a series element runs above the travelling wave's (11% at 30 GHz). Shunt G sees
    under 0.5% and is left alone."""
    cells = CELLS_PER_SECTION * int(np.ceil(LADDER_DELAY / CELL_DELAY / CELLS_PER_SECTION))
    sections = cells // CELLS_PER_SECTION
    probe = {"cells": cells, "cell_delay": CELL_DELAY, "cells_per_section": CELLS_PER_SECTION,
             "lump_every": LUMP_EVERY, "end_c": 0.29, "end_l": 0.82, "l_scale": 1.0, "c_scale": 1.0,
             "skin": [(5.0 / sections, 1.0)], "shunt": [], "lump_r_dc": 1e-9, "lump_skin": [],
             "lump_shunt": [], "tline_delay": 0.0}
    fp = np.minimum(f, 45e9)        # near the cells' cutoff (68 GHz) the probe means nothing
    s21, _ = ladder_response(probe, fp)
    # below 1 GHz the probe only shows its own mismatch
    return np.where(f < 1e9, 1.0, -np.log(np.abs(s21)) / (5.0 / (2 * Z0)))


def initial_design(target):
    cells = CELLS_PER_SECTION * int(np.ceil(LADDER_DELAY / CELL_DELAY / CELLS_PER_SECTION))
    sections = cells // CELLS_PER_SECTION
    lumps = len([s for s in range(sections) if s % LUMP_EVERY == LUMP_EVERY // 2])
    r_dc = target.series_impedance(0.0).real
    z_skin = (target.series_impedance(SKIN_BAND) - r_dc) / series_loss_factor(SKIN_BAND)
    x = _fit_poles(z_skin, SKIN_BAND, SKIN_LF + SKIN_HF, "series")
    res = x[:-1]
    lf = [(r, r / (2 * np.pi * fc)) for r, fc in zip(res[:len(SKIN_LF)], SKIN_LF)]
    hf = [(r, r / (2 * np.pi * fc)) for r, fc in zip(res[len(SKIN_LF):], SKIN_HF)]
    y = _fit_poles(target.shunt_admittance(DIELECTRIC_BAND), DIELECTRIC_BAND, DIELECTRIC, "shunt")
    caps = y[:-1] * 1e-12
    diel = [(1 / (2 * np.pi * fc * c), c) for c, fc in zip(caps, DIELECTRIC)]
    # a residue fitted to zero is no block at all
    lf, hf = [b for b in lf if b[0] > 1e-6 * r_dc], [b for b in hf if b[0] > 1e-6 * r_dc]
    diel = [b for b in diel if b[1] > 1e-9 * caps.max()]
    half = [(r / 2 / lumps, l / 2 / lumps) for r, l in lf]
    return {
        "cells": cells, "cell_delay": CELL_DELAY, "cells_per_section": CELLS_PER_SECTION,
        "lump_every": LUMP_EVERY, "end_c": 0.29, "end_l": 0.82,
        "l_scale": 1.0, "c_scale": 1.0,      # the free j w terms of the pole fits go to the T line
        "skin": [(r / sections, l / sections) for r, l in hf],
        "shunt": [(r * sections, c / sections) for r, c in diel],
        "lump_r_dc": r_dc / lumps,
        "lump_skin": half,
        "lump_shunt": [(Z0 ** 2 / r, l / Z0 ** 2) for r, l in half],
        "tline_delay": target.delay - cells * CELL_DELAY,
    }


REFINE_F = np.unique(np.concatenate([np.geomspace(10e6, 30e9, 60), np.linspace(1e9, 30e9, 59)]))
PULSE_F = (np.arange(180) + 0.5) * 250e6      # uniform grid to 45 GHz, where the test pulse has energy
GD_STEP = 10e6
PULSE = Pulse()


def _scaled(base, p):
    """base design with its residues scaled by exp(p), its cell impedance by exp(p[-3]), end trims set."""
    d = dict(base)
    k = 0

    def take(n):
        nonlocal k
        out = np.exp(p[k:k + n])
        k += n
        return out

    a = take(len(base["skin"]))
    d["skin"] = [(r * x, l * x) for (r, l), x in zip(base["skin"], a)]
    a = take(len(base["lump_skin"]))
    d["lump_skin"] = [(r * x, l * x) for (r, l), x in zip(base["lump_skin"], a)]
    d["lump_shunt"] = [(Z0 ** 2 / r, l / Z0 ** 2) for r, l in d["lump_skin"]]
    a = take(len(base["shunt"]))
    d["shunt"] = [(r / x, c * x) for (r, c), x in zip(base["shunt"], a)]
    # cell impedance free, cell delay fixed: the ladder keeps its 1 ns
    d["l_scale"], d["c_scale"] = np.exp(p[k]), np.exp(-p[k])
    d["end_c"], d["end_l"] = p[k + 1], p[k + 2]
    return d


def _residuals(d, target, peak):
    """Magnitude (dB) and group-delay errors over the band, |Zin| - 1, and each frequency's share of the
    pulse error (|P (H - H_target)| 2 df / peak, whose sum bounds it), with the T line's delay trim."""
    n, m = len(REFINE_F), len(PULSE_F)
    s21, zin = ladder_response(d, np.concatenate([REFINE_F, REFINE_F + GD_STEP, PULSE_F]))
    h = target.s21(np.concatenate([REFINE_F, REFINE_F + GD_STEP, PULSE_F]))
    p = PULSE.spectrum(PULSE_F)
    # delay trim (taken up by the T line) that best matches the pulse
    shifts = np.linspace(-30e-12, 30e-12, 241)
    miss = np.abs(p * (s21[2 * n:] * np.exp(-2j * np.pi * np.outer(shifts, PULSE_F)) - h[2 * n:])) ** 2
    shift = shifts[np.argmin(miss.sum(axis=1))]
    s21 = s21 * np.exp(-2j * np.pi * np.concatenate([REFINE_F, REFINE_F + GD_STEP, PULSE_F]) * shift)
    mag_db = 20 * np.log10(np.abs(s21[:n] / h[:n]))
    gd_err = -np.angle(s21[n:2 * n] / s21[:n] / (h[n:2 * n] / h[:n])) / (2 * np.pi * GD_STEP)
    pulse = np.abs(p * (s21[2 * n:] - h[2 * n:])) * 2 * 250e6 / peak
    return mag_db, gd_err, np.abs(zin[:n]) / Z0 - 1, pulse, shift


def refine(base, target):
    """Least-squares trim of the residues, cell impedance and end cells on the ladder's own response."""
    p0 = np.zeros(len(base["skin"]) + len(base["lump_skin"]) + len(base["shunt"]) + 1)
    p0 = np.concatenate([p0, [base["end_c"], base["end_l"]]])
    peak = np.max(target_pulse(target, PULSE, 12e-9)[1])

    residues = len(p0) - 3

    def cost(p):
        mag_db, gd_err, zin_dev, pulse, _ = _residuals(_scaled(base, p), target, peak)
        return np.concatenate([mag_db / 0.03, gd_err / 2e-12, zin_dev / 0.02, pulse / 0.001,
                               p[:residues] / RESIDUE_SPREAD])

    sol = least_squares(cost, p0, diff_step=1e-3, x_scale=0.05, max_nfev=40)
    d = _scaled(base, sol.x)
    d["tline_delay"] += _residuals(d, target, peak)[4]
    return d


BREAKOUT = {"cells": 16, "cell_delay": 3e-12,          # 48 ps of coupled run at the far end
            "k_c": {"a1": 0.05, "a2": 0.03}}           # mutual C of each aggressor; k_l is solved for
FEXT_DB = -30.0


def fext_db(coupling, channel_s21, channel_zin, aggressor, f):
    """FEXT (dB) from aggressor into the victim's far end: the aggressor's channel as a matched source
    (its S21, its near-end pad and Zin), the breakout and the far-end pads and 50 ohm loads solved here."""
    ends = {"v": ("vin", "rx"), "a1": ("a1in", "a1f"), "a2": ("a2in", "a2f")}
    elements = make_channels.coupled_elements(coupling, ends, "")
    elements += [("C", f"pad{n}", (n, "0"), make_channels.PAD_C) for n in ("rx", "a1f", "a2f")]
    ports = ["vin", "a1in", "a2in", "rx", "a1f", "a2f"]
    a0, a1, nodes = mna(elements, ports)
    source = f"{aggressor}in"
    out = np.empty(len(f), complex)
    for k, fk in enumerate(f):
        w = 2 * np.pi * fk
        z_near = 1 / (1 / channel_zin[k] + 1j * w * make_channels.PAD_C)
        v_in = z_near / (Z0 + z_near)                  # 1 V behind 50 ohm at the aggressor's near end
        rhs = np.zeros(a0.shape[0], complex)
        rhs[nodes[source]] = 2 * channel_s21[k] * v_in / Z0    # channel output: 2 x wave behind 50 ohm
        x = sla.spsolve((a0 + 1j * w * a1).tocsc(), rhs)
        out[k] = 2 * x[nodes["rx"]]
    return 20 * np.log10(np.abs(out))


def fit_coupling(design):
    """The far-end breakout behind channel ladder `design`: the run and k_c of BREAKOUT, k_l of each aggressor
    for FEXT_DB at 10 GHz on the Python model (fext_db)."""
    f = np.array([F_REF])
    s21, zin = ladder_response(design, f)
    coupling = {"cells": BREAKOUT["cells"], "cell_delay": BREAKOUT["cell_delay"],
                "k_c": dict(BREAKOUT["k_c"]), "k_l": {a: 3 * k for a, k in BREAKOUT["k_c"].items()}}
    for a in ("a1", "a2"):
        for _ in range(6):     # FEXT goes as k_l - k_c: secant steps on that difference
            err = fext_db(coupling, s21, zin, a, f)[0] - FEXT_DB
            if abs(err) < 0.01:
                break
            diff = coupling["k_l"][a] - coupling["k_c"][a]
            coupling["k_l"][a] = coupling["k_c"][a] + diff * 10 ** (-err / 20)
    return coupling


def _literal(x):
    if isinstance(x, dict):
        return "{" + ", ".join(f"{k!r}: {_literal(v)}" for k, v in x.items()) + "}"
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(_literal(v) for v in x) + "]"
    if isinstance(x, (int, np.integer)):
        return str(int(x))
    return f"{float(x):.9g}"


def write_constants(designs, couplings, path=HERE / "fitted_constants.py"):
    """designs and couplings ({channel: values}) as the generated fitted_constants.py."""
    lines = ['"""Generated by channels/fit_channels.py: do not edit. Ladder element values of the two channels',
             '(per section or per lump; see channels/make_channels.py) and the far-end breakout of each link."""',
             "",
             "DESIGNS = {"]
    for name, d in designs.items():
        lines.append(f"    {name!r}: {{")
        for k, v in d.items():
            lines.append(f"        {k!r}: {_literal(v)},")
        lines.append("    },")
    lines += ["}", "", "COUPLING = {"]
    lines += [f"    {name!r}: {_literal(couplings[name])}," for name in designs]
    lines += ["}", ""]
    Path(path).write_text("\n".join(lines))


def ngspice_fext_db(name, workdir):
    """FEXT of both aggressors at 10 GHz from ngspice on the generated link_{name} (ports 50 ohm per line)."""
    from txslice import measure, spice
    out = {}
    for k in (1, 2):
        deck = channel.fext_deck(HERE / f"link_{name}.sp", k, "lin 3 9.99g 10.01g", ["mag(fext)"])
        spice.run(deck, workdir, f"fext{k}")
        freq, data = spice.read_wrdata(workdir / "ac.txt", ["mag(fext)"])
        out[f"a{k}"] = -measure.loss_db_at(freq, data["mag(fext)"], F_REF)
    return out


def calibrate_breakout(designs, couplings, names):
    """Trim k_l of each aggressor of the links named on ngspice's whole link_{name}: the Python breakout model
    leaves out the round trips through the channels and pads (a ripple of about 0.3 dB round 10 GHz). The
    other links' couplings are written as they are."""
    pending = list(names)
    fext = {}
    for _ in range(5):
        write_constants(designs, couplings)
        make_channels.main()
        for name in pending:
            fext[name] = ngspice_fext_db(name, HERE.parent / f"build/channel/fit/{name}")
            print(f"{name}: FEXT at 10 GHz:", {a: round(v, 3) for a, v in fext[name].items()}, flush=True)
        pending = [n for n in pending if not all(abs(v - FEXT_DB) < 0.02 for v in fext[n].values())]
        if not pending:
            return
        for name in pending:
            k_c, k_l = couplings[name]["k_c"], couplings[name]["k_l"]
            for a, v in fext[name].items():
                k_l[a] = k_c[a] + (k_l[a] - k_c[a]) * 10 ** ((FEXT_DB - v) / 20)
    raise RuntimeError(f"FEXT did not settle at {FEXT_DB} dB: {fext}")


def main():
    ap = argparse.ArgumentParser(description="fits the channel ladders and FEXT breakouts, writes the netlists")
    ap.add_argument("--coupling-only", nargs="*", choices=sorted(TARGETS), metavar="CHANNEL",
                    help="refit only the breakouts of these channels (all if none named), keeping the ladders "
                         "and every other breakout as fitted_constants.py holds them")
    args = ap.parse_args()
    if args.coupling_only is None:
        designs = {}
        for name, target in TARGETS.items():
            designs[name] = refine(initial_design(target), target)
            print(f"{name}: fitted", flush=True)
        names, couplings = list(TARGETS), {}
    else:
        fitted = make_channels.load_constants()
        designs, couplings = fitted.DESIGNS, dict(fitted.COUPLING)
        names = args.coupling_only or list(TARGETS)
        missing = [n for n in TARGETS if n not in names and n not in couplings]
        if missing:
            raise SystemExit(f"fitted_constants.py holds no breakout of {missing}: refit it too")
    for name in names:
        couplings[name] = fit_coupling(designs[name])
    calibrate_breakout(designs, couplings, names)
    print("wrote channels/fitted_constants.py and the netlists")


if __name__ == "__main__":
    main()
