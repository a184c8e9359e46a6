"""DAC bench: main (unit 2, 6 bits) and side (unit 1, 5 bits) idac current against code, tail held at 0.15-0.5 V,
nominal and over fixed mismatch seeds (delvtrand per device instance, the specification's 10 mV sigma)."""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txslice import mismatch, spice  # noqa: E402
from txslice.slice import IREF, LSB, BITS_OF, dac_code_nets, dac_unit  # noqa: E402

TAIL_VOLTS = (0.15, 0.3, 0.5)
MIN_CODE = 4          # nominal error from here up: below it an LSB of leakage is a large fraction, not a gain error
SEEDS = tuple(range(1, 21))
REG_LIMIT = 25e-3     # |x - xref| past this at a code >= 1: the regulation loop has lost (nominal: within ~2 mV)
REG_REF = "xref"      # the reference stack's drain, which the OTA holds the mirror drains x at
RAIL_MARGIN = 30e-3   # cascode gate within this of a rail: the OTA has run out of range
DACS = (("main", dac_unit("main"), BITS_OF["main"], LSB["main"]),
        ("side", dac_unit("pre"), BITS_OF["pre"], LSB["pre"]))   # pre and post2 are alike; post1 is main's unit
COLUMNS = ["code", "i_main", "i_side", "dx_main", "dx_side", "gcas_main", "gcas_side"]


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def point_list():
    """Every (tail volts, code) the bench measures, in its order."""
    return [(vt, code) for vt in TAIL_VOLTS for code in range(64)]


def dump_name(vt, code):
    return f"nodes_{round(vt * 1000)}_{code}.txt"


