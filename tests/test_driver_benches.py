"""Known-answer and bad-input tests of the figure code in benches/driver.py and benches/clkpre.py."""

import numpy as np
import pytest

from benches import clkpre, driver
from txslice.measure import MeasureError


def test_trim_figures_known_answer():
    delay = np.arange(128) * 0.3e-12
    delay[65:] += 0.2e-12              # one 0.5 ps step at 64 -> 65
    f = clkpre.trim_figures(delay)
    assert f["step_max"] == pytest.approx(0.5e-12)
    assert f["step_min"] == pytest.approx(0.3e-12)
    assert f["range"] == pytest.approx(64 * 0.3e-12)     # - side is the smaller: 19.2 ps against 19.1 + 0.2


def test_trim_range_picks_smaller_side_both_orders():
    up = np.concatenate([np.linspace(0, 10e-12, 65), 10e-12 + np.linspace(0, 20e-12, 64)[1:]])
    assert clkpre.trim_figures(up)["range"] == pytest.approx(10e-12)
    down = np.concatenate([np.linspace(0, 20e-12, 65), 20e-12 + np.linspace(0, 10e-12, 64)[1:]])
    assert clkpre.trim_figures(down)["range"] == pytest.approx(10e-12)


def test_trim_non_monotonic_shows_negative_step():
    delay = np.arange(128) * 0.3e-12
    delay[10] -= 0.5e-12
    assert clkpre.trim_figures(delay)["step_min"] < 0


@pytest.mark.parametrize("bad", [[], [1.0, 2.0], [0.0, np.nan, 1.0, 2.0], "abc"])
def test_trim_figures_bad_input(bad):
    with pytest.raises((ValueError, TypeError)):
        clkpre.trim_figures(bad)


def test_parse_points_missing_code_fails():
    line = "trimpoint {} " + " ".join(["1e-10"] * len(clkpre.EVENTS))
    log = "\n".join(line.format(c) for c in range(127))
    with pytest.raises(clkpre.spice.SpiceError):
        clkpre.parse_points(log)
    with pytest.raises(clkpre.spice.SpiceError):
        clkpre.parse_points(log + "\ntrimpoint 127 1e-10")


def test_tap_bits_cursors():
    bits = np.array([1, 0, 0, 1, 1, 0])
    assert list(driver.tap_bits(bits, "main")) == [1, 0, 0, 1, 1, 0]
    assert list(driver.tap_bits(bits, "pre")) == [0, 0, 1, 1, 0, 0]
    assert list(driver.tap_bits(bits, "post1")) == [0, 1, 0, 0, 1, 1]
    assert list(driver.tap_bits(bits, "post2")) == [0, 0, 1, 0, 0, 1]


def test_bit_classes():
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 1, 0, 0])
    trans, steady = driver.bit_classes(bits)
    assert list(trans) == [3, 8]
    assert list(steady) == [6]        # 4th bit of the run; the 5th is its last


def test_deemphasis_known_ratio_and_sign():
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1])
    trans, steady = driver.bit_classes(bits)
    levels = np.where(bits == 1, 1.0, -1.0) * 0.05
    levels[trans] *= 2.0              # transition twice the steady amplitude: +6.02 dB
    measured = np.arange(bits.size)
    assert driver.deemphasis_db(levels, bits, measured) == pytest.approx(6.0206, abs=1e-3)
    levels = np.where(bits == 1, 1.0, -1.0) * 0.05
    levels[trans] *= 0.5
    assert driver.deemphasis_db(levels, bits, measured) == pytest.approx(-6.0206, abs=1e-3)


def test_deemphasis_without_steady_bits_fails():
    bits = np.array([0, 1, 0, 1, 0, 1])
    with pytest.raises(MeasureError):
        driver.deemphasis_db(np.ones(6), bits, np.arange(6))


