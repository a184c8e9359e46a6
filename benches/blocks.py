"""Block simulations behind the corner's link model: DAC current per code, clkpre delay and trim slope, each
tap's edges at the pad through the real output path (a lone one and a run of six), slot timing from the clkpre
edges, the pad's DC levels against the tap currents, the links' .ac, and the output path into the short link."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.corner import LINE_R, LONG_RUN, PAD_C, ac_frequencies   # the model's .ac grid, pad load and long run
from txslice import measure, spice, stimulus
from txslice.slice import (BITS_OF, CURSOR, FRAME, IREF, SIZE, SLOTS, TAPS, TRIM_CENTRE, TRIM_BITS, UI, dac_cell,
                           dac_code_nets, dac_unit, outpath_line as outpath_instance, slice_code_ties, stream_pins)

T0 = 50e-12                  # first ph0 rising 50% crossing at the bench source
# the lane's bench edges: 20 ps against 15 moved the long eye at slow by +1.0 mV (dev/model_variants.py)
CLOCK_EDGE = 20e-12          # bench phase edges (0-100%), through 50 ohm
DATA_EDGE = 20e-12           # tapalign stand-in: CMOS edges through 100 ohm
DATA_R = 100
DATA_SETUP = 80e-12          # slot k data changes this long before window k opens at the mux
MAX_STEP = 1e-12             # ASAP7 needs steps of 1 ps or less
LINK_CHECK_STEP = 0.25e-12   # the linear link's own transient, reference of the .ac-to-pulse check
# pulse run: side taps at half scale. A side tap's edge per amp depends on its code (its tail node's charge does
# not scale with the current: at slow the edge holds ~1.04x the DC transresistance for 4 UI at code 31, ~1.12x at
# 16, 1.16-1.29x at 6-11), and trained side codes sit below full scale (doc/design_notes.rst)
PULSE_CODES = {"pre": 16, "main": 60, "post1": 16, "post2": 16}
PULSE_LEAD_UI = 16           # idle UIs before the first pulse: start-up, then two quiet frames of template
# each tap sends a lone one, then a run of six ones, each rise after at least 6 UI of zeros: the fall one UI
# after a rise comes early (the mux output has not settled), and the run of six stands for every longer run
RUN_STARTS = {1: 0, 6: 8}    # UI from the tap's lone one, for each of the model's RUNS
PULSE_SPACING_UI = 21        # 21 = 1 mod 4: the taps' lone ones land in slots 0..3
PULSE_WINDOW_UI = (-1, 6)    # window kept round each edge, UI from its boundary's nominal time
PULSE_TAIL_UI = 6
TRIM_SWEEP = (0, TRIM_CENTRE, 2 ** TRIM_BITS - 1)
COMPRESSION_SCALE = 1.5    # reference scale swept 0..1.5 of the pulse codes' currents, 1.0 on the grid
COMPRESSION_POINTS = 4       # 0, 0.5, 1.0, 1.5


class BlockError(RuntimeError):
    """A block simulation whose result the model can't use."""


def _vdd():
    return spice.corner_value("vdd")


def _deck(title, body, control, options=""):
    return (f"* {title}\n{spice.header()}{options}{body}.control\n{control}echo DONE\n.endc\n.end\n")


# ---- DAC current per code -------------------------------------------------------------------------

DAC_TAIL_V = 0.25            # tail held mid-range (outsw leaves it at 0.22-0.27 V at slow)


def dac_codes():
    """Codes run on every DAC at once: 0, each bit alone, full scale and two mid codes (linearity check)."""
    return [0] + [1 << b for b in range(6)] + [63, 21, 42]


