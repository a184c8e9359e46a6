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
