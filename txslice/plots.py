"""Small PNG plots for the datasheet: the far-end eye; every title names the run that made it."""
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def run_label():
    """The tree a plot came from: its commit, marked when the tree had changes; 'no git' outside a clone."""
    root = Path(__file__).resolve().parent.parent
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], cwd=root, capture_output=True,
                             text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "no git"
    return f"commit {out.stdout.strip()}" if out.returncode == 0 and out.stdout.strip() else "no git"


def eye(t, v, t_first, ui, result, path, title):
    """Two-UI eye as a density image centred on the sampling phase, with the inner eye's figures."""
    best = result["eye"]["best_phase"]
    n = result["compared"]
    t0 = t_first + (best - 1.0) * ui
    grid = (np.arange(160) + 0.5) / 80 * ui   # one sample at each bin centre: no empty columns
    traces = []
    for i in range(n - 2):
        ts = t0 + i * ui + grid
        if ts[-1] > t[-1]:
            break
        traces.append(np.interp(ts, t, v))
    traces = np.array(traces) * 1e3
    vmax = 1.15 * np.abs(traces).max()
    xs = np.tile(grid / ui, len(traces))
    hist, _, _ = np.histogram2d(xs, traces.ravel(), bins=(160, 120), range=((0, 2), (-vmax, vmax)))
    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    ax.imshow(np.log1p(hist.T), origin="lower", aspect="auto", cmap="Blues", extent=(0, 2, -vmax, vmax),
              interpolation="nearest")
    ax.axvline(1.0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time (UI), sampling phase at 1.0")
    ax.set_ylabel("differential far-end voltage (mV)")
    h = result["eye"]["height"] * 1e3
    w = result["eye"]["width_ui"]
    ax.set_title(f"{title}\n{n} bits compared: inner height {h:.1f} mV, width {w:.2f} UI", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
