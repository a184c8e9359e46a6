"""Serializer bench: div5 + four ser5 + tapalign in transistors, PRBS words timed from clk_word, every tap
and slot checked in its mux window; flop-to-flop, word hand-over and mux-input margins; power at VDD."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from txslice import measure, spice, stimulus
from txslice.slice import FRAME, TAPS, WORD

START = 100e-12              # first ph0 rising edge (50% point) at the pins
CLOCK_EDGE = 15e-12          # bench phase edges, 0-100%, through 50 ohm
DATA_EDGE = 20e-12           # word-source edges, 0-100%, through 100 ohm
ARRIVAL = {"late": 400e-12, "early": 50e-12}    # logic output delay after clk_word rises, both ends
MAX_STEP = 1e-12
CELLS = ["tx_serpath", "tx_clkpath"]
TAP_OFFSET = {"pre": 1, "main": 0, "post1": -1, "post2": -2}        # bit b[n + offset]
MUX_GATE_FINS = {"pre": 62, "main": 250, "post1": 125, "post2": 62}  # 2.5, 10, 5, 2.5 fF of mux data gate
N_WORDS = 4                  # word 0 loads on ph0 edge 2, then words 1..3 with late/early/late arrival
FIRST_LOAD_EDGE = 2          # with the ring started at q = 1000
DIV5_START = {"all0": "0000", "all1": "1111", "twohot": "1010", "twohot_far": "1001", "run": "1000"}
DIV5_CYCLES = 26
SETTLE_CYCLES = 10

# tapalign flip-flops: name, D net, clock net (hierarchical ngspice names); slot k launches on ph(k).
# post2 slots 1 and 3 take pre's qb (their outputs are swapped in tapalign)
SLOT_SOURCES = {"pre": ("xalign.a1", "xalign.a2", "xalign.b3", "s0"),
                "main": ("xalign.a0", "xalign.a1", "xalign.b2", "xalign.b3"),
                "post1": ("pre_s2", "xalign.a0", "pre_s0", "xalign.b2"),
                "post2": ("main_s2", "pre_s2b", "main_s0", "pre_s0b")}
SLOT_CLOCKS = ("xalign.ck0", "xalign.ck1", "xalign.ck2", "xalign.ck3")
TAPALIGN_CAPTURES = ([(f"a{j}", f"s{j}", "xalign.ck2") for j in range(4)]
                     + [(f"b{j}", f"xalign.a{j}", "xalign.ck0") for j in (2, 3)]
                     + [(f"{tap}_{k}", SLOT_SOURCES[tap][k], SLOT_CLOCKS[k]) for tap in TAPS for k in range(4)])
DIV5_D = ("xdiv.d0", "xdiv.d1", "xdiv.d2", "xdiv.d3")
DIV5_INVERTED = (False, True, False, True)   # div5 holds its ring as q0, !q1, q2, !q3
CLKPRE_CODE = 64             # mid trim: the mux windows as the muxes see them
CLKPRE_LOAD_FINS = 1600      # four muxes' clock gates on each predriver output (~100 fF)


def inv(name, a, y, fins, supply="vdd"):
    return "\n".join(
        f"N{name}_{kind} {y} {a} {rail} {rail} {model} l=20n nfin={fins} asej={{{fins}*7.29e-16}} "
        f"adej={{{fins}*7.29e-16}} psej={{{fins}*5.4e-8}} pdej={{{fins}*5.4e-8}}"
        for kind, rail, model in (("n", "vss", "nmos_lvt"), ("p", supply, "pmos_lvt"))) + "\n"


def gate_load(name, net, fins):
    """Stand-in mux data gate: an NMOS with source and drain on vss."""
    return (f"N{name} vss {net} vss vss nmos_lvt l=20n nfin={fins} asej={{{fins}*7.29e-16}} "
            f"adej={{{fins}*7.29e-16}} psej={{{fins}*5.4e-8}} pdej={{{fins}*5.4e-8}}\n")


def clocks():
    lines = []
    for k in range(4):
        delay = START + k * FRAME / 4 - CLOCK_EDGE / 2
        lines.append(f"vph{k} phsrc{k} 0 pulse(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{FRAME / 2 - CLOCK_EDGE:.4e} {FRAME:.4e})")
        lines.append(f"rph{k} phsrc{k} ph{k} 50")
    return "\n".join(lines) + "\n"


def ring_ic(prefix, state, vdd):
    # a flop holding 1 has its slave node s (D inverted) at 0; flops 1 and 3 hold their q inverted
    held = [(bit == "1") != inverted for bit, inverted in zip(state, DIV5_INVERTED)]
    return " ".join(f"v({prefix}.xq{i}.s)={0 if one else vdd}" for i, one in enumerate(held))


def div5_deck(state, vdd):
    t_stop = START + DIV5_CYCLES * FRAME
    return ("* div5 from one power-up state\n" + spice.header() + spice.cells(["clkbuf", "dff", "div5"])
            + "vsupply vdd 0 {vdd}\nvbench vdd_bench 0 {vdd}\n" + clocks()
            + "xdiv ph0 vdd clk_word load vdd vss div5\nvgnd vss 0 0\n"   # rst_n high: a power-up without reset
            # loads: the logic's clock input, and the load pins of four ser5 (one 2-fin inverter each)
            + inv("logic_ck", "clk_word", "logic_ckb", 2, "vdd_bench")
            + "".join(inv(f"ser{k}_load", "load", f"ser{k}_loadb", 2, "vdd_bench") for k in range(4))
            + f".ic {ring_ic('xdiv', state, vdd)}\n"
            + ".options klu\n.control\n"
            + f"tran 0.5p {t_stop:.4e} 0 {MAX_STEP:.1e}\n"
            + spice.wrdata_lines("div5.txt", ["v(xdiv.ck)", "v(load)", "v(clk_word)"])
            + "echo DONE\n.endc\n.end\n")


def load_pattern(load_at_edges, period=5):
    """First edge index from which load is seen high on exactly one edge in every `period` to the end.

    load_at_edges: 0/1 per ph0 edge. Raises if no such index leaves three periods to check."""
    loads = np.asarray(load_at_edges)
    if loads.ndim != 1 or loads.size == 0 or not np.all((loads == 0) | (loads == 1)):
        raise ValueError("load_at_edges must be a non-empty sequence of 0/1")
    for first in np.flatnonzero(loads):
        if loads.size - first < 3 * period:
            break
        expected = (np.arange(loads.size - first) % period == 0).astype(int)
        if np.array_equal(loads[first:], expected):
            return int(first)
    raise ValueError("load never settles to one edge in every %d" % period)


def run_load_edges(t_stop):
    """ph0 edges where the ser5 take a word: every fifth from FIRST_LOAD_EDGE with a frame of the run after
    it, so the one after the last word (it takes that word again) is judged like the others."""
    first = START + FIRST_LOAD_EDGE * FRAME
    if t_stop < first + FRAME:
        raise ValueError("the run ends before its first load edge has a frame after it")
    return first + WORD * np.arange(int((t_stop - FRAME - first) // WORD) + 1)


def setup_hold(data_times, clock_times):
    """Setup (edge minus last data crossing before it) and hold (first crossing at or after it minus the
    edge) for each clock edge; inf where the data does not move on that side of the run."""
    d = np.sort(np.asarray(data_times, dtype=float))
    c = np.asarray(clock_times, dtype=float)
    if d.size == 0 or c.size == 0:
        raise ValueError("no data or clock crossings")
    i = np.searchsorted(d, c, side="left")
    setup = np.where(i > 0, c - d[np.maximum(i - 1, 0)], np.inf)
    hold = np.where(i < d.size, d[np.minimum(i, d.size - 1)] - c, np.inf)
    return setup, hold


def window_margins(data_times, starts, ends):
    """Data stable before each window start and after each end; a crossing inside a window makes both negative."""
    d = np.sort(np.asarray(data_times, dtype=float))
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if d.size == 0 or starts.size == 0 or starts.size != ends.size or np.any(ends <= starts):
        raise ValueError("need data crossings and windows with end after start")
    i_end = np.searchsorted(d, ends, side="left")
    i_start = np.searchsorted(d, starts, side="right")
    setup = np.where(i_end > 0, starts - d[np.maximum(i_end - 1, 0)], np.inf)
    hold = np.where(i_start < d.size, d[np.minimum(i_start, d.size - 1)] - ends, np.inf)
    return setup, hold


def expected_bit(bits, tap, k, frame):
    """Bit that tap sends in slot k of window frame `frame`, or None outside the words sent.

    Stream k carries serial bit 4(m - FIRST_LOAD_EDGE) + k in the frame launched on ph0 edge m; main
    takes it one frame later (architecture, tap-stream table)."""
    n = 4 * (frame - 1 - FIRST_LOAD_EDGE) + k + TAP_OFFSET[tap]
    return int(bits[n]) if 0 <= n < len(bits) else None


def word_sources(words, change_times, vdd):
    """PWL word pins: word 0 from t = 0, word j from change_times[j - 1]."""
    lines = []
    for i in range(20):
        pts = [(0.0, words[0, i] * vdd)]
        for j in range(1, len(words)):
            if words[j, i] != words[j - 1, i]:
                t = change_times[j - 1]
                pts += [(t - DATA_EDGE / 2, words[j - 1, i] * vdd), (t + DATA_EDGE / 2, words[j, i] * vdd)]
        lines.append(f"vw{i} wsrc{i} 0 {stimulus.pwl(pts)}")
        lines.append(f"rw{i} wsrc{i} w{i} 100")
    return "\n".join(lines) + "\n"


def outputs():
    return [f"{tap}_s{k}{b}" for tap in TAPS for b in ("", "b") for k in range(4)]


# the serializer path is one tx_serpath, xser: its div5 xdiv5, ser5 xser0..3, tapalign xalign, and its load strobe
# and slot streams are nets inside it. The bench names them as it did when it wrote the blocks itself.
INSIDE = {"xdiv": "xser.xdiv5", "load": "xser.load", "xalign": "xser.xalign"}
INSIDE.update({f"xser{k}": f"xser.xser{k}" for k in range(4)})
INSIDE.update({f"s{k}": f"xser.s{k}" for k in range(4)})


def inside(net):
    """The ngspice name of a bench net name: xdiv.d0 is xser.xdiv5.d0, s2 is xser.s2; the pins keep theirs."""
    head, dot, rest = net.partition(".")
    return INSIDE[head] + dot + rest if head in INSIDE else net


def probe_nets():
    nets = ["ph0", "ph1", "ph2", "ph3", "clk_word", "load", "s0", "s1", "s2", "s3"]
    nets += ["xdiv.ck"] + list(DIV5_D)
    for k in range(4):
        nets += [f"xser{k}.ck"] + [f"xser{k}.d{i}" for i in range(5)]
    nets += [f"w{i}" for i in range(20)]
    nets += [f"xalign.ck{j}" for j in range(4)]
    nets += [f"xalign.a{j}" for j in range(4)] + [f"xalign.b{j}" for j in (2, 3)]
    nets += [f"mph{j}" for j in range(4)] + [f"mphb{j}" for j in range(4)]
    nets += outputs()
    return nets + ["i(vsupply)"]


def probes():
    return [f"v({inside(n)})" for n in probe_nets()[:-1]] + ["i(vsupply)"]


def serializer_deck(words, change_times, vdd, t_stop):
    lines = ["* serializer: div5, ser5 x4, tapalign", spice.header(), spice.cells(CELLS),
             "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "vgnd vss 0 0", clocks(),
             word_sources(words, change_times, vdd),
             "xser " + " ".join(f"w{j}" for j in range(20)) + " clk_word ph0 ph1 ph2 ph3 " + " ".join(outputs())
             + " vdd vdd vdd vss tx_serpath"]   # rst_n and idle_n high: the run starts from the .ic below
    lines.append(inv("logic_ck", "clk_word", "logic_ckb", 2, "vdd_bench").rstrip())
    # the muxes' clocks: the clock path at mid trim on the same phases, its own supply, stand-in mux clock gates
    trim = " ".join("vdd_bench" if CLKPRE_CODE >> b & 1 else "vss" for k in range(4) for b in range(7))
    lines.append(f"xclkpath ph0 ph1 ph2 ph3 {trim} " + " ".join(f"mph{k}" for k in range(4)) + " "
                 + " ".join(f"mphb{k}" for k in range(4)) + " vdd_bench vss tx_clkpath")
    for k in range(4):
        lines.append(gate_load(f"ld_mph{k}", f"mph{k}", CLKPRE_LOAD_FINS).rstrip())
        lines.append(gate_load(f"ld_mphb{k}", f"mphb{k}", CLKPRE_LOAD_FINS).rstrip())
    for tap in TAPS:
        for k in range(4):
            for b in ("", "b"):
                net = f"{tap}_s{k}{b}"
                lines.append(gate_load(f"ld_{net}", net, MUX_GATE_FINS[tap]).rstrip())
    # storage nodes start at 0 (slave node high, and its complement low in the two-output flops) except
    # the div5 ring, so every flop starts from a defined state
    flops = [f"xser{k}.xf{i}" for k in range(4) for i in range(5)]
    flops += [f"xalign.x{name}" for name, _, _ in TAPALIGN_CAPTURES]
    pairs = [f"xalign.x{tap}_{k}" for tap in TAPS for k in range(4)]
    lines.append(f".ic {ring_ic(inside('xdiv'), DIV5_START['run'], vdd)} "
                 + " ".join(f"v({inside(f)}.s)={vdd}" for f in flops) + " " + " ".join(f"v({inside(f)}.sb)=0" for f in pairs))
    # KLU: same waveforms as the default solver on this deck, a third less CPU
    lines += [".options klu", ".control", f"tran 0.5p {t_stop:.4e} 0 {MAX_STEP:.1e}",
              spice.wrdata_lines("serializer.txt", probes()).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_div5(workdir, vdd):
    """Loads from every start state; clk_word rising edges of the state the main run starts from."""
    first_regular, cw_rises = {}, None
    for name, state in DIV5_START.items():
        sub = Path(workdir) / f"div5_{name}"
        spice.run(div5_deck(state, vdd), sub, "div5")
        t, v = spice.read_wrdata(sub / "div5.txt", ["ck", "load", "clk_word"])
        edges = measure.crossings(t, v["ck"], vdd / 2, "rise")
        seen = (measure.sample(t, v["load"], edges) > vdd / 2).astype(int)
        try:
            first_regular[name] = load_pattern(seen)
        except ValueError:
            first_regular[name] = None
        if name == "run":
            cw_rises = measure.crossings(t, v["clk_word"], vdd / 2, "rise")
    return first_regular, cw_rises


def worst_of(margins):
    """(value, name) of the smallest margin in {name: value}."""
    if not margins:
        raise ValueError("no margins to compare")
    name = min(margins, key=lambda n: margins[n])
    return margins[name], name


def crossing_margins(t, v, vdd, t_from, load_edges):
    """Setup and hold of every flop-to-flop crossing by flop name: data at D against the flop's clock pin."""
    setups, holds = {}, {}

    def take(name, d_net, clk_net, edge, skip_setup=None):
        clk = measure.crossings(t, v[clk_net], vdd / 2, edge)
        clk = clk[(clk > t_from) & (clk < t[-1] - FRAME)]
        setup, hold = setup_hold(measure.crossings(t, v[d_net], vdd / 2, "both"), clk)
        if skip_setup is not None:
            setup = setup[~skip_setup(clk)]
        setups[name], holds[name] = setup.min(), hold.min()

    def at_load(clk):
        return np.min(np.abs(clk[:, None] - load_edges[None, :]), axis=1) < FRAME / 4

    for i in range(4):
        take(f"div5 q{i}", DIV5_D[i], "xdiv.ck", "rise")
    for k in range(4):
        for i in range(5):
            # setup on the load edge is the word hand-over, reported on its own
            take(f"ser5 {k} bit {i}", f"xser{k}.d{i}", f"xser{k}.ck", "rise", skip_setup=at_load)
        take(f"div5 load -> ser5 {k}", "load", f"xser{k}.ck", "rise")
    for name, d_net, clk_net in TAPALIGN_CAPTURES:
        take(f"tapalign {name}", d_net, clk_net, "rise")
    return {"setup": worst_of(setups), "hold": worst_of(holds)}


