"""Flow bench: tx_logic through the stock OpenROAD flow on asap7 (flow/run.sh), then OpenSTA on the routed
layout at the slow and at the fast corner, one a session, with a 5% early/late derate (flow/sta_corners.tcl)."""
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


def main():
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
    except (FlowError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"flow: {flow_seconds / 60:.1f} min on 2 cores; routing from {ROUTE_LOG}, cells from {REPORT_LOG}; "
          f"STA at slow (SS Liberty) and fast (FF Liberty), logs sta_slow.log and sta_fast.log in {work}",
          file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
