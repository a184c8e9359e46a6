"""Output-stage bench: four outsw + idac taps and term into 150 fF pads and a 50 ohm far end, at 20 Gb/s.
Run A: main alone at code 60 (swing, OFF fraction, gate charge); run B: all taps on (energy, DAC bias power);
run C: output impedance against frequency with every tap steered into padn (its lowest level)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import driver
from txslice import measure, spice, stimulus
from txslice.slice import code_cap, code_sum, dac_cell, dac_code_nets, dac_code_ties

UI = 50e-12
BIT_RATE = 1 / UI
EDGE = 18e-12          # bench source edge, like the mux output's
T_FIRST = 100e-12      # first bit boundary; the DAC loops start from their operating point
N_BITS = 40
GATE_SWING = 0.35      # bench gate swing (the clamped mux swings 0.24-0.33 V over the corners, driver bench)
MUX_R_MAIN = 100.0     # mux output resistance at size 4, scaled by 4/size
C_PAD = 150e-15
C_WIRE = 0.15e-15      # wire load the driver puts on each gate net
# name, outsw size, idac unit, DAC bits, data offset (b[n+offset]), sign (+1 main, -1 cross-wired), run-B code
TAPS = (("pre", 1, 1, 5, 1, -1, 30),
        ("main", 4, 2, 6, 0, 1, 60),
        ("post1", 2, 2, 5, -1, -1, 30),
        ("post2", 1, 1, 5, -2, -1, 30))
SWING_CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
ENERGY_CODES = {name: code for name, _, _, _, _, _, code in TAPS}
# output impedance: every tap at full scale into one pad (12.5 mA, the pad's lowest level), and at the driver
# bench's max de-emphasis codes (main 60, post1 and post2 31, pre 0: 10.65 mA), which sit on the logic's code
# cap (rtl CODE_CAP, 213); at each, the headroom (Vds - Vdsat) of the ON switches and the DAC cascodes
ZOUT_CODES = {"full": {"pre": 31, "main": 63, "post1": 31, "post2": 31},
              "deemph": driver.DEEMPH_CODES}
AT_CAP = ("deemph",)


def check_cap_settings(codes_of=ZOUT_CODES, cap=None):
    """Raises MeasureError unless every AT_CAP setting sums to the logic's code cap."""
    cap = code_cap() if cap is None else cap
    off = {s: code_sum(codes_of[s]) for s in AT_CAP if code_sum(codes_of[s]) != cap}
    if off:
        raise measure.MeasureError(f"settings {off} do not sum to the code cap {cap}")


ZOUT_FREQS = (1e6, 1e7, 1e8, 3e8, 1e9, 3e9, 1e10, 2e10)   # Hz, the points printed


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def tap_bits(bits, offset):
    """b[n + offset] for the tap's stream; outside the pattern the first or last bit repeats."""
    idx = np.clip(np.arange(len(bits)) + offset, 0, len(bits) - 1)
    return np.asarray(bits)[idx]


