"""Reading ngspice decks as the benches write them: subcircuits, top-level instances, and the flattened devices
with their nets, for the wiring test and for comparing two decks device for device."""
import re
from pathlib import Path

from txslice import mismatch

# nodes of each element by its first letter (X lines take theirs from the subcircuit)
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "n": 4, "m": 4, "t": 4, "e": 4, "g": 4, "f": 2,
         "h": 2, "k": 0}


class NetlistError(ValueError):
    """A deck that cannot be read: an unknown element or subcircuit, a wrong pin count, no instance at all."""


def logical_lines(text):
    """Lines with '+' continuations joined, inline ';' comments and whole-line '*' comments dropped."""
    out = []
    for line in mismatch._logical_lines(text):
        code = line.split(";", 1)[0].rstrip()
        if code.strip() and not code.lstrip().startswith("*"):
            out.append(code)
    return out


def read(text):
    """(top-level lines, {subcircuit: (pins, {param: default}, body lines)}) of a deck, its cell includes inlined."""
    top, subckts, current, control = [], {}, None, False
    for line in mismatch._expand_includes(logical_lines(text)):
        line = line.split(";", 1)[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            continue
        elif head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"unreadable .subckt line {line!r}")
            pins = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[2:]))}
            current = (words[1].lower(), pins, params, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"unterminated subcircuit {current[0]}")
    return top, subckts


def instance(line, subckts):
    """(name, subcircuit, {pin: net}, {param: text}) of an X line; an unknown subcircuit or a pin count that does
    not match its definition raises."""
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise NetlistError(f"unreadable instance line {line!r}")
    cell = plain[-1].lower()
    if cell not in subckts:
        raise NetlistError(f"unknown subcircuit {cell!r} in {words[0]}")
    nets = [n.lower() for n in plain[:-1]]
    pins = subckts[cell][0]
    if len(nets) != len(pins):
        raise NetlistError(f"{words[0]}: {len(nets)} nets for the {len(pins)} pins of {cell}")
    params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[1:]))}
    return words[0].lower(), cell, dict(zip(pins, nets)), params


def top_instances(text):
    """[(name, subcircuit, {pin: net}, params)] of the deck's top-level X lines, and its subcircuits."""
    top, subckts = read(text)
    return [instance(line, subckts) for line in top if line.split()[0][0] in "xX"], subckts


def _value(token, params):
    """A device line's parameter token with {expressions} evaluated where they can be (text otherwise)."""
    def one(m):
        v = mismatch._evaluate(m.group(0), params)
        return m.group(0) if v is None else f"{v:.9g}"
    return re.sub(r"\{[^}]*\}", one, token.lower())


def flatten(text):
    """{device path: (kind and values, [nets])} of every element of the deck with its subcircuits flattened;
    nets inside a subcircuit are named by the instance path (xout.xmain.mp). An element letter the reader does
    not know raises."""
    top, subckts = read(text)
    top_params = {}
    for line in top:
        if line.lower().startswith(".param"):
            top_params.update(mismatch._params(line.split(None, 1)[1], top_params))
    devices = {}

    def walk(lines, prefix, nets, params):
        for line in lines:
            words = line.split()
            letter = words[0][0].lower()
            if letter == ".":
                continue
            if letter == "x":
                name, cell, pins, given = instance(line, subckts)
                pin_names, defaults, body = subckts[cell]
                inner = dict(top_params)
                inner.update(mismatch._params(" ".join(f"{k}={v}" for k, v in defaults.items()), top_params))
                inner.update(mismatch._params(" ".join(f"{k}={v}" for k, v in given.items()), params))
                mapping = {p: nets(n) for p, n in pins.items()}
                path = prefix + name + "."
                walk(body, path, lambda n, m=mapping, p=path: m.get(n, n if n in ("0", "gnd") else p + n), inner)
                continue
            if letter not in NODES:
                raise NetlistError(f"element {words[0]!r}: unknown kind")
            count = NODES[letter]
            if len(words) < count + 1:
                raise NetlistError(f"element {words[0]!r} has fewer than {count} nodes")
            path = prefix + words[0].lower()
            if path in devices:
                raise NetlistError(f"two elements named {path}")
            values = " ".join(_value(w, params) for w in words[count + 1:])
            devices[path] = (f"{letter} {values}", [nets(n.lower()) for n in words[1:count + 1]])

    walk(top, "", lambda n: n.lower(), top_params)
    return devices


