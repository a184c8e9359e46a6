"""Known-answer and bad-input tests of the figure code in benches/dac.py and benches/outstage.py."""
import re

import numpy as np
import pytest

from benches import dac, outstage
from txslice import measure, spice, stimulus

ROOT = spice.ROOT


def ideal_points(gain_main=1.0, gain_side=1.0, tail_slope=0.0, dx=0.0, gcas=0.4):
    """DAC table with a gain error and a tail-voltage slope (fraction per volt about 0.3 V)."""
    points = {}
    for vt in dac.TAIL_VOLTS:
        k = 1 + tail_slope * (vt - 0.3)
        for code in range(64):
            points[(vt, code)] = {"i_main": code * 100e-6 * gain_main * k, "i_side": (code % 32) * 50e-6 * gain_side * k,
                                  "dx_main": dx, "dx_side": dx, "gcas_main": gcas, "gcas_side": gcas}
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
    points[(0.5, 32)]["i_main"] = points[(0.5, 31)]["i_main"] - 1e-6   # major-carry step goes down
    assert dac.figures(points)["dac_monotonic"] == 0


def test_seed_worst_error_picked_in_both_orders_with_its_sign():
    sets = {1: ideal_points(gain_main=0.98), 2: ideal_points(gain_side=1.05)}
    f, where = dac.seed_figures(sets, 0.7)
    assert f["dac_seed_error_worst_pct"] == pytest.approx(5.0) and f["dac_seed_error_worst_seed"] == 2
    assert where["worst_at"].startswith("side")
    f, _ = dac.seed_figures({1: ideal_points(gain_side=1.05), 2: ideal_points(gain_main=0.9)}, 0.7)
    assert f["dac_seed_error_worst_pct"] == pytest.approx(-10.0) and f["dac_seed_error_worst_seed"] == 2
    assert f["dac_seed_error_worst_abs_pct"] == pytest.approx(10.0)
    assert f["dac_seeds"] == 2 and f["dac_seed_sigma_mv"] == pytest.approx(10)


def test_seed_error_counts_code_one():
    points = ideal_points()
    points[(0.3, 1)]["i_side"] = 1.2 * 50e-6          # one LSB 20% high: every code counts, not only >= 4
    f, where = dac.seed_figures({5: ideal_points(), 6: points}, 0.7)
    assert f["dac_seed_error_worst_pct"] == pytest.approx(20.0)
    assert where["worst_at"] == "side code 1 tail 0.3"


def test_seed_smallest_step_and_monotonic():
    f, _ = dac.seed_figures({1: ideal_points()}, 0.7)
    assert f["dac_seed_step_min_lsb"] == pytest.approx(1.0) and f["dac_seed_monotonic"] == 1
    points = ideal_points()
    points[(0.15, 32)]["i_main"] = points[(0.15, 31)]["i_main"] - 20e-6        # -0.2 LSB at the major carry
    f, where = dac.seed_figures({1: ideal_points(), 2: points}, 0.7)
    assert f["dac_seed_step_min_lsb"] == pytest.approx(-0.2) and f["dac_seed_monotonic"] == 0
    assert where["step_at"] == "main code 31->32 tail 0.15"


def test_seed_lost_regulation_by_offset_or_railed_gate():
    assert dac.seed_figures({1: ideal_points(dx=5e-3)}, 0.7)[0]["dac_seed_lost_regulation"] == 0
    lost = ideal_points()
    lost[(0.3, 12)]["dx_main"] = -80e-3                  # mirror drains far below the reference
    railed = ideal_points(gcas=0.69)                      # OTA output at the supply
    f, where = dac.seed_figures({1: ideal_points(), 2: lost, 3: railed}, 0.7)
    assert f["dac_seed_lost_regulation"] == 2 and where["lost"] == [2, 3]


def test_seed_figures_without_seeds_fail():
    with pytest.raises(spice.SpiceError):
        dac.seed_figures({}, 0.7)


def table_log(table, codes, value=1e-3, fields=None):
    """Log lines as the dac deck echoes them: table, tail, code, then one value a column."""
    n = fields if fields is not None else len(dac.COLUMNS) - 1
    return "\n".join(f"{table} {vt} {c} " + " ".join(str(value) for _ in range(n))
                     for vt in dac.TAIL_VOLTS for c in codes) + "\n"


