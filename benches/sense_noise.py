"""Input noise of the phase-trim sense path: an ngspice .noise run of the averager and the preamplifier in its
amplify phase, loaded by the StrongARM, referred to the pads as the rms a comparator decision sees."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import sense
from txslice import spice

# the decision samples the preamp output: its noise is the output noise over the whole band. The longest trim
# ends ~30 us after auto-zero (~5 kHz): from 1 kHz is conservative, and from 100 Hz adds under 1%. Above
# ~10 GHz the preamp's output noise is gone. 10 points a decade read within 0.01% of 40.
F_START = 1e3
F_STOP = 1e12
POINTS_PER_DECADE = 40
CONVERGED = 5e-3              # the band power on every second point agrees within 0.5%
EDGE_DECADE = {"low": 0.05, "high": 0.01}   # most of the band power a first or last decade may hold
# pad-to-output gain on its plateau: above the gate nodes' leakage corners (~100 Hz), below the averager's pole
# (~10 MHz); the preamp is AC coupled, so this is the gain a settled pad average sees
GAIN_F = 1e5
GAIN_FLAT = 0.01              # the gain a decade either side within 1%
NGSPICE_AGREE = 0.02          # ngspice's own integral of the output noise within 2%
# the charge stored at the end of auto-zero holds each gate node at vb: at DC a 1e12 H choke to vb stands for
# it (6e15 ohm at 1 kHz against a 20 fF coupling cap's 8e9; it resonates with 20 fF at 1.1 Hz), noiseless
HOLD_L = 1e12
GATE_NODES = [f"g{k}{side}" for k in range(1, 5) for side in "pn"]
STAGE_OUTPUTS = [("xs.xpre.o1p", "xs.xpre.o1n"), ("xs.xpre.o2p", "xs.xpre.o2n"), ("xs.xpre.o3p", "xs.xpre.o3n"),
                 ("xs.prep", "xs.pren")]
BALANCE_V = 1e-3              # a stage's outputs at balance: within 1 mV of each other
LEVEL_V = 0.03                # and their mean within 30 mV of vb, the replica's balance level
HELD_V = 1e-4                 # each gate node at vb (held by its choke)
LOW_CONTROLS = ["xs.xpre.a1", "xs.xpre.a2", "xs.xpre.a3", "xs.xpre.a4", "xs.xpre.ain", "xs.xpre.y", "az", "swap"]
HIGH_CONTROLS = ["xs.xpre.x", "en"]
OP_NODES = (["xs.xpre.vb"] + [n for pair in STAGE_OUTPUTS for n in pair] + [f"xs.xpre.{n}" for n in GATE_NODES]
            + LOW_CONTROLS + HIGH_CONTROLS)
# the open auto-zero switches leave near-singular nodes (Warning: singular matrix): gmin stepping can end on a
# wrong solution (a gate node mV off vb); source stepping has not, at any corner. The op check decides; the
# second set (straight to source stepping) runs when the first fails it
OPTION_SETS = (".options gminsteps=0", ".options gminsteps=0 noopiter")
RCAVG = spice.ROOT / "circuits/rcavg.sp"
OUTPUT = "v(xs.prep,xs.pren)"


class SenseNoiseError(ValueError):
    """A noise run whose output is missing or garbled, or whose operating point or integral can't be used."""


class OperatingPointError(SenseNoiseError):
    """The noise deck's operating point is not the amplify phase's."""


@dataclass
class SenseNoise:
    """Pad-referred rms noise of one comparator decision (V) and its parts; and the rms of the preamp noise that
    the end of auto-zero stores, which stands as an offset until the next auto-zero (one before the trim)."""
    total_v: float            # sqrt(averager_v^2 + preamp_v^2): the rms for the model's decisions
    averager_v: float         # the averager's and the pads' resistors: they pass the preamp like signal
    preamp_v: float           # the preamp's own noise, one sample (the decision's)
    az_offset_v: float        # the same noise sampled at the end of auto-zero: an offset for the whole trim
    gain: float               # pad to preamp output, on the plateau at GAIN_F
    output_v: float           # rms at the preamp output (one sample of everything)
    f_start: float
    f_stop: float
    points_per_decade: int
    options: str              # the solver options the run used
    cpu_s: float = 0.0


