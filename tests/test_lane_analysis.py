"""The lane bench's far-end analysis on synthetic waveforms with known latency, errors, eye and energy."""

import numpy as np
import pytest

from benches import lane
from txslice import measure

UI = lane.UI


def far_end(sent, latency_ui, t_first, amplitude=0.1, flips=()):
    """NRZ with 10 ps linear edges: UI i carries sent[i + latency_ui] (bit 1 -> +amplitude)."""
    n = len(sent) - latency_ui
    bits = np.array(sent[latency_ui:latency_ui + n], dtype=float)
    for k in flips:
        bits[k] = 1 - bits[k]
    t = np.linspace(t_first, t_first + n * UI, n * 50 + 1)
    idx = np.minimum(((t - t_first) / UI).astype(int), n - 1)
    level = (2 * bits[idx] - 1) * amplitude
    edge = 10e-12
    kernel = int(edge / (t[1] - t[0]))
    v = np.convolve(level, np.ones(kernel) / kernel, mode="same")
    return t, v


def test_known_latency_and_errors():
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = far_end(sent, 37, 0.0, flips=(100, 300))
    i_gnd = np.full_like(t, 12e-3)
    res = lane.analyse(t, v, i_gnd, sent, 0.0, 0.7, 0.0)
    assert res["latency"] == 37
    assert res["errors"] == 2
    assert res["compared"] >= 400
    assert res["energy"] == pytest.approx(0.42, rel=1e-3)


def test_clean_eye_height_and_width():
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = far_end(sent, 5, 0.0, amplitude=0.05)
    res = lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    assert res["errors"] == 0
    assert res["eye"]["height"] == pytest.approx(0.1, rel=0.02)       # 2 x 50 mV, not 50 or 200
    assert 0.95 < res["eye"]["width_ui"] <= 1.0      # clean edges cross zero at one instant a UI
    assert res["energy"] == pytest.approx(0.21, rel=1e-3)


def test_inverted_far_end_is_all_errors():
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = far_end(sent, 5, 0.0)
    res = lane.analyse(t, -v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    assert res["errors"] > 100       # a swapped pad pair shows as errors, never as a found polarity


def test_too_short_a_run_fails():
    sent = measure.prbs(15, 300, seed=0x1d3)
    t, v = far_end(sent, 5, 0.0)
    with pytest.raises(ValueError):
        lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)


def test_pad_bit0_found_and_held_to_the_pipeline_bound():
    sent = measure.prbs(15, 640, seed=0x1d3)
    early = lane.START + 0.6e-9
    t, v = far_end(sent, 0, early)
    assert lane.pad_bit0(t, v, sent) == pytest.approx(early, abs=1e-12)
    just_in = lane.START + lane.PIPELINE_BOUND - 5e-12
    t, v = far_end(sent, 0, just_in)
    assert lane.pad_bit0(t, v, sent) == pytest.approx(just_in, abs=1e-12)
    t, v = far_end(sent, 0, lane.START + lane.PIPELINE_BOUND + 5e-12)
    with pytest.raises(measure.MeasureError, match="pipeline bound"):
        lane.pad_bit0(t, v, sent)


def test_pad_bit0_refuses_a_pad_that_disagrees_with_the_bits_sent():
    sent = measure.prbs(15, 640, seed=0x1d3)
    t, v = far_end(sent, 0, lane.START + 0.6e-9, flips=(300,))
    with pytest.raises(measure.MeasureError, match="disagree"):
        lane.pad_bit0(t, v, sent)


@pytest.mark.parametrize("t_first_ui, lock_ui", [(-0.3, 0.2), (-0.7, 0.8)])
def test_bang_bang_lock_on_the_waveform(t_first_ui, lock_ui):
    # clean NRZ whose UIs start t_first_ui off the compare grid: the edges cross at t_first_ui (mod 1), so the
    # edge sampler balances there and the data sampler half a UI away, whichever side the offset lies
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = far_end(sent, 5, t_first_ui * UI, amplitude=0.05)
    res = lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    assert res["lock_phase"] % 1 == pytest.approx(lock_ui, abs=0.02)
    assert res["lock_eye"]["height"] == pytest.approx(0.1, rel=0.05)