def canonical(devices, renames=None):
    """(devices by name, nets) of a flattened deck in a form two decks compare in: each device path with its
    longest renamed instance prefix replaced ({prefix: name}), and each net as the set of (device, pin) it joins,
    so internal net names drop out."""
    renames = {k.lower(): v.lower() for k, v in (renames or {}).items()}

    def rename(path):
        head = path.rpartition(".")[0]
        while head:
            if head in renames:
                return renames[head] + path[len(head):]
            head = head.rpartition(".")[0]
        return path
    by_name, nets = {}, {}
    for path, (kind, pins) in devices.items():
        name = rename(path)
        if name in by_name:
            raise NetlistError(f"two devices renamed {name}")
        by_name[name] = kind
        for i, net in enumerate(pins):
            nets.setdefault(net, set()).add((name, i))
    return by_name, {frozenset(v) for v in nets.values()}


def compare(text_a, text_b, renames_b=None, left_out_b=()):
    """Differences between two decks device for device: [message]; deck b's device paths renamed by renames_b
    and those under the instance paths in left_out_b (with the nets they alone touch) left out. Empty: the same
    devices, values and connections."""
    devs_b = flatten(text_b)
    if left_out_b:
        cut = tuple(p.lower() + "." for p in left_out_b)
        devs_b = {p: d for p, d in devs_b.items() if not p.startswith(cut)}
    a_names, a_nets = canonical(flatten(text_a))
    b_names, b_nets = canonical(devs_b, renames_b)
    out = [f"only in a: {n}" for n in sorted(set(a_names) - set(b_names))]
    out += [f"only in b: {n}" for n in sorted(set(b_names) - set(a_names))]
    out += [f"{n}: {a_names[n][:80]} against {b_names[n][:80]}" for n in sorted(set(a_names) & set(b_names))
            if a_names[n] != b_names[n]]
    if not out:
        for net in sorted(a_nets - b_nets, key=lambda s: sorted(s))[:5]:
            out.append(f"net of a not in b: {sorted(net)[:4]}")
        for net in sorted(b_nets - a_nets, key=lambda s: sorted(s))[:5]:
            out.append(f"net of b not in a: {sorted(net)[:4]}")
    return out


# ngspice (45) reads the nodes of an instance past its 99th as parameter text: one that names a .param (vdd) becomes
# a node of its own, "{vdd}", unconnected, with no error (the lane's slice ran unpowered with vdd its 107th pin)
NODE_LIMIT = 99


def node_limit_faults(text):
    """X lines (top level and in subcircuits) with a node past the NODE_LIMIT-th that names a parameter: [message]."""
    top, subckts = read(text)
    params = set()
    for line in top:
        if line.lower().startswith(".param"):
            params |= {k.lower() for k in re.findall(r"(\w+)\s*=", line[len(".param"):])}
    for _, defaults, _ in subckts.values():
        params |= set(defaults)
    faults = []
    bodies = [("", top)] + [(name, body) for name, (_, _, body) in subckts.items()]
    for where, lines in bodies:
        for line in lines:
            if line.split()[0][0] in "xX":
                name, _, pins, _ = instance(line, subckts)
                late = [n for n in list(pins.values())[NODE_LIMIT:] if n in params]
                if late:
                    faults.append(f"{where or 'top'}: {name} has {', '.join(late)} past node {NODE_LIMIT}")
    return faults


# ---- wiring: a bench instantiates the slice or its levels, and writes no connection a netlist holds

