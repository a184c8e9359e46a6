"""Clock predriver bench: one clkpre, its ph/phb loaded by the gates of the lane's four cmlmux4, trim swept
over all 128 codes: delay step and range, ph/phb skew at the mux gates, edge rate."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from txslice import spice
from txslice.slice import FRAME, TRIM_BITS, TRIM_CENTRE, UI

T_REF = 80e-12               # the run starts 80 ps after a ph0 rising edge, phases already running
CLOCK_EDGE = 15e-12          # bench phase edges (0-100%), through 50 ohm
CENTRE = TRIM_CENTRE         # mission code: t6 high, others low
CODES = 2 ** TRIM_BITS
# the lane's four muxes (sizes 4, 2, 1, 1) in parallel on each ph/phb net, with the same data and no other
# load, are exactly one cmlmux4 of size 8
LOAD_SIZE = 8
MAX_STEP = 0.5e-12
# bench ph0 falls 20 ps in; the second falling edge, one cycle later, is measured: the first one, from the
# operating point, reads up to 3 ps long at slow top codes, and the off units' floating bottom plates take
# cycles to settle (the second edge lies within ~0.3 ps of the fifth, steps within ~0.05 ps)
PH0_FALL = FRAME / 2 - T_REF + FRAME
T_STOP = PH0_FALL + 170e-12
EVENTS = ("fall", "rise", "t90f", "t10f", "b10r", "b90r")


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def build_deck(corner, vdd):
    lines = ["* clkpre trim sweep", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["clkpre", "cmlmux4"]),
             "vsupply vdd 0 {vdd}"]
    for k in range(4):
        # 5 GHz squares through 50 ohm, already running: a phase high at the start begins on its falling edge
        rise, fall = (k * UI - T_REF) % FRAME, (k * UI + FRAME / 2 - T_REF) % FRAME
        first, start, end = (rise, 0, "{vdd}") if rise < fall else (fall, "{vdd}", 0)
        lines.append(f"vclk{k} ck{k}_src 0 pulse({start} {end} {first - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {FRAME / 2 - CLOCK_EDGE:.4e} {FRAME:.4e})")
        lines.append(f"rclk{k} ck{k}_src ck{k} 50")
        # phase 0 swept; phases 1-3 at the mission code, so the stacks round phase 0's devices switch as in the lane
        trim = " ".join(f"t{b}" for b in range(7)) if k == 0 else "0 0 0 0 0 0 vdd"
        lines.append(f"xclk{k} ck{k} {trim} ph{k} phb{k} vdd 0 clkpre")
    for b in range(7):
        lines.append(f"vt{b} t{b} 0 0")
    # static data 1, 0, 1, 0 on slots 0..3: each side's stacks conduct in two windows
    lines += ["vhi dhi 0 {vdd}", "vlo dlo 0 0",
              f"xmux dhi dlo dhi dlo dlo dhi dlo dhi ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 outp outn vdd 0 cmlmux4 "
              f"size={LOAD_SIZE}"]
    half, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
    lines.append(".control")
    for code in range(CODES):
        for b in range(7):
            lines.append(f"alter vt{b} dc={vdd if (code >> b) & 1 else 0}")
        lines += [f"tran {MAX_STEP:.3e} {T_STOP:.4e} 0 {MAX_STEP:.3e}",
                  # boundary edges: ph0 falls (window 0 closes) as phb0 rises (window 1 opens)
                  f"meas tran fall when v(ph0)={half} fall=2",
                  f"meas tran rise when v(phb0)={half} rise=2",
                  f"meas tran t90f when v(ph0)={hi} fall=2",
                  f"meas tran t10f when v(ph0)={lo} fall=2",
                  f"meas tran b10r when v(phb0)={lo} rise=2",
                  f"meas tran b90r when v(phb0)={hi} rise=2",
                  f"echo trimpoint {code} " + " ".join(f"$&{e}" for e in EVENTS)]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(log):
    """{code: {event: time}} from the trimpoint lines; a missing code or a garbled line raises."""
    points = {}
    for line in log.splitlines():
        if line.startswith("trimpoint"):
            f = line.split()
            if len(f) != 2 + len(EVENTS) or not re.fullmatch(r"\d+", f[1]):
                raise spice.SpiceError(f"garbled line: {line!r}")
            points[int(f[1])] = dict(zip(EVENTS, (float(x) for x in f[2:])))
    if sorted(points) != list(range(CODES)):
        raise spice.SpiceError(f"expected trim codes 0..{CODES - 1}, found {len(points)}")
    return points


def trim_figures(delay, centre=CENTRE):
    """Step max/min between adjacent codes and the smaller of the +/- range about the centre code, from
    the boundary-edge time per code (seconds, index = code)."""
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 1 or delay.size < 3 or not np.all(np.isfinite(delay)):
        raise ValueError("delay needs one finite value per code, at least 3 codes")
    if not 0 < centre < delay.size - 1:
        raise ValueError(f"centre code {centre} is not inside 1..{delay.size - 2}")
    steps = np.diff(delay)
    return {"step_max": float(steps.max()), "step_min": float(steps.min()),
            "range": float(min(delay[-1] - delay[centre], delay[centre] - delay[0]))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/clkpre" / args.corner)
    vdd = corner_vdd(args.corner)
    try:
        log = spice.run(build_deck(args.corner, vdd), workdir, "clkpre")
        points = parse_points(log)
        # the boundary sits between ph falling and phb rising: their mean is the trimmed edge
        boundary = [0.5 * (points[c]["fall"] + points[c]["rise"]) for c in range(CODES)]
        trim = trim_figures(boundary)
    except (spice.SpiceError, ValueError) as exc:
        print(f"clkpre: {exc}", file=sys.stderr)
        return 1
    skews = [points[c]["rise"] - points[c]["fall"] for c in range(CODES)]
    worst_skew = max(skews, key=abs)
    # boundary edges only: ph rising and phb falling happen while the window they feed is shut
    edges = [max(p["t10f"] - p["t90f"], p["b90r"] - p["b10r"]) for p in points.values()]
    centre = points[CENTRE]
    figures = {
        "trim_step_max_ps": 1e12 * trim["step_max"],
        "trim_step_min_ps": 1e12 * trim["step_min"],
        "trim_range_ps": 1e12 * trim["range"],
        "ph_phb_skew_ps": 1e12 * worst_skew,    # phb rise minus ph fall, largest over codes; + = gap
        "predriver_edge_ps": 1e12 * max(edges),
        "predriver_delay_ps": 1e12 * (0.5 * (centre["fall"] + centre["rise"]) - PH0_FALL),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
