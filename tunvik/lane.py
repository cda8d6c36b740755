"""Lane bench: the whole transistor lane, from the bench's clocks and flop words to the far-end eye."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tunvik import clock_bench, driver_bench
from tunvik import eye as eyes
from tunvik import jitter, prbs, pulses as taps, spice, zf
from tunvik.spice import SimulationError

UI = 40e-12
CYCLE = 4 * UI
WORD = 16 * UI
DECK = spice.BENCHES / "lane.sp"
OUTPUT = "lane.txt"
POINT = "point.txt"

# Bench sources, as benches/lane.sp sets them
DATA_EDGE = 20e-12
RESET_RELEASE = 200e-12
MIN_OHMS = 0.05

# Runs
# A 2 ps step moved the eye by 0.74 mV and 0.0002 UI at tt and by 0.36 mV and 0.0003 UI at ss
# against 1 ps, within the 1 mV and 0.01 UI that the plan allows. At ff the trapezoidal rule's
# 2 ps run stops at a dcc's input edge, so ff keeps 1 ps (see the failure note on the ff time step).
STEPS = {"ff": 1e-12}
MAX_STEP = float(os.environ.get("TUNVIK_LANE_STEP") or STEPS.get(spice.corner(), 2e-12))
SETTLE_CYCLES = 12
SETTLE_CODES = zf.Codes(0, 80, 0, 48)
SETTLE_PHASES = [1, 1, 0, 0]
BENCH_CODES = {"pre": 0, "main": 128, "post": 0, "null": 0}

# Driver's operating point, over the last nanosecond of the driver part's hold
POINT_SPAN = 1e-9
MAIN_BITS = 8

# Data
PREAMBLE = 32
PRBS_BITS = 127
ENERGY_UI = 112
CURSORS = np.arange(-1, 9)

# From the ck1g5 edge that takes word 0 to the far-end peak of bit 0: 1.50 ns at tt in the first
# lane's main pulse run, with 5 UI to spare for the other corners
LATENCY_ALLOWANCE = 1.7e-9

# ngspice runs side by side, which TUNVIK_LANE_JOBS can lower to 1 where cores are shared
JOBS = max(1, min(4, int(os.environ.get("TUNVIK_LANE_JOBS", "4"))))

# State carried from one run to the next
ANALOG = ("xbias.", "xmuxpre.", "xmuxmain.", "xmuxpost.", "xdriver.")
ANALOG_NETS = {"iref", "vbn", "vbm", "prep", "pren", "mainp", "mainn", "postp", "postn", "txp", "txn"}
# The muxes' window gates follow the phases, so they come from the settle run with the rest of the logic.
WINDOW_GATES = r"xmux(pre|main|post)\.(nand|middle|window)\d$"
# The channel's nodes are left to ngspice's initial solution, since a held voltage across one of
# its inductors, even a microvolt, forces an enormous current through it.
FREE = ("xchannel.", "farp", "farn")
BENCH_NETS = r"vddip$|vddb$|rstn|dsource|dflop|code_|.*_source$"

# The lane with a clock-bench seed's offsets (R9): the record of that seed, from the clock bench's run
SEED_RECORD = os.environ.get("TUNVIK_CLOCK_SEED")
SEED_CELLS = frozenset(("iqtrim", "dcc", "clkbuf"))

# Without a seed's record the lane trains its clock path's codes first, on a copy with no offsets.
# TUNVIK_CLOCK_MIDDLE=1 holds the middle codes instead, as the lane ran before, for comparisons.
TRAINED_SEED = 0
TRAINED_FOLDER = "clock_trained"
MIDDLE_CODES = os.environ.get("TUNVIK_CLOCK_MIDDLE") == "1"


def bits_of(value, width):
    """Code bits, most significant first."""
    if not 0 <= value < (1 << width):
        raise SimulationError("code %r does not fit in %d bits" % (value, width))
    return [(value >> index) & 1 for index in reversed(range(width))]


# Netlist

def instances(text):
    """Subcircuits that a netlist defines and those that it instantiates."""
    joined = re.sub(r"\n\+", " ", text)
    defined = set()
    used = set()
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            defined.add(words[1])
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if names:
                used.add(names[-1])
    return defined, used


def levels(netlist, top):
    """Block files from circuits/ that the netlist and the top level need but do not define."""
    defined, used = instances(Path(netlist).read_text(errors="replace"))
    top_defined, top_used = instances(top)
    defined |= top_defined
    used |= top_used
    found = []
    while used - defined:
        name = sorted(used - defined)[0]
        path = spice.CIRCUITS / (name + ".sp")
        if not path.is_file():
            raise SimulationError("no subcircuit %s in the netlist or in circuits/" % name)
        found.append(name)
        more_defined, more_used = instances(path.read_text())
        defined |= more_defined | {name}
        used |= more_used
    return found


def solvable(netlist, folder):
    """A copy of the netlist with no resistor under 0.05 ohm.

    The kit flop's extracted netlist holds resistors of 10 micro-ohm, and with
    them ngspice finds no operating point (every stepping method fails and the
    flop's output comes out NaN). Raising them to 0.05 ohm, as signoff does for
    its own runs of kit cells, changes no delay that matters.
    """
    text = Path(netlist).read_text(errors="replace")

    def raise_resistor(match):
        try:
            small = float(match[2]) < MIN_OHMS
        except ValueError:
            return match[0]
        return match[1] + repr(MIN_OHMS) if small else match[0]

    path = Path(folder) / "cells.solvable.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)", raise_resistor, text))
    return path


# Clock path

@dataclass
class ClockSettings:
    """The clock path's codes and trims, held for a whole lane run, and the seed whose offsets it carries.

    windows_ps holds the four window widths that the clock bench's verifying
    run measured at these codes, when a record gave them.
    """

    dcc_i: int = clock_bench.DCC_MIDDLE
    dcc_q: int = clock_bench.DCC_MIDDLE
    iq: int = clock_bench.IQ_MIDDLE
    trims: dict = field(default_factory=lambda: {key: 16 for key in clock_bench.DETECTORS})
    seed: int = None
    windows_ps: tuple = ()


def read_record(path):
    """A clock-bench record's settings and its sigma, which older records leave out."""
    try:
        record = json.loads(Path(path).read_text())
        codes = record["codes"]
        settings = ClockSettings(int(codes["dcc_i"]), int(codes["dcc_q"]), int(codes["iq"]),
                                 {key: int(record["trims"][key]) for key in clock_bench.DETECTORS}, int(record["seed"]))
        sigma = float(record.get("sigma", clock_bench.SIGMA))
        if "windows_ps" in record:
            settings.windows_ps = record_windows(record["windows_ps"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError("no clock record in %s: %s" % (path, error))
    bits_of(settings.dcc_i, 6), bits_of(settings.dcc_q, 6), bits_of(settings.iq, 5)
    return settings, sigma


def record_windows(values):
    """Four window widths in ps that fill one clock period between them."""
    widths = tuple(float(value) for value in values)
    period = CYCLE * 1e12
    if len(widths) != 4 or not all(np.isfinite(width) and 0 < width < period / 2 for width in widths):
        raise ValueError("window widths %r are not four widths of a quarter period" % (values,))
    if abs(sum(widths) - period) > 0.01 * period:
        raise ValueError("window widths %r add up to %.2f ps, not %.0f ps" % (values, sum(widths), period))
    return widths


def clock_settings(path):
    """Settings from a clock-bench seed's record, or the middle codes with no offsets."""
    if not path:
        return ClockSettings()
    settings, sigma = read_record(path)
    # A record trained with no offsets would get the seed's offsets here
    if sigma != clock_bench.SIGMA:
        raise SimulationError("%s was run at %g mV sigma, and the lane places seeds at %g mV"
                              % (path, sigma * 1e3, clock_bench.SIGMA * 1e3))
    return settings


def trained_settings(path):
    """Settings from the record of a clock path trained with no offsets, which carry no seed."""
    settings, sigma = read_record(path)
    if sigma != 0.0:
        raise SimulationError("%s carries offsets of %g mV sigma, not a clock path without them"
                              % (path, sigma * 1e3))
    if not settings.windows_ps:
        raise SimulationError("%s holds no window widths" % path)
    settings.seed = None
    return settings


def trained_clock(header, netlist, folder):
    """The clock bench's trim, curves, dcc_loop and verifying run on the clock path with no offsets.

    Returns the record's path and the CPU seconds of each part. The loop's
    seconds are Icarus's wall time, as the clock bench counts them.
    """
    folder = Path(folder) / TRAINED_FOLDER
    cells = clock_bench.read_cells(netlist)
    build = clock_bench.build_loop(folder / "loop_build")
    record = clock_bench.run_seed(TRAINED_SEED, header, netlist, folder, cells, 0.0, clock_bench.TRIM_STEP_MV, build)
    seconds = {"clock_" + name: value for name, value in record["cpu"].items()}
    seconds.update({"clock_loop_" + name: value for name, value in record["loop_seconds"].items()})
    return folder / ("seed%02d" % TRAINED_SEED) / "record.json", seconds


def clock_sources(settings):
    """Static code, trim, short and sclk pins of the clock path, each through a source resistance."""
    lines = ["* clock path codes"]
    iq_i = (1 << clock_bench.IQ_BITS) - 1 - settings.iq
    buses = [("dcci", settings.dcc_i, 6), ("dccq", settings.dcc_q, 6), ("iqi", iq_i, 5), ("iqq", settings.iq, 5)]
    buses += [("trim" + key, settings.trims[key], 5) for key in clock_bench.DETECTORS]
    for name, value, width in buses:
        lines += clock_bench.code_sources(name, width, [value], [0.0])
    for key in clock_bench.DETECTORS:
        lines += clock_bench.held("short" + key, 0)
    lines += clock_bench.held("sclk", 0)
    return lines


def seed_copies(netlist, settings):
    """seed.spice: the clock path's placed copies, with the seed's offsets on iqtrim, dcc and clkbuf.

    The detectors' comparators sit behind 110 kohm and load nothing that the
    lane measures, so the lane leaves them out and saves their devices' time.
    """
    cells = clock_bench.read_cells(netlist)
    if settings.seed is None:
        return clock_bench.seed_netlist(cells, 0, 0.0, frozenset(), "tunvik/lane.py", comparators=False)[0]
    return clock_bench.seed_netlist(cells, settings.seed, clock_bench.SIGMA, SEED_CELLS, "tunvik/lane.py",
                                    comparators=False)[0]


# Stimulus

def data_sources(words, changes):
    """Complemented word bits into the flops' D, since the flops give QN."""
    lines = ["* flop words"]
    for bit in range(16):
        level = [1 - ((word >> bit) & 1) for word in words]
        points = ["0 %s" % ("{vdd}" if level[0] else "0")]
        for index in range(1, len(words)):
            if level[index] != level[index - 1]:
                start = changes[index] - DATA_EDGE / 2
                points.append("%gp %s" % (start * 1e12, "{vdd}" if level[index - 1] else "0"))
                points.append("%gp %s" % ((start + DATA_EDGE) * 1e12, "{vdd}" if level[index] else "0"))
        lines.append("Vd%d dsource%d 0 PWL(%s)" % (bit, bit, " ".join(points)))
    return lines


def logic_state(voltages):
    """The logic's nodes, the muxes' window gates among them, without the bench's own nets."""
    return {node: value for node, value in voltages.items()
            if re.match(WINDOW_GATES, node)
            or not (node.startswith(ANALOG + FREE) or node in ANALOG_NETS or re.match(BENCH_NETS, node))}


def analog_state(voltages):
    """The bias, the muxes' tails and outputs, and the driver, without the window gates."""
    return {node: value for node, value in voltages.items()
            if (node.startswith(ANALOG) or node in ANALOG_NETS) and not re.match(WINDOW_GATES, node)}


def initial(voltages):
    """.ic lines for every held node, the channel's left free."""
    return [".ic v(%s)=%.9g" % item for item in sorted(voltages.items()) if not item[0].startswith(FREE)]


# Operating point

@dataclass
class Point:
    """The driver's output common mode and the main DAC's least headroom, in volts, and the bit that has it."""

    common_mode: float
    headroom: float
    bit: int
    bench_common_mode: float = None


def window_mean(time, values, start, stop):
    """Time-weighted mean of each column over start to stop, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape[:1] != time.shape:
        raise SimulationError("a window mean needs a time column and values of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SimulationError("the record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("the record's time does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError("window %.4g to %.4g s lies outside the record's %.4g to %.4g s"
                              % (start, stop, time[0], time[-1]))
    grid = np.unique(np.concatenate(([start, stop], time[(time > start) & (time < stop)])))
    columns = values.reshape(time.size, -1)
    inside = np.column_stack([np.interp(grid, time, column) for column in columns.T])
    mean = np.trapezoid(inside, grid, axis=0) / (stop - start)
    return mean.reshape(values.shape[1:]) if values.ndim > 1 else float(mean[0])


def tail_headroom(source, middles, saturation, code):
    """Least VDS - VDSAT over the main DAC's upper devices that the code turns on, and its bit.

    middles and saturation hold each bit's mid node and vdssat, bit 0 first.
    A bit that is off carries no current, so its VDSAT means nothing and we
    leave it out. The driver bench's own headroom functions do the arithmetic.
    """
    middles = np.asarray(middles, dtype=float)
    saturation = np.asarray(saturation, dtype=float)
    if middles.shape != (MAIN_BITS,) or saturation.shape != (MAIN_BITS,):
        raise SimulationError("headroom needs %d mid nodes and %d vdssat values" % (MAIN_BITS, MAIN_BITS))
    bits = driver_bench.bits_on(code, range(MAIN_BITS))
    worst, margin = driver_bench.worst_headroom({bit: (source, middles[bit], saturation[bit]) for bit in bits})
    return float(margin), worst


def operating_point(path, code, span):
    """Common mode and headroom from the point.txt of a run of the pulse deck, averaged over its last span."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("no operating point record %s" % path)
    try:
        data = spice.read_table(path)
    except ValueError as error:
        raise SimulationError("%s is garbled: %s" % (path, error))
    if data.shape[1] != 4 + 2 * MAIN_BITS:
        raise SimulationError("%s: %d columns for %d probes" % (path, data.shape[1] - 1, 3 + 2 * MAIN_BITS))
    time, keep = np.unique(data[:, 0], return_index=True)
    mean = window_mean(time, data[keep, 1:], time[-1] - span, time[-1])
    common_mode = (mean[0] + mean[1]) / 2
    headroom, bit = tail_headroom(mean[2], mean[3:3 + MAIN_BITS], mean[3 + MAIN_BITS:], code)
    return Point(float(common_mode), headroom, bit)



def common_mode_offset_mv(lane, bench):
    """The lane's common mode less the driver bench's, in mV."""
    if not (np.isfinite(lane) and np.isfinite(bench) and lane > 0 and bench > 0):
        raise SimulationError("common modes %r and %r are not both positive voltages" % (lane, bench))
    return 1e3 * (lane - bench)


def point_figures(point):
    figures = {"common_mode_v": point.common_mode, "tail_headroom_mv": point.headroom * 1e3}
    if point.bench_common_mode is not None:
        figures["driver_common_mode_v"] = point.bench_common_mode
        figures["common_mode_offset_mv"] = common_mode_offset_mv(point.common_mode, point.bench_common_mode)
    return figures


def bench_common_mode(header, netlist, folder):
    """The driver bench's output common mode at main 128, from its own DC point on this corner's cells.

    Both carry 128 units, so the lane's driver must sit where its bench puts it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    preamble = spice.preamble("* Tunvik driver bench's DC point, from the lane", header, netlist,
                              levels=driver_bench.needed_levels(Path(netlist)))
    values, _, _ = driver_bench.operating_point(preamble, folder, BENCH_CODES)
    return (values["v(txp)"] + values["v(txn)"]) / 2


# Runs

class Lane:
    """The runs of one corner, sharing the header, netlist, folder and word timing."""

    def __init__(self, header, netlist, folder, log=sys.stderr):
        self.header = Path(header)
        self.folder = Path(folder)
        self.cells = Path(netlist)
        self.netlist = solvable(netlist, self.folder)
        self.levels = None
        self.log = log
        self.cpu = {}
        self.vdd = spice.parameter("vdd", 0.7)
        self.first_capture = None
        self.logic = None
        self.phases = None
        self.clock = clock_settings(SEED_RECORD)
        self.seed_text = None
        self.point = None
        self.bench_common_mode = None

    def report(self, name, seconds, stop=None):
        self.cpu[name] = seconds
        span = "" if stop is None else " for %.3g ns" % (stop * 1e9)
        spice.progress("run %s: %.1f CPU s%s" % (name, seconds, span), self.log)

    def simulate(self, name, stop, stimulus, max_step=MAX_STEP, start_from_zero=False):
        """One run of benches/lane.sp in its own folder."""
        # a whole picosecond, so that the deck's stop time and the check of it agree exactly
        stop = np.ceil(stop / 1e-12 - 1e-6) * 1e-12
        if self.seed_text is None:
            self.seed_text = seed_copies(self.netlist, self.clock)
        if self.levels is None:
            self.levels = levels(self.netlist, DECK.read_text() + self.seed_text)
        folder = spice.prepare(self.folder / name, self.header, self.netlist, self.levels)
        (folder / "seed.spice").write_text(self.seed_text)
        taps.write_stimulus(folder, taps.transient(stop, max_step, start_from_zero) + stimulus, "tunvik/lane.py")
        _, seconds = spice.execute(DECK, folder, "lane", stop=stop, outputs=(OUTPUT,))
        self.report(name, seconds, stop)
        data = spice.read_table(folder / OUTPUT)
        if data.shape[1] != 5:
            raise SimulationError("%s: %d columns for 4 probes" % (name, data.shape[1] - 1))
        time, keep = np.unique(data[:, 0], return_index=True)
        if not np.all(np.isfinite(data[keep, 1:])):
            raise SimulationError("%s: the run holds values that are not finite" % name)
        return time, data[keep, 1:]

    def train_clock(self):
        """The codes that the dcc and I/Q loops train with no offsets, unless a seed's record holds them."""
        if SEED_RECORD or MIDDLE_CODES:
            return
        path, seconds = trained_clock(self.header, self.cells, self.folder)
        for name, value in seconds.items():
            self.report(name, value)
        self.clock = trained_settings(path)
        self.seed_text = None
        spice.progress("clock path trained: dcc %d %d, q %d, windows %s ps"
                       % (self.clock.dcc_i, self.clock.dcc_q, self.clock.iq,
                          " ".join("%.2f" % width for width in self.clock.windows_ps)), self.log)

    def settle(self):
        """Logic state with zeros in every stage, and where the divider puts ck1g5, for every run's start.

        The flops and latches give ngspice no operating point of their own
        (gmin stepping runs for minutes or fails). We therefore run the lane
        once from zero volts, sending zeros, for whole clock cycles until the
        zeros have reached the driver, and keep the logic's node voltages at
        the end. The same run shows where the divider puts the rising edges of
        ck1g5 after the reset, and every later run asserts the reset at its
        start, which puts the divider back there.
        """
        stop = SETTLE_CYCLES * CYCLE

        # The hold capacitors on vbn take hundreds of ns to charge from zero, so the analog nodes start
        # from the driver part's own settled state and only the logic starts from zero.
        folder = spice.prepare(self.folder / "settle_op", self.header, self.netlist)
        found, seconds = taps.operating_point(folder, SETTLE_CODES, SETTLE_PHASES)
        self.report("settle_op", seconds, taps.HOLD)
        analog = analog_state(found)
        if "vbn" not in analog:
            raise SimulationError("settle_op: the driver's state has no vbn")
        stimulus = (taps.code_sources(SETTLE_CODES) + clock_sources(self.clock) + data_sources([0], [0.0])
                    + initial(analog))
        time, data = self.simulate("settle", stop, stimulus, start_from_zero=True)
        if np.max(data[time > stop - 2 * CYCLE, 1]) > 0:
            raise SimulationError("settle: the driver still sends ones %.4g s after the start" % stop)
        edges = self.rising(time, data[:, 2])
        if edges.size < 2:
            raise SimulationError("settle: ck1g5 shows %d rising edges after the reset" % edges.size)
        if np.any(np.abs(np.diff(edges) - WORD) > 0.02 * WORD):
            raise SimulationError("settle: ck1g5 periods %s s are not %g s" % (np.diff(edges), WORD))
        self.first_capture = float(edges[0])

        settled = taps.node_voltages(self.folder / "settle" / "state.ic")
        self.logic = logic_state(settled)
        missing = [name for name in ("p0", "p1", "p2", "p3") if name not in settled]
        if missing:
            raise SimulationError("settle: no voltage of %s" % ", ".join(missing))
        self.phases = [int(settled["p%d" % phase] > self.vdd / 2) for phase in range(4)]

    def start(self, codes, name="driver_op"):
        """Initial state of a run: the settled logic, and the driver part's operating point with the run's codes.

        The operating point holds the phases where the settle run left them,
        so that the muxes' tails agree with the windows that the logic holds.
        """
        folder = spice.prepare(self.folder / name, self.header, self.netlist)
        found, seconds = taps.operating_point(folder, codes, self.phases)
        analog = analog_state(found)
        if "vbn" not in analog:
            raise SimulationError("driver_op: the driver's state has no vbn")
        self.point = operating_point(folder / POINT, codes.main, POINT_SPAN)
        if self.bench_common_mode is None:
            self.bench_common_mode = bench_common_mode(self.header, self.netlist, self.folder / "driver_bench_op")
        self.point.bench_common_mode = self.bench_common_mode
        voltages = dict(self.logic)
        voltages.update(analog)
        self.report(name, seconds, taps.HOLD)
        return initial(voltages)

    def rising(self, time, clock):
        """Rising mid-rail crossings of a clock after the bench releases the divider."""
        level = clock - self.vdd / 2
        index = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
        edges = time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
        return edges[edges > RESET_RELEASE]

    def check_timing(self, name, time, clock, changes):
        """Each word must change near the middle of a ck1g5 period of the run itself."""
        edges = self.rising(time, clock)
        expected = self.first_capture + WORD * np.arange(edges.size)
        if edges.size == 0 or np.max(np.abs(edges - expected)) > 0.05 * WORD:
            raise SimulationError("%s: ck1g5 edges moved from where the settle run put them" % name)
        for change in changes[1:]:
            if change < time[-1] and np.min(np.abs(edges - change)) < WORD / 4:
                raise SimulationError("%s: a word changes at %.4g s, too near a ck1g5 edge" % (name, change))

    def run_words(self, name, words, codes, stop, max_step=MAX_STEP):
        """The whole lane with the flops taking one word each ck1g5 period from first_capture on."""
        start = self.start(codes, "driver_op" if name == "prbs" else name + "_op")
        changes = self.first_capture + WORD * (np.arange(len(words)) - 0.5)
        stimulus = taps.code_sources(codes) + clock_sources(self.clock) + data_sources(words, changes) + start
        time, data = self.simulate(name, stop, stimulus, max_step)
        self.check_timing(name, time, data[:, 2], changes)
        return time, data


# Whole run

def sent_bits(count):
    """Preamble (the last 32 bits of a PRBS7 period), the PRBS7, and its continuation as flush."""
    sequence = prbs.prbs7(PRBS_BITS + count)
    return np.concatenate((sequence[PRBS_BITS - PREAMBLE:PRBS_BITS], sequence[:count - PREAMBLE]))


def energy_pj(time, supply_current, vdd, start):
    """Energy a bit from the IP supply's mean power over ENERGY_UI whole UIs from start."""
    stop = start + ENERGY_UI * UI
    if start < time[0] or stop > time[-1]:
        raise SimulationError("energy window %.4g to %.4g s lies outside the run" % (start, stop))
    grid = np.linspace(start, stop, ENERGY_UI * 400 + 1)
    current = np.interp(grid, time, supply_current)
    power = -vdd * np.trapezoid(current, grid) / (stop - start)
    if not power > 0:
        raise SimulationError("the IP supply delivers %.4g W" % power)
    return power * UI * 1e12


# Plots kept in the repository stay small
PLOT_LIMIT = 80e3


def plot_eye(result, time, far, paths, limited=()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    origin = result.alignment.origin
    first = origin + (PREAMBLE - 1) * UI
    last = origin + (PREAMBLE + PRBS_BITS + 1) * UI
    inside = (time >= first) & (time <= last)
    position = ((time[inside] - origin) / UI - result.sampling_phase + 1.0) % 2.0
    volts = far[inside] * 1e3
    breaks = np.flatnonzero(np.diff(position) < 0) + 1
    position = np.insert(position, breaks, np.nan)
    volts = np.insert(volts, breaks, np.nan)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    axes.plot(position, volts, color="tab:blue", linewidth=0.4)
    axes.axvline(1.0, color="tab:red", linewidth=0.8, label="sampling phase")
    axes.axhline(0.0, color="grey", linewidth=0.5)

    # Sensitivity box over the width
    sensitivity = result.sensitivity * 1e3
    left = result.opening[0] - result.sampling_phase + 1.0
    axes.add_patch(Rectangle((left, -sensitivity), result.width, 2 * sensitivity, fill=False,
                             edgecolor="tab:green", linewidth=0.8, label="±%.0f mV" % sensitivity))
    axes.set_xlim(0, 2)
    axes.set_xlabel("UI (sampling phase at 1)")
    axes.set_ylabel("far-end differential, mV")
    axes.set_title("Lane eye at %s: %.1f mV, %.2f UI at ±%.0f mV, %d errors in %d bits" % (
        spice.corner(), result.height * 1e3, result.width, sensitivity, result.bit_errors,
        result.bits_compared), fontsize=8)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    for path in paths:
        figure.savefig(path, dpi=80)
    plt.close(figure)
    for path in limited:
        if path.stat().st_size > PLOT_LIMIT:
            raise SimulationError("%s is larger than %.0f kB" % (path, PLOT_LIMIT / 1e3))


def cursor_name(cursor):
    return "m%d" % -cursor if cursor < 0 else "p%d" % cursor if cursor > 0 else "0"


@dataclass
class Result:
    """What one lane run gives: its eye and energy, the codes and bits it sent, and its far-end waveform.

    bits holds every bit that the flops sent, in order: PREAMBLE bits, the
    PRBS_BITS compared, and the flush.
    """

    eye: eyes.Eye
    energy_pj_per_bit: float
    codes: zf.Codes
    pulses: taps.Pulses
    predicted: np.ndarray
    time: np.ndarray
    far: np.ndarray
    near: np.ndarray
    bits: np.ndarray
    words: list
    first_capture: float
    cpu: dict = field(default_factory=dict)
    point: Point = None
    clock: ClockSettings = None

    @property
    def cpu_minutes(self):
        return sum(self.cpu.values()) / 60


def run_count(stop, first_capture):
    return int(np.ceil((stop - first_capture) / WORD)) + 2


def run(header, netlist, folder, codes=None, words=None, pulses=None, prepare=None, max_step=MAX_STEP,
        log=sys.stderr):
    """The whole lane at the signoff corner, with the far-end eye of its PRBS run.

    codes is a tunvik.zf.Codes; without it the lane takes zero-forcing codes
    from the block deck's pulse responses, which pulses may hand in. words are
    the 16-bit flop words, d[0] sent first; without them the flops send 32 bits
    of preamble, 127 bits of PRBS7 and its continuation. Given words must hold
    the 32 preamble bits, the 127 compared bits and flush up to the run's end.
    prepare, given, runs beside the settle run as prepare(netlist, folder, jobs)
    and returns the pulses, codes and words, for a caller that trains its own.
    """
    lane = Lane(header, netlist, folder, log)

    # settle run beside the block deck's pulse runs
    def block():
        if prepare is not None:
            return prepare(lane.netlist, lane.folder, max(1, JOBS - 1))
        if pulses is not None or codes is not None:
            return pulses, codes, words
        found = taps.measure(header, lane.netlist, lane.folder, jobs=max(1, JOBS - 1))
        for name, seconds in found.runs.items():
            lane.report(name, seconds, taps.stop_time())
        return found, codes, words

    def clock_and_settle():
        lane.train_clock()
        lane.settle()

    if JOBS > 1:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(clock_and_settle), pool.submit(block)]
            jobs[0].result()
            pulses, codes, words = jobs[1].result()
    else:
        clock_and_settle()
        pulses, codes, words = block()

    # zero-forcing codes unless the caller trained its own
    predicted = np.array([])
    if pulses is not None:
        cursors = pulses.matrix(CURSORS[0], CURSORS[-1])
        if codes is None:
            codes = zf.codes(cursors)
        predicted = zf.cursors(cursors, codes)

    # the whole run
    sent = PREAMBLE + PRBS_BITS
    stop = lane.first_capture + LATENCY_ALLOWANCE + (sent + 4) * UI
    count = run_count(stop, lane.first_capture)
    if words is None:
        bits = sent_bits(16 * count)
        words = prbs.pack_words(bits)
    else:
        words = [int(word) for word in words]
        if len(words) < count:
            raise SimulationError("%d words given, the run needs %d" % (len(words), count))
        bits = prbs.unpack_words(words)
    time, data = lane.run_words("prbs", words, codes, stop, max_step)
    far, near = data[:, 0], data[:, 1]

    # far-end eye and energy
    result = eyes.measure(time, far, UI, bits[:sent], skip=PREAMBLE, launch=lane.first_capture)
    if result.alignment.origin + (sent + 2) * UI > time[-1]:
        raise SimulationError("the PRBS run ends before the eye of its last bit (latency %.4g s against %.4g s allowed)"
                              % (result.alignment.latency, LATENCY_ALLOWANCE))
    start = eyes.align(time, near, UI, bits[:sent], skip=PREAMBLE).origin + PREAMBLE * UI
    energy = energy_pj(time, data[:, 3], lane.vdd, start)
    return Result(result, energy, codes, pulses, predicted, time, far, near, np.asarray(bits), words,
                  lane.first_capture, dict(lane.cpu), lane.point, lane.clock)


def report(result, folder):
    """The bench's figures."""
    eye = result.eye
    spice.figure("bit_errors", eye.bit_errors)
    spice.figure("bits_compared", eye.bits_compared)
    spice.figure("eye_height_mv", eye.height * 1e3)
    spice.figure("eye_width_ui", eye.width)
    spice.figure("eye_width_zero_ui", eye.width_zero)
    spice.figure("energy_pj_per_bit", result.energy_pj_per_bit)
    for name in ("pre", "main", "post", "null"):
        spice.figure("code_" + name, getattr(result.codes, name))
    spice.figure("sampling_phase_ui", eye.sampling_phase)
    spice.figure("eye_height_best_mv", eye.height_best * 1e3)
    spice.figure("latency_ui", eye.alignment.latency / UI)
    for name, value in point_figures(result.point).items():
        spice.figure(name, value)
    if result.pulses is not None:
        for tap in zf.TAPS:
            for cursor, value in zip((-1, 0, 1), result.pulses.cursors(tap, -1, 1)):
                spice.figure("pulse_%s_%s_uv" % (tap, cursor_name(cursor)), value * 1e6)
        for cursor, value in zip(CURSORS, result.predicted):
            spice.figure("cursor_%s_mv" % cursor_name(cursor), value * 1e3)

    # clock path codes
    if result.clock is not None:
        spice.figure("clock_dcc_i", result.clock.dcc_i)
        spice.figure("clock_dcc_q", result.clock.dcc_q)
        spice.figure("clock_iq", result.clock.iq)
        for window, width in enumerate(result.clock.windows_ps):
            spice.figure("clock_window%d_ps" % window, width)

    # near-end jitter
    found = near_jitter(result)
    spice.figure("near_dj_ps", found.peak_to_peak * 1e12)
    spice.figure("near_dcd_ps", found.duty_distortion * 1e12)
    spice.figure("near_even_odd_ps", found.even_odd * 1e12)

    for name, seconds in result.cpu.items():
        spice.figure("cpu_%s_s" % name, seconds)
    spice.figure("cpu_minutes", result.cpu_minutes)


def near_jitter(result):
    """Crossings of v(txp,txn) over the compared bits, as a SimulationError when they cannot be read."""
    try:
        return jitter.measure(result.time, result.near, UI, result.bits[:PREAMBLE + PRBS_BITS], skip=PREAMBLE)
    except jitter.JitterError as error:
        raise SimulationError(str(error))


def draw(result, folder):
    """The eye drawn into the run folder and $TUNVIK_PLOT_DIR, after every figure is printed.

    A spread eye can draw larger than a committed plot may be, and that must not
    take a working lane's figures away, so only the copy for the repository is
    held to the size.
    """
    paths = [Path(folder) / "eye.png"]
    limited = []
    if os.environ.get("TUNVIK_PLOT_DIR"):
        limited.append(Path(os.environ["TUNVIK_PLOT_DIR"]) / ("lane_eye_%s.png" % spice.corner()))
    plot_eye(result.eye, result.time, result.far, paths + limited, limited)