def analyse(t, v, vdd, bits, load_edges):
    t_from = load_edges[0] - FRAME / 2
    worst = crossing_margins(t, v, vdd, t_from, load_edges)

    # word hand-over: setup at the mux-flop D on load edges, hold at the word pins after them
    word_setup, word_hold = np.inf, np.inf
    for k in range(4):
        clk = measure.crossings(t, v[f"xser{k}.ck"], vdd / 2, "rise")
        near = np.min(np.abs(clk[:, None] - load_edges[None, 1:]), axis=1) < FRAME / 4
        edges = clk[near]
        if edges.size != load_edges.size - 1:
            raise spice.SpiceError(f"ser5 {k}: found {edges.size} load edges, expected {load_edges.size - 1}")
        for m in range(5):
            setup, _ = setup_hold(measure.crossings(t, v[f"xser{k}.d{m}"], vdd / 2, "both"), edges)
            _, hold = setup_hold(measure.crossings(t, v[f"w{k + 4 * m}"], vdd / 2, "both"), edges)
            word_setup, word_hold = min(word_setup, setup.min()), min(word_hold, hold.min())

    # mux windows at the tapalign phase pins (window k from ph(k-1) falling to ph(k) falling) and as the
    # mux sees them through clkpre (phb(k-1) rising to ph(k) falling), later by the predriver's delay
    falls = [measure.crossings(t, v[f"ph{j}"], vdd / 2, "fall") for j in range(4)]
    pre_rise = [measure.crossings(t, v[f"mphb{j}"], vdd / 2, "rise") for j in range(4)]
    pre_fall = [measure.crossings(t, v[f"mph{j}"], vdd / 2, "fall") for j in range(4)]
    bench = check_slots(t, v, vdd, bits, falls, falls, load_edges[0])
    at_clkpre = check_slots(t, v, vdd, bits, pre_rise, pre_fall, load_edges[0])
    return dict(worst=worst, word_setup=word_setup, word_hold=word_hold, bench=bench, clkpre=at_clkpre,
                skew=pair_skew(t, v, vdd, t_from))


