"""Sense bench: the phase-trim sense path (rcavg, azpre, strongarm) at the pads. Pad-referred offset after
auto-zero over fixed mismatch seeds, found by a slow up and down ramp of the pad differential; its drift over
the longest trim; the averaged pad difference per ps of interval difference, with the calibration pattern sent
by the clock predrivers, main-tap mux and output stage into the pads (their terminations at the code of the
termination's calibration at the corner) and the averager (transistors)."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from logicbench import runner
from txslice import measure, mismatch, spice, stimulus
from txslice.slice import FRAME, TRIM_CENTRE, UI
from benches import termcal_run, trim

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
# sensitivity: pattern 0110 (slot 0 first) on the main tap alone, ph2's bench clock 5 ps late or early: boundary 2
# moves, D = (UI1 + UI2) - (UI3 + UI0) = +-10 ps; the output path with nominal devices, as trim.py builds it
PATTERN = (0, 1, 1, 0)
PH2_SHIFT = 5e-12
SENS_STOP = 5e-9              # the pads' mean over the last ns; the DAC's OTA is still settling (printed)
SENS_WINDOW = 5 * FRAME       # the last 5 frames: D and the averaged difference
SENS_STEP = 3e-12             # fast: 0.6828 mV/ps against 0.6814 at 2 ps; at 4 ps 0.6708, D at the pads 0.7 ps off
IDEAL_SLOPE = V_PPD / (2 * FRAME)   # V per s of D: 0.75 mV/ps at 300 mVppd
STEP_V = 0.01                 # the averager's step response, rcavg alone from an ideal source
STEP_STOP = 30e-9
OUTPUT_CELLS = ["tx_clkpath", "cmlmux4", "tx_tap", "term_leg"]   # trim.bench_lines' cells with data
# trim-like offset run (--trim-seeds): the logic's reset values (rtl/tx_regs.sv az_words, settle_words) and its
# comparator clock (rtl/trim_loop.sv: cmp_clk high 2 words of a 6-word decision, the answer read 4 words after
# it falls); the pads carry pattern 0110 with 15 ps edges throughout, the ramp rides on it
WORD_S = 1e-9
AZ_WORDS = 256
SETTLE_WORDS = 32
CMP_HIGH_WORDS = 2
CMP_PERIOD_WORDS = 6
TRIM_SPAN = 1.5e-3            # +-1.5 mV: the fast ramp's offsets are within 0.3 mV; the lag is 0.2 mV at this rate
TRIM_STEP_V = 0.3e-3          # a decision
GATE_NODES = [f"g{k}{side}" for k in range(1, 5) for side in "pn"]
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


def hold_drift(changes, gains):
    """Pad-referred drift of a hold: each stage input's change over it divided by that stage's gain from the
    pads, summed in magnitude; a gain not above zero or a non-finite change raises."""
    if len(changes) != len(gains) or not changes:
        raise SenseBenchError("one change and one gain a stage")
    if not all(np.isfinite(c) for c in changes) or not all(g > 0 for g in gains):
        raise SenseBenchError("stage changes must be finite and gains positive")
    return float(sum(abs(c) / g for c, g in zip(changes, gains)))


def worst_offsets(results):
    """(worst |offset| right after auto-zero, worst |offset| + drift after the hold) over seeds, from
    {seed: (offset, lag, drift, step, ...)}, drift the worse of the seed's holds; a missing or non-finite entry
    raises."""
    if not results:
        raise SenseBenchError("no seed results")
    early, late = [], []
    for seed, r in results.items():
        if len(r) < 3 or not np.isfinite(r[0]) or not np.isfinite(r[2]) or r[2] < 0:
            raise SenseBenchError(f"seed {seed}: garbled result {r!r}")
        early.append(abs(r[0]))
        late.append(abs(r[0]) + r[2])
    return max(early), max(late)


def pad_intervals(t, v_pad, t_from, t_to):
    """(D, mean) of the pad difference over its whole periods inside [t_from, t_to]: D the mean high interval
    (rising to falling zero crossing) less the mean low one, so D = high slots' UIs - low slots' UIs of the
    pattern; mean its time average over the same periods, from a rising crossing to a later one. Fewer than two
    whole periods, a non-finite sample or periods that differ by more than a UI raise."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_pad, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 3 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise SenseBenchError("the pad record needs finite samples in time order")
    try:
        rises = measure.crossings(t, v, 0.0, "rise")
        falls = measure.crossings(t, v, 0.0, "fall")
    except measure.MeasureError as exc:
        raise SenseBenchError(f"pad record: {exc}") from None
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 3:
        raise SenseBenchError("fewer than two whole pad periods in the window")
    highs, lows = [], []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        f = falls[(falls > r0) & (falls < r1)]
        if f.size != 1:
            raise SenseBenchError(f"{f.size} falling crossings between rises at {r0 * 1e12:.1f} and {r1 * 1e12:.1f} ps")
        highs.append(f[0] - r0)
        lows.append(r1 - f[0])
    periods = np.diff(rises)
    if np.ptp(periods) > UI:
        raise SenseBenchError("the pad periods differ by more than a UI: not one frame-periodic pattern")
    inside = (t > rises[0]) & (t < rises[-1])
    tt = np.concatenate([[rises[0]], t[inside], [rises[-1]]])
    vv = np.concatenate([[0.0], v[inside], [0.0]])
    mean = np.trapezoid(vv, tt) / (rises[-1] - rises[0])
    return float(np.mean(highs) - np.mean(lows)), float(mean)


