"""Tests of txslice.mismatch: one delvtrand per flattened device instance, fixed by the seed, 10 mV sigma."""
import re

import numpy as np
import pytest

from txslice import mismatch, spice

CELL = """* two-device cell
.subckt pair d g vss params: n=1
N1 d g vss vss nmos_lvt l=20n nfin={n}   ; input
N2 d g vss vss pmos_lvt l=20n nfin=2 delvtrand=0.5
+ asej=1e-16
R1 d vss 1k
.ends pair
.subckt outer a b vss
xa a b vss pair n=2
xb a b vss pair
.ends outer
"""


def deck(body):
    return "* deck\n" + CELL + body + "\n.end\n"


def test_every_flattened_instance_gets_its_own_offset():
    text, offsets = mismatch.apply(deck("x1 a b 0 pair\nx2 a b 0 pair n=3\nxo a b 0 outer"), 7)
    assert set(offsets) == {"x1.n1", "x1.n2", "x2.n1", "x2.n2",
                            "xo.xa.n1", "xo.xa.n2", "xo.xb.n1", "xo.xb.n2"}
    assert len(set(offsets.values())) == len(offsets)
    # each instance line now names its own copy, with the copy's devices carrying the drawn value
    assert re.search(r"(?m)^x2 a b 0 pair__x2 n=3$", text)
    copy = text.split(".subckt pair__x2")[1].split(".ends")[0]
    assert f"delvtrand={offsets['x2.n1']:.6e}" in copy
    assert "nfin={n}" in copy and "; input" in copy        # the rest of the line and its comment stay
    # the given delvtrand=0.5 is replaced, not repeated; the continuation joined the line; R untouched
    assert copy.count("delvtrand") == 2 and "0.5" not in copy and "asej=1e-16" in copy
    assert "R1 d vss 1k" in copy


def test_same_seed_repeats_and_another_seed_differs():
    d = deck("x1 a b 0 pair\nx2 a b 0 pair")
    text_a, off_a = mismatch.apply(d, 3)
    text_b, off_b = mismatch.apply(d, 3)
    _, off_c = mismatch.apply(d, 4)
    assert text_a == text_b and off_a == off_b
    assert all(off_a[k] != off_c[k] for k in off_a)


def test_offset_depends_on_the_instance_path_not_on_order():
    _, first = mismatch.apply(deck("x1 a b 0 pair\nx2 a b 0 pair"), 5)
    _, swapped = mismatch.apply(deck("x2 a b 0 pair\nx1 a b 0 pair"), 5)
    assert first == swapped


def test_sigma_is_ten_millivolts():
    body = "\n".join(f"x{k} a b 0 outer" for k in range(500))      # 2000 devices
    _, offsets = mismatch.apply(deck(body), 11)
    values = np.array(list(offsets.values()))
    assert mismatch.SIGMA == 0.01
    assert np.std(values) == pytest.approx(0.01, rel=0.06)        # a factor of 2 or sqrt 2 shows
    assert abs(np.mean(values)) < 0.001
    _, wide = mismatch.apply(deck(body), 11, sigma=0.02)
    assert np.std(list(wide.values())) == pytest.approx(0.02, rel=0.06)


@pytest.mark.parametrize("body, seed", [("x1 a b 0 nosuch", 1),          # unknown subcircuit
                                        ("x1 a b 0 pair", -1),           # bad seeds
                                        ("x1 a b 0 pair", 1.5),
                                        ("x1 a b 0 pair", "1")])
