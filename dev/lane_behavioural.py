"""Development deck of the lane: the slice and its aggressor copies replaced by behavioural FIR sources, to close
the bench (channel, aggressors, far end, latency search, eye, energy) before the transistor blocks go in."""
import argparse

import numpy as np

from benches import lane
from txslice import aggressor, measure, spice, stimulus
from txslice.slice import LSB, TAPS

LATENCY = 1.3e-9   # stands in for the slice's pipeline
# tap codes from the long channel's pulse response (dev/tap_codes.py)
HAND_CODES = {"pre": 10, "main": 60, "post1": 29, "post2": 2}


def behavioural_slice(sent, codes):
    """FIR currents drawn from the pads by ideal sources, 50 ohm pad terminations: no transistors."""
    taps = tuple(codes[t] * LSB[t] for t in TAPS)
    i_p, i_n = stimulus.fir_current(sent, taps, 0, lane.UI, 0)
    t0 = lane.START + LATENCY
    lines = ["* behavioural transmitter"]
    for side, cur in (("p", i_p), ("n", i_n)):
        pts = stimulus.pwl_points(cur, t0, lane.UI, lane.DATA_EDGE)
        lines.append(f"itx{side} pad{side} vss {stimulus.pwl(pts)}")
    lines += ["rtermp padp vdd 50", "rtermn padn vdd 50"]
    lines += [f"riref_{tap} iref_{tap} vss 1k" for tap in lane.TAPS]  # the bench references need a sink
    return "\n".join(lines) + "\n"


def ideal_aggressors(agg_bits, codes, vdd):
    """Near-end sources of ideal aggressors for lane.link_netlist: the FIR current at ideal LSB weights times
    50 ohm from vdd, 20 ps linear edges, behind 50 ohm (the line transfer's default), bit 0's boundary at
    lane.AGGRESSOR_START."""
    taps = tuple(codes[t] * LSB[t] for t in TAPS)
    out = []
    for bits in agg_bits:
        currents = stimulus.fir_current(bits, taps, 0, lane.UI, 0)
        out.append(tuple(stimulus.pwl_points(vdd - aggressor.Z0 * cur, lane.AGGRESSOR_START, lane.UI,
                                             lane.DATA_EDGE) for cur in currents))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--bits", type=int, default=640)
    ap.add_argument("--plot", action="store_true")
    args = ap.parse_args()
    workdir = spice.ROOT / "build/lane_behavioural"
    vdd = spice.corner_value("vdd")
    t_compare = lane.START + lane.PIPELINE_BOUND + lane.CHANNEL_DELAY_BOUND + lane.ISI_SETTLE
    t_stop = lane.START + lane.PIPELINE_BOUND + lane.CHANNEL_DELAY_BOUND + args.bits * lane.UI
    n_words = int(np.ceil(t_stop / lane.WORD)) + 1
    sent = measure.prbs(15, n_words * 20, seed=0x1d3)
    words = sent.reshape(n_words, 20)
    agg_bits = [measure.prbs(15, int(t_stop / lane.UI) + 8, seed=0x5a5),
                measure.prbs(31, int(t_stop / lane.UI) + 8, seed=0x2b7c1)]
    link_file = spice.ROOT / "channels/link_long.sp"
    agg_transfer = aggressor.on_record(*aggressor.line_transfer(link_file, workdir / "aggressor"))
    cells = f'.include "{link_file}"\n'
    text = lane.deck(words, ideal_aggressors(agg_bits, HAND_CODES, vdd), t_stop, cells,
                     behavioural_slice(sent, HAND_CODES), agg_transfer)
    spice.run(text, workdir, "lane", timeout=3600)
    t, v = spice.read_wrdata(workdir / "lane.txt", lane.PROBES)
    vdiff = v["v(rxp)"] - v["v(rxn)"]
    res = lane.analyse(t, vdiff, v["i(vgnd)"], sent, t_compare, vdd, lane.START + lane.PIPELINE_BOUND)
    for key in ("errors", "compared", "latency", "phase", "energy"):
        print(f"{key} = {res[key]}")
    print(f"eye_height_mv = {res['eye']['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {res['eye']['width_ui']:.3f}")
    if args.plot:
        from txslice import plots
        plots.eye(t, vdiff, t_compare, lane.UI, res, workdir / "eye.png", "behavioural transmitter (development deck)")


if __name__ == "__main__":
    main()
