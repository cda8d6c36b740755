"""Lane bench: the whole transistor lane, from the bench's clocks and flop words to the far-end eye."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tunvik import eye as eyes
from tunvik import prbs, spice, zf
from tunvik.spice import SimulationError

UI = 40e-12
CYCLE = 4 * UI
WORD = 16 * UI

# Bench sources
CLOCK_EDGE = 15e-12
SOURCE_OHMS = 50.0
DATA_EDGE = 20e-12
DATA_OHMS = 100.0
RESET_RELEASE = 200e-12
DCC_CODE = 32
IREF = 50e-6
TERMINATION = 100.0

MAX_STEP = 1e-12
MIN_OHMS = 0.05
SETTLE_CYCLES = 12
DRIVER_SETTLE = 25e-9
DRIVER_DRIFT = 0.1e-3
FLOP = "DFFHQNx1_ASAP7_75t_R"

# Data
PREAMBLE = 32
PRBS_BITS = 127
ENERGY_UI = 112

# Pulse runs: a lone one in a field of zeros, one tap on at a time
PULSE_BIT = 8
PULSE_CODES = {"pre": 16, "main": 80, "post": 48}
NULL_MAX = 63
CURSORS = np.arange(-1, 9)
LEAD_UI = 4
TAIL_UI = 12
SETTLED = 0.02

# ngspice runs side by side, which TUNVIK_LANE_JOBS can lower to 1 where cores are shared
JOBS = max(1, min(2, int(os.environ.get("TUNVIK_LANE_JOBS", "2"))))

# Far-end arrival after the flops take a word, bounded for the first pulse run
LATENCY_ALLOWANCE = 2.3e-9

CODE_WIDTHS = (("pre", 5), ("main", 8), ("post", 6), ("null", 6))
MUX_UNITS = {"pre": 16, "main": 128, "post": 48}
ANALOG = ("xbias.", "xmuxpre.", "xmuxmain.", "xmuxpost.", "xdriver.", "xchannel.")
# The channel's nodes are left to ngspice's initial solution, since a held voltage across one of
# its inductors, even a microvolt, forces an enormous current through it.
FREE = ("xchannel.", "farp", "farn")
BENCH_NETS = r"vddip$|vddb$|one$|rstn|dsource|dflop|.*_source$"
ANALOG_NETS = {"iref", "vbn", "vbm", "prep", "pren", "mainp", "mainn", "postp", "postn", "txp", "txn", "farp", "farn"}


def bits_of(value, width):
    """Code bits, most significant first."""
    if not 0 <= value < (1 << width):
        raise SimulationError("code %r does not fit in %d bits" % (value, width))
    return [(value >> index) & 1 for index in reversed(range(width))]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    used |= instances(top)[1]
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


# Deck sections

def supplies():
    return ["* supplies: the IP's blocks, and the flops with the bench drivers",
            "Vip vddip 0 {vdd}", "Vbench vddb 0 {vdd}", "Vone one 0 {vdd}"]


def clock_sources():
    """Quadrature 6.25 GHz from the bench, rail to rail, each pin behind 50 ohm."""
    high = CYCLE / 2 - CLOCK_EDGE
    lines = ["* bench clocks"]
    for name, delay, first, second in (
        ("ckip", 0.0, "0", "{vdd}"),
        ("ckin", 0.0, "{vdd}", "0"),
        ("ckqp", UI, "0", "{vdd}"),
        ("ckqn", UI, "{vdd}", "0"),
    ):
        lines.append("V%s %s_source 0 PULSE(%s %s %gp %gp %gp %gp %gp)" % (
            name, name, first, second, delay * 1e12, CLOCK_EDGE * 1e12, CLOCK_EDGE * 1e12, high * 1e12, CYCLE * 1e12))
        lines.append("R%s %s_source %s %g" % (name, name, name, SOURCE_OHMS))
    return lines


def clock_path(release=True):
    dcc = " ".join("one" if bit else "0" for bit in bits_of(DCC_CODE, 6))
    reset = "PWL(0 0 %gp 0 %gp {vdd})" % (RESET_RELEASE * 1e12, (RESET_RELEASE + CLOCK_EDGE) * 1e12)
    return [
        "* divider reset, released by the bench",
        "Vrstn rstn_source 0 %s" % (reset if release else "0"),
        "Rrstn rstn_source rstn %g" % SOURCE_OHMS,
        "* clock path",
        "Xclkin ckip ckin ckqp ckqn clki clkib clkq clkqb vddip 0 clkin",
        "Xdcci clki %s dcci dccib vddip 0 dcc" % dcc,
        "Xdccq clkq %s dccq dccqb vddip 0 dcc" % dcc,
        "* ib and qb carry a copy of a dcc input, as the clock path asks, so each pair stays balanced",
        "Nloadibp ibload clkib vddb vddb pmos_slvt l=20n nfin=6",
        "Nloadibn ibload clkib 0 0 nmos_slvt l=20n nfin=4",
        "Cloadib ibload 0 {0.15f*wire*cfac}",
        "Nloadqbp qbload clkqb vddb vddb pmos_slvt l=20n nfin=6",
        "Nloadqbn qbload clkqb 0 0 nmos_slvt l=20n nfin=4",
        "Cloadqb qbload 0 {0.15f*wire*cfac}",
        "Xclkbuf dcci dccib dccq dccqb p0 p1 p2 p3 vddip 0 clkbuf",
        "Xclkdiv p0 rstn ck3g ck1g5 ck781 vddip 0 clkdiv",
        "* the logic's first register stands for ck781's load",
        "Xlogic 0 vddb ck781 0 logicq %s" % FLOP,
    ]


def data_sources(words, changes):
    """Complemented word bits into the flops' D, since the flops give QN."""
    lines = ["* flop words, rail to rail behind a series resistor"]
    for bit in range(16):
        level = [1 - ((word >> bit) & 1) for word in words]
        points = ["0 %s" % ("{vdd}" if level[0] else "0")]
        for index in range(1, len(words)):
            if level[index] != level[index - 1]:
                start = changes[index] - DATA_EDGE / 2
                points.append("%gp %s" % (start * 1e12, "{vdd}" if level[index - 1] else "0"))
                points.append("%gp %s" % ((start + DATA_EDGE) * 1e12, "{vdd}" if level[index] else "0"))
        lines.append("Vd%d dsource%d 0 PWL(%s)" % (bit, bit, " ".join(points)))
        lines.append("Rd%d dsource%d dflop%d %g" % (bit, bit, bit, DATA_OHMS))
        lines.append("Cd%d dflop%d 0 {0.15f*wire*cfac}" % (bit, bit))
    return lines


