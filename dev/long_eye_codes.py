"""Development run: the long channel's statistical eye at 1e-12 over a grid of side-tap codes under the code cap,
main fixed, from a model bench's block runs (build/model/CORNER/blocks), each at its own bang-bang lock; prints
the best code sets. Shows how far training could reach on the corner's model."""
import argparse
import itertools
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches import corner_run
from model import corner, stateye
from txslice import spice
from txslice.slice import code_cap, code_sum

ROOT = Path(__file__).resolve().parent.parent


def _eye(args):
    blocks_dir, codes = args
    model = _eye.cache.get(blocks_dir)
    if model is None:
        result = corner_run.parse_blocks(blocks_dir, link_check=False)
        model = _eye.cache[blocks_dir] = corner.build(result, result["term"]["r_pad"])
    e = stateye.channel_eye(model, "long", codes, corner.NOISE_V, corner.JITTER_S,
                            stateye.trimmed_ui_error(spice.corner_name()))
    return codes, 1e3 * e["height_v"]


_eye.cache = {}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--main", type=int, default=60)
    ap.add_argument("--pre", type=int, nargs=2, default=(5, 10))
    ap.add_argument("--post1", type=int, nargs=2, default=(24, 31))
    ap.add_argument("--post2", type=int, nargs=2, default=(0, 6))
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    blocks_dir = ROOT / "build/model" / args.corner / "blocks"
    cap = code_cap()
    grid = [{"pre": a, "main": args.main, "post1": b, "post2": c}
            for a, b, c in itertools.product(range(args.pre[0], args.pre[1] + 1), range(args.post1[0], args.post1[1] + 1),
                                             range(args.post2[0], args.post2[1] + 1))]
    grid = [g for g in grid if code_sum(g) <= cap]
    with ProcessPoolExecutor(args.jobs) as pool:
        found = list(pool.map(_eye, [(blocks_dir, g) for g in grid]))
    found.sort(key=lambda x: -x[1])
    for codes, height in found[:10]:
        print(json.dumps(codes), f"{height:.2f} mV")
    print(f"{len(grid)} code sets under the cap {cap}, main {args.main}, corner {args.corner}")


if __name__ == "__main__":
    main()
