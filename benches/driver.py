"""Driver bench: four clkpre, four cmlmux4, four outsw and idac, the pads' terminations at the code of the
termination's calibration at the corner, into 100 ohm differential with pad capacitance. Launch swing and
de-emphasis at the pads, mux swing and edges at the outsw gates, window boundaries, power; the pad levels again
under fixed mismatch seeds (DC, scaled onto the nominal transient), each seed's terminations at its own code."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import termcal_run
from logicbench import runner
from txslice import measure, mismatch, spice, stimulus
from txslice.slice import (BITS_OF, FRAME, IREF, SIZE, TAPS, UI, code_cap, code_sum, outpath_line as outpath_instance,
                           outpath_seed_names, slice_code_nets, stream_pins)

T0 = 50e-12                  # first ph0 rising 50% crossing at the bench source
CLOCK_EDGE = 15e-12          # bench phase edges (0-100%), through 50 ohm
DATA_EDGE = 15e-12           # tapalign stand-in sources: CMOS edges through 100 ohm
DATA_R = 100
DATA_SETUP = 80e-12          # tapalign stand-in: data 80 ps before window k opens (tapalign itself: 70-98 ps, serializer bench)
PAD_C = 150e-15              # pad + ESD, each pad (bench load, unscaled)
# against 0.5 ps at slow and slow_lowr: launch swing within 0.1 mV, de-emphasis within 0.01 dB, mux edge within
# 0.05 ps, half the CPU (doc/design_notes.rst)
MAX_STEP = 1e-12
# mismatch seeds: delvtrand per device instance, mismatch.SIGMA; 20, the fewest behind a mean less three sigma
SEEDS = tuple(range(1, 21))
CURSOR = {"pre": 1, "main": 0, "post1": -1, "post2": -2}  # tap carries b[n + CURSOR]
TRIM = 64                    # mission trim code of every phase: t6 high, others low
PHASES = "ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3"

# launch: side taps off. Max de-emphasis: main held at the launch code, both post-cursors at full scale
# (post1 alone reaches only ~9.5 dB), pre off (it lowers transition and steady levels alike); 213, the logic's
# code cap (at a cap of 170, 0/49/24/24: doc/design_notes.rst)
LAUNCH_CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
DEEMPH_CODES = {"pre": 0, "main": 60, "post1": 31, "post2": 31}

# runs of 1 to 8 bits of both polarities; 8 bits of warm-up before it are not measured
WARMUP = [0, 1, 0, 0, 1, 1, 0, 0]
PATTERN = ([1] * 8 + [0] * 8 + [1] * 4 + [0] * 4 + [1] * 5 + [0] * 3 + [1, 0] + [1] * 3 + [0] * 5
           + [1] * 6 + [0] * 6 + [1, 0, 1, 0] + [1] * 4 + [0] * 4)
TAIL = [1, 1, 0, 0]


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def bits_all():
    return np.array(WARMUP + PATTERN + TAIL, dtype=int)


def tap_bits(bits, tap):
    """Bit each tap carries in UI n: pre b[n+1], main b[n], post1 b[n-1], post2 b[n-2] (0 beyond the ends)."""
    shifted = np.zeros_like(bits)
    c = CURSOR[tap]
    idx = np.arange(bits.size) + c
    ok = (idx >= 0) & (idx < bits.size)
    shifted[ok] = bits[idx[ok]]
    return shifted


def data_launch_time(slot, delay):
    """Slot k data changes DATA_SETUP before window k opens at the mux (bench edge + predriver delay)."""
    return T0 + (slot + 1) * UI + delay - DATA_SETUP


def clock_sources(lines, vdd, t_stop, ground="vss"):
    """Bench phases through 50 ohm into the clock path (tx_clkpath, every phase's trim on nets trim0..6): B
    sources, whose pwl(time) sets no breakpoints. ground: the clock path's vss net (a bench that reads the
    output path's ground current alone gives the clock path a return of its own)."""
    for k in range(4):
        start = T0 + k * UI - CLOCK_EDGE / 2
        pts = stimulus.clock_points(0.0, vdd, start, CLOCK_EDGE, FRAME, t_stop)
        lines.append(f"bclk{k} clksrc{k} 0 {stimulus.source_pwl(pts)}")
        lines.append(f"rclk{k} clksrc{k} ck{k} 50")
    lines.append("xclkpath ck0 ck1 ck2 ck3 " + " ".join(f"trim{b}" for k in range(4) for b in range(7))
                 + f" {PHASES} vdd {ground} tx_clkpath")
    for b in range(7):
        lines.append(f"vtrim{b} trim{b} vss {{vdd}}" if (TRIM >> b) & 1 else f"vtrim{b} trim{b} vss 0")


def delay_deck(corner, vdd):
    """Short run for the predriver delay that times the data: the four clkpre into one size-8 cmlmux4,
    the lane's four muxes in parallel, with static data."""
    lines = ["* clkpre delay for the driver bench", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["tx_clkpath", "cmlmux4"]), "vsupply vdd 0 {vdd}", "vgnd vss 0 0"]
    t_stop = T0 + FRAME / 2 + 150e-12
    clock_sources(lines, vdd, t_stop)
    lines += ["vhi dhi 0 {vdd}",
              "xload dhi vss dhi vss vss dhi vss dhi ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 lp ln vdd vss cmlmux4 size=8",
              ".control",
              f"tran {MAX_STEP:.3e} {t_stop:.4e} 0 {MAX_STEP:.3e}",
              f"meas tran ph0_fall when v(ph0)={vdd / 2} fall=1",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"



def tap_sources(tap, sources):
    """One tap's data: each slot's true and complement source (element lines driving dsrc_<tap><k> and
    dbsrc_<tap><k>) through DATA_R onto the output path's stream pins, d_<tap><k> and db_<tap><k>; and the
    tap's bench reference."""
    lines = []
    for k, (true_source, comp_source) in enumerate(sources):
        lines += [true_source, f"rd_{tap}{k} dsrc_{tap}{k} d_{tap}{k} {DATA_R}",
                  comp_source, f"rdb_{tap}{k} dbsrc_{tap}{k} db_{tap}{k} {DATA_R}"]
    return lines + [f"iref_{tap} vdd iref_{tap} {IREF}"]


# the output path's stream pins on the bench's data nets
STREAM_NETS = {f"{tap}_s{k}": f"d_{tap}{k}" for tap in TAPS for k in range(4)}
STREAM_NETS.update({f"{tap}_s{k}b": f"db_{tap}{k}" for tap in TAPS for k in range(4)})
# the main pair's drain currents, for its OFF-side share: each side is 8 x size unit devices (outsw); ids is one
# unit device's channel current
MAIN_PAIR = {"p": "@n.xout.xmain.xsw.nsw_n[ids]", "n": "@n.xout.xmain.xsw.nsw_p[ids]"}
MAIN_PAIR_UNITS = 8 * SIZE["main"]
MUX_OUT = {tap: {s: f"v(xout.x{tap}.m{s})" for s in "pn"} for tap in TAPS}    # each tap's mux outputs
# the devices draw their mismatch offsets by their names in the flat deck (xmux_main, xsw_post1, ...)
SEED_NAMES = outpath_seed_names("xout")


def outpath_line(term_code):
    """The output path (tx_outpath) from the bench data nets and phases onto the pads, codes on c_<tap><b>, the
    terminations at term_code."""
    return outpath_instance([STREAM_NETS[s] for s in stream_pins()], PHASES, slice_code_nets(), term_code)


def stream_sources(bits, vdd, delay):
    """Every tap's slot streams of bits (tap_bits), timed to the windows, and its code sources vc_<tap><b> and
    vcb_<tap><b> at code 0 (the control block alters them)."""
    lines = []
    for tap in TAPS:
        tb = tap_bits(bits, tap)
        sources = []
        for k in range(4):
            levels = tb[k::4] * vdd
            pts = stimulus.pwl_points(levels, data_launch_time(k, delay), FRAME, DATA_EDGE)
            pts_b = stimulus.pwl_points(vdd - levels, data_launch_time(k, delay), FRAME, DATA_EDGE)
            sources.append((f"bd_{tap}{k} dsrc_{tap}{k} 0 {stimulus.source_pwl(pts)}",
                            f"bdb_{tap}{k} dbsrc_{tap}{k} 0 {stimulus.source_pwl(pts_b)}"))
        lines += tap_sources(tap, sources)
        for b in range(BITS_OF[tap]):
            lines.append(f"vc_{tap}{b} c_{tap}{b} vss 0")
            lines.append(f"vcb_{tap}{b} c_{tap}b{b} vss {vdd}")
    return lines


def build_deck(corner, vdd, t_stop, delay, wrfile_launch, wrfile_deemph, term_code):
    bits = bits_all()
    lines = ["* driver bench", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["tx_clkpath", "tx_outpath"]),
             "vsupply vdd 0 {vdd}",
             "vgnd vss 0 0               ; slice ground return: power is vdd times this current",
             "vfar vfar 0 {vdd}          ; far-end termination supply"]
    clock_sources(lines, vdd, t_stop)
    lines += stream_sources(bits, vdd, delay)
    lines += [outpath_line(term_code),
              f"cpad_p padp 0 {PAD_C:.4g}",
              f"cpad_n padn 0 {PAD_C:.4g}",
              "rfar_p padp vfar 50        ; far-end receiver termination",
              "rfar_n padn vfar 50"]
    vectors = (["v(padp)", "v(padn)"] + [MUX_OUT[tap][s] for tap in TAPS for s in "pn"]
               + [f"v(ph{k})" for k in range(4)] + [f"v(phb{k})" for k in range(4)]
               + [MAIN_PAIR["p"], MAIN_PAIR["n"], "i(vgnd)"])
    lines.append(".options klu          ; KLU: ~15% less CPU than Sparse on this deck, same figures to 4 digits (slow)")
    lines.append(".control")
    lines.append(f"save all {MAIN_PAIR['p']} {MAIN_PAIR['n']}")     # a device's current is kept only when named
    for codes, wrfile in ((LAUNCH_CODES, wrfile_launch), (DEEMPH_CODES, wrfile_deemph)):
        for tap in TAPS:
            for b in range(BITS_OF[tap]):
                on = (codes[tap] >> b) & 1
                lines.append(f"alter vc_{tap}{b} dc={vdd if on else 0}")
                lines.append(f"alter vcb_{tap}{b} dc={0 if on else vdd}")
        lines.append(f"tran {MAX_STEP:.3e} {t_stop:.4e} 0 {MAX_STEP:.3e}")
        lines.append(spice.wrdata_lines(wrfile, vectors).rstrip())
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# DC pad states for the seed runs: (codes, bit v, transition?). A transition bit has main and pre at v and both
# post-cursors at not-v (first bit after >= 3 opposite, run going on); a steady bit has every tap at v.
DC_STATES = [(LAUNCH_CODES, 1, False), (LAUNCH_CODES, 0, False), (LAUNCH_CODES, 1, True), (LAUNCH_CODES, 0, True),
             (DEEMPH_CODES, 1, False), (DEEMPH_CODES, 0, False), (DEEMPH_CODES, 1, True), (DEEMPH_CODES, 0, True)]


