"""The ngspice runner: signoff's netlist and header, failed and garbled runs."""
import numpy as np
import pytest

from txslice import spice


def test_signoff_netlist_without_final_newline_keeps_next_line_apart(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text('* cells\n.include "/x/circuits/dff.sp"')        # as signoff writes it: no newline
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    text = spice.cells(["dff"]) + '.include "link.sp"\n'
    assert '.include "/x/circuits/dff.sp"\n.include "link.sp"' in text


def test_signoff_netlist_missing_a_cell_fails(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text('.include "/x/circuits/dff.sp"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    with pytest.raises(spice.SpiceError):
        spice.cells(["dff", "ser5"])


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.header("nokit_corner")


def test_slow_header_has_its_models_and_scales(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("slow")
    assert "7nm_SS.pm" in text and ".temp 100" in text and "rscale=1.2" in text


def test_deck_with_an_unknown_subcircuit_fails(tmp_path):
    deck = "* bad\nx1 a b nosuchcell\nr1 a 0 1k\n.control\nop\necho DONE\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bad")


def test_deck_that_never_reaches_done_fails(tmp_path):
    deck = "* no done\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "nodone")


def test_garbled_wrdata_fails(tmp_path):
    out = tmp_path / "w.txt"
    out.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(out, ["v(a)"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt", ["v(a)"])


def test_scale_wire_loads_known_answer():
    text = (".subckt a x y vss\nCw_x x vss {0.15f*cscale}\nCtrim x y {1f*cscale}\n.ends a\n"
            ".subckt b x vss\nCw_x x vss {0.15f*cscale}\n.ends b\n")
    out = spice.scale_wire_loads(text, {"a": 2})
    assert "Cw_x x vss {2*(0.15f*cscale)}" in out.split(".ends a")[0]
    assert "Ctrim x y {1f*cscale}" in out                   # a device capacitor is not a wire load
    assert out.split(".ends a")[1].count("{0.15f*cscale}") == 1   # cell b untouched


def test_scale_wire_loads_bad_input():
    with pytest.raises(spice.SpiceError):
        spice.scale_wire_loads(".subckt a x vss\nR1 x vss 1k\n.ends a\n", {"a": 2})     # nothing to scale
    with pytest.raises(spice.SpiceError):
        spice.scale_wire_loads(".subckt a x vss\nCw_x x vss 0.15f\n.ends a\n", {"a": 2})  # not {expression}
    with pytest.raises(spice.SpiceError):
        spice.scale_wire_loads(".subckt a x vss\nCw_x x vss {0.15f}\n.ends a\n", {"b": 2})  # no such cell


def test_cells_with_wire_scale_inline_the_cells(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "WIRE_LOAD_SCALE", {"cmlmux4": 2})
    text = spice.cells(["cmlmux4", "term_leg"])
    assert ".include" not in text
    mux = text.split(".ends cmlmux4")[0]
    assert "{2*(0.15f*cscale)}" in mux and "{0.15f*cscale}" not in mux.replace("{2*(0.15f*cscale)}", "")
    assert "Cw_pad pad vss {0.15f*cscale}" in text       # term_leg keeps its own


def test_cells_with_wire_scale_leave_other_decks_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "WIRE_LOAD_SCALE", {"cmlmux4": 2})
    assert spice.cells(["idac"]).startswith(".include")      # a deck without the scaled cell


def test_cells_with_wire_scale_inline_signoffs_includes(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(f'* cells\n.include "{spice.ROOT}/circuits/cmlmux4.sp"\n.include "{spice.ROOT}/circuits/term_leg.sp"')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setattr(spice, "WIRE_LOAD_SCALE", {"cmlmux4": 2})
    text = spice.cells(["cmlmux4", "term_leg"])
    assert ".include" not in text and "{2*(0.15f*cscale)}" in text
    net.write_text('.include "/nowhere/circuits/cmlmux4.sp"\n')
    with pytest.raises(spice.SpiceError):
        spice.cells(["cmlmux4"])


def test_cpu_seconds_counts_a_finished_child():
    # the child spins ~0.4 CPU-s and prints its own count; the parent's figure must rise by that, not twice it
    import subprocess
    import sys
    spin = ("import time\nt = time.process_time()\nx = 0\n"
            "while time.process_time() - t < 0.4:\n    x += 1\nprint(time.process_time())")
    before = spice.cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", spin], capture_output=True, text=True, check=True).stdout)
    rise = spice.cpu_seconds() - before
    assert 0.9 * child <= rise <= 1.5 * child


def test_save_line_names_each_node_once():
    line = spice.save_line(["v(ck0)", "v(padp)-v(padn)", "v(padp)", "i(vam_main)"])
    assert line == "save v(ck0) v(padp) v(padn) i(vam_main)"


@pytest.mark.parametrize("bad", [["time"], ["v(a)", "2*3"]])
def test_save_line_of_a_vector_that_reads_no_node_fails(bad):
    with pytest.raises(spice.SpiceError):
        spice.save_line(bad)


def test_saved_nodes_still_give_a_difference(tmp_path):
    # a divider: v(a) - v(b) is 0.5 V with only a and b saved
    vectors = ["v(a)-v(b)"]
    deck = ("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\n" + spice.save_line(vectors) + "\n"
            "tran 1n 10n\n" + spice.wrdata_lines("d.txt", vectors) + "echo DONE\n.endc\n.end\n")
    spice.run(deck, tmp_path, "divider")
    t, w = spice.read_wrdata(tmp_path / "d.txt", vectors)
    np.testing.assert_allclose(w["v(a)-v(b)"], 0.5, atol=1e-9)