def averager_resistors(path=RCAVG):
    """Resistor names of the rcavg subcircuit, lower case; a file without the subcircuit or its resistors
    raises."""
    path = Path(path)
    if not path.is_file():
        raise SenseNoiseError(f"missing cell file {path}")
    m = re.search(r"(?ims)^\s*\.subckt\s+rcavg\b.*?$(.*?)^\s*\.ends", path.read_text())
    if not m:
        raise SenseNoiseError(f"{path}: no rcavg subcircuit")
    names = [line.split()[0].lower() for line in m.group(1).splitlines()
             if line.strip() and line.split()[0][0] in "rR"]
    if not names:
        raise SenseNoiseError(f"{path}: rcavg has no resistors")
    return names


def averager_vectors():
    """ngspice's noise contributions (V/rtHz at the output) of the pads' 25 ohm and the averager's resistors."""
    return ["onoise_rpp", "onoise_rpn"] + [f"onoise_r.xs.xavg.{r}" for r in averager_resistors()]


def spectrum_vectors():
    return ["onoise_spectrum", "inoise_spectrum"] + averager_vectors()


def noise_deck(corner, vdd, spectrum_file, options=OPTION_SETS[0], f_start=F_START, f_stop=F_STOP,
               points_per_decade=POINTS_PER_DECADE):
    """The sense path in its amplify phase at DC for a .noise run: en high, az low (released), swap low (crossbar
    straight), the comparator's clock low (precharge: its input pair loads the preamp's outputs), each pin through
    the logic's 200 ohm; the pads at their common mode through 25 ohm with 150 fF, driven differentially by the
    noise run's input source vdm. The control block prints the operating point, writes the output noise density,
    the input-referred density and the averager's contributions against frequency, and prints ngspice's own
    integral of the output noise."""
    if not 0 < f_start < f_stop or int(points_per_decade) != points_per_decade or points_per_decade < 2:
        raise SenseNoiseError("the band needs 0 < f_start < f_stop and at least 2 whole points a decade")
    if frequency_grid(f_start, f_stop, points_per_decade).size % 2 == 0:
        raise SenseNoiseError("the band needs an odd number of points (the convergence check halves it)")
    cm = vdd - sense.V_PPD / 4
    lines = sense.deck_head(corner, "sense path input noise: averager and preamp in the amplify phase")
    # vdm: the pad differential; nothing loads the pads at DC, so on the gain's plateau the pads read vdm
    lines += ["vdm dm 0 dc 0 ac 1",
              f"bpp pp 0 v={cm:.6f}+v(dm)/2", f"rpp pp padp {sense.PAD_R}",
              f"bpn pn 0 v={cm:.6f}-v(dm)/2", f"rpn pn padn {sense.PAD_R}",
              "vaz azs 0 0", f"raz azs az {sense.LOGIC_R}",
              "vck cks 0 0", f"rck cks clk_cmp {sense.LOGIC_R}"]
    lines += [f"lhold_{n} xs.xpre.{n} xs.xpre.vb {HOLD_L:g}" for n in GATE_NODES]
    # no KLU: it breaks .noise in ngspice; the default Sparse solver. The noise line's last 1 keeps every
    # device's contribution at every point (noise1 onoise_<device>), which separates the averager's part
    lines += [options, ".control", "op", "print " + " ".join(f"v({n})" for n in OP_NODES),
              f"noise {OUTPUT} vdm dec {int(points_per_decade)} {f_start:g} {f_stop:g} 1",
              "setplot noise1", spice.wrdata_lines(spectrum_file, spectrum_vectors()).rstrip("\n"),
              "setplot noise2", "print onoise_total", "echo DONE", ".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    if re.search(r"(?im)^\s*\.opt\w*\b.*\bklu\b", deck):
        raise SenseNoiseError("the noise deck would run KLU (from its header?): ngspice's .noise needs Sparse")
    return deck


def frequency_grid(f_start, f_stop, points_per_decade):
    """ngspice's `dec` points from f_start to f_stop."""
    decades = np.log10(f_stop / f_start)
    n = int(round(decades * points_per_decade))
    if abs(n - decades * points_per_decade) > 1e-6:
        raise SenseNoiseError("the band is not a whole number of points")
    return f_start * 10 ** (np.arange(n + 1) / points_per_decade)


def read_spectrum(path, names, freq):
    """{name: column} of a noise1 wrdata file (frequency, then names), checked against the expected frequency
    grid; a missing file, a header that differs, a short, ragged or non-numeric row, a frequency off the grid or
    a negative or non-finite density raises."""
    path = Path(path)
    if not path.is_file():
        raise SenseNoiseError(f"missing noise output {path}")
    with open(path) as f:
        head = f.readline().split()
        if head != ["frequency"] + list(names):
            raise SenseNoiseError(f"{path.name}: columns {head[:4]}... are not frequency then {list(names)[:3]}...")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as exc:
            raise SenseNoiseError(f"garbled noise output {path}: {exc}") from None
    if data.shape != (len(freq), len(head)):
        raise SenseNoiseError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]}, expected {len(freq)} of "
                              f"{len(head)}: a truncated run?")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise SenseNoiseError(f"{path.name}: a density that is negative or not finite")
    if not np.allclose(data[:, 0], freq, rtol=1e-5, atol=0):
        raise SenseNoiseError(f"{path.name}: frequencies off the expected grid")
    return {n: data[:, i + 1] for i, n in enumerate(names)}


