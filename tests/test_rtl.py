"""The logic compiles in Icarus and synthesises in Yosys (slang front end) with no latch and a clean check."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in
           ("prbs_pkg.sv", "prbs_gen.sv", "prbs_chk.sv", "tx_regs.sv", "trim_loop.sv", "ss_lms.sv", "train_seq.sv", "tx_logic.sv")]


def run(cmd, tmp_path):
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")   # yosys-abc hangs on a long TMPDIR or a dumb TERM
    return subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, env=env, timeout=600)


def test_every_source_exists():
    missing = [p.name for p in SOURCES if not p.is_file()]
    assert not missing, f"missing RTL: {missing}"


def test_icarus_compiles_without_warning(tmp_path):
    out = run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "top.vvp"), "-s", "tx_logic",
               *map(str, SOURCES)], tmp_path)
    assert out.returncode == 0, out.stderr
    warnings = [line for line in out.stderr.splitlines() if "warning" in line.lower()]
    assert not warnings, "\n".join(warnings)


def test_yosys_synthesises_without_latch(tmp_path):
    script = (f"read_slang {' '.join(map(str, SOURCES))}; synth -top tx_logic; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH*; stat")
    out = run(["yosys", "-p", script], tmp_path)
    assert out.returncode == 0, out.stdout[-3000:] + out.stderr
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", out.stdout, re.M)
    assert cells and int(cells[-1]) > 1000, "synthesis left too little logic: a module was optimised away"


@pytest.mark.parametrize("bad", ["module broken (input logic a); assign b = ; endmodule\n"])
def test_a_broken_source_fails(tmp_path, bad):
    source = tmp_path / "broken.sv"
    source.write_text(bad)
    out = run(["yosys", "-p", f"read_slang {source}"], tmp_path)
    assert out.returncode != 0


def test_verilator_lint_is_clean(tmp_path):
    """verilator -Wall on the whole logic: no warning (a dropped bit is waived in the source with its reason)."""
    out = run(["verilator", "--lint-only", "-Wall", "--top-module", "tx_logic", *map(str, SOURCES)], tmp_path)
    warnings = [line for line in (out.stdout + out.stderr).splitlines() if line.startswith("%")]
    assert out.returncode == 0 and not warnings, "\n".join(warnings) or out.stderr


def test_verilator_lint_catches_an_unused_signal(tmp_path):
    source = tmp_path / "unused.sv"
    source.write_text("module unused (input logic a, output logic y); logic b; assign b = a; assign y = 1'b0; endmodule\n")
    out = run(["verilator", "--lint-only", "-Wall", str(source)], tmp_path)
    assert out.returncode != 0 and "UNUSED" in out.stderr
