"""cocotb case of rtl/trim_loop.sv for the phase-trim bench: one trim run a model listed in TRIM_RUNS (a JSON file
of delay tables, clock errors and the measured calibration patterns); the outcome of each goes to TRIM_REPORT (JSON)."""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock

from logicbench.trim_cases import WORD_PS, trim_run
from model import sense


def read_runs(path):
    """[(name, PhaseClocks, MeasuredSensePath)] from the bench's run file: each run's calibration patterns as
    transistor runs read them on the pads (bias and slope), never ideal rectangles, and its comparator's offset,
    rms noise a decision and noise seed; a missing file or field raises."""
    runs = []
    for item in json.loads(Path(path).read_text()):
        clocks = sense.PhaseClocks(np.array(item["tables_s"]), np.array(item["clock_errors_s"]))
        path_model = sense.MeasuredSensePath(clocks, sense.MeasuredPatterns(item["patterns"]),
                                             offset_v=item["offset_v"], noise_v=item["noise_v"], seed=item["seed"])
        runs.append((item["name"], clocks, path_model))
    if not runs:
        raise AssertionError(f"{path} lists no run")
    return runs


@cocotb.test()
async def bench_trims(dut):
    """Every listed run from start to done; codes (ph0..ph3), fail, converged and the model's residual go to the
    report."""
    runs = read_runs(os.environ["TRIM_RUNS"])
    report = Path(os.environ["TRIM_REPORT"])
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    outcomes = []
    for name, clocks, path_model in runs:
        outcome = await trim_run(dut, clocks, path_model)
        outcomes.append({"name": name, "codes": [int(c) for c in outcome["codes"]], "fail": outcome["fail"],
                         "noflip": outcome["noflip"], "converged": outcome["converged"], "sweeps": outcome["sweeps"],
                         "words": outcome["words"],
                         "model_ui_error_ps": float(outcome["ui_err_ps"].max())})
        dut._log.info(f"{name}: codes {outcome['codes']} fail {outcome['fail']} converged {outcome['converged']} "
                      f"sweeps {outcome['sweeps']} "
                      f"words {outcome['words']} model residual {outcome['ui_err_ps'].max():.3f} ps")
    report.write_text(json.dumps(outcomes, indent=1))
