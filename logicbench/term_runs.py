"""The RTL termination calibration (rtl/term_cal.sv, Icarus under cocotb) run on listed replica tables, for the
benches that take the logic's termination code: the run file in, the outcomes back."""
import json
from pathlib import Path

from logicbench import runner
from model.termcal import CODES


def run_logic(runs, workdir):
    """The RTL search (Icarus, cocotb) on each run's replica table and comparator offset; runs are
    [{"name", "table_v" (32 values of v(zq) - v(ref), V), "offset_v"}]; returns {name: {"code", "fail", "words"}}."""
    report = runner.run_listed("term_cal", "term_bench_cases", runs, "TERMCAL", workdir, "termination")
    return read_outcomes(report, [r["name"] for r in runs])


def read_outcomes(path, names):
    """{name: {"code", "fail", "words"}} from the case's report; a missing file, run or field raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise runner.BenchError(f"the termination case wrote no {path.name}")
    try:
        found = {item["name"]: item for item in json.loads(path.read_text())}
    except (ValueError, KeyError, TypeError) as exc:
        raise runner.BenchError(f"{path.name} is garbled: {exc}") from exc
    outcomes = {}
    for name in names:
        item = found.get(name)
        if item is None:
            raise runner.BenchError(f"{path.name} has no outcome for {name}")
        code, fail, words = item.get("code"), item.get("fail"), item.get("words")
        if (not _is_int(code) or not 0 <= code < CODES or fail not in (0, 1) or not _is_int(fail)
                or not _is_int(words) or words <= 0):
            raise runner.BenchError(f"{path.name}: {name} has no valid code, fail flag and word count: {item}")
        outcomes[name] = {"code": code, "fail": fail, "words": words}
    return outcomes


def _is_int(x):
    return isinstance(x, int) and not isinstance(x, bool)
