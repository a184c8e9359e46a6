"""Channel netlist generator: writes channels/link_short.sp and channels/link_long.sp (RLGC ladders, pads,
FEXT breakout) from the element values in channels/fitted_constants.py."""
import argparse
import importlib.util
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

Z0 = 50.0
PAD_C = 150e-15     # pad + ESD at each end of every line
M1, M2 = 0.1, -1 / 240      # cell-to-cell mutuals, of the cell's L: no dispersion to sixth order


def _chain(out, prefix, blocks, left):
    """Parallel R-L blocks in series from node left; returns the last node."""
    for j, (r, l) in enumerate(blocks, start=1):
        right = f"{prefix}_{j}"
        out.append(("R", f"{prefix}_{j}", (left, right), r))
        out.append(("L", f"{prefix}_{j}", (left, right), l))
        left = right
    return left


def line_elements(d):
    """One single-ended line: the lossy ladder from `in` to its last node, as (kind, name, nodes, value).

    Cell i: series inductor n{i-1} -> n{i}, C to ground at n{i}. Cell inductors couple to their first and
    second neighbours (M1, M2), which cancels the ladder's dispersion to
    sixth order, so 6 ps cells hold phase to 30 GHz; the end cells are trimmed (end_c, end_l) so the
    ladder looks like 50 ohm from both ends. Each section of cells_per_section cells has one loss
    station: the high-frequency skin blocks (parallel R-L) in series with its first cell, the dielectric
    branches (series R-C) on its middle node. Every lump_every sections a lump adds the DC resistance and
    the low-frequency skin blocks, half in series and half as their Heaviside duals to ground
    (R' = Z0^2/R, C' = L/Z0^2): a dual pair adds loss but no reflection, and keeps the 1 ns ladder at
    50 ohm below 1 GHz although it carries the R of the whole channel.
    """
    n, m, every = d["cells"], d["cells_per_section"], d["lump_every"]
    if n % m:
        raise ValueError("cells must be a whole number of sections")
    lam = Z0 * d["cell_delay"] * d["l_scale"]                   # effective cell L with its mutuals
    m1, m2 = M1 * lam, M2 * lam
    l_self = lam - 2 * m1 - 2 * m2
    c_cell = d["cell_delay"] / Z0 * d["c_scale"]

    def net(i):
        return "in" if i == 0 else f"n{i}"

    out = []
    for i in range(n + 1):
        out.append(("C", f"c{i}", (net(i), "0"), c_cell * (d["end_c"] if i in (0, n) else 1.0)))
    l_of = {}
    for i in range(1, n + 1):
        section, pos = divmod(i - 1, m)
        lump = section % every == every // 2 and pos == m - 1
        left = net(i - 1)
        if pos == 0:
            left = _chain(out, f"s{section}", d["skin"], left)
        if lump:
            right = f"u{section}_0"
            out.append(("R", f"u{section}_0", (left, right), d["lump_r_dc"]))
            left = _chain(out, f"u{section}", d["lump_skin"], right)
        l_of[i] = l_self * (d["end_l"] if i in (1, n) else 1.0)
        out.append(("L", f"c{i}", (left, net(i)), l_of[i]))
        branches = []
        if pos == m // 2:
            branches += [(f"d{section}_{j}", r, c) for j, (r, c) in enumerate(d["shunt"], start=1)]
        if lump:
            branches += [(f"v{section}_{j}", r, c) for j, (r, c) in enumerate(d["lump_shunt"], start=1)]
        for name, r, c in branches:
            out.append(("R", name, (net(i), name), r))
            out.append(("C", name, (name, "0"), c))
    for i in range(1, n):
        out.append(("K", f"a{i}", (f"Lc{i}", f"Lc{i + 1}"), m1 / np.sqrt(l_of[i] * l_of[i + 1])))
    for i in range(1, n - 1):
        out.append(("K", f"b{i}", (f"Lc{i}", f"Lc{i + 2}"), m2 / np.sqrt(l_of[i] * l_of[i + 2])))
    return out


def end_node(d):
    return f"n{d['cells']}"


def coupled_elements(c, ends, tag):
    """Far-end breakout where the victim runs beside both aggressors: three 50 ohm LC lines of c['cells']
    cells, victim in the middle. Aggressor k couples by a mutual C of k_c[k] and a mutual L of k_l[k]
    (of the cell's C and L); k_l > k_c, as on a microstrip, leaves a forward (far-end) wave of
    -(k_l - k_c)/2 times the line delay times d/dt, rising with frequency. Each line's ground C is cut by
    its mutual C, so a line whose neighbours are quiet still sees 50 ohm.

    ends maps line name (v, a1, a2) to its (input, output) nodes; tag marks the p or n copy.
    """
    n = c["cells"]
    l_cell = Z0 * c["cell_delay"]
    c_cell = c["cell_delay"] / Z0
    out = []

    def node(line, i):
        return ends[line][0] if i == 0 else ends[line][1] if i == n else f"{line}x{i}{tag}"

    for i in range(n + 1):
        share = 0.5 if i in (0, n) else 1.0      # half cells at the ends
        mutual = {a: c["k_c"][a] * c_cell * share for a in ("a1", "a2")}
        out.append(("C", f"gv{i}{tag}", (node("v", i), "0"), c_cell * share - mutual["a1"] - mutual["a2"]))
        for a in ("a1", "a2"):
            out.append(("C", f"g{a}{i}{tag}", (node(a, i), "0"), c_cell * share - mutual[a]))
            out.append(("C", f"m{a}{i}{tag}", (node("v", i), node(a, i)), mutual[a]))
    for i in range(1, n + 1):
        for line in ("v", "a1", "a2"):
            out.append(("L", f"x{line}{i}{tag}", (node(line, i - 1), node(line, i)), l_cell))
        for a in ("a1", "a2"):
            out.append(("K", f"x{a}{i}{tag}", (f"Lxv{i}{tag}", f"Lx{a}{i}{tag}"), c["k_l"][a]))
    return out


