"""Channel responses for the link model: far-end differential volts per amp of link_short, link_long and each
link_long aggressor for a one-UI differential pulse of tap current, every UI/16, in an npz. Each is one .ac
of the network (benches/blocks.py) and an inverse FFT of the pulse's spectrum times it (model/corner.py)."""
import argparse
from concurrent.futures import ThreadPoolExecutor
import resource
import sys
from pathlib import Path

import numpy as np

from benches import blocks
from model import corner
from txslice import spice, stimulus

UI = 50e-12                  # s
DT = UI / 16                 # s, sample spacing of the stored responses
EDGE = 22e-12                # s, 0-100% ramp: about the slice's 10-90% output edge
T_PULSE = 0.25e-9            # s, start of the pulse's UI
I_PULSE = 1e-3               # A of tap current in the reference transient; responses are stored per amp
R_DRIVER = 50.0              # ohm per line, the current-mode driver's own termination
T_STOP = {"short": 6e-9, "long": 16e-9}   # s: pulse peak plus at least 4.5 ns of tail (90 UI)
# reference transient (tests only): 0.25 ps, as blocks.link_transient_deck; at 1 ps the trapezoidal rule's
# phase error on the short ladder is about 1% of the peak
REF_STEP = 0.25e-12          # s

# The driver stand-in is an ideal Norton source (50 ohm, 22 ps linear edges): it omits the slice's own
# edges, slot-to-slot timing and the output stage's nonlinearity, which the corner model takes from the
# transistor benches (model/corner.py).

DECIMATE = int(round(DT / corner.DT))        # the FFT grid is UI/64
START_BIN = int(round(T_PULSE / corner.DT))  # the pulse starts at record bin 0
if DECIMATE * corner.DT != DT or not np.isclose(START_BIN * corner.DT, T_PULSE):
    raise RuntimeError("the stored grid and the pulse start must sit on model/corner.py's FFT grid")


def pulse_from_ac(z_ac, t_stop):
    """Far-end volts per amp on the DT grid from 0 to t_stop, the pulse's UI starting at T_PULSE, from an .ac
    transimpedance on blocks.ac_frequencies(). Times before the pulse wrap to the 40 ns record's end."""
    record = np.fft.irfft(corner.rect_pulse_spectrum(EDGE) * corner.spectrum_on_grid(z_ac), corner.N_RECORD)
    n = int(round(t_stop / DT)) + 1
    if (n - 1) * DECIMATE - START_BIN >= corner.N_RECORD:
        raise corner.ModelError(f"{t_stop:.3g} s runs past the {corner.N_RECORD * corner.DT:.3g} s record")
    return record[(np.arange(n) * DECIMATE - START_BIN) % corner.N_RECORD]


def read_transfer(workdir):
    """The .ac transimpedance written in workdir; a missing or garbled file raises SpiceError."""
    try:
        return blocks.read_link_ac(workdir)
    except blocks.BlockError as exc:
        raise spice.SpiceError(str(exc)) from exc


def ac_response(network, workdir, t_stop):
    """One network's pulse response (pulse_from_ac) from its .ac; every near end on R_DRIVER."""
    spice.run(blocks.link_ac_deck(network, r_near=R_DRIVER), workdir, "ac")
    return pulse_from_ac(read_transfer(workdir), t_stop)


def short_victim(workdir):
    """link_short, victim driven, every other near end 50 ohm: far-end volts per amp of tap current (through
    the breakout)."""
    return ac_response("short_victim", workdir, T_STOP["short"])


def long_victim(workdir):
    """link_long, victim driven, every other near end 50 ohm: far-end volts per amp of tap current."""
    return ac_response("long_victim", workdir, T_STOP["long"])


def long_aggressor(workdir, k):
    """link_long, aggressor k (1 or 2) driven, victim quiet: the victim's far-end volts per amp (FEXT)."""
    if k not in (1, 2):
        raise ValueError(f"aggressor must be 1 or 2, got {k!r}")
    return ac_response(f"long_aggressor{k}", workdir, T_STOP["long"])


# ---- reference: the same pulse as a transient, Thevenin 50 ohm drivers ----------------------------------


def _pulse_sources(name_p, name_n, node_p, node_n):
    """Thevenin pair of a one-UI differential pulse of I_PULSE of tap current: each line steps by I/2."""
    points = stimulus.pwl_points(np.array([0, 1, 0, 0]), T_PULSE - UI, UI, EDGE)
    v_line = 0.5 * I_PULSE * R_DRIVER
    src_p = stimulus.pwl([(t, v_line * v) for t, v in points])
    src_n = stimulus.pwl([(t, -v_line * v) for t, v in points])
    return (f"v{name_p} {name_p} 0 {src_p}\nv{name_n} {name_n} 0 {src_n}\n"
            f"r{name_p} {name_p} {node_p} {R_DRIVER}\nr{name_n} {name_n} {node_n} {R_DRIVER}\n")