def test_polarity_check_catches_swapped_pads():
    bits = np.array([0, 0, 0, 1, 1, 1, 1])
    levels = np.where(bits == 1, -0.1, 0.1)
    with pytest.raises(MeasureError):
        driver.check_polarity(levels, bits, np.arange(7), "pads")


def synthetic_phases(vdd=0.7, delay=70e-12, gap=(0.0, 1e-12, -2e-12, 0.5e-12), step=0.5e-12, frames=6):
    """ph(k) high from T0 + k*UI + delay for half a frame, 10 ps ramps; phb(k) its complement gap[k] later."""
    t = np.arange(0.0, frames * driver.FRAME + 200e-12, step)
    w = {}
    for k in range(4):
        ph = np.zeros(t.size)
        for m in range(frames + 1):
            rise = driver.T0 + k * driver.UI + delay + m * driver.FRAME
            ph += np.clip((t - rise) / 10e-12 + 0.5, 0, 1) - np.clip((t - rise - driver.FRAME / 2) / 10e-12 + 0.5, 0, 1)
        w[f"v(ph{k})"] = vdd * ph
        w[f"v(phb{k})"] = vdd * (1 - np.interp(t - gap[k], t, ph))
    return t, w


def test_boundaries_gap_sign_and_value():
    gaps_in = (0.0, 1e-12, -2e-12, 0.5e-12)
    t, w = synthetic_phases(gap=gaps_in)
    start, gaps = driver.boundaries(t, w, 0.7, 20)
    for k in range(4):
        assert gaps[k] == pytest.approx(gaps_in[k], abs=0.05e-12)
    # UI n opens 50 ps after UI n-1
    d = np.diff(start[4:])
    assert np.all(np.abs(d - driver.UI) < 2e-12)


def test_dc_states_put_post_cursors_opposite_on_transitions():
    table = [[driver.dc_state_bit(i, tap) for tap in driver.TAPS] for i in range(len(driver.DC_STATES))]
    # TAPS order pre, main, post1, post2
    assert table[:4] == [[1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0], [0, 0, 1, 1]]
    assert table[4:] == table[:4]
    assert all(c is driver.LAUNCH_CODES for c, _, _ in driver.DC_STATES[:4])
    assert all(c is driver.DEEMPH_CODES for c, _, _ in driver.DC_STATES[4:])


def test_dc_figures_known_answers():
    # launch: +-0.16 / -0.17 steady (swing 0.33), transitions as steady (0 dB);
    # max: steady +-0.03/-0.05 (mean 0.04), transition 0.3/-0.34 (mean 0.32): 20 log 8 = 18.06 dB
    levels = [0.16, -0.17, 0.16, -0.17, 0.03, -0.05, 0.30, -0.34]
    f = driver.dc_figures(levels)
    assert f["swing"] == pytest.approx(0.33)
    assert f["off_db"] == pytest.approx(0.0, abs=1e-12)
    assert f["max_db"] == pytest.approx(20 * np.log10(8), abs=1e-9)
    levels[2], levels[3] = 0.32, -0.34          # off transitions 2x the steady level: +6.02 dB, sign kept
    assert driver.dc_figures(levels)["off_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("bad", [[0.16, -0.17, 0.16, -0.17, 0.03, -0.05, 0.3],            # one missing
                                 [-0.16, 0.17, 0.16, -0.17, 0.03, -0.05, 0.3, -0.34],      # pads swapped
                                 [0.16, -0.17, np.nan, -0.17, 0.03, -0.05, 0.3, -0.34]])
def test_dc_figures_bad_input(bad):
    with pytest.raises(MeasureError):
        driver.dc_figures(bad)


