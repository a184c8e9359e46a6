"""Small PNG plots for the datasheet: the far-end eye."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye(t, v, t_first, ui, result, path, title):
    """Fold v over two UIs from t_first, centred on the sampling phase, and mark the inner eye."""
    phase = result["phase"] if "phase" in result else result["eye"]["best_phase"]
    best = result["eye"]["best_phase"]
    n = result["compared"]
    t0 = t_first + (best - 1.0) * ui
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    grid = np.linspace(0, 2 * ui, 201)
    for i in range(n - 2):
        ts = t0 + i * ui + grid
        if ts[-1] > t[-1]:
            break
        ax.plot(grid / ui, np.interp(ts, t, v) * 1e3, color="tab:blue", lw=0.3, alpha=0.25)
    ax.axvline(1.0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time (UI), sampling phase at 1.0")
    ax.set_ylabel("differential far-end voltage (mV)")
    h = result["eye"]["height"] * 1e3
    w = result["eye"]["width_ui"]
    ax.set_title(f"{title}\n{n} bits: height {h:.1f} mV, width {w:.2f} UI, phase {phase:.2f}", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
