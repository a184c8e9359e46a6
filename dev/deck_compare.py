"""The benches' decks of this tree against those of another checkout (--base), device for device: every device,
its values (mismatch offsets included) and its connections, internal net names aside. Needs no simulator."""
import argparse
import inspect
import json
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent
CORNER = "tt"
SEEDS = (1, 3)
CODES = {"pre": 7, "main": 45, "post1": 19, "post2": 3}
TRIM = [64, 61, 70, 66]
TERM_CODE = 14               # the pads' termination code, in a checkout whose output path takes one


def dump(root, out):
    """Write this checkout's decks into out/<name>.sp (run with PYTHONPATH root:root/benches, so that a checkout
    from before the package install imports its own modules)."""
    import numpy as np
    import driver
    import lane
    import serializer
    import sense
    import trim
    if (root / "benches" / "blocks.py").is_file():
        from benches import blocks
    else:                                   # a checkout from before the block decks moved to benches/
        from model import blocks
    from txslice import mismatch, spice
    from txslice import slice as slice_constants
    out.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd")
    new = hasattr(trim, "SWEEP_SEED_NAMES")
    # a checkout whose output path carries the calibrated terminations takes their code in its decks
    term = (TERM_CODE,) if hasattr(slice_constants, "term_code_ties") else ()
    decks = {}
    decks["lane_slice"] = (spice.header() + spice.cells(lane.SLICE_CELLS) + "vsupply vdd 0 {vdd}\nvgnd vss 0 0\n"
                           + lane.slice_netlist(CODES, TRIM, *term))
    decks["driver_delay"] = driver.delay_deck(CORNER, vdd)
    decks["driver_tran"] = driver.build_deck(CORNER, vdd, 3e-9, 60e-12, "a.dat", "b.dat", *term)[0]
    decks["driver_dc"] = driver.dc_deck(CORNER, vdd, "dcnominal", *term)
    for seed in SEEDS:
        names = {"seed_names": driver.SEED_NAMES} if new else {}
        decks[f"driver_dc_seed{seed}"] = mismatch.apply(driver.dc_deck(CORNER, vdd, "dcseed", *term, [2]), seed,
                                                        **names)[0]
    centre = np.full(4, 60e-12)
    decks["trim_sweep"] = trim.sweep_deck(CORNER, vdd, "sweep.dat")
    decks["trim_pattern"] = trim.pattern_deck(CORNER, vdd, centre, "pattern.dat", *term)
    decks["trim_check"] = trim.check_deck(CORNER, vdd, (0.0, 5e-12, 10e-12, 5e-12), [64] * 4, TRIM, centre,
                                          "check.dat", *term)
    for seed in SEEDS:
        for name, nominal in (("sweep", ()), ("pattern", trim.CHECK_NOMINAL), ("check", trim.CHECK_NOMINAL)):
            names = {}
            if new:
                names = {"seed_names": trim.SWEEP_SEED_NAMES if name == "sweep" else trim.PAD_SEED_NAMES}
            decks[f"trim_{name}_seed{seed}"] = mismatch.apply(decks[f"trim_{name}"], seed, nominal=nominal,
                                                             nominal_devices=trim.LOAD_NOMINAL, **names)[0]
    decks["sense_sensitivity"] = sense.sensitivity_deck(CORNER, vdd, 5e-12, "sens.dat", *term)[0]
    words = np.arange(80).reshape(4, 20) % 3 % 2
    decks["serializer"] = serializer.serializer_deck(words, [1.0e-9, 2.1e-9, 3.0e-9], vdd, 4e-9)
    decks["blocks_dac"] = blocks.dac_deck()
    decks["blocks_trim"] = blocks.trim_deck()
    decks["blocks_pulse"] = blocks.pulse_deck(60e-12, *term)
    decks["blocks_compression"] = blocks.compression_deck(*term)
    # the quiet neighbours' near ends on the calibrated pads, where the deck takes them
    pads = (49.5,) if "r_near" in inspect.signature(blocks.check_deck).parameters else ()
    decks["blocks_check"] = blocks.check_deck(60e-12, 3e-9, *term, *pads)
    for name, text in decks.items():
        (out / f"{name}.sp").write_text(text)
    (out / "names.json").write_text(json.dumps(sorted(decks)))


def renames():
    """{deck: (flat names of this tree's instances, instance paths only this tree has)} for the comparison."""
    from txslice.slice import TAPS, clkpath_seed_names, outpath_seed_names, tap_seed_names
    out_p = outpath_seed_names("xout")
    out_p["xout.xterm"] = "xterm"
    clk = clkpath_seed_names("xclkpath")
    lane = {f"xslice.xout.x{t}.x{p}": f"x{p}_{t}" for t in TAPS for p in ("mux", "sw", "dac")}
    lane.update({f"xslice.xclk.xclk{k}": f"xclk{k}" for k in range(4)})
    lane.update({f"xslice.xser.xser{k}": f"xser{k}" for k in range(4)})
    lane.update({"xslice.xser.xdiv5": "xdiv5", "xslice.xser.xalign": "xalign", "xslice.xout.xterm": "xterm"})
    tap = tap_seed_names("xmain")
    ser = {f"xser.xser{k}": f"xser{k}" for k in range(4)}
    ser.update({"xser.xdiv5": "xdiv", "xser.xalign": "xalign"})
    ser.update({f"xclkpath.xclk{k}": f"xclkpre{k}" for k in range(4)})
    table = {"lane_slice": (lane, ("xslice.xsense", "xslice.xtcal")), "driver_delay": (clk, ()), "driver_tran": ({**clk, **out_p}, ()),
             "blocks_trim": (clk, ()), "blocks_dac": ({}, ()), "serializer": (ser, ())}
    for name in ("driver_dc", "driver_dc_seed1", "driver_dc_seed3"):
        table[name] = (out_p, ())
    for name in ("blocks_pulse", "blocks_compression", "blocks_check"):
        table[name] = ({**clk, **out_p}, ())
    for name in ("trim_sweep", "trim_sweep_seed1", "trim_sweep_seed3"):
        table[name] = (clk, ())
    for name in ("trim_pattern", "trim_check", "sense_sensitivity") + tuple(
            f"trim_{n}_seed{s}" for n in ("pattern", "check") for s in SEEDS):
        table[name] = ({**clk, **tap}, ())
    return table


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--base", help="the other checkout's root")
    ap.add_argument("--dump", nargs=2, metavar=("ROOT", "OUT"), help=argparse.SUPPRESS)
    args = ap.parse_args()
    if args.dump:
        dump(Path(args.dump[0]).resolve(), Path(args.dump[1]).resolve())
        return 0
    work = HERE / "build/deck_compare"
    for tag, root in (("base", Path(args.base).resolve()), ("this", HERE)):
        env = dict(os.environ, PYTHONPATH=f"{root}:{root / 'benches'}")
        subprocess.run([sys.executable, __file__, "--dump", str(root), str(work / tag)], check=True, cwd=root,
                       env=env)
    from txslice import netlist
    failed = 0
    for name, (names, left_out) in renames().items():
        a = (work / "base" / f"{name}.sp").read_text()
        b = (work / "this" / f"{name}.sp").read_text()
        diffs = netlist.compare(a, b, names, left_out)
        count = len(netlist.flatten(a))
        print(f"{name}: {count} elements, " + ("the same" if not diffs else f"{len(diffs)} differences"))
        for d in diffs[:8]:
            print("   ", d)
        failed += bool(diffs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