def test_dac_points_read_and_reject_short_or_garbled():
    points = dac.read_points("noise\n" + table_log("nominal", range(64)), "nominal")
    assert len(points) == 64 * len(dac.TAIL_VOLTS) and points[(0.5, 63)]["gcas_side"] == 1e-3
    with pytest.raises(spice.SpiceError):                                    # a code missing
        dac.read_points(table_log("nominal", range(63)), "nominal")
    with pytest.raises(spice.SpiceError):                                    # a column missing
        dac.read_points(table_log("nominal", range(64), fields=len(dac.COLUMNS) - 2), "nominal")
    with pytest.raises(spice.SpiceError):                                    # garbled value
        dac.read_points(table_log("nominal", range(64)).replace("0.001", "garbage", 1), "nominal")
    with pytest.raises(spice.SpiceError):                                    # nan
        dac.read_points(table_log("nominal", range(64)).replace("0.001", "nan", 1), "nominal")
    with pytest.raises(spice.SpiceError):                                    # another table's lines only
        dac.read_points(table_log("seed1", range(64)), "nominal")


T_FIRST = 100e-12      # first UI boundary of the synthetic stage
EDGE = 18e-12
SWING = 0.35           # gate swing of the synthetic stage


def synthetic_stage(bits, swing=0.3, off=(1e-3, 2e-3), cap=20e-15, vdd=0.7, step=0.25e-12):
    """Pads, gates, the main pair's currents and gate charge, tails and mux currents of an ideal output stage
    driving bits from T_FIRST, and its UI starts.

    off = OFF fraction when the bit is 1 and when it is 0; cap = gate capacitance on each side."""
    ui = outstage.UI
    t = np.arange(0, T_FIRST + (len(bits) + 1) * ui, step)
    points = stimulus.pwl_points(bits, T_FIRST, ui, EDGE)
    level = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    g_p = vdd - SWING * (1 - level)
    g_n = vdd - SWING * level
    d = {"padp": vdd - swing / 4 + swing / 2 * (level - 0.5), "padn": vdd - swing / 4 - swing / 2 * (level - 0.5),
         "g_p": g_p, "g_n": g_n, "q_p": cap * g_p, "q_n": cap * g_n,
         "i_sw_p": 6e-3 * np.where(level > 0.5, 1 - off[0], off[1]),
         "i_sw_n": 6e-3 * np.where(level > 0.5, off[0], 1 - off[1]),
         "i_ground": np.full(t.size, 12.4e-3)}
    for name in outstage.TAPS:
        d[f"i_tail_{name}"] = np.full(t.size, 3e-3)
    return t, d, T_FIRST + np.arange(len(bits) + 1) * ui


BITS = outstage.bits_all()
MEASURED = outstage.measured_uis()


def test_swing_off_fraction_and_gate_cap_known_answers():
    t, d, start = synthetic_stage(BITS)
    f = outstage.swing_figures(t, d, BITS, start, MEASURED)
    assert f["launch_swing_mvppd"] == pytest.approx(300, rel=1e-3)
    assert f["off_fraction_pct"] == pytest.approx(0.2, rel=1e-6)
    assert f["outsw_gate_ff"] == pytest.approx(20, rel=0.02)
    assert f["outsw_gate_edge_ps"] == pytest.approx(0.8 * EDGE * 1e12, rel=0.02)   # 10-90% of a linear edge


def test_off_fraction_worst_side_in_both_orders():
    t, d, start = synthetic_stage(BITS, off=(0.02, 0.005))
    assert outstage.swing_figures(t, d, BITS, start, MEASURED)["off_fraction_pct"] == pytest.approx(2.0)
    t, d, start = synthetic_stage(BITS, off=(0.005, 0.02))
    assert outstage.swing_figures(t, d, BITS, start, MEASURED)["off_fraction_pct"] == pytest.approx(2.0)


def test_gate_cap_factor_two_and_swapped_pads():
    t, d, start = synthetic_stage(BITS, cap=40e-15)
    assert outstage.swing_figures(t, d, BITS, start, MEASURED)["outsw_gate_ff"] == pytest.approx(40, rel=0.02)
    t, d, start = synthetic_stage(BITS)
    d["padp"], d["padn"] = d["padn"], d["padp"]
    with pytest.raises(measure.MeasureError):
        outstage.swing_figures(t, d, BITS, start, MEASURED)


