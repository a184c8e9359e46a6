"""Threshold mismatch for ngspice decks: every flattened device instance gets its own BSIM-CMG delvtrand,
drawn from N(0, sigma) by a fixed seed and the instance's hierarchical name."""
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


def _offset(seed, path, sigma):
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).normal(0.0, sigma))


def _device_line(line, path, seed, sigma, offsets):
    tokens = line.split()
    if not (tokens[0][0] in "nNmM" and any(DEVICE_MODEL.match(t) for t in tokens[1:7])):
        return line
    value = _offset(seed, path, sigma)
    offsets[path] = value
    comment = ""
    if ";" in line:
        line, comment = line.split(";", 1)
        comment = " ;" + comment
    line = re.sub(r"(?i)\s+delvtrand\s*=\s*\S+", "", line.rstrip())
    return f"{line} delvtrand={value:.6e}{comment}"


def apply(deck, seed, sigma=SIGMA):
    """The deck with each device instance under its own delvtrand, and {instance path: offset in V}.

    Each instance of a subcircuit becomes a copy of it named after its path (xdac_main -> idac__xdac_main),
    so two instances of one cell carry different offsets; the same seed gives the same offsets."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    top, subckts = _split(_expand_includes(_logical_lines(deck)))
    offsets, copies = {}, []

    def instantiate(tokens, prefix):
        name = _subckt_of(tokens).lower()
        if name not in subckts:
            raise MismatchError(f"unknown subcircuit {name!r} in {' '.join(tokens)!r}")
        path = prefix + tokens[0].lower()
        header, body = subckts[name]
        copy = f"{name}__{path.replace('.', '__')}"
        head = header.split()
        lines = [" ".join([head[0], copy] + head[2:])]
        for line in body:
            t = line.split()
            if t and t[0][0] in "xX":
                lines.append(_retarget(line, instantiate(t, path + ".")))
            elif t and not t[0].startswith(("*", ".")):
                lines.append(_device_line(line, f"{path}.{t[0].lower()}", seed, sigma, offsets))
            else:
                lines.append(line)
        lines.append(".ends " + copy)
        copies.append("\n".join(lines))
        return copy

    out = []
    for line in top:
        t = line.split()
        if t and t[0][0] in "xX":
            out.append(_retarget(line, instantiate(t, "")))
        elif t and not t[0].startswith(("*", ".")):
            out.append(_device_line(line, t[0].lower(), seed, sigma, offsets))
        else:
            out.append(line)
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