def test_bad_input_fails(body, seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(deck(body), seed)


def test_missing_include_and_unterminated_subckt_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(f'* d\n.include "{tmp_path}/gone.sp"\nx1 a b 0 pair\n.end\n', 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("* d\n.subckt pair d g vss\nN1 d g vss vss nmos_lvt\nx1 a b 0 pair\n.end\n", 1)


def test_included_cell_files_are_read(tmp_path):
    cell = tmp_path / "pair.sp"
    cell.write_text(CELL)
    _, offsets = mismatch.apply(f'* d\n.include "{cell}"\nx1 a b 0 pair\n.end\n', 2)
    assert set(offsets) == {"x1.n1", "x1.n2"}


def test_ngspice_gives_copies_their_own_current_and_repeats_it(tmp_path):
    """Three copies of one cell in a DC run: three currents; the same seed twice gives the same three."""
    body = ["* mismatch proof", spice.header("tt"),
            ".subckt one d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=4\n.ends one",
            "vg g 0 0.35"]
    for k in range(3):
        body += [f"vd{k} d{k} 0 0.3", f"x{k} d{k} g 0 one"]
    body += [".control", "op"] + [f"print vd{k}#branch" for k in range(3)] + ["echo DONE", ".endc", ".end"]
    plain = "\n".join(body) + "\n"

    def currents(text, name):
        log = spice.run(text, tmp_path, name)
        return [spice.measures(log, [f"vd{k}#branch"])[f"vd{k}#branch"] for k in range(3)]

    nominal = currents(plain, "plain")
    assert nominal[0] == nominal[1] == nominal[2]
    first = currents(mismatch.apply(plain, 9)[0], "seed9a")
    again = currents(mismatch.apply(plain, 9)[0], "seed9b")
    other = currents(mismatch.apply(plain, 10)[0], "seed10")
    assert len(set(first)) == 3 and first == again and first != other
    # a 10 mV offset at gm/Id ~10-20 /V moves a copy by percents, not parts per million
    assert max(abs(i / nominal[0] - 1) for i in first + other) > 0.02


UNITS = """* unit-device cell
.subckt bank d g vss params: unit=2
Nb d g vss vss nmos_lvt l=20n nfin=1 m={4*unit} asej=7.29e-16   ; bit
Nr g g vss vss nmos_lvt l=20n nfin=1 m=3
Nc d g vss vss nmos_lvt l=20n nfin=2 m=1
.ends bank
"""


def test_device_multiplier_becomes_that_many_devices():
    text, offsets = mismatch.apply("* d\n" + UNITS + "x1 a b 0 bank\nx2 a b 0 bank unit=1\n.end\n", 4)
    # m={4*unit}: 8 devices at the default unit=2, 4 where the instance sets unit=1; m=3 literal; m=1 stays one
    assert sorted(k for k in offsets if k.startswith("x1.nb")) == [f"x1.nb_{k}" for k in range(1, 9)]
    assert sorted(k for k in offsets if k.startswith("x2.nb")) == [f"x2.nb_{k}" for k in range(1, 5)]
    assert {k for k in offsets if k.startswith("x1.nr")} == {"x1.nr_1", "x1.nr_2", "x1.nr_3"}
    assert "x1.nc" in offsets and "x1.nc_1" not in offsets
    assert len(offsets) == 2 * 4 + 8 + 4 and len(set(offsets.values())) == len(offsets)
    copy = text.split(".subckt bank__x1")[1].split(".ends")[0]
    lines = [line for line in copy.splitlines() if line.startswith("Nb_")]
    assert len(lines) == 8 and not any(re.search(r"(?i)\sm=", line) for line in lines)
    assert all("nfin=1" in line and "asej=7.29e-16" in line for line in lines)
    assert f"Nb_3 d g vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 delvtrand={offsets['x1.nb_3']:.6e}" in lines
    assert "Nc d g vss vss nmos_lvt l=20n nfin=2 m=1 delvtrand=" in copy    # m=1 left as it is


def test_expanded_devices_repeat_with_the_seed_and_spread_at_sigma():
    body = "".join(f"x{k} a b 0 bank unit=25\n" for k in range(10))   # 10 x 100 expanded bits
    d = "* d\n" + UNITS + body + ".end\n"
    _, first = mismatch.apply(d, 8)
    _, again = mismatch.apply(d, 8)
    _, other = mismatch.apply(d, 9)
    assert first == again and all(first[k] != other[k] for k in first)
    bits = np.array([v for k, v in first.items() if ".nb_" in k])
    assert bits.size == 1000 and np.std(bits) == pytest.approx(0.01, rel=0.1)
    assert abs(np.mean(bits)) < 0.001           # independent draws: the mean of 100 has 1 mV sigma, not 10


def test_top_level_device_multiplier_from_a_param():
    _, offsets = mismatch.apply("* d\n.param n=3\nN1 d g 0 0 nmos_lvt nfin=1 m={n-1}\n.end\n", 1)
    assert set(offsets) == {"n1_1", "n1_2"}


@pytest.mark.parametrize("m", ["2.5", "{unit/4}", "{nosuch*2}", "0", "-2", "{", "abc"])
def test_multiplier_that_is_not_a_positive_integer_fails(m):
    cell = UNITS.replace("m=3", f"m={m}")
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("* d\n" + cell + "x1 a b 0 bank unit=3\n.end\n", 1)


def test_expanded_names_that_collide_fail():
    cell = ".subckt c d g vss\nNa d g vss vss nmos_lvt m=2\nNa_1 d g vss vss nmos_lvt\n.ends c\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("* d\n" + cell + "x1 a b 0 c\n.end\n", 1)


def test_ngspice_expanded_multiplier_matches_nominal_and_spreads(tmp_path):
    """nfin=1 m=8 in ngspice passes the current of nfin=8; expanded under a seed it moves by the mean of
    eight 10 mV offsets, about a third of one 10 mV device's move."""
    body = ["* multiplier proof", spice.header("tt"),
            ".subckt one d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=8\n.ends one",
            ".subckt eight d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m=8\n.ends eight",
            "vg g 0 0.35", "vd0 d0 0 0.3", "x0 d0 g 0 one", "vd1 d1 0 0.3", "x1 d1 g 0 eight",
            ".control", "op", "print vd0#branch", "print vd1#branch", "echo DONE", ".endc", ".end"]
    plain = "\n".join(body) + "\n"

    def currents(text, name):
        log = spice.run(text, tmp_path, name)
        return [spice.measures(log, [f"vd{k}#branch"])[f"vd{k}#branch"] for k in range(2)]

    nominal = currents(plain, "plain")
    assert nominal[1] == pytest.approx(nominal[0], rel=1e-6)
    moves = {"one": [], "eight": []}
    for seed in range(1, 9):
        text, offsets = mismatch.apply(plain, seed)
        assert sum(1 for k in offsets if k.startswith("x1.n1_")) == 8
        one, eight = currents(text, f"seed{seed}")
        moves["one"].append(one / nominal[0] - 1)
        moves["eight"].append(eight / nominal[1] - 1)
    spread_one, spread_eight = np.std(moves["one"]), np.std(moves["eight"])
    assert spread_one > 0.03 and spread_eight < 0.6 * spread_one


def test_nominal_cells_keep_their_definition_and_draw_nothing():
    text, offsets = mismatch.apply(deck("x1 a b 0 pair\nxo a b 0 outer"), 7, nominal=("outer",))
    assert set(offsets) == {"x1.n1", "x1.n2"}
    assert re.search(r"(?m)^xo a b 0 outer$", text)                 # the instance names the cell as written
    kept = text.split(".subckt outer")[1].split(".ends outer")[0]
    assert "xa a b vss pair n=2" in kept and "delvtrand" not in kept
    plain = text.split(".subckt pair ")[1].split(".ends pair")[0]    # pair, under outer, kept too
    assert "delvtrand=0.5" in plain                                 # as written
    assert text.count(".subckt outer") == 1 and text.count(".subckt pair ") == 1
    # the same seed gives x1 the same offsets as without the nominal cell
    _, all_offsets = mismatch.apply(deck("x1 a b 0 pair\nxo a b 0 outer"), 7)
    assert all(offsets[p] == all_offsets[p] for p in offsets)


def test_nominal_cell_not_in_the_deck_fails():
    with pytest.raises(mismatch.MismatchError, match="nocell"):
        mismatch.apply(deck("x1 a b 0 pair"), 7, nominal=("nocell",))


def test_nominal_devices_keep_their_line_and_draw_nothing():
    body = "x1 a b 0 pair n=2\nx2 a b 0 pair\nN3 a b 0 0 nmos_lvt l=20n nfin=4 m=3"
    text, offsets = mismatch.apply(deck(body), 7, nominal_devices=("x1.n1", "N3"))
    assert set(offsets) == {"x1.n2", "x2.n1", "x2.n2"}               # x2.n1 keeps its offset: only x1's is kept
    copy = text.split(".subckt pair__x1")[1].split(".ends")[0]
    assert re.search(r"(?m)^N1 d g vss vss nmos_lvt l=20n nfin=\{n\}\s+; input$", copy)   # as written
    assert "N3 a b 0 0 nmos_lvt l=20n nfin=4 m=3" in text and "N3_1" not in text        # m not expanded
    # the other devices draw what they draw without the nominal ones
    _, all_offsets = mismatch.apply(deck(body), 7)
    assert all(offsets[p] == all_offsets[p] for p in offsets) and len(all_offsets) == 7   # N3 as three


def test_nominal_device_not_in_the_deck_fails():
    with pytest.raises(mismatch.MismatchError, match="x1.n9"):
        mismatch.apply(deck("x1 a b 0 pair"), 7, nominal_devices=("x1.n9",))
    with pytest.raises(mismatch.MismatchError, match="x1.r1"):          # a resistor is no device to keep
        mismatch.apply(deck("x1 a b 0 pair"), 7, nominal_devices=("x1.r1",))
