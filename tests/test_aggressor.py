"""Tests of txslice/aggressor.py: the lane's aggressor lines as Thevenin sources at the breakout."""
from pathlib import Path

import numpy as np
import pytest

from txslice import aggressor, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent

VT = 0.7


def delay_transfer(gain, delay):
    f = aggressor.ac_frequencies()
    return aggressor.on_record(gain, gain * np.exp(-2j * np.pi * f * delay))


def value_at(points, t):
    pts = np.asarray(points)
    return float(np.interp(t, pts[:, 0], pts[:, 1]))


def step_source(v0, v1, t_step, edge=20e-12):
    return [(0.0, v0), (t_step - edge / 2, v0), (t_step + edge / 2, v1)]


def test_a_pure_delay_moves_the_source_late_by_its_delay_and_scales_it_by_its_gain():
    src = step_source(0.5, 0.6, 2e-9)
    out = aggressor.thevenin_points(src, 10e-9, VT, delay_transfer(1.0, 3e-9))
    assert value_at(out, 4.5e-9) == pytest.approx(0.5, abs=2e-3)     # before 2 + 3 ns: still the first level
    assert value_at(out, 5.5e-9) == pytest.approx(0.6, abs=2e-3)     # after it: the step has arrived
    assert value_at(out, 5.0e-9) == pytest.approx(0.55, abs=5e-3)    # the edge's middle at 5 ns, not 2 or -1
    doubled = aggressor.thevenin_points(src, 10e-9, VT, delay_transfer(2.0, 3e-9))
    # v_th - vt = h * (v - vt): twice the gain doubles the distance from vt at both levels
    assert value_at(doubled, 4.0e-9) == pytest.approx(VT + 2 * (0.5 - VT), abs=2e-3)
    assert value_at(doubled, 6.0e-9) == pytest.approx(VT + 2 * (0.6 - VT), abs=2e-3)


def test_the_source_is_taken_as_held_at_its_first_value_before_zero():
    src = step_source(0.45, 0.65, 1e-9)
    out = aggressor.thevenin_points(src, 8e-9, VT, delay_transfer(0.9, 4e-9))
    assert value_at(out, 0.0) == pytest.approx(VT + 0.9 * (0.45 - VT), abs=1e-3)
    assert value_at(out, 4.5e-9) == pytest.approx(VT + 0.9 * (0.45 - VT), abs=2e-3)
    assert value_at(out, 7.5e-9) == pytest.approx(VT + 0.9 * (0.65 - VT), abs=2e-3)


def test_bad_inputs_raise():
    good = delay_transfer(1.0, 1e-9)
    with pytest.raises(aggressor.AggressorError):
        aggressor.thevenin_points([(0.0, 0.5), (1e-9, 0.6), (1e-9, 0.7)], 5e-9, VT, good)   # times not rising
    with pytest.raises(aggressor.AggressorError):
        aggressor.thevenin_points([(0.0, float("nan"))], 5e-9, VT, good)
    with pytest.raises(aggressor.AggressorError):
        aggressor.thevenin_points([(0.0, 0.5)], aggressor.RECORD, VT, good)                  # t_stop too late
    with pytest.raises(aggressor.AggressorError):
        aggressor.thevenin_points([(0.0, 0.5)], 5e-9, VT, good[:-1])                         # wrong grid
    with pytest.raises(aggressor.AggressorError):
        aggressor.on_record(1.0, np.ones(10))
    with pytest.raises(aggressor.AggressorError):
        aggressor.on_record(float("inf"), np.ones(aggressor.ac_frequencies().size))


def test_a_garbled_or_missing_transfer_fails(tmp_path):
    f = aggressor.ac_frequencies()
    with pytest.raises(spice.SpiceError):
        aggressor.read_transfer("h_dc = 0.98\n", tmp_path)                 # no ac.txt
    (tmp_path / "ac.txt").write_text("frequency hr hi\n" + "".join(f"{x:.6e} 0.5 0.1\n" for x in f[:-3]))
    with pytest.raises(aggressor.AggressorError):
        aggressor.read_transfer("h_dc = 0.98\n", tmp_path)                 # three points short
    (tmp_path / "ac.txt").write_text("frequency hr hi\n" + "".join(f"{x:.6e} 0.5 0.1\n" for x in f))
    h_dc, h = aggressor.read_transfer("h_dc = 0.98\n", tmp_path)
    assert h_dc == 0.98 and h[0] == pytest.approx(0.5 + 0.1j)
    with pytest.raises(spice.SpiceError):
        aggressor.read_transfer("no value here\n", tmp_path)
    with pytest.raises(aggressor.AggressorError):
        aggressor.read_transfer("h_dc = 1.96\n", tmp_path)                 # a doubled DC transfer


def test_the_thevenin_source_behind_50_ohm_gives_the_lines_own_far_end_voltage(tmp_path):
    """ngspice: a short line with its pad driven through 50 ohm into 50 ohm, in a transient; the same load
    on the Thevenin source from the line's .ac sees the same voltage (the transient's trapezoidal rule at
    0.25 ps is the reference's own error)."""
    link = ROOT / "channels/link_short.sp"
    transfer = aggressor.on_record(*aggressor.line_transfer(link, tmp_path / "ac", line="padded_line_short"))
    levels = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]) * 0.2 + 0.45
    src = stimulus.pwl_points(levels, 0.2e-9, 50e-12, 20e-12)
    t_stop = 3e-9
    deck = f"""* padded_line_short driven through 50 ohm into 50 ohm to vt
.include "{link}"
vt vt 0 {VT}
bsrc s 0 {stimulus.source_pwl(src)}
rs s near 50
xline near out padded_line_short
rload out vt 50
.control
tran 0.1p {t_stop:.3e} 0 0.25p
{spice.wrdata_lines("out.txt", ["v(out)"])}echo DONE
.endc
.end
"""
    spice.run(deck, tmp_path / "tran", "line")
    t, cols = spice.read_wrdata(tmp_path / "tran/out.txt", ["v(out)"])
    th = np.asarray(aggressor.thevenin_points(src, t_stop, VT, transfer))
    expected = (np.interp(t, th[:, 0], th[:, 1]) + VT) / 2       # v_th into 50 ohm to vt
    swing = 0.5 * (levels.max() - levels.min())
    assert np.abs(cols["v(out)"] - expected).max() < 0.01 * swing
    # the same comparison with the far end taken one 20 ps edge early fails: the check sees timing
    early = (np.interp(t + 20e-12, th[:, 0], th[:, 1]) + VT) / 2
    assert np.abs(cols["v(out)"] - early).max() > 0.05 * swing
