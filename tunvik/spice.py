"""Running ngspice decks from the bench scripts."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: %s unset (run the bench with 'signoff sim')" % ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError("missing %s" % path)
    return header, netlist, folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def parameter(name, default=None):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        if default is None:
            raise SimulationError("corner parameter %s is not set" % name)
        return default
    return float(value)


def preamble(title, header, netlist, levels=()):
    """Title, corner header, cells and the hierarchical blocks above them."""
    text = header.read_text()
    lines = [title, ".include %s" % header]
    if not re.search(r"^\s*\.param\s+wire\s*=", text, re.M | re.I):
        lines.append(".param wire=%g" % parameter("wire", 1.0))
    lines.append(".include %s" % netlist)
    for level in levels:
        lines.append(".include %s" % (CIRCUITS / (level + ".sp")))
    return "\n".join(lines) + "\n"


def run(deck, folder, name, stop=None, outputs=()):
    """Run one deck in batch mode and fail on any error or early stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    path.write_text(deck)
    return run_file(path, folder, name, stop, outputs)


def prepare(folder, header, netlist, levels=()):
    """The corner and the cells of a plain deck from benches/, written into its run folder.

    The decks include corner.spice, cells.spice and stimulus.spice by bare
    name, and ngspice looks for such a file in its working folder first, so a
    deck runs from the run folder alike under the bench script and by hand.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_lines = [".include %s" % Path(header).resolve()]
    if not re.search(r"^\s*\.param\s+wire\s*=", Path(header).read_text(), re.M | re.I):
        corner_lines.append(".param wire=%g" % parameter("wire", 1.0))
    (folder / "corner.spice").write_text("\n".join(corner_lines) + "\n")
    cells = [".include %s" % Path(netlist).resolve()]
    cells += [".include %s" % (CIRCUITS / (level + ".sp")) for level in levels]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    return folder


def run_file(path, folder, name, stop=None, outputs=()):
    """Run a deck file in batch mode from a run folder and fail on any error or early stop."""
    return execute(path, folder, name, stop, outputs)[0]


def execute(path, folder, name, stop=None, outputs=()):
    """As run_file, returning the log's text and the CPU seconds of that one ngspice process."""
    folder = Path(folder)
    log = folder / (name + ".log")
    where = run_name(folder, name)
    progress("ngspice %s: started" % where)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    progress("ngspice %s: ended, %.1f CPU s" % (where, seconds))
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError("%s: ngspice exited %d, see %s" % (name, process.returncode, log))
    lines = text.splitlines()
    for number, line in enumerate(lines):
        lower = line.lower()
        if "singular matrix" in lower and recovered(lines[number + 1:]):
            continue
        if lower.startswith("error") or "fatal" in lower or "singular matrix" in lower or "timestep too small" in lower:
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    for output in outputs:
        target = folder / output
        if not target.is_file():
            raise SimulationError("%s: no output %s" % (name, target))
        if stop is not None:
            data = read_table(target)
            if data.shape[0] < 2 or data[-1, 0] < stop * (1 - 1e-6):
                raise SimulationError("%s: run stopped before %g s" % (name, stop))
    return text, seconds


# Progress

PROGRESS = threading.Lock()


def progress(message, stream=None):
    """A whole line at once on stderr, which signoff keeps in the bench's log, even from runs side by side."""
    stream = stream or sys.stderr
    with PROGRESS:
        stream.write(message + "\n")
        stream.flush()


def run_name(folder, name):
    """A run's folder under the bench's own, or the deck's name for a run in the bench's folder itself."""
    folder = Path(folder).resolve()
    top = Path(os.environ.get("SIGNOFF_DIR") or folder).resolve()
    try:
        inside = folder.relative_to(top)
    except ValueError:
        return "%s/%s" % (folder.name, name)
    return str(inside) if inside.parts else name


def recovered(following):
    """Whether gmin or source stepping finished after a singular-matrix warning.

    Dynamic gmin stepping meets a singular matrix on its first steps whenever a
    node sees only gates and off devices at the starting guess. The warning is
    harmless when a stepping method then completes, and fatal otherwise. ngspice
    goes from dynamic to true gmin stepping and then to source stepping as each
    fails, so a failed method is not the end.
    """
    for line in following:
        lower = line.lower()
        if "stepping completed" in lower:
            return True

        # one method failing hands over to the next, so only a later completion counts
        if "stepping failed" in lower:
            continue
        if "failed" in lower or lower.startswith("error") or "doing analysis" in lower:
            return False
    return False


def read_table(path):
    """Columns written by wrdata, with the repeated time columns dropped."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError("empty output %s" % path)
    if data.shape[1] > 2:
        keep = [0] + list(range(1, data.shape[1], 2))
        data = data[:, keep]
    return data


def figure(name, value):
    print("%s = %.6g" % (name, value), flush=True)
