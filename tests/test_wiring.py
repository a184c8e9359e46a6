"""Wiring: every bench deck instantiates the slice or its levels and writes no connection that a netlist holds;
the check itself on decks that wire blocks in Python, garbled and empty decks; the levels' pins; the mismatch
offsets under a level; the device-for-device comparison."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, clkpre, driver, ibis_buffer, lane, outstage, sense, serializer, trim
from txslice import mismatch, netlist, spice
from txslice.slice import (BITS_OF, TAPS, outpath_seed_names, slice_code_ties, stream_pins, tap_seed_names,
                           trim_ties)

ROOT = Path(__file__).resolve().parent.parent
CELLS = netlist.circuit_cells(ROOT)
CODES = {"pre": 7, "main": 45, "post1": 19, "post2": 3}
CENTRE = np.full(4, 60e-12)


def bench_decks():
    """Every deck the slice's benches write, by name (no simulator needed)."""
    vdd = 0.7
    gates = {n: 0.4 for n in sense.GATE_NODES}
    return {
        "lane slice": (spice.header("tt") + spice.cells(lane.SLICE_CELLS) + "vsupply vdd 0 {vdd}\n"
                       + lane.slice_netlist(CODES, [64, 61, 70, 66])),
        "driver delay": driver.delay_deck("tt", vdd),
        "driver transient": driver.build_deck("tt", vdd, 3e-9, 60e-12, "a.dat", "b.dat")[0],
        "driver dc": driver.dc_deck("tt", vdd, "dc"),
        "trim sweep": trim.sweep_deck("tt", vdd, "s.dat"),
        "trim pattern": trim.pattern_deck("tt", vdd, CENTRE, "p.dat"),
        "trim check": trim.check_deck("tt", vdd, (0.0, 5e-12, 10e-12, 5e-12), [64] * 4, [60, 65, 70, 66], CENTRE,
                                      "c.dat"),
        "sense sensitivity": sense.sensitivity_deck("tt", vdd, 5e-12, "s.dat")[0],
        "sense step": sense.step_deck("tt", vdd),
        "sense offset": sense.offset_deck("tt", vdd, "o.dat")[0],
        "sense hold": sense.hold_deck("tt", vdd, gates, 1e-3),
        "sense trim offset": sense.trim_offset_deck("tt", vdd, "t.dat")[0],
        "clkpre": clkpre.build_deck("tt", vdd),
        "serializer": serializer.serializer_deck(np.arange(80).reshape(4, 20) % 2, [1e-9, 2e-9, 3e-9], vdd, 4e-9),
        "serializer div5": serializer.div5_deck("all0", vdd),
        "model dac": blocks.dac_deck(),
        "model trim": blocks.trim_deck(),
        "model pulse": blocks.pulse_deck(60e-12),
        "model compression": blocks.compression_deck(),
        "model check": blocks.check_deck(60e-12, 3e-9),
        "outstage transient": outstage.build_deck("tt", vdd, outstage.bits_all(), 60e-12),
        "outstage zout": outstage.zout_deck("tt", vdd, outstage.ZOUT_CODES["full"]),
        "outstage bias": outstage.bias_deck("tt", vdd, outstage.ENERGY_CODES),
        "outstage zout ac": outstage.zout_ac_deck(outstage.zout_deck("tt", vdd, outstage.ZOUT_CODES["deemph"]),
                                                  0.37, "z.txt"),
        "ibis buffer iv low": ibis_buffer.iv_deck(vdd, 60, "low"),
        "ibis buffer iv high": ibis_buffer.iv_deck(vdd, 60, "high"),
        "ibis buffer vt": ibis_buffer.vt_deck(vdd, 60),
    }


@pytest.fixture(scope="module")
def decks():
    return bench_decks()


@pytest.mark.parametrize("name", list(bench_decks()))
def test_bench_deck_writes_no_connection_a_netlist_holds(decks, name):
    assert netlist.wiring_faults(decks[name], CELLS) == []


