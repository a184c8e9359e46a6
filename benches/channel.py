"""Channel bench: insertion loss, FEXT, match to the analytic targets, |Zin| and pulse response of the
short and long channel models, from ngspice .ac (linear 10 MHz grid to 30 GHz) and transient runs."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from txslice import channel, measure, spice

LINK_FILE = {"short": spice.ROOT / "channels/link_short.sp", "long": spice.ROOT / "channels/link_long.sp"}
AC_POINTS = 3000             # 10 MHz to 30 GHz in 10 MHz steps
PULSE = channel.Pulse()      # 1 V differential, 50 ps at half height, 20 ps edges
T_STOP = {"short": 4e-9, "long": 12e-9}
F_LOSS = 10e9


def through_deck(name):
    """Trace alone between 50 ohm ends, driven differentially: S21, Zin of both lines, pulse response."""
    amp = PULSE.amplitude / 2
    pulse_p = channel.Pulse(amp, PULSE.start, PULSE.edge, PULSE.flat).spice()
    pulse_n = channel.Pulse(-amp, PULSE.start, PULSE.edge, PULSE.flat).spice()
    return f"""* channel_{name} alone, 50 ohm source and load on each line
.include "{LINK_FILE[name]}"
vsp srcp 0 dc 0 ac {amp:g} {pulse_p}
vsn srcn 0 dc 0 ac {amp:g} 180 {pulse_n}
rsp srcp inp 50
rsn srcn inn 50
xch inp inn outp outn channel_{name}
rlp outp 0 50
rln outn 0 50
.control
ac lin {AC_POINTS} 10meg 30g
let sdd = 2*(v(outp)-v(outn))
let zinp = 50*v(inp)/({amp:g}-v(inp))
let zinn = -50*v(inn)/({amp:g}+v(inn))
{spice.wrdata_lines("ac.txt", ["re(sdd)", "im(sdd)", "re(zinp)", "im(zinp)", "re(zinn)", "im(zinn)"])}
tran 0.5p {T_STOP[name]:.3e} 0 0.5p
let vout = v(outp)-v(outn)
{spice.wrdata_lines("tran.txt", ["vout"])}
echo DONE
.endc
.end
"""


def fext_deck(name, aggressor):
    """link_{name} with aggressor k driven differentially and every other port in 50 ohm."""
    return channel.fext_deck(LINK_FILE[name], aggressor, f"lin {AC_POINTS} 10meg 30g", ["re(fext)", "im(fext)"])


def through(name, workdir):
    folder = workdir / f"through_{name}"
    spice.run(through_deck(name), folder, "through")
    freq, ac = channel.read_ac(folder / "ac.txt", ["sdd", "zinp", "zinn"])
    t, tran = spice.read_wrdata(folder / "tran.txt", ["vout"])
    target = channel.TARGETS[name]
    t_ref, v_ref = channel.target_pulse(target, PULSE, T_STOP[name])
    centre = PULSE.start + PULSE.edge + PULSE.flat / 2
    return freq, ac["sdd"], {
        f"{name}_loss_db": measure.loss_db_at(freq, ac["sdd"], F_LOSS),
        f"{name}_zin_dev_pct": max(channel.zin_deviation_pct(freq, ac["zinp"]),
                                   channel.zin_deviation_pct(freq, ac["zinn"])),
        f"{name}_target_mag_err_db": channel.magnitude_error_db(freq, ac["sdd"], target),
        f"{name}_target_gd_err_ps": channel.group_delay_error_ps(freq, ac["sdd"], target),
        f"{name}_pulse_err_pct": channel.pulse_error_pct(t, tran["vout"], t_ref, v_ref),
        f"{name}_delay_ns": (channel.pulse_peak_time(t, tran["vout"]) - centre) * 1e9,
    }


def read_fext(folder):
    """Frequency, complex FEXT and its dB at 10 GHz from the ac.txt in folder; missing or garbled raises."""
    freq, ac = channel.read_ac(Path(folder) / "ac.txt", ["fext"])
    return freq, ac["fext"], -measure.loss_db_at(freq, ac["fext"], F_LOSS)


def fext(name, aggressor, workdir):
    folder = workdir / f"fext_{name}{aggressor}"
    spice.run(fext_deck(name, aggressor), folder, "fext")
    return read_fext(folder)


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.0, 4.5), dpi=100)
    colours = {"short": "tab:blue", "long": "tab:red"}
    styles = {"channel": "-", "1": "-", "2": "--"}
    for label, (freq, s) in curves.items():
        ax.plot(freq / 1e9, 20 * np.log10(np.abs(s)), lw=1.2 if "channel" in label else 0.5,
                color=colours[label.split()[0]], ls=styles[label.split()[-1]], label=label)
    ax.axvline(F_LOSS / 1e9, color="k", lw=0.6, ls=":")
    ax.set_xlim(0, 30)
    ax.set_ylim(-60, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    from txslice.plots import run_label
    ax.set_title("Channel models: trace alone (50 ohm ends) and FEXT into each link's far end\n"
                 f"channel bench (RLGC ladders in ngspice .ac), {run_label()}", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description="channel models' loss, FEXT and target checks")
    ap.add_argument("--plot", action="store_true", help="write the loss plot into doc/plots/ (else into the run folder)")
    args = ap.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/channel")
    start = time.monotonic()
    figures, curves = {}, {}
    try:
        for name in ("short", "long"):
            freq, s21, found = through(name, workdir)
            figures.update(found)
            curves[f"{name} channel"] = (freq, s21)
        found = {"short": {}, "long": {}}
        for name in found:
            for k in (1, 2):
                freq, s21, found[name][k] = fext(name, k, workdir)
                curves[f"{name} FEXT, aggressor {k}"] = (freq, s21)
    except (spice.SpiceError, channel.ChannelError, measure.MeasureError) as exc:
        print(f"channel bench failed: {exc}", file=sys.stderr)
        return 1
    # the long channel's figures keep their first names
    figures["fext_strongest_db"] = max(found["long"].values())
    figures["fext_weakest_db"] = min(found["long"].values())
    figures["fext_short_strongest_db"] = max(found["short"].values())
    figures["fext_short_weakest_db"] = min(found["short"].values())
    order = ["short_loss_db", "long_loss_db", "fext_strongest_db", "fext_weakest_db",
             "fext_short_strongest_db", "fext_short_weakest_db",
             "short_zin_dev_pct", "long_zin_dev_pct", "short_target_mag_err_db", "long_target_mag_err_db",
             "short_target_gd_err_ps", "long_target_gd_err_ps", "short_pulse_err_pct", "long_pulse_err_pct",
             "long_delay_ns"]
    for key in order:
        print(f"{key} = {figures[key]:.5g}")
    plot(curves, (spice.ROOT / "doc/plots" if args.plot else workdir) / "channel_loss.png")
    print(f"channel bench: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
