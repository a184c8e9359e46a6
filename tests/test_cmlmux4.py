"""cmlmux4's netlist: the output clamps, and the junction areas and wire loads every cell carries."""
from txslice.spice import ROOT

LINES = (ROOT / "circuits" / "cmlmux4.sp").read_text().splitlines()
DEVICES = [line.split(";", 1)[0].split() for line in LINES if line[:1] in "Nn"]   # end-of-line comments dropped


def test_each_output_has_one_clamp_from_vdd():
    # drain and gate at vdd, source on the output; both sides sized alike
    clamps = [d for d in DEVICES if d[1] == "vdd" and d[2] == "vdd"]
    assert sorted(d[3] for d in clamps) == ["outn", "outp"]
    assert clamps[0][5:] == clamps[1][5:]


def test_every_device_has_junction_areas():
    assert DEVICES
    for d in DEVICES:
        keys = {w.split("=")[0] for w in d if "=" in w}
        assert {"asej", "adej", "psej", "pdej"} <= keys, d[0]


def test_every_local_net_has_a_wire_load():
    pins = next(line.split() for line in LINES if line.startswith(".subckt"))[2:]
    nets = {n for d in DEVICES for n in d[1:4]} | {n for line in LINES if line[:1] == "R" for n in line.split()[1:3]}
    loaded = {line.split()[1] for line in LINES if line.startswith("Cw_")}
    local = nets - set(pins)
    assert local and local <= loaded
    assert {"outp", "outn"} <= loaded