# the slice and its documented levels (circuits/README.md)
LEVELS = ("tx_slice", "tx_serpath", "tx_clkpath", "tx_outpath", "tx_tap", "tx_tap5", "sense", "termcal")
_STREAMS = [f"{tap}_s{k}{b}" for tap in ("pre", "main", "post1", "post2") for b in ("", "b") for k in range(4)]
# output pins of every subcircuit of circuits/; a cell missing here fails the wiring check
OUTPUTS = {
    "dff": ("q",), "dffh": ("q",), "dffk": ("q",), "dffc": ("q", "qb"), "clkbuf": ("y",), "clkbufc": ("y", "yb"),
    "div5": ("clk_word", "load"), "ser5": ("s",), "tapalign": tuple(_STREAMS), "clkpre": ("ph", "phb"),
    "cmlmux4": ("outp", "outn"), "outsw": ("outp", "outn"), "idac": ("tail",), "idac5": ("tail",), "term_leg": (),
    "irefsw": (),
    "termrep": ("zq", "ref"), "termcal": ("cmp_out",), "rcavg": ("avgp", "avgn"), "azstage": ("outp", "outn"),
    "azbias": ("vb",), "azpre": ("outp", "outn"), "strongarm": ("cmp_out",), "sense": ("cmp_out",),
    "tx_tap": ("outp", "outn"), "tx_tap5": ("outp", "outn"), "tx_outpath": ("padp", "padn"),
    "tx_clkpath": tuple(f"mph{k}" for k in range(4)) + tuple(f"mphb{k}" for k in range(4)),
    "tx_serpath": ("clk_word",) + tuple(_STREAMS), "tx_slice": ("clk_word", "padp", "padn", "cmp_out", "tcal_out"),
}
SUPPLIES = {"vdd", "vss", "0", "gnd"}


def circuit_cells(root):
    """Names of the subcircuits that circuits/ defines."""
    names = set()
    for path in Path(root, "circuits").glob("*.sp"):
        names |= {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
    return names


def wiring_faults(text, cells):
    """Where a deck writes a connection between blocks that a netlist of the slice holds: [message].

    The deck's top-level instances of cells (circuits/) are read; one cell alone (dac.py's four idacs) may be
    instantiated freely. Otherwise a leaf block (a cell that is not the slice or one of its levels) passes only
    as a load, its outputs on nets nothing else touches (the trim bench's load mux for the taps it leaves out,
    term_leg on the pads, the lane's clock buffer for the logic), or as a lone block whose outputs drive only loads and
    whose inputs no block drives (the model's extra clkpre at other codes). A deck that instantiates no cell, an
    unknown subcircuit, a wrong pin count or a cell without its outputs listed raises NetlistError."""
    top, subckts = read(text)
    touches = {}
    blocks = []
    for line in top:
        words = line.split()
        letter = words[0][0].lower()
        if letter == ".":
            continue
        if letter == "x":
            name, cell, pins, _ = instance(line, subckts)
            for pin, net in pins.items():
                touches.setdefault(net, []).append(name)
            if cell in cells:
                if cell not in OUTPUTS:
                    raise NetlistError(f"{name}: no outputs listed for cell {cell}")
                blocks.append((name, cell, pins))
            continue
        if letter not in NODES:
            raise NetlistError(f"element {words[0]!r}: unknown kind")
        for net in words[1:NODES[letter] + 1]:
            touches.setdefault(net.lower(), []).append(words[0].lower())
    if not blocks:
        raise NetlistError("the deck instantiates no block of circuits/")
    limit = node_limit_faults(text)
    if len({cell for _, cell, _ in blocks}) == 1 and blocks[0][1] not in LEVELS:
        return limit

    def outputs(pins, cell):
        return {pins[p] for p in OUTPUTS[cell]} - SUPPLIES

    loads = {name for name, cell, pins in blocks if cell not in LEVELS
             and all(touches[n] == [name] for n in outputs(pins, cell))}
    driven = {}
    for name, cell, pins in blocks:
        for net in outputs(pins, cell):
            driven.setdefault(net, []).append(name)
    faults = []
    others = {name for name, _, _ in blocks} - loads
    for name, cell, pins in blocks:
        if cell in LEVELS or name in loads:
            continue
        out = outputs(pins, cell)
        for net in sorted(out):
            hit = sorted(set(touches[net]) & others - {name})
            if hit:
                faults.append(f"{name} ({cell}) drives {net} into {', '.join(hit)}")
        for pin, net in pins.items():
            if net in SUPPLIES or net in out:
                continue
            hit = sorted(set(driven.get(net, [])) - {name})
            if hit:
                faults.append(f"{name} ({cell}) takes {pin} from {', '.join(hit)} on {net}")
    return faults + limit