def dac_deck():
    lines = [spice.cells(["idac"]), "vsupply vdd 0 {vdd}", "vgnd vss 0 0", f"vtail tailnode 0 {DAC_TAIL_V}"]
    for tap in TAPS:
        lines.append(f"iref_{tap} vdd iref_{tap} {IREF}")
        bits = dac_code_nets(f"c_{tap}", BITS_OF[tap])
        lines.append(f"xdac_{tap} iref_{tap} {bits} tail_{tap} vdd vss {dac_cell(tap)} unit={dac_unit(tap)}")
        lines.append(f"vam_{tap} tailnode tail_{tap} 0")      # ammeter: current the DAC sinks
        lines += [f"vc_{tap}{b} c_{tap}{b} 0 0" for b in range(BITS_OF[tap])]
        lines += [f"vcb_{tap}{b} c_{tap}b{b} 0 0" for b in range(BITS_OF[tap])]
    control = []
    vdd = _vdd()
    for n, code in enumerate(dac_codes()):
        for tap in TAPS:
            c = min(code, 2 ** BITS_OF[tap] - 1)
            control += [f"alter vc_{tap}{b} dc={vdd if (c >> b) & 1 else 0}" for b in range(BITS_OF[tap])]
            control += [f"alter vcb_{tap}{b} dc={0 if (c >> b) & 1 else vdd}" for b in range(BITS_OF[tap])]
        control.append("op")
        control += [f"let dac_{n}_{tap} = i(vam_{tap})" for tap in TAPS]
        control += [f"print dac_{n}_{tap}" for tap in TAPS]
    return _deck("DAC current per code", "\n".join(lines) + "\n", "\n".join(control) + "\n")


@dataclass(frozen=True)
class DacTable:
    """Current (A) a DAC sinks at each code, from its offset and bit weights at the corner."""
    offset: dict
    weights: dict
    check: dict            # code -> {tap: (measured, from weights)}

    def current(self, tap, code):
        return self.offset[tap] + sum(w for b, w in enumerate(self.weights[tap]) if (int(code) >> b) & 1)

    def lsb(self, tap):
        return (self.current(tap, 2 ** BITS_OF[tap] - 1) - self.offset[tap]) / (2 ** BITS_OF[tap] - 1)

    def worst_nonlinearity_lsb(self):
        return max(abs(m - f) / self.lsb(tap) for row in self.check.values() for tap, (m, f) in row.items())


def parse_dac(log):
    codes = dac_codes()
    found = spice.measures(log, [f"dac_{n}_{tap}" for n in range(len(codes)) for tap in TAPS])
    current = {(code, tap): found[f"dac_{n}_{tap}"] for n, code in enumerate(codes) for tap in TAPS}
    offset = {tap: current[(0, tap)] for tap in TAPS}
    weights = {tap: [current[(1 << b, tap)] - offset[tap] for b in range(BITS_OF[tap])] for tap in TAPS}
    for tap in TAPS:
        if min(weights[tap]) <= 0:
            raise BlockError(f"{tap} DAC: a bit sinks no current ({weights[tap]}): check the ammeter's sign")
    table = DacTable(offset, weights, {})
    check = {code: {tap: (current[(code, tap)], table.current(tap, min(code, 2 ** BITS_OF[tap] - 1)))
                    for tap in TAPS} for code in (63, 21, 42)}
    return DacTable(offset, weights, check)


# ---- clkpre: falling-edge delay and trim slope ------------------------------------------------------

# the trim deck times the second falling edge, which must lie in its record; the block decks place every UI's
# data and window from the delay, so nothing else bounds it (97.6 ps at slow, 104 with the wire loads doubled)
TRIM_DELAY_MAX = 150e-12


def clock_lines(t_stop, trim_node_prefix="trim"):
    """The four bench phases through 50 ohm into the clock path (tx_clkpath, every phase's trim on the same
    nets); B sources, whose pwl(time) sets no breakpoints."""
    lines = []
    for k in range(SLOTS):
        start = T0 + k * UI - CLOCK_EDGE / 2
        pts = stimulus.clock_points(0.0, _vdd(), start, CLOCK_EDGE, FRAME, t_stop)
        lines.append(f"bclk{k} clksrc{k} 0 {stimulus.source_pwl(pts)}")
        lines.append(f"rclk{k} clksrc{k} ck{k} 50")
    lines.append("xclkpath ck0 ck1 ck2 ck3 " + " ".join(f"{trim_node_prefix}{b}" for k in range(SLOTS)
                                                       for b in range(TRIM_BITS)) + f" {PHASES} vdd vss tx_clkpath")
    return lines


