"""DAC bench: main (idac, unit 2, 6 bits) and side (idac5, unit 1, 5 bits) current against code, tail held at 0.15-0.5 V,
nominal and over fixed mismatch seeds (delvtrand per device instance, the specification's 10 mV sigma); and the
regulation loop's phase margin (.ac, loop broken at the OTA's input gates) of main, post1 and side at every code."""
import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from txslice import measure, mismatch, spice
from txslice.slice import IREF, LSB, BITS_OF, dac_cell, dac_code_nets, dac_unit

TAIL_VOLTS = (0.15, 0.3, 0.5)
MIN_CODE = 4          # nominal error from here up: below it an LSB of leakage is a large fraction, not a gain error
SEEDS = tuple(range(1, 21))
REG_LIMIT = 25e-3     # |x - xref| past this at a code >= 1: the regulation loop has lost (nominal: within ~2 mV)
REG_REF = "xref"      # the reference stack's drain, which the OTA holds the mirror drains x at
RAIL_MARGIN = 30e-3   # cascode gate within this of a rail: the OTA has run out of range
DACS = (("main", dac_unit("main"), BITS_OF["main"], LSB["main"]),
        ("side", dac_unit("pre"), BITS_OF["pre"], LSB["pre"]))   # pre and post2 are alike; post1 is main's unit
COLUMNS = ["code", "i_main", "i_side", "dx_main", "dx_side", "gcas_main", "gcas_side"]
CELL = {6: "idac", 5: "idac5"}
# the regulation loop: post1 is idac5 at main's unit, so its loop differs from both
LOOP_DACS = (("main", dac_cell("main"), dac_unit("main"), BITS_OF["main"]),
             ("post1", dac_cell("post1"), dac_unit("post1"), BITS_OF["post1"]),
             ("side", dac_cell("pre"), dac_unit("pre"), BITS_OF["pre"]))
LOOP_FREQ = (1e3, 1e10, 20)    # Hz: .ac from, to, points a decade
PM_MIN = 45.0                  # deg, the loop's phase margin aimed at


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
        cbits = dac_code_nets("code", bits)
        lines += [f"iref_{name} vdd ref_{name} {IREF}",       # bench reference current, one per DAC as in the lane
                  f"vam_{name} tail t_{name} 0",
                  f"x{name} ref_{name} {cbits} t_{name} vdd 0 {CELL[bits]} unit={unit}"]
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


def unsolved_points(log, table):
    """(tail, code) of each point whose table line carries no values: ngspice found no operating point there, and
    a failed op leaves no vectors for the echo to print."""
    return [(float(f[1]), int(f[2])) for f in map(str.split, log.splitlines()) if len(f) == 3 and f[0] == table]


def retry_start(pt, unsolved):
    """The point a failed point starts again from: the neighbouring code at the same tail that solved, the one
    below first; None if neither did."""
    vt, code = pt
    for c in (code - 1, code + 1):
        if 0 <= c < 64 and (vt, c) not in unsolved:
            return (vt, c)
    return None


def run_nominal(corner, vdd, workdir):
    """The nominal points, and {point: neighbour} of those that had no operating point from zero. Every point
    runs from zero in one deck; if some find no operating point and nothing else fails, each of them runs again
    in its own deck from its neighbour's solution, and the rest once more in one deck that must run clean."""
    # at fast Sparse from zero found no operating point at (0.3 V, code 10), "timestep too small, trouble with node
    # ref_main" after gmin and source stepping and the transient op, while the other 191 points solved; from code
    # 9's solution (or under KLU) it solves at 1.0001 mA. A corner whose points all solve runs as before.
    first_log = workdir / "dac.log"
    first_log.unlink(missing_ok=True)
    try:
        return read_points(spice.run(build_deck(corner, vdd, "nominal", dump=True), workdir, "dac"), "nominal"), {}
    except spice.SpiceError:
        log = first_log.read_text() if first_log.is_file() else ""
        unsolved = unsolved_points(log, "nominal")
        starts = {pt: retry_start(pt, unsolved) for pt in unsolved}
        if "DONE" not in log or not unsolved or None in starts.values():
            raise
    rest = [pt for pt in point_list() if pt not in starts]
    logs = [spice.run(build_deck(corner, vdd, "nominal", rest, dump=True), workdir, "dac_rest")]
    for (vt, code), start in starts.items():
        start_nodes = spice.read_nodes(workdir / dump_name(*start))
        deck = build_deck(corner, vdd, "nominal", [(vt, code)], start_nodes, dump=True)
        logs.append(spice.run(deck, workdir, f"dac_retry_{round(vt * 1000)}_{code}"))
    return read_points("\n".join(logs), "nominal"), starts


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


