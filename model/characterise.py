"""Block simulations of the channels for the link model: far-end differential responses of link_short,
link_long and each link_long aggressor to a one-UI differential current pulse, stored every UI/16 in an npz."""
import argparse
from concurrent.futures import ThreadPoolExecutor
import resource
import sys
from pathlib import Path

import numpy as np

from txslice import spice, stimulus

UI = 50e-12                  # s
DT = UI / 16                 # s, sample spacing of the stored responses
EDGE = 22e-12                # s, 0-100% ramp: about the slice's 10-90% output edge
T_PULSE = 0.25e-9            # s, start of the pulse's UI
I_PULSE = 1e-3               # A of tap current; the networks are linear, responses are stored per amp
R_DRIVER = 50.0              # ohm per line, the current-mode driver's own termination
STEP = 0.5e-12               # s, transient step, as dev/tap_codes.py
T_MAX_STEP = 1e-12           # s
T_STOP = {"short": 6e-9, "long": 16e-9}   # s: pulse peak plus at least 4.5 ns of tail (90 UI)

# The driver stand-in is an ideal Thevenin source (50 ohm, 22 ps linear edges): it omits the slice's own
# edges, slot-to-slot timing and the output stage's nonlinearity, which the full model takes from the
# transistor benches (not built yet).


def _pulse_sources(name_p, name_n, node_p, node_n):
    """Thevenin pair of a one-UI differential pulse of I_PULSE of tap current: each line steps by I/2."""
    points = stimulus.pwl_points(np.array([0, 1, 0, 0]), T_PULSE - UI, UI, EDGE)
    v_line = 0.5 * I_PULSE * R_DRIVER
    src_p = stimulus.pwl([(t, v_line * v) for t, v in points])
    src_n = stimulus.pwl([(t, -v_line * v) for t, v in points])
    return (f"v{name_p} {name_p} 0 {src_p}\nv{name_n} {name_n} 0 {src_n}\n"
            f"r{name_p} {name_p} {node_p} {R_DRIVER}\nr{name_n} {name_n} {node_n} {R_DRIVER}\n")


def _run_response(deck_body, title, t_stop, workdir):
    """Run one deck whose far end is rxp/rxn; return the differential response per amp on the DT grid."""
    deck = (f"* {title}\n{deck_body}"
            f".control\ntran {STEP:.3e} {t_stop:.4e} 0 {T_MAX_STEP:.1e}\n"
            f"{spice.wrdata_lines('far.txt', ['v(rxp)-v(rxn)'])}echo DONE\n.endc\n.end\n")
    spice.run(deck, workdir, "far")
    t, v = spice.read_wrdata(Path(workdir) / "far.txt", ["v(rxp)-v(rxn)"])
    grid = np.arange(int(round(t_stop / DT)) + 1) * DT
    if t[-1] < grid[-1] * (1 - 1e-6):
        raise spice.SpiceError(f"{title}: transient stopped at {t[-1]:.4g} s, before {t_stop:.4g} s")
    return np.interp(grid, t, v["v(rxp)-v(rxn)"]) / I_PULSE


def short_victim(workdir):
    """link_short: far-end differential volts per amp of tap current, 50 ohm per line to ground."""
    body = (f'.include "{spice.ROOT}/channels/link_short.sp"\n' + _pulse_sources("sp", "sn", "txp", "txn")
            + "xlink txp txn rxp rxn link_short\nrfp rxp 0 50\nrfn rxn 0 50\n")
    return _run_response(body, "link_short: pulse response", T_STOP["short"], workdir)


def _long_deck(driven):
    """link_long with one port pair driven ("victim", "agg1" or "agg2"), every other near end 50 ohm."""
    ports = {"victim": ("txp", "txn"), "agg1": ("a1p", "a1n"), "agg2": ("a2p", "a2n")}
    body = f'.include "{spice.ROOT}/channels/link_long.sp"\n'
    for name, (p, n) in ports.items():
        if name == driven:
            body += _pulse_sources("sp", "sn", p, n)
        else:
            body += f"rq{p} {p} 0 {R_DRIVER}\nrq{n} {n} 0 {R_DRIVER}\n"   # a quiet driver's termination
    # aggressor far ends sit inside link_long, 50 ohm per line to vt (ground here)
    return body + "xlink txp txn rxp rxn a1p a1n a2p a2n 0 link_long\nrfp rxp 0 50\nrfn rxn 0 50\n"


def long_victim(workdir):
    """link_long, victim driven: far-end differential volts per amp of tap current."""
    return _run_response(_long_deck("victim"), "link_long: victim pulse response", T_STOP["long"], workdir)


def long_aggressor(workdir, k):
    """link_long, aggressor k (1 or 2) driven, victim quiet: the victim's far-end volts per amp (FEXT)."""
    if k not in (1, 2):
        raise ValueError(f"aggressor must be 1 or 2, got {k!r}")
    return _run_response(_long_deck(f"agg{k}"), f"link_long: FEXT pulse of aggressor {k}", T_STOP["long"],
                         workdir)


def write_responses(run_folder, out=None, workers=4):
    """Simulate every network in folders under run_folder; write the npz (default
    run_folder/link_responses.npz) and return its path."""
    run_folder = Path(run_folder)
    runs = {
        "short_victim": lambda: short_victim(run_folder / "short_victim"),
        "long_victim": lambda: long_victim(run_folder / "long_victim"),
        "long_aggressor1": lambda: long_aggressor(run_folder / "long_aggressor1", 1),
        "long_aggressor2": lambda: long_aggressor(run_folder / "long_aggressor2", 2),
    }
    # four ngspice processes side by side, one thread each; any failure raises here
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
    except spice.SpiceError as exc:
        print(f"characterisation failed: {exc}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"wrote {path}; ngspice CPU {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
