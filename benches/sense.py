"""Sense bench: the phase-trim sense path (rcavg, azpre, strongarm) at the pads. Pad-referred offset after
auto-zero over fixed mismatch seeds, found by a slow up and down ramp of the pad differential; its drift over
the longest trim; the averaged pad voltage per ps of interval difference for the calibration pattern."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txslice import mismatch, spice  # noqa: E402
from txslice.slice import FRAME, UI  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)       # delvtrand per device instance, mismatch.SIGMA
PAD_R = 25                    # each pad: 50 ohm termination beside the line's 50 ohm
PAD_C = 150e-15               # pad + ESD, each pad (bench load, unscaled)
LOGIC_R = 200                 # the logic's outputs (en, az, swap, clk_cmp): CMOS through 200 ohm, 30 ps edges
LOGIC_EDGE = 30e-12
V_PPD = 0.3                   # main tap alone: 6 mA into 25 ohm per pad
AZ_END = 2e-9                 # the operating point is auto-zeroed already (az high); the release takes ~4-6 ns
RAMP_START = 8e-9
RAMP_SPAN = 3e-3              # the ramp runs -3 .. +3 .. -3 mV at the pads
RAMP_RATE = 0.3e-3 / 1e-9     # V/s: 0.3 mV a decision at 1 GHz; the up/down mean is within 0.15 mV
CLK_PERIOD = 1e-9             # the bench clocks the comparator at 1 GHz (the logic at 1/6 GHz): less precharge time
CLK_HIGH = 0.4e-9
SAMPLE_AFTER = 0.8e-9         # cmp_out read 0.8 ns after each rising clock edge
GAIN_SPAN = 2e-9              # stage gains over the 2 ns before the flip: 0.6 mV, every stage still linear
HOLD = 30e-6                  # longest trim: 6 sweeps x 3 phases x 4 searches x 8 steps x 50 words, ~29 us
# ngspice's Newton fails at 20-50 ps steps at the crossbar's release and the latch's regeneration (trap or
# gear, KLU or Sparse, rshunt, trtol 1: all tried at fast); at 10 ps 1 run in 10 fails, at 5 ps none in 10, so a
# seed whose run fails is run again at 5 ps
MAX_STEP = 10e-12
RETRY_STEP = 5e-12
OPTIONS = ".option klu"
PATTERN_DELTA = 1e-12         # interval k longer, k+1 shorter by this: UI_k - UI_k+1 = 2 ps
PATTERN_EDGE = 15e-12
PATTERN_CYCLES = 70           # two-frame cycles of 400 ps: 28 ns, the last 6 ns (15 cycles) averaged
AVERAGE_FROM = 22e-9
GATE_NODES = [f"g{k}{side}" for k in range(1, 5) for side in "pn"]
GATE_START = 0.38             # the bias level vb is 0.37-0.40 V over the corners
RAMP_VECTORS = ["v(cmp_out)", "v(dm)"] + [f"v(xs.xpre.{n})" for n in GATE_NODES]


class SenseBenchError(ValueError):
    """A decision record or waveform the bench cannot read."""


class BeyondRamp(SenseBenchError):
    """The comparator does not flip inside the ramp: the offset's size is at least the ramp's span."""


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def ramp_points(v_low, span, rate, t_start):
    """(t, v) corners of the pad differential: v_low until t_start, up to v_low + 2 span, back down."""
    t_up = 2 * span / rate
    return [(0.0, v_low), (t_start, v_low), (t_start + t_up, v_low + 2 * span), (t_start + 2 * t_up, v_low)]


def ramp_flips(t_decide, decisions, t_ramp, v_ramp):
    """Pad differential and time at the 0 -> 1 decision flip on the rising ramp and the 1 -> 0 flip on the
    falling ramp: (v_up, v_down, t_up, t_down), v the mean of the two decisions around the flip, t the first
    decision after it.

    t_decide: decision times (the clock edges); decisions: booleans; the ramp is the piecewise-linear
    (t_ramp, v_ramp) with one peak. A missing flip, a record that starts high or flips more than once a
    direction raises."""
    t = np.asarray(t_decide, dtype=float)
    d = np.asarray(decisions)
    tr = np.asarray(t_ramp, dtype=float)
    vr = np.asarray(v_ramp, dtype=float)
    if t.ndim != 1 or t.size < 4 or d.shape != t.shape or not np.all(np.isfinite(t)):
        raise SenseBenchError("decisions need at least 4 finite times and one decision each")
    if d.dtype != bool:
        raise SenseBenchError("decisions must be booleans")
    if tr.ndim != 1 or tr.size < 3 or vr.shape != tr.shape or not np.all(np.isfinite(vr)) or np.any(np.diff(tr) < 0):
        raise SenseBenchError("the ramp needs at least 3 finite corners in time order")
    peak = tr[int(np.argmax(vr))]
    v = np.interp(t, tr, vr)
    up, down = t <= peak, t > peak
    if not np.any(up) or not np.any(down):
        raise SenseBenchError("no decisions on one side of the ramp's peak")
    if d[up][0] or d[down][-1]:
        raise BeyondRamp("the comparator is high at the ramp's foot: the offset lies below the ramp")
    out = []
    for mask, edge in ((up, 1), (down, -1)):
        steps = np.diff(d[mask].astype(int))
        idx = np.nonzero(steps == edge)[0]
        if idx.size == 0:
            raise BeyondRamp("no flip on one ramp: the offset lies beyond it")
        if idx.size > 1 or np.any(steps == -edge):
            raise SenseBenchError("the decision flips more than once on one ramp")
        vm, tm = v[mask], t[mask]
        out.append((0.5 * (vm[idx[0]] + vm[idx[0] + 1]), tm[idx[0] + 1]))
    return out[0][0], out[1][0], out[0][1], out[1][1]


def stage_gains(t, stage_diffs, t_end, span, rate):
    """Gain from the pads to each stage input: its difference's change over the `span` before t_end on the
    rising ramp, over the ramp's change (the averager passes a ramp at its own slope). Sampled on clock edges,
    so the comparator's kickback falls alike at both ends. A gain not above zero raises."""
    if not span > 0 or not rate > 0:
        raise SenseBenchError("span and rate must be positive")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not t[0] <= t_end - span or not t_end <= t[-1]:
        raise SenseBenchError("the record does not cover the gain window")
    gains = []
    for dv in stage_diffs:
        dv = np.asarray(dv, dtype=float)
        if dv.shape != t.shape or not np.all(np.isfinite(dv)):
            raise SenseBenchError("a stage difference does not match the time record")
        g = (np.interp(t_end, t, dv) - np.interp(t_end - span, t, dv)) / (rate * span)
        if not g > 0:
            raise SenseBenchError(f"stage gain {g:.3g} from the pads is not positive")
        gains.append(float(g))
    return gains


