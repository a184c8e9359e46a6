"""Wire-load bench: every wire load of the clock predrivers (clkpre) and muxes (cmlmux4) doubled. The
termination's calibration at the corner, the corner's model rebuilt from block simulations at its code, the RTL
trained on its long channel with both aggressors, the eye at the trained taps (slow, slow_lowr); and at slow the
phase-trim bench's run for two of its seeds, each at its own termination code. At other corners it runs
nothing."""
import argparse
import os
import sys
import time
from pathlib import Path

from benches import blocks, corner_run, sense_noise, termcal_run, trim
from logicbench import runner
from model import corner
from txslice import measure, spice
from txslice.slice import TAPS

DOUBLED = {"clkpre": 2, "cmlmux4": 2}
ROW_CORNERS = ("slow", "slow_lowr")    # wire2x_eye_height_long's corners
TRIM_CORNERS = ("slow",)               # wire2x_ui_error_trimmed's corner
TRIM_SEEDS = (1, 2)                    # two of the trim bench's five, for CPU; each seed's figures are printed



def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default=None)
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner_name = spice.corner_name()
    if corner_name not in ROW_CORNERS:
        print(f"# wire2x: no row at {corner_name} (rows at {', '.join(ROW_CORNERS)}); nothing simulated")
        return 0
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/wire2x" / corner_name).resolve()
    start = time.monotonic()
    spice.WIRE_LOAD_SCALE = dict(DOUBLED)
    try:
        # the termination's calibration at this corner (benches share no results; its decks hold no clkpre or
        # cmlmux4, so the doubled loads leave it alone): nominal devices for the model, each trim seed's own
        term = termcal_run.calibrated(workdir / "termcal")
        codes, model, _ = corner_run.long_channel_training(workdir, term)
        eye = corner.channel_eye(model, "long", codes)
        trimmed, seed_terms = None, {}
        if corner_name in TRIM_CORNERS:
            seed_terms = termcal_run.calibrate(workdir / "termcal", TRIM_SEEDS)
            # the loop's comparator noise from the sense path's own .noise run (its cells keep their wire loads)
            noise = sense_noise.input_noise(corner_name, workdir / "noise", trim.corner_vdd(corner_name))
            trimmed = trim.run_corner(corner_name, trim.corner_vdd(corner_name), workdir / "trim", seed_terms,
                                      noise, TRIM_SEEDS)
    except (spice.SpiceError, measure.MeasureError, blocks.BlockError, corner.ModelError, runner.BenchError,
            trim.mismatch.MismatchError, trim.sense.SenseError, termcal_run.TermCalError, ValueError,
            OSError) as exc:
        print(f"wire2x bench failed: {exc}", file=sys.stderr)
        return 1
    print("# model from block simulations with every wire load (Cw_*) of clkpre and cmlmux4 doubled; the data "
          "predrivers (tapalign's final flops) are bench sources in the model's block decks and keep theirs; "
          "eye over one PRBS15 period at the worst FEXT alignment, a model figure")
    figures = {f"code_{t}": codes[t] for t in TAPS}
    figures["eye_height_mv"] = 1e3 * eye["height_v"]
    figures["eye_width_ui"] = eye["width_ui"]
    figures["timing_margin_ui"] = eye["margin_ui"]
    if trimmed:
        trim_figures, checks, outcomes = trimmed[:3]
        print(f"# phase trim with the wire loads doubled, seeds {', '.join(map(str, TRIM_SEEDS))} (delvtrand, "
              f"10 mV), every error set, the comparator's noise from the sense path's .noise run; the sense model from each seed's calibration patterns on the pads; the UI "
              f"error the worst of each bit width, rise to rise and fall to fall, schematic")
        for (seed, set_name), c in checks.items():
            print(f"# seed {seed} {set_name}: codes {outcomes[f'seed {seed} {set_name}']['codes']}, UIs trimmed "
                  f"{' '.join(f'{1e12 * u:.2f}' for u in c['trimmed']['ui'])} ps (polarity average)")
        for name in ("ui_error_trimmed_ps", "ui_error_untrimmed_ps", "ui_error_trimmed_polarity_average_ps",
                     "range_ps", "step_max_ps", "trim_fail_runs", "seeds"):
            figures[name] = trim_figures[name]
    figures.update(term["figures"])
    figures.update(trim.seed_term_figures(seed_terms))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wire2x bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
