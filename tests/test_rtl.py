"""The logic compiles in Icarus, synthesises in Yosys (slang front end) with no latch and a clean check, and lints
clean in Verilator; a cut or missing source and an unused signal in the logic must fail."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in
           ("prbs_pkg.sv", "prbs_gen.sv", "prbs_chk.sv", "tx_regs.sv", "trim_loop.sv", "term_cal.sv", "ss_lms.sv",
            "train_seq.sv", "tx_logic.sv")]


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


def synthesise(sources, tmp_path):
    script = (f"read_slang {' '.join(map(str, sources))}; synth -top tx_logic; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH*; stat")
    return run(["yosys", "-p", script], tmp_path)


def copy_sources(tmp_path, edit):
    """The project's RTL copied into tmp_path, edit(name, text) -> text applied to each file (None drops it)."""
    copies = []
    for path in SOURCES:
        text = edit(path.name, path.read_text())
        if text is not None:
            (tmp_path / path.name).write_text(text)
            copies.append(tmp_path / path.name)
    return copies


def test_yosys_synthesises_without_latch(tmp_path):
    out = synthesise(SOURCES, tmp_path)
    assert out.returncode == 0, out.stdout[-3000:] + out.stderr
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", out.stdout, re.M)
    assert cells and int(cells[-1]) > 1000, "synthesis left too little logic: a module was optimised away"


def test_synthesis_fails_on_a_cut_source_or_a_missing_module(tmp_path):
    # tx_regs.sv without its last line (endmodule), then the logic without ss_lms.sv: each must stop the run
    cut = copy_sources(tmp_path, lambda name, text: text.rstrip().rsplit("\n", 1)[0] if name == "tx_regs.sv" else text)
    assert synthesise(cut, tmp_path).returncode != 0
    missing = copy_sources(tmp_path, lambda name, text: None if name == "ss_lms.sv" else text)
    assert synthesise(missing, tmp_path).returncode != 0


def test_verilator_lint_is_clean(tmp_path):
    """verilator -Wall on the whole logic: no warning (a dropped bit is waived in the source with its reason)."""
    out = run(["verilator", "--lint-only", "-Wall", "--top-module", "tx_logic", *map(str, SOURCES)], tmp_path)
    warnings = [line for line in (out.stdout + out.stderr).splitlines() if line.startswith("%")]
    assert out.returncode == 0 and not warnings, "\n".join(warnings) or out.stderr


def test_verilator_lint_catches_an_unused_signal_in_the_logic(tmp_path):
    # tx_logic with one signal that is driven and never read: the clean-lint test must then fail
    def add_unused(name, text):
        if name != "tx_logic.sv":
            return text
        head, tail = text.rsplit("endmodule", 1)
        return head + "  logic lint_probe;\n  assign lint_probe = 1'b0;\nendmodule" + tail
    sources = copy_sources(tmp_path, add_unused)
    out = run(["verilator", "--lint-only", "-Wall", "--top-module", "tx_logic", *map(str, sources)], tmp_path)
    assert out.returncode != 0 and "UNUSED" in out.stderr and "lint_probe" in out.stderr
