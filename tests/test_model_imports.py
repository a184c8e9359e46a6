"""The model holds the model alone: no module of model/ imports the benches or the logic bench, at the top or
inside a function."""
import ast
from pathlib import Path

import pytest

from txslice import spice

BENCH_SIDE = ("benches", "logicbench")


def bench_imports(source, name="<source>"):
    """(line, module) of every import of a bench-side package in Python source."""
    found = []
    for node in ast.walk(ast.parse(source, name)):
        if isinstance(node, ast.Import):
            modules = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            modules = [node.module or ""] if node.level == 0 else []
        else:
            continue
        found += [(node.lineno, m) for m in modules if m.split(".")[0] in BENCH_SIDE]
    return found


def test_the_check_sees_every_form_of_import():
    source = ("import numpy\nfrom model import corner\nfrom benches import blocks\n"
              "def f():\n    import logicbench.runner as r\n    from benches.corner_run import train\n")
    assert bench_imports(source) == [(3, "benches"), (5, "logicbench.runner"), (6, "benches.corner_run")]
    assert bench_imports("from model.corner import FINE\nimport benchesque\n") == []


def test_model_imports_nothing_from_the_benches():
    files = sorted(Path(spice.ROOT / "model").glob("*.py"))
    assert len(files) >= 5, "model/ is missing"
    found = {f.name: bench_imports(f.read_text(), str(f)) for f in files}
    assert {name: hits for name, hits in found.items() if hits} == {}


def test_an_unparsable_model_file_fails():
    with pytest.raises(SyntaxError):
        bench_imports("from benches import (\n")