def test_energy_known_answer_and_bad_sign():
    t, d, start = synthetic_stage(BITS)
    f = outstage.energy_figures(t, d, start, MEASURED, 0.7)
    assert f["energy_pj_per_bit"] == pytest.approx(12e-3 * 0.7 / 20e9 * 1e12)    # 0.42 pJ/bit
    for name in outstage.TAPS:
        d[f"i_tail_{name}"] = -d[f"i_tail_{name}"]
    with pytest.raises(measure.MeasureError):
        outstage.energy_figures(t, d, start, MEASURED, 0.7)


def test_dac_bias_known_answer_and_bad_current():
    assert outstage.dac_bias_figure(0.4e-3, 0.7)["dac_ref_uw"] == pytest.approx(280)
    assert outstage.dac_bias_figure(0.8e-3, 0.7)["dac_ref_uw"] == pytest.approx(560)
    for bad in (0.0, -0.4e-3, float("nan")):
        with pytest.raises(measure.MeasureError):
            outstage.dac_bias_figure(bad, 0.7)
    deck = outstage.bias_deck("tt", 0.7, outstage.ENERGY_CODES, 15)
    assert "echo dacbias" in deck and "tx_outpath" in deck


def test_pattern_without_settled_runs_fails():
    with pytest.raises(measure.MeasureError):
        outstage.settled_centres([0, 1] * 20)
    with pytest.raises(measure.MeasureError):                     # settled runs only outside the measured UIs
        outstage.settled_centres([0, 0, 0, 1, 1, 1] + [0, 1] * 20, measured=range(6, 46))


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "swing.txt", outstage.COLUMNS)


def rc_impedance(r=300.0, c=0.4e-12, f=None):
    f = 1e6 * 10 ** (np.arange(87) / 20) if f is None else f    # ngspice's ac dec 20 grid
    z = r / (1 + 2j * np.pi * f * r * c)
    return f, z.real, z.imag


def test_zout_known_rc():
    f, zre, zim = rc_impedance()
    points, fig = outstage.zout_figures(f, zre, zim)
    assert points[1e6] == pytest.approx(300, rel=1e-3)
    corner = 1 / (2 * np.pi * 300 * 0.4e-12)                   # 1.33 GHz: |Z| = 300 / sqrt 2
    assert abs(300 / abs(1 + 1j * 1e9 / corner) - points[1e9]) < 2
    assert fig["zout_min_freq_hz"] == pytest.approx(1e9, rel=0.01)    # falling RC: the band's top end
    assert fig["zout_min_ohm"] == pytest.approx(300 / abs(1 + 1j * fig["zout_min_freq_hz"] / corner), rel=1e-3)
    # a current source of 300 ohm in parallel with 25 ohm loses 25/325 of its current at low frequency
    f2, zre2, zim2 = rc_impedance(c=1e-18)
    assert outstage.zout_figures(f2, zre2, zim2)[1]["zout_loss_max_pct"] == pytest.approx(100 * 25 / 325, rel=1e-3)


def ac_columns(f, y, v):
    """An ac run's columns: the current y v into a pin at voltage v."""
    i_pin = y * v
    return {"ire": i_pin.real, "iim": i_pin.imag, "vre": v.real, "vim": v.imag}


def test_zout_stage_takes_off_the_termination_and_reads_the_stage():
    f, zre, zim = rc_impedance()
    z_stage = zre + 1j * zim
    # the termination as its own run reads it: 49.5 ohm and its legs' capacitance, each run at its own ac level
    y_term = 1 / 49.5 + 2j * np.pi * f * 6e-15
    v = np.full(f.size, 1.0 + 0.01j)
    cols = ac_columns(f, 1 / z_stage + y_term, v)
    term = ac_columns(f, y_term, np.full(f.size, 1.0 + 0j))
    re_, im_ = outstage.zout_stage(f, cols, f, term)
    assert np.allclose(re_ + 1j * im_, z_stage, rtol=1e-9)
    # a termination read at another resistance leaves its admittance in: 300 ohm beside 50 reads far below 300
    other = ac_columns(f, y_term * 49.5 / 99.0, np.full(f.size, 1.0 + 0j))
    re_, im_ = outstage.zout_stage(f, cols, f, other)
    assert abs(re_[0] + 1j * im_[0]) < 150
    with pytest.raises(measure.MeasureError):                     # the pin's ac voltage lost
        outstage.zout_stage(f, dict(cols, vre=np.zeros(f.size), vim=np.zeros(f.size)), f, term)
    with pytest.raises(measure.MeasureError):                     # the termination run's lost
        outstage.zout_stage(f, cols, f, dict(term, vre=np.zeros(f.size), vim=np.zeros(f.size)))
    with pytest.raises(measure.MeasureError):                     # the two runs on different grids
        outstage.zout_stage(f, cols, f * 1.01, term)
    with pytest.raises(measure.MeasureError):
        outstage.zout_stage(f, cols, f[:-1], {k: x[:-1] for k, x in term.items()})


