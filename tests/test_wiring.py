"""Wiring: every bench deck instantiates the slice or its levels and writes no connection that a netlist holds;
the check itself on decks that wire blocks in Python, garbled and empty decks; the levels' pins; the mismatch
offsets under a level; the device-for-device comparison."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, clkpre, driver, ibis_buffer, lane, outstage, sense, serializer, termcal_run, trim
from txslice import mismatch, netlist, spice
from txslice.slice import (BITS_OF, SLICE_HIGH_TIE, TAPS, TERM_BITS, outpath_line, outpath_seed_names, slice_code_ties,
                           slice_term_pins, stream_pins, tap_seed_names, term_code_ties, trim_ties)

ROOT = Path(__file__).resolve().parent.parent
CELLS = netlist.circuit_cells(ROOT)
CODES = {"pre": 7, "main": 45, "post1": 19, "post2": 3}
CENTRE = np.full(4, 60e-12)
TERM_CODE = 19               # a termination code with bits set and clear: 10011


def bench_decks():
    """Every deck the slice's benches write, by name (no simulator needed)."""
    vdd = 0.7
    gates = {n: 0.4 for n in sense.GATE_NODES}
    return {
        "lane slice": (spice.header("tt") + spice.cells(lane.SLICE_CELLS) + "vsupply vdd 0 {vdd}\n"
                       + lane.slice_netlist(CODES, [64, 61, 70, 66], TERM_CODE)),
        "driver delay": driver.delay_deck("tt", vdd),
        "driver transient": driver.build_deck("tt", vdd, 3e-9, 60e-12, "a.dat", "b.dat", TERM_CODE)[0],
        "driver dc": driver.dc_deck("tt", vdd, "dc", TERM_CODE),
        "trim sweep": trim.sweep_deck("tt", vdd, "s.dat"),
        "trim pattern": trim.pattern_deck("tt", vdd, CENTRE, "p.dat", TERM_CODE),
        "trim check": trim.check_deck("tt", vdd, (0.0, 5e-12, 10e-12, 5e-12), [64] * 4, [60, 65, 70, 66], CENTRE,
                                      "c.dat", TERM_CODE),
        "sense sensitivity": sense.sensitivity_deck("tt", vdd, 5e-12, "s.dat", TERM_CODE)[0],
        "sense step": sense.step_deck("tt", vdd),
        "sense offset": sense.offset_deck("tt", vdd, "o.dat")[0],
        "sense hold": sense.hold_deck("tt", vdd, gates, 1e-3),
        "sense trim offset": sense.trim_offset_deck("tt", vdd, "t.dat")[0],
        "clkpre": clkpre.build_deck("tt", vdd),
        "serializer": serializer.serializer_deck(np.arange(80).reshape(4, 20) % 2, [1e-9, 2e-9, 3e-9], vdd, 4e-9),
        "serializer div5": serializer.div5_deck("all0", vdd),
        "model dac": blocks.dac_deck(),
        "model trim": blocks.trim_deck(),
        "model pulse": blocks.pulse_deck(60e-12, TERM_CODE),
        "model compression": blocks.compression_deck(TERM_CODE),
        "model check": blocks.check_deck(60e-12, 3e-9, TERM_CODE, 49.5),
        "outstage transient": outstage.build_deck("tt", vdd, outstage.bits_all(), 60e-12, TERM_CODE),
        "outstage zout": outstage.zout_deck("tt", vdd, outstage.ZOUT_CODES["full"], TERM_CODE),
        "outstage bias": outstage.bias_deck("tt", vdd, outstage.ENERGY_CODES, TERM_CODE),
        "outstage zout ac": outstage.zout_ac_deck(outstage.zout_deck("tt", vdd, outstage.ZOUT_CODES["deemph"],
                                                                     TERM_CODE), 0.37, "z.txt"),
        "outstage termination": outstage.term_deck("tt", 0.37, TERM_CODE, "t.txt"),
        "ibis buffer iv low": ibis_buffer.iv_deck(vdd, ibis_buffer.DEFAULT_CODES, "low", TERM_CODE),
        "ibis buffer iv high": ibis_buffer.iv_deck(vdd, ibis_buffer.DEFAULT_CODES, "high", TERM_CODE),
        "ibis buffer vt vdd": ibis_buffer.vt_deck(vdd, ibis_buffer.DEFAULT_CODES, TERM_CODE, "vdd"),
        "ibis buffer vt gnd": ibis_buffer.vt_deck(vdd, ibis_buffer.DEFAULT_CODES, TERM_CODE, "gnd"),
        # the termination's calibration every bench of the output path runs first
        "termination calibration": termcal_run.dc_deck(corner="tt"),
    }


