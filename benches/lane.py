"""Lane bench: the transmitter slice in transistors sends PRBS words through its pads and the long channel,
with both crosstalk aggressors, into a 50 ohm far end (read from a second run, of the link alone, driven by the
slice run's pad record); bits compared, eye, energy per bit. Its termination code is the one the logic's
calibration finds at the corner, its tap codes those the RTL settles on for the long channel on this corner's
model (built here from the corner's block simulations at that code), and the model's eye on the same bits is
compared with the transistors'. The aggressors are copies of the slice at the corner, launched from that model
(its edges, calibrated termination and trained codes) as Thevenin sources at the breakout."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import corner_run, sense_noise, termcal_run, trim as trim_bench
from ibis import standard_flow
from model import cdr
from model import corner as corner_model
from txslice import aggressor, measure, spice, stimulus
from txslice.slice import (BIT_RATE, IREF, IREF_NETS, SLICE_HIGH_TIE, TAPS, UI, WORD, reset_lines, slice_code_ties,
                           slice_mode_pins, slice_term_pins, trim_ties)

# Every bench edge (phases, words) is 20 ps (0-100%) and centred on a multiple of 50 ps. The sources are B
# sources with pwl(time): a V source's PWL or pulse corner is a breakpoint, which restarts the step small.
CLOCK_EDGE = 20e-12          # bench phase edges, fed through 50 ohm
DATA_EDGE = 20e-12           # bench word-source edges, fed through 100 ohm
WORD_OFFSET = 100e-12        # word changes land midway between ph0 edges, so one load per word takes it clean
START = 100e-12              # first ph0 rising edge
CHANNEL_DELAY_BOUND = 6.5e-9 # above the long link's 5.86 ns pulse-peak delay (dev/tap_codes.py)
# bits are counted as simulated from START + PIPELINE_BOUND: bit 0 reaches the pad 0.51-0.56 ns after START at
# every corner (div5 settled and word to pad, pad_bit0_ns); a later bit 0 fails the bench
PIPELINE_BOUND = 1.0e-9
ISI_SETTLE = 2e-9            # channel tail from the bits before the first compared one
# maximum step of the link run (measured on the whole lane in one run): at tt 1.2 ps kept 0 errors over 448 bits
# and moved the eye by -0.35 mV against 1 ps, with 14% fewer time points; 1.5 ps moved it by -1.21 mV (-1.31 mV
# with B sources), 2 ps by -4.2 mV, gear at 1.2 ps by -6.1 mV (doc/design_notes.rst)
MAX_STEP = 1.2e-12
# the slice's run ends once the last compared bit has left the pads: the far end up to t_stop depends on the pads
# only up to t_stop less the link's delay, so a run of the link alone, its pads driven by the slice run's pad
# waveforms, carries the far end on (the same network and sources beyond the pads: the same far end, to
# interpolation of the pad record). The bound is below the link's first arrival, which lies between 5.7 and 5.8 ns
# (a record cut 5.7 ns before the end moved the far end by 0.01 uV, 5.8 ns by 126 uV: tests/test_lane_split.py)
LINK_DELAY_FLOOR = 5.5e-9
# maximum step of the slice run: the step's eye loss above is the link's (trapezoidal dispersion of its ladder),
# which the link run keeps at MAX_STEP; against 1.2 ps on the same link run (3 ns trial at tt) the slice at 2 ps
# moved the far end by at most 0.50 mV with 30% fewer Newton iterations, at 2.4 ps by 0.84 mV with 40% fewer
# (doc/design_notes.rst: the lane's eye at both)
SLICE_MAX_STEP = 2.4e-12

AGGRESSOR_START = START + 2 * UI   # the aggressors' bit 0 crosses their near-end pads here
SLICE_CELLS = ["tx_slice", "clkbuf"]


def slice_netlist(codes, trim, term_code):
    """The transmitter slice (circuits/tx_slice.sp) at static tap, trim and termination codes, its sense path off as
    in mission (sense_en, sense_az, sense_swap and cmp_clk low), the termination's calibration off (the replica's
    legs off, tcal_en low) with the external precision resistor on zq, and a clock buffer on clk_word for the
    logic's clock input."""
    words = " ".join(f"w{j}" for j in range(20))
    phases = "ck0 ck1 ck2 ck3"
    codes_text = slice_code_ties(codes)       # raises for a code that does not fit
    return ("* transmitter slice\n"
            f"xslice vdd vss {words} clk_word {phases} {trim_ties(trim)} {codes_text} {IREF_NETS} padp padn "
            f"vss vss vss vss cmp_out {slice_term_pins(term_code)} {slice_mode_pins()} tx_slice\n"
            f"v{SLICE_HIGH_TIE} {SLICE_HIGH_TIE} vdd 0   ; the high tie of the slice's pins past its 99th node\n"
            f"rzq zq 0 {termcal_run.EXT_R:g}   ; the board's precision resistor on zq\n"
            "xlogic_clk clk_word clk_word_b vdd vss clkbuf nf=2   ; stands in for the logic's clock input\n")


