"""Known-answer and bad-input tests of the serializer bench's own measurements."""

import numpy as np
import pytest

from benches import serializer

PS = 1e-12


def test_setup_hold_known_answer():
    # data moves at 10, 45 and 130 ps; edges at 50 and 150 ps
    setup, hold = serializer.setup_hold(np.array([10, 45, 130]) * PS, np.array([50, 150]) * PS)
    assert setup == pytest.approx(np.array([5, 20]) * PS)
    assert hold[0] == pytest.approx(80 * PS)
    assert np.isinf(hold[1])          # nothing moves after the last edge


def test_setup_hold_crossing_on_the_edge_is_zero_hold():
    setup, hold = serializer.setup_hold(np.array([30, 100]) * PS, np.array([100]) * PS)
    assert setup[0] == pytest.approx(70 * PS)
    assert hold[0] == pytest.approx(0.0)


def test_setup_hold_missing_input_fails():
    with pytest.raises(ValueError):
        serializer.setup_hold([], [100 * PS])
    with pytest.raises(ValueError):
        serializer.setup_hold([100 * PS], [])


def test_window_margins_known_answer():
    setup, hold = serializer.window_margins(np.array([10, 150]) * PS, [50 * PS], [100 * PS])
    assert setup[0] == pytest.approx(40 * PS)
    assert hold[0] == pytest.approx(50 * PS)


def test_window_margins_crossing_inside_window_is_negative():
    setup, hold = serializer.window_margins(np.array([10, 60, 200]) * PS, [50 * PS], [100 * PS])
    assert setup[0] == pytest.approx(-10 * PS)
    assert hold[0] == pytest.approx(-40 * PS)


def test_window_margins_bad_windows_fail():
    with pytest.raises(ValueError):
        serializer.window_margins([10 * PS], [100 * PS], [50 * PS])     # end before start
    with pytest.raises(ValueError):
        serializer.window_margins([], [50 * PS], [100 * PS])


def test_worst_of_either_order():
    assert serializer.worst_of({"a": 5.0, "b": 3.0}) == (3.0, "b")
    assert serializer.worst_of({"b": 3.0, "a": 5.0}) == (3.0, "b")
    assert serializer.worst_of({"a": 2.0, "b": 3.0}) == (2.0, "a")
    assert serializer.worst_of({"b": 3.0, "a": 2.0}) == (2.0, "a")
    with pytest.raises(ValueError):
        serializer.worst_of({})


def test_load_pattern_from_all_ones_start():
    # ring from 1111: load seen on edges 0, 1, 2, then every fifth edge from 2
    seen = [1, 1, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0]
    assert serializer.load_pattern(seen) == 2
    assert serializer.load_pattern([0, 0, 0] + seen[2:]) == 3


def test_load_pattern_rejects_wrong_rate():
    every_tenth = [1 if i % 10 == 0 else 0 for i in range(40)]
    with pytest.raises(ValueError):
        serializer.load_pattern(every_tenth)
    twice_in_five = [1 if i % 5 in (0, 2) else 0 for i in range(40)]
    with pytest.raises(ValueError):
        serializer.load_pattern(twice_in_five)
    with pytest.raises(ValueError):
        serializer.load_pattern([0] * 40)             # stuck: no load at all


def test_load_pattern_bad_input_fails():
    with pytest.raises(ValueError):
        serializer.load_pattern([])
    with pytest.raises(ValueError):
        serializer.load_pattern([0, 2, 1])
    with pytest.raises(ValueError):
        serializer.load_pattern([1, 0, 0, 0, 0, 1, 0])   # too short to show three periods


def test_expected_bit_follows_the_tap_table():
    bits = np.arange(80)          # bit value = its serial index, so the index is visible
    # main slot k of window frame 3 carries serial bit k (stream k, frame launched on ph0 edge 2)
    assert [serializer.expected_bit(bits, "main", k, 3) for k in range(4)] == [0, 1, 2, 3]
    # pre is one bit ahead: slot 3 of frame 2 takes stream 0 in its own frame (bit 0)
    assert serializer.expected_bit(bits, "pre", 3, 2) == 0
    assert serializer.expected_bit(bits, "post1", 1, 4) == 4
    assert serializer.expected_bit(bits, "post2", 0, 4) == 2
    assert serializer.expected_bit(bits, "post2", 0, 3) is None    # before the first word
    assert serializer.expected_bit(bits, "main", 3, 22) == 79
    assert serializer.expected_bit(bits, "pre", 3, 22) is None     # after the last word