def slow_edge(sent, t_first_ui):
    """far_end through a first-order edge of tau 0.4 UI: the eye opens late in the UI."""
    t, v = far_end(sent, 5, t_first_ui * UI, amplitude=0.05)
    tau = 0.4 * UI
    kernel = np.exp(-np.arange(0, 6 * tau, t[1] - t[0]) / tau)
    return t, np.convolve(v, kernel / kernel.sum())[:v.size]


def test_bang_bang_lock_reads_the_eye_there_not_at_the_best_phase():
    # the lock sits half a UI from the crossings, before the late eye's best phase, and the two heights differ
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = slow_edge(sent, -0.5)
    res = lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    at = (round(res["lock_phase"] * lane.LOCK_PHASES) % lane.LOCK_PHASES) / lane.LOCK_PHASES
    expected = sent[res["latency"]:res["latency"] + res["compared"]]
    direct = measure.eye(t, v, 0.0, UI, expected, phases=lane.LOCK_PHASES + 1, at_phase=at)
    assert res["lock_eye"]["height"] == pytest.approx(direct["height"], abs=1e-12)
    assert res["lock_eye"]["height"] < res["eye"]["height"] - 2e-3
    assert abs(res["lock_phase"] % 1 - res["eye"]["best_phase"]) > 0.05


def test_bang_bang_lock_where_the_best_phase_reads_the_ui_before():
    # the eye's best phase 0.72 reads each bit one UI early (measure.eye's wrap, as the lane's own slow run
    # did): the lock is found all the same, as far from the best phase as without the wrap
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = slow_edge(sent, -0.5)
    plain = lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    t, v = slow_edge(sent, -1.2)
    wrapped = lane.analyse(t, v, np.full_like(t, 6e-3), sent, 0.0, 0.7, 0.0)
    best = wrapped["eye"]["best_phase"]
    assert best == pytest.approx(0.72, abs=0.011)
    b = 2.0 * sent[wrapped["latency"]:wrapped["latency"] + wrapped["compared"]] - 1
    i = np.arange(2, b.size - 2)

    def inner(p):
        level = measure.sample(t, v, (i + p) * UI)
        return level[b[i] > 0].min() - level[b[i] < 0].max()
    assert inner(best) < 0 < inner(best - 1)
    gap = plain["eye"]["best_phase"] - plain["lock_phase"] % 1
    assert gap > 0.1
    assert best - wrapped["lock_phase"] % 1 == pytest.approx(gap, abs=0.02)
    # the same lock from the centre the bits are read at, a UI before the best phase's
    lock = lane.cdr.waveform_lock(t, v, 0.0, UI, (b + 1) / 2, best - 1)
    assert lock == pytest.approx(wrapped["lock_phase"], abs=1e-9)


def test_bang_bang_lock_on_an_inverted_or_missing_waveform_fails():
    sent = measure.prbs(15, 900, seed=0x1d3)
    t, v = far_end(sent, 5, -0.3 * UI, amplitude=0.05)
    with pytest.raises(lane.cdr.ModelError):
        lane.cdr.waveform_lock(t, -v, 0.0, UI, sent[5:800], 0.2)
    with pytest.raises(lane.cdr.ModelError):
        lane.cdr.waveform_lock(t, v, 0.0, UI, sent[5:800], float("nan"))
    with pytest.raises(measure.MeasureError):
        lane.cdr.waveform_lock(t, v, 0.0, UI, None, 0.2)
    with pytest.raises(measure.MeasureError):
        lane.cdr.waveform_lock(t[:100], v[:100], 0.0, UI, sent[5:800], 0.2)
