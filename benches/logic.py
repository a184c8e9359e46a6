"""Logic bench: the SystemVerilog logic in Icarus under cocotb, its loops closed around the Python model.
Characterises the channels in ngspice first (the training cases' link model), then runs every case module."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches import characterise
from logicbench import runner
from txslice import spice

# (top level, case module): module by module, then the whole logic
CASE_MODULES = [("prbs_gen", "prbs_gen_cases"), ("prbs_chk", "prbs_chk_cases"), ("trim_loop", "trim_cases"),
                ("term_cal", "term_cases"), ("ss_lms", "lms_cases"), ("tx_logic", "top_cases")]
WORKERS = 3                    # Icarus runs side by side; each is one process on one core
RESET_REPORT = "reset_unknown_outputs.txt"   # written by top_cases' reset case
# trim cases that are rows of the configuration (design review R1, R2): report file -> figures printed
CASE_REPORTS = {"trim_clamp_case": ("fail", "ui_error_ps", "first_sweep_code1"),
                "trim_stop_case": ("fail", "ui_error_ps", "sweeps")}
REPORT_CASES = {"trim_clamp_case": "trim_cases.fast_corner_clamped_first_step",     # the case that writes it
                "trim_stop_case": "trim_cases.slow_corner_small_errors"}
# Cases that fail and stay in, each with its reason; they print, and count in listed_misses, not failures.
# A listed case that passes is a failure until it is taken off the list.
LISTED_MISSES = {
    "lms_cases.long_channel_trains": "post2 settles at 0 where the peak-distortion optimum is 4 (bound 2 LSB): "
                                     "sign-sign settles near zero forcing; model eye 3.3% below the optimum's, "
                                     "whose eye is flat in post2 (lms_cases.long_channel_trained_eye bounds the eye)",
}


def run_module(toplevel, module, workdir, responses):
    os.environ["LINK_RESPONSES"] = str(responses)
    os.environ["LOGIC_REPORT_DIR"] = str(workdir)
    return runner.run_cases(toplevel, module, workdir / f"build_{module}")


def read_reset_unknown(workdir):
    """Unknown outputs counted by the reset case; a missing or garbled report raises BenchError."""
    path = Path(workdir) / RESET_REPORT
    if not path.is_file():
        raise runner.BenchError(f"the reset case wrote no {RESET_REPORT}")
    text = path.read_text().strip()
    if not text.isdigit():
        raise runner.BenchError(f"{RESET_REPORT} holds {text!r}, not a count")
    return int(text)


def read_case_report(workdir, case):
    """{key: number} from a case's report; a missing file, key or finite number raises BenchError."""
    path = Path(workdir) / f"{case}.txt"
    if not path.is_file():
        raise runner.BenchError(f"the case {case} wrote no report")
    found = {}
    for item in path.read_text().split():
        key, _, text = item.partition("=")
        try:
            found[key] = float(text)
        except ValueError:
            raise runner.BenchError(f"{path.name}: {item!r} is not key=number") from None
        if not math.isfinite(found[key]):      # float() takes nan and inf
            raise runner.BenchError(f"{path.name}: {item!r} is not a finite number")
    missing = [k for k in CASE_REPORTS[case] if k not in found]
    if missing:
        raise runner.BenchError(f"{path.name} lacks {missing}")
    return found


def case_figures(workdir, results):
    """{report: figures} of the trim cases' reports; results {case: passed}. A case that failed before writing
    its report leaves its figures out (its rows then read no figure, and the case counts in failures); a
    missing report of a case that passed, or of a case that did not run, raises BenchError."""
    found = {}
    for report, case in REPORT_CASES.items():
        if case not in results:
            raise runner.BenchError(f"the case {case} did not run, so {report} has no figures")
        if not results[case] and not (Path(workdir) / f"{report}.txt").is_file():
            print(f"  {report}: no report, its case {case} failed", file=sys.stderr)
            continue
        found[report] = read_case_report(workdir, report)
    return found


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--only", nargs="*", help="case modules to run (default: all)")
    ap.add_argument("--workers", type=int, default=WORKERS, help=f"Icarus runs side by side (default {WORKERS})")
    args = ap.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in [RESET_REPORT] + [f"{case}.txt" for case in CASE_REPORTS]:
        (workdir / stale).unlink(missing_ok=True)
    start = time.monotonic()
    chosen = [(top, mod) for top, mod in CASE_MODULES if not args.only or mod in args.only]
    try:
        if args.workers < 1:
            raise ValueError(f"--workers must be at least 1, got {args.workers}")
        responses = characterise.write_responses(workdir / "characterise", workers=min(3, args.workers))
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            jobs = {mod: pool.submit(run_module, top, mod, workdir, responses) for top, mod in chosen}
            outcome = {mod: job.result() for mod, job in jobs.items()}
        unknown = read_reset_unknown(workdir) if any(m == "top_cases" for _, m in chosen) else None
        results = {f"{mod}.{name}": ok for mod, found in outcome.items() for name, ok in found}
        figures = case_figures(workdir, results) if any(m == "trim_cases" for _, m in chosen) else {}
    except (runner.BenchError, spice.SpiceError, OSError, ValueError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1
    cases = [(f"{mod}.{name}", ok) for mod, found in outcome.items() for name, ok in found]
    failures = misses = 0
    for case, ok in cases:
        listed = case in LISTED_MISSES
        if listed and not ok:
            misses += 1
            print(f"  {case}: FAIL, listed miss: {LISTED_MISSES[case]}", file=sys.stderr)
        elif listed:
            failures += 1
            print(f"  {case}: pass, but listed as a miss: take it off LISTED_MISSES", file=sys.stderr)
        else:
            failures += not ok
            print(f"  {case}: {'pass' if ok else 'FAIL'}", file=sys.stderr)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    for case, found in figures.items():
        for key in CASE_REPORTS[case]:
            print(f"{case}_{key} = {found[key]:g}")
    print(f"logic bench: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