def bench_netlist(words, agg_sources, t_stop, agg_transfer):
    vdd = spice.corner_value("vdd")
    lines = ["* bench sources",
             "vsupply vdd 0 {vdd}",
             "vgnd vss 0 0              ; slice ground return: energy is vdd times this current"]
    # phases: 5 GHz squares through 50 ohm; clkpre and the flip-flop clock buffers share each one
    for k in range(4):
        delay = START + k * UI - CLOCK_EDGE / 2
        pts = stimulus.clock_points(0.0, vdd, delay, CLOCK_EDGE, 4 * UI, t_stop)
        lines.append(f"bph{k} phsrc{k} 0 {stimulus.source_pwl(pts)}")
        lines.append(f"rph{k} phsrc{k} ck{k} 50")
    # words: bit j of every word from its own source with 100 ohm output impedance
    word_bits = np.asarray(words)
    for j in range(20):
        pts = stimulus.pwl_points(word_bits[:, j] * vdd, START + WORD_OFFSET, WORD, DATA_EDGE)
        lines.append(f"bw{j} wsrc{j} 0 {stimulus.source_pwl(pts)}")
        lines.append(f"rw{j} wsrc{j} w{j} 100")
    for tap in TAPS:
        lines.append(f"iref_{tap} vdd iref_{tap} {IREF}")
    lines += reset_lines(vdd)   # the serializer starts cleared, released before the first phase edge
    return "\n".join(lines) + "\n" + link_netlist(agg_sources, t_stop, agg_transfer)


def aggressor_sources(link_model, codes, agg_bits, r_pad, vdd):
    """Near-end sources of the aggressors, copies of this slice at the corner: for each, its bits' pad waveform
    from the corner's model at these codes (its edges, DC compression included) into its calibrated pads (r_pad
    ohm), as a Thevenin source behind r_pad per line, bit 0 crossing its pads at AGGRESSOR_START. Returns
    [(p, n)] of (time, value) samples on the model's grid from time 0 (before it, the idle line's level)."""
    i_total = sum(link_model.currents(codes).values())
    shift = AGGRESSOR_START - link_model.pad_latency_s     # near_waveform's time 0 is the UI start at the gates
    out = []
    for bits in agg_bits:
        t, x = corner_model.near_waveform(link_model, codes, bits)
        v_p, v_n = aggressor.pad_sources(x, corner_model.DT, r_pad, i_total, vdd, corner_model.PAD_C,
                                         corner_model.LINE_R)
        t = t + shift
        if not t[0] <= 0 < t[-1]:
            raise aggressor.AggressorError(f"aggressor waveform from {t[0]:g} to {t[-1]:g} s does not cover the "
                                           "run from time 0")
        keep = t >= 0
        out.append((np.column_stack((t[keep], v_p[keep])), np.column_stack((t[keep], v_n[keep]))))
    return out


def link_netlist(agg_sources, t_stop, agg_transfer):
    """Everything beyond the pads: the victim's link, its 50 ohm far end and both aggressors' sources
    (aggressor_sources, carried to the breakout by agg_transfer, the line's from their source resistance)."""
    vdd = spice.corner_value("vdd")
    lines = ["* link and aggressors",
             "vfar vfar 0 {vdd}         ; far-end termination supply"]
    # the victim's pads, channel and far-end breakout; the aggressors enter the breakout at a{k}c{p,n}
    lines.append("xlink padp padn rxp rxn a1cp a1cn a2cp a2cn vfar link_long_victim")
    lines.append("rfarp rxp vfar 50")
    lines.append("rfarn rxn vfar 50")
    # aggressors: independent PRBS from copies of this slice, each line carried through its own pad and
    # line_long to the breakout by the line's linear transfer (txslice/aggressor.py): there it is twice the
    # incident wave behind the T line's 50 ohm
    for a, sides in enumerate(agg_sources, start=1):
        for side, pts in zip(("p", "n"), sides):
            far = aggressor.thevenin_points(pts, t_stop, vdd, agg_transfer)
            lines.append(f"bagg{a}{side} agg{a}{side}s 0 {stimulus.source_pwl(far)}")
            lines.append(f"ragg{a}{side} agg{a}{side}s a{a}c{side} {aggressor.Z0:g}")
    return "\n".join(lines) + "\n"