PHASES = "ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3"
# the output path's stream pins on the block decks' data nets
STREAM_NETS = {f"{tap}_s{k}{b}": f"d{b}_{tap}{k}" for tap in TAPS for k in range(SLOTS) for b in ("", "b")}


def outpath_line(codes, term_code, streams=STREAM_NETS):
    """The output path (tx_outpath) from the data nets and the phases onto the pads at static tap codes and the
    termination code."""
    return outpath_instance([streams[s] for s in stream_pins()], PHASES, slice_code_ties(codes), term_code)


def trim_lines(code, prefix="trim"):
    return [f"v{prefix}{b} {prefix}{b} vss {{vdd}}" if (code >> b) & 1 else f"v{prefix}{b} {prefix}{b} vss 0"
            for b in range(TRIM_BITS)]


def trim_deck():
    """Four clkpre at the mission code into a size-8 cmlmux4 (the four muxes in parallel, static data), and
    a clkpre on ck0 at each other code of TRIM_SWEEP into its own size-8 mux; second falling edge timed."""
    lines = [spice.cells(["tx_clkpath", "cmlmux4"]), "vsupply vdd 0 {vdd}", "vgnd vss 0 0", "vhi dhi 0 {vdd}"]
    t_stop = T0 + 1.5 * FRAME + TRIM_DELAY_MAX + 50e-12
    lines += clock_lines(t_stop) + trim_lines(TRIM_CENTRE)
    lines.append("xload dhi vss dhi vss vss dhi vss dhi ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 lp ln vdd vss "
                 "cmlmux4 size=8")
    for code in TRIM_SWEEP:
        if code == TRIM_CENTRE:
            continue
        lines += trim_lines(code, f"tr{code}_")
        lines.append(f"xclk_c{code} ck0 " + " ".join(f"tr{code}_{b}" for b in range(TRIM_BITS))
                     + f" ph_c{code} phb_c{code} vdd vss clkpre")
        # load: ph and phb each on a size-8 mux's gates; the other phase pins sit at levels of mid-frame
        lines.append(f"xload_c{code} dhi vss dhi vss vss dhi vss dhi ph_c{code} ph1 ph2 ph3 phb_c{code} phb1 "
                     f"phb2 phb3 lp_c{code} ln_c{code} vdd vss cmlmux4 size=8")
    vdd = _vdd()
    control = [f"tran {MAX_STEP / 2:.3e} {t_stop:.4e} 0 {MAX_STEP / 2:.3e}"]
    for code in TRIM_SWEEP:
        node = "ph0" if code == TRIM_CENTRE else f"ph_c{code}"
        control.append(f"meas tran fall_c{code} when v({node})={vdd / 2} fall=2")
    return _deck("clkpre delay and trim slope", "\n".join(lines) + "\n", "\n".join(control) + "\n")


def parse_trim(log):
    found = spice.measures(log, [f"fall_c{c}" for c in TRIM_SWEEP])
    bench_fall = T0 + 1.5 * FRAME           # second falling 50% crossing of ck0 at the source
    delays = {c: found[f"fall_c{c}"] - bench_fall for c in TRIM_SWEEP}
    if not 0 < delays[TRIM_CENTRE] < TRIM_DELAY_MAX:
        raise BlockError(f"clkpre delay {delays[TRIM_CENTRE] * 1e12:.1f} ps lies outside 0-"
                         f"{TRIM_DELAY_MAX * 1e12:.0f} ps")
    lo, hi = TRIM_SWEEP[0], TRIM_SWEEP[-1]
    slope = (delays[hi] - delays[lo]) / (hi - lo)
    if slope <= 0:
        raise BlockError(f"trim slope {slope * 1e12:.3f} ps/code: a larger code must delay the edge")
    return delays, slope


# ---- output path: per-tap, per-slot pulses at the pad ----------------------------------------------

