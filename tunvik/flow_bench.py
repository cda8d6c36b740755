"""Flow bench: the logic through the stock OpenROAD flow on ASAP7, judged on the flow's own reports."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from tunvik.spice import SimulationError, figure

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "asap7"
DESIGN = "tunvik_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


# Set while designing to read a finished run again instead of running the flow
REUSE = "TUNVIK_FLOW_REUSE"

# The report that flow/final_corners.tcl writes in the final step
CORNER_REPORT = "6_finish_corners.rpt"

# A slack from the corner report and the metric of the same session agree to the report's digits
SLACK_AGREEMENT_NS = 0.002


class FlowBenchError(SimulationError):
    pass


# Folders
def work_folder():
    return Path(os.environ.get("FLOW_WORK") or ROOT / "build" / "flow").absolute()


def folders(work):
    return {kind: Path(work) / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results", "objects")}


# Metrics
def read_metrics(path):
    """One step's metrics file as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError("no metrics %s" % path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowBenchError("garbled metrics %s: %s" % (path, error))
    if not isinstance(metrics, dict):
        raise FlowBenchError("metrics %s hold %s, not a table" % (path, type(metrics).__name__))
    return metrics


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowBenchError("metric %s is %r, not a number" % (key, value))
    return float(value)


def count(metrics, key):
    value = number(metrics, key)
    if value < 0 or value != int(value):
        raise FlowBenchError("metric %s is %r, not a count" % (key, value))
    return int(value)


def time_scale_ns(unit):
    """Nanoseconds in one time unit as OpenSTA prints it, such as 1ps."""
    match = re.fullmatch(r"\s*1\s*(ps|ns)\s*", unit or "")
    if not match:
        raise FlowBenchError("time unit %r is neither 1ps nor 1ns" % (unit,))
    return {"ps": 1e-3, "ns": 1.0}[match.group(1)]


# Corner report
SECTION = re.compile(r"^finish corner (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def corner_slacks(text, corners=CORNERS):
    """Worst slack in ns of each corner and check, from the final step's report of slack by path group."""
    unit = None
    sections = {}
    current = None
    in_units = False
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line == "finish report_units":
            in_units, current = True, None
            continue
        match = SECTION.match(line)
        if match:
            in_units = False
            corner, check = match.groups()
            if check not in CHECKS:
                raise FlowBenchError("line %d: unknown check %r" % (number_, check))
            if (corner, check) in sections:
                raise FlowBenchError("line %d: corner %s %s reported twice" % (number_, corner, check))
            current = sections[(corner, check)] = []
            continue
        if in_units:
            if line.startswith("time "):
                unit = line.split(None, 1)[1]
            continue
        if current is None:
            raise FlowBenchError("line %d outside any section: %r" % (number_, line))
        if re.fullmatch(r"Group\s+Slack", line) or re.fullmatch(r"-+", line):
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowBenchError("line %d: no slack in %r" % (number_, line))
        current.append(float(row.group(2)))

    scale = time_scale_ns(unit)
    worst = {}
    for corner in corners:
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if slacks is None:
                raise FlowBenchError("no %s section for corner %s" % (check, corner))
            if not slacks:
                raise FlowBenchError("the %s section of corner %s has no path group" % (check, corner))
            worst[(corner, check)] = min(slacks) * scale
    extra = sorted(set(corner for corner, _ in sections) - set(corners))
    if extra:
        raise FlowBenchError("the report has corners %s beyond %s" % (", ".join(extra), ", ".join(corners)))
    return worst


def check_against_metrics(worst, metrics, scale):
    """The worst over the corners must equal the final step's own worst-slack metrics."""
    for check in CHECKS:
        metric = number(metrics, "finish__timing__%s__ws" % check) * scale
        ours = min(slack for (corner, kind), slack in worst.items() if kind == check)
        if abs(metric - ours) > SLACK_AGREEMENT_NS:
            raise FlowBenchError("worst %s slack %.4f ns over the corners, but the metric says %.4f ns"
                                 % (check, ours, metric))


# Derate
def derate_pct(sdc):
    """The smallest on-chip variation derate, in percent, that the written SDC applies to every delay.

    Every early and late factor must cover cell and net delays of data and clock paths on both
    edges; a later command overrides an earlier one as in the timer.
    """
    factors = {}
    for number_, raw in enumerate(sdc.splitlines(), 1):
        tokens = raw.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        flags = {token for token in tokens[1:] if token.startswith("-")}
        values = [token for token in tokens[1:] if not token.startswith("-")]
        if len(values) != 1:
            raise FlowBenchError("line %d: a derate on objects or with no factor: %s" % (number_, raw.strip()))
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowBenchError("line %d: derate factor %r" % (number_, values[0]))
        if not math.isfinite(factor) or factor <= 0:
            raise FlowBenchError("line %d: derate factor %r" % (number_, values[0]))
        unknown = flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise",
                           "-fall"}
        if unknown:
            raise FlowBenchError("line %d: unknown derate option %s" % (number_, ", ".join(sorted(unknown))))
        kinds = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in flags]
        if not kinds:
            if "-cell_check" in flags:
                continue
            kinds = ["cell_delay", "net_delay"]
        sides = [side for side in ("early", "late") if "-" + side in flags] or ["early", "late"]
        paths = [path for path in ("data", "clock") if "-" + path in flags] or ["data", "clock"]
        edges = [edge for edge in ("rise", "fall") if "-" + edge in flags] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[(side, kind, path, edge)] = factor

    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                for edge in ("rise", "fall"):
                    key = (side, kind, path, edge)
                    if key not in factors:
                        raise FlowBenchError("no %s derate on %s %s delays (%s)" % (side, path, kind, edge))
                    factor = factors[key]
                    margins.append((1.0 - factor) if side == "early" else (factor - 1.0))
    return round(100.0 * min(margins), 6)