def check_slots(t, v, vdd, bits, start_edges, end_edges, t_from):
    """Bits at the middle of every window k of every frame, and data stability round the windows.

    Window k of a frame runs from the start_edges[k-1] crossing before each end_edges[k] crossing; it
    belongs to the frame whose nominal window starts up to 175 ps before it (the predriver's lag)."""
    errors = checked = 0
    setups, holds = {}, {}
    for tap in TAPS:
        for k in range(4):
            ends = end_edges[k][end_edges[k] > t_from]
            starts = np.array([start_edges[(k - 1) % 4][start_edges[(k - 1) % 4] < e][-1] for e in ends])
            frames = np.floor((starts - START - (k + 1) * FRAME / 4 + 25e-12) / FRAME).astype(int)
            d, db = v[f"{tap}_s{k}"], v[f"{tap}_s{k}b"]
            keep = []
            for i, frame in enumerate(frames):
                want = expected_bit(bits, tap, k, frame)
                if want is None or ends[i] > t[-1] - FRAME / 4:
                    continue
                keep.append(i)
                mid = (starts[i] + ends[i]) / 2
                got = measure.sample(t, d, mid)[0] > vdd / 2
                got_b = measure.sample(t, db, mid)[0] > vdd / 2
                checked += 1
                errors += int(got != bool(want) or got_b == bool(want))
            if not keep:
                raise spice.SpiceError(f"{tap} slot {k}: no window to check")
            crossings = np.concatenate([measure.crossings(t, d, vdd / 2, "both"),
                                        measure.crossings(t, db, vdd / 2, "both")])
            setup, hold = window_margins(crossings, starts[keep], ends[keep])
            setups[f"{tap}_s{k}"], holds[f"{tap}_s{k}"] = setup.min(), hold.min()
    return dict(errors=errors, checked=checked, setup=worst_of(setups), hold=worst_of(holds))


