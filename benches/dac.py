"""DAC bench: main (unit=2, 6 bits) and side (unit=1, 5 bits) idac current against code, tail held at 0.15/0.3/0.5 V."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txslice import spice  # noqa: E402

TAIL_VOLTS = (0.15, 0.3, 0.5)
IREF = 50e-6
MIN_CODE = 4  # below this an LSB of leakage or offset is a large fraction, not a gain error


def corner_vdd(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(spice.corners()[corner]["vdd"])


def build_deck(corner, vdd):
    lines = ["* idac against code and tail voltage", spice.header(None if os.environ.get("SIGNOFF_HEADER") else corner),
             spice.cells(["idac"]),
             "vsup vdd 0 {vdd}",
             # reference current from a bench source at VDD, one per DAC as in the lane
             f"iref_main vdd ref_main {IREF}",
             f"iref_side vdd ref_side {IREF}",
             "vtail_main tail_main 0 0.3",
             "vtail_side tail_side 0 0.3"]
    for b in range(6):
        lines.append(f"vcode{b} code{b} 0 0")
    lines += ["Xmain ref_main code0 code1 code2 code3 code4 code5 tail_main vdd 0 idac unit=2",
              "Xside ref_side code0 code1 code2 code3 code4 0 tail_side vdd 0 idac unit=1",
              ".control"]
    for vt in TAIL_VOLTS:
        lines.append(f"alter vtail_main dc={vt}")
        lines.append(f"alter vtail_side dc={vt}")
        for code in range(64):
            for b in range(6):
                lines.append(f"alter vcode{b} dc={vdd if code >> b & 1 else 0}")
            lines += ["op",
                      "let i_main = -vtail_main#branch",
                      "let i_side = -vtail_side#branch",
                      f"echo dacpoint {vt} {code} $&i_main $&i_side"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(log):
    """{(tail_v, code): (i_main, i_side)} from the dacpoint lines; a short or garbled table raises."""
    points = {}
    for line in log.splitlines():
        if line.startswith("dacpoint"):
            f = line.split()
            try:
                if len(f) != 5:
                    raise ValueError("wrong field count")
                points[(float(f[1]), int(f[2]))] = tuple(float(x) for x in f[3:])
            except ValueError as exc:
                raise spice.SpiceError(f"garbled line {line!r}: {exc}") from exc
    if len(points) != 64 * len(TAIL_VOLTS):
        raise spice.SpiceError(f"expected {64 * len(TAIL_VOLTS)} DAC points, found {len(points)}")
    return points


def figures(points):
    worst_err = 0.0
    monotonic = 1
    for which, bits, lsb in ((0, 6, 100e-6), (1, 5, 50e-6)):
        for vt in TAIL_VOLTS:
            prev = None
            for code in range(2 ** bits):
                i = points[(vt, code)][which]
                if code >= MIN_CODE:
                    worst_err = max(worst_err, abs(i - code * lsb) / (code * lsb))
                if prev is not None and i <= prev:
                    monotonic = 0
                prev = i
    main_60 = [points[(vt, 60)][0] for vt in TAIL_VOLTS]
    return {"dac_max_error_pct": 100 * worst_err,
            "dac_tail_sensitivity_pct": 100 * (max(main_60) - min(main_60)) / 6e-3,
            "dac_main_ma": 1e3 * points[(0.3, 60)][0],
            "dac_monotonic": monotonic}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--table", action="store_true", help="also print every point")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build/dac" / args.corner)
    try:
        log = spice.run(build_deck(args.corner, corner_vdd(args.corner)), workdir, "dac")
        points = parse_points(log)
    except spice.SpiceError as exc:
        print(f"dac: {exc}", file=sys.stderr)
        return 1
    if args.table:
        for (vt, code), (i_main, i_side) in sorted(points.items()):
            print(f"# {vt:.2f} {code:2d} {1e3 * i_main:8.4f} {1e3 * i_side:8.4f}")
    for name, value in figures(points).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