def pulse_positions():
    """(tap, slot, UI) of each tap's first pulse (its lone one) in the pulse run, in time order; its runs
    start RUN_STARTS later."""
    return [(tap, (PULSE_LEAD_UI + i * PULSE_SPACING_UI) % SLOTS, PULSE_LEAD_UI + i * PULSE_SPACING_UI)
            for i, tap in enumerate(TAPS)]


def pulse_run_length_ui():
    return pulse_positions()[-1][2] + RUN_STARTS[LONG_RUN] + LONG_RUN + PULSE_TAIL_UI


def data_launch_time(n, delay):
    """UI n's data changes DATA_SETUP before window n opens at the mux (bench edge + clkpre delay)."""
    return T0 + (n + 1) * UI + delay - DATA_SETUP


def window_start(n, delay):
    """Nominal start of UI n at the mux gates: ph(n-1 mod 4) falling (window n opens)."""
    return T0 + (n + 1) * UI + delay


def output_stage_lines(tap_ui_bits, delay, codes, t_stop, term_code):
    """clkpre x4 (trim 64), cmlmux4 x4, outsw x4, idac x4, the terminations at term_code, pads and the channel
    stand-in; tap_ui_bits {tap: bits of each UI the tap's mux carries} as PWL sources through 100 ohm, timed by
    `delay`."""
    vdd = _vdd()
    lines = [spice.cells(["tx_clkpath", "tx_outpath"]), "vsupply vdd 0 {vdd}",
             "vgnd vss 0 0", "vfar vfar 0 {vdd}           ; far-end supply of the channel stand-in"]
    lines += clock_lines(t_stop) + trim_lines(TRIM_CENTRE)
    for tap in TAPS:
        bits = np.asarray(tap_ui_bits[tap], dtype=int)
        for k in range(SLOTS):
            levels = bits[k::SLOTS] * vdd
            first = data_launch_time(k, delay)
            pts = stimulus.pwl_points(levels, first, FRAME, DATA_EDGE)
            pts_b = stimulus.pwl_points(vdd - levels, first, FRAME, DATA_EDGE)
            lines += [f"bd_{tap}{k} dsrc_{tap}{k} 0 {stimulus.source_pwl(pts)}",
                      f"rd_{tap}{k} dsrc_{tap}{k} d_{tap}{k} {DATA_R}",
                      f"bdb_{tap}{k} dbsrc_{tap}{k} 0 {stimulus.source_pwl(pts_b)}",
                      f"rdb_{tap}{k} dbsrc_{tap}{k} db_{tap}{k} {DATA_R}"]
        lines.append(f"iref_{tap} vdd iref_{tap} {IREF}")
    lines += [outpath_line(codes, term_code), f"cpad_p padp 0 {PAD_C:.4g}", f"cpad_n padn 0 {PAD_C:.4g}",
              f"rline_p padp vfar {LINE_R}", f"rline_n padn vfar {LINE_R}"]
    return lines


PULSE_VECTORS = ["v(padp)", "v(padn)"] + [f"v(ph{k})" for k in range(SLOTS)] + [f"v(phb{k})" for k in range(SLOTS)]


def pulse_deck(delay, term_code):
    """The output path at PULSE_CODES and the termination code, each tap's data low but for its lone one and its
    run of six."""
    n_ui = pulse_run_length_ui()
    pulsed = {tap: np.zeros(n_ui, dtype=int) for tap in TAPS}
    for tap, _, u in pulse_positions():
        for n, start in RUN_STARTS.items():
            pulsed[tap][u + start:u + start + n] = 1
    t_stop = window_start(n_ui, delay)
    control = (f"tran {MAX_STEP / 2:.3e} {t_stop:.4e} 0 {MAX_STEP:.3e}\n"
               + spice.wrdata_lines("pulse.txt", PULSE_VECTORS))
    lines = output_stage_lines(pulsed, delay, PULSE_CODES, t_stop, term_code)
    return _deck("output path: a lone one and a run of six a tap", "\n".join(lines) + "\n", control)


