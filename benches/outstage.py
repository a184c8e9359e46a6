"""Output-stage bench: the output path (tx_outpath: the four taps' muxes, pairs and DACs, the terminations at the
code of the termination's calibration at the corner) into 150 fF pads and a 50 ohm far end, at 20 Gb/s from bench
data through the clock path. Run A: main alone at code 60 (swing, OFF fraction, gate charge); run B: all taps on
(energy, DAC bias power); run C: output impedance against frequency with every tap steered into padn (its lowest
level), data static, the termination's own admittance (term_leg alone at that level) taken off."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import driver, termcal_run
from logicbench import runner
from txslice import measure, spice
from txslice.slice import (BITS_OF, SIGN, SIZE, TAPS, code_cap, code_sum, outpath_line, slice_code_ties, stream_pins,
                           term_code_ties)

UI = driver.UI
BIT_RATE = 1 / UI
N_BITS = 40            # PRBS7 bits measured, after the driver's warm-up bits
C_PAD = 150e-15
SWING_CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
ENERGY_CODES = {"pre": 30, "main": 60, "post1": 30, "post2": 30}
# output impedance: every tap at full scale into one pad (12.5 mA, the pad's lowest level), and at the driver
# bench's max de-emphasis codes (main 60, post1 and post2 31, pre 0: 10.65 mA), which sit on the logic's code
# cap (rtl CODE_CAP, 213); at each, the headroom (Vds - Vdsat) of the ON switches and the DAC cascodes
ZOUT_CODES = {"full": {"pre": 31, "main": 63, "post1": 31, "post2": 31},
              "deemph": driver.DEEMPH_CODES}
AT_CAP = ("deemph",)
# the devices a figure reads inside the output path: each outsw side is 8 x size unit devices, and ids and qg
# are one unit device's; a mux's ground current is its eight data devices' (one device each)
PAIR = {tap: {s: f"@n.xout.x{tap}.xsw.nsw_{s}" for s in "pn"} for tap in TAPS}
MUX_DATA = {tap: [f"@n.xout.x{tap}.xmux.ndata_{s}{k}[ids]" for s in "pn" for k in range(4)] for tap in TAPS}
GATE = {s: f"v(xout.xmain.m{s})" for s in "pn"}       # the main pair's gates: its mux's outputs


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


def bits_all():
    """The driver's warm-up bits, N_BITS of PRBS7 (the measured UIs) and the driver's tail."""
    return np.concatenate([driver.WARMUP, measure.prbs(7, N_BITS), driver.TAIL]).astype(int)


def measured_uis():
    return np.arange(len(driver.WARMUP), len(driver.WARMUP) + N_BITS)


def ui_starts(bits, delay):
    """Start of each UI at the mux outputs: window n opens one UI after ph(n) rises at the bench, plus the clock
    path's delay (driver.boundaries reads the same edges from the phases)."""
    return driver.T0 + (np.arange(len(bits) + 1) + 1) * UI + delay


def stop_time(bits):
    return driver.T0 + (len(bits) + 3) * UI


def header(corner):
    return spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner)


