"""The lane's aggressors as copies of the slice: their near-end sources from a corner model with known edges, and
the breakout sources the lane's decks carry from them."""
import numpy as np
import pytest

from benches import lane
from model import corner
from txslice import aggressor, measure, stimulus
from txslice.slice import BITS_OF, LSB, SLOTS, TAPS, UI

from test_aggressor import pad_pair

FINE, DT = corner.FINE, corner.DT
R_PAD = 60.0
Z_DC = 1 / (1 / R_PAD + 1 / corner.LINE_R)     # the pad's DC transresistance the model's edges settle to
VDD = 0.7
LATENCY = 30e-12                                # the main tap's pad 50% point after its UI start
MAIN_ONLY = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
MISSION = {"pre": 8, "main": 60, "post1": 20, "post2": 4}
UNIT = aggressor.on_record(1.0, np.ones(aggressor.ac_frequencies().size))   # the breakout sees the near end


def edge_model(edge):
    """A CornerModel whose every tap has one raised-cosine pad edge of `edge` (0-100%) centred LATENCY after
    its UI start, settled to Z_DC per amp, slots on time, ideal LSB currents, no compression."""
    rel = np.arange(-FINE, 6 * FINE) * DT
    step = Z_DC * 0.5 * (1 - np.cos(np.pi * np.clip((rel - LATENCY) / edge + 0.5, 0, 1)))
    edges = {t: (step, {1: step, 6: step}) for t in TAPS}
    kernel_rel, near = corner.near_kernels(edges, rel, np.zeros(SLOTS), np.full(SLOTS, UI))
    dac = {t: np.arange(2 ** BITS_OF[t]) * LSB[t] for t in TAPS}
    return corner.CornerModel(near, kernel_rel, {}, {}, {}, dac, 0.0, LATENCY)


def pad(t, v_th, r_source):
    """One pad's voltage (150 fF, the 50 ohm line to VDD) from its Thevenin source behind r_source."""
    return pad_pair(t, v_th, r_source, VDD)


def pwl_values(text):
    body = text.split("pwl(time,", 1)[1].rsplit(")", 1)[0]
    numbers = np.array([float(x) for x in body.split(",")])
    return numbers[0::2], numbers[1::2]


def breakout_sources(netlist, a):
    """(t, v_p, v_n) of aggressor a's breakout B sources in a netlist, to the last point before the hold."""
    found = {}
    for line in netlist.splitlines():
        for side in "pn":
            if line.startswith(f"bagg{a}{side} "):
                found[side] = pwl_values(line)
    t = found["p"][0][:-1]
    return t, found["p"][1][:-1], found["n"][1][:-1]


def test_the_pads_rebuilt_from_the_sources_carry_the_models_waveform():
    model = edge_model(25e-12)
    bits = measure.prbs(7, 120, seed=0x4b)
    (p, n), = lane.aggressor_sources(model, MISSION, [bits], R_PAD, VDD)
    assert np.array_equal(p[:, 0], n[:, 0]) and p[0, 0] >= 0 and p[0, 0] < DT
    t_near, x = corner.near_waveform(model, MISSION, bits)
    expected = np.interp(p[:, 0], t_near + lane.AGGRESSOR_START - LATENCY, x)
    rebuilt = pad(p[:, 0], p[:, 1], R_PAD) - pad(n[:, 0], n[:, 1], R_PAD)
    assert np.abs(rebuilt - expected).max() < 3e-3 * np.ptp(x)


def test_bit_0_crosses_the_pads_at_the_aggressor_start_and_a_1_drives_padp_high():
    model = edge_model(25e-12)
    bits = np.array([1] * 10 + [0] * 10)
    (p, n), = lane.aggressor_sources(model, MAIN_ONLY, [bits], R_PAD, VDD)
    t = p[:, 0]
    diff = pad(t, p[:, 1], R_PAD) - pad(t, n[:, 1], R_PAD)
    rise = measure.crossings(t, diff, 0.0, "rise")
    fall = measure.crossings(t, diff, 0.0, "fall")
    assert rise.size == 1 and rise[0] == pytest.approx(lane.AGGRESSOR_START, abs=0.2e-12)
    assert fall.size == 1 and fall[0] == pytest.approx(lane.AGGRESSOR_START + 10 * UI, abs=0.2e-12)


def test_dc_levels_are_the_pairs_currents_steered_into_the_pads():
    model = edge_model(25e-12)
    bits = np.array([1] * 12 + [0] * 12)
    (p, n), = lane.aggressor_sources(model, MISSION, [bits], R_PAD, VDD)
    currents = model.currents(MISSION)
    main = currents["main"]
    side = currents["pre"] + currents["post1"] + currents["post2"]
    t = p[:, 0]
    pad_p, pad_n = pad(t, p[:, 1], R_PAD), pad(t, n[:, 1], R_PAD)
    ones = int(np.searchsorted(t, lane.AGGRESSOR_START + 10.5 * UI))
    zeros = int(np.searchsorted(t, lane.AGGRESSOR_START + 22.5 * UI))
    # a run of ones: main's current on padn, the side taps' (cross-wired) on padp; each source is vdd less
    # r_pad times its pad's current, each pad vdd less Z_DC times it
    assert p[ones, 1] == pytest.approx(VDD - R_PAD * side, abs=1e-5)
    assert n[ones, 1] == pytest.approx(VDD - R_PAD * main, abs=1e-5)
    assert pad_p[ones] == pytest.approx(VDD - Z_DC * side, abs=1e-5)
    assert pad_n[ones] == pytest.approx(VDD - Z_DC * main, abs=1e-5)
    # a run of zeros, and the idle line before bit 0 (zeros): the other way round
    for k in (zeros, 0):
        assert pad_p[k] == pytest.approx(VDD - Z_DC * main, abs=1e-5)
        assert pad_n[k] == pytest.approx(VDD - Z_DC * side, abs=1e-5)