def test_slice_benches_instantiate_the_levels(decks):
    uses = {name: {cell for _, cell, _, _ in netlist.top_instances(text)[0]} for name, text in decks.items()}
    assert "tx_slice" in uses["lane slice"]
    assert {"tx_clkpath", "tx_outpath"} <= uses["driver transient"] and "tx_outpath" in uses["driver dc"]
    assert {"tx_clkpath", "tx_tap"} <= uses["trim check"] and {"tx_clkpath", "tx_tap"} <= uses["sense sensitivity"]
    for name in ("model pulse", "model compression", "model check"):
        assert {"tx_clkpath", "tx_outpath"} <= uses[name]
    # no bench names a leaf of the signal path (a mux into a pair, a DAC) beside a level
    assert {"tx_serpath", "tx_clkpath"} <= uses["serializer"]
    assert {"tx_clkpath", "tx_outpath"} <= uses["outstage transient"]
    output_stage = ("outstage zout", "outstage bias", "outstage zout ac", "ibis buffer iv low", "ibis buffer iv high", "ibis buffer vt")
    for name in output_stage:
        assert uses[name] == {"tx_outpath"}
    for name in ("lane slice", "driver transient", "driver dc", "model pulse", "model check", "serializer",
                 "outstage transient") + output_stage:
        assert not uses[name] & {"cmlmux4", "outsw", "idac", "idac5", "clkpre", "div5", "ser5", "tapalign"}


HEAD = ".include \"{root}/circuits/cmlmux4.sp\"\n.include \"{root}/circuits/outsw.sp\"\n" \
       ".include \"{root}/circuits/clkpre.sp\"\n.include \"{root}/circuits/term.sp\"\n".format(root=ROOT)
MUX = "xmux d0 d1 d2 d3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 {o} vdd vss cmlmux4 size=4\n"


def test_a_leaf_pair_wired_in_python_fails():
    deck = HEAD + MUX.format(o="mp mn") + "xsw mp mn tail padp padn vdd vss outsw size=4\nxterm padp padn vdd vss term\n"
    faults = netlist.wiring_faults(deck, CELLS)
    assert any("xmux" in f and "xsw" in f for f in faults) and any(f.startswith("xsw") for f in faults)


def test_a_leaf_fed_by_a_level_fails():
    text = (spice.cells(["tx_clkpath", "cmlmux4", "outsw"]) + "xclkpath ck0 ck1 ck2 ck3 " + " ".join(["vss"] * 28)
            + " p0 p1 p2 p3 q0 q1 q2 q3 vdd vss tx_clkpath\n" + MUX.format(o="mp mn")
            + "xsw mp mn tail padp padn vdd vss outsw size=4\n")
    faults = netlist.wiring_faults(text, CELLS)
    assert any("takes ph0 from xclkpath" in f for f in faults)


def test_a_load_and_a_lone_block_into_a_load_pass():
    # clkpre into a mux whose outputs drive nothing: the load mux of the trim and model decks
    deck = HEAD + "xclk ck t0 t1 t2 t3 t4 t5 t6 p0 q0 vdd vss clkpre\n" + MUX.format(o="lp ln")
    assert netlist.wiring_faults(deck, CELLS) == []
    # the load's output picked up by anything makes it a block: clkpre -> mux -> resistor is a wired pair
    assert netlist.wiring_faults(deck + "rl lp vss 1k\n", CELLS)


@pytest.mark.parametrize("deck", [
    "",                                                   # empty
    "* no blocks\nr1 a 0 1k\nv1 a 0 1\n",                 # no instance of a cell
    HEAD + "xmux d0 d1 d2 vdd vss cmlmux4\n",             # too few pins
    HEAD + "xmux a b nosuchcell\n",                       # unknown subcircuit
    HEAD + "xmux d0\n",                                   # unreadable instance
    HEAD + "qbad a b c npn\n" + MUX.format(o="a b"),      # an element the reader does not know
])
def test_garbled_or_empty_deck_fails(deck):
    with pytest.raises(netlist.NetlistError):
        netlist.wiring_faults(deck, CELLS)


def test_every_cell_has_its_outputs_listed():
    assert CELLS <= set(netlist.OUTPUTS)
    assert set(netlist.LEVELS) <= CELLS


