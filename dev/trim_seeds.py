"""Trim characterisation alone (benches/trim.py sweep deck) for a few seeds at one corner: range, steps and each
seed's predriver offsets, optionally on a trial clkpre netlist in place of circuits/clkpre.sp. Seed 0 = nominal."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import trim
from txslice import measure, spice
from txslice.slice import TRIM_CENTRE


def run_seed(corner, vdd, seed, workdir, cell):
    deck = trim.sweep_deck(corner, vdd, "sweep.dat")
    if cell:
        deck = deck.replace(f'{spice.ROOT}/circuits/clkpre.sp', str(Path(cell).resolve()))
    if seed == 0:
        spice.run(deck, workdir, "sweep")
        t, w = spice.read_wrdata(Path(workdir) / "sweep.dat", trim.WAVES_SWEEP)
    else:
        t, w = trim.simulate(deck, seed, workdir, "sweep", trim.WAVES_SWEEP, seed_names=trim.SWEEP_SEED_NAMES)
    tables = trim.sweep_tables(t, w, vdd)
    # ph0's falling-edge 20-80% at code 64 (last read frame of 64): the output edge the muxes see
    return tables, t, w


def edge_at(t, w, vdd, plan_frame):
    ph = w["v(ph0)"]
    f80 = measure.crossings(t, ph, 0.8 * vdd, "fall")
    f20 = measure.crossings(t, ph, 0.2 * vdd, "fall")
    n = min(len(f80), len(f20))
    return f20[plan_frame] - f80[plan_frame] if plan_frame < n else float("nan")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--seeds", type=int, nargs="+", default=[0])
    parser.add_argument("--cell", default="")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--max-step", type=float, default=0.0)
    parser.add_argument("--held-every", type=int, default=0)
    args = parser.parse_args()
    if args.held_every:
        trim.HELD_EVERY = args.held_every  # hold more codes two frames: settling against the circuit
    if args.max_step:
        trim.MAX_STEP = args.max_step  # a finer time step to tell numerical error from the circuit
    vdd = trim.corner_vdd(args.corner)
    root = spice.ROOT / "build/dev_trim" / args.tag / args.corner
    plan = trim.sweep_plan()
    frame64 = [n for n, (c, r) in enumerate(plan) if r and c == TRIM_CENTRE][0]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {s: pool.submit(run_seed, args.corner, vdd, s, root / f"seed{s}", args.cell) for s in args.seeds}
        worst = {"range": 1.0, "step_max": 0.0, "step_min": 1.0}
        for s, job in jobs.items():
            tables, t, w = job.result()
            f = trim.table_figures(tables)
            offs = trim.model_clock_errors((0.0,) * 4, tables)
            steps = np.diff(tables, axis=1)
            kmax = np.unravel_index(np.argmax(steps), steps.shape)
            kmin = np.unravel_index(np.argmin(steps), steps.shape)
            up = tables[:, -1] - tables[:, TRIM_CENTRE]
            down = tables[:, TRIM_CENTRE] - tables[:, 0]
            np.save(root / f"seed{s}" / "tables.npy", tables)
            print(f"seed {s}: range {1e12 * f['range']:.3f} step_max {1e12 * f['step_max']:.3f} "
                  f"(ph{kmax[0]} {kmax[1]}->{kmax[1] + 1}) step_min {1e12 * f['step_min']:.3f} "
                  f"(ph{kmin[0]} {kmin[1]}->{kmin[1] + 1}) mean {1e12 * np.mean(steps):.3f}")
            print(f"  up {' '.join(f'{1e12 * x:.2f}' for x in up)} down {' '.join(f'{1e12 * x:.2f}' for x in down)}"
                  f" delay64 {' '.join(f'{1e12 * x:.2f}' for x in tables[:, TRIM_CENTRE])}"
                  f" offsets {' '.join(f'{1e12 * x:+.2f}' for x in offs)} edge64 {1e12 * edge_at(t, w, vdd, frame64 + 2):.2f}")
            worst = {"range": min(worst["range"], f["range"]), "step_max": max(worst["step_max"], f["step_max"]),
                     "step_min": min(worst["step_min"], f["step_min"])}
            print(f"  need range >= 10 + {1e12 * np.max(np.abs(offs)):.2f} + 0.5 = {10.5 + 1e12 * np.max(np.abs(offs)):.2f}")
    print(f"worst {args.corner}: range {1e12 * worst['range']:.3f} step_max {1e12 * worst['step_max']:.3f} "
          f"step_min {1e12 * worst['step_min']:.3f}")


if __name__ == "__main__":
    sys.exit(main())