def test_term_deck_forces_one_term_leg_at_the_code_and_level():
    deck = outstage.term_deck("tt", 0.3712, 21, "t.txt")
    assert "vpad pad 0 0.371200 ac 1" in deck
    assert "xterm_n pad vss vdd vss vdd vss vdd vss term_leg" in deck      # 21 = 10101, a set bit low
    assert "ac dec 20 1e6 2e10" in deck and "ac dec 20 1e6 2e10" in outstage.zout_ac_deck(
        outstage.zout_deck("tt", 0.7, outstage.ZOUT_CODES["full"], 21), 0.37, "z.txt")
    assert "let ire = real(-i(vpad))" in deck


def test_zout_half_the_resistance_reads_half():
    f, zre, zim = rc_impedance(r=150.0, c=1e-18)
    assert outstage.zout_figures(f, zre, zim)[1]["zout_min_ohm"] == pytest.approx(150, rel=1e-3)


@pytest.mark.parametrize("cut", ["short", "unordered", "nan", "narrow"])
def test_zout_bad_sweep_fails(cut):
    f, zre, zim = rc_impedance()
    if cut == "short":
        f, zre, zim = f[:5], zre[:5], zim[:5]
    elif cut == "unordered":
        f = f[::-1]
    elif cut == "nan":
        zre = zre.copy()
        zre[10] = np.nan
    else:
        keep = f < 5e9
        f, zre, zim = f[keep], zre[keep], zim[keep]
    with pytest.raises(measure.MeasureError):
        outstage.zout_figures(f, zre, zim)


def test_dac_deck_points_nodeset_and_dump():
    pts = dac.point_list()
    assert len(pts) == 64 * len(dac.TAIL_VOLTS) and len(set(pts)) == len(pts)
    whole = dac.build_deck("tt", 0.7, "nominal", dump=True)
    assert whole.count("\nop\n") == len(pts) and "print all > nodes_150_63.txt" in whole and ".nodeset" not in whole
    one = dac.build_deck("tt", 0.7, "seed3", [(0.3, 37)], {"xmain.x": 0.1})
    assert one.count("\nop\n") == 1 and "alter vtail dc=0.3\n" in one and "echo seed3 0.3 37 " in one
    assert "alter vcode0 dc=0.7\n" in one and "alter vcode1 dc=0\n" in one and "alter vcode5 dc=0.7\n" in one  # 37 = 100101b
    assert ".nodeset v(xmain.x)=1.000000000e-01\n" in one and one.index(".nodeset") < one.index(".control")
    assert "print all" not in one


def test_dac_unsolved_points_and_their_retry_start():
    log = table_log("nominal", range(64)) + "nominal 0.3 10\nnominal 0.5 0\nnominal 0.5 1\nseed2 0.15 3\n"
    unsolved = dac.unsolved_points(log, "nominal")
    assert unsolved == [(0.3, 10), (0.5, 0), (0.5, 1)]
    assert dac.retry_start((0.3, 10), unsolved) == (0.3, 9)
    assert dac.retry_start((0.5, 0), unsolved) is None                 # no code below, code 1 lost as well
    assert dac.retry_start((0.5, 1), unsolved) == (0.5, 2)
    assert dac.retry_start((0.15, 63), unsolved) == (0.15, 62)