def build_deck(corner, vdd, bits):
    head = spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner)
    lines = ["* output stage at 20 Gb/s", head, spice.cells(["outsw", "idac", "term"]),
             "vsup vdd 0 {vdd}",
             "vgnd gnd_ip 0 0",              # every IP ground pin returns through here
             "Xterm padp padn vdd gnd_ip term",
             f"Cpad_p padp 0 {C_PAD}", f"Cpad_n padn 0 {C_PAD}",
             "Rfar_p padp vdd 50", "Rfar_n padn vdd 50"]   # far-end termination, a bench load: unscaled
    for name, size, unit, nbits, offset, sign, _ in TAPS:
        stream = tap_bits(bits, offset)
        hi, lo = vdd, vdd - GATE_SWING
        for side, levels in (("p", np.where(stream == 1, hi, lo)), ("n", np.where(stream == 1, lo, hi))):
            points = stimulus.pwl_points(levels, T_FIRST, UI, EDGE)
            lines.append(f"vsrc_{name}_{side} src_{name}_{side} 0 {stimulus.pwl(points)}")
            lines.append(f"Rsrc_{name}_{side} src_{name}_{side} g_{name}_{side} {MUX_R_MAIN * 4 / size}")
            lines.append(f"Cw_{name}_{side} g_{name}_{side} 0 {C_WIRE}")
        outp, outn = ("padp", "padn") if sign > 0 else ("padn", "padp")
        lines.append(f"Xsw_{name} g_{name}_p g_{name}_n tail_{name} {outp} {outn} vdd gnd_ip outsw size={size}")
        lines.append(f"vtail_{name} tail_{name} dtail_{name} 0")   # tail current sense
        lines.append(f"iref_{name} vdd ref_{name} 50u")
        code_pins = dac_code_nets(f"c_{name}", nbits)
        lines.append(f"Xdac_{name} ref_{name} {code_pins} dtail_{name} vdd gnd_ip {dac_cell(name)} unit={unit}")
        for b in range(nbits):
            lines.append(f"vcode{b}_{name} c_{name}{b} 0 0")
            lines.append(f"vcodeb{b}_{name} c_{name}b{b} 0 0")
    t_stop = T_FIRST + (len(bits) + 1) * UI
    vectors = ["v(padp)", "v(padn)", "i(vgnd)", "v(g_main_p)", "v(g_main_n)", "i(vsrc_main_p)", "i(vsrc_main_n)",
               "@n.xsw_main.nsw_p[ids]", "@n.xsw_main.nsw_n[ids]"] + [f"i(vtail_{n})" for n, *_ in TAPS]
    lines.append(".save " + " ".join(vectors))
    lines.append(".control")
    for run, codes in (("swing", SWING_CODES), ("energy", ENERGY_CODES)):
        for name, _, _, nbits, *_ in TAPS:
            for b in range(nbits):
                lines.append(f"alter vcode{b}_{name} dc={vdd if codes[name] >> b & 1 else 0}")
                lines.append(f"alter vcodeb{b}_{name} dc={0 if codes[name] >> b & 1 else vdd}")
        lines.append(f"tran 0.5p {t_stop:.4e} 0 0.5p")
        lines.append(spice.wrdata_lines(f"{run}.txt", vectors).rstrip())
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zout_deck(corner, vdd, codes):
    """Static gates (main's inp high, side taps' inn high: all four pull padn), term and far end as in the
    bench; padn held at its operating level by a source with 1 V ac; the stage's own current through a 0 V
    ammeter, so Zout = 1 / i(vz) excludes the loads."""
    head = spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner)
    lines = ["* output impedance at the lowest pad level", head, spice.cells(["outsw", "idac", "term"]),
             "vsup vdd 0 {vdd}", "Xterm padp padn vdd 0 term", "Rfar_p padp vdd 50", "Rfar_n padn vdd 50",
             f"Cpad_p padp 0 {C_PAD}", "vz padn padn_stage 0"]
    for name, size, unit, nbits, _, sign, _ in TAPS:
        on_p = sign > 0                        # main: inp high pulls outn = padn; side: inn high pulls outp = padn
        g_p, g_n = (vdd, vdd - GATE_SWING) if on_p else (vdd - GATE_SWING, vdd)
        lines += [f"vg_{name}_p g_{name}_p 0 {g_p}", f"vg_{name}_n g_{name}_n 0 {g_n}"]
        outp, outn = ("padp", "padn_stage") if sign > 0 else ("padn_stage", "padp")
        lines.append(f"Xsw_{name} g_{name}_p g_{name}_n tail_{name} {outp} {outn} vdd 0 outsw size={size}")
        lines.append(f"iref_{name} vdd ref_{name} 50u")
        pins = dac_code_ties(codes[name], nbits, high="vdd", low="0")
        lines.append(f"Xdac_{name} ref_{name} {pins} tail_{name} vdd 0 {dac_cell(name)} unit={unit}")
    # 1 Gohm from every node to ground, as the driver's and dac benches' DC decks: with idac5 the forced-pad
    # deck's operating point at slow failed from zero without it (1 Gohm beside a |Zout| of 100-300 ohm)
    lines.append(".options rshunt=1e9")
    lines += [".control", "op", "let vlow = v(padn)", "echo padlow = $&vlow"] + headroom_lines() + ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def headroom_lines():
    """Vds - Vdsat of each tap's ON switch (main: Nsw_p on padn; side taps: Nsw_n on padn) and of its DAC's
    cascode, echoed as sw_<tap> and cas_<tap>: below zero the device is in triode."""
    lines = []
    for name, _, _, _, _, sign, _ in TAPS:
        on = "nsw_p" if sign > 0 else "nsw_n"
        lines += [f"let sw_{name} = v(padn) - v(tail_{name}) - @n.xsw_{name}.{on}[vdssat]",
                  f"let cas_{name} = v(tail_{name}) - v(xdac_{name}.x) - @n.xdac_{name}.ncas[vdssat]",
                  f"echo sw_{name} = $&sw_{name}", f"echo cas_{name} = $&cas_{name}"]
    return lines