def worst_offsets(results):
    """(worst |offset| right after auto-zero, worst |offset| + drift after the hold) over seeds, from
    {seed: (offset, lag, drift, step)}; a missing or non-finite entry raises."""
    if not results:
        raise SenseBenchError("no seed results")
    early, late = [], []
    for seed, r in results.items():
        if len(r) < 3 or not np.isfinite(r[0]) or not np.isfinite(r[2]) or r[2] < 0:
            raise SenseBenchError(f"seed {seed}: garbled result {r!r}")
        early.append(abs(r[0]))
        late.append(abs(r[0]) + r[2])
    return max(early), max(late)


def pattern_levels(k, delta, n_cycles):
    """(durations, levels) of the calibration pattern on one pad pair: frames A (slot k alone high) and B
    (slot k+1 alone low) alternating, UI_k = 50 ps + delta, UI_k+1 = 50 ps - delta; levels +1 / -1."""
    if not 0 <= k < 4:
        raise SenseBenchError(f"interval {k} is not 0..3")
    if not abs(delta) < UI / 2:
        raise SenseBenchError("delta must be under half a UI")
    ui = [UI] * 4
    ui[k] += delta
    ui[(k + 1) % 4] -= delta
    frame_a = [1 if s == k else -1 for s in range(4)]
    frame_b = [-1 if s == (k + 1) % 4 else 1 for s in range(4)]
    durations, levels = [], []
    for _ in range(n_cycles):
        for frame in (frame_a, frame_b):
            durations += ui
            levels += frame
    return durations, levels