def fake_nominal_run(unsolvable, calls):
    """spice.run for the nominal decks: a point of unsolvable echoes no values unless its deck has a nodeset, and
    then the run raises after writing its log, as ngspice's failed op does."""
    def run(deck, workdir, name="deck", timeout=3600):
        calls.append((name, deck))
        lines = []
        for vt, code in re.findall(r"echo nominal (\S+) (\d+) ", deck):
            lost = (float(vt), int(code)) in unsolvable and ".nodeset" not in deck
            lines.append(f"nominal {vt} {code}" + ("" if lost else " 1e-3" * (len(dac.COLUMNS) - 1)))
        for dump in re.findall(r"print all > (\S+)", deck):
            (workdir / dump).write_text("v(xmain.x) = 1.0e-01\n")
        log = "\n".join(lines + ["DONE"]) + "\n"
        (workdir / f"{name}.log").write_text(log)
        if any(len(line.split()) == 3 for line in lines):
            raise spice.SpiceError(f"{name}: timestep too small")
        return log
    return run


def test_dac_nominal_point_without_operating_point_retried_from_its_neighbour(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", fake_nominal_run({(0.3, 10)}, calls))
    points, retried = dac.run_nominal("tt", 0.7, tmp_path)
    assert len(points) == 64 * len(dac.TAIL_VOLTS) and retried == {(0.3, 10): (0.3, 9)}
    assert [name for name, _ in calls] == ["dac", "dac_rest", "dac_retry_300_10"]
    assert "echo nominal 0.3 10 " not in calls[1][1] and calls[1][1].count("\nop\n") == len(points) - 1
    assert ".nodeset v(xmain.x)=1.000000000e-01\n" in calls[2][1] and "print all > nodes_300_10.txt" in calls[2][1]


def test_dac_nominal_deck_that_solves_runs_once_and_other_failures_raise(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", fake_nominal_run(set(), calls))
    assert dac.run_nominal("tt", 0.7, tmp_path)[1] == {} and [name for name, _ in calls] == ["dac"]

    def fails_early(deck, workdir, name="deck", timeout=3600):
        (workdir / f"{name}.log").write_text("nominal 0.3 10\n")               # stopped before its end
        raise spice.SpiceError("aborted")
    monkeypatch.setattr(spice, "run", fails_early)
    with pytest.raises(spice.SpiceError, match="aborted"):
        dac.run_nominal("tt", 0.7, tmp_path)
    monkeypatch.setattr(spice, "run", fake_nominal_run({(0.5, 0), (0.5, 1)}, calls))   # no neighbour solved
    with pytest.raises(spice.SpiceError):
        dac.run_nominal("tt", 0.7, tmp_path)


def test_seed_decks_are_the_mismatch_pass_of_each_point():
    from txslice import mismatch
    guesses = {pt: {"xmain.x": 0.1 + 1e-4 * pt[1], "tail": pt[0]} for pt in dac.point_list()}
    decks = list(dac.seed_decks("tt", 0.7, 4, guesses))
    assert len(decks) == len(dac.point_list())
    for k in (0, 37, len(decks) - 1):
        pt = dac.point_list()[k]
        direct, _ = mismatch.apply(dac.build_deck("tt", 0.7, "seed4", [pt], guesses[pt]), 4)
        assert decks[k] == direct
    assert decks[0] != decks[1]
    assert all(d.count(".options rshunt=1e9\n") == 1 for d in decks[:3])   # once, before the nodeset


def test_loop_cell_breaks_both_ota_gates_and_adds_the_injection_pin():
    text = (ROOT / "circuits" / "idac.sp").read_text()
    for cell in ("idac", "idac5"):
        loop = dac.loop_cell(text, cell)
        head = loop.splitlines()[0].split()
        assert head[1] == f"{cell}_loop" and head[head.index("params:") - 1] == "inj"
        gates = [l.split()[2] for l in loop.splitlines() if l.lower().startswith("npx_")]
        assert gates == ["xota", "xota"]
        assert "Lbreak x xota 1e6" in loop and "Cinject xota inj 1" in loop


def test_loop_cell_without_its_ota_gates_or_cell_fails():
    text = (ROOT / "circuits" / "idac.sp").read_text()
    with pytest.raises(spice.SpiceError, match="OTA input gates"):
        dac.loop_cell(text.replace("Npx_b da x", "Npx_b da xx"), "idac")
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        dac.loop_cell(text, "idac7")


def loop_reader(p2_of, bad=None):
    """read(tail, code) for loop_figures: each DAC a two-pole loop whose second pole p2_of(name, tail, code) sets
    its margin; bad = (tail, code) gives a garbled sweep there."""
    freq = np.logspace(3, 10, 141)

    def read(vt, code):
        cols = {}
        for name, *_ in dac.LOOP_DACS:
            t = 1000 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / p2_of(name, vt, code)))
            if bad == (vt, code):
                t = np.full(freq.size, np.nan)
            cols[f"t{name}_re"], cols[f"t{name}_im"] = t.real, t.imag
        return freq, cols
    return read