def dc_state_bit(state, tap):
    _, v, transition = DC_STATES[state]
    return 1 - v if transition and tap in ("post1", "post2") else v


def dc_deck(corner, vdd, tag, term_code, states=None, nodeset=None, dump=None, solver="klu"):
    """The driver's muxes, output stage, DACs and terminations (at term_code) at DC: window 0 open, every slot of a tap at the state's bit,
    stepped over DC_STATES (or `states`) by one bench voltage (data and code levels follow it: static bench
    levels). nodeset: {node: volts} as the operating point's starting guess; dump: a file prefix, every node's
    voltage after each state's operating point into <dump><state>.txt (read_nodes). solver: "klu", or "sparse"
    for a deck whose operating point KLU does not find (run_dc)."""
    if solver not in ("klu", "sparse"):
        raise ValueError(f"unknown solver {solver!r}")
    lines = ["* driver pad levels at DC", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["tx_outpath"]),
             "vsupply vdd 0 {vdd}", "vgnd vss 0 0", "vfar vfar 0 {vdd}", "vstate state 0 0"]
    for k in range(4):
        # static phases, window 0 open; clkpre carries no DC current and its floating trim plates stall a DC solve
        lines.append(f"vph{k} phs{k} 0 {'{vdd}' if k == 0 else 0}")
        lines.append(f"rph{k} phs{k} ph{k} 50")
        lines.append(f"vphb{k} phbs{k} 0 {0 if k == 0 else '{vdd}'}")
        lines.append(f"rphb{k} phbs{k} phb{k} 50")

    def level(table):
        """B-source expression: table[state] for the swept state 0..7."""
        return "+".join(f"{v:g}*(abs(v(state)-{i})<0.5)" for i, v in enumerate(table) if v) or "0"

    for tap in TAPS:
        bit = [vdd * dc_state_bit(i, tap) for i in range(len(DC_STATES))]
        sources = [(f"bd_{tap}{k} dsrc_{tap}{k} 0 v={level(bit)}",
                    f"bdb_{tap}{k} dbsrc_{tap}{k} 0 v={level([vdd - x for x in bit])}") for k in range(4)]
        lines += tap_sources(tap, sources)
        for b in range(BITS_OF[tap]):
            lines.append(f"bc_{tap}{b} c_{tap}{b} vss v={level([vdd * (c[tap] >> b & 1) for c, _, _ in DC_STATES])}")
            lines.append(f"bcb_{tap}{b} c_{tap}b{b} vss v={level([vdd * (1 - (c[tap] >> b & 1)) for c, _, _ in DC_STATES])}")
    lines += [outpath_line(term_code),
              "rfar_p padp vfar 50", "rfar_n padn vfar 50",
              # KLU: Sparse needs gmin stepping at every state; rshunt: 1 Gohm from every node to ground gives the
              # muxes' floating off-stack nodes a DC path (the fast corner's op failed without it; pad levels
              # move < 0.05 mV)
              ".options klu rshunt=1e9" if solver == "klu" else ".options rshunt=1e9"]
    lines += spice.nodeset_lines(nodeset or {})
    lines.append(".control")
    # a fresh operating point a state: a DC sweep's continuation from the launch to the max de-emphasis codes
    # lost the DAC's regulation loop at fast
    for state in range(len(DC_STATES)) if states is None else states:
        lines += [f"alter vstate dc={state}", "op", "let vpad_state = v(padp)-v(padn)",
                  f"echo {tag} {state} $&vpad_state"]
        if dump:
            lines += ["set width=1000", f"print all > {dump}{state}.txt"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_FAILED = ("timestep too small", "operating point could not be simulated")   # ngspice's words, any case


def run_dc(workdir, name, make_deck):
    """Run the DC deck make_deck(solver) with KLU, and once more with Sparse where KLU finds no operating point
    (at fast with the calibrated termination, one launch state's op failed under KLU and solved under Sparse with
    every other state's level the same to the digit): (log, solver)."""
    try:
        return spice.run(make_deck("klu"), workdir, name), "klu"
    except spice.SpiceError as exc:
        if not any(text in str(exc).lower() for text in OP_FAILED):
            raise
    return spice.run(make_deck("sparse"), workdir, name), "sparse"


def seed_guess(state, nominal, solved):
    """Starting guess {node: V} of a seed's operating point at `state`: the seed's own solution of the last
    solved state with the same codes, moved by the nominal's change between the two states; the nominal
    solution where the seed has solved no state of those codes. nominal[k] and solved[k] are node dumps.

    From the nominal alone, at fast seeds 2, 3 and 5 took dynamic gmin stepping (~300 Newton iterations, 25-50
    CPU-s) at each launch state: with the side DACs at code 0 their OTAs hold no current, so whether one rails
    or regulates rests on its offset, and Newton does not cross from one to the other. The seed's own code-0
    solution carries that choice into its other launch states. The answer is still the seeded circuit's own
    operating point; only its starting guess moves."""
    codes = DC_STATES[state][0]
    earlier = [k for k in solved if k < state and DC_STATES[k][0] == codes]
    if not earlier:
        return dict(nominal[state])
    base = max(earlier)
    missing = set(nominal[state]) ^ set(nominal[base]) | set(nominal[base]) ^ set(solved[base])
    if missing:
        raise spice.SpiceError(f"node dumps of states {base} and {state} list different nodes: {sorted(missing)[:3]}")
    return {n: solved[base][n] + nominal[state][n] - nominal[base][n] for n in nominal[state]}


def read_dc_levels(log, tag):
    """Differential pad level of each DC_STATES entry from the deck's `tag state value` log lines; a missing,
    repeated or garbled state raises."""
    levels = {}
    for line in log.splitlines():
        f = line.split()
        if not f or f[0] != tag:
            continue
        try:
            if len(f) != 3 or int(f[1]) in levels:
                raise ValueError("wrong fields or a repeated state")
            levels[int(f[1])] = float(f[2])
        except ValueError as exc:
            raise spice.SpiceError(f"garbled line {line!r}: {exc}") from exc
    if sorted(levels) != list(range(len(DC_STATES))):
        raise spice.SpiceError(f"{tag}: states {sorted(levels)} are not 0..{len(DC_STATES) - 1}")
    return np.array([levels[k] for k in range(len(DC_STATES))])


def dc_figures(levels):
    """Launch swing (steady 1 minus steady 0, launch codes) and de-emphasis off and max, as deemphasis_db takes
    them (mean |v| of transition bits over that of steady bits), from the eight DC levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(DC_STATES),) or not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"expected {len(DC_STATES)} finite DC levels, got {levels}")
    if not (levels[0] > 0 > levels[1] and levels[4] > 0 > levels[5]):
        raise measure.MeasureError(f"DC pad levels have the wrong sign: {levels}")

    def ratio_db(steady, trans):
        return 20 * np.log10(np.mean(np.abs(levels[list(trans)])) / np.mean(np.abs(levels[list(steady)])))
    return {"swing": levels[0] - levels[1], "off_db": ratio_db((0, 1), (2, 3)), "max_db": ratio_db((4, 5), (6, 7))}


def spread(values):
    """Mean and sample standard deviation (n - 1) of the seeds' figures; fewer than two, or one not finite, raises."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a spread needs two or more finite values, got {values}")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def seed_figures(nominal_fig, dc_nominal, dc_seeds):
    """Worst seed: the nominal transient figure moved by each seed's DC change (swing as a ratio, de-emphasis
    in dB); the lowest swing and max de-emphasis, the off de-emphasis farthest from 0 dB; and the swing's mean less
    three sample standard deviations over the seeds."""
    if not dc_seeds:
        raise measure.MeasureError("no seed ran")
    swing = {s: nominal_fig["launch_swing_mvppd"] * d["swing"] / dc_nominal["swing"] for s, d in dc_seeds.items()}
    dmax = {s: nominal_fig["deemphasis_max_db"] + d["max_db"] - dc_nominal["max_db"] for s, d in dc_seeds.items()}
    doff = {s: nominal_fig["deemphasis_off_db"] + d["off_db"] - dc_nominal["off_db"] for s, d in dc_seeds.items()}
    s_swing = min(swing, key=swing.get)
    mean, sigma = spread(list(swing.values()))
    s_max = min(dmax, key=dmax.get)
    s_off = max(doff, key=lambda s: abs(doff[s]))
    return {"launch_swing_worst_seed_mvppd": swing[s_swing], "launch_swing_worst_seed": s_swing,
            "launch_swing_mean_mvppd": mean, "launch_swing_sigma_mvppd": sigma,
            "launch_swing_3sigma_mvppd": mean - 3 * sigma, "swing_seeds": len(swing),
            "deemphasis_max_worst_seed_db": dmax[s_max], "deemphasis_max_worst_seed": s_max,
            "deemphasis_off_worst_seed_db": doff[s_off], "deemphasis_off_worst_seed": s_off,
            "seeds": len(dc_seeds), "seed_sigma_mv": 1e3 * mismatch.SIGMA}


def nearest(times, target, window):
    """The time in times closest to target; raises when none lies within window."""
    i = int(np.argmin(np.abs(times - target)))
    if abs(times[i] - target) > window:
        raise measure.MeasureError(f"no edge within {window * 1e12:.0f} ps of {target * 1e12:.1f} ps")
    return times[i]


def boundaries(t, w, vdd, n_ui):
    """Start of each UI at the mux gates: midpoint of ph(k-1) falling and phb(k-1) rising (window k opens).
    Also the boundary gap per phase: phb(k) rising minus ph(k) falling (positive = gap, negative = overlap)."""
    falls = [measure.crossings(t, w[f"v(ph{k})"], vdd / 2, "fall") for k in range(4)]
    rises = [measure.crossings(t, w[f"v(phb{k})"], vdd / 2, "rise") for k in range(4)]
    # predriver delay of the falling edge: first ph0 fall after its bench edge
    delay = falls[0][0] - (T0 + FRAME / 2)
    if not 0 < delay < FRAME / 2:
        raise measure.MeasureError(f"ph0 falls {delay * 1e12:.1f} ps after its bench edge")
    start = np.full(n_ui + 1, np.nan)
    for n in range(4, n_ui + 1):    # the first frame has no window-0 opening edge yet
        j = (n - 1) % 4
        target = T0 + (n + 1) * UI + delay
        start[n] = 0.5 * (nearest(falls[j], target, UI / 2) + nearest(rises[j], target, UI / 2))
    gaps = []
    for k in range(4):
        pairs = [nearest(rises[k], tf, UI / 2) - tf for tf in falls[k] if tf < t[-1] - UI]
        gaps.append(float(np.mean(pairs)))
    return start, gaps


def latency(t, v, start):
    """Median delay from the UI boundaries at the gates to the zero crossings of v."""
    cross = measure.crossings(t, v, 0.0, "both")
    lags = []
    known = start[np.isfinite(start)]
    for c in cross:
        before = known[known <= c]
        if before.size:
            lags.append(c - before[-1])
    if not lags:
        raise measure.MeasureError("no crossing after a UI boundary")
    return float(np.median(lags))


def bit_classes(bits):
    """Indices of transition bits (first bit after >= 3 opposite bits, run going on, so the pre-cursor
    matches) and steady bits (4th or later of a run, not its last bit)."""
    trans, steady = [], []
    for n in range(3, bits.size - 1):
        same_next = bits[n + 1] == bits[n]
        if same_next and all(bits[n - m] != bits[n] for m in (1, 2, 3)):
            trans.append(n)
        if same_next and all(bits[n - m] == bits[n] for m in (1, 2, 3)):
            steady.append(n)
    return np.array(trans), np.array(steady)


def deemphasis_db(levels, bits, measured):
    """20 log10 of the mean |v| of transition bits over that of steady bits, among the measured UIs."""
    trans, steady = bit_classes(bits)
    trans, steady = trans[np.isin(trans, measured)], steady[np.isin(steady, measured)]
    if trans.size == 0 or steady.size == 0:
        raise measure.MeasureError("pattern has no transition or no steady-state bit in the measured UIs")
    a_trans = np.mean(np.abs(levels[trans]))
    a_steady = np.mean(np.abs(levels[steady]))
    if a_steady <= 0:
        raise measure.MeasureError("steady-state amplitude is zero")
    return 20 * np.log10(a_trans / a_steady)


def settled_swing(levels, bits, measured, min_run=8, skip=3):
    """Launch swing from settled levels: the mean level of the bits after the first `skip` of each run of at least
    min_run equal bits among the measured UIs, ones less zeros (no overshoot of a run's first bits counted)."""
    levels, bits, measured = np.asarray(levels, dtype=float), np.asarray(bits), np.asarray(measured)
    if levels.ndim != 1 or levels.size > bits.size or measured.size == 0 or measured.max() >= levels.size:
        raise measure.MeasureError(f"{levels.size} levels for {bits.size} bits and measured UIs up to "
                                   f"{measured.max() if measured.size else None}")
    inside = np.zeros(bits.size, dtype=bool)
    inside[np.asarray(measured)] = True
    settled = {0: [], 1: []}
    n = 0
    while n < bits.size:
        end = n
        while end + 1 < bits.size and bits[end + 1] == bits[n]:
            end += 1
        if end - n + 1 >= min_run and inside[n:end + 1].all():
            settled[int(bits[n])] += list(levels[n + skip:end + 1])
        n = end + 1
    if not settled[0] or not settled[1]:
        raise measure.MeasureError(f"no run of {min_run} equal bits of each polarity among the measured UIs")
    if not np.all(np.isfinite(settled[0] + settled[1])):
        raise measure.MeasureError("a settled level is not finite")
    return float(np.mean(settled[1]) - np.mean(settled[0]))


def sample_known(t, v, times):
    """v at times, NaN where the time is unknown (UIs of the first frame)."""
    out = np.full(times.size, np.nan)
    ok = np.isfinite(times)
    out[ok] = measure.sample(t, v, times[ok])
    return out


def check_polarity(levels, bits, measured, name):
    sign = np.where(bits[measured] == 1, 1.0, -1.0)
    wrong = np.count_nonzero(sign * levels[measured] <= 0)
    if wrong:
        raise measure.MeasureError(f"{name}: {wrong} UIs with the wrong sign at their centre")


def analyse(t, w, vdd):
    """Figures of one run: pad levels, mux levels and edges, main-pair OFF share, gaps, power."""
    bits = bits_all()
    n_ui = bits.size - 1
    start, gaps = boundaries(t, w, vdd, n_ui)
    centre_gate = 0.5 * (start[:-1] + start[1:])
    measured = np.arange(len(WARMUP), len(WARMUP) + len(PATTERN))
    vpad = w["v(padp)"] - w["v(padn)"]
    pad_centres = centre_gate + latency(t, vpad, start)
    pad = sample_known(t, vpad, pad_centres)
    out = {"pad": pad, "gaps": gaps, "bits": bits, "measured": measured}
    mux_swing, mux_edge = [], []
    for tap in TAPS:
        vm = w[MUX_OUT[tap]["p"]] - w[MUX_OUT[tap]["n"]]
        tb = tap_bits(bits, tap)
        levels = sample_known(t, vm, centre_gate + latency(t, vm, start))
        check_polarity(levels, tb, measured, f"{tap} mux")
        mux_swing.append(np.min(np.abs(levels[measured])))
        _, steady = bit_classes(tb)
        amp = np.median(np.abs(levels[steady[np.isin(steady, measured)]]))
        window = (t >= start[measured[0]]) & (t <= start[measured[-1] + 1])
        for edge in ("rise", "fall"):
            mux_edge.append(np.max(measure.edge_time(t[window], vm[window], -amp, amp, edge)))
    out["mux_swing"] = min(mux_swing)
    out["mux_edge"] = max(mux_edge)
    i_p, i_n = MAIN_PAIR_UNITS * w[MAIN_PAIR["p"]], MAIN_PAIR_UNITS * w[MAIN_PAIR["n"]]
    cur_p = measure.sample(t, i_p, pad_centres[measured])
    cur_n = measure.sample(t, i_n, pad_centres[measured])
    if np.any(cur_p + cur_n <= 0):
        raise measure.MeasureError("main pair carries no current at a UI centre")
    out["off_fraction"] = float(np.max(np.minimum(cur_p, cur_n) / (cur_p + cur_n)))
    # ngspice i(vgnd) is the current into its + node (vss): the slice's whole return current
    t_a, t_b = start[measured[0]], start[measured[-1] + 1]
    out["power_mw"] = measure.energy_pj_per_bit(t, w["i(vgnd)"], vdd, 1 / UI, t_a, t_b) * 1e-12 / UI * 1e3
    out["start"] = start
    return out


def data_margins(start, delay):
    """Setup: data edge centre to window open; hold: window close to the next data edge (s)."""
    setup, hold = [], []
    n_ui = start.size - 1
    for n in range(4, n_ui):
        k, f = n % 4, n // 4
        launch = data_launch_time(k, delay) + f * FRAME
        setup.append(start[n] - launch)
        hold.append(launch + FRAME - start[n + 1])
    return min(setup), min(hold)


def check_within_cap(codes_list, cap):
    """Raises MeasureError when a setting the bench drives passes the logic's code cap (it could not be written)."""
    over = [codes for codes in codes_list if code_sum(codes) > cap]
    if over:
        raise measure.MeasureError(f"codes {over} pass the logic's code cap {cap}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/driver" / args.corner)
    start = time.monotonic()
    vdd = corner_vdd(args.corner)
    t_stop = T0 + (bits_all().size + 3) * UI + 2 * UI
    os.environ["SIGNOFF_CORNER"] = args.corner      # the calibration runs at the corner in force
    try:
        check_within_cap((LAUNCH_CODES, DEEMPH_CODES), code_cap())
        # the termination's calibration at this corner (benches share no results): nominal devices for the
        # nominal runs, and each seed's own code from its replica for that seed's runs
        term = termcal_run.calibrated(workdir / "termcal")
        seed_terms = termcal_run.calibrate(workdir / "termcal", SEEDS)
        cpu_term = spice.cpu_seconds()
        log = spice.run(delay_deck(args.corner, vdd), workdir, "delay")
        delay = spice.measures(log, ["ph0_fall"])["ph0_fall"] - (T0 + FRAME / 2)
        if not 0 < delay < FRAME / 2:
            raise measure.MeasureError(f"predriver delay {delay * 1e12:.1f} ps is outside a half period")
        deck, vectors = build_deck(args.corner, vdd, t_stop, delay, "launch.dat", "deemph.dat", term["code"])
        spice.run(deck, workdir, "driver")
        t_a, w_a = spice.read_wrdata(workdir / "launch.dat", vectors)
        t_b, w_b = spice.read_wrdata(workdir / "deemph.dat", vectors)
        launch = analyse(t_a, w_a, vdd)
        deemph = analyse(t_b, w_b, vdd)
        bits, measured = launch["bits"], launch["measured"]
        check_polarity(launch["pad"], bits, measured, "launch pads")
        setup, hold = data_margins(launch["start"], delay)
        if setup < 10e-12 or hold < 10e-12:
            raise measure.MeasureError(f"bench data edges too near a window: setup {setup * 1e12:.1f} ps, "
                                       f"hold {hold * 1e12:.1f} ps")
        fig = {
            "launch_swing_mvppd": 1e3 * settled_swing(launch["pad"], bits, measured),
            # the first bits after each change, as a peak reading takes them: printed beside, judged nowhere
            "launch_swing_peak_mvppd": 1e3 * (np.max(launch["pad"][measured]) - np.min(launch["pad"][measured])),
            "deemphasis_off_db": deemphasis_db(launch["pad"], bits, measured),
            # DEEMPH_CODES (printed as dm_code_*); bits as bit_classes: transition = first after >= 3 opposite
            "deemphasis_max_db": deemphasis_db(deemph["pad"], bits, measured),
            "mux_swing_mv": 1e3 * min(launch["mux_swing"], deemph["mux_swing"]),
            "mux_edge_ps": 1e12 * max(launch["mux_edge"], deemph["mux_edge"]),
            "off_fraction_pct": 100 * max(launch["off_fraction"], deemph["off_fraction"]),
        }
        for k in range(4):
            fig[f"boundary_gap_ps_{k}"] = 1e12 * launch["gaps"][k]
        fig["boundary_worst_ps"] = max(abs(g) for g in launch["gaps"]) * 1e12
        fig["driver_power_mw"] = launch["power_mw"]     # launch setting: main at 60, side taps off
        fig["data_setup_margin_ps"] = 1e12 * setup
        fig["data_hold_margin_ps"] = 1e12 * hold
        for tap in TAPS:
            fig[f"dm_code_{tap}"] = DEEMPH_CODES[tap]
        # seeds: pad levels at DC per seed, on the nominal transient
        for stale in list(workdir.glob("nodes*.txt")) + list(workdir.glob("seed*_nodes*.txt")):
            stale.unlink()                            # a dump is read only from this run
        log, solver = run_dc(workdir, "dc_nominal",
                             lambda solver: dc_deck(args.corner, vdd, "dcnominal", term["code"], dump="nodes",
                                                    solver=solver))
        solvers = {"nominal": solver}
        dc_nominal = dc_figures(read_dc_levels(log, "dcnominal"))
        nominal_nodes = [spice.read_nodes(workdir / f"nodes{k}.txt") for k in range(len(DC_STATES))]
        dc_seeds = {}
        for seed in SEEDS:
            # a seed's state starts from a solved guess: from zero, ~500 Newton iterations an operating point (gmin
            # and source stepping), and some seeds' DAC loops did not converge (tt seed 4, fast seed 2)
            logs, solved = [], {}
            for k in range(len(DC_STATES)):
                guess = seed_guess(k, nominal_nodes, solved)
                def seeded(solver, seed=seed, k=k, guess=guess):
                    deck = dc_deck(args.corner, vdd, f"dcseed{seed}", seed_terms[seed]["code"], [k], guess,
                                   dump=f"seed{seed}_nodes", solver=solver)
                    return mismatch.apply(deck, seed, seed_names=SEED_NAMES)[0]
                log, solvers[f"seed{seed}_{k}"] = run_dc(workdir, f"dc_seed{seed}_{k}", seeded)
                logs.append(log)
                solved[k] = spice.read_nodes(workdir / f"seed{seed}_nodes{k}.txt")
            dc_seeds[seed] = dc_figures(read_dc_levels("\n".join(logs), f"dcseed{seed}"))
        fig.update(seed_figures(fig, dc_nominal, dc_seeds))
        fig["dc_launch_swing_mvppd"] = 1e3 * dc_nominal["swing"]
        fig["dc_deemphasis_max_db"] = dc_nominal["max_db"]
        fig.update(term["figures"])
        fig.update({f"{name}_seed{seed}": value for seed, r in seed_terms.items()
                    for name, value in r["figures"].items()})
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError, termcal_run.TermCalError,
            runner.BenchError) as exc:
        print(f"driver: {exc}", file=sys.stderr)
        return 1
    sparse = sorted(name for name, solver in solvers.items() if solver == "sparse")
    print(f"# DC operating points solved with Sparse where KLU found none: {', '.join(sparse) or 'none'}")
    print(f"# seeds {SEEDS[0]}-{SEEDS[-1]}: delvtrand N(0, {1e3 * mismatch.SIGMA:g} mV) on every device of the muxes,"
          " output stage, DACs and terminations, the terminations at the seed's own code; each seed is one DC sweep of the 8 pad states (steady and transition bits, both"
          " polarities, launch and max de-emphasis codes, window 0 open), and its figure is the nominal transient's"
          " moved by the seed's DC change against the same DC sweep without mismatch (clkpre, timing only, not in it)")
    for name, value in fig.items():
        print(f"{name} = {value:.4g}")
    print(f"driver bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s ({cpu_term:.0f} to "
          "the termination's calibration)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