def pattern_pwl(durations, levels, v_mid, v_half, edge):
    """PWL text of one pad: v_mid at the operating point (the pattern's mean), the pattern from `edge` on;
    level changes ramp over `edge` centred on the boundary."""
    t, points = edge, [(0.0, v_mid), (edge, v_mid + v_half * levels[0])]
    for dur, lo, hi in zip(durations[:-1], levels[:-1], levels[1:]):
        t += dur
        if hi != lo:
            points += [(t - edge / 2, v_mid + v_half * lo), (t + edge / 2, v_mid + v_half * hi)]
    return " ".join(f"{pt:.6e} {pv:.6e}" for pt, pv in points)


def averaged_slope(v_plus, v_minus, delta):
    """Averaged pad differential per s of UI_k - UI_k+1, from the two runs of +delta and -delta."""
    if not delta > 0 or not np.isfinite(v_plus) or not np.isfinite(v_minus):
        raise SenseBenchError("slope needs finite averages and a positive delta")
    return (v_plus - v_minus) / (4 * delta)


def deck_head(corner, title):
    return ["* " + title, spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
            spice.cells(["rcavg", "azpre", "strongarm", "sense"]), "vsup vdd 0 {vdd}",
            f"cpadp padp 0 {PAD_C}", f"cpadn padn 0 {PAD_C}",
            f"ven ens 0 {{vdd}}", f"ren ens en {LOGIC_R}",
            f"vsw sws 0 0", f"rsw sws swap {LOGIC_R}",
            "xs padp padn en az swap clk_cmp cmp_out vdd 0 sense"]


