"""The model's block decks against the lane's conditions, one change at a time at one corner: the edge family at the
trained codes in place of 16/60/16/16, other bench edges than the lane's 20 ps (edges_15ps: the decks' earlier), the
DAC tail at the ends of the range outsw leaves it in, and tapalign's flops in place of the ideal data sources (its
slot timing at the pads put into the model); prints the long channel's eyes at fixed codes for each, and the block
figures that moved."""
import argparse
import os
from pathlib import Path

import numpy as np

from benches import blocks, corner_run
from model import corner, stateye
from txslice import measure, spice, stimulus
from txslice.slice import (BITS_OF, CURSOR, FRAME, IREF, SIGN, SIZE, SLOTS, TAPS, UI, dac_code_ties, dac_unit, reset_lines,
                           term_code_ties)

STREAM_LEAD_UI = 16           # idle UIs before the stream: start-up of the flops and the output path
STREAM_UI = 128
STREAM_SOURCE_DELAY = 30e-12  # the s_k sources change this long after ph0 rises at the bench (a flop's clock-to-q)
STREAM_EDGE = 20e-12

DECKS = ("dac", "trim", "pulse", "ac_short", "ac_long", "link_transient", "compression")


def variant_settings(name, codes):
    """Module settings of each variant and the decks it reruns."""
    if name == "trained_codes":
        # a side tap at a few LSB reaches ~1.4x the pad's DC transresistance per table amp at slow: past the
        # bench's 30% guard, which the dev run widens to read it
        return {"PULSE_CODES": dict(codes), "corner_run.EDGE_REACH": 0.6}, ("pulse", "compression")
    if name.startswith("edges_") and name.endswith("ps"):
        edge = float(name[6:-2]) * 1e-12
        return {"CLOCK_EDGE": edge, "DATA_EDGE": edge}, ("trim", "pulse")
    if name.startswith("tail_"):
        return {"DAC_TAIL_V": float(name[5:])}, ("dac",)
    raise SystemExit(f"unknown variant {name!r}")


def run_variant(name, codes, base, workdir):
    settings, rerun = variant_settings(name, codes)
    owner = {k: (corner_run, k[11:]) if k.startswith("corner_run.") else (blocks, k) for k in settings}
    saved = {k: getattr(*owner[k]) for k in settings}
    workdir.mkdir(parents=True, exist_ok=True)
    # the base runs' calibration: the reruns take its termination code, and parse_blocks reads it beside them
    for deck in DECKS + (corner_run.TERM_FILE,):
        link = workdir / deck
        if deck not in rerun and not link.exists():
            link.symlink_to((base / deck).resolve())
    term_code = corner_run.read_term(base)["code"]
    try:
        for k, v in settings.items():
            setattr(*owner[k], v)
        if "dac" in rerun:
            spice.run(blocks.dac_deck(), workdir / "dac", "dac")
        if "trim" in rerun:
            spice.run(blocks.trim_deck(), workdir / "trim", "trim")
        delays, _ = blocks.parse_trim((workdir / "trim" / "trim.log").read_text())
        if "pulse" in rerun:
            spice.run(blocks.pulse_deck(delays[blocks.TRIM_CENTRE], term_code), workdir / "pulse", "pulse")
        if "compression" in rerun:
            spice.run(blocks.compression_deck(term_code), workdir / "compression", "compression")
        result = corner_run.parse_blocks(workdir)
        rel = result["edge_rel"]
        for tap in TAPS:
            rise = result["edges"][tap][0]
            print(f"    {name}: {tap} rise at 1 / 2 / 4 UI: " + " / ".join(
                f"{np.interp(u * UI, rel, rise):.2f}" for u in (1, 2, 4)) + f" V/A, settled {rise[-1]:.2f}")
        return result
    finally:
        for k, v in saved.items():
            setattr(*owner[k], v)


def stream_bits():
    bits = np.zeros(STREAM_LEAD_UI + STREAM_UI + 8, dtype=int)
    bits[STREAM_LEAD_UI:STREAM_LEAD_UI + STREAM_UI] = measure.prbs(7, STREAM_UI)
    return bits


