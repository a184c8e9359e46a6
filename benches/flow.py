"""Flow bench: tx_logic through the stock OpenROAD flow on asap7 (flow/run.sh), then OpenSTA on the routed
layout at the slow and at the fast corner, one OpenSTA run each, with a 5% early/late derate (flow/sta_corners.tcl),
and the pins of the routed layout against their edges; --pins stops the flow once the pins are placed."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIRS = "asap7/tx_logic/base"
ROUTE_LOG = f"logs/{DESIGN_DIRS}/5_2_route.log"      # detailed router's log
REPORT_LOG = f"logs/{DESIGN_DIRS}/6_report.log"      # final report, with the cell type table
CORNERS = ("slow", "fast")
WORD_BITS = 20
STA_KEYS = ("derate_pct", "clock_period_ns", "setup_slack_ns", "hold_slack_ns")
FIGURE = re.compile(r"^([A-Za-z_][\w\[\]]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
PHYSICAL_ONLY = ("Fill cell", "Tap cell")             # no logic: left out of cell_count
FINAL_DEF = f"results/{DESIGN_DIRS}/6_final.def"         # routed layout, written by the final report
PINS_DEF = f"results/{DESIGN_DIRS}/3_2_place_iop.odb.def"   # layout right after pin placement (run.sh --pins)

# The pin floorplan (flow/pins.tcl) by port, a bus by its name: the east edge faces the analog column.
PIN_EDGES = {
    "east": ("word", "code_main", "code_pre", "code_post1", "code_post2",
             "code_main_n", "code_pre_n", "code_post1_n", "code_post2_n",
             "trim0", "trim1", "trim2", "trim3",
             "dac_en", "idle_n", "slice_rst_n", "sense_en", "sense_az", "sense_swap", "cmp_clk", "cmp_out",
             "term_code_n", "rep_code_n", "tcal_en", "tcal_en_n", "tcal_out"),
    "west": ("clk_word", "rst_n_async", "reg_we", "reg_addr", "reg_wdata", "reg_rdata",
             "fb_toggle", "fb_n", "fb_pre", "fb_post1", "fb_post2", "fb_seen", "chk_valid", "chk_word",
             "state", "fail", "settled"),
}
SUPPLY_USES = ("POWER", "GROUND")                     # the grid's VDD and VSS pins: no edge of their own
PIN_SHAPE = re.compile(r"LAYER (\S+)(?: MASK \d+)? \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)")
PIN_PLACEMENT = re.compile(r"(PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (N|S|E|W|FN|FS)")
# a shape's corner (x, y) about the pin's origin, by orientation (DEF: W is 90 degrees counterclockwise)
ORIENT = {"N": lambda x, y: (x, y), "S": lambda x, y: (-x, -y), "W": lambda x, y: (-y, x),
          "E": lambda x, y: (y, -x), "FN": lambda x, y: (-x, y), "FS": lambda x, y: (x, -y)}


class FlowError(Exception):
    pass


def read_route_violations(text):
    """Violations left by the detailed router: the last count before its last 'Complete detail routing'."""
    done = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError("the route log has no completed detailed routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text[:done])
    if not counts:
        raise FlowError("the route log has no violation count")
    return int(counts[-1])


def read_cell_count(text):
    """Cells of the final layout from the flow's cell type table, fill and tap cells left out."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("the final report has no cell type table") from None
    counts = {}
    for line in lines[start + 1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?", line)
        if not match:
            raise FlowError(f"unparsed line in the cell type table: {line!r}")
        counts[match[1]] = int(match[2])
        if match[1] == "Total":
            break
    else:
        raise FlowError("the cell type table has no Total")
    total = counts.pop("Total")
    if sum(counts.values()) != total:
        raise FlowError(f"cell type rows add to {sum(counts.values())}, not the Total {total}")
    return total - sum(counts.get(name, 0) for name in PHYSICAL_ONLY)


def read_sta(text):
    """Figures of one sta_corners.tcl run: the scalars and the early and late arrival at each word bit, in ps."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed line in the STA figures: {line!r}")
        if match[1] in figures:
            raise FlowError(f"{match[1]} given twice")
        figures[match[1]] = float(match[2])
    missing = [key for key in STA_KEYS if key not in figures]
    arrivals = {}
    for kind in ("early", "late"):
        names = [f"word_{kind}_ps[{i}]" for i in range(WORD_BITS)]
        missing += [name for name in names if name not in figures]
        arrivals[kind] = [figures.get(name) for name in names]
    if missing:
        raise FlowError(f"STA figures lack {', '.join(missing)}")
    extra = set(figures) - set(STA_KEYS) - {f"word_{k}_ps[{i}]" for k in ("early", "late") for i in range(WORD_BITS)}
    if extra:
        raise FlowError(f"unknown STA figures {sorted(extra)}")
    return {key: figures[key] for key in STA_KEYS} | arrivals


def read_def_pins(text):
    """Die area and signal pins of a DEF: (x0, y0, x1, y1) and {pin: its shapes in die coordinates, or None if
    any of its ports is unplaced}. Supply pins are left out; anything the reader doesn't know fails."""
    die = re.search(r"^DIEAREA ((?:\( -?\d+ -?\d+ \) ?)+);", text, re.M)
    if not die:
        raise FlowError("the DEF has no DIEAREA")
    corners = [int(v) for v in re.findall(r"-?\d+", die[1])]
    if len(corners) != 4:
        raise FlowError(f"the die is not a rectangle: DIEAREA {die[1]}")
    x0, y0, x1, y1 = corners
    section = re.search(r"^PINS (\d+) ;\n(.*?)^END PINS", text, re.M | re.S)
    if not section:
        raise FlowError("the DEF has no PINS section")
    statements = [s.strip() for s in section[2].split(";") if s.strip()]
    if len(statements) != int(section[1]):
        raise FlowError(f"the PINS section declares {section[1]} pins and holds {len(statements)}")
    pins = {}
    for statement in statements:
        fields = [f.strip() for f in " ".join(statement.split()).split(" + ")]
        head = re.fullmatch(r"- (\S+)", fields[0])
        if not head:
            raise FlowError(f"unparsed pin: {statement!r}")
        name, use, ports = head[1], None, []
        for field in fields[1:]:
            shape, placement = PIN_SHAPE.fullmatch(field), PIN_PLACEMENT.fullmatch(field)
            if field == "PORT":
                ports.append({"shapes": [], "at": None})
            elif shape or placement:
                if not ports:                         # a pin without PORT: one implicit port
                    ports.append({"shapes": [], "at": None})
                if shape:
                    ports[-1]["shapes"].append(tuple(int(v) for v in shape.groups()[1:]))
                elif ports[-1]["at"] is not None:
                    raise FlowError(f"pin {name}: a port placed twice")
                else:
                    ports[-1]["at"] = (int(placement[2]), int(placement[3]), placement[4])
            elif re.fullmatch(r"USE (\w+)", field):
                use = field.split()[1]
            elif not re.fullmatch(r"NET \S+|SPECIAL|DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)", field):
                raise FlowError(f"unparsed field {field!r} of pin {name}")
        if use in SUPPLY_USES:
            continue
        if name in pins:
            raise FlowError(f"pin {name} given twice")
        if not ports or any(not port["shapes"] for port in ports):
            raise FlowError(f"pin {name} has a port without a shape")
        if any(port["at"] is None for port in ports):
            pins[name] = None
            continue
        rects = []
        for port in ports:
            px, py, orient = port["at"]
            for sx0, sy0, sx1, sy1 in port["shapes"]:
                (ax, ay), (bx, by) = ORIENT[orient](sx0, sy0), ORIENT[orient](sx1, sy1)
                rects.append((px + min(ax, bx), py + min(ay, by), px + max(ax, bx), py + max(ay, by)))
        pins[name] = rects
    return (x0, y0, x1, y1), pins


def pin_edges(rects, die):
    """The die edges that a pin's shapes reach."""
    x0, y0, x1, y1 = die
    edges = set()
    for rx0, ry0, rx1, ry1 in rects:
        edges |= {edge for edge, reached in (("west", rx0 <= x0), ("east", rx1 >= x1),
                                             ("south", ry0 <= y0), ("north", ry1 >= y1)) if reached}
    return edges


def count_pins(text, floorplan=PIN_EDGES):
    """pins_off_edge: signal pins unplaced or not on their port's edge alone; pins_placed: signal pins placed.
    A pin of no port in the floorplan, or a port of the floorplan with no pin, fails."""
    edge_of = {port: edge for edge, ports in floorplan.items() for port in ports}
    die, pins = read_def_pins(text)
    if not pins:
        raise FlowError("the DEF has no signal pins")
    ports = {name: re.sub(r"\[\d+\]$", "", name) for name in pins}
    unknown = sorted(name for name, port in ports.items() if port not in edge_of)
    if unknown:
        raise FlowError(f"pins of no port in the pin floorplan: {', '.join(unknown)}")
    absent = sorted(set(edge_of) - set(ports.values()))
    if absent:
        raise FlowError(f"ports of the pin floorplan with no pin in the DEF: {', '.join(absent)}")
    off_edge = [name for name, rects in pins.items()
                if rects is None or pin_edges(rects, die) != {edge_of[ports[name]]}]
    return {"pins_off_edge": len(off_edge), "pins_placed": sum(rects is not None for rects in pins.values())}


def figures(route_violations, cell_count, sta):
    """The bench's figures from the route, the cell table and the STA of each corner. The word window: the
    earliest word bit at the fast corner and the latest at the slow one."""
    for key in ("derate_pct", "clock_period_ns"):
        if sta["slow"][key] != sta["fast"][key]:
            raise FlowError(f"{key} differs between corners: {sta['slow'][key]} and {sta['fast'][key]}")
    return {"route_violations": route_violations,
            "clock_period_ns": sta["slow"]["clock_period_ns"],
            "derate_pct": sta["slow"]["derate_pct"],
            "setup_slack_slow_ns": sta["slow"]["setup_slack_ns"],
            "hold_slack_slow_ns": sta["slow"]["hold_slack_ns"],
            "setup_slack_fast_ns": sta["fast"]["setup_slack_ns"],
            "hold_slack_fast_ns": sta["fast"]["hold_slack_ns"],
            "cell_count": cell_count,
            "word_arrival_min_ps": min(sta["fast"]["early"]),
            "word_arrival_max_ps": max(sta["slow"]["late"])}


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_logged(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode != 0:
        tail = "".join(read_file(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}; end of {log}:\n{tail}")


def main_pins():
    """The flow as far as pin placement, into build/flow-pins; fails unless every pin is on its edge."""
    work = (ROOT / "build/flow-pins").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_logged([str(ROOT / "flow/run.sh"), "--pins", str(work)], work / "flow_run.log")
        found = count_pins(read_file(work / PINS_DEF))
    except (FlowError, OSError) as exc:
        print(f"flow pins failed: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    if found["pins_off_edge"]:
        print(f"flow pins: {found['pins_off_edge']} of {found['pins_placed']} placed pins off their edge "
              f"(pin floorplan flow/pins.tcl; {work / PINS_DEF})")
        return 1
    print(f"flow pins: all {found['pins_placed']} pins on their edges ({work / PINS_DEF})", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pins", action="store_true", help="stop once the pins are placed and count them")
    if parser.parse_args().pins:
        return main_pins()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        start = time.monotonic()
        run_logged([str(ROOT / "flow/run.sh"), str(work)], work / "flow_run.log")
        flow_seconds = time.monotonic() - start
        sta = {}
        for corner in CORNERS:
            result = work / f"sta_{corner}.txt"
            result.unlink(missing_ok=True)
            env = os.environ | {"FLOW_WORK": str(work), "STA_CORNER": corner}
            run_logged(["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / "flow/sta_corners.tcl")],
                       work / f"sta_{corner}.log", env)
            sta[corner] = read_sta(read_file(result))
        found = figures(read_route_violations(read_file(work / ROUTE_LOG)),
                        read_cell_count(read_file(work / REPORT_LOG)), sta)
        found |= count_pins(read_file(work / FINAL_DEF))
    except (FlowError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"flow: {flow_seconds / 60:.1f} min on 2 cores; routing from {ROUTE_LOG}, cells from {REPORT_LOG}, "
          f"pins from {FINAL_DEF}; STA at slow (SS Liberty) and fast (FF Liberty), logs sta_slow.log and "
          f"sta_fast.log in {work}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
