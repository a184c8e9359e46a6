"""The lane's two runs: the slice run's pad record as B sources, and the link run from it, which must give the
far end of the whole network up to t_stop when the record ends LINK_DELAY_FLOOR before it."""
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from txslice import aggressor, measure, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent

LINK = ROOT / "channels/link_long.sp"


def agg_sources(seeds, vdd=0.7):
    """Near-end sources of two aggressors, each line NRZ about vdd - 0.1 V with 20 ps edges from the aggressor
    start: the split needs sources, not a slice's."""
    out = []
    for seed in seeds:
        levels = measure.prbs(7, 700, seed=seed) * 0.1
        out.append(tuple(stimulus.pwl_points(vdd - 0.1 + sign * (levels - 0.05), lane.AGGRESSOR_START, lane.UI,
                                             20e-12) for sign in (1, -1)))
    return out


def pwl_values(text):
    """(times, values) of a B source's pwl(time, ...) text."""
    body = text.split("pwl(time,", 1)[1].rsplit(")", 1)[0]
    numbers = np.array([float(x) for x in body.split(",")])
    return numbers[0::2], numbers[1::2]


def test_pad_source_carries_the_record_and_holds_its_last_value():
    t = np.array([0.0, 1e-12, 2.5e-12, 3.2e-8, 3.2e-8 + 1e-19])   # two steps 1e-19 s apart at 32 ns
    v = np.array([0.5, 0.51, 0.62, 0.3, 0.31])
    times, values = pwl_values(lane.pad_source("bpadp", "padp", t, v))
    assert np.all(np.diff(times) > 0)                 # no two steps print alike
    assert times[:-1] == pytest.approx(t, rel=1e-12, abs=0)
    assert values[:-1] == pytest.approx(v, abs=1e-9)
    assert values[-1] == pytest.approx(0.31) and times[-1] > t[-1] + 0.5   # held, not extrapolated


@pytest.mark.parametrize("t, v", [
    ([0.0, 2e-12, 1e-12], [0.5, 0.5, 0.5]),          # times fall
    ([0.0, 1e-12, 1e-12], [0.5, 0.5, 0.5]),          # a repeated time
    ([1e-12, 2e-12], [0.5, 0.5]),                    # does not start at 0
    ([0.0, 1e-12], [0.5, float("nan")]),
    ([0.0], [0.5]),
    ([0.0, 1e-12], [0.5]),
])
def test_pad_source_refuses_a_garbled_record(t, v):
    with pytest.raises(measure.MeasureError):
        lane.pad_source("bpadp", "padp", t, v)


def test_slice_run_stops_early_with_its_sources_defined_to_t_stop():
    transfer = aggressor.on_record(1.0, np.ones(aggressor.ac_frequencies().size))
    words = np.zeros((40, 20), dtype=int)
    agg = agg_sources((3, 5))
    text = lane.deck(words, agg, 32e-9, "", "", transfer, t_run=27e-9, probes=lane.SLICE_PROBES)
    assert "tran 0.5p 2.7000e-08 0" in text
    assert lane.deck(words, agg, 32e-9, "", "", transfer).count("tran 0.5p 3.2000e-08 0") == 1
    far = lane.far_end_deck([0.0, 1e-12], [0.6, 0.6], [0.6, 0.6], agg, 32e-9, LINK, transfer)
    # the aggressors' sources are the same text in both runs
    for line in text.splitlines():
        if line.startswith("bagg"):
            assert line in far
    assert "xlink" in far and "vgnd" not in far and "xdac" not in far and "tran 0.5p 3.2000e-08 0" in far


def nrz_points(bits, t0, level0, level1, edge=20e-12):
    pts = [(0.0, level0)]
    for k, b in enumerate(bits):
        pts += [(t0 + k * lane.UI, pts[-1][1]), (t0 + k * lane.UI + edge, level1 if b else level0)]
    return pts


def whole_deck(bits, agg, transfer, t_end):
    """Pads driven through 50 ohm by NRZ sources, the lane's link and aggressors beyond them."""
    sources = []
    for side, (lo, hi) in (("p", (0.55, 0.65)), ("n", (0.65, 0.55))):
        sources += [f"bdrv{side} src{side} 0 {stimulus.source_pwl(nrz_points(bits, 0.2e-9, lo, hi))}",
                    f"rdrv{side} src{side} pad{side} 50"]
    probes = ["v(padp)", "v(padn)", "v(rxp)", "v(rxn)"]
    return (spice.header() + f'.include "{LINK}"\n' + "\n".join(sources) + "\n"
            + lane.link_netlist(agg, t_end, transfer) + lane.control(t_end, probes, "lane.txt") + ".end\n")


def test_link_run_from_the_pad_record_gives_the_far_end_of_the_whole_network(tmp_path):
    t_end = 7.5e-9
    bits = measure.prbs(7, int(t_end / lane.UI), seed=0x15)
    agg = agg_sources((0x2a, 0x33))
    transfer = aggressor.on_record(0.05, 0.05 * np.exp(-2j * np.pi * aggressor.ac_frequencies() * 5e-9))
    spice.run(whole_deck(bits, agg, transfer, t_end), tmp_path / "whole", "lane")
    t, v = spice.read_wrdata(tmp_path / "whole/lane.txt", ["v(padp)", "v(padn)", "v(rxp)", "v(rxn)"])
    far = v["v(rxp)"] - v["v(rxn)"]
    grid = np.arange(0, t_end, 0.5e-12)

    def far_end_from(cut):
        keep = t <= cut
        deck = lane.far_end_deck(t[keep], v["v(padp)"][keep], v["v(padn)"][keep], agg, t_end, LINK, transfer)
        spice.run(deck, tmp_path / f"far{cut:.3e}", "far")
        t2, v2 = spice.read_wrdata(tmp_path / f"far{cut:.3e}/far.txt", lane.FAR_PROBES)
        return np.interp(grid, t2, v2["v(rxp)"] - v2["v(rxn)"]) - np.interp(grid, t, far)

    late = grid > t_end - 1.2e-9
    assert np.ptp(np.interp(grid[late], t, far)) > 20e-3          # the far end carries data at the end
    assert np.abs(far_end_from(t_end - lane.LINK_DELAY_FLOOR)).max() < 0.1e-3
    # a record cut further back than the link's delay (5.86 ns) shows in the far end before t_end
    assert np.abs(far_end_from(t_end - 6.5e-9)[late]).max() > 5e-3