def tapalign_deck(delay, codes, t_stop, term_code):
    """The model's output path with tapalign's final flops driving the muxes, its four slot streams s_k (bit
    4 m + k in frame m) from sources through 100 ohm changing STREAM_SOURCE_DELAY after ph0 rises, as ser5's flop
    does in the lane; tapalign's clock pins on the bench phases, as in the lane."""
    vdd = spice.corner_value("vdd")
    bits = stream_bits()
    lines = [spice.cells(["dff", "clkbuf", "tapalign", "tx_clkpath", "cmlmux4", "outsw", "idac", "term_leg"]),
             "vsupply vdd 0 {vdd}", "vgnd vss 0 0", "vfar vfar 0 {vdd}"]
    lines += blocks.clock_lines(t_stop) + blocks.trim_lines(blocks.TRIM_CENTRE)
    for k in range(SLOTS):
        pts = stimulus.pwl_points(bits[k::SLOTS] * vdd, blocks.T0 + STREAM_SOURCE_DELAY, FRAME, STREAM_EDGE)
        lines += [f"bs{k} ssrc{k} 0 {stimulus.source_pwl(pts)}", f"rs{k} ssrc{k} s{k} {blocks.DATA_R}"]
    outs = []
    for tap in TAPS:
        outs += [f"{tap}_s{k}" for k in range(SLOTS)] + [f"{tap}_s{k}b" for k in range(SLOTS)]
    lines.append("xalign s0 s1 s2 s3 ck0 ck1 ck2 ck3 " + " ".join(outs) + " rst_n vdd vdd vss tapalign")
    lines += reset_lines(vdd)
    phases = "ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3"
    for tap in TAPS:
        d = " ".join(f"{tap}_s{k}" for k in range(SLOTS))
        db = " ".join(f"{tap}_s{k}b" for k in range(SLOTS))
        lines.append(f"xmux_{tap} {d} {db} {phases} {tap}_mp {tap}_mn vdd vss cmlmux4 size={SIZE[tap]}")
        pads = "padp padn" if SIGN[tap] > 0 else "padn padp"
        lines.append(f"xsw_{tap} {tap}_mp {tap}_mn {tap}_tail {pads} vdd vss outsw size={SIZE[tap]}")
        lines.append(f"iref_{tap} vdd iref_{tap} {IREF}")
        lines.append(f"xdac_{tap} iref_{tap} {dac_code_ties(codes[tap], BITS_OF[tap])} {tap}_tail vdd vss idac "
                     f"unit={dac_unit(tap)}")
    lines += [f"xterm_p padp {term_code_ties(term_code)} vdd vss term_leg",
              f"xterm_n padn {term_code_ties(term_code)} vdd vss term_leg",
              f"cpad_p padp 0 {blocks.PAD_C:.4g}", f"cpad_n padn 0 {blocks.PAD_C:.4g}",
              f"rline_p padp vfar {blocks.LINE_R}", f"rline_n padn vfar {blocks.LINE_R}"]
    control = (f"tran {blocks.MAX_STEP / 2:.3e} {t_stop:.4e} 0 {blocks.MAX_STEP:.3e}\n"
               + spice.wrdata_lines("pulse.txt", blocks.PULSE_VECTORS))
    return blocks._deck("output path driven by tapalign", "\n".join(lines) + "\n", control)


def ideal_stream_deck(delay, codes, t_stop, latency_frames, term_code):
    """The same stream through the model decks' ideal data sources: tap T carries b[n + cursor_T] at UI n, the
    stream latency_frames later."""
    bits = stream_bits()
    n = np.arange(bits.size) - SLOTS * latency_frames
    tap_bits = {t: np.where((n + CURSOR[t] >= 0) & (n + CURSOR[t] < bits.size),
                            bits[np.clip(n + CURSOR[t], 0, bits.size - 1)], 0) for t in TAPS}
    control = (f"tran {blocks.MAX_STEP / 2:.3e} {t_stop:.4e} 0 {blocks.MAX_STEP:.3e}\n"
               + spice.wrdata_lines("pulse.txt", blocks.PULSE_VECTORS))
    return blocks._deck("output path, the stream from ideal sources",
                        "\n".join(blocks.output_stage_lines(tap_bits, delay, codes, t_stop, term_code)) + "\n", control)


def pad_crossings(workdir, t_from):
    t, waves = blocks.read_pulse_run(workdir)
    vdiff = waves["v(padp)"] - waves["v(padn)"]
    found = np.sort(np.concatenate([measure.crossings(t, vdiff, 0.0, e) for e in ("rise", "fall")]))
    return found[found > t_from]


