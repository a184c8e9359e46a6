"""Tests of txslice/aggressor.py: the aggressors' near-end sources behind their pads' termination, and their lines
as Thevenin sources at the breakout."""
from pathlib import Path

import numpy as np
import pytest

from txslice import aggressor, measure, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent

VT = 0.7
PAD_C = 150e-15
LINE_R = 50.0
R_PAD = 45.0
I_PAIR = 10e-3
VDD = 0.9


def delay_transfer(gain, delay):
    f = aggressor.ac_frequencies()
    return aggressor.on_record(gain, gain * np.exp(-2j * np.pi * f * delay))


def value_at(points, t):
    pts = np.asarray(points)
    return float(np.interp(t, pts[:, 0], pts[:, 1]))


def step_source(v0, v1, t_step, edge=20e-12):
    return [(0.0, v0), (t_step - edge / 2, v0), (t_step + edge / 2, v1)]


def pad_pair(t, v_th, r_pad, v_line=VDD):
    """One pad's voltage, PAD_C to ground, r_pad to the PWL source v_th(t), LINE_R to v_line: the first-order
    circuit solved exactly on each linear piece, from its DC state at the first point."""
    g = 1 / r_pad + 1 / LINE_R
    tau = PAD_C / g
    u = (np.asarray(v_th) / r_pad + v_line / LINE_R) / g        # the pad's settled voltage
    out = np.empty_like(u)
    out[0] = u[0]
    for k in range(1, u.size):
        h = t[k] - t[k - 1]
        slope = (u[k] - u[k - 1]) / h
        out[k] = u[k] - tau * slope + (out[k - 1] - u[k - 1] + tau * slope) * np.exp(-h / tau)
    return out


def smooth_nrz(bits, t_first, amplitude, edge=25e-12, dt=aggressor.DT, n_after=200):
    """+-amplitude NRZ (a 1 positive) with raised-cosine edges of `edge` (0-100%) centred on each boundary, on
    a grid of dt from 0."""
    t = np.arange(int((t_first + len(bits) * 50e-12) / dt) + n_after) * dt
    levels = np.concatenate(([-1.0], 2.0 * np.asarray(bits) - 1))
    x = np.full(t.size, levels[0])
    for k in range(1, levels.size):
        s = np.clip((t - (t_first + (k - 1) * 50e-12)) / edge + 0.5, 0, 1)
        x += (levels[k] - levels[k - 1]) * 0.5 * (1 - np.cos(np.pi * s))
    return t, amplitude * x


def test_pad_sources_known_levels_and_sign():
    # a lone 1 after a long 0, held: the pair's current swings from padp (x < 0) to padn (x > 0)
    z_dc = 1 / (1 / R_PAD + 1 / LINE_R)
    t, x = smooth_nrz([1, 1, 1, 1, 1, 1, 1, 1], 0.5e-9, 0.3 * z_dc * I_PAIR)
    v_p, v_n = aggressor.pad_sources(x, aggressor.DT, R_PAD, I_PAIR, VDD, PAD_C, LINE_R)
    i_d = 0.3 * I_PAIR                                  # the settled Norton current, x / Z_pad at DC
    v_cm = VDD - R_PAD * I_PAIR / 2
    assert v_p[-1] == pytest.approx(v_cm + R_PAD * i_d / 2, abs=1e-9)    # a 1 drives padp high
    assert v_n[-1] == pytest.approx(v_cm - R_PAD * i_d / 2, abs=1e-9)
    assert v_p[0] == pytest.approx(v_cm - R_PAD * i_d / 2, abs=1e-9)
    # the whole current on one side: that pad's source sits at vdd
    full = np.full(100, z_dc * I_PAIR)
    v_p, v_n = aggressor.pad_sources(full, aggressor.DT, R_PAD, I_PAIR, VDD, PAD_C, LINE_R)
    assert v_p == pytest.approx(np.full(100, VDD), abs=1e-9)
    assert v_n == pytest.approx(np.full(100, VDD - R_PAD * I_PAIR), abs=1e-9)


def test_the_pads_rebuilt_from_the_sources_carry_the_waveform():
    z_dc = 1 / (1 / R_PAD + 1 / LINE_R)
    bits = measure.prbs(7, 60, seed=0x25)
    t, x = smooth_nrz(bits, 0.3e-9, 0.4 * z_dc * I_PAIR)
    v_p, v_n = aggressor.pad_sources(x, aggressor.DT, R_PAD, I_PAIR, VDD, PAD_C, LINE_R)
    rebuilt = pad_pair(t, v_p, R_PAD) - pad_pair(t, v_n, R_PAD)
    swing = np.ptp(x)
    assert np.abs(rebuilt - x).max() < 2e-3 * swing
    # the pads' 150 fF need the source's edge current: without it the pads lag by the RC
    v_p0, v_n0 = aggressor.pad_sources(x, aggressor.DT, R_PAD, I_PAIR, VDD, 0.0, LINE_R)
    assert np.abs(pad_pair(t, v_p0, R_PAD) - pad_pair(t, v_n0, R_PAD) - x).max() > 0.05 * swing
    # a wrong termination in the source misses the DC levels
    v_p1, v_n1 = aggressor.pad_sources(x, aggressor.DT, 1.2 * R_PAD, I_PAIR, VDD, PAD_C, LINE_R)
    assert np.abs(pad_pair(t, v_p1, R_PAD) - pad_pair(t, v_n1, R_PAD) - x).max() > 0.03 * swing


