"""Threshold mismatch for ngspice decks: every flattened device instance gets its own BSIM-CMG delvtrand,
drawn from N(0, sigma) by a fixed seed and the instance's hierarchical name. A device line with m=N is N
physical devices, so it becomes N lines (name_1 .. name_N), each with its own offset."""
import ast
import operator
import re
import zlib
from pathlib import Path

import numpy as np

SIGMA = 0.01                     # V, the specification's threshold offset per device instance
DEVICE_MODEL = re.compile(r"(?i)^[np]mos_\w+$")   # ASAP7 FinFET models


class MismatchError(ValueError):
    """A deck the mismatch pass cannot read: an unknown subcircuit, a missing include, a bad seed."""


def _logical_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def _expand_includes(lines):
    """Inline `.include` files that define subcircuits (the cells); model and other includes stay."""
    out = []
    for line in lines:
        m = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if m and not m.group(1).endswith((".pm", ".lib")):
            path = Path(m.group(1))
            if not path.is_file():
                raise MismatchError(f"included file {path} not found")
            body = _logical_lines(path.read_text())
            if any(re.match(r"(?i)^\s*\.subckt\b", b) for b in body):
                out += _expand_includes(body)
                continue
        out.append(line)
    return out


def _split(lines):
    """Top-level lines and subcircuit definitions {name: (header, body)}."""
    top, subckts, current = [], {}, None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt in {current[0]!r}")
            current = (line, [])
        elif word == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            subckts.setdefault(current[0].split()[1].lower(), current)
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MismatchError(f"unterminated {current[0]!r}")
    return top, subckts


def _subckt_of(tokens):
    """Subcircuit name of an X line: its last token before the parameters."""
    names = [t for t in tokens[1:] if "=" not in t]
    if len(names) < 2:
        raise MismatchError(f"unreadable instance line {' '.join(tokens)!r}")
    return names[-1]


_PARAM = re.compile(r"(?i)(?<![\w.])([a-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
_MULT = re.compile(r"(?i)(?<=\s)m\s*=\s*(\{[^}]*\}|\S+)")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])")
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text, params):
    """Value of a SPICE number or {expression} of numbers and known params (+ - * /); None if unknown."""
    expr = text.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    expr = _NUMBER.sub(lambda m: repr(float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)), expr)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params and params[node.id.lower()] is not None:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](value(node.operand))
        raise ValueError(expr)
    try:
        return value(ast.parse(expr, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError):
        return None


def _params(text, context):
    """{name: value} of the name=value pairs in text, values evaluated in context (None where unknown)."""
    return {k.lower(): _evaluate(v, context) for k, v in _PARAM.findall(text)}


def _multiplier(line, params):
    """The device line's m as a positive integer (1 without m); an m that is not one raises."""
    found = _MULT.findall(line.split(";", 1)[0])
    if not found:
        return 1
    value = _evaluate(found[-1], params)
    if value is None or value < 0.5 or abs(value - round(value)) > 1e-9:
        raise MismatchError(f"device multiplier m={found[-1]} is not a positive integer here: {line.strip()!r}")
    return int(round(value))


def _offset(seed, path, sigma):
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).normal(0.0, sigma))


def _is_device(line):
    """A FinFET instance line of the kit's models."""
    tokens = line.split()
    return tokens[0][0] in "nNmM" and any(DEVICE_MODEL.match(t) for t in tokens[1:7])


def _device_line(line, prefix, seed, sigma, offsets, params, seed_prefix=None, drawn=None):
    """The device line with its delvtrand; with m=N, N lines name_1 .. name_N without m, one offset each. The
    offset is drawn by the device's path under seed_prefix (its instance's seed name; prefix unless given)."""
    if not _is_device(line):
        return line
    tokens = line.split()
    count = _multiplier(line, params)
    comment = ""
    if ";" in line:
        line, comment = line.split(";", 1)
        comment = " ;" + comment
    line = re.sub(r"(?i)\s+delvtrand\s*=\s*\S+", "", line.rstrip())
    if count > 1:
        line = re.sub(r"(?i)\s+m\s*=\s*(\{[^}]*\}|\S+)", "", line).rstrip()
    name, rest = tokens[0], line.split(None, 1)[1]
    out = []
    for k in range(1, count + 1):
        device = name if count == 1 else f"{name}_{k}"
        path = f"{prefix}{device.lower()}"
        seed_path = f"{prefix if seed_prefix is None else seed_prefix}{device.lower()}"
        if path in offsets:
            raise MismatchError(f"two devices named {path!r}")
        if drawn is not None:
            if seed_path in drawn:
                raise MismatchError(f"two devices seeded as {seed_path!r}")
            drawn.add(seed_path)
        offsets[path] = _offset(seed, seed_path, sigma)
        out.append(f"{device} {rest} delvtrand={offsets[path]:.6e}" + (comment if k == 1 else ""))
    return "\n".join(out)


