"""The logic bench's readers of the reports its cases write: known answers, missing and garbled files fail."""
import sys

import pytest

from benches import logic
from logicbench import runner


def test_case_report_known_answer(tmp_path):
    (tmp_path / "trim_clamp_case.txt").write_text("fail=0 ui_error_ps=0.1890 first_sweep_code1=127 sweeps=6\n")
    found = logic.read_case_report(tmp_path, "trim_clamp_case")
    assert found["ui_error_ps"] == pytest.approx(0.189) and found["first_sweep_code1"] == 127
    assert found["fail"] == 0


@pytest.mark.parametrize("text", ["fail=0 ui_error_ps=abc first_sweep_code1=127", "fail=0 first_sweep_code1=127",
                                  "garbage", "", "fail=0 ui_error_ps=nan first_sweep_code1=127",
                                  "fail=0 ui_error_ps=0.19 first_sweep_code1=inf", "fail=-inf ui_error_ps=0.19 "
                                  "first_sweep_code1=127", "fail=0 ui_error_ps=NaN first_sweep_code1=127"])
def test_case_report_garbled_or_short_fails(tmp_path, text):
    (tmp_path / "trim_clamp_case.txt").write_text(text)
    with pytest.raises(runner.BenchError):
        logic.read_case_report(tmp_path, "trim_clamp_case")


def test_case_report_missing_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        logic.read_case_report(tmp_path, "trim_stop_case")


CLAMP = "fail=0 ui_error_ps=0.1890 first_sweep_code1=127\n"


def test_a_failed_case_without_its_report_leaves_its_figures_out(tmp_path):
    (tmp_path / "trim_clamp_case.txt").write_text(CLAMP)
    results = {logic.REPORT_CASES["trim_clamp_case"]: True, logic.REPORT_CASES["trim_stop_case"]: False}
    found = logic.case_figures(tmp_path, results)
    assert list(found) == ["trim_clamp_case"] and found["trim_clamp_case"]["first_sweep_code1"] == 127


def test_a_passed_or_missing_case_without_its_report_fails(tmp_path):
    (tmp_path / "trim_clamp_case.txt").write_text(CLAMP)
    with pytest.raises(runner.BenchError):       # the stop case passed but wrote nothing
        logic.case_figures(tmp_path, {c: True for c in logic.REPORT_CASES.values()})
    with pytest.raises(runner.BenchError):       # the stop case did not run at all
        logic.case_figures(tmp_path, {logic.REPORT_CASES["trim_clamp_case"]: True})


def test_report_cases_are_cases_of_the_trim_module():
    from pathlib import Path
    text = (Path(logic.__file__).resolve().parent.parent / "logicbench/trim_cases.py").read_text()
    for report, case in logic.REPORT_CASES.items():
        module, name = case.split(".")
        assert module == "trim_cases" and f"async def {name}(" in text
        assert f'"{report}"' in text


def test_reset_count(tmp_path):
    (tmp_path / logic.RESET_REPORT).write_text("2\n")
    assert logic.read_reset_unknown(tmp_path) == 2
    (tmp_path / logic.RESET_REPORT).write_text("none\n")
    with pytest.raises(runner.BenchError):
        logic.read_reset_unknown(tmp_path)
    (tmp_path / logic.RESET_REPORT).unlink()
    with pytest.raises(runner.BenchError):
        logic.read_reset_unknown(tmp_path)


def test_results_file(tmp_path):
    xml = tmp_path / "r.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                   '</testsuite></testsuites>')
    assert runner.read_results(xml) == [("a", True), ("b", False)]
    xml.write_text("<testsuites/>")
    with pytest.raises(runner.BenchError):
        runner.read_results(xml)
    with pytest.raises(runner.BenchError):
        runner.read_results(tmp_path / "none.xml")


class _Raw:
    def __init__(self, bits):
        self.bits = bits

    def get_signal_val_binstr(self):
        return self.bits


class _Signal:
    def __init__(self, bits):
        self._handle = _Raw(bits)
        self._name = "sig"


def test_read_int_known_value_and_unknown_bits():
    from logicbench import runner
    assert runner.read_int(_Signal("0000101")) == 5
    assert runner.read_int(_Signal("1000000")) == 64          # MSB first: a swapped order reads 1
    for bad in ("00x1", "z000", "0X10"):
        with pytest.raises(AssertionError):
            runner.read_int(_Signal(bad))


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_no_workers_fails_before_any_run(tmp_path, monkeypatch, workers):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--workers", workers])
    assert logic.main() == 1
    assert not (tmp_path / "characterise").exists()


# ---- the termination calibration's report (logicbench/term_runs.py)

def term_outcome(name, code=14, fail=0, words=521):
    return {"name": name, "code": code, "fail": fail, "noflip": fail, "words": words}


def test_term_outcomes_known(tmp_path):
    import json
    from logicbench import term_runs
    path = tmp_path / "outcomes.json"
    path.write_text(json.dumps([term_outcome("a"), term_outcome("b", 31, 1, 600)]))
    found = term_runs.read_outcomes(path, ["b", "a"])
    assert found == {"b": {"code": 31, "fail": 1, "words": 600}, "a": {"code": 14, "fail": 0, "words": 521}}


@pytest.mark.parametrize("items", [[term_outcome("a")], [term_outcome("a"), term_outcome("b", code=32)],
                                   [term_outcome("a"), term_outcome("b", code=-1)],
                                   [term_outcome("a"), term_outcome("b", code=3.0)],
                                   [term_outcome("a"), term_outcome("b", fail=2)],
                                   [term_outcome("a"), term_outcome("b", fail=True)],
                                   [term_outcome("a"), term_outcome("b", words=0)],
                                   [term_outcome("a"), {k: v for k, v in term_outcome("b").items() if k != "words"}],
                                   [term_outcome("a"), {"code": 4}]])
def test_term_outcomes_missing_or_bad_run_fails(tmp_path, items):
    import json
    from logicbench import term_runs
    path = tmp_path / "outcomes.json"
    path.write_text(json.dumps(items))
    with pytest.raises(runner.BenchError):
        term_runs.read_outcomes(path, ["a", "b"])


def test_term_outcomes_missing_or_garbled_file_fails(tmp_path):
    from logicbench import term_runs
    with pytest.raises(runner.BenchError):
        term_runs.read_outcomes(tmp_path / "none.json", ["a"])
    (tmp_path / "bad.json").write_text("[{")
    with pytest.raises(runner.BenchError):
        term_runs.read_outcomes(tmp_path / "bad.json", ["a"])
    with pytest.raises(runner.BenchError):
        term_runs.run_logic([], tmp_path / "none")