def loop_cell(netlist, cell):
    """The cell's subcircuit as <cell>_loop with one more pin, inj: the OTA's input gates (the two devices whose
    gate is the mirror drain x) moved to a node xota that a 1 MH inductor ties to x at DC (the operating point
    holds) and a 1 F capacitor drives from inj above ~1 mHz. The gates draw no current, so the break leaves the
    loop's impedances but those gates' ~3 fF on x. A cell without exactly two such gates raises."""
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)^\.ends\b[^\n]*", netlist)
    if not m:
        raise spice.SpiceError(f"no subcircuit {cell} in the netlist")
    lines = m.group(0).splitlines()
    head = lines[0].split()
    if "params:" not in head:
        raise spice.SpiceError(f"{cell}: no params on its .subckt line")
    at = head.index("params:")
    head = [".subckt", f"{cell}_loop"] + head[2:at] + ["inj"] + head[at:]      # inj last, after vss
    body, moved = [], 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("npx_") and len(words) > 2 and words[2] == "x":
            words[2] = "xota"
            line, moved = " ".join(words), moved + 1
        body.append(line)
    if moved != 2:
        raise spice.SpiceError(f"{cell}: found {moved} OTA input gates on x, expected 2")
    return "\n".join([" ".join(head)] + body + ["Lbreak x xota 1e6", "Cinject xota inj 1", f".ends {cell}_loop"]) + "\n"


LOOP_START = (0.3, 32)    # (tail, code) whose operating point starts every point of the loop deck


def loop_deck(corner, vdd, wrfile, points=None, nodeset=None, dump=None):
    """Each LOOP_DACS cell broken as loop_cell says, on its own tail source, with 1 V ac on inj; the loop gain
    T = -v(x) / v(xota) of each into wrfile_<tail mV>_<code>.txt (real, imaginary) for every (tail, code >= 1).
    nodeset: {node: volts} starting each operating point; dump: a file name, and the deck is instead the
    operating point of LOOP_START alone with every node's voltage written there."""
    netlist = spice._inline_cell_includes(spice.cells(["idac"]))
    lines = ["* idac regulation loop gain", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             *[loop_cell(netlist, cell) for cell in sorted({c for _, c, _, _ in LOOP_DACS})],
             "vsup vdd 0 {vdd}", "vtail tail 0 0.3"]
    for b in range(6):
        lines += [f"vcode{b} code{b} 0 0", f"vcodeb{b} codeb{b} 0 0"]
    vectors = []
    for name, cell, unit, bits in LOOP_DACS:
        lines += [f"iref_{name} vdd ref_{name} {IREF}", f"vinj_{name} inj_{name} 0 0 ac 1",
                  f"x{name} ref_{name} {dac_code_nets('code', bits)} tail vdd 0 inj_{name} {cell}_loop unit={unit}"]
        vectors += [f"t{name}_re", f"t{name}_im"]
    # rshunt as the DC deck; from zero the op failed at fast (0.5 V, code 63) after gmin and source stepping, so
    # every point starts from LOOP_START's solution (the OTA's and bias nodes move little with code and tail)
    lines.append(".options rshunt=1e9")
    lines += spice.nodeset_lines(nodeset or {})
    lines.append(".control")
    if dump:
        points = [LOOP_START]
    for vt, code in [(vt, c) for vt in TAIL_VOLTS for c in range(1, 64)] if points is None else points:
        lines.append(f"alter vtail dc={vt}")
        lines += [f"alter vcode{b} dc={vdd if code >> b & 1 else 0}" for b in range(6)]
        lines += [f"alter vcodeb{b} dc={0 if code >> b & 1 else vdd}" for b in range(6)]
        if dump:
            lines += ["op", "set width=1000", f"print all > {dump}"]
            break
        lines.append(f"ac dec {LOOP_FREQ[2]} {LOOP_FREQ[0]:g} {LOOP_FREQ[1]:g}")
        for name, *_ in LOOP_DACS:
            lines += [f"let t{name} = -v(x{name}.x) / v(x{name}.xota)",
                      f"let t{name}_re = real(t{name})", f"let t{name}_im = imag(t{name})"]
        lines.append(spice.wrdata_lines(f"{wrfile}_{round(vt * 1000)}_{code}.txt", vectors).rstrip())
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def loop_figures(read):
    """Worst phase margin of each LOOP_DACS cell over the tails and its codes (5-bit cells: codes 1-31), from
    read(tail, code) -> (freq, {vector: values}); also the worst over all and the point it lies at."""
    fig, where = {}, {}
    for name, _, _, bits in LOOP_DACS:
        worst = (np.inf, None, None)
        for vt in TAIL_VOLTS:
            for code in range(1, 2 ** bits):
                freq, cols = read(vt, code)
                pm, fc = measure.phase_margin(freq, cols[f"t{name}_re"] + 1j * cols[f"t{name}_im"])
                if pm < worst[0]:
                    worst = (pm, fc, f"code {code} tail {vt}")
        fig[f"dac_loop_pm_{name}_deg"] = worst[0]
        fig[f"dac_loop_fc_{name}_mhz"] = worst[1] / 1e6
        where[name] = worst[2]
    fig["dac_loop_pm_min_deg"] = min(fig[f"dac_loop_pm_{n}_deg"] for n, *_ in LOOP_DACS)
    fig["dac_loop_pm_below_min"] = int(fig["dac_loop_pm_min_deg"] < PM_MIN)
    return fig, where