def apply(deck, seed, sigma=SIGMA, nominal=(), nominal_devices=(), seed_names=None):
    """The deck with each device instance under its own delvtrand, and {instance path: offset in V}.

    Each instance of a subcircuit becomes a copy of it named after its path (xdac_main -> idac__xdac_main),
    so two instances of one cell carry different offsets; the same seed gives the same offsets. A device line
    with m=N (a number, or an {expression} of the cell's parameters as the instance sets them) becomes N lines
    name_1 .. name_N, each a physical device of the specification's model with its own 10 mV; an m that does not
    resolve to a positive integer raises. No m, or m=1, leaves the line as it is but for its delvtrand.
    nominal: names of cells whose instances stay as written, with no offset (a name not in the deck raises).
    nominal_devices: flattened device paths (xload.nlim_p) whose lines stay as written, m and all, with no offset;
    a path that names no device of the deck raises.
    seed_names: {instance path: name} under which that instance's devices draw their offsets (xout.xmain.xmux:
    xmux_main draws xout.xmain.xmux.nopen_p0 as xmux_main.nopen_p0), so a netlist put under a level keeps the
    offsets it had flat; the offsets returned stay keyed by the real paths. A path that names no instance of the
    deck, or two devices drawn under one name, raises."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    top, subckts = _split(_expand_includes(_logical_lines(deck)))
    nominal = {str(n).lower() for n in nominal}
    unknown = sorted(nominal - set(subckts))
    if unknown:
        raise MismatchError(f"cells to keep nominal are not in the deck: {', '.join(unknown)}")
    offsets, copies = {}, []
    keep_devices = {str(d).lower() for d in nominal_devices}
    found_devices = set()
    renames = {str(k).lower(): str(v).lower() for k, v in (seed_names or {}).items()}
    renamed = set()
    drawn = set()

    def seed_prefix(prefix):
        """The device prefix (an instance path and '.') with its longest renamed instance path replaced."""
        path = prefix[:-1]
        while path:
            if path in renames:
                return renames[path] + prefix[len(path):]
            path = path.rpartition(".")[0]
        return prefix
    # top-level .param values, for the m of top-level devices and the parameters of top-level instances
    top_params = {}
    for line in top:
        if re.match(r"(?i)^\s*\.param\b", line):
            top_params.update(_params(line.split(None, 1)[1] if len(line.split()) > 1 else "", top_params))

    kept = set()

    def keep(name):
        """The cell's own definition, and those of the cells under it, once each."""
        if name in kept:
            return
        kept.add(name)
        header, body = subckts[name]
        for line in body:
            t = line.split(";", 1)[0].split()
            if t and t[0][0] in "xX":
                sub = _subckt_of(t).lower()
                if sub not in subckts:
                    raise MismatchError(f"unknown subcircuit {sub!r} in {' '.join(t)!r}")
                keep(sub)
        copies.append("\n".join([header] + body + [".ends " + name]))

    def device(line, prefix, params):
        path = prefix + line.split()[0].lower()
        if path in keep_devices and _is_device(line):
            found_devices.add(path)
            return line
        return _device_line(line, prefix, seed, sigma, offsets, params, seed_prefix(prefix), drawn)

    def instantiate(tokens, prefix, context):
        name = _subckt_of(tokens).lower()
        if name not in subckts:
            raise MismatchError(f"unknown subcircuit {name!r} in {' '.join(tokens)!r}")
        if prefix + tokens[0].lower() in renames:
            renamed.add(prefix + tokens[0].lower())
        if name in nominal:
            keep(name)        # the cell as written: no copy, no offsets in it or under it
            return name
        path = prefix + tokens[0].lower()
        header, body = subckts[name]
        params = dict(top_params)
        params.update(_params(" ".join(header.split()[2:]), top_params))        # the cell's defaults
        params.update(_params(" ".join(tokens[1:]).split(";", 1)[0], context))  # the instance's values
        copy = f"{name}__{path.replace('.', '__')}"
        head = header.split()
        lines = [" ".join([head[0], copy] + head[2:])]
        for line in body:
            t = line.split()
            if t and t[0][0] in "xX":
                t = line.split(";", 1)[0].split()
                lines.append(_retarget(line, instantiate(t, path + ".", params)))
            elif t and not t[0].startswith(("*", ".")):
                lines.append(device(line, f"{path}.", params))
            else:
                lines.append(line)
        lines.append(".ends " + copy)
        copies.append("\n".join(lines))
        return copy

    out = []
    for line in top:
        t = line.split()
        if t and t[0][0] in "xX":
            t = line.split(";", 1)[0].split()
            out.append(_retarget(line, instantiate(t, "", top_params)))
        elif t and not t[0].startswith(("*", ".")):
            out.append(device(line, "", top_params))
        else:
            out.append(line)
    missing = sorted(keep_devices - found_devices)
    if missing:
        raise MismatchError(f"devices to keep nominal are not in the deck: {', '.join(missing)}")
    unused = sorted(set(renames) - renamed)
    if unused:
        raise MismatchError(f"seed names for instances not in the deck: {', '.join(unused)}")
    # subcircuit copies go before the first top-level line that is not a comment
    first = next((i for i, line in enumerate(out) if line.strip() and not line.lstrip().startswith("*")), len(out))
    text = "\n".join(out[:first] + [f"* mismatch: seed {seed}, sigma {sigma * 1e3:g} mV per device"] + copies
                     + out[first:]) + "\n"
    return text, offsets


def _retarget(line, copy):
    """The X line with its subcircuit name (last token before the parameters) replaced by the copy's."""
    code, _, comment = line.partition(";")
    tokens = code.split()
    last = max(i for i, t in enumerate(tokens) if "=" not in t)
    tokens[last] = copy
    return " ".join(tokens) + (" ;" + comment if comment else "")
