"""Slice modes bench: the datasheet's minimal deck (tests/cases/tx_slice_minimal.sp) at the corner, carried through
reset, mission, electrical idle, mission again and power-down; its DC operating points in reset and power-down; the
DACs' wake-up from power-down on the output path with static data."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from txslice import measure, spice
from txslice.slice import UI

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/tx_slice_minimal.sp"
WORD = (1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0)   # the deck's w0..w19, w0 first
FLIPPED = (0,) + WORD[1:]    # w0 falls at FLIP_AT, 100 ps after the second clk_word rise, as the logic launches
FLIP_AT = 1.855e-9
EDGE = 20e-12                # mode pins' edges, 0-100%, through 100 ohm as rst_n
IDLE_AT = 3.2e-9             # idle_n falls (50%): mission before
WAKE_AT = 4.4e-9             # idle_n rises
PD_AT = 6.0e-9               # idle_n and dac_en fall: power-down with the phases running
T_STOP = 7.4e-9
MISSION = (0.9e-9, 3.15e-9)  # bits compared in mission: the first word (taken before clk_word's first rise) is on
                             # the pads by ~0.8 ns; the flipped one from ~2.6 ns
IDLE = (3.6e-9, 4.4e-9)      # idle read once its entry has settled
AFTER_WAKE = (4.8e-9, 5.95e-9)
POWER_DOWN = (6.6e-9, 7.4e-9)
WAKE_LEVEL = 0.8             # awake: each bit decided right with |vdiff| at 80% of mission's smallest or more
SETTLE = 0.01                # the DACs' wake-up: the pads' difference within 1% of its final value
REFERENCES_A = 4 * 50e-6     # the deck's four DAC references, drawn from vdd there: left out of the slice's supply
DAC_EN_AT = 0.2e-9
DAC_T_STOP = 80e-9          # slow settles in 35.7 ns (past 0.8 of 40 ns); the last fifth must lie in the band


class ModesError(RuntimeError):
    """A reading the bench can't use."""


def pwl(node, points, vdd):
    """A B source and its 100 ohm into node, from (time, level 0/1) corners."""
    pairs = ", ".join(f"{t:.4e}, {level * vdd:.4g}" for t, level in points)
    return [f"b{node} {node}_src 0 v=pwl(time, {pairs}, 1, {points[-1][1] * vdd:.4g})",
            f"r{node} {node}_src {node} 100"]


def step(at, start, end):
    """Corners of a step from start to end (0/1) centred at `at`."""
    return [(0.0, start), (at - EDGE / 2, start), (at + EDGE / 2, end)]


def deck_body(text):
    """The minimal deck's circuit without its model lines, includes or control: the bench adds the corner's header
    and cells. A deck whose parts are not where expected raises."""
    pre = re.match(r"(?s)(\*[^\n]*\n)+\.control\n.*?\.endc\n", text)
    if not pre or "pre_osdi" not in pre.group(0):
        raise ModesError("the minimal deck does not open with its pre_osdi block")
    body = text[pre.end():]
    for pattern in (r"(?m)^\.include /\S+\.pm\n", r"(?m)^\.temp .*\n", r"(?m)^\.param vdd=.*\n"):
        body, n = re.subn(pattern, "", body)
        if n != 1:
            raise ModesError(f"the minimal deck has {n} lines of {pattern!r}")
    body, n = re.subn(r"(?m)^\.include \.\./\.\./circuits/\S+\.sp\n", "", body)
    if n < 10:
        raise ModesError(f"the minimal deck includes only {n} cells")
    control = body.find("\n.control\n")
    if control < 0 or "rst_n hi hi tx_slice" not in body:
        raise ModesError("the minimal deck has no control block or no mode pins in mission")
    return body[:control + 1]