def _pair_waves(edges, db_shift=None, t_end=1000 * PS):
    """d and db of every tap and slot: d toggles at `edges`, db at the same edges plus db_shift[net]."""
    t = np.arange(0, t_end + 0.25 * PS, 0.5 * PS)

    def square(times):
        level = np.zeros_like(t)
        for i, e in enumerate(sorted(times)):
            ramp = np.clip((t - e) / PS + 0.5, 0, 1)      # 1 ps edge centred on e
            level = level + ramp if i % 2 == 0 else level - ramp
        return level

    v = {}
    for tap in serializer.TAPS:
        for k in range(4):
            net = f"{tap}_s{k}"
            shift = (db_shift or {}).get(net, 0.0)
            v[net] = square(edges)
            v[net + "b"] = 1 - square([e + shift for e in edges])
    return t, v


def test_pair_skew_known_answer_either_sign():
    edges = [200 * PS, 400 * PS, 600 * PS]
    t, v = _pair_waves(edges, {"main_s2": 3 * PS, "pre_s0": 1 * PS})
    assert serializer.pair_skew(t, v, 1.0, 100 * PS) == pytest.approx(3 * PS, abs=0.05 * PS)
    t, v = _pair_waves(edges, {"main_s2": -3 * PS, "pre_s0": 1 * PS})
    assert serializer.pair_skew(t, v, 1.0, 100 * PS) == pytest.approx(3 * PS, abs=0.05 * PS)
    t, v = _pair_waves(edges, {"post2_s3": 6 * PS})
    assert serializer.pair_skew(t, v, 1.0, 100 * PS) == pytest.approx(6 * PS, abs=0.05 * PS)


def test_pair_skew_leaves_out_a_partner_past_the_run_end():
    # d crosses 1 ps before the end; its db partner (2 ps later) lies after the run
    t, v = _pair_waves([200 * PS, 400 * PS, 999 * PS], {"post1_s2": 2 * PS})
    assert serializer.pair_skew(t, v, 1.0, 100 * PS) == pytest.approx(2 * PS, abs=0.05 * PS)
    # but a d crossing before the last quarter frame with no db partner still counts in full
    t, v = _pair_waves([200 * PS, 400 * PS, 600 * PS])
    v["post1_s2b"] = 1 - _pair_waves([200 * PS, 400 * PS])[1]["post1_s2"]
    assert serializer.pair_skew(t, v, 1.0, 100 * PS) == pytest.approx(200 * PS, abs=0.05 * PS)


def test_pair_skew_missing_crossings_fail():
    t, v = _pair_waves([200 * PS, 400 * PS])
    with pytest.raises(serializer.spice.SpiceError):
        serializer.pair_skew(t, v, 1.0, 500 * PS)      # no d crossing left to judge
    v["main_s1b"] = np.ones_like(t)                      # db stuck
    with pytest.raises(serializer.measure.MeasureError):
        serializer.pair_skew(t, v, 1.0, 100 * PS)


def test_ring_ic_follows_the_held_polarity():
    # state 1000: q0 = 1 held as 1 (s low); q1 = 0 held inverted as 1 (s low); q2 = 0 (s high);
    # q3 = 0 held inverted as 1 (s low)
    text = serializer.ring_ic("xdiv", "1000", 0.7)
    assert text.split() == ["v(xdiv.xq0.s)=0", "v(xdiv.xq1.s)=0", "v(xdiv.xq2.s)=0.7", "v(xdiv.xq3.s)=0"]
    text = serializer.ring_ic("xdiv", "0101", 0.7)
    assert text.split() == ["v(xdiv.xq0.s)=0.7", "v(xdiv.xq1.s)=0.7", "v(xdiv.xq2.s)=0.7", "v(xdiv.xq3.s)=0.7"]


def test_run_load_edges_include_the_edge_after_the_last_word():
    # the bench's run: 4 words, to 24.75 frames after START; loads on ph0 edges 2, 7, 12, 17 and 22
    t_stop = serializer.START + 24.75 * serializer.FRAME
    edges = serializer.run_load_edges(t_stop)
    assert edges == pytest.approx(serializer.START + np.array([2, 7, 12, 17, 22]) * serializer.FRAME)
    # a run ending less than a frame after edge 22 leaves it out
    short = serializer.run_load_edges(serializer.START + 22.5 * serializer.FRAME)
    assert short == pytest.approx(serializer.START + np.array([2, 7, 12, 17]) * serializer.FRAME)
    with pytest.raises(ValueError):
        serializer.run_load_edges(serializer.START + 2.5 * serializer.FRAME)
