"""The corner model against an ideal linear driver on the same codes, termination and channels: each tap's current
a 10 ps linear-edged pulse into Z_pad and the model's own .ac links. Prints both eyes and the terms that part them."""
import argparse
import os
from pathlib import Path

import numpy as np

from benches import blocks, corner_run, termcal_run
from model import corner, stateye
from txslice import spice
from txslice.slice import LSB, SLOTS, TAPS, UI

IDEAL_EDGE = 10e-12


def ideal_result(result, r_term, per_code_lsb=False):
    """A copy of the block results whose taps are ideal: every edge the pad's response to a 10 ps current ramp
    (per amp, so Z_pad's 150 fF pole kept), no asymmetry or dwell, no compression, slots on time; per_code_lsb:
    the DAC table replaced by code x the nominal LSB."""
    rel = result["edge_rel"]
    z_pad = corner.pad_impedance(r_term)
    step = np.fft.irfft(corner.rect_pulse_spectrum(IDEAL_EDGE, width=corner.N_RECORD * corner.DT / 2) * z_pad,
                        corner.N_RECORD)
    # the half-record pulse's rise, from its start at t = 0, read on rel (times before 0 wrap to the record's end)
    edge = step[np.rint(rel / corner.DT).astype(int) % corner.N_RECORD]
    edges = {t: (edge, {n: edge for n in blocks.RUN_STARTS}) for t in TAPS}
    out = dict(result, edges=edges, slot_offset=np.zeros(SLOTS), slot_width=np.full(SLOTS, UI), compression=0.0)
    if per_code_lsb:
        bits = {t: len(result["dac"].weights[t]) for t in TAPS}
        out["dac"] = blocks.DacTable({t: 0.0 for t in TAPS},
                                     {t: [LSB[t] * 2 ** b for b in range(bits[t])] for t in TAPS}, {})
    return out


def eyes(model, codes):
    prbs = corner.channel_eye(model, "long", codes)
    stat = stateye.channel_eye(model, "long", codes, corner.NOISE_V, corner.JITTER_S, 0.0)
    lock = corner.sampling_lock(model, "long", codes)
    peak = corner.cursor_index(model, "long")
    return {"prbs_mv": 1e3 * prbs["height_v"], "prbs_best_mv": 1e3 * prbs["best_height_v"],
            "stat_mv": 1e3 * stat["height_v"], "instant_ui": (lock - peak) / corner.FINE}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--blocks", type=Path, help="block simulations already run at this corner (model bench's)")
    ap.add_argument("--codes", default="12,60,26,1", help="pre,main,post1,post2")
    ap.add_argument("--own-codes-only", action="store_true", help="only each driver at its own codes")
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    codes = dict(zip(TAPS, (int(c) for c in args.codes.split(","))))
    workdir = spice.ROOT / "build/dev_ideal" / args.corner
    if args.blocks:
        result = corner_run.parse_blocks(args.blocks)
    else:
        result = corner_run.simulate_blocks(workdir / "blocks", termcal_run.calibrated(workdir / "termcal"))
    r_term = result["term"]["r_pad"]          # the calibrated pads the block runs were made at
    model = corner.build(result, r_term)
    rel = result["edge_rel"]
    r_dc = result["figures"]["pad_dc_ohm"]
    print(f"# {args.corner}, codes {codes}; long channel, both aggressors, PRBS15 and statistical eye (no DJ)")
    print(f"pad DC transresistance {r_dc:.2f} ohm (the calibrated {r_term:.2f} ohm || 50 = "
          f"{1 / (1 / r_term + 1 / 50):.2f}, code {result['term']['code']})")
    for tap in TAPS:
        rise, falls = result["edges"][tap]
        settled = rise[-2 * corner.FINE - 1]
        # launch: the lone one's peak at the pad against the settled step, per amp
        lone = rise - np.interp(rel - UI, rel, falls[1], left=0.0)
        print(f"{tap}: rise peak {rise.max() / settled:.3f} x settled, at {rel[np.argmax(rise)] / UI:.2f} UI; "
              f"lone one's peak {lone.max() / settled:.3f} x settled")
    cases = {"model": model,
             "ideal (DAC table currents)": corner.build(ideal_result(result, r_term), r_term),
             "ideal (code x nominal LSB)": corner.build(ideal_result(result, r_term, True), r_term)}
    # the model with one term at a time made ideal
    no_dyn = dict(result, compression=0.0)
    cases["model, no compression"] = corner.build(no_dyn, r_term)
    timing = dict(result, slot_offset=np.zeros(SLOTS), slot_width=np.full(SLOTS, UI))
    cases["model, slots on time"] = corner.build(timing, r_term)
    ideal = ideal_result(result, r_term)
    for tap in TAPS:
        mixed = dict(result, edges={**result["edges"], tap: ideal["edges"][tap]})
        cases[f"model, {tap} edges ideal"] = corner.build(mixed, r_term)
    mean_edges = {t: (0.5 * (r + f[6]), {n: 0.5 * (r + f[6]) for n in f}) for t, (r, f) in result["edges"].items()}
    cases["model, mean edge (no asym, no dwell)"] = corner.build(dict(result, edges=mean_edges), r_term)
    for name in ("model", "ideal (DAC table currents)"):
        m = cases[name]
        _, own, pd_eye, _, _ = corner.equalised_centre(m, "long")
        e = eyes(m, own)
        print(f"{name} at its own peak-distortion codes {own}: peak-distortion eye {1e3 * pd_eye:.1f} mV, "
              f"PRBS eye {e['prbs_mv']:.1f} mV, statistical eye {e['stat_mv']:.1f} mV")
    if args.own_codes_only:
        return
    for name, m in cases.items():
        e = eyes(m, codes)
        print(f"{name}: PRBS eye {e['prbs_mv']:.1f} mV at the CDR instant ({e['prbs_best_mv']:.1f} best phase), "
              f"statistical eye {e['stat_mv']:.1f} mV, instant {e['instant_ui']:+.3f} UI from the main peak")


if __name__ == "__main__":
    main()