def serialiser():
    flops = ["Xflop%d 0 vddb ck1g5 dflop%d q%d %s" % (bit, bit, bit, FLOP) for bit in range(16)]
    return ["* the logic's output register and the serialiser"] + flops + [
        "Xser16 %s ck1g5 ck3g s0 s1 s2 s3 vddip 0 ser16" % " ".join("q%d" % bit for bit in range(16)),
    ]


def streams():
    return [["%s%s%d" % (tap, suffix, leg) for leg in range(4)] for tap in zf.TAPS for suffix in ("", "b")]


def retime():
    names = " ".join(" ".join(group) for group in streams())
    return ["* retiming", "Xretime s0 s1 s2 s3 p0 p1 p2 p3 %s vddip 0 retime" % names]


def code_pins(codes):
    pins = []
    for name, width in CODE_WIDTHS:
        pins += ["one" if bit else "0" for bit in bits_of(getattr(codes, name), width)]
    return " ".join(pins)


def driver(codes):
    lines = ["* muxes, bias and driver"]
    for tap in zf.TAPS:
        data = " ".join("%s%d" % (tap, leg) for leg in range(4))
        complement = " ".join("%sb%d" % (tap, leg) for leg in range(4))
        lines.append("Xmux%s %s %s p0 p1 p2 p3 vbm %sp %sn vddip 0 cmlmux4 units=%d" % (
            tap, data, complement, tap, tap, MUX_UNITS[tap]))
    return lines + [
        "Xbias iref vbn vbm vddip 0 txbias",
        "Iref vddb iref {%g/rfac}" % IREF,
        "Xdriver prep pren mainp mainn postp postn %s vbn txp txn vddip 0 txdrv" % code_pins(codes),
        "* channel and the bench termination",
        "Xchannel txp txn farp farn 0 channel",
        "Rterm farp farn %g" % TERMINATION,
    ]


def held_inputs():
    """Static zeros on the streams and the phases' levels at time 0, for the driver's operating point."""
    lines = ["* streams and phases held for the operating point"]
    for tap, complement in zip(streams()[0::2], streams()[1::2]):
        lines += ["V%s %s 0 0" % (name, name) for name in tap]
        lines += ["V%s %s 0 {vdd}" % (name, name) for name in complement]
    lines += ["Vp0 p0 0 0", "Vp1 p1 0 0", "Vp2 p2 0 {vdd}", "Vp3 p3 0 {vdd}"]
    return lines