def read_log_values(log, names):
    """{name: value} of `name = value` lines in an ngspice log (spice.measures); a missing or non-finite one
    raises."""
    try:
        out = spice.measures(log, names)
    except spice.SpiceError as exc:
        raise SenseNoiseError(f"the noise run's log: {exc}") from None
    bad = [n for n, v in out.items() if not np.isfinite(v)]
    if bad:
        raise SenseNoiseError(f"{bad[0]} is not finite")
    return out


def check_operating_point(nodes, vdd):
    """Raise OperatingPointError unless {node: V} is the amplify phase: controls at their rails (released,
    crossbar straight, en high), every gate node at vb, every stage's outputs balanced near vb."""
    missing = [n for n in OP_NODES if n not in nodes]
    if missing:
        raise OperatingPointError(f"operating point lacks {missing[:3]}")
    bad = [n for n in LOW_CONTROLS if nodes[n] > 0.1 * vdd] + [n for n in HIGH_CONTROLS if nodes[n] < 0.9 * vdd]
    if bad:
        raise OperatingPointError(f"controls not in the amplify phase: {[(n, round(nodes[n], 3)) for n in bad]}")
    vb = nodes["xs.xpre.vb"]
    off = [n for n in GATE_NODES if abs(nodes[f"xs.xpre.{n}"] - vb) > HELD_V]
    if off:
        raise OperatingPointError(f"gate nodes {off} are not at vb {vb:.4f} V: not the stored auto-zero state")
    for p, n in STAGE_OUTPUTS:
        if abs(nodes[p] - nodes[n]) > BALANCE_V or abs(0.5 * (nodes[p] + nodes[n]) - vb) > LEVEL_V:
            raise OperatingPointError(f"{p}/{n} at {nodes[p]:.4f}/{nodes[n]:.4f} V: not balanced near vb "
                                      f"{vb:.4f} V")


