"""Step-to-step ringing of a transient: swings that the next time points reverse.

The trapezoidal rule rings on a node whose time constant is far below the step, and the
node then moves up and down on alternate accepted points. We take the reversal at a point
as the smaller of the step into it and the step out of it when the two have opposite signs,
so a clean edge that stops with a small overshoot counts only the overshoot. A real kick,
such as a Miller bump at the start of an edge, reverses once. A zigzag is three steps in a
row with alternating signs, the mark of the integration ringing, and we take its size as the
smallest of the three.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RingingError(Exception):
    pass


@dataclass
class Reversal:
    """The largest reversal of one waveform: volts, and the time of the point where it turned."""

    volts: float
    time: float


def largest_reversal(time, values):
    """The largest step-to-step reversal of a waveform on its accepted time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise RingingError("time and values differ in shape: %s and %s" % (time.shape, values.shape))
    if len(time) < 3:
        raise RingingError("%d points, at least 3 needed" % len(time))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RingingError("non-finite time or value")
    if np.any(np.diff(time) <= 0):
        raise RingingError("time does not rise at every point")

    steps = np.diff(values)
    into = steps[:-1]
    out = steps[1:]
    swing = np.where(into * out < 0, np.minimum(np.abs(into), np.abs(out)), 0.0)
    turn = int(np.argmax(swing))
    return Reversal(float(swing[turn]), float(time[turn + 1]))


def largest_zigzag(time, values):
    """The largest zigzag, three alternating steps, with the time of its first turn."""
    if len(time) < 4:
        raise RingingError("%d points, at least 4 needed" % len(time))
    largest_reversal(time, values)
    steps = np.diff(np.asarray(values, dtype=float))
    first, second, third = steps[:-2], steps[1:-1], steps[2:]
    alternate = (first * second < 0) & (second * third < 0)
    size = np.where(alternate, np.minimum(np.minimum(np.abs(first), np.abs(second)), np.abs(third)), 0.0)
    turn = int(np.argmax(size))
    return Reversal(float(size[turn]), float(np.asarray(time, dtype=float)[turn + 1]))


# ngspice raw files

def read_raw(path):
    """Time and node voltages from an ngspice binary raw file of a real transient."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RingingError("%s: %s" % (path, error.strerror))
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RingingError("%s: no binary section" % path)
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                kinds.append(words[2].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RingingError("%s: no variable or point count in the header" % path)
    if "real" not in fields.get("flags", ""):
        raise RingingError("%s: not a real plot" % path)
    if count != len(names) or count < 2 or names[0] != "time":
        raise RingingError("%s: %d variables listed, %d counted, first %r" %
                           (path, len(names), count, names[0] if names else None))

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RingingError("%s: %d bytes of data, %d expected" % (path, len(body), 8 * count * points))
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    time = table[:, 0]
    voltages = {name: table[:, index] for index, (name, kind) in enumerate(zip(names, kinds))
                if index and kind == "voltage"}
    return time, voltages


def node_name(vector):
    """v(xclkin.uib) and xclkin.uib both give xclkin.uib."""
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def reversals(path, start=0.0, measure=largest_reversal):
    """The largest reversal (or zigzag) of every node voltage in a raw file from start on, worst first."""
    time, voltages = read_raw(path)
    keep = time >= start
    if np.count_nonzero(keep) < 4:
        raise RingingError("%s: fewer than 4 points after %g s" % (path, start))
    found = {node_name(name): measure(time[keep], values[keep]) for name, values in voltages.items()}
    return dict(sorted(found.items(), key=lambda item: -item[1].volts))


# The first points of a run from held voltages move by tens of millivolts as every node
# finds its own level, which is not ringing.
START = 5e-12


def shown(reversal):
    if reversal.volts == 0:
        return "%8.2f mV %11s" % (0.0, "")
    return "%8.2f mV %8.3f ps" % (1e3 * reversal.volts, 1e12 * reversal.time)


def main(arguments):
    """python3 -m tunvik.ringing RAW [NODE ...]: the named nodes' reversals and zigzags from 5 ps on, or the worst 20."""
    if not arguments:
        raise SystemExit("usage: python3 -m tunvik.ringing RAW [NODE ...]")
    found = reversals(arguments[0], START)
    zigzags = reversals(arguments[0], START, largest_zigzag)
    wanted = [node_name(name) for name in arguments[1:]]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RingingError("no node %s in %s" % (", ".join(missing), arguments[0]))
    print("%-36s %-23s %-23s" % ("node", "reversal", "zigzag"))
    for name in wanted or list(zigzags)[:20]:
        print("%-36s %s %s" % (name, shown(found[name]), shown(zigzags[name])))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RingingError as error:
        raise SystemExit("ringing: %s" % error)