# network: (link, driven near-end port pair), named as the .ac paths of benches/blocks.py
NEAR_ENDS = {"victim": ("txp", "txn"), "aggressor1": ("a1p", "a1n"), "aggressor2": ("a2p", "a2n")}
TRANSIENT_NETWORKS = {f"{link}_{path}": (link, ports)
                      for link in ("short", "long") for path, ports in NEAR_ENDS.items()}


def transient_deck(network, t_stop, step=REF_STEP):
    """link_short or link_long with one port pair driven by the Thevenin pulse, every other end 50 ohm."""
    if network not in TRANSIENT_NETWORKS:
        raise ValueError(f"no network {network!r}")
    link, driven = TRANSIENT_NETWORKS[network]
    body = f'.include "{spice.ROOT}/channels/link_{link}.sp"\n'
    for p, n in NEAR_ENDS.values():
        if (p, n) == driven:
            body += _pulse_sources("sp", "sn", p, n)
        else:
            body += f"rq{p} {p} 0 {R_DRIVER}\nrq{n} {n} 0 {R_DRIVER}\n"   # a quiet driver's termination
    # aggressor far ends sit inside link_*, 50 ohm per line to vt (ground here)
    body += f"xlink txp txn rxp rxn a1p a1n a2p a2n 0 link_{link}\n"
    return (f"* {network}: transient pulse response\n{body}rfp rxp 0 50\nrfn rxn 0 50\n"
            f".control\ntran 0.1p {t_stop:.4e} 0 {step:.2e}\n"
            f"{spice.wrdata_lines('far.txt', ['v(rxp)-v(rxn)'])}echo DONE\n.endc\n.end\n")


def transient_response(network, workdir, t_stop, step=REF_STEP):
    """The reference: the transient's far-end volts per amp on the DT grid from 0 to t_stop (maximum step
    `step`)."""
    spice.run(transient_deck(network, t_stop, step), workdir, "far")
    t, v = spice.read_wrdata(Path(workdir) / "far.txt", ["v(rxp)-v(rxn)"])
    grid = np.arange(int(round(t_stop / DT)) + 1) * DT
    if t[-1] < grid[-1] * (1 - 1e-6):
        raise spice.SpiceError(f"{network}: transient stopped at {t[-1]:.4g} s, before {t_stop:.4g} s")
    return np.interp(grid, t, v["v(rxp)-v(rxn)"]) / I_PULSE


def pulse_error(built, reference):
    """Largest |built - reference| over the reference's peak; unequal lengths or no pulse raise ModelError."""
    built, reference = np.asarray(built, dtype=float), np.asarray(reference, dtype=float)
    if built.shape != reference.shape or built.ndim != 1 or not np.all(np.isfinite(built)):
        raise corner.ModelError(f"responses of shape {built.shape} and {reference.shape} can't be compared")
    peak = np.abs(reference).max()
    if not peak > 0:
        raise corner.ModelError("the reference has no pulse")
    return float(np.abs(built - reference).max() / peak)


def write_responses(run_folder, out=None, workers=3):
    """One .ac of every network in folders under run_folder; write the npz (default
    run_folder/link_responses.npz) and return its path."""
    run_folder = Path(run_folder)
    runs = {      # the long link's .ac takes six times the short one's: start those first
        "long_victim": lambda: long_victim(run_folder / "long_victim"),
        "long_aggressor1": lambda: long_aggressor(run_folder / "long_aggressor1", 1),
        "long_aggressor2": lambda: long_aggressor(run_folder / "long_aggressor2", 2),
        "short_victim": lambda: short_victim(run_folder / "short_victim"),
    }
    # ngspice processes side by side, one thread each; any failure raises here
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run) for name, run in runs.items()}
        arrays = {name: job.result() for name, job in jobs.items()}
    path = Path(out) if out else run_folder / "link_responses.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, ui_s=UI, dt_s=DT, t_pulse_s=T_PULSE, edge_s=EDGE, **arrays)
    return path


def main():
    ap = argparse.ArgumentParser(description="channel pulse responses for the link model")
    ap.add_argument("--out", required=True, help="npz file to write; the runs go in its folder")
    args = ap.parse_args()
    out = Path(args.out).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        path = write_responses(out.parent / "characterise", out)
    except (spice.SpiceError, corner.ModelError) as exc:
        print(f"characterisation failed: {exc}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"wrote {path}; ngspice CPU {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