def ui_starts(t, waves, delay, n_ui):
    """Start of each UI n at the mux gates: midpoint of ph(n-1) falling and phb(n-1) rising (window n opens),
    the edge nearest its nominal time; NaN before the first whole frame or past the record."""
    vdd = _vdd()
    falls = [measure.crossings(t, waves[f"v(ph{k})"], vdd / 2, "fall") for k in range(SLOTS)]
    rises = [measure.crossings(t, waves[f"v(phb{k})"], vdd / 2, "rise") for k in range(SLOTS)]
    start = np.full(n_ui, np.nan)
    for n in range(SLOTS, n_ui):
        target = window_start(n, delay)
        if target > t[-1] - UI:
            break
        j = (n - 1) % SLOTS
        fall = falls[j][np.argmin(np.abs(falls[j] - target))]
        rise = rises[j][np.argmin(np.abs(rises[j] - target))]
        if abs(fall - target) > UI / 2 or abs(rise - target) > UI / 2:
            raise BlockError(f"no ph{j} fall and phb{j} rise within UI/2 of {target * 1e12:.1f} ps")
        start[n] = 0.5 * (fall + rise)
    return start


def slot_timing(start, delay):
    """(offset, width) of each slot, s: its start against the nominal window_start, and its UI, each the
    mean over the whole frames measured."""
    n = np.arange(start.size)
    known = np.isfinite(start[:-1]) & np.isfinite(start[1:])
    if known.sum() < 2 * SLOTS:
        raise BlockError(f"only {known.sum()} UIs with both ends measured, need {2 * SLOTS}")
    width = start[1:] - start[:-1]
    offset = start - np.array([window_start(i, delay) for i in n])
    slots = n[:-1] % SLOTS
    return (np.array([offset[:-1][known & (slots == k)].mean() for k in range(SLOTS)]),
            np.array([width[known & (slots == k)].mean() for k in range(SLOTS)]))


def read_pulse_run(workdir):
    return spice.read_wrdata(Path(workdir) / "pulse.txt", PULSE_VECTORS)


# ---- output stage DC: pad levels against the summed signed tap current -----------------------------

COMPRESSION_STATES = (
    {"pre": 0, "main": 1, "post1": 0, "post2": 0},    # every tap adds: largest positive sum
    {"pre": 1, "main": 1, "post1": 1, "post2": 1},    # side taps oppose main: both pads carry current
)