def test_loop_figures_pick_the_worst_code_and_dac_in_both_orders():
    # margin 38.8 deg where p2 = 5 MHz, 51.9 deg at 10 MHz (closed form, tests/test_measure.py)
    fig, where = dac.loop_figures(loop_reader(lambda n, vt, c: 5e6 if (n, vt, c) == ("post1", 0.5, 2) else 1e7))
    assert fig["dac_loop_pm_post1_deg"] == pytest.approx(38.8, abs=0.5) and where["post1"] == "code 2 tail 0.5"
    assert fig["dac_loop_pm_main_deg"] == pytest.approx(51.9, abs=0.5)
    assert fig["dac_loop_pm_min_deg"] == pytest.approx(38.8, abs=0.5) and fig["dac_loop_pm_below_min"] == 1
    fig, where = dac.loop_figures(loop_reader(lambda n, vt, c: 5e6 if (n, vt, c) == ("main", 0.15, 63) else 1e7))
    assert where["main"] == "code 63 tail 0.15" and fig["dac_loop_pm_min_deg"] == pytest.approx(38.8, abs=0.5)
    fig, _ = dac.loop_figures(loop_reader(lambda n, vt, c: 1e8))
    assert fig["dac_loop_pm_below_min"] == 0


def test_loop_figures_read_five_bit_dacs_to_31_only_and_fail_on_a_garbled_sweep():
    # a side-DAC loop past its 31 codes is never read: the poor margin put there does not show
    fig, _ = dac.loop_figures(loop_reader(lambda n, vt, c: 5e6 if n == "side" and c >= 32 else 1e7))
    assert fig["dac_loop_pm_side_deg"] == pytest.approx(51.9, abs=0.5)
    with pytest.raises(measure.MeasureError):
        dac.loop_figures(loop_reader(lambda n, vt, c: 1e7, bad=(0.3, 17)))


def test_headroom_worst_skips_taps_at_code_zero_and_keeps_kinds_apart():
    room = {f"{k}_{n}": 0.05 for n in ("pre", "main", "post1", "post2") for k in ("sw", "cas")}
    codes = {"pre": 0, "main": 60, "post1": 31, "post2": 31}
    assert outstage.headroom_worst(dict(room, sw_pre=-0.2), codes, "sw") == pytest.approx(0.05)   # pre off
    assert outstage.headroom_worst(dict(room, cas_post2=-0.01), codes, "cas") == pytest.approx(-0.01)
    assert outstage.headroom_worst(dict(room, cas_post2=-0.01), codes, "sw") == pytest.approx(0.05)
    assert outstage.headroom_worst(dict(room, sw_main=-0.04, sw_post1=-0.02), codes, "sw") == pytest.approx(-0.04)
    assert outstage.headroom_worst(dict(room, sw_main=-0.02, sw_post1=-0.04), codes, "sw") == pytest.approx(-0.04)
    with pytest.raises(measure.MeasureError):
        outstage.headroom_worst({k: v for k, v in room.items() if k != "cas_main"}, codes, "cas")
    with pytest.raises(measure.MeasureError):
        outstage.headroom_worst(dict(room, sw_post1=float("nan")), codes, "sw")
    with pytest.raises(measure.MeasureError):
        outstage.headroom_worst(room, codes, "gate")


def test_cap_settings_sum_to_the_logic_cap_and_a_setting_off_it_fails():
    outstage.check_cap_settings()
    assert outstage.ZOUT_CODES["deemph"] is outstage.driver.DEEMPH_CODES
    cap = {"pre": 0, "main": 49, "post1": 24, "post2": 24}                 # 98 + 48 + 24 = 170
    outstage.check_cap_settings({"deemph": cap}, cap=170)
    for off in (dict(cap, post2=23), dict(cap, post1=25)):
        with pytest.raises(measure.MeasureError):
            outstage.check_cap_settings({"deemph": off}, cap=170)
    with pytest.raises(measure.MeasureError):
        outstage.check_cap_settings({"deemph": cap}, cap=213)