# Routing
def route_violations(metrics):
    """Detailed routing's DRC violations and antenna-violating nets after the route step."""
    return count(metrics, "detailedroute__route__drc_errors") + count(metrics, "detailedroute__antenna__violating__nets")


# CPU
CPU_LINE = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")


def step_cpu_seconds(text, name):
    """CPU seconds of one step from the time line that the flow writes at the end of its log."""
    matches = CPU_LINE.findall(text)
    if len(matches) != 1:
        raise FlowBenchError("log %s has %d CPU time lines, not one" % (name, len(matches)))
    user, system = matches[0]
    return float(user) + float(system)


def flow_cpu_seconds(logs):
    """CPU seconds of every finished step in a log folder."""
    paths = sorted(path for path in Path(logs).glob("*.log") if not path.name.endswith(".tmp.log"))
    if not paths:
        raise FlowBenchError("no step logs in %s" % logs)
    return sum(step_cpu_seconds(path.read_text(errors="replace"), path.name) for path in paths)


# Figures
def figures(places):
    """The bench's figures from the folders of a finished run."""
    logs, reports, results = places["logs"], places["reports"], places["results"]
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    report = reports / CORNER_REPORT
    if not report.is_file():
        raise FlowBenchError("no corner report %s" % report)
    text = report.read_text(errors="replace")
    worst = corner_slacks(text)
    check_against_metrics(worst, final, time_scale_ns(_report_unit(text)))

    sdc = results / "6_final.sdc"
    if not sdc.is_file():
        raise FlowBenchError("no final constraints %s" % sdc)

    values = {"route_violations": route_violations(route)}
    for corner in CORNERS:
        for check in CHECKS:
            values["%s_slack_%s_ns" % (check, corner)] = worst[(corner, check)]
    values["derate_pct"] = derate_pct(sdc.read_text(errors="replace"))
    values["cells"] = count(final, "finish__design__instance__count__stdcell")
    values["core_area_um2"] = number(final, "finish__design__core__area")
    values["cpu_minutes"] = flow_cpu_seconds(logs) / 60.0
    return values


def _report_unit(text):
    for line in text.splitlines():
        if line.strip().startswith("time "):
            return line.strip().split(None, 1)[1]
    return None


# Cores
def flow_cores(environment=None, available=None):
    """NUM_CORES for the flow: the environment's, or every core this process may use.

    The router threads well, and on a small machine the other benches have finished long before it
    reaches detailed routing, so a share of the cores would leave the rest idle while it routes.
    """
    environment = os.environ if environment is None else environment
    given = environment.get("NUM_CORES")
    if given is not None:
        if not re.fullmatch(r"\s*[1-9][0-9]*\s*", given):
            raise FlowBenchError("NUM_CORES is %r, not a count of cores" % (given,))
        return int(given)
    if available is None:
        available = len(os.sched_getaffinity(0))
    if available < 1:
        raise FlowBenchError("no core available to the flow")
    return available


# Run
def clear(places):
    for folder in places.values():
        if folder.exists():
            shutil.rmtree(folder)


def run_flow(work, log, cores):
    """The flow by flow/run.sh on some cores, its output in the log; returns the CPU seconds of its processes."""
    environment = dict(os.environ, FLOW_WORK=str(work), NUM_CORES=str(cores))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run(["bash", str(FLOW / "run.sh"), "flow"], cwd=ROOT, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise FlowBenchError("the flow exited %d, see %s" % (status, log))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "sim" / "flow"


def main():
    work = work_folder()
    places = folders(work)
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    if os.environ.get(REUSE) == "1":
        print("reusing the finished flow run in %s" % work, flush=True)
    else:
        cores = flow_cores()
        clear(places)
        seconds = run_flow(work, folder / "flow.log", cores)
        print("flow ran in %s on %d cores, %.1f CPU minutes measured" % (work, cores, seconds / 60.0), flush=True)

    for name, value in figures(places).items():
        figure(name, value)