def compression_deck(term_code):
    """Output stage at DC, slot 0 open (ck0, ck1 high, ck2, ck3 low): each tap's data from a static level,
    codes PULSE_CODES, the terminations at term_code; every reference current scaled together
    0..COMPRESSION_SCALE by a bench control source."""
    vdd = _vdd()
    lines = [spice.cells(["tx_clkpath", "tx_outpath"]), "vsupply vdd 0 {vdd}",
             "vgnd vss 0 0", "vfar vfar 0 {vdd}", "vscale scale 0 1"]
    for k, level in enumerate((1, 1, 0, 0)):
        lines.append(f"vclk{k} clksrc{k} 0 {vdd if level else 0}")
        lines.append(f"rclk{k} clksrc{k} ck{k} 50")
    lines.append("xclkpath ck0 ck1 ck2 ck3 " + " ".join(f"trim{b}" for k in range(SLOTS) for b in range(TRIM_BITS))
                 + f" {PHASES} vdd vss tx_clkpath")
    lines += trim_lines(TRIM_CENTRE)
    for tap in TAPS:
        lines += [f"vd_{tap} dsrc_{tap} 0 0", f"rd_{tap} dsrc_{tap} d_{tap} {DATA_R}",
                  f"vdb_{tap} dbsrc_{tap} 0 {vdd}", f"rdb_{tap} dbsrc_{tap} db_{tap} {DATA_R}"]
        lines.append(f"bref_{tap} vdd iref_{tap} i={IREF}*v(scale)   ; bench reference, scaled with vscale")
    # every slot of a tap on its one static level
    lines.append(outpath_line(PULSE_CODES, term_code, {f"{tap}_s{k}{b}": f"d{b}_{tap}" for tap in TAPS
                                                       for k in range(SLOTS) for b in ("", "b")}))
    lines += [f"rline_p padp vfar {LINE_R}", f"rline_n padn vfar {LINE_R}"]
    # each tap's tail current: its pair's two sides, 8 x size unit devices each (outsw); ids is one unit's
    pair = {tap: [f"@n.xout.x{tap}.xsw.nsw_{side}[ids]" for side in "pn"] for tap in TAPS}
    control = ["save all " + " ".join(v for tap in TAPS for v in pair[tap])]
    step = COMPRESSION_SCALE / (COMPRESSION_POINTS - 1)
    for s, state in enumerate(COMPRESSION_STATES):
        for tap in TAPS:
            control.append(f"alter vd_{tap} dc={vdd if state[tap] else 0}")
            control.append(f"alter vdb_{tap} dc={0 if state[tap] else vdd}")
        # swept down from full scale: each point starts from the last, and the zero-current point (the DACs'
        # nodes nearly floating) is reached by continuation; its operating point from scratch failed at tt
        # with rshunt and at slow without, the reference scaled by the model fault
        control.append(f"dc vscale {COMPRESSION_SCALE} 0 {-step:.6f}")
        control += [f"let tail_{t} = {8 * SIZE[t]}*({pair[t][0]} + {pair[t][1]})" for t in TAPS]
        control.append(spice.wrdata_lines(f"dc_{s}.txt", ["v(padp)-v(padn)"] + [f"tail_{t}" for t in TAPS])
                       .rstrip())
    # rshunt: 1 Gohm from every node to ground (0.7 nA a node at most) where the DACs' nodes can float; with it
    # and the downward sweep the compression op converged at every corner, with and without the model fault
    # (in the other decks it broke the faulted DAC deck's op at fast)
    return _deck("output stage DC compression", "\n".join(lines) + "\n", "\n".join(control) + "\n",
                 ".option rshunt=1e9\n")


def read_compression(workdir):
    """[(state, scale, v_diff, {tap: tail current})] of each DC sweep; the scale is the sweep variable."""
    out = []
    for s, state in enumerate(COMPRESSION_STATES):
        names = ["v(padp)-v(padn)"] + [f"tail_{t}" for t in TAPS]
        scale, cols = spice.read_wrdata(Path(workdir) / f"dc_{s}.txt", names)
        if scale.size != COMPRESSION_POINTS:
            raise BlockError(f"DC sweep {s} has {scale.size} points, expected {COMPRESSION_POINTS}")
        order = np.argsort(scale)          # the sweep runs downward; the fit interpolates on a rising scale
        if np.any(np.diff(scale[order]) <= 0):
            raise BlockError(f"DC sweep {s} repeats a scale point")
        out.append((state, scale[order], cols["v(padp)-v(padn)"][order],
                    {t: cols[f"tail_{t}"][order] for t in TAPS}))
    return out


# ---- links: linear .ac, far-end transimpedance --------------------------------------------------------

# each link's paths: (path, near-end port pair, columns written), the victim first; every link carries the
# victim between two aggressor lines (channels/link_*.sp)
LINK_PATHS = {channel: ((f"{channel}_victim", ("txp", "txn"), ("vr", "vi")),
                        (f"{channel}_aggressor1", ("a1p", "a1n"), ("a1r", "a1i")),
                        (f"{channel}_aggressor2", ("a2p", "a2n"), ("a2r", "a2i"))) for channel in ("short", "long")}
LINKS = tuple(path for paths in LINK_PATHS.values() for path, _, _ in paths)