def build_deck(corner, vdd, bits, delay, term_code):
    """Runs A and B: bench phases into the clock path and bench data into the output path (its terminations at
    term_code), timed as the driver bench's; the clock path returns to ground through vgnd_clk, so i(vgnd) is the
    output path's alone."""
    lines = ["* output stage at 20 Gb/s", header(corner), spice.cells(["tx_clkpath", "tx_outpath"]),
             "vsup vdd 0 {vdd}",
             "vgnd vss 0 0              ; the output path's ground return",
             "vgnd_clk vss_clk 0 0      ; the clock path's"]
    driver.clock_sources(lines, vdd, stop_time(bits), ground="vss_clk")
    lines += driver.stream_sources(bits, vdd, delay)
    lines += [driver.outpath_line(term_code),
              f"Cpad_p padp 0 {C_PAD}", f"Cpad_n padn 0 {C_PAD}",
              "Rfar_p padp vdd 50", "Rfar_n padn vdd 50"]   # far-end termination, a bench load: unscaled
    devices = ([PAIR["main"][s] + "[qg]" for s in "pn"]
               + [PAIR[tap][s] + "[ids]" for tap in TAPS for s in "pn"])
    nodes = ["v(padp)", "v(padn)", "i(vgnd)", GATE["p"], GATE["n"]]
    lines += [".control", spice.save_line(nodes) + " " + " ".join(devices)]
    lets = [f"let i_sw_p = {8 * SIZE['main']} * {PAIR['main']['p']}[ids]",
            f"let i_sw_n = {8 * SIZE['main']} * {PAIR['main']['n']}[ids]",
            f"let q_p = {8 * SIZE['main']} * {PAIR['main']['p']}[qg]",
            f"let q_n = {8 * SIZE['main']} * {PAIR['main']['n']}[qg]"]
    for tap in TAPS:
        lets.append(f"let i_tail_{tap} = {8 * SIZE[tap]} * ({PAIR[tap]['p']}[ids] + {PAIR[tap]['n']}[ids])")
    vectors = nodes + ["i_sw_p", "i_sw_n", "q_p", "q_n"] + [f"i_tail_{tap}" for tap in TAPS]
    for run, codes in (("swing", SWING_CODES), ("energy", ENERGY_CODES)):
        for tap in TAPS:
            for b in range(BITS_OF[tap]):
                on = codes[tap] >> b & 1
                lines.append(f"alter vc_{tap}{b} dc={vdd if on else 0}")
                lines.append(f"alter vcb_{tap}{b} dc={0 if on else vdd}")
        lines.append(f"tran 0.5p {stop_time(bits):.4e} 0 0.5p")
        lines += lets
        lines.append(spice.wrdata_lines(f"{run}.txt", vectors).rstrip())
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_outpath(vdd, codes, bit_of, term_code, padp="padp", padn="padn"):
    """The output path held static: window 0 open (phases from bench sources through 50 ohm, as the driver's DC
    deck), every slot of a tap at bit_of[tap] from bench sources through the driver's data resistance, so that
    each tap's mux steers fully; codes and the termination code tied, 50 uA into each DAC."""
    lines = []
    for k in range(4):
        lines += [f"vph{k} phs{k} 0 {vdd if k == 0 else 0}", f"rph{k} phs{k} ph{k} 50",
                  f"vphb{k} phbs{k} 0 {0 if k == 0 else vdd}", f"rphb{k} phbs{k} phb{k} 50"]
    for tap in TAPS:
        level = vdd * bit_of[tap]
        lines += driver.tap_sources(tap, [(f"vd_{tap}{k} dsrc_{tap}{k} 0 {level:.6g}",
                                           f"vdb_{tap}{k} dbsrc_{tap}{k} 0 {vdd - level:.6g}") for k in range(4)])
    lines.append(outpath_line([driver.STREAM_NETS[s] for s in stream_pins()], driver.PHASES,
                              slice_code_ties(codes, high="vdd", low="vss"), term_code, pads=f"{padp} {padn}"))
    return lines


# every tap pulls padn: main's inp high (bit 1, Nsw_p onto outn = padn); a side tap's inn high (bit 0, Nsw_n onto
# outp, which the cross-wiring puts on padn)
PULL_PADN = {tap: 1 if SIGN[tap] > 0 else 0 for tap in TAPS}