def test_slice_pins_are_the_datasheets():
    _, subckts = netlist.read(spice.cells(["tx_slice"]))
    pins = subckts["tx_slice"][0]
    table = (ROOT / "doc/datasheet.rst").read_text().split("Pins\n----")[1].split("Blocks\n------")[0]
    for name in ("w[19:0]", "clk_word", "ph0..ph3", "trim_3[6:0]", "code_pre_n[4:0]", "iref_post2", "padp, padn",
                 "sense_en", "cmp_clk", "cmp_out", "tx_slice", "tx_outpath", "tx_tap5"):
        assert name in table
    assert pins[:2] == ["vdd", "vss"]          # first: past the 99th node ngspice reads vdd as the parameter
    pins = pins[2:]
    assert pins[:25] == [f"w{j}" for j in range(20)] + ["clk_word"] + [f"ph{k}" for k in range(4)]
    assert pins[25:53] == [f"trim{k}_{b}" for k in range(4) for b in range(7)]
    codes = pins[53:95]
    assert codes[:5] == [f"code_pre{b}" for b in range(5)] and codes[21:26] == [f"code_pre_n{b}" for b in range(5)]
    assert len(codes) == 2 * sum(BITS_OF.values())
    assert pins[95:] == [f"iref_{t}" for t in TAPS] + ["padp", "padn", "sense_en", "sense_az", "sense_swap",
                                                        "cmp_clk", "cmp_out"]
    # the output path takes tapalign's outputs in tapalign's order
    assert subckts["tx_outpath"][0][:32] == subckts["tapalign"][0][8:40] == stream_pins()


def test_slice_code_ties_order_and_bad_code():
    pins = slice_code_ties(CODES).split()
    assert len(pins) == 42
    assert pins[:5] == ["vdd", "vdd", "vdd", "vss", "vss"]                  # pre = 7, LSB first
    assert pins[5:11] == ["vdd", "vss", "vdd", "vdd", "vss", "vdd"]         # main = 45
    assert pins[21:26] == ["vss", "vss", "vss", "vdd", "vdd"]               # pre's complement
    with pytest.raises(ValueError):
        slice_code_ties({**CODES, "pre": 32})
    assert trim_ties([64, 1, 0, 127]).split()[:8] == ["vss"] * 6 + ["vdd", "vdd"]
    with pytest.raises(ValueError):
        trim_ties([64, 64, 64])


def test_wire_loads_doubled_through_the_levels(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "WIRE_LOAD_SCALE", {"clkpre": 2, "cmlmux4": 2})
    for text in (blocks.pulse_deck(60e-12), trim.pattern_deck("tt", 0.7, CENTRE, "p.dat")):
        _, subckts = netlist.read(text)
        for cell in ("clkpre", "cmlmux4"):
            loads = [ln for ln in subckts[cell][2] if ln.lower().startswith("cw_")]
            assert loads and all("{2*(" in ln for ln in loads)
        assert all("{2*(" not in ln for ln in subckts["outsw"][2])


FLAT = HEAD + MUX.format(o="mp mn") + "xsw mp mn tail padp padn vdd vss outsw size=4\n"
TAP = ('.include "{r}/circuits/cmlmux4.sp"\n.include "{r}/circuits/outsw.sp"\n'
       ".subckt pair d0 d1 d2 d3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 tail padp padn vdd vss\n"
       "xmux d0 d1 d2 d3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 mp mn vdd vss cmlmux4 size=4\n"
       "xsw mp mn tail padp padn vdd vss outsw size=4\n.ends pair\n"
       "xmain d0 d1 d2 d3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 tail padp padn vdd vss pair\n").format(r=ROOT)
FLAT_NAMES = {"xmain.xmux": "xmux", "xmain.xsw": "xsw"}


def test_offsets_under_a_level_are_the_flat_decks():
    flat, flat_off = mismatch.apply(FLAT, 3)
    deep, deep_off = mismatch.apply(TAP, 3, seed_names=FLAT_NAMES)
    assert len(flat_off) == len(deep_off) == 64 + 64     # mux 32 + 2 x 16 clamps, pair 2 x 32
    assert sorted(flat_off.values()) == sorted(deep_off.values())
    assert deep_off["xmain.xmux.nopen_p0"] == flat_off["xmux.nopen_p0"]
    assert deep_off["xmain.xsw.nsw_p_7"] == flat_off["xsw.nsw_p_7"]
    # without the names the level's devices draw other offsets
    assert mismatch.apply(TAP, 3)[1]["xmain.xmux.nopen_p0"] != flat_off["xmux.nopen_p0"]
    assert netlist.compare(flat, deep, FLAT_NAMES) == []
    assert netlist.compare(flat, mismatch.apply(TAP, 4, seed_names=FLAT_NAMES)[0], FLAT_NAMES)