def link_lines(channel, r_near, far="0", victim=("txp", "txn"), victim_terminated=True):
    """A link with every near end on r_near ohm a pad (the victim's and both neighbours': copies of this slice,
    each on its calibrated termination), far ends 50 ohm a line to node far (the aggressor lines' inside link_*);
    the victim's near end at nodes `victim`, left to the deck's own termination unless victim_terminated."""
    if channel not in LINK_PATHS:
        raise BlockError(f"no link {channel!r}")
    if not r_near > 0:
        raise BlockError(f"near-end termination {r_near!r} ohm must be positive")
    lines = [f'.include "{spice.ROOT}/channels/link_{channel}.sp"',
             f"xlink {victim[0]} {victim[1]} rxp rxn a1p a1n a2p a2n {far} link_{channel}"]
    for path, ports, _ in LINK_PATHS[channel]:
        if path.endswith("_victim"):
            ports = victim if victim_terminated else ()
        lines += [f"rn{node} {node} {far} {r_near:.6g}" for node in ports]
    return lines + [f"rfp rxp {far} 50", f"rfn rxn {far} 50"]


def link_ac_deck(which, r_near):
    """Far-end transimpedance (V per A of differential current) of one link path, by .ac: a differential current
    into that path's near end (the victim's, or an aggressor line's), every near end on r_near ohm a pad (the
    corner's calibrated termination: the neighbours are copies of this slice), far ends 50 ohm a line; pads
    inside link_*."""
    channel = which.partition("_")[0]
    paths = {path: ports for path, ports, _ in LINK_PATHS.get(channel, ())}
    if which not in paths:
        raise BlockError(f"no link path {which!r}")
    drive = paths[which]
    lines = link_lines(channel, r_near) + [f"iacp 0 {drive[0]} dc 0 ac 0.5", f"iacn {drive[1]} 0 dc 0 ac 0.5"]
    f = ac_frequencies()
    control = (f"ac lin {f.size} {f[0]:.6e} {f[-1]:.6e}\n"
               + "let zr = real(v(rxp)-v(rxn))\nlet zi = imag(v(rxp)-v(rxn))\n"
               + spice.wrdata_lines("ac.txt", ["zr", "zi"]))
    return (f"* {which}: far-end transimpedance\n" + "\n".join(lines) + "\n.control\n" + control
            + "echo DONE\n.endc\n.end\n")


def read_link_ac(workdir):
    f, cols = spice.read_wrdata(Path(workdir) / "ac.txt", ["zr", "zi"])
    _check_ac_grid(f, workdir)
    return cols["zr"] + 1j * cols["zi"]


def _check_ac_grid(f, workdir):
    want = ac_frequencies()
    if f.size != want.size or not np.allclose(f, want, rtol=1e-6):
        raise BlockError(f"{workdir}: .ac frequencies do not match the grid ({f.size} of {want.size})")


def link_paths_deck(channel, r_near):
    """A link's three far-end transimpedances (link_ac_deck's paths) from one .ac: the same network and
    terminations, a differential current into the victim's far end instead, read at the victim's and each
    aggressor's near end. R, L, C, coupled L and a lossless line are reciprocal, so each near-end reading per amp
    is that path's far-end transimpedance (the three runs' files to every written digit at slow), for one .ac in
    place of three."""
    lines = link_lines(channel, r_near) + ["iacp 0 rxp dc 0 ac 0.5", "iacn rxn 0 dc 0 ac 0.5"]
    f = ac_frequencies()
    control = [f"ac lin {f.size} {f[0]:.6e} {f[-1]:.6e}"]
    for _, (p, n), (re_col, im_col) in LINK_PATHS[channel]:
        control += [f"let {re_col} = real(v({p})-v({n}))", f"let {im_col} = imag(v({p})-v({n}))"]
    columns = [c for _, _, cols in LINK_PATHS[channel] for c in cols]
    return (f"* {channel} link: near-end transimpedances from the victim's far end\n" + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n" + spice.wrdata_lines("ac.txt", columns)
            + "echo DONE\n.endc\n.end\n")


def read_link_paths(channel, workdir):
    """{path: far-end transimpedance} of a link from link_paths_deck's run in workdir."""
    if channel not in LINK_PATHS:
        raise BlockError(f"no link {channel!r}")
    columns = [c for _, _, cols in LINK_PATHS[channel] for c in cols]
    f, cols = spice.read_wrdata(Path(workdir) / "ac.txt", columns)
    _check_ac_grid(f, workdir)
    return {path: cols[re_col] + 1j * cols[im_col] for path, _, (re_col, im_col) in LINK_PATHS[channel]}