def band_power(freq, density_sq, converged=CONVERGED, edge=None):
    """Integral of a power density (V^2/Hz) over the band, V^2: trapezoids in ln f on log-spaced points. Raises
    unless the integral on every second point agrees within `converged`, or if the first or last decade holds
    more than edge['low'] or edge['high'] of it (the band is too narrow)."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(density_sq, dtype=float)
    if f.ndim != 1 or s.shape != f.shape or f.size < 5 or f.size % 2 == 0:
        raise SenseNoiseError("the band needs an odd number (>= 5) of points and one density each")
    if not np.all(np.isfinite(s)) or np.any(s < 0) or not np.all(np.isfinite(f)) or np.any(f <= 0) \
            or np.any(np.diff(f) <= 0):
        raise SenseNoiseError("frequencies must rise from above 0 and densities be finite, not negative")
    x = np.log(f)
    power = float(np.trapezoid(s * f, x))
    if not power > 0:
        raise SenseNoiseError("no noise power in the band")
    coarse = float(np.trapezoid(s[::2] * f[::2], x[::2]))
    if abs(coarse - power) > converged * power:
        raise SenseNoiseError(f"the integral moves {abs(coarse / power - 1):.2%} on every second point: too few "
                              "points a decade")
    edge = EDGE_DECADE if edge is None else edge
    low, high = f <= 10 * f[0], f >= f[-1] / 10
    for name, mask in (("low", low), ("high", high)):
        share = float(np.trapezoid(s[mask] * f[mask], x[mask])) / power
        if share > edge[name]:
            raise SenseNoiseError(f"the {name} decade of the band holds {share:.1%} of the noise power: widen "
                                  "the band")
    return power


def plateau_gain(freq, gain, f_gain=GAIN_F, flat=GAIN_FLAT):
    """|H| at f_gain, checked flat (within `flat`) a decade below and above; a band without them raises."""
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain, dtype=float)
    if not f[0] <= f_gain / 10 or not f_gain * 10 <= f[-1]:
        raise SenseNoiseError(f"the band does not reach a decade either side of {f_gain:g} Hz")
    lf = np.log(f)
    at = [float(np.exp(np.interp(np.log(x), lf, np.log(g)))) for x in (f_gain / 10, f_gain, f_gain * 10)]
    if not at[1] > 0 or max(abs(a / at[1] - 1) for a in at) > flat:
        raise SenseNoiseError(f"pad-to-output gain {at[0]:.4g} / {at[1]:.4g} / {at[2]:.4g} over two decades about "
                              f"{f_gain:g} Hz: not a plateau")
    return at[1]


def decision_noise(freq, total_sq, averager_sq, gain):
    """(total, averager, preamp, auto-zero offset), pad-referred rms V, from the output densities (V^2/Hz) of
    everything and of the averager's part, and the pad-to-output plateau gain. A decision sees the averager's
    noise (it passes the preamp like signal) and one sample of the preamp's own. The preamp's noise is also
    sampled onto the offset-storage caps at the end of auto-zero: an uncorrelated sample of broadband noise of
    the same rms, held until the next auto-zero (one before the trim), so for the trim it is an offset."""
    if not gain > 0 or not np.isfinite(gain):
        raise SenseNoiseError(f"gain {gain!r} must be finite and positive")
    total_sq = np.asarray(total_sq, dtype=float)
    averager_sq = np.asarray(averager_sq, dtype=float)
    if averager_sq.shape != total_sq.shape:
        raise SenseNoiseError("the averager's density does not match the total's")
    preamp_sq = total_sq - averager_sq
    if np.any(preamp_sq < -1e-6 * total_sq):
        raise SenseNoiseError("the averager's part exceeds the total: a contribution read twice?")
    p_total = band_power(freq, total_sq)
    # the band's edges are judged on the total
    p_averager = band_power(freq, averager_sq, edge={"low": 1.0, "high": 1.0}) if np.any(averager_sq > 0) else 0.0
    p_preamp = max(p_total - p_averager, 0.0)
    averager = np.sqrt(p_averager) / gain
    preamp = np.sqrt(p_preamp) / gain
    return float(np.hypot(averager, preamp)), float(averager), float(preamp), float(preamp)


def read_run(workdir, log, spectrum_file, vdd, f_start=F_START, f_stop=F_STOP, points_per_decade=POINTS_PER_DECADE):
    """The run's operating point (checked) and its spectra: ({node: V}, frequencies, total density V^2/Hz,
    averager's density V^2/Hz, |H| pad to output, ngspice's rms at the output)."""
    values = read_log_values(log, [f"v({n})" for n in OP_NODES])
    nodes = {n: values[f"v({n})"] for n in OP_NODES}
    check_operating_point(nodes, vdd)
    ngspice_rms = read_log_values(log, ["onoise_total"])["onoise_total"]
    freq = frequency_grid(f_start, f_stop, points_per_decade)
    cols = read_spectrum(Path(workdir) / spectrum_file, spectrum_vectors(), freq)
    if np.any(cols["inoise_spectrum"] <= 0):
        raise SenseNoiseError("an input-referred density not above zero")
    total_sq = cols["onoise_spectrum"] ** 2
    averager_sq = sum(cols[n] ** 2 for n in averager_vectors())
    return nodes, freq, total_sq, averager_sq, cols["onoise_spectrum"] / cols["inoise_spectrum"], ngspice_rms


def input_noise(corner, workdir, vdd=None):
    """Pad-referred rms noise of a comparator decision at `corner` (nominal devices), as a SenseNoise, from a
    .noise run in workdir; any failed run, garbled output or wrong operating point raises."""
    vdd = sense.corner_vdd(corner) if vdd is None else vdd
    workdir = Path(workdir)
    cpu = spice.cpu_seconds()
    for options in OPTION_SETS:
        (workdir / "noise.dat").unlink(missing_ok=True)      # never read a spectrum this run did not write
        try:
            log = spice.run(noise_deck(corner, vdd, "noise.dat", options), workdir, "noise")
            _, freq, total_sq, averager_sq, gain_curve, ngspice_rms = read_run(workdir, log, "noise.dat", vdd)
            break
        except (spice.SpiceError, OperatingPointError):
            if options == OPTION_SETS[-1]:
                raise
    gain = plateau_gain(freq, gain_curve)
    total, averager, preamp, az_offset = decision_noise(freq, total_sq, averager_sq, gain)
    output = np.sqrt(band_power(freq, total_sq))
    if abs(output / ngspice_rms - 1) > NGSPICE_AGREE:
        raise SenseNoiseError(f"output noise {output:.4g} V rms against ngspice's own {ngspice_rms:.4g}")
    return SenseNoise(total, averager, preamp, az_offset, gain, float(output), F_START, F_STOP, POINTS_PER_DECADE,
                      options, spice.cpu_seconds() - cpu)


def describe(noise):
    """One comment line: how the figure was obtained."""
    return (f"# input noise: .noise of rcavg + azpre (amplify phase, crossbar straight, gate nodes held at vb) + "
            f"the StrongARM's input load, pads through {sense.PAD_R} ohm + {sense.PAD_C * 1e15:g} fF, nominal "
            f"devices; output noise {noise.output_v * 1e3:.1f} mV rms over {noise.f_start:.0e}-{noise.f_stop:.0e} "
            f"Hz ({noise.points_per_decade}/decade) / plateau gain {noise.gain:.1f} pad to preamp output; a "
            f"decision: averager {noise.averager_v * 1e3:.3f} mV and preamp {noise.preamp_v * 1e3:.3f} mV; the "
            f"preamp's sample at the end of auto-zero, {noise.az_offset_v * 1e3:.3f} mV rms, an offset until the "
            f"next auto-zero; {noise.options}; {noise.cpu_s:.1f} CPU-s")


def figures(noise):
    return {"input_noise_mv_rms": noise.total_v * 1e3, "input_noise_averager_mv_rms": noise.averager_v * 1e3,
            "input_noise_preamp_mv_rms": noise.preamp_v * 1e3, "az_noise_offset_mv_rms": noise.az_offset_v * 1e3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/sense_noise" / args.corner)
    try:
        noise = input_noise(args.corner, workdir)
    except (spice.SpiceError, SenseNoiseError) as exc:
        print(f"sense_noise: {exc}", file=sys.stderr)
        return 1
    print(describe(noise))
    for name, value in figures(noise).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