PROBES = ["v(rxp)", "v(rxn)", "v(padp)", "v(padn)", "i(vgnd)"]
SLICE_PROBES = ["v(padp)", "v(padn)", "i(vgnd)"]
FAR_PROBES = ["v(rxp)", "v(rxn)"]


def control(t_run, probes, output, digits=7, max_step=MAX_STEP):
    return (
        # KLU: about 30% faster than Sparse on this netlist; rshunt: 1 Gohm from every node to ground gives the
        # muxes' and DACs' floating off-state nodes a DC path (the clamped mux's operating point at fast failed
        # without it, as the driver and trim decks did)
        ".option klu rshunt=1e9\n"
        # at tt against the default tolerances: same errors, eye +0.01 mV, 9% fewer Newton iterations
        ".option reltol=3e-3 vntol=1e-5\n"
        ".control\n"
        "save " + " ".join(probes) + "\n"   # only the probes: all node vectors of 35 ns take ~2.5 GB
        f"tran 0.5p {t_run:.4e} 0 {max_step:.3e}\n"
        "rusage all\n"   # time points, rejected steps, Newton iterations and solver time into the log
        + spice.wrdata_lines(output, probes, digits)
        + "echo DONE\n.endc\n")


def deck(words, agg_sources, t_stop, cells_text, slice_text, agg_transfer, t_run=None, probes=PROBES,
         max_step=MAX_STEP):
    """The whole lane; run to t_run (t_stop unless given) with every source defined to t_stop."""
    t_run = t_stop if t_run is None else t_run
    return ("* lane: transmitter slice, long channel, both aggressors\n" + spice.header() + cells_text
            + slice_text + bench_netlist(words, agg_sources, t_stop, agg_transfer)
            + control(t_run, probes, "lane.txt", 12, max_step) + ".end\n")   # 12 digits: the link run's pad times


