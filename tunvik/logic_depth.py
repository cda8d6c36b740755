"""Depth of the FFE update path, the longest chain of gates from the back channel's correlations to the codes.

ffe_loop registers its new codes at the end of the message's own cycle, so the logic from the ports
bc_r_* to the registers of code_* is one clk cycle. We map the module as the flow does before it
picks cells (carries by Kogge-Stone, the speed script's steps in ABC), but onto Yosys's generic
gates, and count the gates on the longest path that starts at a bc_r_* port and ends at the input of
a register that drives code_*. The count compares one RTL with another. It is not a delay.

We also count ffe_loop's generic cells the way the logic page does: all seven sources read with their
hierarchy kept, ``synth -top tunvik_logic`` and ``stat``.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("tunvik_logic.sv", "regs.sv", "sequencer.sv", "ffe_loop.sv", "dcc_loop.sv", "prbs.sv", "tx_gearbox.sv")
MODULE = "ffe_loop"
TIME_LIMIT_S = 600

# The gia steps of the flow's speed script, which map onto whatever library ABC is given
SPEED_SCRIPT = """&get -n
&st
&dch
&nf
&st
&syn2
&if -g -K 6
&synch2
&nf
&st
&syn2
&if -g -K 6
&synch2
&nf
&st
&syn2
&if -g -K 6
&synch2
&nf
&put
"""

PATH_PATTERN = re.compile(r"Longest topological path in (\S+) \(length=(-?\d+)\):\n((?:\s+\d+: .*\n)*)")
CELLS_PATTERN = re.compile(r"^=== (\S+) ===$.*?^\s+(\d+) cells$", re.M | re.S)


class LogicDepthError(ValueError):
    pass


def _yosys(script, folder):
    """Run a Yosys script from ``folder``; its log, or an error with the log's last lines."""
    (folder / "run.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(["yosys", "-s", "run.ys"], cwd=folder, capture_output=True, text=True,
                              timeout=TIME_LIMIT_S, env=env)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicDepthError("yosys did not run: %s" % error) from error
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-8:])
        raise LogicDepthError("yosys failed:\n%s" % tail)
    return done.stdout


def path_depth(source, module=MODULE, start="bc_r_*", end="code_*"):
    """Gates on the longest path from the ports ``start`` to the D inputs of the registers driving ``end``.

    Returns the count and the path's first and last signals.
    """
    source = Path(source)
    if not source.is_file():
        raise LogicDepthError("no source %s" % source)
    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary)
        (folder / "speed.abc").write_text(SPEED_SCRIPT)
        script = "\n".join([
            "read_slang %s --top %s" % (source.resolve(), module),
            "synth -top %s -flatten -run :fine" % module,
            "techmap -map +/techmap.v -map +/choices/kogge-stone.v",
            "synth -top %s -flatten -run fine: -noabc" % module,
            "abc -script speed.abc",
            "opt_clean",
            # Cells reached from the ports without crossing a register, and cells that reach the code
            # registers' D or enable inputs without crossing one, with the wires between them
            "select -set reached w:%s %%coe*" % start,
            "select -set registers w:%s %%ci1 t:$_DFF* t:$_SDFF* t:$_DFFE* %%u %%u %%i" % end,
            "select -set feeding @registers %ci1:+[D,E] %cie*",
            "select @reached @feeding %i",
            "ltp -noff",
        ]) + "\n"
        log = _yosys(script, folder)
    found = PATH_PATTERN.search(log)
    if found is None and "Executing LTP pass" in log:
        raise LogicDepthError("no path from %s to the registers of %s in %s" % (start, end, module))
    if found is None or found.group(1) != module:
        raise LogicDepthError("no longest path in the log of %s" % source)
    depth = int(found.group(2))
    steps = [line.split(":", 1)[1].split(" (via")[0].strip() for line in found.group(3).splitlines()]
    if depth < 1 or not steps:
        raise LogicDepthError("no path from %s to the registers of %s in %s" % (start, end, module))
    first, last = steps[0], steps[-1]
    if not re.match(r"\\%s" % start.replace("*", r"\S*"), first):
        raise LogicDepthError("the longest path starts at %s, not at a port %s" % (first, start))
    return depth, first, last


def module_cells(folder, module=MODULE):
    """Generic cells of ``module`` with the logic's seven sources in ``folder`` read with their hierarchy."""
    folder = Path(folder)
    missing = [name for name in SOURCES if not (folder / name).is_file()]
    if missing:
        raise LogicDepthError("no %s in %s" % (", ".join(missing), folder))
    with tempfile.TemporaryDirectory() as temporary:
        work = Path(temporary)
        files = " ".join(str((folder / name).resolve()) for name in SOURCES)
        script = ("read_slang --keep-hierarchy %s --top tunvik_logic\nsynth -top tunvik_logic\n"
                  "tee -o stat.txt stat\n" % files)
        _yosys(script, work)
        text = (work / "stat.txt").read_text()
    counts = {name.split("$")[0]: int(cells) for name, cells in CELLS_PATTERN.findall(text)}
    if module not in counts:
        raise LogicDepthError("no count of %s in the statistics" % module)
    return counts[module]


def sources_at(revision, folder):
    """Write the seven sources of ``revision`` into ``folder``."""
    for name in SOURCES:
        try:
            text = subprocess.run(["git", "show", "%s:rtl/%s" % (revision, name)], cwd=ROOT, capture_output=True,
                                  text=True, check=True).stdout
        except (OSError, subprocess.CalledProcessError) as error:
            raise LogicDepthError("no rtl/%s at %s" % (name, revision)) from error
        (Path(folder) / name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gates from bc_r_* to the code registers, and cells of ffe_loop")
    parser.add_argument("--revision", help="git revision whose rtl/ to measure, the working tree by default")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as temporary:
            folder = RTL
            if args.revision:
                folder = Path(temporary)
                sources_at(args.revision, folder)
            depth, first, last = path_depth(folder / "ffe_loop.sv")
            cells = module_cells(folder)
    except LogicDepthError as error:
        print("logic depth: %s" % error, file=sys.stderr)
        return 1
    where = args.revision or "working tree"
    print("%s: %d gates from %s to %s, %d generic cells in ffe_loop" % (where, depth, first, last, cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