def link_transient_deck(edge, t_pulse, t_stop, r_near):
    """Short link's victim path, ideal Thevenin one-UI pulse of 1 mA of differential current into r_near ohm a pad
    (the calibrated termination's DC value): the .ac-to-pulse check's reference (a linear network: the stand-in here
    is the bench's, not the IP's)."""
    if not r_near > 0:
        raise BlockError(f"near-end termination {r_near!r} ohm must be positive")
    points = stimulus.pwl_points(np.array([0, 1, 0, 0]), t_pulse - UI, UI, edge)
    v_line = 0.5e-3 * r_near
    src_p = stimulus.pwl([(t, v_line * v) for t, v in points])
    src_n = stimulus.pwl([(t, -v_line * v) for t, v in points])
    # the victim's path alone: each quiet aggressor line ends at the breakout in line_short's matched lossless T
    # line, so it stands there as 50 ohm until a wave sent back returns from its near end (2.2 ns and twice the
    # line's loss later, coupled back at -30 dB); the whole link's four more ladders cost the transient 6x
    lines = [f'.include "{spice.ROOT}/channels/link_short.sp"',
             "xlink txp txn rxp rxn a1cp a1cn a2cp a2cn 0 link_short_victim"]
    lines += [f"rq{node} {node} 0 50" for node in ("a1cp", "a1cn", "a2cp", "a2cn")]
    lines += ["rfp rxp 0 50", "rfn rxn 0 50"]
    lines += [f"vsp sp 0 {src_p}", f"vsn sn 0 {src_n}", f"rsp sp txp {r_near:.6g}", f"rsn sn txn {r_near:.6g}"]
    # 0.25 ps steps: at 1 ps the trapezoidal rule's phase error on the 1 ns ladder alone is ~1% of the peak
    control = (f"tran 0.1p {t_stop:.4e} 0 {LINK_CHECK_STEP:.1e}\n" + spice.wrdata_lines("far.txt", ["v(rxp)-v(rxn)"]))
    return "* short link: transient pulse\n" + "\n".join(lines) + "\n.control\n" + control + "echo DONE\n.endc\n.end\n"


# ---- agreement: the output path driving the real short link ------------------------------------------

CHECK_PATTERN = [1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0]
CHECK_CODES = {"pre": 10, "main": 60, "post1": 20, "post2": 4}


def check_bits():
    """Bits of the agreement run: idle zeros, the pattern, zeros; tap streams as the lane's tapalign makes."""
    return np.array([0] * PULSE_LEAD_UI + CHECK_PATTERN + [0] * 4, dtype=int)


def tap_streams(bits):
    out = {}
    for tap in TAPS:
        idx = np.arange(bits.size) + CURSOR[tap]
        s = np.zeros_like(bits)
        ok = (idx >= 0) & (idx < bits.size)
        s[ok] = bits[idx[ok]]
        out[tap] = s
    return out


def check_deck(delay, t_stop, term_code, r_near):
    """The output path (CHECK_CODES, the terminations at term_code) into the short link and a 50 ohm far end
    instead of the stand-in, the quiet neighbours' near ends on r_near ohm a pad (the model's calibrated pads)."""
    lines = output_stage_lines(tap_streams(check_bits()), delay, CHECK_CODES, t_stop, term_code)
    lines = [ln for ln in lines if not ln.startswith(("rline_", "cpad_"))]     # the link carries the pads
    lines += link_lines("short", r_near, far="vfar", victim=("padp", "padn"), victim_terminated=False)
    control = (f"tran {MAX_STEP / 2:.3e} {t_stop:.4e} 0 {MAX_STEP:.3e}\n"
               + spice.wrdata_lines("check.txt", ["v(rxp)-v(rxn)", "v(padp)-v(padn)"]))
    return _deck("output path into the short link", "\n".join(lines) + "\n", control)
