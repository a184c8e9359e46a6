"""Builds one RTL top level in Icarus and runs one cocotb case module on it; reads back each case's result.
Also the signal read the case modules share."""
import argparse
import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
# every module of the logic; Icarus elaborates only what the top level reaches
SOURCES = ["prbs_pkg.sv", "prbs_gen.sv", "prbs_chk.sv", "tx_regs.sv", "trim_loop.sv", "term_cal.sv", "ss_lms.sv",
           "train_seq.sv", "tx_logic.sv"]


class BenchError(RuntimeError):
    """A build or a run that gave no result for its cases."""


def read_int(signal):
    """Unsigned value of a cocotb signal handle; an x or z bit fails the case. Reads the simulator's bit string
    directly: building cocotb's LogicArray at every read took 40% of a training case's profile (cocotb 2.1)."""
    bits = signal._handle.get_signal_val_binstr()
    if bits.strip("01"):
        raise AssertionError(f"{signal._name} is {bits}")
    return int(bits, 2)


def drive_bus(dut, feedback):
    """The logic's feedback ports (fb_n, fb_pre, fb_post1, fb_post2, fb_seen) from one far-end transfer
    (model.farend.Feedback)."""
    for name, level in feedback.bus().items():
        getattr(dut, name).value = level


def run_cases(toplevel, case_module, build_dir, sources=None, seed=1):
    """Build `toplevel` and run cocotb module logicbench/<case_module>.py; return [(case, passed)]."""
    from cocotb_tools.runner import get_runner
    build_dir = Path(build_dir).resolve()
    files = [RTL / name for name in (sources or SOURCES) if (RTL / name).exists()]
    runner = get_runner("icarus")
    runner.build(sources=files, hdl_toplevel=toplevel, build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=build_dir / "build.log")
    results = build_dir / f"{case_module}.xml"
    results.unlink(missing_ok=True)
    runner.test(hdl_toplevel=toplevel, test_module=case_module, build_dir=build_dir,
                test_dir=Path(__file__).parent, results_xml=results, seed=seed,
                log_file=build_dir / f"{case_module}.log")   # the cases' log stays out of the bench's figures
    return read_results(results)


def run_listed(toplevel, case_module, runs, env_prefix, workdir, what):
    """Write runs to workdir/runs.json, run the case module on the top level with {env_prefix}_RUNS and
    {env_prefix}_REPORT naming that file and its report, and return the report's path (workdir/outcomes.json,
    removed first, so a case that writes none leaves none). A failed or crashed case raises BenchError."""
    if not runs:
        raise BenchError(f"no {what} run to make")
    workdir = Path(workdir).resolve()     # the simulator runs in the build folder
    workdir.mkdir(parents=True, exist_ok=True)
    runs_file, report = workdir / "runs.json", workdir / "outcomes.json"
    runs_file.write_text(json.dumps(runs))
    report.unlink(missing_ok=True)
    os.environ[f"{env_prefix}_RUNS"], os.environ[f"{env_prefix}_REPORT"] = str(runs_file), str(report)
    try:
        results = run_cases(toplevel, case_module, workdir / "build")
    except SystemExit as exc:         # cocotb's runner exits when a case fails
        raise BenchError(f"the {what} case failed (exit {exc.code}): see {workdir / 'build'}") from None
    if not all(ok for _, ok in results):
        raise BenchError(f"the {what} case failed: see {workdir / 'build'}")
    return report


def read_results(path):
    """[(case, passed)] from a cocotb results file; a missing or empty file raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    cases = []
    for case in ET.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((case.get("name"), not (failed or skipped)))
    if not cases:
        raise BenchError(f"no case in {path}")
    return cases


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("toplevel")
    parser.add_argument("case_module")
    parser.add_argument("--build", required=True, help="build folder (one a worker)")
    args = parser.parse_args()
    outcome = run_cases(args.toplevel, args.case_module, args.build)
    for name, ok in outcome:
        print(f"{name}: {'pass' if ok else 'FAIL'}")
    sys.exit(0 if all(ok for _, ok in outcome) else 1)
