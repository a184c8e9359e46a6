"""Builds one RTL top level in Icarus and runs one cocotb case module on it; reads back each case's result.
Also the signal read the case modules share."""
import argparse
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
# every module of the logic; Icarus elaborates only what the top level reaches
SOURCES = ["prbs_pkg.sv", "prbs_gen.sv", "prbs_chk.sv", "tx_regs.sv", "trim_loop.sv", "ss_lms.sv", "train_seq.sv", "tx_logic.sv"]


class BenchError(RuntimeError):
    """A build or a run that gave no result for its cases."""


def read_int(signal):
    """Unsigned value of a cocotb signal handle; an x or z bit fails the case. Reads the simulator's bit string
    directly: building cocotb's LogicArray at every read took 40% of a training case's profile (cocotb 2.1)."""
    bits = signal._handle.get_signal_val_binstr()
    if bits.strip("01"):
        raise AssertionError(f"{signal._name} is {bits}")
    return int(bits, 2)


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
