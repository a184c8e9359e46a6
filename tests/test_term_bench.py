"""Known-answer and bad-input tests of the termination bench's readings (benches/term.py, benches/termcal_run.py),
and one DC run of the replica and pads."""
import numpy as np
import pytest

from benches import term, termcal_run
from benches.termcal_run import CODES, TermCalError


def test_code_ties_put_a_set_bit_low():
    assert termcal_run.code_ties(0) == "vdd vdd vdd vdd vdd"
    assert termcal_run.code_ties(1) == "vss vdd vdd vdd vdd"
    assert termcal_run.code_ties(20, "hi", "lo") == "hi hi lo hi lo"


@pytest.mark.parametrize("code", [32, -1, 2.0, True, "3"])
def test_code_ties_bad_code_fails(code):
    with pytest.raises(TermCalError):
        termcal_run.code_ties(code)


def _log(d, ip, i_n, k=0):
    return "\n".join(f"d_{k}_{c} = {d[c]:.6e}\nip_{k}_{c} = {ip[c]:.6e}\nin_{k}_{c} = {i_n[c]:.6e}" for c in range(CODES))


def test_read_dc_known_answer():
    d = np.linspace(-0.03, 0.02, CODES)
    ip = -termcal_run.PAD_DROP / np.linspace(67, 39, CODES)
    i_n = -termcal_run.PAD_DROP / np.linspace(66, 38, CODES)
    table, r_p, r_n = termcal_run.read_dc(_log(d, ip, i_n))[0]
    assert table == pytest.approx(d)
    assert r_p[0] == pytest.approx(67) and r_p[-1] == pytest.approx(39)
    assert r_n[0] == pytest.approx(66)          # the two pads are read apart, not swapped


def test_read_dc_missing_or_garbled_fails():
    d, ip = np.zeros(CODES), -np.ones(CODES) * 1e-3
    text = _log(d, ip, ip)
    with pytest.raises(TermCalError):
        termcal_run.read_dc(text.replace("d_0_7 =", "x_0_7 ="))
    with pytest.raises(TermCalError):
        termcal_run.read_dc(text.replace("ip_0_3 = -1.000000e-03", "ip_0_3 = nan"))
    with pytest.raises(TermCalError):                     # a pad that draws no current out of VDD
        termcal_run.read_dc(_log(d, -ip, ip))
    with pytest.raises(TermCalError):                     # a second resistance the deck did not run
        termcal_run.read_dc(text, count=2)


def test_s22_known_answers():
    assert abs(term.s22(1 / 50)) < 1e-12
    assert term.s22(1 / 100) == pytest.approx(1 / 3)
    assert term.s22(1 / 25) == pytest.approx(-1 / 3)     # a low resistance reflects with the other sign
    # 50 ohm with 150 fF at 10 GHz: |S22| = wCZ0 / |2 + jwCZ0|, -12.79 dB
    y = 1 / 50 + 1j * 2 * np.pi * 10e9 * 150e-15
    assert 20 * np.log10(abs(term.s22(y))) == pytest.approx(-12.790, abs=0.005)


def _result(r_p, r_n):
    return {"r_p": r_p, "r_n": r_n}


def test_resistance_error_takes_the_worst_either_way():
    a = {("s1",): _result(50.5, 49.0), ("s2",): _result(51.5, 50.2)}
    worst, where = term.resistance_error_pct(a)
    assert worst == pytest.approx(3.0) and where == (("s2",), "r_p")
    b = {("s2",): _result(50.2, 51.5), ("s1",): _result(49.0, 50.5)}
    worst, where = term.resistance_error_pct(b)
    assert worst == pytest.approx(3.0) and where == (("s2",), "r_n")
    # below the target counts as much as above
    assert term.resistance_error_pct({1: _result(47.0, 50.0)})[0] == pytest.approx(6.0)


@pytest.mark.parametrize("bad", [{}, {1: _result(float("nan"), 50.0)}, {1: _result(50.0, -1.0)}])
def test_resistance_error_garbled_fails(bad):
    with pytest.raises(term.TermBenchError):
        term.resistance_error_pct(bad)


def test_expected_decisions_invert_when_swapped():
    assert term.expected_decisions() == [0, 1, 1, 0]


def test_read_decisions_known_answer_and_short_run():
    t = np.linspace(0, 40e-9, 4001)
    levels = [0, 1, 1, 0]
    v = np.zeros_like(t)
    for k, level in enumerate(levels):
        start = term.FIRST_DECISION + k * term.DECISION + term.CLK_AFTER + 0.2e-9
        v[t >= start] = 0.7 * level
    assert term.read_decisions(t, v, 0.7) == levels
    with pytest.raises(term.TermBenchError):
        term.read_decisions(t[t < 20e-9], v[t < 20e-9], 0.7)


def test_dc_run_at_tt(tmp_path):
    # the replica's balance lies inside the code range; each code adds conductance to both pads alike
    tables = termcal_run.dc_tables(tmp_path, None, (termcal_run.EXT_R,))
    d, r_p, r_n = tables[termcal_run.EXT_R]
    assert d[0] < 0 < d[-1]
    assert np.all(np.diff(r_p) < 0)
    assert r_p[0] == pytest.approx(67.0, abs=0.1)
    assert np.max(np.abs(r_p - r_n)) < 1e-6
    flip = int(np.max(np.where(d <= 0)[0]))
    assert 10 <= flip <= 20 and abs(r_p[flip] - 50) < 1.5
