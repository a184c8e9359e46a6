"""Bench stimulus: clock corners, B-source PWL text, and a B source against a V source in ngspice."""
import numpy as np
import pytest

from txslice import spice, stimulus


def value_at(points, t):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def test_clock_points_follow_the_pulse_definition():
    delay, edge, period = 90e-12, 20e-12, 200e-12
    pts = stimulus.clock_points(0.0, 0.7, delay, edge, period, 2e-9)
    assert value_at(pts, delay - 1e-12) == 0.0
    assert value_at(pts, delay + edge / 2) == pytest.approx(0.35)           # rising 50% point
    assert value_at(pts, delay + period / 4) == pytest.approx(0.7)
    assert value_at(pts, delay + period / 2 + edge / 2) == pytest.approx(0.35)   # falling 50% point
    assert value_at(pts, delay + 3 * period / 4) == pytest.approx(0.0)
    for t in (delay + 5e-12, delay + 60e-12, delay + 150e-12):
        assert value_at(pts, t + 3 * period) == pytest.approx(value_at(pts, t))
    assert pts[-1][0] >= 2e-9 - period


def test_clock_points_reject_an_edge_past_half_a_period():
    with pytest.raises(ValueError):
        stimulus.clock_points(0.0, 0.7, 0.0, 120e-12, 200e-12, 1e-9)


def test_source_pwl_text_and_bad_times():
    text = stimulus.source_pwl([(0.0, 0.0), (1e-12, 0.7)])
    assert text == "v=pwl(time, 0.000000e+00, 0, 1.000000e-12, 0.7, 1.000000e+00, 0.7)"   # last value held
    with pytest.raises(ValueError):
        stimulus.source_pwl([(0.0, 0.0), (0.0, 0.7)])
    with pytest.raises(ValueError):
        stimulus.source_pwl([(2e-12, 0.0), (1e-12, 0.7)])


def test_b_source_gives_the_v_source_waveform(tmp_path):
    pts = stimulus.pwl_points(np.array([0, 1, 1, 0, 1]) * 0.7, 100e-12, 50e-12, 20e-12)
    deck = ("* B source against V source, same PWL, same RC\n"
            f"vref a 0 {stimulus.pwl(pts)}\nr1 a x 50\nc1 x 0 100f\n"
            f"bsrc b 0 {stimulus.source_pwl(pts)}\nr2 b y 50\nc2 y 0 100f\n"
            ".control\ntran 0.2p 400p 0 0.5p\n" + spice.wrdata_lines("rc.txt", ["v(x)", "v(y)"]) + "echo DONE\n.endc\n.end\n")
    spice.run(deck, tmp_path, "rc")
    t, v = spice.read_wrdata(tmp_path / "rc.txt", ["v(x)", "v(y)"])
    assert np.abs(v["v(x)"]).max() > 0.6
    assert np.abs(v["v(y)"] - v["v(x)"]).max() < 2e-3
    assert v["v(y)"][-1] == pytest.approx(0.7, abs=1e-3)      # no extrapolation past the last corner
