"""Termination bench: the pads' term_leg after the logic's calibration against the external precision resistor,
over mismatch seeds, both ends of the resistor's tolerance and both signs of the comparator offset; the pad's
|S22| at 5 and 10 GHz with the legs against an ideal resistor of the same DC value."""
import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import termcal_run
from benches.termcal_run import CODES, EXT_R, EXT_TOLERANCE, OFFSET_V, PAD_DROP, TARGET_OHM, TermCalError
from logicbench import runner
from txslice import mismatch, spice

SEEDS = (1, 2, 3, 4, 5)        # delvtrand per device instance, mismatch.SIGMA, on the replica and both pads
EXT_ENDS = (EXT_R * (1 - EXT_TOLERANCE), EXT_R * (1 + EXT_TOLERANCE))
OFFSETS_V = (OFFSET_V, -OFFSET_V)
PAD_C = 150e-15                # pad + ESD, each pad (bench load, unscaled)
Z0 = 50.0
S22_FREQS = (5e9, 10e9)
TABLES = Path(__file__).resolve().parent.parent / "tests/cases/termcal_tables.json"


class TermBenchError(RuntimeError):
    """A reading the bench can't use."""


def resistance_error_pct(results):
    """Worst |R - 50 ohm| / 50 ohm in % of either pad over every result, and the result it came from."""
    if not results:
        raise TermBenchError("no calibration result")
    worst, where = -1.0, None
    for key, r in results.items():
        for pad in ("r_p", "r_n"):
            value = r[pad]
            if not np.isfinite(value) or value <= 0:
                raise TermBenchError(f"{key}: pad resistance {value!r}")
            err = 100 * abs(value - TARGET_OHM) / TARGET_OHM
            if err > worst:
                worst, where = err, (key, pad)
    return worst, where


def s22(y_pad):
    """Reflection of a pad of admittance y_pad (S) in a 50 ohm system."""
    y = np.asarray(y_pad, dtype=complex)
    return (1 - Z0 * y) / (1 + Z0 * y)


