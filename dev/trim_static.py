"""Static model of rtl/trim_loop.sv's rules (no offset, no noise, ideal readings, linear equal 0.5 ps tables):
worst |UI - 50 ps| over 300 random +-6 ps errors of ph1..ph3, the ph0-fixed loop against the ph0/ph2 pair."""
import numpy as np

STEP_PS = 0.5
PATTERNS = {0: (0, 1, 1, 0), 1: (1, 0, 1, 0), 2: (1, 1, 0, 0)}   # pair (or ph2 alone), common, differential


def clamp(raw):
    return min(max(raw, 0), 127)


def probe_codes(target, delta, committed, pair):
    """Codes at a probe, as raw_codes and shown_codes: half codes on pairs, a clamped phase's partner takes
    the excess."""
    raw = list(committed)
    if target == 0 and pair:
        raw[2] += (delta + 1) >> 1
        raw[0] -= delta >> 1
    elif target == 0:
        raw[2] += delta
    elif target == 1:
        raw[1] += (delta + 1) >> 1
        raw[3] += delta >> 1
    else:
        raw[1] += (delta + 1) >> 1
        raw[3] -= delta >> 1
    excess = [r - clamp(r) for r in raw]
    if target == 0 and pair:
        raw[0] -= excess[2]
        raw[2] -= excess[0]
    elif target == 1:
        raw[1] += excess[3]
        raw[3] += excess[1]
    elif target == 2:
        raw[1] -= excess[3]
        raw[3] -= excess[1]
    return [clamp(r) for r in raw]


def unit_intervals(errors, codes):
    b = [50 * k + errors[k] + (codes[k] - 64) * STEP_PS for k in range(4)]
    return np.array([b[0] + 200 - b[3], b[1] - b[0], b[2] - b[1], b[3] - b[2]])


def reading(target, errors, codes):
    return float((2 * np.array(PATTERNS[target]) - 1) @ unit_intervals(errors, codes))


def trim(errors, pair, max_sweeps=6):
    """Worst |UI - 50 ps| where the loop stops."""
    committed = [64] * 4
    for sweep in range(max_sweeps):
        start = list(committed)
        for target in (0, 1, 2):
            flip = 255                      # the first probe above the crossing (common: its reading falls)
            for p in range(255):
                v = reading(target, errors, probe_codes(target, p - 127, committed, pair))
                if (v < 0) if target == 1 else (v > 0):
                    flip = p
                    break
            total = 4 * flip                # four equal flips without offset or noise
            if target == 1 or (target == 0 and not pair):
                index = (total - (1 if target == 0 and total else 0)) >> 2    # ph2 alone rounded a tie down
            else:
                index = 1 if total < 2 else 2 * ((total - 2) >> 3) + 1          # nearest even delta
            committed = probe_codes(target, index - 127, committed, pair)
        moves = [abs(a - b) for a, b in zip(committed, start)]
        if max(moves) == 0 or (sweep + 1 >= 3 and max(moves) <= 1):
            break
    return np.abs(unit_intervals(errors, committed) - 50).max()


def main():
    sets = np.random.default_rng(1).uniform(-6, 6, (300, 3))
    for pair in (False, True):
        worst = np.array([trim([0.0, *e], pair) for e in sets])
        print(f"{'ph0/ph2 pair' if pair else 'ph0 fixed'}: worst {worst.max():.3f} ps, "
              f"{100 * np.mean(worst > 0.7):.1f}% over 0.7 ps, mean {worst.mean():.3f} ps")


if __name__ == "__main__":
    main()
