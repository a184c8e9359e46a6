"""Tap codes from the long link's pulse response: simulate one transmitter-like pulse through
link_long (pads, channel, far-end 50 ohm), then pick the side-tap codes with the widest peak-distortion eye."""
from pathlib import Path

import numpy as np

from txslice import measure, spice, stimulus
from txslice.slice import CODE_MAX, LSB, UI

EDGE = 22e-12         # about the slice's 10-90% output edge, as a 0-100% ramp
MAIN_CODE = 60
I_MAIN = MAIN_CODE * LSB["main"]
T0 = 0.2e-9


def pulse_response(workdir):
    """Far-end differential response to a 1 mA, one-UI current pulse of a 50 ohm current-mode driver."""
    pts = stimulus.pwl_points(np.array([0, 1, 0, 0]), T0, UI, EDGE)
    src = stimulus.pwl([(t, 0.5e-3 * 50 * v) for t, v in pts])
    srn = stimulus.pwl([(t, -0.5e-3 * 50 * v) for t, v in pts])
    deck = f"""* pulse response of the long link
.include "{spice.ROOT}/channels/link_long.sp"
vp sp 0 {src}
vn sn 0 {srn}
rp sp padp 50
rn sn padn 50
xlink padp padn rxp rxn a1p a1n a2p a2n 0 link_long
rfp rxp 0 50
rfn rxn 0 50
va1p a1p 0 0
va1n a1n 0 0
va2p a2p 0 0
va2n a2n 0 0
.control
tran 0.5p 16n 0 1p
{spice.wrdata_lines("pulse.txt", ["v(rxp)-v(rxn)"])}echo DONE
.endc
.end
"""
    spice.run(deck, workdir, "pulse")
    t, v = spice.read_wrdata(Path(workdir) / "pulse.txt", ["v(rxp)-v(rxn)"])
    return t, v["v(rxp)-v(rxn)"]


def best_codes(t, v):
    """Side-tap codes (main fixed at MAIN_CODE) maximising main cursor less the sum of |ISI|, over the phase."""
    peak = t[np.argmax(np.abs(v))]
    best = None
    pre = np.arange(CODE_MAX["pre"] + 1)[:, None, None] * LSB["pre"]
    post1 = np.arange(CODE_MAX["post1"] + 1)[None, :, None] * LSB["post1"]
    post2 = np.arange(CODE_MAX["post2"] + 1)[None, None, :] * LSB["post2"]
    for phase in np.linspace(-0.5, 0.5, 21):
        ts = peak + (np.arange(-10, 60) + phase) * UI
        p = np.interp(ts, t, v) / 1e-3          # volts per amp of tap current
        i0 = 10
        shifted = lambda k: np.roll(p, k)       # noqa: E731
        # equalised samples y[n] = main p[n] - pre p[n+1] - post1 p[n-1] - post2 p[n-2]
        y = (I_MAIN * p[None, None, None, :] - pre[..., None] * shifted(-1)[None, None, None, :]
             - post1[..., None] * shifted(1)[None, None, None, :]
             - post2[..., None] * shifted(2)[None, None, None, :])
        cursor = y[..., i0]
        isi = np.abs(y).sum(axis=-1) - np.abs(cursor)
        eye = 2 * (cursor - isi)
        idx = np.unravel_index(np.argmax(eye), eye.shape)
        if best is None or eye[idx] > best[0]:
            best = (eye[idx], idx, phase, 2 * I_MAIN * p[i0])
    return best


def main():
    workdir = spice.ROOT / "build/tap_codes"
    t, v = pulse_response(workdir)
    eye, (pre, post1, post2), phase, unequalised = best_codes(t, v)
    print(f"codes: pre {pre} main {MAIN_CODE} post1 {post1} post2 {post2}")
    print(f"peak-distortion eye {eye * 1e3:.1f} mV (no crosstalk), phase {phase:+.2f} UI from the pulse peak")
    print(f"main-only cursor {unequalised * 1e3:.1f} mV")
    print(f"pulse peak at {t[np.argmax(np.abs(v))] * 1e9:.3f} ns (link delay less {T0 * 1e9 + 0.025:.3f} ns)")


if __name__ == "__main__":
    main()