def pair_skew(t, v, vdd, t_from):
    """Largest gap between a d crossing and the nearest db crossing: it becomes pulse-width distortion.

    d crossings in the last quarter frame of the run are left out: their db partner may fall after its end."""
    t_to = t[-1] - FRAME / 4
    skew = 0.0
    for tap in TAPS:
        for k in range(4):
            t_d = measure.crossings(t, v[f"{tap}_s{k}"], vdd / 2, "both")
            t_db = measure.crossings(t, v[f"{tap}_s{k}b"], vdd / 2, "both")
            judged = t_d[(t_d > t_from) & (t_d < t_to)]
            if judged.size == 0 or t_db.size == 0:
                raise spice.SpiceError(f"{tap} slot {k}: no d/db crossings to compare")
            skew = max(skew, np.max(np.min(np.abs(judged[:, None] - t_db[None, :]), axis=1)))
    return skew


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default=None)
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/serializer" / corner)
    vdd = spice.corner_value("vdd")

    first_regular, cw_rises = run_div5(workdir, vdd)
    loads_ok = all(f is not None and f <= SETTLE_CYCLES for f in first_regular.values())

    # seed picked so every word bit changes at least once over the four words: each mux-flop D moves
    bits = measure.prbs(15, 20 * N_WORDS, seed=0x9d)
    words = bits.reshape(N_WORDS, 20)
    # word j (j >= 1) follows the clk_word rise after ph0 edge 5j - 1, late and early arrivals in turn
    change_times = []
    for j in range(1, N_WORDS):
        edge = START + (5 * j - 1) * FRAME
        rise = cw_rises[(cw_rises > edge) & (cw_rises < edge + FRAME)]
        if rise.size != 1:
            raise spice.SpiceError(f"div5 run: no clk_word rise after ph0 edge {5 * j - 1}")
        change_times.append(rise[0] + ARRIVAL["late" if j % 2 else "early"])
    t_stop = START + (FIRST_LOAD_EDGE + 5 * N_WORDS + 2) * FRAME + 3 * FRAME / 4
    load_edges = run_load_edges(t_stop)
    spice.run(serializer_deck(words, change_times, vdd, t_stop), workdir, "serializer")
    names = probe_nets()          # the bench's names, the columns in probes()' order
    t, v = spice.read_wrdata(workdir / "serializer.txt", names)

    # clk_word in the full run must match the div5 run the word timing came from
    cw_main = measure.crossings(t, v["clk_word"], vdd / 2, "rise")
    drift = max(np.min(np.abs(cw_main - c)) for c in np.array(change_times) - np.array(
        [ARRIVAL["late" if j % 2 else "early"] for j in range(1, N_WORDS)]))
    if drift > 2e-12:
        raise spice.SpiceError(f"clk_word in the full run is {drift * 1e12:.1f} ps off the div5 run")

    res = analyse(t, v, vdd, bits, load_edges)
    i_supply = -v["i(vsupply)"]
    span = (t >= load_edges[1]) & (t <= load_edges[1] + 3 * WORD)
    if t[-1] < load_edges[1] + 3 * WORD:
        raise spice.SpiceError("run too short for three words of supply current")
    power = vdd * np.trapezoid(i_supply[span], t[span]) / (3 * WORD)

    for name, first in first_regular.items():
        print(f"worst-case info: div5 from {name}: regular loads from edge {first}", file=sys.stderr)
    for kind in ("setup", "hold"):
        print(f"worst-case info: {kind} {res['worst'][kind][0] * 1e12:.1f} ps at {res['worst'][kind][1]}",
              file=sys.stderr)
        for view in ("bench", "clkpre"):
            print(f"worst-case info: mux {kind} ({view} windows) {res[view][kind][0] * 1e12:.1f} ps at "
                  f"{res[view][kind][1]}", file=sys.stderr)
    print(f"div5_loads_ok = {int(loads_ok)}")
    # a state that never settles shows as the run length (and div5_loads_ok = 0)
    print(f"div5_settle_cycles = {max(DIV5_CYCLES if f is None else f for f in first_regular.values())}")
    print(f"serializer_errors = {res['bench']['errors']}")
    print(f"serializer_bits = {res['bench']['checked']}")
    print(f"serializer_errors_clkpre = {res['clkpre']['errors']}")
    print(f"min_crossing_setup_ps = {res['worst']['setup'][0] * 1e12:.1f}")
    print(f"min_crossing_hold_ps = {res['worst']['hold'][0] * 1e12:.1f}")
    print(f"mux_setup_ps = {res['bench']['setup'][0] * 1e12:.1f}")
    print(f"mux_hold_ps = {res['bench']['hold'][0] * 1e12:.1f}")
    print(f"mux_setup_clkpre_ps = {res['clkpre']['setup'][0] * 1e12:.1f}")
    print(f"mux_hold_clkpre_ps = {res['clkpre']['hold'][0] * 1e12:.1f}")
    print(f"word_setup_ps = {res['word_setup'] * 1e12:.1f}")
    print(f"word_hold_ps = {res['word_hold'] * 1e12:.1f}")
    print(f"tapalign_pair_skew_ps = {res['skew'] * 1e12:.1f}")
    print(f"serializer_power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
