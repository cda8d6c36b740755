"""Seeded threshold offsets: copies of subcircuits whose every device carries its own delvtrand.

ASAP7 has no mismatch models, so a seed's offsets are drawn here and written as
instance parameters. Each placed instance gets its own renamed copy of its
cell, and the draw for a copy depends only on the seed and the copy's name, so
adding an instance elsewhere leaves every other copy's offsets as they were.
"""

import re
import zlib
from dataclasses import dataclass, field

import numpy as np

SIGMA = 0.020


class MismatchError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: str
    body: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and full-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError("continuation with no line before it: %r" % raw)
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def without_comment(line):
    return re.split(r"\s\$|^\$|;", line, maxsplit=1)[0].rstrip()


def subcircuits(text):
    """Every .subckt of a netlist by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = without_comment(line).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError("subcircuit %s opens inside %s" % (words[1], current.name))
            if len(words) < 2:
                raise MismatchError("a .subckt line has no name")
            ports = []
            parameters = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word or parameters:
                    parameters.append(word)
                else:
                    ports.append(word)
            current = Subcircuit(words[1].lower(), ports, " ".join(parameters))
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends with no open subcircuit")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(without_comment(line))
    if current is not None:
        raise MismatchError("subcircuit %s is never closed" % current.name)
    return found


def generator(seed, copy):
    """The offsets' generator of one copy, fixed by the seed and the copy's name."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise MismatchError("seed must be a non-negative integer, not %r" % (seed,))
    return np.random.default_rng(np.random.SeedSequence([seed, zlib.crc32(copy.encode())]))


def is_device(line):
    return line[:1].lower() in ("n", "m")


def varied_copy(cells, cell, copy, seed, sigma=SIGMA, children=None, drop=()):
    """Text of subcircuit ``copy``: cell ``cell`` with a delvtrand drawn for each device.

    ``children`` maps a subcircuit that the cell instantiates to the name of
    the varied copy to use in its place, and the instances of a subcircuit in
    ``drop`` are left out. Returns the text and the offsets in device order.
    """
    children = {key.lower(): value for key, value in (children or {}).items()}
    drop = {name.lower() for name in drop}
    try:
        source = cells[cell.lower()]
    except KeyError:
        raise MismatchError("no subcircuit %s in the netlist" % cell)
    draw = generator(seed, copy)
    lines = [".subckt %s %s%s" % (copy, " ".join(source.ports), (" " + source.parameters) if source.parameters else "")]
    offsets = {}
    for line in source.body:
        if is_device(line):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise MismatchError("device %s of %s already has a delvtrand" % (line.split()[0], cell))
            value = float(sigma * draw.standard_normal())
            offsets[line.split()[0]] = value
            if sigma:
                line = "%s delvtrand=%.6g" % (line, value)
        elif line[:1].lower() == "x":
            words = line.split()
            placed = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if placed and placed[-1] in drop:
                continue
            targets = [index for index, word in enumerate(words) if word.lower() in children]
            if targets:
                words[targets[-1]] = children[words[targets[-1]].lower()]
                line = " ".join(words)
        lines.append(line)
    unused = [name for name in list(children) + sorted(drop)
              if not any(name in body.lower().split() for body in source.body)]
    if unused:
        raise MismatchError("%s instantiates no %s" % (cell, ", ".join(unused)))
    if not offsets and sigma:
        raise MismatchError("subcircuit %s has no device to vary" % cell)
    lines.append(".ends %s" % copy)
    return "\n".join(lines) + "\n", offsets


def wrapper(cells, cell, copy):
    """Subcircuit ``copy`` that only places ``cell``, for an instance that carries no offsets."""
    try:
        source = cells[cell.lower()]
    except KeyError:
        raise MismatchError("no subcircuit %s in the netlist" % cell)
    ports = " ".join(source.ports)
    return ".subckt %s %s\nX%s %s %s\n.ends %s\n" % (copy, ports, cell, ports, cell, copy)