def run_loop(corner, vdd, workdir):
    deck, _ = loop_deck(corner, vdd, "loop", dump="loop_nodes.txt")
    spice.run(deck, workdir, "dac_loop_start")
    deck, vectors = loop_deck(corner, vdd, "loop", nodeset=spice.read_nodes(workdir / "loop_nodes.txt"))
    spice.run(deck, workdir, "dac_loop")
    return loop_figures(lambda vt, code: spice.read_wrdata(workdir / f"loop_{round(vt * 1000)}_{code}.txt", vectors))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the fixed seeds")
    parser.add_argument("--table", action="store_true", help="also print every nominal point")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run side by side, one ngspice thread each")
    parser.add_argument("--loop-only", action="store_true", help="the regulation loop's phase margin alone")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/dac" / args.corner)
    vdd = corner_vdd(args.corner)
    try:
        for stale in list(workdir.glob("nodes_*.txt")) + list(workdir.glob("loop_*.txt")):   # read from this run alone
            stale.unlink()
        loop_fig, loop_where = run_loop(args.corner, vdd, workdir)
        if args.loop_only:
            print("# loop broken at the OTA's input gates (1 MH to x, 1 F from 1 V ac); worst margin at "
                  + ", ".join(f"{n} {w}" for n, w in loop_where.items()))
            for name, value in loop_fig.items():
                print(f"{name} = {value:.4g}")
            return 0
        for stale in workdir.glob("nodes_*.txt"):      # a dump is read only from this run
            stale.unlink()
        points, retried = run_nominal(args.corner, vdd, workdir)
        fig = figures(points)
        fig["dac_nominal_retried"] = len(retried)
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
        fig.update(loop_fig)
    except (spice.SpiceError, mismatch.MismatchError, measure.MeasureError) as exc:
        print(f"dac: {exc}", file=sys.stderr)
        return 1
    if args.table:
        for (vt, code), p in sorted(points.items()):
            print(f"# {vt:.3f} {code:2d} {1e3 * p['i_main']:8.4f} {1e3 * p['i_side']:8.4f}")
    print(f"# seeds {SEEDS[0]}..{SEEDS[args.seeds - 1]}, delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) per device instance; "
          f"worst error at {where['worst_at']}, smallest step at {where['step_at']}, lost regulation: {where['lost']}")
    print("# loop broken at the OTA's input gates; worst phase margin at " + ", ".join(f"{n} {w}" for n, w in loop_where.items()))
    if retried:
        print("# nominal points with no operating point from zero, solved from the neighbouring code's solution: "
              + ", ".join(f"tail {vt} code {code} (from code {start[1]})" for (vt, code), start in retried.items()))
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