def s22_deck(code, r_ideal):
    """The pad's admittance at VDD less PAD_DROP: term_leg at the code and 150 fF, beside an ideal resistor of the
    same DC value and 150 fF; .ac at the S22 frequencies."""
    lines = ["* term_leg pad admittance against an ideal resistor", spice.header(), spice.cells(["term_leg"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0",
             f"vt pt 0 dc {{vdd-{PAD_DROP}}} ac 1", f"xt pt {termcal_run.code_ties(code, 'vdd', 'vss')} vdd vss term_leg",
             f"ct pt 0 {PAD_C:.4g}",
             f"vr pr 0 dc {{vdd-{PAD_DROP}}} ac 1", f"rr pr vdd {r_ideal:.6g}", f"cr pr 0 {PAD_C:.4g}",
             ".control", "ac lin 6 5e9 10e9",
             # the pad's admittance is the current out of the source's + node: -i(v)
             "let gt = real(-i(vt))", "let bt = imag(-i(vt))", "let gr = real(-i(vr))", "let br = imag(-i(vr))"]
    for n, f in enumerate(S22_FREQS):
        lines += [f"meas ac {q}{n} find {q} at={f:.4g}" for q in ("gt", "bt", "gr", "br")]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_s22(log):
    """(y_leg, y_ideal) at S22_FREQS from the deck's print lines; a missing or garbled column raises."""
    names = [f"{q}{n}" for n in range(len(S22_FREQS)) for q in ("gt", "bt", "gr", "br")]
    try:
        found = spice.measures(log, names)
    except spice.SpiceError as exc:
        raise TermBenchError(str(exc)) from None
    a = np.array([[found[f"{q}{n}"] for q in ("gt", "bt", "gr", "br")] for n in range(len(S22_FREQS))])
    if not np.all(np.isfinite(a)):
        raise TermBenchError("a non-finite admittance")
    return a[:, 0] + 1j * a[:, 1], a[:, 2] + 1j * a[:, 3]


# the comparator in transistors: auto-zero, release, then four clocked decisions with the replica DECISION_STEP
# codes either side of the found code, straight and swapped (the logic's comparator clock: high 2 words of 6)
LOGIC_R = termcal_run.LOGIC_R
LOGIC_EDGE = 30e-12
AZ_END = 3e-9
FIRST_DECISION = 10e-9         # the release sequence takes ~4-6 ns
DECISION = 6e-9
CLK_AFTER = 2e-9               # clock rises this long after the code or swap changes
CLK_HIGH = 2e-9
READ_AFTER = 4e-9              # cmp_out read this long after the code changes (the latch holds it)
DECISION_STEP = 3              # codes: >= 2.5 LSB, >= 3.3 mV at every corner, past the 2 mV offset bound
MAX_STEP = 10e-12
SCHEDULE = (("lo", 0), ("hi", 0), ("lo", 1), ("hi", 1))    # (code, swap)


def expected_decisions():
    """cmp_out of each SCHEDULE slot: straight, 0 below the flip (replica too high) and 1 above; swapped, inverted."""
    return [int((which == "hi") != bool(swap)) for which, swap in SCHEDULE]


def _pwl(levels, t_first, step, vdd, edge=LOGIC_EDGE):
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        t = t_first + k * step
        points += [(t, levels[k - 1]), (t + edge, level)]
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in points) + ")"


def comparator_deck(code_lo, code_hi, vdd, data_file):
    """termcal (replica, reference, azpre, strongarm) into the external resistor; every control pin from the
    logic through 200 ohm with 30 ps edges."""
    codes = [code_lo if which == "lo" else code_hi for which, _ in SCHEDULE]
    swaps = [swap for _, swap in SCHEDULE]
    t_stop = FIRST_DECISION + len(SCHEDULE) * DECISION
    lines = ["* termcal comparator: auto-zero, release, four decisions", spice.header(), spice.cells(["termcal"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", f"ven ens 0 {{vdd}}", f"ren ens en {LOGIC_R}",
             "venn enns 0 0", f"renn enns en_n {LOGIC_R}",
             f"vaz azs 0 pwl(0 {{vdd}} {AZ_END:.4e} {{vdd}} {AZ_END + LOGIC_EDGE:.4e} 0)", f"raz azs az {LOGIC_R}",
             f"vsw sws 0 {_pwl([0] + swaps, FIRST_DECISION - DECISION, DECISION, vdd)}", f"rsw sws swap {LOGIC_R}"]
    for b in range(termcal_run.TERM_BITS):
        # active low: a set bit drives its pin to 0; before the first decision the low code
        levels = [0 if (c >> b) & 1 else 1 for c in [codes[0]] + codes]
        lines += [f"vcb{b} cb{b}s 0 {_pwl(levels, FIRST_DECISION - DECISION, DECISION, vdd)}", f"rcb{b} cb{b}s cb{b} {LOGIC_R}"]
    lines += [f"vck cks 0 pulse(0 {{vdd}} {FIRST_DECISION + CLK_AFTER:.4e} {LOGIC_EDGE:.2e} {LOGIC_EDGE:.2e} "
              f"{CLK_HIGH:.3e} {DECISION:.3e})", f"rck cks clk {LOGIC_R}",
              "xtcal " + " ".join(f"cb{b}" for b in range(termcal_run.TERM_BITS)) + " en en_n az swap clk zq cmp_out vdd vss termcal",
              f"rext zq 0 {EXT_R}", "cload cmp_out 0 1f",
              ".options klu", ".control", f"tran {MAX_STEP:.1e} {t_stop:.6e} 0 {MAX_STEP:.1e}",
              spice.wrdata_lines(data_file, ["v(cmp_out)", "v(zq)", "v(xtcal.ref)"]).rstrip("\n"),
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_decisions(t, cmp_v, vdd):
    """cmp_out at each slot's read instant, as 0/1."""
    times = FIRST_DECISION + np.arange(len(SCHEDULE)) * DECISION + READ_AFTER
    if t[-1] < times[-1]:
        raise TermBenchError("the comparator run stops before its last decision")
    return [int(v > vdd / 2) for v in np.interp(times, t, cmp_v)]


def comparator_check(code, seed, workdir):
    """(lo, hi, decisions) of the comparator run around a code, nominal devices or a mismatch seed."""
    vdd = spice.corner_value("vdd")
    lo, hi = max(code - DECISION_STEP, 0), min(code + DECISION_STEP, CODES - 1)
    deck = comparator_deck(lo, hi, vdd, "cmp.dat")
    if seed is not None:
        deck, _ = mismatch.apply(deck, seed)
    sub = Path(workdir) / ("comparator" if seed is None else f"comparator_seed{seed}")
    spice.run(deck, sub, "comparator")
    t, w = spice.read_wrdata(sub / "cmp.dat", ["v(cmp_out)", "v(zq)", "v(xtcal.ref)"])
    return lo, hi, read_decisions(t, w["v(cmp_out)"], vdd)


def write_tables(path, workdir):
    """The four corners' nominal replica tables, for the logic bench's calibration cases."""
    corners = {}
    for name in ("tt", "slow", "slow_lowr", "fast"):
        os.environ["SIGNOFF_CORNER"] = name
        table, _, _ = termcal_run.dc_tables(Path(workdir) / name)[EXT_R]
        corners[name] = [round(float(v), 6) for v in table]
    doc = {"about": "termcal's comparator input v(zq) - v(ref) (V) at each replica code 0..31, nominal devices, "
                    f"external resistor {EXT_R:g} ohm; generated by python3 benches/term.py --tables "
                    "(termrep's DC run at each corner); not edited by hand",
           "corners": corners}
    Path(path).write_text(json.dumps(doc, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--tables", action="store_true", help=f"write {TABLES.relative_to(TABLES.parents[2])}")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/term" / corner)
    start = time.monotonic()
    if args.tables:
        write_tables(TABLES, workdir / "tables")
        print(f"wrote {TABLES}")
        return 0
    try:
        nominal = termcal_run.calibrated(workdir / "nominal")
        results = termcal_run.calibrate_runs(workdir, SEEDS, EXT_ENDS, OFFSETS_V)
        worst, (where, pad) = resistance_error_pct(results)
        y_leg, y_ideal = read_s22(spice.run(s22_deck(nominal["code"], nominal["r_p"]), workdir / "s22", "s22"))
        checks = {None: nominal}
        checks.update({seed: results[(seed, EXT_ENDS[0], OFFSETS_V[0])] for seed in SEEDS})
        decided = {seed: comparator_check(r["code"], seed, workdir) for seed, r in checks.items()}
    except (spice.SpiceError, TermCalError, TermBenchError, runner.BenchError, mismatch.MismatchError) as exc:
        print(f"term: {exc}", file=sys.stderr)
        return 1
    d = nominal["table_v"]
    print(f"# external resistor {EXT_R:g} ohm +-{100 * EXT_TOLERANCE:g}% on zq; replica 1/8 of term_leg; the logic's "
          f"model: termrep's DC table and the comparator offset at +-{1e3 * OFFSET_V:g} mV; pads held {1e3 * PAD_DROP:g} "
          "mV below VDD")
    print(f"# nominal devices: code {nominal['code']}, pads {nominal['r_p']:.3f} / {nominal['r_n']:.3f} ohm, "
          f"v(zq) - v(ref) {1e3 * d[0]:+.2f} mV at code 0, {1e3 * d[-1]:+.2f} at {CODES - 1}, "
          f"{1e3 * np.mean(np.diff(d)):.3f} mV a code")
    for (s, ext, off), r in sorted(results.items()):
        print(f"# seed {s}, external {ext:g} ohm, offset {1e3 * off:+g} mV: code {r['code']}, pads "
              f"{r['r_p']:.3f} / {r['r_n']:.3f} ohm ({100 * (r['r_p'] - TARGET_OHM) / TARGET_OHM:+.2f} / "
              f"{100 * (r['r_n'] - TARGET_OHM) / TARGET_OHM:+.2f}%), {r['words']} words")
    print(f"# worst: seed {where[0]}, external {where[1]:g} ohm, offset {1e3 * where[2]:+g} mV, pad {pad[-1]}")
    s_leg, s_ideal = s22(y_leg + 0), s22(y_ideal + 0)
    print(f"# |S22| of one pad (termination and 150 fF pad; the output pairs' drains come on top of both): "
          + ", ".join(f"{f / 1e9:g} GHz {20 * np.log10(abs(a)):.2f} dB with term_leg at code {nominal['code']}, "
                      f"{20 * np.log10(abs(b)):.2f} dB with an ideal {nominal['r_p']:.2f} ohm"
                      for f, a, b in zip(S22_FREQS, s_leg, s_ideal)))
    c_legs = (y_leg.imag - y_ideal.imag) / (2 * np.pi * np.array(S22_FREQS))
    wrong = 0
    for seed, (lo, hi, got) in decided.items():
        table = checks[seed]["table_v"]
        wrong += sum(a != b for a, b in zip(got, expected_decisions()))
        print(f"# comparator (termcal in transistors, {'nominal devices' if seed is None else f'seed {seed}'}): "
              f"codes {lo} / {hi} (v(zq) - v(ref) {1e3 * table[lo]:+.2f} / {1e3 * table[hi]:+.2f} mV at DC), "
              "decisions " + ", ".join(f"{which}{' swapped' if sw else ''} {v}" for (which, sw), v in zip(SCHEDULE, got))
              + f" against {expected_decisions()}")
    figures = {"resistance_error_pct": worst, "seeds": len(SEEDS), "comparator_decisions_wrong": wrong,
               "code_nominal": nominal["code"], "r_pad_nominal_ohm": nominal["r_pad"],
               "words_max": max(r["words"] for r in results.values())}
    for f, a, b, c in zip(S22_FREQS, s_leg, s_ideal, c_legs):
        figures[f"s22_db_{f / 1e9:g}ghz"] = 20 * np.log10(abs(a))
        figures[f"s22_ideal_db_{f / 1e9:g}ghz"] = 20 * np.log10(abs(b))
        figures[f"legs_c_ff_{f / 1e9:g}ghz"] = c * 1e15
    for name, value in figures.items():
        print(f"{name} = {round(float(value), 9):.6g}")
    print(f"term bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