def rise_20_80(t, diff):
    low, high = np.median(diff[t < lane.AGGRESSOR_START - UI]), np.median(diff[t > lane.AGGRESSOR_START + 2 * UI])
    return measure.edge_time(t, diff, low, high, "rise", frac=(0.2, 0.8))[0]


def test_the_decks_aggressors_carry_the_models_slow_edge_not_a_bench_edge():
    """The lane's breakout sources, through a line that passes its near end unchanged, rebuilt into the pads
    they would drive: the model's 80 ps raised-cosine edge (20-80% in 0.41 of it), where the bench's ideal
    source (20 ps linear behind 50 ohm) rises in about 13 ps."""
    edge = 80e-12
    model = edge_model(edge)
    bits = np.ones(16, dtype=int)        # bit 0 the first 1 after the idle line's zeros
    t_stop = lane.AGGRESSOR_START + 24 * UI
    sources = lane.aggressor_sources(model, MAIN_ONLY, [bits, bits], R_PAD, VDD)
    t, v_p, v_n = breakout_sources(lane.link_netlist(sources, t_stop, UNIT), 1)
    assert np.max(np.diff(t)) == pytest.approx(UI / 32, rel=1e-3)      # the lane's B-source density
    want = (1 - 2 * np.arccos(0.6) / np.pi) * edge                     # 20% to 80% of a raised cosine
    rise = rise_20_80(t, pad(t, v_p, R_PAD) - pad(t, v_n, R_PAD))
    assert rise == pytest.approx(want, abs=1.5e-12)
    # the same check on the bench's ideal source, the FIR current at LSB weights times 50 ohm: it fails
    taps = tuple(MAIN_ONLY[k] * LSB[k] for k in TAPS)
    ideal = []
    for b in (bits, bits):
        i_p, i_n = stimulus.fir_current(np.concatenate(([0] * 4, b)), taps, 0, UI, 0)
        ideal.append(tuple(stimulus.pwl_points(VDD - 50 * i, lane.AGGRESSOR_START - 4 * UI, UI, 20e-12)
                           for i in (i_p, i_n)))
    t, v_p, v_n = breakout_sources(lane.link_netlist(ideal, t_stop, UNIT), 1)
    ideal_rise = rise_20_80(t, pad(t, v_p, 50.0) - pad(t, v_n, 50.0))
    assert abs(ideal_rise - want) > 10e-12


def test_both_runs_carry_the_same_aggressor_sources():
    model = edge_model(25e-12)
    agg = [measure.prbs(7, 200, seed=3), measure.prbs(7, 200, seed=5)]
    sources = lane.aggressor_sources(model, MISSION, agg, R_PAD, VDD)
    words = np.zeros((40, 20), dtype=int)
    whole = lane.deck(words, sources, 8e-9, "", "", UNIT, t_run=6e-9, probes=lane.SLICE_PROBES)
    far = lane.far_end_deck([0.0, 1e-12], [0.6, 0.6], [0.6, 0.6], sources, 8e-9, "link.sp", UNIT)
    lines = [line for line in whole.splitlines() if line.startswith(("bagg", "ragg"))]
    assert len(lines) == 8 and all(line in far for line in lines)
    # each sits behind the breakout's 50 ohm
    assert "ragg2n agg2ns a2cn 50" in lines
    # the two aggressors' bits differ, so do their sources
    assert breakout_sources(whole, 1)[1].tolist() != breakout_sources(whole, 2)[1].tolist()


@pytest.mark.parametrize("r_pad", [0.0, -60.0, float("nan"), 100.0, 10.0, None])
def test_a_wrong_termination_fails(r_pad):
    with pytest.raises(aggressor.AggressorError):
        lane.aggressor_sources(edge_model(25e-12), MISSION, [measure.prbs(7, 40, seed=3)], r_pad, VDD)


def test_a_garbled_model_bits_or_codes_fail():
    model = edge_model(25e-12)
    bits = measure.prbs(7, 40, seed=3)
    broken = edge_model(25e-12)
    broken.near["pulses"][1, 2, 100] = np.nan
    with pytest.raises(aggressor.AggressorError):
        lane.aggressor_sources(broken, MISSION, [bits], R_PAD, VDD)
    late = edge_model(25e-12)
    late.pad_latency_s = float("nan")
    with pytest.raises(aggressor.AggressorError):
        lane.aggressor_sources(late, MISSION, [bits], R_PAD, VDD)
    with pytest.raises(corner.ModelError):
        lane.aggressor_sources(model, MISSION, [np.array([0, 1, 2, 1])], R_PAD, VDD)
    with pytest.raises(corner.ModelError):
        lane.aggressor_sources(model, {"main": 60}, [bits], R_PAD, VDD)