def test_seed_figures_scale_the_nominal_and_pick_the_worst_both_orders():
    nominal = {"launch_swing_mvppd": 300.0, "deemphasis_max_db": 16.0, "deemphasis_off_db": 0.2}
    dc_nom = {"swing": 0.30, "max_db": 18.0, "off_db": 0.0}
    low = {"swing": 0.27, "max_db": 18.5, "off_db": -0.3}      # 10% less swing, off moved -0.3 dB
    weak = {"swing": 0.33, "max_db": 15.0, "off_db": 0.1}      # max de-emphasis 3 dB down
    for order in ((low, weak), (weak, low)):
        f = driver.seed_figures(nominal, dc_nom, {7: order[0], 8: order[1]})
        assert f["launch_swing_worst_seed_mvppd"] == pytest.approx(270.0)
        assert f["launch_swing_worst_seed"] == (7 if order[0] is low else 8)
        assert f["deemphasis_max_worst_seed_db"] == pytest.approx(13.0)
        assert f["deemphasis_off_worst_seed_db"] == pytest.approx(0.3)      # +0.1 moves it furthest from 0
        assert f["seeds"] == 2 and f["seed_sigma_mv"] == pytest.approx(10)
    with pytest.raises(MeasureError):
        driver.seed_figures(nominal, dc_nom, {})


def test_three_sigma_swing_known_answer():
    # swings 290, 280, 300 mVppd from DC ratios of a 300 mVppd nominal: mean 290, sample sigma 10 (n - 1), so
    # mean - 3 sigma = 260; the population sigma (8.165) would read 265.5 and 6 sigma 230
    nominal = {"launch_swing_mvppd": 300.0, "deemphasis_max_db": 16.0, "deemphasis_off_db": 0.0}
    dc_nom = {"swing": 0.30, "max_db": 18.0, "off_db": 0.0}
    seeds = {s: {"swing": 0.30 * v / 300.0, "max_db": 18.0, "off_db": 0.0} for s, v in ((1, 290), (2, 280), (3, 300))}
    f = driver.seed_figures(nominal, dc_nom, seeds)
    assert f["launch_swing_mean_mvppd"] == pytest.approx(290.0)
    assert f["launch_swing_sigma_mvppd"] == pytest.approx(10.0)
    assert f["launch_swing_3sigma_mvppd"] == pytest.approx(260.0)
    assert f["swing_seeds"] == 3


@pytest.mark.parametrize("bad", [[290.0], [], [290.0, np.nan], [290.0, np.inf, 280.0]])
def test_spread_needs_two_finite_values(bad):
    with pytest.raises(MeasureError):
        driver.spread(bad)


def test_dc_level_lines_missing_short_or_garbled_fail():
    with pytest.raises(driver.spice.SpiceError):
        driver.read_dc_levels("no levels here\n", "dcnominal")
    short = "".join(f"dcnominal {i} 0.1\n" for i in range(7))
    with pytest.raises(driver.spice.SpiceError):
        driver.read_dc_levels(short, "dcnominal")
    with pytest.raises(driver.spice.SpiceError):
        driver.read_dc_levels(short + "dcnominal 7 garbage\n", "dcnominal")
    with pytest.raises(driver.spice.SpiceError):
        driver.read_dc_levels(short + "dcnominal 6 0.2\n", "dcnominal")      # a state twice, 7 missing
    whole = "".join(f"dcnominal {i} {0.1 * (i + 1)}\n" for i in range(8))
    assert driver.read_dc_levels("noise\n" + whole, "dcnominal")[7] == pytest.approx(0.8)
    with pytest.raises(driver.spice.SpiceError):
        driver.read_dc_levels(whole, "dcseed1")                             # another deck's lines only