def zout_deck(corner, vdd, codes, term_code):
    """Every tap steered into padn, data static; terminations (at term_code) and far end as in the bench; the
    current into the output path's padn pin through a 0 V ammeter (stage and termination: the termination's own
    admittance, term_deck's, comes off it in zout_stage)."""
    lines = ["* output impedance at the lowest pad level", header(corner), spice.cells(["tx_outpath"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "Rfar_p padp vdd 50", "Rfar_n padn_load vdd 50",
             f"Cpad_p padp 0 {C_PAD}", "vz padn_load padn 0"]
    lines += static_outpath(vdd, codes, PULL_PADN, term_code)
    # 1 Gohm from every node to ground, as the driver's and dac benches' DC decks: with idac5 the forced-pad
    # deck's operating point at slow failed from zero without it (1 Gohm beside a |Zout| of 100-300 ohm)
    lines.append(".options rshunt=1e9")
    lines += [".control", "op", "let vlow = v(padn)", "echo padlow = $&vlow"] + headroom_lines() + \
        ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def headroom_lines():
    """Vds - Vdsat of each tap's ON switch (main: Nsw_p on padn; side taps: Nsw_n on padn) and of its DAC's
    cascode, echoed as sw_<tap> and cas_<tap>: below zero the device is in triode."""
    lines = []
    for tap in TAPS:
        on = "p" if SIGN[tap] > 0 else "n"
        lines += [f"let sw_{tap} = v(padn) - v(xout.x{tap}.tail) - {PAIR[tap][on]}[vdssat]",
                  f"let cas_{tap} = v(xout.x{tap}.tail) - v(xout.x{tap}.xdac.x) - @n.xout.x{tap}.xdac.ncas[vdssat]",
                  f"echo sw_{tap} = $&sw_{tap}", f"echo cas_{tap} = $&cas_{tap}"]
    return lines


HEADROOM = [f"{kind}_{tap}" for tap in TAPS for kind in ("sw", "cas")]


def headroom_worst(room, codes, kind):
    """Smallest Vds - Vdsat of one kind of device ("sw": the ON switches, "cas": the DAC cascodes) over the taps
    that carry current (a tap at code 0 has no saturation to keep); a missing or non-finite value raises."""
    if kind not in ("sw", "cas"):
        raise measure.MeasureError(f"no device kind {kind!r}")
    values = []
    for name in TAPS:
        v = room.get(f"{kind}_{name}")
        if v is None or not np.isfinite(v):
            raise measure.MeasureError(f"no headroom figure {kind}_{name}")
        if codes[name] > 0:
            values.append(v)
    if not values:
        raise measure.MeasureError("every tap is at code 0")
    return float(min(values))


def zout_ac_deck(op_deck, v_pad, wrfile):
    """The same stage with padn's load side forced to v_pad (its own operating level) and swept in ac: the
    current into the output path's pin and the pin's voltage, real and imaginary."""
    body = op_deck.split(".control")[0]
    lines = [body.rstrip(), f"vpad padn_src 0 {v_pad:.6f} ac 1", "Rsrc padn_src padn_load 1e-3",
             ".control", "op", "let vlow = v(padn)", "echo padlow = $&vlow",
             "let tails = v(xout.xmain.tail)", "echo tail_main = $&tails",
             "ac dec 20 1e6 2e10",
             "let ire = real(i(vz))", "let iim = imag(i(vz))", "let vre = real(v(padn))", "let vim = imag(v(padn))",
             spice.wrdata_lines(wrfile, ZAC_COLUMNS).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ZAC_COLUMNS = ["ire", "iim", "vre", "vim"]


def term_deck(corner, v_pad, term_code, wrfile):
    """One pad's termination alone (term_leg at term_code) with its pad forced to v_pad, swept in ac as
    zout_ac_deck: the current into its pad pin and the pin's voltage, real and imaginary."""
    lines = ["* the termination's admittance at the pad's level", header(corner), spice.cells(["term_leg"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", f"vpad pad 0 {v_pad:.6f} ac 1",
             f"xterm_n pad {term_code_ties(term_code)} vdd vss term_leg", ".control", "ac dec 20 1e6 2e10",
             # the current into the termination is the current out of the source's + node: -i(v)
             "let ire = real(-i(vpad))", "let iim = imag(-i(vpad))", "let vre = real(v(pad))", "let vim = imag(v(pad))",
             spice.wrdata_lines(wrfile, ZAC_COLUMNS).rstrip(), "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(cols, what):
    """Complex admittance (S) of an ac run's columns, current over voltage; a pin voltage lost raises."""
    i_pin = np.asarray(cols["ire"], float) + 1j * np.asarray(cols["iim"], float)
    v_pin = np.asarray(cols["vre"], float) + 1j * np.asarray(cols["vim"], float)
    if i_pin.shape != v_pin.shape or np.any(np.abs(v_pin) < 0.5):
        raise measure.MeasureError(f"{what}: the forced pad's ac voltage is not its 1 V source's")
    return i_pin / v_pin


def zout_stage(freq, cols, term_freq, term_cols):
    """(Re, Im) of the stage's own output impedance: the pin's admittance (zout_ac_deck) less the termination's
    on the same grid (term_deck); grids that differ raise."""
    freq, term_freq = np.asarray(freq, float), np.asarray(term_freq, float)
    if freq.shape != term_freq.shape or not np.allclose(freq, term_freq, rtol=1e-9):
        raise measure.MeasureError("the stage's and the termination's ac sweeps are not on one grid")
    y = admittance(cols, "stage") - admittance(term_cols, "termination")
    z = 1 / y
    return z.real, z.imag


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


COLUMNS = ["padp", "padn", "i_ground", "g_p", "g_n", "i_sw_p", "i_sw_n", "q_p", "q_n"] + \
          [f"i_tail_{tap}" for tap in TAPS]


def settled_centres(bits, measured=None):
    """Measured UIs whose bit equals the two before it: the pads have settled there."""
    bits = np.asarray(bits)
    measured = range(2, len(bits)) if measured is None else measured
    idx = np.array([k for k in measured if k >= 2 and bits[k] == bits[k - 1] == bits[k - 2]])
    if idx.size == 0 or len(set(bits[idx])) < 2:
        raise measure.MeasureError("pattern has no settled run of both levels")
    return idx


def swing_figures(t, d, bits, start, measured):
    """Swing, OFF fraction, gate charge and gate edges of the main tap alone; start[n]: UI n's start at the mux
    outputs, measured: the UIs read. Pads and currents are read at the pads' UI centres, the gates at theirs."""
    bits = np.asarray(bits)
    idx = settled_centres(bits, measured)
    vpad = d["padp"] - d["padn"]
    vgate = d["g_p"] - d["g_n"]
    centres = 0.5 * (start[:-1] + start[1:])
    pad_times = centres[idx] + driver.latency(t, vpad, start)
    gate_centres = centres + driver.latency(t, vgate, start)
    vdiff = measure.sample(t, vpad, pad_times)
    level = bits[idx]
    high, low = vdiff[level == 1], vdiff[level == 0]
    if high.mean() <= 0 or low.mean() >= 0:
        raise measure.MeasureError("pad polarity is inverted: a 1 on the main tap must drive padp above padn")
    i_p = measure.sample(t, d["i_sw_p"], pad_times)
    i_n = measure.sample(t, d["i_sw_n"], pad_times)
    # inp high (bit 1): Nsw_p conducts and Nsw_n is the OFF side; bit 0 the other way
    off_when_1 = (i_n / (i_p + i_n))[level == 1]
    off_when_0 = (i_p / (i_p + i_n))[level == 0]
    # gate charge over each whole UI that holds an edge, centre to centre of the gate's UIs: the devices' own
    # gate charge (qg) over the gate's own step, so the mux's load and wire carry none of it
    caps, edges = [], []
    for side in ("p", "n"):
        ratios = []
        for k in measured:
            if k >= 1 and bits[k] != bits[k - 1]:
                t0, t1 = gate_centres[k - 1], gate_centres[k]
                dq = np.diff(measure.sample(t, d[f"q_{side}"], [t0, t1]))[0]
                dv = np.diff(measure.sample(t, d[f"g_{side}"], [t0, t1]))[0]
                ratios.append(abs(dq / dv))
        caps.append(np.mean(ratios))
        # 10-90% edges between the gate's settled levels (the mux's clamped low and its load's high)
        g = measure.sample(t, d[f"g_{side}"], gate_centres[idx])
        on = level == 1 if side == "p" else level == 0
        lo, hi = g[~on].mean(), g[on].mean()
        window = (t >= start[measured[0]]) & (t <= start[measured[-1] + 1])
        edges += [measure.edge_time(t[window], d[f"g_{side}"][window], lo, hi, e) for e in ("rise", "fall")]
    return {"launch_swing_mvppd": 1e3 * (high.mean() - low.mean()),
            "off_fraction_pct": 100 * max(off_when_1.max(), off_when_0.max()),
            "outsw_gate_ff": 1e15 * max(caps),
            "outsw_gate_edge_ps": 1e12 * np.concatenate(edges).max()}


def energy_figures(t, d, start, measured, vdd):
    """Output-stage energy from the four tail currents (the pairs' channel currents: all the pads' current, far-end
    share included, goes to ground through them)."""
    t_start, t_stop = start[measured[0]], start[measured[-1] + 1]
    tails = sum(d[f"i_tail_{tap}"] for tap in TAPS)
    return {"energy_pj_per_bit": measure.energy_pj_per_bit(t, tails, vdd, BIT_RATE, t_start, t_stop)}


def bias_deck(corner, vdd, codes, term_code):
    """The DACs' own reference and bias current at the run-B codes, data static (every tap at 1): the output
    path's ground current less the pairs' and the muxes' (their data devices') channel currents. At DC each
    is its devices' conduction; in the clocked run the muxes' terminals carry ~0.1 mA their channels do not
    (doc/design_notes.rst)."""
    tails = " + ".join(f"{8 * SIZE[tap]} * ({PAIR[tap]['p']}[ids] + {PAIR[tap]['n']}[ids])" for tap in TAPS)
    muxes = " + ".join(m for tap in TAPS for m in MUX_DATA[tap])
    lines = ["* the DACs' bias current", header(corner), spice.cells(["tx_outpath"]), "vsup vdd 0 {vdd}",
             "vgnd vss 0 0", f"Cpad_p padp 0 {C_PAD}", f"Cpad_n padn 0 {C_PAD}",
             "Rfar_p padp vdd 50", "Rfar_n padn vdd 50"]
    lines += static_outpath(vdd, codes, {tap: 1 for tap in TAPS}, term_code)
    lines += [".options rshunt=1e9", ".control", "op", f"let bias = i(vgnd) - ({tails}) - ({muxes})",
              "echo dacbias = $&bias", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_bias_figure(current, vdd):
    """The DACs' reference and bias power, uW, from bias_deck's current; a current at or below zero raises."""
    if not np.isfinite(current) or current <= 0:
        raise measure.MeasureError(f"the DACs' bias current reads {current!r} A")
    return {"dac_ref_uw": 1e6 * vdd * current}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or
                   Path(__file__).resolve().parent.parent / "build/outstage" / args.corner)
    vdd = corner_vdd(args.corner)
    bits, measured = bits_all(), measured_uis()
    os.environ["SIGNOFF_CORNER"] = args.corner      # the calibration runs at the corner in force
    try:
        check_cap_settings()
        # the termination's calibration at this corner, nominal devices (benches share no results)
        term = termcal_run.calibrated(workdir / "termcal")
        code = term["code"]
        log = spice.run(driver.delay_deck(args.corner, vdd), workdir, "delay")
        delay = spice.measures(log, ["ph0_fall"])["ph0_fall"] - (driver.T0 + driver.FRAME / 2)
        if not 0 < delay < driver.FRAME / 2:
            raise measure.MeasureError(f"predriver delay {delay * 1e12:.1f} ps is outside a half period")
        start = ui_starts(bits, delay)
        spice.run(build_deck(args.corner, vdd, bits, delay, code), workdir, "outstage")
        figures = {}
        t, d = spice.read_wrdata(workdir / "swing.txt", COLUMNS)
        figures.update(swing_figures(t, d, bits, start, measured))
        t, d = spice.read_wrdata(workdir / "energy.txt", COLUMNS)
        figures.update(energy_figures(t, d, start, measured, vdd))
        log = spice.run(bias_deck(args.corner, vdd, ENERGY_CODES, code), workdir, "bias")
        figures.update(dac_bias_figure(spice.measures(log, ["dacbias"])["dacbias"], vdd))
        tables = {}
        for setting, codes in ZOUT_CODES.items():
            op_deck = zout_deck(args.corner, vdd, codes, code)
            log = spice.run(op_deck, workdir, f"zout_op_{setting}")
            v_low = spice.measures(log, ["padlow"])["padlow"]
            room = spice.measures(log, HEADROOM)
            figures[f"headroom_{setting}_switch_main_v"] = room["sw_main"]
            figures[f"headroom_{setting}_cascode_main_v"] = room["cas_main"]
            for kind, what in (("sw", "switch"), ("cas", "cascode")):
                figures[f"headroom_{setting}_{what}_worst_v"] = headroom_worst(room, codes, kind)
            log = spice.run(zout_ac_deck(op_deck, v_low, f"zout_{setting}.txt"), workdir, f"zout_{setting}")
            f, cols = spice.read_wrdata(workdir / f"zout_{setting}.txt", ZAC_COLUMNS)
            spice.run(term_deck(args.corner, v_low, code, f"term_{setting}.txt"), workdir, f"term_{setting}")
            f_term, term_cols = spice.read_wrdata(workdir / f"term_{setting}.txt", ZAC_COLUMNS)
            zre, zim = zout_stage(f, cols, f_term, term_cols)
            points, zfig = zout_figures(f, zre, zim)
            tables[setting] = points
            figures[f"pad_low_{setting}_v"] = v_low
            figures[f"tail_main_{setting}_v"] = spice.measures(log, ["tail_main"])["tail_main"]
            figures.update({f"{k.replace('zout_', f'zout_{setting}_')}": v for k, v in zfig.items()})
        figures.update(term["figures"])
    except (spice.SpiceError, measure.MeasureError, termcal_run.TermCalError, runner.BenchError) as exc:
        print(f"outstage: {exc}", file=sys.stderr)
        return 1
    for setting, points in tables.items():
        print(f"# |Zout| {setting} ({', '.join(f'{t} {c}' for t, c in ZOUT_CODES[setting].items())}): "
              + ", ".join(f"{f:.0e} Hz {z:.0f} ohm" for f, z in points.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"outstage: {spice.cpu_seconds():.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