def saved(probes):
    """Vectors that the probes need, v(a,b) becoming v(a) and v(b)."""
    vectors = []
    for probe in probes:
        kind, nodes = re.fullmatch(r"([vi])\((.+)\)", probe).groups()
        vectors += ["%s(%s)" % (kind, node.strip()) for node in nodes.split(",")]
    return vectors


def deck(title, header, netlist, body, control):
    text = "\n".join(body) + "\n"
    return spice.preamble(title, header, netlist, levels(netlist, text)) + text + "\n".join(control) + "\n.end\n"


def transient(stop, output, probes, start=None, state=None):
    """Transient from zero node voltages, or from an operating point held at the start file's nodes."""
    lines = [] if start is None else [".include %s" % start]
    lines += [
        ".option klu",
        ".save %s" % " ".join(saved(probes)),
        ".control",
        "tran 0.1p %.0fp 0 %gp%s" % (stop * 1e12, MAX_STEP * 1e12, "" if start else " uic"),
        "wrdata %s %s" % (output, " ".join(probes)),
    ]
    if state is not None:
        lines.append("wrnodev %s" % state)
    return lines + [".endc"]


def node_voltages(path):
    """Node voltages from a file that wrnodev wrote."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)\s*=\s*(\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise SimulationError("no node voltages in %s" % path)
    return found


# Runs

class Lane:
    """The runs of one corner, sharing the header, netlist, folder and word timing."""

    def __init__(self, header, netlist, folder, log=sys.stderr):
        self.header = header
        self.folder = Path(folder)
        self.netlist = solvable(netlist, self.folder)
        self.log = log
        self.cpu = {}
        self.vdd = spice.parameter("vdd", 0.7)
        self.first_capture = None
        self.logic = None
        self.guess = None

    def report(self, name, seconds, stop=None):
        self.cpu[name] = seconds
        span = "" if stop is None else " for %.3g ns" % (stop * 1e9)
        print("run %s: %.1f CPU s%s" % (name, seconds, span), file=self.log, flush=True)

    def simulate(self, name, stop, probes, body, start=None, state=None):
        # a whole picosecond, so that the deck's stop time and the check of it agree exactly
        stop = np.ceil(stop / 1e-12 - 1e-6) * 1e-12
        output = name + ".txt"
        control = transient(stop, output, probes, start, state)
        text = deck("* Tunvik lane: %s" % name, self.header, self.netlist, body, control)
        spice.run(text, self.folder, name, stop=stop, outputs=(output,))
        data = spice.read_table(self.folder / output)
        if data.shape[1] != len(probes) + 1:
            raise SimulationError("%s: %d columns for %d probes" % (name, data.shape[1] - 1, len(probes)))
        time, keep = np.unique(data[:, 0], return_index=True)
        if not np.all(np.isfinite(data[keep, 1:])):
            raise SimulationError("%s: the run holds values that are not finite" % name)
        return time, data[keep, 1:]

    def operating_point(self, name, codes):
        """The driver's settled state with its inputs held, as initial conditions for the lane.

        The DC operating point of the driver part printed a singular matrix at
        txdrv's code gates for some codes, however it was started, and the bench
        runner fails a run on that message. We therefore hold every node at the
        last known state for ngspice's initial solution and let the part settle
        in a transient, long enough for the bias and the channel's slow ladder
        sections, and check that it has stopped moving.
        """
        body = supplies() + held_inputs() + driver(codes)
        guess = self.folder / (name + ".guess")
        guess.write_text("".join(".ic v(%s)=%.9g\n" % item for item in sorted(self.guess.items())
                                 if not item[0].startswith(FREE)))
        nodes = name + ".ic"
        output = name + ".txt"
        control = [
            ".include %s" % guess,
            ".option klu",
            ".save v(vbn) v(farp) v(farn)",
            ".control",
            "tran 1p %.0fp 0 50p" % (DRIVER_SETTLE * 1e12),
            "wrdata %s v(vbn) v(farp,farn)" % output,
            "wrnodev %s" % nodes,
            ".endc",
        ]
        text = deck("* Tunvik lane: %s" % name, self.header, self.netlist, body, control)
        spice.run(text, self.folder, name, stop=DRIVER_SETTLE, outputs=(output,))
        data = spice.read_table(self.folder / output)
        last = data[:, 0] >= DRIVER_SETTLE - 1e-9
        drift = np.ptp(data[last, 1:], axis=0)
        if np.any(drift > DRIVER_DRIFT):
            raise SimulationError("%s: the driver still moves by %s V in its last ns" % (name, drift))
        analog = {node: value for node, value in node_voltages(self.folder / nodes).items()
                  if node.startswith(ANALOG) or node in ANALOG_NETS}
        if "vbn" not in analog:
            raise SimulationError("%s: the driver's state has no vbn" % name)
        self.guess.update(analog)
        return analog

    def bias(self):
        """txbias alone at its operating point, the first guess for the bias nodes."""
        body = supplies() + ["Xbias iref vbn vbm vddip 0 txbias", "Iref vddb iref {%g/rfac}" % IREF]
        control = [".control", "op", "wrnodev bias.ic", ".endc"]
        spice.run(deck("* Tunvik lane: bias", self.header, self.netlist, body, control), self.folder, "bias")
        found = node_voltages(self.folder / "bias.ic")
        return {node: value for node, value in found.items() if node.startswith(ANALOG) or node in ANALOG_NETS}

    def settle(self):
        """Node voltages of the lane's logic with zeros in every stage, for every run's start.

        The flops and latches give ngspice no operating point of its own (gmin
        stepping runs for minutes or fails), and a start from zero volts knocks
        the bias, whose filter then takes nanoseconds to recover. We therefore
        run the lane once from zero, sending zeros, for whole clock cycles until
        the zeros have reached the driver. Each run then starts from an
        operating point held at these voltages for the logic and at the driver's
        own operating point for the analog nodes. The run asserts the divider's
        reset at its start, which puts the divider back where the probe saw it.
        """
        stop = SETTLE_CYCLES * CYCLE
        codes = zf.Codes(0, PULSE_CODES["main"], 0, zf.UNITS - PULSE_CODES["main"])
        body = supplies() + clock_sources() + clock_path() + data_sources([0], [0.0])
        body += serialiser() + retime() + driver(codes)
        time, data = self.simulate("settle", stop, ("v(txp,txn)",), body, state="settle.ic")
        if np.max(data[time > stop - 2 * CYCLE, 0]) > 0:
            raise SimulationError("settle: the driver still sends ones %.4g s after the start" % stop)
        settled = node_voltages(self.folder / "settle.ic")
        self.guess = {node: value for node, value in settled.items() if node.startswith(ANALOG) or node in ANALOG_NETS}
        self.logic = {node: value for node, value in settled.items()
                      if not (node in self.guess or re.match(BENCH_NETS, node))}
        self.guess.update(self.bias())

    def start(self, name, codes):
        """Initial conditions of one run: the settled logic and the driver's operating point."""
        voltages = dict(self.logic)
        voltages.update(self.operating_point(name + "_op", codes))
        path = self.folder / (name + ".ic")
        path.write_text("".join(".ic v(%s)=%.9g\n" % item for item in sorted(voltages.items())
                                if not item[0].startswith(FREE)))
        return path

    def rising(self, time, clock):
        """Rising mid-rail crossings of a clock after the bench releases the divider."""
        level = clock - self.vdd / 2
        index = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
        edges = time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
        return edges[edges > RESET_RELEASE]

    def probe_clocks(self):
        """Where the divider puts ck1g5's rising edges, from the clock path alone."""
        stop = RESET_RELEASE + 2 * WORD + CYCLE
        time, data = self.simulate("clocks", stop, ("v(ck1g5)",), supplies() + clock_sources() + clock_path())
        edges = self.rising(time, data[:, 0])
        if edges.size < 2:
            raise SimulationError("ck1g5 shows %d rising edges after the reset" % edges.size)
        if np.any(np.abs(np.diff(edges) - WORD) > 0.02 * WORD):
            raise SimulationError("ck1g5 periods %s s are not %g s" % (np.diff(edges), WORD))
        self.first_capture = float(edges[0])

    def check_timing(self, name, time, clock, changes):
        """Each word must change near the middle of a ck1g5 period of the run itself."""
        edges = self.rising(time, clock)
        expected = self.first_capture + WORD * np.arange(edges.size)
        if edges.size == 0 or np.max(np.abs(edges - expected)) > 0.05 * WORD:
            raise SimulationError("%s: ck1g5 edges moved from where the clock probe put them" % name)
        for change in changes[1:]:
            if change < time[-1] and np.min(np.abs(edges - change)) < WORD / 4:
                raise SimulationError("%s: a word changes at %.4g s, too near a ck1g5 edge" % (name, change))

    def run_words(self, name, words, codes, stop):
        """The whole lane with the flops taking one word each ck1g5 period from first_capture on."""
        before = cpu_seconds()
        start = self.start(name, codes)
        changes = self.first_capture + WORD * (np.arange(len(words)) - 0.5)
        probes = ("v(farp,farn)", "v(txp,txn)", "v(ck1g5)", "i(vip)")
        body = supplies() + clock_sources() + clock_path() + data_sources(words, changes)
        body += serialiser() + retime() + driver(codes)
        time, data = self.simulate(name, stop, probes, body, start)
        self.check_timing(name, time, data[:, 2], changes)
        return time, data, cpu_seconds() - before

    # Pulse responses

    def pulse(self, tap, stop):
        code = PULSE_CODES[tap]
        units = dict(pre=0, main=0, post=0)
        units[tap] = code
        codes = zf.Codes(units["pre"], units["main"], units["post"], min(NULL_MAX, zf.UNITS - code))
        count = int(np.ceil((stop - self.first_capture) / WORD)) + 2
        bits = np.zeros(16 * count, dtype=np.uint8)
        bits[PULSE_BIT] = 1
        time, data, seconds = self.run_words("pulse_" + tap, prbs.pack_words(bits), codes, stop)
        return time, data[:, 0], code, seconds

    def pulses(self):
        """Far-end pulse of each tap per unit of code, and the far end's phase from the main tap."""
        stop = self.first_capture + PULSE_BIT * UI + LATENCY_ALLOWANCE
        time, far, code, seconds = self.pulse("main", stop)
        self.report("pulse_main", seconds, stop)
        arrival = peak_time(time, far, self.first_capture + PULSE_BIT * UI)
        quiet = arrival - LEAD_UI * UI
        response = lone_pulse(time, far, quiet) / code
        peak = peak_time(time, response, quiet)
        if peak + TAIL_UI * UI > time[-1]:
            raise SimulationError("the main pulse peaks at %.4g s, too late for its tail" % peak)
        waves = {"main": (time, response)}

        # pre and post side by side
        stop = peak + (TAIL_UI + 1) * UI
        before = cpu_seconds()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = dict(zip(("pre", "post"), pool.map(lambda tap: self.pulse(tap, stop), ("pre", "post"))))
        self.report("pulse_pre_post", cpu_seconds() - before, stop)
        for tap, (time, far, code, _) in results.items():
            waves[tap] = (time, lone_pulse(time, far, quiet) / code)

        samples = {tap: np.interp(peak + UI * CURSORS, *waves[tap]) for tap in zf.TAPS}
        return peak, samples, waves


