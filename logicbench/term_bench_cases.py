"""cocotb case of rtl/term_cal.sv for the termination benches: one calibration a run listed in TERMCAL_RUNS (a JSON
file of replica tables from transistor DC runs and comparator offsets); the outcome of each goes to TERMCAL_REPORT."""
import json
import os
from pathlib import Path

import cocotb

from logicbench.term_cases import reset, start_clock, term_run
from model.termcal import ReplicaComparator


def read_runs(path):
    """[(name, ReplicaComparator)] from the bench's run file; a missing file or field, or a garbled table, raises."""
    runs = []
    for item in json.loads(Path(path).read_text()):
        comparator = ReplicaComparator(item["table_v"], item["offset_v"], noise_v=item.get("noise_v", 0.0),
                                       seed=item.get("seed"))
        runs.append((item["name"], comparator))
    if not runs:
        raise AssertionError(f"{path} lists no run")
    return runs


@cocotb.test()
async def bench_calibrations(dut):
    """Every listed run from start to done, back to back; code, fail, noflip and words go to the report."""
    runs = read_runs(os.environ["TERMCAL_RUNS"])
    report = Path(os.environ["TERMCAL_REPORT"])
    start_clock(dut)
    await reset(dut)
    outcomes = []
    for name, comparator in runs:
        outcome = await term_run(dut, comparator)
        outcomes.append({"name": name, "code": outcome["code"], "fail": outcome["fail"],
                         "noflip": outcome["noflip"], "words": outcome["words"]})
        dut._log.info(f"{name}: code {outcome['code']} fail {outcome['fail']} words {outcome['words']}")
    report.write_text(json.dumps(outcomes, indent=1))