def window_mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)) or not t[0] <= t_from < t_to <= t[-1]:
        raise SenseBenchError("the window lies outside the record or the record is garbled")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[inside], [t_to]])
    vv = np.concatenate([[np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]])
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def settled_change(change, start_change, step_fraction):
    """Settled change of the averager's output between two runs: each run's caps start at its own estimate,
    so a run reads estimate (1 - s) + settled s at step-response fraction s (the averager is linear); the
    difference of the runs is solved for the difference of their settled values."""
    if not 0.2 < step_fraction <= 1.0 + 1e-6 or not np.isfinite(change) or not np.isfinite(start_change):
        raise SenseBenchError(f"step fraction {step_fraction!r} outside (0.2, 1] or a change not finite")
    return (change - start_change * (1 - step_fraction)) / step_fraction


def transistor_slope(avg_a, avg_b, d_a, d_b):
    """Averaged pad difference per s of D from two runs, D measured at the pads; D apart by under 2 ps raises."""
    if not all(np.isfinite(x) for x in (avg_a, avg_b, d_a, d_b)) or abs(d_a - d_b) < 2e-12:
        raise SenseBenchError("the slope needs finite averages and D at least 2 ps apart")
    return (avg_a - avg_b) / (d_a - d_b)


def clock_lines(lines, vdd, offsets, t_stop):
    """trim.bench_lines' bench clocks replaced by the same clocks running from before t = 0, so the operating
    point holds ph1 and ph2 high (window 1 open on its data) rather than every clock low with the output pair
    balanced; a deck without those clock lines raises."""
    out = list(lines)
    for k in range(4):
        start = trim.rise_time(k, offsets) - trim.CLOCK_EDGE / 2
        pts = stimulus.clock_points(0.0, vdd, start, trim.CLOCK_EDGE, FRAME, t_stop)[1:]
        pts = [(p - FRAME, x) for p, x in pts[:4]] + pts          # the cycle before, through t = 0
        times, levels = [p for p, _ in pts], [x for _, x in pts]
        pts = [(0.0, float(np.interp(0.0, times, levels)))] + [(p, x) for p, x in pts if p > 0]
        idx = [n for n, line in enumerate(out) if line.startswith(f"bclk{k} clksrc{k} 0 ")]
        if len(idx) != 1:
            raise SenseBenchError(f"the output-path deck has {len(idx)} clock lines for phase {k}")
        out[idx[0]] = f"bclk{k} clksrc{k} 0 {stimulus.source_pwl(pts)}"
    return out


SENS_VECTORS = ["v(padp)-v(padn)", "v(avgp)-v(avgn)"]


