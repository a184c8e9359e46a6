"""Known-answer and bad-input tests of the flow bench's readers: route log, cell table, STA figures and pins."""
import re
from pathlib import Path

import pytest

from benches import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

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


# pins.def: a 20 um die; clk_word and state[0] west, cmp_out, word[0] and word[1] east, state[1] on the north
# edge, state[2] unplaced, and the grid's VDD
PIN_FLOORPLAN = {"east": ("word", "cmp_out"), "west": ("clk_word", "state")}
WORD1_EAST = "+ PLACED ( 19958 5096 ) N"


def pins_text():
    return (CASES / "pins.def").read_text()


def test_pins_known_answer():
    # off: state[1] (north) and state[2] (unplaced); the supply pin is no signal pin
    assert flow.count_pins(pins_text(), PIN_FLOORPLAN) == {"pins_off_edge": 2, "pins_placed": 6}


def test_pin_moved_to_the_wrong_edge_counts():
    text = pins_text()
    assert WORD1_EAST in text
    west = text.replace(WORD1_EAST, "+ PLACED ( 42 5096 ) N")
    assert flow.count_pins(west, PIN_FLOORPLAN)["pins_off_edge"] == 3
    corner = text.replace(WORD1_EAST, "+ PLACED ( 19958 19988 ) N")   # east and north at once
    assert flow.count_pins(corner, PIN_FLOORPLAN)["pins_off_edge"] == 3


def test_east_and_west_swapped_count():
    swapped = {"east": PIN_FLOORPLAN["west"], "west": PIN_FLOORPLAN["east"]}
    assert flow.count_pins(pins_text(), swapped) == {"pins_off_edge": 7, "pins_placed": 6}
    mirrored = re.sub(r"PLACED \( (\d+) ", lambda m: f"PLACED ( {20000 - int(m[1])} ", pins_text())
    assert flow.count_pins(mirrored, PIN_FLOORPLAN)["pins_off_edge"] == 7


def test_pin_shape_turned_by_its_orientation():
    # an upright M5 shape turned east reaches the east edge only from 19958 (its half length is 42)
    text = pins_text().replace("LAYER M4 ( -42 -12 ) ( 42 12 )\n        " + WORD1_EAST,
                               "LAYER M5 ( -12 -42 ) ( 12 42 )\n        + PLACED ( 19958 5096 ) E")
    assert flow.count_pins(text, PIN_FLOORPLAN)["pins_off_edge"] == 2
    text = text.replace("( 19958 5096 ) E", "( 19958 5096 ) N")   # unturned it stops 12 short of the edge
    assert flow.count_pins(text, PIN_FLOORPLAN)["pins_off_edge"] == 3


def test_pins_section_missing_or_short_fails():
    text = pins_text()
    with pytest.raises(flow.FlowError):
        flow.count_pins(re.sub(r"PINS 8 ;.*END PINS\n", "", text, flags=re.S), PIN_FLOORPLAN)
    with pytest.raises(flow.FlowError):
        flow.count_pins(text.replace("PINS 8 ;", "PINS 9 ;"), PIN_FLOORPLAN)
    with pytest.raises(flow.FlowError):
        flow.count_pins(text.replace("DIEAREA ( 0 0 ) ( 20000 20000 ) ;\n", ""), PIN_FLOORPLAN)
    with pytest.raises(flow.FlowError):
        flow.count_pins("", PIN_FLOORPLAN)


def test_unparsed_pin_line_fails():
    text = pins_text()
    for garbled in (WORD1_EAST.replace("5096", "5O96"), WORD1_EAST.replace(") N", ") FW"),
                    WORD1_EAST + " + SHIELDNET VSS", "+ PLACED ( 19958 5096 )"):
        with pytest.raises(flow.FlowError):
            flow.count_pins(text.replace(WORD1_EAST, garbled), PIN_FLOORPLAN)


def test_unknown_or_missing_port_fails():
    with pytest.raises(flow.FlowError):
        flow.count_pins(pins_text().replace("cmp_out", "cmp_q"), PIN_FLOORPLAN)
    with pytest.raises(flow.FlowError):
        flow.count_pins(pins_text(), PIN_FLOORPLAN | {"west": PIN_FLOORPLAN["west"] + ("fail",)})


def test_missing_def_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_file(tmp_path / "6_final.def")


def test_pin_floorplan_names_every_port_of_the_logic_once():
    header = re.search(r"module tx_logic \((.*?)\);", (ROOT / "rtl/tx_logic.sv").read_text(), re.S)[1]
    header = re.sub(r"//.*", "", header)
    ports = set()
    for declaration in re.split(r"\b(?=input|output)", header):
        ports |= {name for name in re.findall(r"\b([a-z]\w*)\b", re.sub(r"\[[^]]*\]", "", declaration))
                  if name not in ("input", "output", "logic")}
    planned = [port for edge in flow.PIN_EDGES.values() for port in edge]
    assert len(planned) == len(set(planned))
    assert set(planned) == ports