def test_node_dump_read_and_bad_dumps_fail(tmp_path):
    dump = tmp_path / "nodes1.txt"
    dump.write_text("bc_main0#branch = 6.2e-13\nv(padp) = 5.5e-01\nxdac_main.x = 1.1e-01\n"
                    "xdac_main.nbit4#t = 3.0e-01\n\npadn = 6.25e-01\n")
    nodes = driver.spice.read_nodes(dump)
    assert nodes == {"padp": pytest.approx(0.55), "xdac_main.x": pytest.approx(0.11), "padn": pytest.approx(0.625)}
    with pytest.raises(driver.spice.SpiceError):
        driver.spice.read_nodes(tmp_path / "nodes2.txt")                         # missing
    for bad in ("padp = 0.5\nthis line is not a node\n", "padp = nan\n", "padp = 0.5x\n",
                "bc_main0#branch = 1e-3\n"):                                 # garbled, not finite, no node at all
        dump.write_text(bad)
        with pytest.raises(driver.spice.SpiceError):
            driver.spice.read_nodes(dump)


def test_dc_deck_states_nodeset_and_dump():
    whole = driver.dc_deck("tt", 0.7, "dcnominal", 13, dump="nodes")
    assert whole.count("\nop\n") == 8 and all(f"print all > nodes{k}.txt" in whole for k in range(8))
    assert ".nodeset" not in whole
    one = driver.dc_deck("tt", 0.7, "dcseed3", 6, [5], {"padp": 0.55, "xdac_main.x": 0.11})
    assert one.count("\nop\n") == 1 and "alter vstate dc=5\nop\n" in one and "echo dcseed3 5 " in one
    assert ".nodeset v(padp)=5.500000000e-01 v(xdac_main.x)=1.100000000e-01\n" in one
    assert "print all" not in one
    # the nodeset stands before the control block, so the operating point sees it
    assert one.index(".nodeset") < one.index(".control")
    # each run's terminations at its own code, on the output path's tcb pins (a set bit low)
    assert "iref_post2 vss vdd vss vss vdd padp padn vdd vss tx_outpath" in whole          # 13 = 01101
    assert "iref_post2 vdd vss vss vdd vdd padp padn vdd vss tx_outpath" in one            # 6 = 00110


def test_seed_guess_moves_the_seeds_own_solution_by_the_nominal_change():
    names = ("padp", "xdac_post1.gcas")
    nominal = [{"padp": 0.60 + 0.01 * k, "xdac_post1.gcas": 0.075 + (0.3 if k >= 4 else 0.0)} for k in range(8)]
    # first state of each code group: the nominal solution itself (a copy)
    assert driver.seed_guess(0, nominal, {}) == nominal[0] and driver.seed_guess(0, nominal, {}) is not nominal[0]
    solved = {0: {"padp": 0.58, "xdac_post1.gcas": 0.133}}
    guess = driver.seed_guess(3, nominal, solved)
    assert guess["padp"] == pytest.approx(0.61) and guess["xdac_post1.gcas"] == pytest.approx(0.133)
    # the max de-emphasis codes take nothing from a launch state's solution
    assert driver.seed_guess(4, nominal, solved) == nominal[4]
    # the last solved state of the codes, not the first
    solved[2] = {"padp": 0.70, "xdac_post1.gcas": 0.140}
    assert driver.seed_guess(3, nominal, solved)["padp"] == pytest.approx(0.71)
    solved[4] = {"padp": 0.50, "xdac_post1.gcas": 0.30}
    assert driver.seed_guess(6, nominal, solved)["xdac_post1.gcas"] == pytest.approx(0.30)
    # dumps that list different nodes fail
    with pytest.raises(driver.spice.SpiceError):
        driver.seed_guess(1, nominal, {0: {"padp": 0.58}})
    assert set(guess) == set(names)


# ---- launch swing from settled levels

def run_levels(bits, high, low, overshoot):
    """Pad level per UI: high/low, with the first bit after each change overshooting by `overshoot`."""
    out = np.where(bits == 1, high, low).astype(float)
    for n in range(1, bits.size):
        if bits[n] != bits[n - 1]:
            out[n] += overshoot if bits[n] else -overshoot
    return out