HEADROOM = [f"{kind}_{name}" for name, *_ in TAPS for kind in ("sw", "cas")]


def headroom_worst(room, codes, kind):
    """Smallest Vds - Vdsat of one kind of device ("sw": the ON switches, "cas": the DAC cascodes) over the taps
    that carry current (a tap at code 0 has no saturation to keep); a missing or non-finite value raises."""
    if kind not in ("sw", "cas"):
        raise measure.MeasureError(f"no device kind {kind!r}")
    values = []
    for name, *_ in TAPS:
        v = room.get(f"{kind}_{name}")
        if v is None or not np.isfinite(v):
            raise measure.MeasureError(f"no headroom figure {kind}_{name}")
        if codes[name] > 0:
            values.append(v)
    if not values:
        raise measure.MeasureError("every tap is at code 0")
    return float(min(values))


def zout_ac_deck(op_deck, v_pad, wrfile):
    """The same stage with padn forced to v_pad (its own operating level) and swept in ac."""
    body = op_deck.split(".control")[0]
    lines = [body.rstrip(), f"vpad padn_src 0 {v_pad:.6f} ac 1", "Rsrc padn_src padn 1e-3",
             ".control", "op", "let vlow = v(padn)", "echo padlow = $&vlow",
             "let tails = v(tail_main)", "echo tail_main = $&tails",
             "ac dec 20 1e6 2e10",
             "let zre = real(1/i(vz))", "let zim = imag(1/i(vz))",
             spice.wrdata_lines(wrfile, ["zre", "zim"]).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zout_figures(freq, zre, zim, load=25.0):
    """|Zout| at ZOUT_FREQS; its smallest value over 10 MHz-1 GHz, where the stage should be a current source
    (above, drain and pad capacitance set it), and the signal current it loses into a load (25 ohm: 50 || 50)."""
    freq, z = np.asarray(freq, float), np.asarray(zre, float) + 1j * np.asarray(zim, float)
    if freq.size < 10 or not np.all(np.diff(freq) > 0) or not np.all(np.isfinite(z)):
        raise measure.MeasureError("output impedance sweep is short, unordered or not finite")
    if freq[0] > ZOUT_FREQS[0] * 1.01 or freq[-1] < ZOUT_FREQS[-1] * 0.99:
        raise measure.MeasureError(f"sweep {freq[0]:.3g}-{freq[-1]:.3g} Hz does not cover the printed points")
    mag = np.abs(z)
    points = {f: float(np.interp(np.log10(f), np.log10(freq), mag)) for f in ZOUT_FREQS}
    band = (freq >= 1e7 * 0.99) & (freq <= 1e9 * 1.01)     # ngspice's dec grid drifts ~0.2% a decade
    # a current source far above the load keeps the pad current; the fraction lost is load / (load + Zout)
    return points, {"zout_min_ohm": float(mag[band].min()), "zout_min_freq_hz": float(freq[band][np.argmin(mag[band])]),
                    "zout_loss_max_pct": 100 * float(np.max(load / np.abs(load + z[band])))}


COLUMNS = ["padp", "padn", "i_ground", "g_p", "g_n", "i_src_p", "i_src_n", "i_sw_p", "i_sw_n"] + \
          [f"i_tail_{n}" for n, *_ in TAPS]


def settled_centres(bits):
    """Indices and levels of UIs whose bit equals the two before it: the pads have settled there."""
    bits = np.asarray(bits)
    idx = np.array([k for k in range(2, len(bits)) if bits[k] == bits[k - 1] == bits[k - 2]])
    if idx.size == 0 or len(set(bits[idx])) < 2:
        raise measure.MeasureError("pattern has no settled run of both levels")
    return idx, T_FIRST + (idx + 0.5) * UI


def swing_figures(t, d, bits, vdd):
    idx, times = settled_centres(bits)
    vdiff = measure.sample(t, d["padp"] - d["padn"], times)
    level = np.asarray(bits)[idx]
    high, low = vdiff[level == 1], vdiff[level == 0]
    if high.mean() <= 0 or low.mean() >= 0:
        raise measure.MeasureError("pad polarity is inverted: a 1 on the main tap must drive padp above padn")
    i_p = measure.sample(t, d["i_sw_p"], times)
    i_n = measure.sample(t, d["i_sw_n"], times)
    # inp high (bit 1): Nsw_p conducts and Nsw_n is the OFF side; bit 0 the other way
    off_when_1 = (i_n / (i_p + i_n))[level == 1]
    off_when_0 = (i_p / (i_p + i_n))[level == 0]
    # gate charge over each whole UI that holds an edge: the gate has settled at both ends of the UI
    caps = []
    for side in ("p", "n"):
        charges = []
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t0, t1 = T_FIRST + (k - 0.5) * UI, T_FIRST + (k + 0.5) * UI
                inside = (t > t0) & (t < t1)
                grid = np.concatenate(([t0], t[inside], [t1]))
                current = -np.interp(grid, t, d[f"i_src_{side}"])   # source delivers -i(v) into the gate
                charges.append(abs(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
        caps.append(np.mean(charges) / GATE_SWING - C_WIRE)
    edges = np.concatenate([measure.edge_time(t, d[g], vdd - GATE_SWING, vdd, e)
                            for g in ("g_p", "g_n") for e in ("rise", "fall")])
    return {"launch_swing_mvppd": 1e3 * (high.mean() - low.mean()),
            "off_fraction_pct": 100 * max(off_when_1.max(), off_when_0.max()),
            "outsw_gate_ff": 1e15 * max(caps),
            "outsw_gate_edge_ps": 1e12 * edges.max()}


def energy_figures(t, d, bits, vdd):
    """Output-stage energy from the four tail currents (all the pads' current, far-end share included, goes
    to ground through them); the rest of the IP's ground current is the DACs' own reference and bias."""
    t_start, t_stop = T_FIRST + 2 * UI, T_FIRST + (len(bits) - 1) * UI
    tails = sum(d[f"i_tail_{n}"] for n, *_ in TAPS)
    energy = measure.energy_pj_per_bit(t, tails, vdd, BIT_RATE, t_start, t_stop)
    # everything else the IP returns to ground is the DACs' references, bias and OTAs
    total = measure.energy_pj_per_bit(t, d["i_ground"], vdd, BIT_RATE, t_start, t_stop)
    return {"energy_pj_per_bit": energy, "dac_ref_uw": (total - energy) * 1e-12 * BIT_RATE * 1e6}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or
                   Path(__file__).resolve().parent.parent / "build/outstage" / args.corner)
    vdd = corner_vdd(args.corner)
    bits = measure.prbs(7, N_BITS)
    try:
        check_cap_settings()
        spice.run(build_deck(args.corner, vdd, bits), workdir, "outstage")
        figures = {}
        t, d = spice.read_wrdata(workdir / "swing.txt", COLUMNS)
        figures.update(swing_figures(t, d, bits, vdd))
        t, d = spice.read_wrdata(workdir / "energy.txt", COLUMNS)
        figures.update(energy_figures(t, d, bits, vdd))
        tables = {}
        for setting, codes in ZOUT_CODES.items():
            op_deck = zout_deck(args.corner, vdd, codes)
            log = spice.run(op_deck, workdir, f"zout_op_{setting}")
            v_low = spice.measures(log, ["padlow"])["padlow"]
            room = spice.measures(log, HEADROOM)
            figures[f"headroom_{setting}_switch_main_v"] = room["sw_main"]
            figures[f"headroom_{setting}_cascode_main_v"] = room["cas_main"]
            for kind, what in (("sw", "switch"), ("cas", "cascode")):
                figures[f"headroom_{setting}_{what}_worst_v"] = headroom_worst(room, codes, kind)
            log = spice.run(zout_ac_deck(op_deck, v_low, f"zout_{setting}.txt"), workdir, f"zout_{setting}")
            f, z = spice.read_wrdata(workdir / f"zout_{setting}.txt", ["zre", "zim"])
            points, zfig = zout_figures(f, z["zre"], z["zim"])
            tables[setting] = points
            figures[f"pad_low_{setting}_v"] = v_low
            figures[f"tail_main_{setting}_v"] = spice.measures(log, ["tail_main"])["tail_main"]
            figures.update({f"{k.replace('zout_', f'zout_{setting}_')}": v for k, v in zfig.items()})
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"outstage: {exc}", file=sys.stderr)
        return 1
    for setting, points in tables.items():
        print(f"# |Zout| {setting} ({', '.join(f'{t} {c}' for t, c in ZOUT_CODES[setting].items())}): "
              + ", ".join(f"{f:.0e} Hz {z:.0f} ohm" for f, z in points.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