def run_tapalign(base, codes, workdir):
    """Both runs at the pulse codes; the tapalign run's pad crossings against the ideal run's (the latency that
    lines them up found first): the per-slot mean shift, s, and the rms of what is left."""
    delays, _ = blocks.parse_trim((base / "trim" / "trim.log").read_text())
    delay = delays[blocks.TRIM_CENTRE]
    term_code = corner_run.read_term(base)["code"]
    t_stop = blocks.window_start(STREAM_LEAD_UI + STREAM_UI + 4 * SLOTS, delay)
    spice.run(tapalign_deck(delay, blocks.PULSE_CODES, t_stop, term_code), workdir / "tapalign", "pulse")
    t_from = blocks.window_start(STREAM_LEAD_UI - 2, delay)        # the lead's start-up left out
    driven = pad_crossings(workdir / "tapalign", t_from)
    best = None
    for frames in range(4):
        spice.run(ideal_stream_deck(delay, blocks.PULSE_CODES, t_stop, frames, term_code), workdir / f"ideal{frames}",
                  "pulse")
        ideal = pad_crossings(workdir / f"ideal{frames}", t_from)
        if ideal.size != driven.size:
            continue
        shift = driven - ideal
        if best is None or np.abs(shift).max() < np.abs(best[1]).max():
            best = (frames, shift, ideal)
        if np.abs(shift).max() < UI / 4:
            break
    if best is None:
        raise SystemExit("no latency lines the tapalign run's pad crossings up with the ideal run's")
    frames, shift, ideal = best
    slot = (np.rint((ideal - blocks.window_start(0, delay)) / UI).astype(int)) % SLOTS
    per_slot = np.array([shift[slot == k].mean() for k in range(SLOTS)])
    left = shift - per_slot[slot]
    return frames, per_slot, float(np.sqrt(np.mean(left ** 2))), int(shift.size)


def eyes(result, codes, dj_s):
    model = corner.build(result, result["term"]["r_pad"])     # the calibrated pads the block runs were made at
    prbs = corner.channel_eye(model, "long", codes)
    stat = stateye.channel_eye(model, "long", codes, corner.NOISE_V, corner.JITTER_S, dj_s)
    peak = corner.cursor_index(model, "long")
    return (f"long PRBS eye {1e3 * prbs['height_v']:.1f} mV at the CDR instant ({1e3 * prbs['best_height_v']:.1f} "
            f"best phase), eye_height_long_1e12 {1e3 * stat['height_v']:.1f} mV, width {stat['width_ui']:.3f} UI, "
            f"instant {(corner.sampling_lock(model, 'long', codes) - peak) / corner.FINE:+.3f} UI from the main peak")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--blocks", type=Path, required=True, help="the model bench's block runs at this corner")
    ap.add_argument("--codes", required=True, help="pre,main,post1,post2 the eyes are read at")
    ap.add_argument("--variants", default="trained_codes,edges_15ps,tail_0.22,tail_0.27,tapalign")
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    codes = dict(zip(TAPS, (int(c) for c in args.codes.split(","))))
    dj_s = stateye.trimmed_ui_error(args.corner)
    workdir = spice.ROOT / "build/dev_variants" / args.corner
    base = corner_run.parse_blocks(args.blocks)
    print(f"# {args.corner}, eyes at codes {codes}, both aggressors at their worst alignment (model)")
    print(f"blocks as the model bench runs them: {eyes(base, codes, dj_s)}")
    for name in args.variants.split(","):
        cpu = spice.cpu_seconds()
        if name == "tapalign":
            frames, per_slot, rms, count = run_tapalign(args.blocks, codes, workdir / name)
            # the slots' timing moved by tapalign's per-slot shift less its mean (a common delay moves no eye)
            moved = dict(base, slot_offset=base["slot_offset"] + per_slot - per_slot.mean())
            print(f"tapalign ({spice.cpu_seconds() - cpu:.0f} CPU-s of decks; latency {frames} frames, {count} pad "
                  f"crossings): shift by slot {', '.join(f'{1e12 * x:+.2f}' for x in per_slot)} ps, rms left "
                  f"{1e12 * rms:.2f} ps; with its slot timing: {eyes(moved, codes, dj_s)}")
            continue
        result = run_variant(name, codes, args.blocks, workdir / name)
        moved = {k: (base["figures"][k], v) for k, v in result["figures"].items()
                 if k in base["figures"] and abs(v - base["figures"][k]) > 1e-3 * max(abs(v), 1e-9)}
        print(f"{name} ({spice.cpu_seconds() - cpu:.0f} CPU-s of decks): {eyes(result, codes, dj_s)}")
        for k, (before, after) in moved.items():
            print(f"    {k}: {before:.4g} -> {after:.4g}")


if __name__ == "__main__":
    main()
