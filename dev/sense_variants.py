"""Development run: the sense bench's sensitivity (benches/sense.py sensitivity(), same decks and figure) on a
variant of the calibration's output path: the main DAC at another code, or the pads' terminations at another code
than the one the termination's calibration finds. The offset runs are left out: their pads come from bench
sources, which neither variant touches."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import sense, termcal_run, trim
from txslice import spice
from txslice.slice import FRAME, TERM_BITS

ROOT = Path(__file__).resolve().parent.parent

# waveforms kept beside the figure's two vectors for the edge analysis (they do not change the runs)
PROBES = ["v(padp)", "v(padn)", "v(mp)-v(mn)", "v(tail)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--main-code", type=int, default=trim.MAIN_CODE, help="main DAC code in the calibration")
    parser.add_argument("--term-code", type=int, help="the pads' terminations at this code, not the calibration's")
    parser.add_argument("--probes", action="store_true", help="also write pad, mux and tail waveforms")
    args = parser.parse_args()
    if not 0 <= args.main_code < 64:
        raise SystemExit("the main DAC has six bits")
    if args.term_code is not None and not 0 <= args.term_code < 2 ** TERM_BITS:
        raise SystemExit(f"the termination code has {TERM_BITS} bits")
    if "SIGNOFF_NETLIST" in os.environ:
        raise SystemExit("a development run outside signoff: the cells come from circuits/")
    os.environ["SIGNOFF_CORNER"] = args.corner
    trim.MAIN_CODE = args.main_code
    workdir = ROOT / "build/dev/sense_variants" / args.corner
    term_code = args.term_code
    if term_code is None:
        term_code = termcal_run.calibrated(workdir / "termcal")["code"]
    tag = f"main{args.main_code}_term{term_code}"
    workdir = workdir / tag
    if args.probes:
        sense.SENS_VECTORS = sense.SENS_VECTORS + PROBES
    vdd = sense.corner_vdd(args.corner)
    start = time.monotonic()
    slope, runs, fraction, dc_gain, averaged = sense.sensitivity(args.corner, vdd, workdir, term_code)
    (d_a, pad_a, before_a, *_), (d_b, pad_b, before_b, *_) = runs[1], runs[-1]
    print(f"# {args.corner}, main code {args.main_code}, termination code {term_code}"
          + (" (given)" if args.term_code is not None else " (calibrated)")
          + f": D at the pads {d_a * 1e12:+.3f} / {d_b * 1e12:+.3f} ps, pad mean {pad_a * 1e3:+.4f} / "
          f"{pad_b * 1e3:+.4f} mV ({before_a * 1e3:+.4f} / {before_b * 1e3:+.4f} the ns before), rcavg gain "
          f"{dc_gain:.5f}, its own start-corrected reading {averaged * 1e-9:.4f} mV/ps")
    print(f"sensitivity_mv_per_ps = {slope * 1e-9:.4f}")
    print(f"equivalent_swing_mvppd = {slope * 2 * FRAME * 1e3:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}  (wall {time.monotonic() - start:.0f} s)")
    if args.probes:
        for sign in (1, -1):
            t, w = spice.read_wrdata(workdir / f"sens{sign:+d}" / f"sens{sign:+d}.dat", sense.SENS_VECTORS)
            np.savez(workdir / f"probes{sign:+d}.npz", t=t, **{k.replace("(", "_").replace(")", ""): v
                                                             for k, v in w.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