@pytest.mark.parametrize("x, r_pad, i_total", [
    (np.array([0.1, float("nan"), 0.1]), R_PAD, I_PAIR),
    (np.array([0.1, float("inf"), 0.1]), R_PAD, I_PAIR),
    (np.array([0.1]), R_PAD, I_PAIR),
    (np.zeros((2, 5)), R_PAD, I_PAIR),
    (np.zeros(5), 0.0, I_PAIR),
    (np.zeros(5), -45.0, I_PAIR),
    (np.zeros(5), float("nan"), I_PAIR),
    (np.zeros(5), 100.0, I_PAIR),          # the pair's differential termination, not a pad's
    (np.zeros(5), 10.0, I_PAIR),
    (np.zeros(5), None, I_PAIR),
    (np.zeros(5), R_PAD, 0.0),
    (np.zeros(5), R_PAD, float("nan")),
])
def test_pad_sources_refuse_a_garbled_input(x, r_pad, i_total):
    with pytest.raises(aggressor.AggressorError):
        aggressor.pad_sources(x, aggressor.DT, r_pad, i_total, VDD, PAD_C, LINE_R)


def test_pad_sources_refuse_a_bad_step():
    for dt in (0.0, -aggressor.DT, float("nan")):
        with pytest.raises(aggressor.AggressorError):
            aggressor.pad_sources(np.zeros(5), dt, R_PAD, I_PAIR, VDD, PAD_C, LINE_R)


def test_samples_and_corners_of_the_same_source_give_the_same_far_end():
    corners = step_source(0.5, 0.6, 2e-9)
    t = np.arange(0, 4e-9, aggressor.DT)
    samples = np.column_stack((t, np.interp(t, *np.asarray(corners).T)))
    transfer = delay_transfer(0.8, 1e-9)
    a = np.asarray(aggressor.thevenin_points(corners, 6e-9, VT, transfer))
    b = np.asarray(aggressor.thevenin_points(samples, 6e-9, VT, transfer))
    assert np.abs(a - b).max() < 1e-9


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
    # from a source below 50 ohm a short line passes more than 1 at DC (2 x 50 / 90 without loss), not more
    assert aggressor.read_transfer("h_dc = 1.08\n", tmp_path, r_source=40.0)[0] == 1.08
    with pytest.raises(aggressor.AggressorError):
        aggressor.read_transfer("h_dc = 1.08\n", tmp_path)
    with pytest.raises(aggressor.AggressorError):
        aggressor.read_transfer("h_dc = 1.12\n", tmp_path, r_source=40.0)
    for bad in (0.0, -40.0, float("nan"), None):
        with pytest.raises(aggressor.AggressorError):
            aggressor.read_transfer("h_dc = 0.98\n", tmp_path, r_source=bad)
        with pytest.raises(aggressor.AggressorError):
            aggressor.transfer_deck("link.sp", r_source=bad)


def test_the_transfer_deck_drives_the_line_through_the_source_resistance():
    deck = aggressor.transfer_deck("link.sp", r_source=49.484372835)
    assert "rs src near 49.4843728\n" in deck and "rload out 0 50\n" in deck
    assert "rs src near 50\n" in aggressor.transfer_deck("link.sp")


@pytest.mark.parametrize("r_source", [50.0, 42.0])
def test_the_thevenin_source_gives_the_lines_own_far_end_voltage(tmp_path, r_source):
    """ngspice: a short line with its pad driven through r_source into 50 ohm, in a transient; the same load
    on the Thevenin source from the line's .ac sees the same voltage (the transient's trapezoidal rule at
    0.25 ps is the reference's own error)."""
    link = ROOT / "channels/link_short.sp"
    transfer = aggressor.on_record(*aggressor.line_transfer(link, tmp_path / "ac", line="padded_line_short",
                                                            r_source=r_source))
    levels = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]) * 0.2 + 0.45
    src = stimulus.pwl_points(levels, 0.2e-9, 50e-12, 20e-12)
    t_stop = 3e-9
    deck = f"""* padded_line_short driven through 50 ohm into 50 ohm to vt
.include "{link}"
vt vt 0 {VT}
bsrc s 0 {stimulus.source_pwl(src)}
rs s near {r_source:g}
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
