"""The tracking CDR's loop settings against one another at one corner, on the block runs a model bench left in
build/model/<corner>/blocks: one training run each (ss_lms in Icarus, the far end at the CDR's phase), then
the long channel's statistical eye at the CDR's lock and at its best phase."""
import argparse
import json
import os
import time

from benches import corner_run
from model import corner, stateye
from txslice import spice
from txslice.slice import TAPS


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--loop", action="append", required=True,
                    help="step,update_words of a loop to run (grid steps, words); repeat for more")
    ap.add_argument("--channels", default="long")
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    root = spice.ROOT / "build/model" / args.corner
    result = corner_run.parse_blocks(root / "blocks", link_check=False)
    model = corner.build(result, result["term"]["r_pad"])     # the calibrated pads the block runs were made at
    dj = stateye.trimmed_ui_error(args.corner)
    channels = args.channels.split(",")
    for loop in args.loop:
        step, update_words = (int(x) for x in loop.split(","))
        start = time.process_time()
        reports = corner_run.train(model, channels, root / f"cdr_dev_{step}_{update_words}", step, update_words)
        for c in channels:
            r = reports[c]
            e = stateye.channel_eye(model, c, r["codes"], corner.NOISE_V, corner.JITTER_S, dj)
            out = {"loop": loop, "channel": c, "settled": r["settled"], "words": r["words"],
                   "codes": "/".join(str(r["codes"][t]) for t in TAPS),
                   "instant_from_peak_ui": round((r["lock"] - r["peak"]) / corner.FINE, 4),
                   "instant_from_pd_centre_ui": round((r["lock"] - r["pd_index"]) / corner.FINE, 4),
                   "static_lock_from_instant_ui": round((r["static_lock"] - r["lock"]) / corner.FINE, 4),
                   "eye_1e12_mv": round(1e3 * e["height_v"], 2),
                   "eye_1e12_best_phase_mv": round(1e3 * e["best_height_v"], 2),
                   "margin_ui": round(e["margin_ui"], 3), "cpu_s": round(time.process_time() - start, 1)}
            print(json.dumps(out), flush=True)


if __name__ == "__main__":
    main()