def _element_line(kind, name, pins, value):
    return f"{kind}{name} {pins[0]} {pins[1]} {value:.6g}"


def line_subckt(name, d, comment):
    lines = [f"* {comment}",
             f".subckt {name} in out"]
    lines += [_element_line(*e) for e in line_elements(d)]
    # the rest of the delay: lossless and matched, so it only delays
    lines.append(f"T1 {end_node(d)} 0 out 0 Z0={Z0:g} TD={d['tline_delay']:.6g} rel=10")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def channel_subckt(name, line):
    return "\n".join([f"* {name}: the trace alone, two uncoupled lines (p, n); no pads",
                      f".subckt {name} inp inn outp outn",
                      f"xp inp outp {line}",
                      f"xn inn outn {line}",
                      f".ends {name}"])


def pads(nodes):
    return [f"cpad_{n} {n} 0 {PAD_C:.6g}" for n in nodes]


def padded_line_subckt(name, line):
    """One line with its near-end pad: an aggressor line of link_short or link_long, whose Thevenin transfer the
    lane takes from an .ac of this subcircuit (txslice/aggressor.py)."""
    return "\n".join([f"* {name}: {line} with the 150 fF pad + ESD at its near end",
                      f".subckt {name} in out"]
                     + pads(["in"])
                     + [f"xline in out {line}",
                        f".ends {name}"])


def link_victim_subckt(channel, coupling):
    """link_{channel}_victim: the victim's pads and channel and the far-end breakout."""
    name = f"link_{channel}_victim"
    body = [f"* {name}: the victim's channel_{channel} with 150 fF pads at both ends, and the far-end",
            "* breakout where the two aggressors couple in (FEXT): aggressor k enters it at a{k}cp/n (the far",
            f"* end of its own padded_line_{channel}) and ends in a 150 fF pad and 50 ohm per line to vt",
            f".subckt {name} txp txn rxp rxn a1cp a1cn a2cp a2cn vt"]
    body += pads(["txp", "txn"])
    body += [f"xvictim txp txn vcp vcn channel_{channel}"]
    for side in ("p", "n"):
        ends = {"v": (f"vc{side}", f"rx{side}"), "a1": (f"a1c{side}", f"a1f{side}"),
                "a2": (f"a2c{side}", f"a2f{side}")}
        body.append(f"* breakout, {side} lines")
        body += [_element_line(*e) for e in coupled_elements(coupling, ends, side)]
    body += pads(["rxp", "rxn", "a1fp", "a1fn", "a2fp", "a2fn"])
    body += [f"rterm_{n} {n} vt 50" for n in ("a1fp", "a1fn", "a2fp", "a2fn")]
    body.append(f".ends {name}")
    return "\n".join(body)


def link_subckt(channel):
    """link_{channel}: four padded_line_{channel} aggressor lines into link_{channel}_victim."""
    name = f"link_{channel}"
    body = [f"* {name}: victim and two aggressors, each line its own line_{channel} with 150 fF pads at both",
            "* ends; aggressor k (driven at agg{k}p/n by the bench) ends in 50 ohm per line to vt and",
            "* couples into the victim's far end in the breakout (FEXT)",
            f".subckt {name} txp txn rxp rxn agg1p agg1n agg2p agg2n vt"]
    body += [f"xagg{k}{side} agg{k}{side} a{k}c{side} padded_line_{channel}"
             for k in (1, 2) for side in ("p", "n")]
    body += [f"xvictim_side txp txn rxp rxn a1cp a1cn a2cp a2cn vt {name}_victim",
             f".ends {name}"]
    return "\n".join(body)


def header(source):
    return "\n".join(["* Generated by channels/make_channels.py from channels/fitted_constants.py: do not edit.",
                      f"* {source}"])


def load_constants():
    """channels/fitted_constants.py as it is now on disk (the fit rewrites it between runs)."""
    spec = importlib.util.spec_from_file_location("fitted_constants", HERE / "fitted_constants.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(out=HERE):
    """Writes the netlists into folder out (the channels folder itself unless told)."""
    fitted = load_constants()
    short, long_ = fitted.DESIGNS["short"], fitted.DESIGNS["long"]
    files = {
        "link_short.sp": [header("Short channel: 10 cm board trace, 5 dB at 10 GHz (trace alone); "
                                 "two FEXT aggressors, -30 dB at 10 GHz each."),
                          line_subckt("line_short", short, "line_short: one 50 ohm line of the short channel"),
                          channel_subckt("channel_short", "line_short"),
                          padded_line_subckt("padded_line_short", "line_short"),
                          link_victim_subckt("short", fitted.COUPLING["short"]),
                          link_subckt("short")],
        "link_long.sp": [header("Long channel: board traces and 1 m of twinax, 14 dB at 10 GHz (trace alone); "
                                "two FEXT aggressors, -30 dB at 10 GHz each."),
                         line_subckt("line_long", long_, "line_long: one 50 ohm line of the long channel"),
                         channel_subckt("channel_long", "line_long"),
                         padded_line_subckt("padded_line_long", "line_long"),
                         link_victim_subckt("long", fitted.COUPLING["long"]),
                         link_subckt("long")],
    }
    for name, parts in files.items():
        (out / name).write_text("\n\n".join(parts) + "\n")
        print(f"wrote {out / name}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="writes channels/link_short.sp and link_long.sp")
    parser.add_argument("--out", type=Path, default=HERE, help="folder to write into (default: channels/)")
    main(parser.parse_args().out)