# the decks that carry the output path's pads (tx_outpath, or the trim bench's main tap and its terminations)
OUTPUT_PATH_DECKS = ("lane slice", "driver transient", "driver dc", "trim pattern", "trim check",
                     "sense sensitivity", "model pulse", "model compression", "model check", "outstage transient",
                     "outstage zout", "outstage bias", "outstage zout ac", "ibis buffer iv low", "ibis buffer iv high",
                     "ibis buffer vt vdd", "ibis buffer vt gnd")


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
    output_stage = ("outstage zout", "outstage bias", "outstage zout ac", "ibis buffer iv low", "ibis buffer iv high",
                    "ibis buffer vt vdd", "ibis buffer vt gnd")
    for name in output_stage:
        assert uses[name] == {"tx_outpath"}
    for name in ("lane slice", "driver transient", "driver dc", "model pulse", "model check", "serializer",
                 "outstage transient") + output_stage:
        assert not uses[name] & {"cmlmux4", "outsw", "idac", "idac5", "clkpre", "div5", "ser5", "tapalign"}


HEAD = ".include \"{root}/circuits/cmlmux4.sp\"\n.include \"{root}/circuits/outsw.sp\"\n" \
       ".include \"{root}/circuits/clkpre.sp\"\n.include \"{root}/circuits/term_leg.sp\"\n".format(root=ROOT)
MUX = "xmux d0 d1 d2 d3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 {o} vdd vss cmlmux4 size=4\n"


def test_a_leaf_pair_wired_in_python_fails():
    deck = (HEAD + MUX.format(o="mp mn") + "xsw mp mn tail padp padn vdd vss outsw size=4\n"
            "xterm_p padp vss vss vss vss vss vdd vss term_leg\nxterm_n padn vss vss vss vss vss vdd vss term_leg\n")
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
                 "sense_en", "cmp_clk", "cmp_out", "rst_n", "idle_n", "dac_en", "tx_slice", "tx_outpath", "tx_tap5"):
        assert name in table
    assert pins[:2] == ["vdd", "vss"]          # first: past the 99th node ngspice reads vdd as the parameter
    pins = pins[2:]
    assert pins[:25] == [f"w{j}" for j in range(20)] + ["clk_word"] + [f"ph{k}" for k in range(4)]
    assert pins[25:53] == [f"trim{k}_{b}" for k in range(4) for b in range(7)]
    codes = pins[53:95]
    assert codes[:5] == [f"code_pre{b}" for b in range(5)] and codes[21:26] == [f"code_pre_n{b}" for b in range(5)]
    assert len(codes) == 2 * sum(BITS_OF.values())
    assert pins[95:108] == [f"iref_{t}" for t in TAPS] + ["padp", "padn", "sense_en", "sense_az", "sense_swap",
                                                           "cmp_clk", "cmp_out", "tcb0", "tcb1"]
    # the termination's pins after the sense path's: the pads' code, the replica's code, the calibration's
    # enables, the external resistor's pin and the calibration comparator's output
    assert pins[106:] == ([f"tcb{b}" for b in range(TERM_BITS)] + [f"rcb{b}" for b in range(TERM_BITS)]
                          + ["tcal_en", "tcal_en_n", "zq", "tcal_out", "rst_n", "idle_n", "dac_en"])
    # the output path takes tapalign's outputs in tapalign's order
    assert subckts["tx_outpath"][0][:32] == subckts["tapalign"][0][8:40] == stream_pins()


