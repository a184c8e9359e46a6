"""The RTL trim loop (rtl/trim_loop.sv, Icarus under cocotb) run on listed sense models, for the benches that
take the logic's trim codes (trim, lane): the run file in, the outcomes back."""
import json
from pathlib import Path

from logicbench import runner
from txslice.slice import TRIM_BITS

CODES = 2 ** TRIM_BITS


def run_logic(runs, workdir):
    """The RTL trim loop (Icarus, cocotb) on each run's sense model; returns {name: outcome}."""
    report = runner.run_listed("trim_loop", "trim_bench_cases", runs, "TRIM", workdir, "trim")
    return read_outcomes(report, [r["name"] for r in runs])


def read_outcomes(path, names):
    """{name: outcome} from the trim case's report; a missing file, run or field raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise runner.BenchError(f"the trim case wrote no {path.name}")
    try:
        found = {item["name"]: item for item in json.loads(path.read_text())}
    except (ValueError, KeyError, TypeError) as exc:
        raise runner.BenchError(f"{path.name} is garbled: {exc}") from exc
    for name in names:
        item = found.get(name)
        if item is None:
            raise runner.BenchError(f"{path.name} has no outcome for {name}")
        codes = item.get("codes")
        if (not isinstance(codes, list) or len(codes) != 4
                or not all(isinstance(c, int) and 0 <= c < CODES for c in codes)
                or item.get("fail") not in (0, 1) or item.get("converged") not in (0, 1)):
            raise runner.BenchError(f"{path.name}: {name} has no valid codes, fail and converged flags: {item}")
    return {name: found[name] for name in names}