def modes_deck(text, vdd):
    """The deck's slice through mission, idle, mission and power-down, to T_STOP."""
    body = deck_body(text).replace("rst_n hi hi tx_slice", "rst_n idle_n dac_en tx_slice")
    if body.count("vw0 ws0 0 {vdd}\n") != 1:
        raise ModesError("the minimal deck's w0 is not a source at vdd")
    body = body.replace("vw0 ws0 0 {vdd}\n", "")
    idle_n = step(IDLE_AT, 1, 0)[:-1] + [(IDLE_AT + EDGE / 2, 0), (WAKE_AT - EDGE / 2, 0), (WAKE_AT + EDGE / 2, 1),
                                        (PD_AT - EDGE / 2, 1), (PD_AT + EDGE / 2, 0)]
    lines = ["* slice modes: mission, idle, mission, power-down", spice.header(), spice.cells(["tx_slice", "clkbuf"]),
             body] + pwl("idle_n", idle_n, vdd) + pwl("dac_en", step(PD_AT, 1, 0), vdd)
    lines += [f"bw0 ws0 0 v=pwl(time, 0, {vdd:.4g}, {FLIP_AT - EDGE / 2:.4e}, {vdd:.4g}, {FLIP_AT + EDGE / 2:.4e}, 0, 1, 0)"]
    probes = ["v(padp)", "v(padn)", "v(clk_word)", "i(vsupply)"]
    lines += [".options klu", ".control", spice.save_line(probes).rstrip(), f"tran 0.5p {T_STOP:.4e} 0 2p",
              spice.wrdata_lines("modes.txt", probes).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(text, idle_n, dac_en):
    """The deck's operating point (rst_n low, phases low) with idle_n and dac_en tied as given (0/1)."""
    ties = {1: "hi", 0: "0"}
    body = deck_body(text).replace("rst_n hi hi tx_slice", f"rst_n {ties[idle_n]} {ties[dac_en]} tx_slice")
    return "\n".join(["* slice operating point in reset", spice.header(), spice.cells(["tx_slice", "clkbuf"]), body,
                      ".control", "op", "print v(padp) v(padn) i(vsupply) v(clk_word)", "echo DONE", ".endc",
                      ".end"]) + "\n"


def dac_wake_deck(vdd, term_code=15):
    """The output path (tx_outpath) with irefsw, slot 0's window held open and static data (main 1, the side
    taps 0) at the deck's codes; dac_en rises at DAC_EN_AT."""
    from txslice.slice import IREF_NETS, slice_code_ties, stream_pins, term_code_ties
    codes = {"pre": 8, "main": 63, "post1": 29, "post2": 0}
    data = {p: ("hi" if (p == "main_s0") or (p.endswith("b") and p != "main_s0b") else "0") for p in stream_pins()}
    phases = "hi 0 0 0 0 0 0 hi"   # mph0 high and mphb3 high: slot 0's window open, the others shut
    lines = ["* DACs' wake-up from power-down", spice.header(), spice.cells(["tx_outpath", "irefsw"]),
             "vsupply vdd 0 {vdd}", "vhi hi 0 {vdd}",
             f"xout {' '.join(data[p] for p in stream_pins())} {phases} {slice_code_ties(codes, 'hi', '0')} "
             f"{IREF_NETS} {term_code_ties(term_code, 'hi', '0')} padp padn vdd 0 tx_outpath",
             f"xdacen {IREF_NETS} dac_en vdd 0 irefsw"]
    lines += [f"i{net} vdd {net} 50u" for net in IREF_NETS.split()]
    lines += ["cpadp padp 0 150f", "cpadn padn 0 150f", "rrxp padp vdd 50", "rrxn padn vdd 50"]
    lines += pwl("dac_en", step(DAC_EN_AT, 0, 1), vdd)
    lines += [".control", f"tran 2p {DAC_T_STOP:.4e} 0 20p",
              spice.wrdata_lines("dac.txt", ["v(padp)-v(padn)"]).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- readings -------------------------------------------------------------------------------------------------

def decide(t, vdiff, t_first, n, phase):
    """Bits and |vdiff| at phase into each of n UIs from t_first."""
    v = measure.ui_levels(t, vdiff, t_first, UI, n, phase)
    return (v > 0).astype(int), np.abs(v)


def cyclic_errors(bits, word):
    """(errors, shift) of bits against the word repeated, at the cyclic shift with the fewest errors."""
    bits = np.asarray(bits)
    if bits.size < len(word):
        raise ModesError(f"{bits.size} bits: fewer than a word")
    best = None
    for shift in range(len(word)):
        expected = np.array([word[(k + shift) % len(word)] for k in range(bits.size)])
        errors = int(np.count_nonzero(expected != bits))
        if best is None or errors < best[0]:
            best = (errors, shift)
    return best


def flip_errors(bits, word):
    """(errors, shift, first) of bits against the word repeated whose bit 0 flips from 1 to 0 once: errors off
    bit 0 at the best cyclic shift, plus the bit-0 positions out of one run of ones then zeros; first is the index
    of the first bit 0 read as 0, None with no flip (every bit-0 position then counts as an error)."""
    bits = np.asarray(bits)
    if word[0] != 1 or bits.size < 2 * len(word):
        raise ModesError("a flip needs bit 0 of the word at 1 and two words of bits")
    best = None
    for shift in range(len(word)):
        index = (np.arange(bits.size) + shift) % len(word)
        expected = np.array(word)[index]
        others = index != 0
        errors = int(np.count_nonzero(expected[others] != bits[others]))
        zero = np.flatnonzero(index == 0)
        reads = bits[zero]
        flips = np.flatnonzero(reads == 0)
        cut = flips[0] if flips.size else reads.size
        errors += int(np.count_nonzero(reads[:cut] == 0) + np.count_nonzero(reads[cut:] == 1))
        errors += 0 if flips.size else reads.size
        if best is None or errors < best[0]:
            best = (errors, shift, int(zero[cut]) if flips.size else None)
    return best


def best_phase(t, vdiff, window, word, flip=False):
    """(phase, errors, shift, bits compared, smallest |vdiff|, first) of the window's UIs at the sampling phase
    with the fewest errors, then the most open; UIs counted from time 0 (UI k carries word[(k + shift) % 20]);
    with flip, first is the UI of the first flipped bit 0 (flip_errors)."""
    k0 = int(np.ceil(window[0] / UI))
    n = int(np.floor(window[1] / UI)) - k0 - 1
    best = None
    for phase in np.linspace(0.05, 0.95, 19):
        bits, level = decide(t, vdiff, k0 * UI, n, phase)
        if flip:
            errors, shift, first = flip_errors(bits, word)
            first = None if first is None else first + k0
        else:
            (errors, shift), first = cyclic_errors(bits, word), None
        key = (errors, -round(level.min(), 6), abs(phase - 0.5))   # a tie (a flat eye) goes to the UI's middle
        if best is None or key < best[0]:
            best = (key, (float(phase), errors, (shift - k0) % len(word), n, float(level.min()), first))
    if flip and best[1][5] is None:
        raise ModesError("bit 0 never reads 0 in the window: no flip to time")
    return best[1]


def wake_time(t, vdiff, t_wake, t_end, phase, shift, word, level):
    """Time from t_wake to the start of the first UI from which every UI to t_end is decided as the word at
    `shift` (UI k carries word[(k + shift) % 20], k counted from time 0) with |vdiff| >= level."""
    k0 = int(np.floor(t_wake / UI))
    n = int(np.floor(t_end / UI)) - k0 - 1
    bits, mag = decide(t, vdiff, k0 * UI, n, phase)
    expected = np.array([word[(k0 + k + shift) % len(word)] for k in range(n)])
    good = (bits == expected) & (mag >= level)
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= n - len(word):
        raise ModesError("the pads do not carry the word for a whole word before the window's end")
    return (k0 + first) * UI - t_wake


def settle_time(t, v, t_from, frac):
    """Time from t_from until v stays within frac of its final value (the last sample)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    final = v[-1]
    if not np.isfinite(final) or final == 0:
        raise ModesError(f"final value {final!r}")
    outside = np.flatnonzero((np.abs(v - final) > frac * abs(final)) & (t >= t_from))
    if outside.size == 0:
        return 0.0
    settled = float(t[outside[-1] + 1] - t_from)
    if settled > 0.8 * (t[-1] - t_from):   # the last fifth of the record in band: its final value is no answer
        raise ModesError("v does not settle within the record")
    return settled


def mean_over(t, x, window):
    keep = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(keep) < 10:
        raise ModesError(f"fewer than 10 samples in {window}")
    return float(np.trapezoid(x[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def analyse(t, padp, padn, clk_word, i_supply, vdd):
    """Every mode figure of the modes run."""
    vdiff, cm, i_dd = padp - padn, (padp + padn) / 2, -i_supply - REFERENCES_A
    out = {}
    phase, errors, shift, n, low, first = best_phase(t, vdiff, MISSION, WORD, flip=True)
    out.update(mission_errors=errors, mission_bits=n, mission_min_mv=low * 1e3)
    rises = measure.crossings(t, clk_word, vdd / 2, "rise")
    out["first_clk_word_ps"] = rises[0] * 1e12
    # latency: from the clk_word rise that launched the flipped word to the start of its bit 0 at the pads
    launch = rises[rises < FLIP_AT]
    if launch.size == 0 or not 50e-12 <= FLIP_AT - launch[-1] <= 400e-12:
        raise ModesError("the word's change does not fall 50-400 ps after a clk_word rise")
    out["latency_ui"] = (first + phase - 0.5) - launch[-1] / UI
    out["mission_cm_v"] = mean_over(t, cm, MISSION)
    out["mission_supply_ma"] = mean_over(t, i_dd, MISSION) * 1e3
    keep = (t >= IDLE[0]) & (t <= IDLE[1])
    out["idle_vdiff_mv"] = float(np.abs(vdiff[keep]).max()) * 1e3
    out["idle_cm_v"] = mean_over(t, cm, IDLE)
    out["idle_cm_shift_mv"] = abs(out["idle_cm_v"] - out["mission_cm_v"]) * 1e3
    out["idle_supply_ma"] = mean_over(t, i_dd, IDLE) * 1e3
    out["idle_wake_ps"] = wake_time(t, vdiff, WAKE_AT, AFTER_WAKE[1], phase, shift, FLIPPED, WAKE_LEVEL * low) * 1e12
    _, errors_after, shift_after, n_after, _, _ = best_phase(t, vdiff, AFTER_WAKE, FLIPPED)
    out.update(wake_errors=errors_after, wake_bits=n_after, wake_shift_held=int(shift_after == shift))
    out["pd_supply_ma"] = mean_over(t, i_dd, POWER_DOWN) * 1e3
    keep = (t >= POWER_DOWN[0]) & (t <= POWER_DOWN[1])
    out["pd_vdiff_mv"] = float(np.abs(vdiff[keep]).max()) * 1e3
    out["pd_pad_v"] = float(np.mean(cm[keep]))
    # supply by block from the three states: idle holds every mux's inputs low, power-down also the tap tails and
    # the DACs' bias; what is left runs on the phases (serializer, clkpre into the mux gates, clock inputs)
    out["block_muxes_ma"] = out["mission_supply_ma"] - out["idle_supply_ma"]
    out["block_taps_dacs_ma"] = out["idle_supply_ma"] - out["pd_supply_ma"]
    out["block_serializer_clkpre_ma"] = out["pd_supply_ma"]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if not os.environ.get("SIGNOFF_CORNER"):
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = os.environ["SIGNOFF_CORNER"]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/slice_modes" / corner)
    vdd = spice.corner_value("vdd")
    start = spice.cpu_seconds()
    try:
        text = DECK.read_text()
        ops = {}
        for name, idle_n, dac_en in (("reset", 1, 1), ("pd", 0, 0)):
            log = spice.run(op_deck(text, idle_n, dac_en), workdir / f"op_{name}", "op")
            ops[name] = spice.measures(log, ["v(padp)", "v(padn)", "i(vsupply)"])
        spice.run(modes_deck(text, vdd), workdir / "modes", "modes")
        t, v = spice.read_wrdata(workdir / "modes/modes.txt", ["padp", "padn", "clk_word", "i_supply"])
        res = analyse(t, v["padp"], v["padn"], v["clk_word"], v["i_supply"], vdd)
        spice.run(dac_wake_deck(vdd), workdir / "dac", "dac")
        td, vd = spice.read_wrdata(workdir / "dac/dac.txt", ["vdiff"])
        dac_wake = settle_time(td, vd["vdiff"], DAC_EN_AT, SETTLE)
    except (spice.SpiceError, measure.MeasureError, ModesError) as exc:
        print(f"slice_modes: {exc}", file=sys.stderr)
        return 1
    print(f"# the minimal deck at {corner}: its operating point with rst_n low and the phases low (no .ic, no "
          "rshunt); one transient: reset released at 40 ps, mission (w0 falls 100 ps after the second clk_word rise), "
          "idle_n low at 3.2 ns, high at 4.4, idle_n and dac_en low at 6.0 (phases running); the DACs' wake-up on "
          "tx_outpath with irefsw, static data; supply currents less the four 50 uA references")
    print("op_solved = 1")
    print(f"reset_supply_ma = {(-ops['reset']['i(vsupply)'] - REFERENCES_A) * 1e3:.3f}")
    print(f"reset_pad_v = {ops['reset']['v(padp)']:.4f}")
    # the four 50 uA references come from vdd in the deck and flow on through the shunts: not the slice's
    print(f"pd_stopped_supply_ua = {(-ops['pd']['i(vsupply)'] - REFERENCES_A) * 1e6:.2f}")
    for key in ("mission_errors", "mission_bits", "wake_errors", "wake_bits", "wake_shift_held"):
        print(f"{key} = {res[key]}")
    for key, digits in (("mission_min_mv", 2), ("first_clk_word_ps", 1), ("latency_ui", 2), ("mission_cm_v", 4),
                        ("mission_supply_ma", 3), ("idle_vdiff_mv", 3), ("idle_cm_v", 4), ("idle_cm_shift_mv", 2),
                        ("idle_supply_ma", 3), ("idle_wake_ps", 1), ("pd_supply_ma", 3), ("pd_vdiff_mv", 3),
                        ("pd_pad_v", 4), ("block_muxes_ma", 3), ("block_taps_dacs_ma", 3),
                        ("block_serializer_clkpre_ma", 3)):
        print(f"{key} = {res[key]:.{digits}f}")
    print(f"dac_wake_ns = {dac_wake * 1e9:.2f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