def test_output_path_pins_carry_the_termination_code_before_the_pads():
    _, subckts = netlist.read(spice.cells(["tx_outpath"]))
    pins = subckts["tx_outpath"][0]
    assert len(pins) == 32 + 8 + 42 + 4 + TERM_BITS + 4 < netlist.NODE_LIMIT
    assert pins[82:86] == [f"iref_{t}" for t in TAPS]
    assert pins[86:] == [f"tcb{b}" for b in range(TERM_BITS)] + ["padp", "padn", "vdd", "vss"]


def test_output_path_pads_each_carry_a_term_leg_on_the_code_pins():
    _, subckts = netlist.read(spice.cells(["tx_outpath"]))
    body = subckts["tx_outpath"][2]
    terms = [netlist.instance(line, subckts) for line in body if line.split()[0][0] in "xX"]
    terms = {name: pins for name, cell, pins, _ in terms if cell == "term_leg"}
    code_pins = {f"cb{b}": f"tcb{b}" for b in range(TERM_BITS)}
    assert terms == {"xterm_p": {"pad": "padp", **code_pins, "vdd": "vdd", "vss": "vss"},
                     "xterm_n": {"pad": "padn", **code_pins, "vdd": "vdd", "vss": "vss"}}
    # no element of the output path's own lines is a resistor: the pads' resistance is term_leg's alone
    assert not [line for line in body if line.split()[0][0] in "rR"]


def term_leg_prefixes(devices, pad):
    """Instance paths of the term_leg whose fixed leg runs from the pad to VDD."""
    return [p[:-len(".rfix")] for p, (kind, nets) in devices.items()
            if p.endswith(".rfix") and kind.startswith("r") and nets == [pad, "vdd"]]


@pytest.mark.parametrize("name", OUTPUT_PATH_DECKS)
def test_output_path_decks_terminate_each_pad_with_term_leg_at_the_code(decks, name):
    """No deck of the output path instantiates an ideal termination: each pad has one term_leg, its switches' gates
    on the deck's code (a set bit low), and no resistor inside the IP runs from a pad to VDD but term_leg's fixed
    leg (a bench's own load, a top-level element, is the far end's)."""
    text = decks[name]
    _, subckts = netlist.read(text)
    assert "term" not in subckts and "term_leg" in subckts
    devices = netlist.flatten(text)
    high = "vdd"
    if name == "lane slice":
        # the slice's code pins lie past its 99th node: tied high on a net linked to vdd by a 0 V source
        high = SLICE_HIGH_TIE
        assert devices[f"v{SLICE_HIGH_TIE}"][1] == [SLICE_HIGH_TIE, "vdd"]
        assert devices[f"v{SLICE_HIGH_TIE}"][0].split()[1:] == ["0"]
    ties = term_code_ties(TERM_CODE, high=high).split()
    for pad in ("padp", "padn"):
        found = term_leg_prefixes(devices, pad)
        assert len(found) == 1, (pad, found)
        leg = found[0]
        assert [devices[f"{leg}.nsw{b}"][1][1] for b in range(TERM_BITS)] == ties
        inside = [p for p, (kind, nets) in devices.items() if "." in p and kind.startswith("r")
                  and set(nets) == {pad, "vdd"}]
        assert inside == [f"{leg}.rfix"], (pad, inside)


def with_outpath(text, old, new):
    """A deck with its tx_outpath include replaced by the cell's text, one line of it edited."""
    include = f'.include "{ROOT}/circuits/tx_outpath.sp"\n'
    cell = (ROOT / "circuits/tx_outpath.sp").read_text()
    assert text.count(include) == 1 and cell.count(old) == 1
    return text.replace(include, cell.replace(old, new))