def pad_source(name, node, t, v):
    """B source holding node at the recorded waveform (t, v), held at its last value past the record. Times
    carry 13 digits, so no two of a run's steps print alike; a record whose times do not rise raises."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or t[0] != 0:
        raise measure.MeasureError(f"{node}: a pad record needs finite values from time 0")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError(f"{node}: pad record times do not rise")
    pairs = ", ".join(f"{a:.12e}, {b:.9e}" for a, b in zip(t, v))
    return f"{name} {node} 0 v=pwl(time, {pairs}, {t[-1] + 1.0:.12e}, {v[-1]:.9e})"


def far_end_deck(t_pad, v_padp, v_padn, agg_sources, t_stop, link_file, agg_transfer):
    """The link alone from the slice run's pad waveforms to t_stop: the victim's far end with both aggressors."""
    text = ("* lane far end: the long channel from the slice run's pads, both aggressors\n" + spice.header()
            + f'.include "{link_file}"\n'
            + pad_source("bpadp", "padp", t_pad, v_padp) + "\n" + pad_source("bpadn", "padn", t_pad, v_padn) + "\n"
            + link_netlist(agg_sources, t_stop, agg_transfer))
    return text + control(t_stop, FAR_PROBES, "far.txt") + ".end\n"


LOCK_PHASES = 64              # the bang-bang lock's eye is read on a 1/64 UI grid


def analyse(t, vdiff, i_gnd, sent, t_compare, vdd, t_energy, t_supply=None):
    """Decisions at the best phase, latency, errors, eye and energy from the far-end waveform; i_gnd on
    t_supply where given (the slice run's record), else on t, its energy from t_energy to the record's end; and
    the eye at a bang-bang CDR's lock on it (lock_phase, UI from t_compare; lock_eye; None on a closed eye)."""
    n_dec = int((t[-1] - t_compare) / UI) - 2
    best = None
    for phase in np.linspace(0, 1, 20, endpoint=False):
        decided = (measure.ui_levels(t, vdiff, t_compare, UI, n_dec, phase) > 0).astype(int)
        # decided[k] answers sent[k + latency]
        latency, errors, compared = measure.align(decided, sent, len(sent) - 400, min_compared=400)
        if best is None or errors < best[1]:
            best = (latency, errors, compared, phase)
    latency, errors, compared, phase = best
    expected = sent[latency:latency + compared]
    eye = measure.eye(t, vdiff, t_compare, UI, expected)
    # beside the best phase: where a receiver's bang-bang CDR would sample this waveform, on the 1/64 UI grid
    # (a closed eye, the bench's failure, has no lock to read)
    lock, at_lock = None, None
    if eye["height"] > 0:
        lock = cdr.waveform_lock(t, vdiff, t_compare, UI, expected, eye["best_phase"])
        at_lock = measure.eye(t, vdiff, t_compare, UI, expected, phases=LOCK_PHASES + 1,
                              at_phase=(round(lock * LOCK_PHASES) % LOCK_PHASES) / LOCK_PHASES)
    t_supply = t if t_supply is None else t_supply
    energy = measure.energy_pj_per_bit(t_supply, i_gnd, vdd, BIT_RATE, t_energy, t_supply[-1])
    return dict(latency=latency, errors=errors, compared=compared, phase=phase, eye=eye, energy=energy,
                lock_phase=lock, lock_eye=at_lock)


def pad_bit0(t, vpad, sent):
    """Start of bit 0's UI at the pads; pad UIs that disagree with the bits sent, or a bit 0 later than the
    pipeline bound (bits counted as simulated that were not), raise."""
    t_bit0, pad_errors, _ = measure.launch_time(t, vpad, sent, START + PIPELINE_BOUND + ISI_SETTLE, UI,
                                                len(sent) - 200)
    if pad_errors:
        raise measure.MeasureError(f"{pad_errors} pad UIs disagree with the bits sent")
    if t_bit0 > START + PIPELINE_BOUND:
        raise measure.MeasureError(f"bit 0 reaches the pad at {t_bit0 * 1e9:.3f} ns, after the pipeline bound: "
                                   f"fewer bits were simulated than counted")
    return t_bit0


def model_comparison(link_model, codes, t_bit0, sent, agg_bits, res):
    """The model's far-end eye on the bits the lane compared, with its aggressor sequences and alignment:
    the aggressors' bit 0 crossing at their pads (AGGRESSOR_START) is placed against the victim's (t_bit0)."""
    delay_ui = (AGGRESSOR_START - t_bit0) / UI
    # the model launches an aggressor after the victim's bit 0: drop the aggressor bits sent before it
    dropped = max(0, int(np.ceil(-delay_ui - 1e-9)))
    shifted = [bits[dropped:] for bits in agg_bits]
    found = corner_model.eye_on_bits(link_model, codes, sent, shifted, delay_ui + dropped,
                                     res["latency"], res["compared"], channel="long")
    return found


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default=None)
    # 490: 620 bits simulated (channel delay included), 448 compared
    ap.add_argument("--bits", type=int, default=490, help="bit times simulated after the channel delay")
    ap.add_argument("--plot", action="store_true", help="write the eye into doc/plots/ (else into the run folder)")
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/lane" / corner)
    vdd = spice.corner_value("vdd")
    start = time.monotonic()

    # the termination code the logic's calibration finds at this corner, then the tap codes the logic settles on
    # for the long channel and the trim codes its trim loop settles on for the phases, on this corner's model at
    # that code (benches share no results): the trim's sense model from the calibration patterns' own pad averages
    # in a transistor run of the output path
    term = termcal_run.calibrated(workdir / "termcal")
    codes, link_model, blocks_result = corner_run.long_channel_training(workdir / "model", term)
    patterns = trim_bench.nominal_patterns(corner, vdd, corner_run.trim_tables(blocks_result),
                                           workdir / "model" / "patterns", term["code"])
    # the loop's comparator noise from the sense path's own .noise run at this corner
    trim_noise = sense_noise.input_noise(corner, workdir / "model" / "noise", vdd)
    trim, trim_outcome, _ = corner_run.train_trim(blocks_result, workdir / "model" / "trim", patterns, trim_noise)
    cpu_model = spice.cpu_seconds()
    t_compare = START + PIPELINE_BOUND + CHANNEL_DELAY_BOUND + ISI_SETTLE
    t_stop = START + PIPELINE_BOUND + CHANNEL_DELAY_BOUND + args.bits * UI
    n_words = int(np.ceil(t_stop / WORD)) + 1
    sent = measure.prbs(15, n_words * 20, seed=0x1d3)
    words = sent.reshape(n_words, 20)
    agg_bits = [measure.prbs(15, int(t_stop / UI) + 8, seed=0x5a5),
                measure.prbs(31, int(t_stop / UI) + 8, seed=0x2b7c1)]
    link_file = spice.ROOT / "channels/link_long.sp"
    # the neighbouring lanes: this slice at the corner, its calibrated pads and trained codes
    agg_sources = aggressor_sources(link_model, codes, agg_bits, term["r_pad"], vdd)
    agg_transfer = aggressor.on_record(*aggressor.line_transfer(link_file, workdir / "aggressor",
                                                                r_source=term["r_pad"]))
    cells_text = spice.cells(SLICE_CELLS) + f'.include "{link_file}"\n'
    t_slice = t_stop - LINK_DELAY_FLOOR
    text = deck(words, agg_sources, t_stop, cells_text, slice_netlist(codes, trim, term["code"]), agg_transfer,
                t_run=t_slice, probes=SLICE_PROBES, max_step=SLICE_MAX_STEP)
    spice.run(text, workdir, "lane", timeout=3 * 3600)
    t_pad, v = spice.read_wrdata(workdir / "lane.txt", SLICE_PROBES)
    if t_pad[-1] < t_slice * (1 - 1e-6):
        raise measure.MeasureError(f"the slice run ends at {t_pad[-1] * 1e9:.3f} ns, short of {t_slice * 1e9:.3f}")
    vpad = v["v(padp)"] - v["v(padn)"]
    i_gnd = v["i(vgnd)"]      # current into vgnd's + node: all the slice returns to ground
    spice.run(far_end_deck(t_pad, v["v(padp)"], v["v(padn)"], agg_sources, t_stop, link_file, agg_transfer),
              workdir, "far", timeout=3600)
    t, far = spice.read_wrdata(workdir / "far.txt", FAR_PROBES)
    vdiff = far["v(rxp)"] - far["v(rxn)"]
    res = analyse(t, vdiff, i_gnd, sent, t_compare, vdd, START + PIPELINE_BOUND, t_supply=t_pad)
    bits_simulated = int((t[-1] - START - PIPELINE_BOUND) / UI)
    t_bit0 = pad_bit0(t_pad, vpad, sent)
    model_eye = model_comparison(link_model, codes, t_bit0, sent, agg_bits, res)
    # the shipped IBIS-AMI kit in an emulated standard flow at these codes against this run's own pads
    ami = standard_flow.lane_figures(corner, codes, t_pad, v["v(padp)"], v["v(padn)"], sent, t_bit0,
                                     workdir / "ami", link_file, vdd)
    height = res["eye"]["height"]
    if height <= 0:
        raise measure.MeasureError(f"the transistor eye is closed ({height * 1e3:.1f} mV): no agreement to take")
    print(f"bit_errors = {res['errors']}")
    print(f"bits_compared = {res['compared']}")
    print(f"bits_simulated = {bits_simulated}")
    print(f"latency_ui = {res['latency']}")
    print(f"sample_phase_ui = {res['phase']:.3f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {res['eye']['width_ui']:.3f}")
    print(f"bang_bang_phase_ui = {res['lock_phase'] % 1:.3f}")
    print(f"eye_height_bang_bang_mv = {res['lock_eye']['height'] * 1e3:.2f}")
    print(f"eye_best_phase_ui = {res['eye']['best_phase']:.3f}")
    print(f"energy_pj_per_bit = {res['energy']:.4f}")
    print(f"model_eye_height_mv = {model_eye['height_v'] * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_eye['width_ui']:.3f}")
    print(f"model_eye_width_1e12_ui = {model_eye['width_1e12_ui']:.3f}")   # estimate: 1 mV, 0.5 ps rms assumed
    print(f"model_agreement_pct = {100 * abs(model_eye['height_v'] - height) / height:.2f}")
    print(f"pad_bit0_ns = {t_bit0 * 1e9:.4f}")
    for name, value in ami.items():
        print(f"{name} = {value:.4f}")
    for tap in TAPS:
        print(f"code_{tap} = {codes[tap]}")
    for k in range(4):
        print(f"trim_code_ph{k} = {trim[k]}")
    print(f"trim_words = {trim_outcome['words']}")
    for name, value in term["figures"].items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    from txslice import plots
    folder = spice.ROOT / "doc/plots" if args.plot else workdir
    plots.eye(t, vdiff, t_compare, UI, res, folder / f"eye_long_{corner}.png",
              f"far-end eye, long channel, both aggressors at one launch alignment (bit 0 at 0.2 ns, not the worst), "
              f"{corner},\ntransistors (schematic), codes from the logic; "
              f"lane bench, {bits_simulated} bits simulated, {plots.run_label()}")
    print(f"lane bench: {time.monotonic() - start:.0f} s wall, {spice.cpu_seconds():.0f} CPU-s "
          f"({cpu_model:.0f} to the model and its training)", file=sys.stderr)


if __name__ == "__main__":
    main()
