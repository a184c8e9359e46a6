"""ngspice runner shared by the benches: corner header, cell netlists, one batch run, its outputs.

Under `signoff` the header and cell netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; run outside signoff
(make targets, tests) the same text is made from the locked limits file's corner table.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/tx_slice.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or whose output is missing or garbled."""


def corners():
    """Corner table of the limits file, by name."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(corner=None):
    """Model include, temperature and corner parameters, as signoff writes them."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path and corner is None:
        text = Path(path).read_text()
        if ".include" not in text:
            raise SpiceError(f"corner header {path} has no model include")
        return text
    name = corner or corner_name()
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}")
    c = table[name]
    params = c.get("params", {})
    lines = [f"* {name}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILE[c['process']]}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def corner_value(key):
    """vdd, temp, rscale or cscale of the corner in force, as a float."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env:
        return float(env)
    c = corners()[corner_name()]
    if key in c:
        return float(c[key])
    return float(c["params"][key])


# {cell: factor} on every wire load (Cw_*) of those cells' subcircuits; set by the wire2x bench alone
WIRE_LOAD_SCALE = {}


def _subckt_files():
    """{subcircuit: cell file stem} of every .subckt in circuits/ (idac5 lives in idac.sp)."""
    found = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text()):
            found[m.group(1).lower()] = path.stem
    return found


def _instantiated(path):
    """Subcircuit names of the X lines in a cell file (continuations joined, comments and parameters left out)."""
    text = re.sub(r"\n\s*\+", " ", path.read_text())
    names = []
    for line in text.splitlines():
        words = [w for w in line.split(";", 1)[0].split() if "=" not in w and w.lower() != "params:"]
        if words and words[0][0] in "xX" and len(words) > 1:
            names.append(words[-1].lower())
    return names


def cell_files(names):
    """The cell files the named cells need, as circuits/ stems: each named cell's, then those of the cells it
    instantiates, down to the leaf blocks, each once (tx_slice brings every block of the slice). A name that no
    file of circuits/ defines raises."""
    files = _subckt_files()
    out = []

    def add(name):
        name = name.lower()
        if name not in files:
            raise SpiceError(f"no cell file in circuits/ defines {name!r}")
        stem = files[name]
        if stem in out:
            return
        out.append(stem)
        for sub in _instantiated(ROOT / "circuits" / f"{stem}.sp"):
            add(sub)
    for n in names:
        add(n)
    return out


def cells(names):
    """`.include` lines for the named cells and every cell under them (cell_files; signoff's netlist when it
    supplies one); where WIRE_LOAD_SCALE names one of them, the cells' text itself with that cell's wire loads
    scaled."""
    names = cell_files(names)
    factors = {c: f for c, f in WIRE_LOAD_SCALE.items() if c in names}
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
        for n in names:
            if f"/{n}.sp" not in text:
                raise SpiceError(f"signoff netlist {path} lacks cell {n}")
        text = text if text.endswith("\n") else text + "\n"   # its last line has no newline
        if factors:
            text = _inline_cell_includes(text)
    elif factors:
        text = "".join((ROOT / "circuits" / f"{n}.sp").read_text().rstrip("\n") + "\n" for n in names)
    else:
        return "".join(f'.include "{ROOT}/circuits/{n}.sp"\n' for n in names)
    return scale_wire_loads(text, factors) if factors else text


_INCLUDE = re.compile(r'(?im)^\s*\.include\s+"?([^"\s]+\.sp)"?\s*$')


def _inline_cell_includes(text):
    """Netlist text with each `.include` of a .sp file replaced by that file's text, so its cells can be edited;
    a missing file raises."""
    def body(m):
        path = Path(m.group(1))
        if not path.is_file():
            raise SpiceError(f"included cell file {path} not found")
        return path.read_text().rstrip("\n")
    return _INCLUDE.sub(body, text)


_WIRE_LOAD = re.compile(r"(?i)^(Cw_\S+\s+\S+\s+\S+\s+)\{(.+)\}\s*$")


def scale_wire_loads(text, factors):
    """Netlist text with each Cw_ line's value inside the named subcircuits multiplied by its factor. A named
    subcircuit that is missing, has no wire load, or a wire load not written as {expression} raises."""
    out, current, found = [], None, {}
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
        elif head == ".ends":
            current = None
        elif current in factors and head.startswith("cw_"):
            m = _WIRE_LOAD.match(line.strip())
            if not m:
                raise SpiceError(f"wire load in {current} not of the form Cw_x a b {{value}}: {line!r}")
            line = f"{m.group(1)}{{{factors[current]}*({m.group(2)})}}"
            found[current] = found.get(current, 0) + 1
        out.append(line)
    missing = [c for c in factors if not found.get(c)]
    if missing:
        raise SpiceError(f"no wire loads scaled in {missing}")
    return "\n".join(out) + "\n"


_FATAL = re.compile(r"(?im)^(?!.*\bmeas).*(error|timestep too small|simulation interrupted|"
                    r"no such vector|singular matrix|aborted|fatal|could not find)")


def cpu_seconds():
    """User and system CPU time, s, of this process and of its children that have ended (ngspice, Icarus)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def run(deck, workdir, name="deck", timeout=3600):
    """Run one ngspice batch job in workdir; return its log. Any error, abort or time-out raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise SpiceError(f"missing compact model {OSDI}")
    # num_threads=1: one core a run, so parallel benches do not oversubscribe the machine
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (workdir / f"{name}.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [m.group(0) for m in _FATAL.finditer(log) if "warning" not in m.group(0).lower()]
    if proc.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {proc.returncode}): {bad[:3]}; see {workdir}/{name}.log")
    if "DONE" not in log:
        raise SpiceError(f"{name}: ngspice did not reach the end of its control block; see {workdir}/{name}.log")
    return log


def measures(log, names):
    """Values of `meas` or `print` results called name, from a log; a missing or failed one raises."""
    out = {}
    for n in names:
        m = re.search(rf"(?m)^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log)
        if not m:
            raise SpiceError(f"no value for {n} in the log")
        out[n] = float(m.group(1))
    return out


def read_wrdata(path, names):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames: time, then names."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing simulation output {path}")
    with open(path) as f:
        head = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as exc:
            raise SpiceError(f"garbled simulation output {path}: {exc}") from exc
    if len(head) != len(names) + 1 or data.shape[1] != len(head) or data.shape[0] < 2:
        raise SpiceError(f"{path}: expected columns {['time'] + list(names)}, found {head}")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


def wrdata_lines(path, vectors, digits=7):
    """Control lines that write vectors (SPICE expressions) into path, one column each after the scale, with
    digits significant digits."""
    return (f"set wr_singlescale\nset wr_vecnames\noption numdgt={digits}\n"
            f"wrdata {path} " + " ".join(vectors) + "\n")


_VECTOR_TERM = re.compile(r"(?i)\b([vi])\(([^()]+)\)")


def save_line(vectors):
    """A `save` line (before the analysis) of the node voltages and branch currents that vectors (SPICE
    expressions of v(...) and i(...)) read, so ngspice keeps only those; an expression that reads none raises."""
    terms = []
    for vector in vectors:
        found = [f"{kind.lower()}({name.strip()})" for kind, name in _VECTOR_TERM.findall(vector)]
        if not found:
            raise SpiceError(f"vector {vector!r} reads no v() or i()")
        terms += [term for term in found if term not in terms]
    return "save " + " ".join(terms)


def read_nodes(path):
    """{node: volts} from an ngspice `print all` file: branch currents and device-internal nodes (a '#' in the
    name) are left out; a missing file, an unparsed line or no node at all raises SpiceError."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no node dump {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        f = line.split()
        try:
            if len(f) != 3 or f[1] != "=":
                raise ValueError("not 'name = value'")
            value = float(f[2])
            if not np.isfinite(value):
                raise ValueError("not finite")
        except ValueError as exc:
            raise SpiceError(f"{path.name}: unparsed line {line!r}: {exc}") from exc
        name = f[0][2:-1] if f[0].startswith("v(") and f[0].endswith(")") else f[0]
        if "#" not in name:
            nodes[name] = value
    if not nodes:
        raise SpiceError(f"{path.name}: no node voltages")
    return nodes


def nodeset_lines(nodes):
    """.nodeset lines (eight nodes a line) that start an operating point from {node: volts}."""
    names = sorted(nodes)
    return [".nodeset " + " ".join(f"v({n})={nodes[n]:.9e}" for n in names[i:i + 8]) for i in range(0, len(names), 8)]
