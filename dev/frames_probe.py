"""Development run: calibration frames through the trim bench's transistor path (clkpre, main-tap mux, outsw,
idac, the pads' terminations, pads), each pattern's whole-cycle pad average against the UIs from the pad
crossings."""
import argparse
import json
import os
from pathlib import Path

import numpy as np

from benches import termcal_run, trim
from txslice import measure, spice, stimulus
from txslice.slice import FRAME, UI

CYCLES = 8          # repeats of a pattern's cycle a segment
AVERAGED = 4        # last cycles averaged


def spec_frames(k, inverted):
    """Interval k: slot k alone high, then slot k+1 alone low (slot 0 first); inverted: complements."""
    a = [int(s == k) for s in range(4)]
    b = [int(s != (k + 1) % 4) for s in range(4)]
    if inverted:
        a, b = [1 - x for x in a], [1 - x for x in b]
    return [a, b]


def patterns():
    out = {}
    for k in range(4):
        for inv in (0, 1):
            out[f"spec k{k} {'inv' if inv else 'nor'}"] = spec_frames(k, inv)
    for name, bits in (("1100", [1, 1, 0, 0]), ("0011", [0, 0, 1, 1]), ("0110", [0, 1, 1, 0]),
                       ("1001", [1, 0, 0, 1]), ("1010", [1, 0, 1, 0]), ("0101", [0, 1, 0, 1])):
        out[name] = [bits, bits]
    return out


def build(corner, vdd, offsets, codes, delay, wrfile, term_code):
    plan = []                       # (segment name, frame bits)
    for name, cycle in patterns().items():
        for _ in range(CYCLES):
            plan += [(name, f) for f in cycle]
    plan = [("warm", [1, 0, 1, 0])] * 2 + plan
    t_stop = trim.rise_time(3, offsets) + len(plan) * FRAME
    trims = trim.code_sources([codes] * len(plan), offsets, vdd)
    data = []
    for k in range(4):
        levels = np.array([vdd * f[k] for _, f in plan])
        first = trim.rise_time(k, offsets) + FRAME / 2 + delay + trim.DATA_AFTER - FRAME
        data.append((stimulus.source_pwl(stimulus.pwl_points(levels, first, FRAME, trim.BENCH_EDGE)),
                     stimulus.source_pwl(stimulus.pwl_points(vdd - levels, first, FRAME, trim.BENCH_EDGE))))
    lines = trim.bench_lines(corner, vdd, offsets, t_stop, trims, data, term_code)
    return "\n".join(lines + trim.control_lines(t_stop, wrfile, trim.WAVES_CHECK)) + "\n", plan


def analyse(t, w, vdd, plan, offsets, delay):
    vpad = w["v(padp)-v(padn)"]
    ck0 = measure.crossings(t, w["v(ck0)"], vdd / 2, "fall")
    # slot 0 of frame n ends at ck0's n-th fall plus the predriver, mux and outsw delays (lat); whole cycles of
    # a periodic pattern average the same wherever they start, so lat need only keep them inside the segment
    lat = delay + 20e-12
    out = {}
    names = [n for n, _ in plan]
    for name in dict.fromkeys(names):
        if name == "warm":
            continue
        idx = [i for i, n in enumerate(names) if n == name]
        first, last = idx[0], idx[-1]
        n_frames = 2 * AVERAGED
        t0 = ck0[last - n_frames + 1] + lat - UI                # slot 0 of that frame begins one UI before b0
        t1 = t0 + n_frames * FRAME
        sel = (t >= t0) & (t <= t1)
        area = np.trapezoid(vpad[sel], t[sel])
        out[name] = {"avg_mv": 1e3 * area / (t1 - t0)}
        if name in ("1010", "0101"):
            both = np.sort(np.concatenate([measure.crossings(t, vpad, 0.0, "rise"),
                                           measure.crossings(t, vpad, 0.0, "fall")]))
            b = both[(both > t0) & (both < t1)]
            out[name]["ui_ps"] = np.round(1e12 * np.diff(b), 2).tolist()
            out[name]["vpp_mv"] = 1e3 * (vpad[sel].max() - vpad[sel].min())
    return out


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--seed", type=int, default=0)
    p.add_argument("--offsets", default="0,0,0,0", help="ps of ph0..ph3")
    p.add_argument("--codes", default="64,64,64,64")
    p.add_argument("--delay", type=float, default=85.0)
    p.add_argument("--out", default="build/frames_probe")
    p.add_argument("--term-code", type=int, help="the pads' terminations at this code, not the seed's calibration")
    a = p.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    vdd = float(spice.corners()[a.corner]["vdd"])
    offsets = tuple(float(x) * 1e-12 for x in a.offsets.split(","))
    codes = [int(c) for c in a.codes.split(",")]
    workdir = Path(a.out) / f"{a.corner}_s{a.seed}"
    term_code = a.term_code
    if term_code is None:
        term_code = termcal_run.calibrated(workdir / "termcal", a.seed or None)["code"]
    deck, plan = build(a.corner, vdd, offsets, codes, a.delay * 1e-12, "frames.dat", term_code)
    if a.seed:
        t, w = trim.simulate(deck, a.seed, workdir, "frames", trim.WAVES_CHECK, trim.CHECK_NOMINAL)
    else:
        spice.run(deck, workdir, "frames")
        t, w = spice.read_wrdata(workdir / "frames.dat", trim.WAVES_CHECK)
    res = analyse(t, w, vdd, plan, offsets, a.delay * 1e-12)
    np.savez(workdir / "wave.npz", t=t, v=w["v(padp)-v(padn)"], ck0=w["v(ck0)"])
    for name, r in res.items():
        print(name, json.dumps(r))
    for k in range(4):
        n, i = res[f"spec k{k} nor"]["avg_mv"], res[f"spec k{k} inv"]["avg_mv"]
        print(f"interval {k}: normal {n:+.3f} inverted {i:+.3f} (n-i)/2 {(n - i) / 2:+.3f} mV (n+i)/2 {(n + i) / 2:+.3f}")
    print("cpu", spice.cpu_seconds())


if __name__ == "__main__":
    main()