def build_deck(corner, vdd, table, points=None, nodeset=None, dump=False):
    """Both DACs on one tail source; codes from a stepped bench voltage, a fresh operating point for each
    code and tail (a DC sweep's continuation loses the regulation loop at some codes), one log line a point.
    points: only these (tail, code); nodeset: {node: volts} starting the operating point; dump: every node's
    voltage after each point into dump_name(tail, code)."""
    lines = ["* idac against code and tail voltage", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["idac"]),
             "vsup vdd 0 {vdd}",
             "vtail tail 0 0.3"]
    for b in range(6):
        lines.append(f"vcode{b} code{b} 0 0")     # bench code level of bit b, at vdd or 0 (static per point)
        lines.append(f"vcodeb{b} codeb{b} 0 0")   # and its complement
    for name, unit, bits, _ in DACS:
        cbits = dac_code_nets("code", bits, high="vdd", low="0")
        lines += [f"iref_{name} vdd ref_{name} {IREF}",       # bench reference current, one per DAC as in the lane
                  f"vam_{name} tail t_{name} 0",
                  f"x{name} ref_{name} {cbits} t_{name} vdd 0 idac unit={unit}"]
    values = ["i(vam_main)", "i(vam_side)", f"v(xmain.x)-v(xmain.{REG_REF})", f"v(xside.x)-v(xside.{REG_REF})",
              "v(xmain.gcas)", "v(xside.gcas)"]
    # 1 Gohm from every node to ground, as the driver bench's DC decks: without it Newton ran to NaN from zero at
    # tt (0.3 V, code 49) through gmin and source stepping, and KLU alone lost eight points at slow; with it all
    # 192 points solve at every corner, within 0.02% of the current at every code >= 1 where both solve (slow,
    # slow_lowr, fast; doc/design_notes.rst)
    lines.append(".options rshunt=1e9")
    lines += spice.nodeset_lines(nodeset or {})
    lines.append(".control")
    for vt, code in point_list() if points is None else points:
        lines.append(f"alter vtail dc={vt}")
        lines += [f"alter vcode{b} dc={vdd if code >> b & 1 else 0}" for b in range(6)]
        lines += [f"alter vcodeb{b} dc={0 if code >> b & 1 else vdd}" for b in range(6)] + ["op"]
        lets = [f"let p{k} = {v}" for k, v in enumerate(values)]
        lines += lets + [f"echo {table} {vt} {code} " + " ".join(f"$&p{k}" for k in range(len(values)))]
        if dump:
            lines += ["set width=1000", f"print all > {dump_name(vt, code)}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_decks(corner, vdd, seed, guesses):
    """The seed's decks, one a point of point_list(), each from that point's nominal solution (guesses). The
    mismatch pass runs once a seed, on the circuit alone: a point's .nodeset and control lines pass it unchanged,
    so each deck is the one mismatch.apply gives for that point (~0.3 s a point saved at ~3,000 devices)."""
    table = f"seed{seed}"
    bare, _ = mismatch.apply(build_deck(corner, vdd, table, []), seed)
    circuit = bare[:bare.index("\n.control\n") + 1]
    for pt in point_list():
        deck = build_deck(corner, vdd, table, [pt], guesses[pt])
        start = min(i for i in (deck.find("\n.nodeset "), deck.find("\n.control\n")) if i >= 0) + 1
        yield circuit + deck[start:]


def read_points(log, table):
    """{(tail_v, code): {column: value}} from the deck's log lines; a short, garbled or missing table raises."""
    points = {}
    for line in log.splitlines():
        f = line.split()
        if not f or f[0] != table:
            continue
        try:
            if len(f) != 3 + len(COLUMNS) - 1:
                raise ValueError("wrong field count")
            vals = [float(x) for x in f[3:]]
            if not all(np.isfinite(vals)):
                raise ValueError("not finite")
            points[(float(f[1]), int(f[2]))] = dict(zip(COLUMNS[1:], vals))
        except ValueError as exc:
            raise spice.SpiceError(f"garbled line {line!r}: {exc}") from exc
    if len(points) != 64 * len(TAIL_VOLTS):
        raise spice.SpiceError(f"{table}: expected {64 * len(TAIL_VOLTS)} DAC points, found {len(points)}")
    return points


def figures(points):
    """Nominal figures: worst error from MIN_CODE up, tail sensitivity at main 60, main at 60, monotonic."""
    worst_err = 0.0
    monotonic = 1
    for name, _, bits, lsb in DACS:
        for vt in TAIL_VOLTS:
            prev = None
            for code in range(2 ** bits):
                i = points[(vt, code)][f"i_{name}"]
                if code >= MIN_CODE:
                    worst_err = max(worst_err, abs(i - code * lsb) / (code * lsb))
                if prev is not None and i <= prev:
                    monotonic = 0
                prev = i
    main_60 = [points[(vt, 60)]["i_main"] for vt in TAIL_VOLTS]
    return {"dac_max_error_pct": 100 * worst_err,
            "dac_tail_sensitivity_pct": 100 * (max(main_60) - min(main_60)) / (60 * LSB["main"]),
            "dac_main_ma": 1e3 * points[(TAIL_VOLTS[1], 60)]["i_main"],
            "dac_monotonic": monotonic}


def seed_figures(point_sets, vdd):
    """Over {seed: points}: worst error against nominal at every code >= 1, smallest step, lost regulation."""
    if not point_sets:
        raise spice.SpiceError("no seed ran")
    worst = (0.0, None, None)         # (error, seed, where)
    step_min = (np.inf, None, None)   # in LSB
    lost, code60 = [], []
    for seed, points in sorted(point_sets.items()):
        seed_lost = False
        for name, _, bits, lsb in DACS:
            for vt in TAIL_VOLTS:
                prev = None
                for code in range(2 ** bits):
                    p = points[(vt, code)]
                    i = p[f"i_{name}"]
                    if code >= 1:
                        err = i / (code * lsb) - 1
                        if abs(err) > abs(worst[0]):
                            worst = (err, seed, f"{name} code {code} tail {vt}")
                        gcas = p[f"gcas_{name}"]
                        if abs(p[f"dx_{name}"]) > REG_LIMIT or not RAIL_MARGIN < gcas < vdd - RAIL_MARGIN:
                            seed_lost = True
                    if prev is not None and (i - prev) / lsb < step_min[0]:
                        step_min = ((i - prev) / lsb, seed, f"{name} code {code - 1}->{code} tail {vt}")
                    prev = i
        code60.append(points[(TAIL_VOLTS[1], 60)]["i_main"] / (60 * LSB["main"]) - 1)
        if seed_lost:
            lost.append(seed)
    return {"dac_seeds": len(point_sets),
            "dac_seed_sigma_mv": 1e3 * mismatch.SIGMA,
            "dac_seed_error_worst_pct": 100 * worst[0],
            "dac_seed_error_worst_abs_pct": 100 * abs(worst[0]),
            "dac_seed_error_worst_seed": worst[1],
            "dac_seed_main60_sd_pct": 100 * float(np.std(code60)),
            "dac_seed_step_min_lsb": step_min[0],
            "dac_seed_monotonic": int(step_min[0] > 0),
            "dac_seed_lost_regulation": len(lost)}, {"worst_at": worst[2], "step_at": step_min[2], "lost": lost}


def run_seed(corner, vdd, seed, guesses, workdir):
    """One seed's points, each deck in the seed's own folder: (points, None), or (None, why) if a run failed."""
    logs = []
    try:
        for k, text in enumerate(seed_decks(corner, vdd, seed, guesses)):
            logs.append(spice.run(text, workdir / f"seed{seed}", f"dac_seed{seed}_{k}"))
        return read_points("\n".join(logs), f"seed{seed}"), None
    except (spice.SpiceError, mismatch.MismatchError) as exc:
        return None, str(exc)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the fixed seeds")
    parser.add_argument("--table", action="store_true", help="also print every nominal point")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run side by side, one ngspice thread each")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/dac" / args.corner)
    vdd = corner_vdd(args.corner)
    try:
        for stale in workdir.glob("nodes_*.txt"):      # a dump is read only from this run
            stale.unlink()
        deck = build_deck(args.corner, vdd, "nominal", dump=True)
        points = read_points(spice.run(deck, workdir, "dac"), "nominal")
        fig = figures(points)
        # each seeded point starts from the nominal solution of that point, one deck a point: from zero an
        # operating point takes ~500 Newton iterations and some seeds' loops did not converge (driver bench, the
        # same loop); the answer is still the seeded circuit's own operating point
        guesses = {pt: spice.read_nodes(workdir / dump_name(*pt)) for pt in point_list()}
        point_sets, failed = {}, {}
        seeds = SEEDS[:args.seeds]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            runs = pool.map(run_seed, [args.corner] * len(seeds), [vdd] * len(seeds), seeds,
                            [guesses] * len(seeds), [workdir] * len(seeds))
            for seed, (points_or_none, why) in zip(seeds, runs):
                if points_or_none is None:
                    failed[seed] = why      # counted and printed: the bench then fails
                else:
                    point_sets[seed] = points_or_none
        seed_fig, where = seed_figures(point_sets, vdd)
        seed_fig["dac_seed_runs_failed"] = len(failed)
        fig.update(seed_fig)
    except (spice.SpiceError, mismatch.MismatchError) as exc:
        print(f"dac: {exc}", file=sys.stderr)
        return 1
    if args.table:
        for (vt, code), p in sorted(points.items()):
            print(f"# {vt:.3f} {code:2d} {1e3 * p['i_main']:8.4f} {1e3 * p['i_side']:8.4f}")
    print(f"# seeds {SEEDS[0]}..{SEEDS[args.seeds - 1]}, delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) per device instance; "
          f"worst error at {where['worst_at']}, smallest step at {where['step_at']}, lost regulation: {where['lost']}")
    for seed, why in failed.items():
        print(f"# seed {seed} did not run to its end: {why}")
    for name, value in fig.items():
        print(f"{name} = {value:.4g}")
    if failed:
        print(f"dac: {len(failed)} seed runs failed; the figures above cover the others only", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