def test_seed_names_that_name_nothing_or_collide_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(TAP, 3, seed_names={**FLAT_NAMES, "xmain.xdac": "xdac"})
    two = HEAD + MUX.format(o="a b") + MUX.format(o="c d").replace("xmux", "xmux2")
    mismatch.apply(two, 3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(two, 3, seed_names={"xmux2": "xmux"})


def test_bench_seed_names_name_their_decks_instances(decks):
    mismatch.apply(decks["driver dc"], 1, seed_names=driver.SEED_NAMES)
    mismatch.apply(decks["trim sweep"], 1, nominal_devices=trim.LOAD_NOMINAL, seed_names=trim.SWEEP_SEED_NAMES)
    mismatch.apply(decks["trim check"], 1, nominal=trim.CHECK_NOMINAL, nominal_devices=trim.LOAD_NOMINAL,
                   seed_names=trim.PAD_SEED_NAMES)
    assert outpath_seed_names("xout")["xout.xpost1.xdac"] == "xdac_post1"
    assert tap_seed_names("xmain") == {"xmain.xmux": "xmux", "xmain.xsw": "xsw", "xmain.xdac": "xdac"}


def test_compare_finds_a_swapped_pin_and_a_changed_value(decks):
    text = decks["driver dc"]
    assert netlist.compare(text, text) == []
    swapped = text.replace("padp padn vdd vss tx_outpath", "padn padp vdd vss tx_outpath")
    assert swapped != text and any("net" in d for d in netlist.compare(text, swapped))
    valued = text.replace("rfar_p padp vfar 50", "rfar_p padp vfar 51")
    assert valued != text and netlist.compare(text, valued)


def test_flatten_names_nets_by_instance_path(decks):
    devices = netlist.flatten(decks["driver dc"])
    kind, nets = devices["xout.xmain.xsw.nsw_n"]
    assert nets[:3] == ["padp", "xout.xmain.mn", "xout.xmain.tail"]
    assert re.search(r"nfin=25\b", kind) and "m=32" in kind      # size 4: 8 x 4 unit devices
    assert devices["xout.xpre.xsw.nsw_n"][1][0] == "padn"          # a side tap cross-wired


BENCH_DECKS = {"lane": ["lane slice"], "driver": ["driver delay", "driver transient", "driver dc"],
               "trim": ["trim sweep", "trim pattern", "trim check"],
               "sense": ["sense sensitivity", "sense step", "sense offset", "sense hold", "sense trim offset"],
               "model": ["model dac", "model trim", "model pulse", "model compression", "model check"],
               "wire2x": ["model pulse", "trim check"]}


def test_signoff_gives_each_bench_the_cells_its_decks_include(decks):
    import tomllib
    config = tomllib.loads((ROOT / "signoff/tx_slice.toml").read_text())
    listed = {b["name"]: set(b.get("cell", [])) for b in config["bench"]}
    cells = {c["name"]: c["netlist"] for c in config["cell"]}
    for bench, names in BENCH_DECKS.items():
        used = {m for n in names for m in re.findall(r"/circuits/(\w+)\.sp", decks[n])}
        assert used and used <= listed[bench], (bench, used - listed[bench])
    assert all(cells[name] == f"circuits/{name}.sp" for name in netlist.LEVELS if name != "tx_tap5")


def test_a_param_named_node_past_the_99th_fails():
    pins = [f"a{i}" for i in range(99)] + ["vdd", "vss"]
    cell = ".subckt wide " + " ".join(pins) + "\nrx vdd vss 1k\n.ends wide\n"
    late = ".param vdd=0.7\n" + cell + "x1 " + " ".join(f"n{i}" for i in range(99)) + " vdd vss wide\n"
    assert netlist.node_limit_faults(late) == ["top: x1 has vdd past node 99"]
    early = ".param vdd=0.7\n" + cell.replace(" ".join(pins), " ".join(pins[-2:] + pins[:-2])) + \
        "x1 vdd vss " + " ".join(f"n{i}" for i in range(99)) + " wide\n"
    assert netlist.node_limit_faults(early) == []
    # inside a subcircuit too
    nested = (".param vdd=0.7\n" + cell + ".subckt top vdd vss\nx1 " + " ".join(f"n{i}" for i in range(99))
              + " vdd vss wide\n.ends top\nxt vdd vss top\n")
    assert netlist.node_limit_faults(nested) == ["top: x1 has vdd past node 99"]
