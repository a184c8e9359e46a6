"""Known-answer and bad-input tests of the flow bench's readers: route log, cell table and STA figures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/flow"

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
[INFO DRT-0199]   Number of violations = 410.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 49.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
Total wire length = 5630 um.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
"""

CELL_TABLE = """\
Report metrics stage 6, finish...
Cell type report:                       Count       Area
  Fill cell                              2058     180.51
  Tap cell                                140       4.08
  Tie cell                                190       8.31
  Clock buffer                             22       4.14
  Timing Repair Buffer                    316      23.34
  Sequential cell                         190      72.03
  Multi-Input combinational cell          823      68.88
  Total                                  3739     361.29
Report metrics stage 6, finish...
"""


def sta_text(corner):
    return (CASES / f"sta_{corner}.txt").read_text()


def test_route_violations_is_the_final_count():
    assert flow.read_route_violations(ROUTE_LOG.format(final=0)) == 0
    assert flow.read_route_violations(ROUTE_LOG.format(final=3)) == 3


def test_route_violations_after_a_second_pass_takes_the_last():
    # antenna repair reruns the router: its count, higher or lower, is the one left
    second = "[INFO DRT-0199]   Number of violations = {n}.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.read_route_violations(ROUTE_LOG.format(final=0) + second.format(n=7)) == 7
    assert flow.read_route_violations(ROUTE_LOG.format(final=7) + second.format(n=0)) == 0


def test_route_log_without_completion_or_count_fails():
    unfinished = ROUTE_LOG.format(final=0).replace("Complete detail routing", "Start detail routing")
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(unfinished)
    with pytest.raises(flow.FlowError):
        flow.read_route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.read_route_violations("")


def test_cell_count_leaves_out_fill_and_tap():
    assert flow.read_cell_count(CELL_TABLE) == 3739 - 2058 - 140


def test_cell_table_missing_garbled_or_short_fails():
    with pytest.raises(flow.FlowError):
        flow.read_cell_count(CELL_TABLE.replace("Cell type report:", "Cell usage:"))
    with pytest.raises(flow.FlowError):
        flow.read_cell_count(CELL_TABLE.replace("  Tie cell                                190",
                                                "  Tie cell                                1x0"))
    with pytest.raises(flow.FlowError):
        flow.read_cell_count(CELL_TABLE.replace("Total                                  3739",
                                                "Total                                  3740"))
    with pytest.raises(flow.FlowError):
        flow.read_cell_count("\n".join(CELL_TABLE.splitlines()[:5]))


def test_sta_figures_known_answer():
    slow = flow.read_sta(sta_text("slow"))
    assert slow["derate_pct"] == 5.0
    assert slow["setup_slack_ns"] == pytest.approx(0.2140)
    assert slow["hold_slack_ns"] == pytest.approx(0.0123)
    assert slow["late"][7] == pytest.approx(371.25)
    assert slow["early"][13] == pytest.approx(61.5)
    assert len(slow["late"]) == len(slow["early"]) == 20


def test_figures_take_the_right_corner_and_the_worst_bit():
    sta = {"slow": flow.read_sta(sta_text("slow")), "fast": flow.read_sta(sta_text("fast"))}
    found = flow.figures(0, 1541, sta)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.2140)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.0042)   # a negative slack passes through unchanged
    assert found["setup_slack_fast_ns"] == pytest.approx(0.4310)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0123)
    assert found["word_arrival_max_ps"] == pytest.approx(371.25)    # latest bit at slow, not fast's 199
    assert found["word_arrival_min_ps"] == pytest.approx(33.75)     # earliest bit at fast, not slow's 61.5
    assert found["derate_pct"] == 5.0 and found["clock_period_ns"] == 1.0


def test_worst_bit_in_both_orders():
    sta = {"slow": flow.read_sta(sta_text("slow")), "fast": flow.read_sta(sta_text("fast"))}
    for order in (1, -1):
        sta["slow"]["late"] = [300.0, 420.5][::order]
        sta["fast"]["early"] = [55.0, 41.0][::order]
        found = flow.figures(0, 1, sta)
        assert found["word_arrival_max_ps"] == 420.5
        assert found["word_arrival_min_ps"] == 41.0


def test_corners_that_disagree_on_derate_or_clock_fail():
    for key, value in (("derate_pct", 0.0), ("clock_period_ns", 2.0)):
        sta = {"slow": flow.read_sta(sta_text("slow")), "fast": flow.read_sta(sta_text("fast"))}
        sta["fast"][key] = value
        with pytest.raises(flow.FlowError):
            flow.figures(0, 1, sta)


def test_sta_figures_missing_garbled_or_doubled_fail():
    text = sta_text("slow")
    with pytest.raises(flow.FlowError):
        flow.read_sta(text.replace("hold_slack_ns = 0.0123\n", ""))
    with pytest.raises(flow.FlowError):
        flow.read_sta(text.replace("word_early_ps[19]", "word_early_ps[20]"))
    with pytest.raises(flow.FlowError):
        flow.read_sta(text.replace("setup_slack_ns = 0.2140", "setup_slack_ns = INF"))
    with pytest.raises(flow.FlowError):
        flow.read_sta(text + "derate_pct = 5.0\n")
    with pytest.raises(flow.FlowError):
        flow.read_sta("")