def test_settled_swing_leaves_out_the_overshoot():
    bits = driver.bits_all()
    measured = np.arange(len(driver.WARMUP), len(driver.WARMUP) + len(driver.PATTERN))
    levels = run_levels(bits, 0.13, -0.12, 0.02)
    assert driver.settled_swing(levels, bits, measured) == pytest.approx(0.25)
    # a peak reading would take the overshoot: 0.29
    assert np.ptp(levels[measured]) == pytest.approx(0.29)


def test_settled_swing_halved_levels_and_swapped_polarity():
    bits = driver.bits_all()
    measured = np.arange(len(driver.WARMUP), len(driver.WARMUP) + len(driver.PATTERN))
    assert driver.settled_swing(run_levels(bits, 0.065, -0.06, 0.0), bits, measured) == pytest.approx(0.125)
    assert driver.settled_swing(run_levels(bits, -0.13, 0.12, 0.0), bits, measured) == pytest.approx(-0.25)


def test_settled_swing_needs_long_runs_of_both_polarities_and_clean_input():
    bits = np.array([1, 0] * 20)
    with pytest.raises(MeasureError):
        driver.settled_swing(np.where(bits, 0.1, -0.1), bits, np.arange(40))
    bits = driver.bits_all()
    measured = np.arange(len(driver.WARMUP), len(driver.WARMUP) + len(driver.PATTERN))
    levels = run_levels(bits, 0.13, -0.12, 0.0)
    levels[measured[5]] = np.nan                    # inside the first run of 8 ones
    with pytest.raises(MeasureError):
        driver.settled_swing(levels, bits, measured)
    with pytest.raises(MeasureError):
        driver.settled_swing(levels[:measured[-1]], bits, measured)      # the last measured UI has no level


def test_bench_codes_lie_within_the_logic_cap_and_one_past_it_fails():
    driver.check_within_cap((driver.LAUNCH_CODES, driver.DEEMPH_CODES), driver.code_cap())
    assert driver.code_sum(driver.DEEMPH_CODES) == driver.code_cap()       # max de-emphasis sits at the cap
    driver.check_within_cap(({"pre": 0, "main": 60, "post1": 31, "post2": 31},), 213)
    with pytest.raises(MeasureError):
        driver.check_within_cap((driver.LAUNCH_CODES, {"pre": 0, "main": 60, "post1": 31, "post2": 31}), 212)
    with pytest.raises(MeasureError):
        driver.check_within_cap(({"pre": 1, "main": 49, "post1": 24, "post2": 24}, driver.LAUNCH_CODES), 170)


def test_run_dc_falls_back_to_sparse_only_where_klu_finds_no_op(monkeypatch, tmp_path):
    calls = []

    def fake_run(deck, workdir, name):
        calls.append(deck)
        if deck == "klu" and name == "stalls":
            raise driver.spice.SpiceError("stalls: ngspice failed (exit 0): ['Error: Transient op failed, timestep "
                                          "too small']")
        if name == "broken":
            raise driver.spice.SpiceError("broken: ngspice failed (exit 0): ['Error: unknown subckt']")
        return f"log of {deck}"

    monkeypatch.setattr(driver.spice, "run", fake_run)
    assert driver.run_dc(tmp_path, "fine", lambda solver: solver) == ("log of klu", "klu")
    assert calls == ["klu"]
    assert driver.run_dc(tmp_path, "stalls", lambda solver: solver) == ("log of sparse", "sparse")
    with pytest.raises(driver.spice.SpiceError):      # another error is not retried
        driver.run_dc(tmp_path, "broken", lambda solver: solver)


def test_dc_deck_solver_options():
    klu = driver.dc_deck("tt", 0.7, "t", 15, states=[0], solver="klu")
    sparse = driver.dc_deck("tt", 0.7, "t", 15, states=[0], solver="sparse")
    assert ".options klu rshunt=1e9" in klu and ".options rshunt=1e9" in sparse and "klu" not in sparse.lower()
    with pytest.raises(ValueError):
        driver.dc_deck("tt", 0.7, "t", 15, states=[0], solver="umfpack")