def lone_pulse(time, far, quiet):
    """Response to the lone one: the waveform less the settled zeros' last quarter-rate cycle.

    The zeros before ``quiet`` repeat every 160 ps, so that cycle, extended,
    stands for the run without the one. The cycle before it must match it to
    within SETTLED of the pulse, or the lane had not settled.
    """
    if quiet - 2 * CYCLE < time[0]:
        raise SimulationError("no settled zeros before %.4g s" % quiet)
    cycle = quiet - CYCLE + np.mod(time - quiet, CYCLE)
    response = far - np.interp(cycle, time, far)
    grid = quiet - CYCLE + np.linspace(0, CYCLE, 161)
    drift = np.interp(grid, time, far) - np.interp(grid - CYCLE, time, far)
    height = np.max(np.abs(response[time >= quiet]))
    if np.max(np.abs(drift)) > SETTLED * height:
        raise SimulationError("the zeros before the lone one still move by %.3g V" % np.max(np.abs(drift)))
    response[time < quiet] = 0.0
    return response


def peak_time(time, response, after):
    """The far end's phase: the largest sample of the main tap's pulse, on a 0.1 ps grid."""
    grid = np.arange(after, time[-1], 0.1e-12)
    if grid.size < 2:
        raise SimulationError("no pulse after %.4g s" % after)
    values = np.interp(grid, time, response)
    best = int(np.argmax(values))
    if best == grid.size - 1:
        raise SimulationError("the main pulse still rises at the end of its run")
    return float(grid[best])


