"""Known-answer and bad-input tests of dev/term_trim_dc.py's reading of circuits/term_trim.sp, and one DC run."""

import numpy as np
import pytest

from dev import term_trim_dc
from dev.term_trim_dc import TermTrimError


def test_pad_resistances_known_answer():
    r = term_trim_dc.pad_resistances(0.075, [1.5e-3, 1.875e-3, 0.75e-3])
    assert r == pytest.approx([50.0, 40.0, 100.0])


@pytest.mark.parametrize("currents", [[], [1e-3, np.nan], [1e-3, 0.0], [1e-3, -1e-3], [[1e-3]]])
def test_pad_resistances_garbled_currents_fail(currents):
    with pytest.raises(TermTrimError):
        term_trim_dc.pad_resistances(0.075, currents)


@pytest.mark.parametrize("drop", [0.0, -0.075, float("nan")])
def test_pad_resistances_bad_drop_fails(drop):
    with pytest.raises(TermTrimError):
        term_trim_dc.pad_resistances(drop, [1e-3])


def test_nearest_code_in_both_orders():
    table = [64.0, 57.4, 50.47, 48.99, 40.6]
    assert term_trim_dc.nearest_code(table) == (2, 50.47)
    assert term_trim_dc.nearest_code(table[::-1]) == (2, 50.47)
    # below the target as well as above: 49.3 beats 51.2
    assert term_trim_dc.nearest_code([51.2, 49.3, 47.6]) == (1, 49.3)
    assert term_trim_dc.nearest_code([47.6, 49.3, 51.2]) == (1, 49.3)


def test_nearest_code_tie_takes_the_lower_code():
    assert term_trim_dc.nearest_code([51.0, 49.0]) == (0, 51.0)
    assert term_trim_dc.nearest_code([49.0, 51.0]) == (0, 49.0)


@pytest.mark.parametrize("table", [[], [50.0, np.nan], [50.0, -3.0], [[50.0]]])
def test_nearest_code_garbled_table_fails(table):
    with pytest.raises(TermTrimError):
        term_trim_dc.nearest_code(table)


def test_code_ties_put_a_set_bit_low():
    assert term_trim_dc.code_ties(1) == "vss vdd vdd vdd"
    assert term_trim_dc.code_ties(5) == "vss vdd vss vdd"
    assert term_trim_dc.code_ties(8, "hi", "lo") == "hi hi hi lo"


@pytest.mark.parametrize("code", [16, -1, 2.0, True, "3"])
def test_code_ties_bad_code_fails(code):
    with pytest.raises(TermTrimError):
        term_trim_dc.code_ties(code)


def test_cell_at_tt_spans_its_legs(tmp_path):
    # code 0 is the 64 ohm fixed leg alone; each leg adds its conductance (switch Ron ~5% of a leg at tt)
    table = term_trim_dc.dc_table("tt", tmp_path)
    r = table[term_trim_dc.DROPS[0]]
    assert r[0] == pytest.approx(64.0, abs=0.05)
    assert np.all(np.diff(r) < 0)                         # every code step lowers the resistance
    assert 1 / r[15] - 1 / r[0] == pytest.approx(15 / 1600 / 1.05, rel=0.03)
    assert term_trim_dc.nearest_code(r)[0] == 7
    assert np.max(np.abs(table["padn"] - r)) < 0.01