def offset_deck(corner, vdd, data_file, max_step=MAX_STEP):
    """Auto-zero, release, then the pad differential ramps up and down through the comparator's threshold."""
    cm = vdd - V_PPD / 4
    ramp = ramp_points(-RAMP_SPAN, RAMP_SPAN, RAMP_RATE, RAMP_START)
    t_stop = ramp[-1][0] + 2e-9
    pw = " ".join(f"{t:.6e} {v:.6e}" for t, v in ramp)
    lines = deck_head(corner, "sense path offset: auto-zero, then a pad ramp")
    lines += [f"vdm dm 0 pwl({pw})",
              f"bpp pp 0 v={cm:.6f}+v(dm)/2", f"rpp pp padp {PAD_R}",
              f"bpn pn 0 v={cm:.6f}-v(dm)/2", f"rpn pn padn {PAD_R}",
              f"vaz azs 0 pwl(0 {{vdd}} {AZ_END:.4e} {{vdd}} {AZ_END + LOGIC_EDGE:.4e} 0)", f"raz azs az {LOGIC_R}",
              f"vck cks 0 pulse(0 {{vdd}} {RAMP_START - CLK_PERIOD:.4e} {LOGIC_EDGE:.2e} {LOGIC_EDGE:.2e} "
              f"{CLK_HIGH:.3e} {CLK_PERIOD:.3e})", f"rck cks clk_cmp {LOGIC_R}",
              OPTIONS, ".control", f"tran {max_step:.1e} {t_stop:.6e} 0 {max_step:.1e}"]
    lines.append(spice.wrdata_lines(data_file, RAMP_VECTORS).rstrip("\n"))
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def hold_deck(corner, vdd, gate_volts, v_in):
    """The auto-zero switches open, the gate nodes start where the offset run had them at its flip, the pads
    hold v_in there, and nothing switches for HOLD: the change of each stage's input difference is leakage."""
    cm = vdd - V_PPD / 4
    lines = deck_head(corner, "sense path hold after auto-zero")
    lines += [f"vpp pp 0 {cm + v_in / 2:.7f}", f"rpp pp padp {PAD_R}",
              f"vpn pn 0 {cm - v_in / 2:.7f}", f"rpn pn padn {PAD_R}",
              "vaz azs 0 0", f"raz azs az {LOGIC_R}", "vck cks 0 0", f"rck cks clk_cmp {LOGIC_R}",
              ".ic " + " ".join(f"v(xs.xpre.{n})={gate_volts[n]:.7f}" for n in GATE_NODES),
              ".control", f"tran {HOLD / 100:.3e} {HOLD:.3e}"]
    for k in range(1, 5):
        lines += [f"let dg{k} = v(xs.xpre.g{k}p) - v(xs.xpre.g{k}n)",
                  f"meas tran s{k} find dg{k} at={HOLD / 1e4:.3e}",
                  f"meas tran d{k} find dg{k} at={HOLD * 0.999:.4e}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pattern_deck(corner, vdd, delta):
    """The calibration pattern of interval 1 at the pads (300 mVppd source), the crossbar straight (auto-zero would
    hang both input caps on avgp); the averager's output. The gate nodes start at the bias level."""
    durations, levels = pattern_levels(1, delta, PATTERN_CYCLES)
    cm = vdd - V_PPD / 4
    t_stop = float(np.sum(durations))
    lines = deck_head(corner, "sense path: calibration pattern at the pads")
    lines += [f"vpp padp_s 0 pwl({pattern_pwl(durations, levels, cm, V_PPD / 4, PATTERN_EDGE)})", f"rpp padp_s padp {PAD_R}",
              f"vpn padn_s 0 pwl({pattern_pwl(durations, [-x for x in levels], cm, V_PPD / 4, PATTERN_EDGE)})",
              f"rpn padn_s padn {PAD_R}", "vaz azs 0 0", f"raz azs az {LOGIC_R}", "vck cks 0 0", f"rck cks clk_cmp {LOGIC_R}",
              ".ic " + " ".join(f"v(xs.xpre.{n})={GATE_START:.3f}" for n in GATE_NODES),
              ".control", f"tran {MAX_STEP / 2:.1e} {t_stop:.6e} 0 {MAX_STEP / 2:.1e}",
              "let davg = v(xs.avgp) - v(xs.avgn)",
              f"meas tran avg avg davg from={AVERAGE_FROM:.4e} to={t_stop * 0.9999:.6e}",
              f"meas tran rmax max davg from={AVERAGE_FROM:.4e} to={t_stop * 0.9999:.6e}",
              f"meas tran rmin min davg from={AVERAGE_FROM:.4e} to={t_stop * 0.9999:.6e}",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(t, cmp_v, vdd, t_first, t_stop):
    """Clock edges and the comparator's answer SAMPLE_AFTER each."""
    edges = np.arange(t_first, t_stop - SAMPLE_AFTER, CLK_PERIOD)
    return edges, np.interp(edges + SAMPLE_AFTER, t, cmp_v) > vdd / 2


def seed_offset(corner, vdd, seed, workdir):
    """Pad-referred offset (V) right after auto-zero, the ramp's lag (V), the hold drift (V) and the time step
    (s) of the run, for one mismatch seed."""
    sub = workdir / f"seed{seed}"
    for step in (MAX_STEP, RETRY_STEP):
        deck, t_stop = offset_deck(corner, vdd, "ramp.dat", step)
        deck, _ = mismatch.apply(deck, seed)
        try:
            spice.run(deck, sub, "offset")
            break
        except spice.SpiceError as exc:
            if step == RETRY_STEP or "Timestep too small" not in str(exc):
                raise
    t, w = spice.read_wrdata(sub / "ramp.dat", RAMP_VECTORS)
    ramp = ramp_points(-RAMP_SPAN, RAMP_SPAN, RAMP_RATE, RAMP_START)
    edges, dec = decisions(t, w["v(cmp_out)"], vdd, RAMP_START, t_stop)
    try:
        up, down, t_up, _ = ramp_flips(edges, dec, [p[0] for p in ramp], [p[1] for p in ramp])
    except BeyondRamp as exc:
        # a figure that fails, not a crash: the offset is at least the ramp's span; no hold run
        print(f"# seed {seed}: {exc}; its offset is printed as {RAMP_SPAN * 1e3:g} mV, a lower bound")
        return RAMP_SPAN, float("nan"), 0.0, step
    offset = 0.5 * (up + down)
    # the hold starts from the rising flip's clock edge, every stage near balance, the pads at the offset
    gate_volts = {n: float(np.interp(t_up, t, w[f"v(xs.xpre.{n})"])) for n in GATE_NODES}
    diffs = [w[f"v(xs.xpre.g{k}p)"] - w[f"v(xs.xpre.g{k}n)"] for k in range(1, 5)]
    gains = stage_gains(t, diffs, t_up - CLK_PERIOD, GAIN_SPAN, RAMP_RATE)
    hold, _ = mismatch.apply(hold_deck(corner, vdd, gate_volts, offset), seed)
    hold_log = spice.run(hold, sub, "hold")
    m = spice.measures(hold_log, [f"d{k}" for k in range(1, 5)] + [f"s{k}" for k in range(1, 5)])
    # each stage input's change over the hold, referred to the pads by its own gain
    drift = sum(abs(m[f"d{k}"] - m[f"s{k}"]) / gains[k - 1] for k in range(1, 5))
    return offset, 0.5 * (up - down), drift, step


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/sense" / args.corner)
    vdd = corner_vdd(args.corner)
    start = time.monotonic()
    try:
        results = {s: seed_offset(args.corner, vdd, s, workdir) for s in SEEDS}
        avgs = {}
        for sign in (1, -1):
            log = spice.run(pattern_deck(args.corner, vdd, sign * PATTERN_DELTA), workdir, f"pattern{sign:+d}")
            avgs[sign] = spice.measures(log, ["avg", "rmax", "rmin"])
        slope = averaged_slope(avgs[1]["avg"], avgs[-1]["avg"], PATTERN_DELTA)
    except (spice.SpiceError, SenseBenchError, mismatch.MismatchError) as exc:
        print(f"sense: {exc}", file=sys.stderr)
        return 1
    worst_early, worst_late = worst_offsets(results)
    ripple = max(a["rmax"] - a["rmin"] for a in avgs.values())
    print(f"# seeds {', '.join(map(str, SEEDS))}: delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) on every device of the"
          f" sense path; offset = mean of the up and down ramp flips ({RAMP_RATE * CLK_PERIOD * 1e3:g} mV a decision),"
          " pad-referred")
    for s, (off, lag, drift, step) in results.items():
        print(f"# seed {s}: offset {1e3 * off:+.3f} mV (ramp lag {1e3 * lag:.3f} mV), drift over {HOLD * 1e6:g} us "
              f"{1e3 * drift:.4f} mV, time step {step * 1e12:g} ps")
    print(f"# pattern of interval 1, 300 mVppd source, UI_1 - UI_2 = +-{2e12 * PATTERN_DELTA:g} ps: averaged "
          f"{1e3 * avgs[1]['avg']:+.4f} / {1e3 * avgs[-1]['avg']:+.4f} mV, ripple {1e6 * ripple:.1f} uVpp")
    figures = {"offset_mv": 1e3 * max(worst_early, worst_late),
               "offset_after_az_mv": 1e3 * worst_early,
               "seeds": len(results),
               "sensitivity_mv_per_ps": slope * 1e3 * 1e-12,
               "ripple_uv": 1e6 * ripple}
    for name, value in figures.items():
        print(f"{name} = {round(value, 9):.4g}")
    used = spice.cpu_seconds()
    print(f"sense bench: {time.monotonic() - start:.0f} s wall, {used:.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