def test_the_termination_check_catches_an_ideal_termination_and_a_wrong_code(decks):
    text = decks["driver dc"]
    # an ideal 50 ohm termination inside the output path in place of a term_leg
    ideal = with_outpath(text, "xterm_p padp tcb0 tcb1 tcb2 tcb3 tcb4 vdd vss term_leg", "rterm_p padp vdd {50*rscale}")
    assert term_leg_prefixes(netlist.flatten(ideal), "padp") == []
    beside = with_outpath(text, "xterm_n padn tcb0 tcb1 tcb2 tcb3 tcb4 vdd vss term_leg",
                          "xterm_n padn tcb0 tcb1 tcb2 tcb3 tcb4 vdd vss term_leg\nrterm_n padn vdd {50*rscale}")
    devices = netlist.flatten(beside)
    assert sorted(p for p, (kind, nets) in devices.items() if "." in p and kind.startswith("r")
                  and set(nets) == {"padn", "vdd"}) == ["xout.rterm_n", "xout.xterm_n.rfix"]
    # the code's ties read back from the switches' gates: another code reads otherwise
    other = driver.dc_deck("tt", 0.7, "dc", TERM_CODE ^ 1)
    leg = term_leg_prefixes(netlist.flatten(other), "padp")[0]
    assert [netlist.flatten(other)[f"{leg}.nsw{b}"][1][1] for b in range(TERM_BITS)] != term_code_ties(TERM_CODE).split()


def test_slice_term_pins_as_in_mission_and_bad_code():
    pins = slice_term_pins(TERM_CODE, high="hi", low="lo").split()
    assert pins[:TERM_BITS] == ["lo", "lo", "hi", "hi", "lo"]               # 19 = 10011, a set bit low
    assert pins[TERM_BITS:2 * TERM_BITS] == ["hi"] * TERM_BITS               # the replica's legs off
    assert pins[2 * TERM_BITS:] == ["lo", "hi", "zq", "tcal_out"]           # tcal_en low, tcal_en_n high
    # past the slice's 99th node: the high tie is not vdd, which ngspice would read as the parameter
    assert "vdd" not in slice_term_pins(TERM_CODE).split()
    with pytest.raises(ValueError):
        slice_term_pins(32)
    line = outpath_line(stream_pins(), "p0 p1 p2 p3 q0 q1 q2 q3", slice_code_ties(CODES), TERM_CODE).split()
    assert line[0] == "xout" and line[-1] == "tx_outpath" and len(line) == 2 + 95
    assert line[83:87] == [f"iref_{t}" for t in TAPS] and line[87:92] == term_code_ties(TERM_CODE).split()
    assert line[92:] == ["padp", "padn", "vdd", "vss", "tx_outpath"]
    with pytest.raises(ValueError):                                          # a stream missing
        outpath_line(stream_pins()[1:], "p0 p1 p2 p3 q0 q1 q2 q3", slice_code_ties(CODES), TERM_CODE)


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
    for text in (blocks.pulse_deck(60e-12, TERM_CODE), trim.pattern_deck("tt", 0.7, CENTRE, "p.dat", TERM_CODE)):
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
    # the output path's terminations draw the offsets the seed's calibration drew on them: its code is theirs
    _, driver_offsets = mismatch.apply(decks["driver dc"], 1, seed_names=driver.SEED_NAMES)
    _, calibrated = mismatch.apply(decks["termination calibration"], 1, seed_names=termcal_run.SEED_NAMES)
    pads = [p for p in driver_offsets if p.startswith(("xout.xterm_p.", "xout.xterm_n."))]
    assert len(pads) == 2 * TERM_BITS and all(driver_offsets[p] == calibrated[p[len("xout."):]] for p in pads)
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


BENCH_DECKS = {"lane": ["lane slice", "termination calibration"],
               "driver": ["driver delay", "driver transient", "driver dc", "termination calibration"],
               "trim": ["trim sweep", "trim pattern", "trim check", "termination calibration"],
               "sense": ["sense sensitivity", "sense step", "sense offset", "sense hold", "sense trim offset",
                         "termination calibration"],
               "model": ["model dac", "model trim", "model pulse", "model compression", "model check",
                         "termination calibration"],
               "wire2x": ["model pulse", "trim check", "termination calibration"]}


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