def main_cursors(samples):
    """Cursors -1, 0, +1 and beyond of each tap, as tunvik.zf takes them."""
    start = int(np.flatnonzero(CURSORS == -1)[0])
    return {tap: samples[tap][start:] for tap in zf.TAPS}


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


def plot_eye(result, time, far, paths):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    origin = result.alignment.origin
    first = origin + (PREAMBLE - 1) * UI
    last = origin + (PREAMBLE + PRBS_BITS + 1) * UI
    inside = (time >= first) & (time <= last)
    position = ((time[inside] - origin) / UI - result.best_phase + 1.0) % 2.0
    volts = far[inside] * 1e3
    breaks = np.flatnonzero(np.diff(position) < 0) + 1
    position = np.insert(position, breaks, np.nan)
    volts = np.insert(volts, breaks, np.nan)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    axes.plot(position, volts, color="tab:blue", linewidth=0.4)
    axes.axvline(1.0, color="tab:red", linewidth=0.8, label="best phase")
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("UI (best phase at 1)")
    axes.set_ylabel("far-end differential, mV")
    axes.set_title("Lane eye at %s: %.1f mV, %.2f UI, %d errors in %d bits" % (
        spice.corner(), result.height * 1e3, result.width, result.bit_errors, result.bits_compared), fontsize=8)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    for path in paths:
        figure.savefig(path, dpi=80)
        if path.stat().st_size > 80e3:
            raise SimulationError("%s is larger than 80 kB" % path)
    plt.close(figure)