def sensitivity_deck(corner, vdd, shift, data_file, term_code):
    """The pattern through the four clkpre (code 64), the main-tap mux, outsw, idac, the terminations at term_code
    and the pads (trim.py's deck, nominal devices) into rcavg; ph2's bench clock `shift` late. The averager's caps
    start at the ideal answer for the bench's D by .ic; returns (deck, that start difference)."""
    offsets = (0.0, 0.0, shift, 0.0)
    trims = trim.code_sources([[TRIM_CENTRE] * 4], offsets, vdd)
    data = [(stimulus.source_pwl([(0.0, vdd * b)]), stimulus.source_pwl([(0.0, vdd * (1 - b))])) for b in PATTERN]
    lines = trim.bench_lines(corner, vdd, offsets, SENS_STOP, trims, data, term_code)
    if lines[2] != spice.cells(OUTPUT_CELLS):
        raise SenseBenchError("trim.bench_lines no longer has its cell netlist third")
    lines[2] = spice.cells(OUTPUT_CELLS + ["rcavg"])
    lines = clock_lines(lines, vdd, offsets, SENS_STOP)
    cm = vdd - V_PPD / 4
    start = IDEAL_SLOPE * 2 * shift
    nodes = {"xavg.ap1": cm + start / 2, "xavg.ap2": cm + start / 2, "avgp": cm + start / 2,
             "xavg.an1": cm - start / 2, "xavg.an2": cm - start / 2, "avgn": cm - start / 2}
    lines += ["xavg padp padn avgp avgn 0 rcavg",
              ".ic " + " ".join(f"v({n})={x:.7f}" for n, x in nodes.items()),
              ".options klu", ".control", f"tran {SENS_STEP:.3e} {SENS_STOP:.4e} 0 {SENS_STEP:.3e}",
              spice.wrdata_lines(data_file, SENS_VECTORS).rstrip().replace("numdgt=7", "numdgt=10"),
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", start


def step_deck(corner, vdd):
    """rcavg alone from an ideal differential step of STEP_V at t = 0: its step response, settled DC gain."""
    cm = vdd - V_PPD / 4
    lines = ["* rcavg step response", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["rcavg"]),
             f"vpp padp 0 pwl(0 {cm:.6f} 1p {cm + STEP_V / 2:.6f})", f"vpn padn 0 pwl(0 {cm:.6f} 1p {cm - STEP_V / 2:.6f})",
             "xavg padp padn avgp avgn 0 rcavg", ".control", f"tran 10p {STEP_STOP:.3e} 0 10p",
             spice.wrdata_lines("step.dat", ["v(avgp)-v(avgn)"]).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sensitivity(corner, vdd, workdir, term_code):
    """Averaged pad difference per s of D through the transistor path (the pads' terminations at term_code):
    rcavg's settled gain (its step run) times
    the change of the pads' mean difference over the change of D, both read at the pads over the runs' last
    frames. Also returns the two runs' (D, pad mean, pad mean a window earlier, averaged output, start
    difference), the step fraction over the window, the settled gain and the averager's own start-corrected
    slope."""
    spice.run(step_deck(corner, vdd), workdir, "step")
    ts, ws = spice.read_wrdata(workdir / "step.dat", ["v(avgp)-v(avgn)"])
    step = ws["v(avgp)-v(avgn)"] / STEP_V
    fraction = window_mean(ts, step, SENS_STOP - SENS_WINDOW, SENS_STOP)
    dc_gain = float(np.interp(STEP_STOP * 0.999, ts, step))
    if not 0.99 < dc_gain < 1.01:
        raise SenseBenchError(f"rcavg's settled gain {dc_gain:.4f} is not 1")
    decks = {sign: sensitivity_deck(corner, vdd, sign * PH2_SHIFT, f"sens{sign:+d}.dat", term_code)
             for sign in (1, -1)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        # each run in its own folder: spice.run rewrites the folder's .spiceinit, which the other run may be reading
        jobs = {sign: pool.submit(spice.run, deck, workdir / f"sens{sign:+d}", "sens") for sign, (deck, _) in decks.items()}
        for job in jobs.values():
            job.result()
    runs = {}
    for sign, (_, start) in decks.items():
        t, w = spice.read_wrdata(workdir / f"sens{sign:+d}" / f"sens{sign:+d}.dat", SENS_VECTORS)
        d, pad_mean = pad_intervals(t, w["v(padp)-v(padn)"], SENS_STOP - SENS_WINDOW - FRAME, SENS_STOP)
        _, pad_before = pad_intervals(t, w["v(padp)-v(padn)"], SENS_STOP - 2 * SENS_WINDOW - FRAME,
                                      SENS_STOP - SENS_WINDOW)
        avg = window_mean(t, w["v(avgp)-v(avgn)"], SENS_STOP - SENS_WINDOW, SENS_STOP)
        runs[sign] = (d, pad_mean, pad_before, avg, start)
    slope = dc_gain * transistor_slope(runs[1][1], runs[-1][1], runs[1][0], runs[-1][0])
    # the averager's own reading, its start corrected: a cross-check, printed
    change = settled_change(runs[1][3] - runs[-1][3], runs[1][4] - runs[-1][4], fraction)
    return slope, runs, fraction, dc_gain, transistor_slope(change, 0.0, runs[1][0], runs[-1][0])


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


def decisions(t, cmp_v, vdd, t_first, t_stop, period=CLK_PERIOD, sample_after=SAMPLE_AFTER):
    """Clock edges and the comparator's answer sample_after each."""
    edges = np.arange(t_first, t_stop - sample_after, period)
    return edges, np.interp(edges + sample_after, t, cmp_v) > vdd / 2


def trim_schedule():
    """(t_az_end, [(swap, t_first_decision, ramp corners)] for the straight and swapped searches): auto-zero for
    AZ_WORDS, settle, the straight up/down ramp, swap and settle, the swapped up/down ramp; each ramp a decision
    period a step of TRIM_STEP_V."""
    period = CMP_PERIOD_WORDS * WORD_S
    rate = TRIM_STEP_V / period
    t_az = AZ_WORDS * WORD_S
    sections, t = [], t_az + SETTLE_WORDS * WORD_S
    for swap in (0, 1):
        ramp = ramp_points(-TRIM_SPAN, TRIM_SPAN, rate, t)
        sections.append((swap, t, ramp))
        t = ramp[-1][0] + SETTLE_WORDS * WORD_S
    return t_az, sections, t


def trim_offset_deck(corner, vdd, data_file):
    """The sense path as a trim drives it: en and az high for AZ_WORDS (the pads carrying the pattern), az low,
    settle, the comparator clocked at the logic's rate through the straight ramp, swap high, settle, the
    swapped ramp. The pads: pattern 0110 at 300 mVppd with 15 ps edges plus the ramp."""
    cm = vdd - V_PPD / 4
    t_az, sections, t_stop = trim_schedule()
    period = CMP_PERIOD_WORDS * WORD_S
    ramp = [(0.0, -TRIM_SPAN)] + [p for _, _, r in sections for p in r[1:]]
    t_swap = sections[1][1] - SETTLE_WORDS * WORD_S
    pw = " ".join(f"{t:.6e} {v:.6e}" for t, v in ramp)
    # pattern 0110 a frame: high from slot 1 to the end of slot 2, edges 15 ps (0-100%)
    edge = 15e-12
    lines = [x for x in deck_head(corner, "sense path offset as a trim drives it") if not x.startswith("vsw ")]
    lines += [f"vsw sws 0 pwl(0 0 {t_swap:.6e} 0 {t_swap + LOGIC_EDGE:.6e} {{vdd}})",
              f"vpat pat 0 pulse(-1 1 {UI - edge / 2:.4e} {edge:.2e} {edge:.2e} {2 * UI - edge:.4e} {FRAME:.4e})",
              f"vdm dm 0 pwl({pw})",
              f"bpp pp 0 v={cm:.6f}+{V_PPD / 4:.4f}*v(pat)+v(dm)/2", f"rpp pp padp {PAD_R}",
              f"bpn pn 0 v={cm:.6f}-{V_PPD / 4:.4f}*v(pat)-v(dm)/2", f"rpn pn padn {PAD_R}",
              f"vaz azs 0 pwl(0 {{vdd}} {t_az:.4e} {{vdd}} {t_az + LOGIC_EDGE:.4e} 0)", f"raz azs az {LOGIC_R}",
              f"vck cks 0 pulse(0 {{vdd}} {sections[0][1]:.4e} {LOGIC_EDGE:.2e} {LOGIC_EDGE:.2e} "
              f"{CMP_HIGH_WORDS * WORD_S - LOGIC_EDGE:.4e} {period:.4e})", f"rck cks clk_cmp {LOGIC_R}",
              OPTIONS, ".control", f"tran {MAX_STEP:.1e} {t_stop:.6e} 0 {MAX_STEP:.1e}",
              spice.wrdata_lines(data_file, ["v(cmp_out)"]).rstrip("\n"), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def trim_offsets(t, cmp_v, vdd):
    """Pad differential at the straight and at the swapped flip (each the mean of its up and down flips) from
    the trim-like run's comparator output; with swap high the answer is inverted, so it is inverted back."""
    _, sections, _ = trim_schedule()
    period = CMP_PERIOD_WORDS * WORD_S
    out = []
    for swap, t_first, ramp in sections:
        edges, dec = decisions(t, cmp_v, vdd, t_first, ramp[-1][0], period,
                               (CMP_PERIOD_WORDS - 0.1) * WORD_S)
        up, down, _, _ = ramp_flips(edges, ~dec if swap else dec, [p[0] for p in ramp], [p[1] for p in ramp])
        out.append(0.5 * (up + down))
    return out[0], out[1]


def trim_offset(corner, vdd, seed, workdir):
    """(straight, swapped) pad-referred flips of one mismatch seed in the trim-like run."""
    sub = workdir / f"trim_seed{seed}"
    deck, _ = trim_offset_deck(corner, vdd, "trim.dat")
    deck, _ = mismatch.apply(deck, seed)
    spice.run(deck, sub, "trim")
    t, w = spice.read_wrdata(sub / "trim.dat", ["v(cmp_out)"])
    return trim_offsets(t, w["v(cmp_out)"], vdd)


def seed_offset(corner, vdd, seed, workdir):
    """Pad-referred offset (V) right after auto-zero, the ramp's lag (V), the worse hold drift (V), the time step
    (s) of the run, and the drifts from the flip and from the ramp's foot (V), for one mismatch seed."""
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
        return RAMP_SPAN, float("nan"), 0.0, step, 0.0, 0.0
    offset = 0.5 * (up + down)
    diffs = [w[f"v(xs.xpre.g{k}p)"] - w[f"v(xs.xpre.g{k}n)"] for k in range(1, 5)]
    gains = stage_gains(t, diffs, t_up - CLK_PERIOD, GAIN_SPAN, RAMP_RATE)
    drifts = []
    # two holds: from the rising flip's clock edge, every stage near balance, the pads at the offset; and from
    # the ramp's foot, the pads 3 mV below zero and stages 3-4 off balance, as most search decisions leave them
    for name, t_start, v_in in (("hold", t_up, offset), ("hold_off", RAMP_START, -RAMP_SPAN)):
        gate_volts = {n: float(np.interp(t_start, t, w[f"v(xs.xpre.{n})"])) for n in GATE_NODES}
        hold, _ = mismatch.apply(hold_deck(corner, vdd, gate_volts, v_in), seed)
        m = spice.measures(spice.run(hold, sub, name), [f"d{k}" for k in range(1, 5)] + [f"s{k}" for k in range(1, 5)])
        drifts.append(hold_drift([m[f"d{k}"] - m[f"s{k}"] for k in range(1, 5)], gains))
    return offset, 0.5 * (up - down), max(drifts), step, drifts[0], drifts[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--trim-seeds", type=int, nargs="*", default=[],
                        help="also run these seeds as a trim drives the path (~5 CPU-minutes a seed)")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/sense" / args.corner)
    vdd = corner_vdd(args.corner)
    start = time.monotonic()
    os.environ["SIGNOFF_CORNER"] = args.corner      # the calibration runs at the corner in force
    try:
        # the termination's calibration at this corner, nominal devices as the sensitivity runs (benches share no
        # results); the offset runs' pads come from bench sources and take no code
        term = termcal_run.calibrated(workdir / "termcal")
        cpu_term = spice.cpu_seconds()
        slope, runs, fraction, dc_gain, averaged = sensitivity(args.corner, vdd, workdir, term["code"])
        cpu_sensitivity = spice.cpu_seconds()
        results = {s: seed_offset(args.corner, vdd, s, workdir) for s in SEEDS}
        cpu_fast = spice.cpu_seconds()
        trim_like = {s: trim_offset(args.corner, vdd, s, workdir) for s in args.trim_seeds}
        from benches import sense_noise     # here: it builds its deck from this module's
        noise = sense_noise.input_noise(args.corner, workdir / "noise", vdd)
    except (spice.SpiceError, SenseBenchError, mismatch.MismatchError, measure.MeasureError, ValueError,
            termcal_run.TermCalError, runner.BenchError) as exc:
        print(f"sense: {exc}", file=sys.stderr)
        return 1
    worst_early, worst_late = worst_offsets(results)
    print(f"# seeds {', '.join(map(str, SEEDS))}: delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) on every device of the"
          f" sense path; offset = mean of the up and down ramp flips ({RAMP_RATE * CLK_PERIOD * 1e3:g} mV a decision),"
          " pad-referred")
    for s, (off, lag, drift, step, balanced, off_balance) in results.items():
        print(f"# seed {s}: offset {1e3 * off:+.3f} mV (ramp lag {1e3 * lag:.3f} mV), drift over {HOLD * 1e6:g} us "
              f"{1e3 * balanced:.4f} mV from the flip, {1e3 * off_balance:.4f} mV from the ramp's foot (-3 mV, stages "
              f"3-4 off balance), the worse in offset_mv; time step {step * 1e12:g} ps")
    (d_a, pad_a, before_a, avg_a, start_a), (d_b, pad_b, before_b, avg_b, start_b) = runs[1], runs[-1]
    print(f"# sensitivity: pattern {''.join(map(str, PATTERN))} through clkpre, cmlmux4, outsw, idac, the terminations "
          f"at code {term['code']} ({term['r_pad']:.2f} ohm), pads and rcavg "
          f"(nominal devices, {SENS_STEP * 1e12:g} ps step, {SENS_STOP * 1e9:g} ns), ph2's bench clock "
          f"+-{PH2_SHIFT * 1e12:g} ps: D at the pads {d_a * 1e12:+.3f} / {d_b * 1e12:+.3f} ps, pad mean difference "
          f"{pad_a * 1e3:+.4f} / {pad_b * 1e3:+.4f} mV over the last {SENS_WINDOW * 1e9:g} ns "
          f"({before_a * 1e3:+.4f} / {before_b * 1e3:+.4f} the ns before), times rcavg's settled gain {dc_gain:.5f}")
    print(f"# rcavg outputs over the same window {avg_a * 1e3:+.4f} / {avg_b * 1e3:+.4f} mV (caps started at "
          f"{start_a * 1e3:+.2f} / {start_b * 1e3:+.2f} mV, step fraction {fraction:.4f}): "
          f"{averaged * 1e-9:.4f} mV/ps after the start correction, behind the pads' mean as the "
          f"output path's DAC still settles; pads' slope moved {1e3 * ((pad_a - pad_b) - (before_a - before_b)) / (1e12 * (d_a - d_b)):+.4f} mV/ps "
          f"over the last ns; equivalent swing {slope * 2 * FRAME * 1e3:.1f} mVppd")
    for s, (straight, swapped) in trim_like.items():
        print(f"# seed {s}, as a trim drives it (az {AZ_WORDS} words, pattern 0110 at the pads, the comparator clocked "
              f"every {CMP_PERIOD_WORDS} words): flips straight {1e3 * straight:+.3f} mV, swapped {1e3 * swapped:+.3f} "
              f"mV, midpoint {1e3 * 0.5 * (straight + swapped):+.3f} mV (the fast ramp's offset "
              f"{1e3 * results[s][0]:+.3f} mV)" if s in results else f"# seed {s}: trim-like flips {straight}, {swapped}")
    figures = {"offset_mv": 1e3 * max(worst_early, worst_late),
               "offset_after_az_mv": 1e3 * worst_early,
               "seeds": len(results),
               "sensitivity_mv_per_ps": slope * 1e3 * 1e-12}
    figures.update(term["figures"])
    for name, value in figures.items():
        print(f"{name} = {round(value, 9):.4g}")
    print(sense_noise.describe(noise))
    for name, value in sense_noise.figures(noise).items():
        print(f"{name} = {round(value, 9):.4g}")
    used = spice.cpu_seconds()
    print(f"sense bench: {time.monotonic() - start:.0f} s wall, {used:.0f} CPU-s ({cpu_term:.0f} to the "
          f"termination's calibration, {cpu_sensitivity - cpu_term:.0f} to the sensitivity, {used - cpu_fast:.0f} to "
          "the trim-like runs)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
