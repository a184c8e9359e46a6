"""Known-answer and bad-input tests of the figure code in benches/dac.py and benches/outstage.py."""
import importlib.util

import numpy as np
import pytest

from txslice import measure, spice

ROOT = spice.ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dac = load("dac")
outstage = load("outstage")


def ideal_points(gain_main=1.0, gain_side=1.0, tail_slope=0.0):
    """DAC table with a gain error and a tail-voltage slope (fraction per volt about 0.3 V)."""
    points = {}
    for vt in dac.TAIL_VOLTS:
        k = 1 + tail_slope * (vt - 0.3)
        for code in range(64):
            points[(vt, code)] = (code * 100e-6 * gain_main * k, (code % 32) * 50e-6 * gain_side * k)
    return points


def test_dac_ideal_table_reads_exact():
    f = dac.figures(ideal_points())
    assert f["dac_max_error_pct"] == pytest.approx(0, abs=1e-9)
    assert f["dac_tail_sensitivity_pct"] == pytest.approx(0, abs=1e-9)
    assert f["dac_main_ma"] == pytest.approx(6.0)
    assert f["dac_monotonic"] == 1


def test_dac_gain_error_is_caught_on_either_dac():
    # 3% low on main alone, then 1% low on main with 5% high on the side: the worst is picked in both orders
    assert dac.figures(ideal_points(gain_main=0.97))["dac_max_error_pct"] == pytest.approx(3.0)
    assert dac.figures(ideal_points(gain_main=0.99, gain_side=1.05))["dac_max_error_pct"] == pytest.approx(5.0)
    assert dac.figures(ideal_points(gain_main=0.5))["dac_main_ma"] == pytest.approx(3.0)   # a factor of 2 shows


def test_dac_tail_slope():
    # 10%/V over 0.15-0.5 V is 3.5% of 6 mA
    assert dac.figures(ideal_points(tail_slope=0.1))["dac_tail_sensitivity_pct"] == pytest.approx(3.5)


def test_dac_non_monotonic_step():
    points = ideal_points()
    points[(0.5, 32)] = (points[(0.5, 31)][0] - 1e-6, points[(0.5, 32)][1])   # major-carry step goes down
    assert dac.figures(points)["dac_monotonic"] == 0


def test_dac_parse_rejects_short_or_garbled_log():
    good = "\n".join(f"dacpoint {vt} {c} 1e-3 1e-3" for vt in dac.TAIL_VOLTS for c in range(64))
    assert len(dac.parse_points(good)) == 192
    with pytest.raises(spice.SpiceError):
        dac.parse_points("\n".join(good.splitlines()[:-1]))
    with pytest.raises(spice.SpiceError):
        dac.parse_points(good + "\ndacpoint 0.3 5 1e-3 1e-3 1e-3")
    with pytest.raises(spice.SpiceError):
        dac.parse_points(good.replace("dacpoint 0.3 5 1e-3", "dacpoint 0.3 5 garbage", 1))


def synthetic_stage(bits, swing=0.3, off=(1e-3, 2e-3), cap=20e-15, vdd=0.7, step=0.25e-12):
    """Pads, switch currents and gate-source currents of an ideal output stage driving bits.

    off = OFF fraction when the bit is 1 and when it is 0; cap = gate capacitance on each side."""
    ui, t_first, edge = outstage.UI, outstage.T_FIRST, outstage.EDGE
    t = np.arange(0, t_first + (len(bits) + 1) * ui, step)
    level = np.interp(t, [p[0] for p in outstage.stimulus.pwl_points(bits, t_first, ui, edge)],
                      [p[1] for p in outstage.stimulus.pwl_points(bits, t_first, ui, edge)])
    g_p = vdd - outstage.GATE_SWING * (1 - level)
    g_n = vdd - outstage.GATE_SWING * level
    total_cap = cap + outstage.C_WIRE
    d = {"padp": vdd - swing / 4 + swing / 2 * (level - 0.5), "padn": vdd - swing / 4 - swing / 2 * (level - 0.5),
         "g_p": g_p, "g_n": g_n,
         # ngspice reports the source's current into its + terminal: minus what it pushes into the gate
         "i_src_p": -total_cap * np.gradient(g_p, t), "i_src_n": -total_cap * np.gradient(g_n, t),
         "i_sw_p": 6e-3 * np.where(level > 0.5, 1 - off[0], off[1]),
         "i_sw_n": 6e-3 * np.where(level > 0.5, off[0], 1 - off[1]),
         "i_ground": np.full(t.size, 12.4e-3)}
    for name, *_ in outstage.TAPS:
        d[f"i_tail_{name}"] = np.full(t.size, 3e-3)
    return t, d


BITS = measure.prbs(7, outstage.N_BITS)


def test_swing_off_fraction_and_gate_cap_known_answers():
    t, d = synthetic_stage(BITS)
    f = outstage.swing_figures(t, d, BITS, 0.7)
    assert f["launch_swing_mvppd"] == pytest.approx(300, rel=1e-3)
    assert f["off_fraction_pct"] == pytest.approx(0.2, rel=1e-6)
    assert f["outsw_gate_ff"] == pytest.approx(20, rel=0.02)
    assert 10 < f["outsw_gate_edge_ps"] < 18      # 10-90% of an 18 ps linear edge is 14.4 ps


def test_off_fraction_worst_side_in_both_orders():
    t, d = synthetic_stage(BITS, off=(0.02, 0.005))
    assert outstage.swing_figures(t, d, BITS, 0.7)["off_fraction_pct"] == pytest.approx(2.0)
    t, d = synthetic_stage(BITS, off=(0.005, 0.02))
    assert outstage.swing_figures(t, d, BITS, 0.7)["off_fraction_pct"] == pytest.approx(2.0)


def test_gate_cap_factor_two_and_swapped_pads():
    t, d = synthetic_stage(BITS, cap=40e-15)
    assert outstage.swing_figures(t, d, BITS, 0.7)["outsw_gate_ff"] == pytest.approx(40, rel=0.02)
    t, d = synthetic_stage(BITS)
    d["padp"], d["padn"] = d["padn"], d["padp"]
    with pytest.raises(measure.MeasureError):
        outstage.swing_figures(t, d, BITS, 0.7)


def test_energy_known_answer_and_bad_sign():
    t, d = synthetic_stage(BITS)
    f = outstage.energy_figures(t, d, BITS, 0.7)
    assert f["energy_pj_per_bit"] == pytest.approx(12e-3 * 0.7 / 20e9 * 1e12)    # 0.42 pJ/bit
    assert f["dac_ref_uw"] == pytest.approx(0.4e-3 * 0.7 * 1e6)                   # 280 uW
    for name, *_ in outstage.TAPS:
        d[f"i_tail_{name}"] = -d[f"i_tail_{name}"]
    with pytest.raises(measure.MeasureError):
        outstage.energy_figures(t, d, BITS, 0.7)


def test_pattern_without_settled_runs_fails():
    with pytest.raises(measure.MeasureError):
        outstage.settled_centres([0, 1] * 20)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "swing.txt", outstage.COLUMNS)