def cursor_name(cursor):
    return "m%d" % -cursor if cursor < 0 else "p%d" % cursor if cursor > 0 else "0"


def run(header, netlist, folder):
    lane = Lane(header, netlist, folder)

    # clock probe and settle side by side
    before = cpu_seconds()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for job in [pool.submit(lane.probe_clocks), pool.submit(lane.settle)]:
            job.result()
    lane.report("clocks_settle", cpu_seconds() - before, SETTLE_CYCLES * CYCLE)

    # (a) pulse responses and (b) zero-forcing codes
    peak, samples, _ = lane.pulses()
    cursors = main_cursors(samples)
    codes = zf.codes(cursors)
    predicted = zf.cursors(cursors, codes)
    latency = peak - (lane.first_capture + PULSE_BIT * UI)

    # (c) the whole run
    sent = PREAMBLE + PRBS_BITS
    stop = lane.first_capture + latency + (sent + 4) * UI
    count = int(np.ceil((stop - lane.first_capture) / WORD)) + 2
    bits = sent_bits(16 * count)
    time, data, seconds = lane.run_words("prbs", prbs.pack_words(bits), codes, stop)
    lane.report("prbs", seconds, stop)
    far, near = data[:, 0], data[:, 1]

    # (d) far-end eye and (e) energy
    result = eyes.measure(time, far, UI, bits[:sent], skip=PREAMBLE, launch=lane.first_capture)
    start = eyes.align(time, near, UI, bits[:sent], skip=PREAMBLE).origin + PREAMBLE * UI
    energy = energy_pj(time, data[:, 3], lane.vdd, start)

    paths = [Path(folder) / "eye.png"]
    if os.environ.get("TUNVIK_PLOT_DIR"):
        paths.append(Path(os.environ["TUNVIK_PLOT_DIR"]) / ("lane_eye_%s.png" % spice.corner()))
    plot_eye(result, time, far, paths)

    spice.figure("bit_errors", result.bit_errors)
    spice.figure("bits_compared", result.bits_compared)
    spice.figure("eye_height_mv", result.height * 1e3)
    spice.figure("eye_width_ui", result.width)
    spice.figure("energy_pj_per_bit", energy)
    for name in ("pre", "main", "post", "null"):
        spice.figure("code_" + name, getattr(codes, name))
    spice.figure("best_phase_ui", result.best_phase)
    spice.figure("latency_ui", result.alignment.latency / UI)
    for tap in zf.TAPS:
        for cursor, value in zip(CURSORS, samples[tap]):
            if cursor <= 1:
                spice.figure("pulse_%s_%s_uv" % (tap, cursor_name(cursor)), value * 1e6)
    for cursor, value in zip(CURSORS, predicted):
        spice.figure("cursor_%s_mv" % cursor_name(cursor), value * 1e3)
    spice.figure("cpu_minutes", sum(lane.cpu.values()) / 60)
    return result


def main():
    header, netlist, folder = spice.environment()
    run(header, netlist, folder)
