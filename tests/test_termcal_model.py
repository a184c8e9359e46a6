"""Known-answer and bad-input tests of model/termcal.py (termination calibration's replica comparator)."""
import json
from pathlib import Path

import numpy as np
import pytest

from model.termcal import CODES, ReplicaComparator, TermcalError

MV = 1e-3
TABLES = json.loads((Path(__file__).parent / "cases/termcal_tables.json").read_text())["corners"]
LINEAR = (np.arange(CODES) - 14.5) * 2 * MV        # 2 mV a code, crossing between codes 14 and 15


def test_straight_reading_flips_at_the_crossing():
    comparator = ReplicaComparator(LINEAR, 0.0)
    assert [comparator.decide(c, 0) for c in (0, 13, 14, 15, 16, 31)] == [0, 0, 0, 1, 1, 1]


def test_tt_table_known_answer():
    # tt: -1.611 mV at code 14, +0.094 mV at 15: the largest code reading 0 is 14
    comparator = ReplicaComparator(TABLES["tt"], 0.0)
    reads = [comparator.decide(c, 0) for c in range(CODES)]
    assert reads == [0] * 15 + [1] * 17


def test_swap_inverts_the_reading_and_the_offset_keeps_its_sign():
    # +2 mV offset: straight reads 1 from -2 mV up (code 14 at -1 mV), swapped reads 1 below +2 mV (up to code 15)
    comparator = ReplicaComparator(LINEAR, 2 * MV)
    assert [comparator.decide(c, 0) for c in (13, 14)] == [0, 1]
    assert [comparator.decide(c, 1) for c in (14, 15, 16)] == [1, 1, 0]
    plain = ReplicaComparator(LINEAR, 0.0)
    assert all(plain.decide(c, 1) == 1 - plain.decide(c, 0) for c in range(CODES))


def test_swapped_table_sign_is_caught():
    with pytest.raises(TermcalError):
        ReplicaComparator(-LINEAR, 0.0)
    with pytest.raises(TermcalError):
        ReplicaComparator(np.asarray(TABLES["slow"])[::-1], 0.0)


def test_ripple_within_a_rising_table_is_taken():
    table = LINEAR.copy()
    table[20] = table[19] - 0.1 * MV          # one step down: mismatch, not a garbled run
    ReplicaComparator(table, 0.0)


def test_noise_is_seeded():
    first = ReplicaComparator(LINEAR, 0.0, noise_v=2 * MV, seed=3)
    second = ReplicaComparator(LINEAR, 0.0, noise_v=2 * MV, seed=3)
    runs = [[c.decide(15, 0) for _ in range(50)] for c in (first, second)]
    assert runs[0] == runs[1] and 0 < sum(runs[0]) < 50


@pytest.mark.parametrize("table", [None, LINEAR[:31], np.append(LINEAR, 0.1), [float("nan")] + list(LINEAR[1:]),
                                   list(LINEAR[:-1]) + [float("inf")], ["x"] * CODES, LINEAR + 1j,
                                   np.zeros(CODES), np.vstack([LINEAR, LINEAR])])
def test_garbled_table_fails(table):
    with pytest.raises(TermcalError):
        ReplicaComparator(table, 0.0)


@pytest.mark.parametrize("offset", [None, float("nan"), float("inf"), "2 mV", True])
def test_garbled_offset_fails(offset):
    with pytest.raises(TermcalError):
        ReplicaComparator(LINEAR, offset)


@pytest.mark.parametrize("code, swap", [(-1, 0), (32, 0), (3.0, 0), (True, 0), (None, 0), (5, 2), (5, -1)])
def test_bad_code_or_swap_fails(code, swap):
    with pytest.raises(TermcalError):
        ReplicaComparator(LINEAR, 0.0).decide(code, swap)


def test_negative_noise_fails():
    with pytest.raises(TermcalError):
        ReplicaComparator(LINEAR, 0.0, noise_v=-1 * MV)


def test_error_is_a_value_error():
    assert issubclass(TermcalError, ValueError)
