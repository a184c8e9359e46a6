"""The ngspice runner: signoff's netlist and header, failed and garbled runs."""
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
