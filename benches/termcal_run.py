"""The termination calibration a bench runs at its corner before its own decks: the replica (termrep) and both
pads' term_leg at every code in one DC run, the RTL's term_cal on the replica's table, the pads at its code."""
from pathlib import Path

import numpy as np

from txslice import mismatch, spice

CODES = 32
TERM_BITS = 5
EXT_R = 2000.0                 # ohm, the bench's external precision resistor on zq
EXT_TOLERANCE = 0.01           # its tolerance: the term bench runs both ends
PAD_DROP = 0.075               # V below VDD: the main tap's mean pad drop (6 mA into 25 ohm, halved)
OFFSET_V = 2e-3                # the comparator's offset in the logic's model: the sense path's bound after auto-zero
TARGET_OHM = 50.0
LOGIC_R = 200                  # the logic's outputs drive the code and enable pins through 200 ohm
# device names as the output path and the slice carry them, so a seed draws the offsets it draws there
SEED_NAMES = {"xterm_p": "xout.xterm_p", "xterm_n": "xout.xterm_n", "xrep": "xtcal.xrep"}


class TermCalError(RuntimeError):
    """A calibration that can't give a code: a garbled DC run, or the logic flagging fail."""


def code_ties(code, high="vdd", low="vss"):
    """The five active-low code pins (cb0..cb4, LSB first) for a code: a set bit's leg on, its pin low."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise TermCalError(f"term code {code!r} is not an integer in 0..{CODES - 1}")
    return " ".join(low if (code >> b) & 1 else high for b in range(TERM_BITS))


def dc_deck(ext_rs=(EXT_R,), corner=None):
    """termrep into the external resistor and both pads' term_leg held PAD_DROP below VDD, on one code bus; every
    code at every external resistance: `print` lines d (v(zq) - v(ref)), ip, in (each pad's current)."""
    vdd = spice.corner_value("vdd") if corner is None else float(spice.corners()[corner]["vdd"])
    lines = ["* termination calibration DC: termrep and both pads' term_leg at every code",
             spice.header(corner), spice.cells(["termrep", "term_leg"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0",
             f"ven en_src 0 {{vdd}}", f"ren en_src en {LOGIC_R}", "venn enn_src 0 0", f"renn enn_src en_n {LOGIC_R}"]
    lines += [f"vcb{b} cb{b}_src 0 0\nrcb{b} cb{b}_src cb{b} {LOGIC_R}" for b in range(TERM_BITS)]
    bus = " ".join(f"cb{b}" for b in range(TERM_BITS))
    lines += [f"xrep {bus} en en_n zq ref vdd vss termrep", f"rext zq 0 {ext_rs[0]}",
              f"vpad_p vdd padp {PAD_DROP}", f"xterm_p padp {bus} vdd vss term_leg",
              f"vpad_n vdd padn {PAD_DROP}", f"xterm_n padn {bus} vdd vss term_leg", ".control"]
    for k, ext in enumerate(ext_rs):
        lines.append(f"alter rext {ext}")
        for code in range(CODES):
            lines += [f"alter vcb{b} dc={0 if (code >> b) & 1 else vdd}" for b in range(TERM_BITS)]
            lines += ["op", f"let d_{k}_{code} = v(zq) - v(ref)", f"let ip_{k}_{code} = i(vpad_p)",
                      f"let in_{k}_{code} = i(vpad_n)", f"print d_{k}_{code} ip_{k}_{code} in_{k}_{code}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dc(log, count=1):
    """{k: (table_v, r_p, r_n)} for each external resistance k of the deck, 32 values each, from its log; a
    missing, non-finite or wrongly signed value raises TermCalError."""
    found = {}
    for line in log.splitlines():
        name, sep, text = line.partition("=")
        if sep and name.strip()[:2] in ("d_", "ip", "in") and name.strip().count("_") == 2:
            try:
                found[name.strip()] = float(text.split()[0])
            except (ValueError, IndexError):
                raise TermCalError(f"unparsed line {line!r}") from None
    out = {}
    for k in range(count):
        try:
            d = np.array([found[f"d_{k}_{c}"] for c in range(CODES)])
            # the pad source sits vdd -> pad: its current is the termination's, out of VDD into the pad
            ip = np.array([found[f"ip_{k}_{c}"] for c in range(CODES)])
            i_n = np.array([found[f"in_{k}_{c}"] for c in range(CODES)])
        except KeyError as exc:
            raise TermCalError(f"the DC run lacks {exc.args[0]}") from None
        if not (np.all(np.isfinite(d)) and np.all(np.isfinite(ip)) and np.all(np.isfinite(i_n))):
            raise TermCalError("the DC run holds a non-finite value")
        # i(vpad) is the current into the source's + node (vdd): the termination draws from the pad side, so
        # the source delivers it and i(vpad) is negative
        if np.any(ip >= 0) or np.any(i_n >= 0):
            raise TermCalError("a pad's termination draws no current out of VDD at some code")
        out[k] = (d, PAD_DROP / -ip, PAD_DROP / -i_n)
    return out


def dc_tables(workdir, seed=None, ext_rs=(EXT_R,)):
    """{external resistance: (table_v, r_p, r_n)} at the corner in force, nominal devices or a mismatch seed."""
    deck = dc_deck(tuple(ext_rs))
    if seed is not None:
        deck, _ = mismatch.apply(deck, seed, seed_names=SEED_NAMES)
    name = "termcal_dc" if seed is None else f"termcal_dc_seed{seed}"
    log = spice.run(deck, Path(workdir) / name, name)
    tables = read_dc(log, len(ext_rs))
    return {ext: tables[k] for k, ext in enumerate(ext_rs)}


def _result(code, fail, words, table, r_p, r_n, seed, ext_r, offset_v):
    r_pad = 0.5 * (r_p[code] + r_n[code])
    return {"code": int(code), "fail": int(fail), "words": int(words), "seed": seed, "ext_r": ext_r,
            "offset_v": offset_v, "table_v": table, "r_p": float(r_p[code]), "r_n": float(r_n[code]),
            "r_pad": float(r_pad),
            "figures": {"term_code": int(code), "term_r_pad_ohm": float(r_pad), "term_words": int(words)}}


def calibrate_runs(workdir, seeds=(None,), ext_rs=(EXT_R,), offsets_v=(OFFSET_V,)):
    """The RTL's calibration on each seed's replica table at each external resistance and comparator offset, one
    Icarus run for all: {(seed, ext_r, offset_v): result}. A run the logic flags fail raises TermCalError."""
    workdir = Path(workdir)
    tables = {s: dc_tables(workdir, s, ext_rs) for s in seeds}
    runs, keys = [], {}
    for s in seeds:
        for ext in ext_rs:
            for off in offsets_v:
                name = f"seed{s}_ext{ext:g}_off{1e3 * off:+g}mV"
                keys[name] = (s, ext, off)
                runs.append({"name": name, "table_v": tables[s][ext][0].tolist(), "offset_v": off})
    from logicbench import term_runs        # the RTL's run: Icarus under cocotb
    outcomes = term_runs.run_logic(runs, workdir / "term_logic")
    out = {}
    for name, (s, ext, off) in keys.items():
        o = outcomes[name]
        if o["fail"]:
            raise TermCalError(f"the logic flagged fail on {name} (code {o['code']})")
        out[(s, ext, off)] = _result(o["code"], o["fail"], o["words"], *tables[s][ext], s, ext, off)
    return out


def calibrated(workdir, seed=None):
    """The calibration a bench takes: nominal devices (or one seed), the external resistor at its value, the
    comparator offset at its bound."""
    return calibrate_runs(workdir, (seed,))[(seed, EXT_R, OFFSET_V)]


def calibrate(workdir, seeds):
    """{seed: result} for several mismatch seeds in one RTL run."""
    found = calibrate_runs(workdir, tuple(seeds))
    return {s: found[(s, EXT_R, OFFSET_V)] for s in seeds}
