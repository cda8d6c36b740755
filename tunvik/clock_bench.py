"""Clock bench: the duty and I/Q loops closed around the clock path of 16 mismatch seeds at ss.

Each seed gives every device of clkin, iqtrim, dcc, clkbuf, dcdet, qdet and
their comparators its own threshold offset. The seed's comparators are swept
through their trims with the inputs shorted, and the clock path is run at three
codes of each dcc and then of iqtrim. The RTL's dcc_loop, in Icarus, runs on
those tables and on curves interpolated between the codes, and one more run at
the final codes measures the true duty at the pulse-gate inputs.
"""

import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tunvik import mismatch, spice
from tunvik.clockpath_bench import crossings, mean_over, pulse_widths
from tunvik.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "clock.sp"
TRIM_DECK = ROOT / "benches" / "comparator_trim.sp"
RTL_BENCH = ROOT / "benches" / "clock"
LEVELS = ("dcdet", "qdet")

# Seeds and their offsets
SEEDS = 16
SIGMA = 0.020
FIRST_SEED = 1

# Clocks
PERIOD = 160e-12
QUARTER = 40e-12
DELAY = 20e-12

# Codes
DCC_BITS = 6
IQ_BITS = 5
TRIM_BITS = 5
DCC_MIDDLE = 32
IQ_MIDDLE = 16
DCC_CODES = (16, 32, 48)
IQ_CODES = (4, 16, 28)
CODE_OHMS = 1000.0
CODE_EDGE = 5e-12
CODE_LEAD = 8e-12
IQ_CODE_LEAD = 12e-12

# Runs
# Two opening cycles settle every node from the start at zero: on seed 1 at ss the sweep's inputs
# moved by at most 0.01 mV and its duties by under 0.001 % against three.
LEAD_CYCLES = 2
# The first cycle after a code change is disturbed, and a measured cycle's gate outputs reach into
# the next cycle, so a code is held three cycles and the second is measured.
CYCLES_PER_CODE = 3
# The verifying run's sclk rises in the measured cycle. The comparators sit behind their RC pairs and
# load nothing that the run measures, and the RC pairs then have the least time to leave their start.
VERIFY_CYCLES = 1
MAX_STEP = 2e-12
TRIM_LEAD = 0.5e-9
# A 5 ps step gave the same trip codes as 2 ps on seed 1 in half the time.
TRIM_STEP = 5e-12
SCLK_OHMS = 200.0
SCLK_EDGE = 10e-12
SCLK_RISE = 0.15e-9
SCLK_HIGH = 0.25e-9
# Decisions are read 250 ps or more after sclk rises; at ss one on 1 mV takes 97 ps in the detector bench.
DECISION_READ = 0.40e-9

# The comparator's mean trim step at ss, mV a code: theta runs from +31.28 mV at code 0 to
# -31.31 mV at code 31 in the detector bench at ss (schematic, no offsets).
TRIM_STEP_MV = 62.59 / 31

# The three detectors: instance, comparator, code, and the deck's nodes
DETECTORS = ("i", "q", "iq")
PROBES = ("p0", "p1", "p2", "p3", "gp_i", "gn_i", "gp_q", "gn_q", "gp_iq", "gn_iq",
          "dec_i", "dec_q", "dec_iq", "inp_i", "inn_i", "inp_q", "inn_q", "inp_iq", "inn_iq", "supply")
RC_NODES = {"i": "xdcdeti", "q": "xdcdetq", "iq": "xqdet"}


class ClockBenchError(SimulationError):
    pass


# Measurements

def pair_crossings(time, true, complement):
    """Times at which true rises through its complement, and falls through it."""
    difference = np.asarray(true, dtype=float) - np.asarray(complement, dtype=float)
    return crossings(time, difference, 0.0, 1), crossings(time, difference, 0.0, -1)


def pair_edges(time, true, complement, start, stop):
    """Each rising crossing in [start, stop) with the falling crossing that follows it."""
    rises, falls = pair_crossings(time, true, complement)
    pairs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError("pair crossing at %.4g s has no falling crossing after it" % rise)
        pairs.append((rise, later[0]))
    if not pairs:
        raise ValueError("no rising pair crossing between %.4g and %.4g s" % (start, stop))
    return np.array(pairs)


def pair_duty(time, true, complement, start, stop, period=PERIOD):
    """Duty in % of a pair, from its crossings, over the cycles that start in [start, stop)."""
    edges = pair_edges(time, true, complement, start, stop)
    return 100.0 * float(np.mean(edges[:, 1] - edges[:, 0])) / period


def windows(time, phases, start, stop, period=PERIOD):
    """Widths in s of the four windows between the pair crossings, over the I cycles in [start, stop).

    Window 0 opens at Q's rising crossing (p1 over p3) and closes at I's falling
    crossing (p0 under p2), window 1 runs to Q's falling crossing, window 2 to I's
    next rising crossing and window 3 to Q's next rising crossing. Returns the
    mean widths, the I/Q skew (Q's crossings less I's, less a quarter period,
    averaged over rising and falling) and the count of cycles.
    """
    p0, p1, p2, p3 = phases
    i_rise, i_fall = pair_crossings(time, p0, p2)
    q_rise, q_fall = pair_crossings(time, p1, p3)
    widths = []
    skews = []
    for rise in i_rise[(i_rise >= start) & (i_rise < stop)]:
        try:
            qr = q_rise[q_rise > rise][0]
            fall = i_fall[i_fall > qr][0]
            qf = q_fall[q_fall > fall][0]
            next_rise = i_rise[i_rise > qf][0]
            next_qr = q_rise[q_rise > next_rise][0]
        except IndexError:
            raise ValueError("the crossings after %.4g s do not complete a cycle" % rise)
        if next_rise - rise > 1.5 * period:
            raise ValueError("I's crossings at %.4g s are more than a period and a half apart" % rise)
        widths.append((fall - qr, qf - fall, next_rise - qf, next_qr - next_rise))
        skews.append(0.5 * ((qr - rise) + (qf - fall)) - period / 4)
    if not widths:
        raise ValueError("no I cycle starts between %.4g and %.4g s" % (start, stop))
    return np.mean(np.array(widths), axis=0), float(np.mean(skews)), len(widths)


def single_duty(time, values, level, start, stop, period=PERIOD):
    """Mean high time in % of one phase at the level, for the pulses that rise in [start, stop)."""
    _, widths = pulse_widths(time, values, level, start, stop)
    return 100.0 * float(np.mean(widths)) / period


def overlap(duty_true, duty_complement, period=PERIOD):
    """Pulse width in s that a pair's two phases have in common beyond a half period each."""
    return 0.5 * (duty_true + duty_complement - 100.0) / 100.0 * period


def detector_input(time, positive, negative, start, period=PERIOD, cycles=1):
    """Mean of the gate output into inp less that into inn, in V, over whole cycles from start."""
    stop = start + cycles * period
    return mean_over(time, positive, start, stop) - mean_over(time, negative, start, stop)


def quadratic(codes, values):
    """Coefficients of the parabola through three (code, value) points."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != (3,) or values.shape != (3,):
        raise ValueError("a curve needs exactly three codes and three values")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise ValueError("a curve holds a value that is not finite")
    if len(set(codes.tolist())) != 3:
        raise ValueError("a curve's three codes must differ")
    return np.polyfit(codes, values, 2)


def curve_value(coefficients, code):
    return float(np.polyval(coefficients, code))


def trip_code(table):
    """First trim code whose decision is 1 with the inputs shorted (32 when none is)."""
    table = list(table)
    if len(table) != 1 << TRIM_BITS or any(value not in (0, 1) for value in table):
        raise ValueError("a trim table needs %d decisions of 0 or 1" % (1 << TRIM_BITS))
    ones = [code for code, value in enumerate(table) if value == 1]
    return ones[0] if ones else len(table)


def sar_step(code, bit, decided):
    """One decision of the logic's trim search: a 1 clears the trial bit, and the next bit down is set."""
    if decided not in (0, 1):
        raise ValueError("decision %r at code %d is neither 0 nor 1" % (decided, code))
    if decided:
        code &= ~(1 << bit)
    if bit:
        code |= 1 << (bit - 1)
    return code


def search_table(tried):
    """Trim table of a comparator from the (code, decision) pairs of its search.

    The comparator decides 1 from its trip code up, so the trip code lies above
    every code that decided 0 and at or below every code that decided 1. The
    search must have pinned it to one code.
    """
    count = 1 << TRIM_BITS
    tried = list(tried)
    if not tried or any(not 0 <= code < count or decided not in (0, 1) for code, decided in tried):
        raise ValueError("a trim search needs codes of %d bits with decisions of 0 or 1" % TRIM_BITS)
    below = max([code for code, decided in tried if decided == 0], default=-1)
    trip = min([code for code, decided in tried if decided == 1], default=count)
    if trip <= below:
        raise ValueError("code %d decided 1 and code %d above it decided 0" % (trip, below))
    if trip - below != 1:
        raise ValueError("the search left the trip code between %d and %d" % (below + 1, trip))
    return [0] * trip + [1] * (count - trip)


def threshold_mv(table, trim, step_mv):
    """Comparator threshold in mV at a trim code, from its shorted-input table and the trim step.

    The threshold crosses zero half a code below the first code that decides 1,
    and falls by one step for each code up.
    """
    if not step_mv > 0:
        raise ValueError("the trim step must be positive")
    return -step_mv * (trim - trip_code(table) + 0.5)


def decision(table, trim, shorted, input_mv, step_mv):
    """The comparator's decision: from its table when shorted, else its input against its threshold."""
    if not 0 <= trim < len(table):
        raise ValueError("trim code %d out of range" % trim)
    if shorted:
        return int(table[trim])
    return int(input_mv > threshold_mv(table, trim, step_mv))


def worst(values):
    """Largest absolute value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


# Netlists and stimulus

def bits(code, count):
    if not 0 <= code < 1 << count:
        raise ValueError("code %d does not fit %d bits" % (code, count))
    return [(code >> bit) & 1 for bit in range(count - 1, -1, -1)]


def level(bit):
    return "{vdd}" if bit else "0"


def code_sources(name, count, sequence, moments):
    """One source a pin of a code bus, through CODE_OHMS, stepping to sequence[k] at moments[k]."""
    if len(sequence) != len(moments) or not sequence:
        raise ValueError("each code needs its moment")
    lines = []
    for position, bit in enumerate(range(count - 1, -1, -1)):
        levels = [bits(code, count)[position] for code in sequence]
        points = ["0 %s" % level(levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points.append("%.6gp %s" % ((moments[index] - CODE_EDGE / 2) * 1e12, level(levels[index - 1])))
                points.append("%.6gp %s" % ((moments[index] + CODE_EDGE / 2) * 1e12, level(levels[index])))
        lines.append("V%s%d %s%d_source 0 PWL(%s)" % (name, bit, name, bit, " ".join(points)))
        lines.append("R%s%d %s%d_source %s%d %g" % (name, bit, name, bit, name, bit, CODE_OHMS))
    return lines


def held(name, value):
    return ["V%s %s_source 0 %s" % (name, name, level(value)), "R%s %s_source %s %g" % (name, name, name, CODE_OHMS)]


def sclk_source(rises, high=SCLK_HIGH):
    points = ["0 0"]
    for rise in rises:
        points += ["%.6gp 0" % (rise * 1e12), "%.6gp {vdd}" % ((rise + SCLK_EDGE) * 1e12),
                   "%.6gp {vdd}" % ((rise + high) * 1e12), "%.6gp 0" % ((rise + high + SCLK_EDGE) * 1e12)]
    return ["Vsclk sclk_source 0 PWL(%s)" % " ".join(points), "Rsclk sclk_source sclk %g" % SCLK_OHMS]


def transient(stop, max_step):
    return [".csparam stop=%.6g" % stop, ".csparam max_step=%.6g" % max_step]


def write_stimulus(folder, lines, deck):
    (Path(folder) / "stimulus.spice").write_text("* Stimulus of %s, written by tunvik/clock_bench.py\n" % deck.name
                                                 + "\n".join(lines) + "\n")


# Placed copies: (cell, copy, the comparator copy it places)
COPIES = (
    ("clkin", "clkin_seed", None),
    ("iqtrim", "iqtrim_i_seed", None),
    ("iqtrim", "iqtrim_q_seed", None),
    ("dcc", "dcc_i_seed", None),
    ("dcc", "dcc_q_seed", None),
    ("clkbuf", "clkbuf_seed", None),
    ("comparator", "comparator_i_seed", None),
    ("comparator", "comparator_q_seed", None),
    ("comparator", "comparator_iq_seed", None),
    ("dcdet", "dcdet_i_seed", "comparator_i_seed"),
    ("dcdet", "dcdet_q_seed", "comparator_q_seed"),
    ("qdet", "qdet_seed", "comparator_iq_seed"),
)
EVERY_CELL = frozenset(cell for cell, _, _ in COPIES)


def seed_netlist(cells, seed, sigma=SIGMA, varied=EVERY_CELL, writer="tunvik/clock_bench.py", comparators=True):
    """Placed copies of every clock-path block for one seed.

    The cells in ``varied`` get their own offsets; every other copy only places
    its cell, and a detector copy then places the plain comparator too. Without
    ``comparators`` the detector copies leave their comparators out, for a
    deck where nothing reads them.
    """
    unknown = set(varied) - EVERY_CELL
    if unknown:
        raise ClockBenchError("no placed copy of %s" % ", ".join(sorted(unknown)))
    parts = []
    offsets = {}
    for cell, copy, child in COPIES:
        if cell == "comparator" and not comparators:
            continue
        if cell in varied or (child and not comparators):
            children = {"comparator": child} if child and comparators and "comparator" in varied else None
            drop = ("comparator",) if child and not comparators else ()
            text, drawn = mismatch.varied_copy(cells, cell, copy, seed, sigma if cell in varied else 0.0,
                                               children, drop)
            offsets[copy] = drawn
        else:
            text = mismatch.wrapper(cells, cell, copy)
        parts.append(text)
    header = "* Seed %d's device offsets, %g mV sigma on %s, written by %s\n" % (
        seed, sigma * 1e3, ", ".join(sorted(varied)) or "no cell", writer)
    if not comparators:
        header += "* The detectors' comparators, behind their RC, load nothing here and are left out.\n"
    return header + "".join(parts), offsets


def read_cells(netlist):
    text = Path(netlist).read_text()
    for level_name in LEVELS:
        text += "\n" + (spice.CIRCUITS / (level_name + ".sp")).read_text()
    return mismatch.subcircuits(text)


# Runs

@dataclass
class Run:
    time: np.ndarray
    columns: dict
    seconds: float


def run_deck(deck, folder, name, stop, output, probes):
    _, seconds = spice.execute(deck, folder, name, stop=stop, outputs=(output,))
    data = spice.read_table(Path(folder) / output)
    if data.shape[1] != len(probes) + 1:
        raise ClockBenchError("%s: %d columns, expected %d" % (name, data.shape[1], len(probes) + 1))
    time, keep = np.unique(data[:, 0], return_index=True)
    columns = {probe: data[keep, index + 1] for index, probe in enumerate(probes)}
    for probe, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ClockBenchError("%s: %s holds values that are not finite" % (name, probe))
    return Run(time, columns, seconds)


def read_decisions(run, at, vdd, name):
    """Each comparator's output at a moment, as 0 or 1; a level between the rails is an error."""
    decided = {}
    for key in DETECTORS:
        value = float(np.interp(at, run.time, run.columns["dec_" + key]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise ClockBenchError("%s: comparator %s left a decision between the rails" % (name, key))
        decided[key] = int(value > 0.5 * vdd)
    return decided


def trim_stimulus(codes):
    """Stimulus of one decision of the three comparators at their trim codes, inputs shorted at mid-rail."""
    stop = TRIM_LEAD + DECISION_READ + SCLK_EDGE
    lines = transient(stop, TRIM_STEP)
    for key in DETECTORS:
        lines += code_sources("trim" + key, TRIM_BITS, [codes[key]], [0.0])
        lines += held("short" + key, 1)
        lines += ["Vp%s vp%s 0 {vdd/2}" % (key, key), "Vn%s vn%s 0 {vdd/2}" % (key, key)]
        # The run starts from zero with uic, so each set-reset latch starts holding a 0, as the logic
        # leaves it after a reset, and its first decision is not a metastable one.
        lines.append(".ic v(xcomparator%s.q)=0 v(xcomparator%s.qb)={vdd}" % (key, key))
    lines += sclk_source([TRIM_LEAD + SCLK_RISE])
    return lines, stop


def trim_decision(folder, name, codes):
    """One decision of the three comparators at their trim codes, and its CPU seconds."""
    lines, stop = trim_stimulus(codes)
    write_stimulus(folder, lines, TRIM_DECK)
    run = run_deck(TRIM_DECK, folder, name, stop, "trim.txt", ("sclk", "dec_i", "dec_q", "dec_iq"))
    return read_decisions(run, TRIM_LEAD + DECISION_READ, spice.parameter("vdd"), name), run.seconds


def trim_search(folder):
    """The logic's 5-bit trim search on the three comparators at once, one run a decision.

    A comparator whose every decision was 1 ends at code 0 without having
    decided there, so one more run decides at code 0 for it. Returns each
    comparator's table, the codes it tried with their decisions, and the CPU
    seconds.
    """
    codes = {key: 1 << (TRIM_BITS - 1) for key in DETECTORS}
    tried = {key: [] for key in DETECTORS}
    seconds = 0.0
    for bit in range(TRIM_BITS - 1, -1, -1):
        decided, cpu = trim_decision(folder, "trim_bit%d" % bit, codes)
        seconds += cpu
        for key in DETECTORS:
            tried[key].append((codes[key], decided[key]))
            codes[key] = sar_step(codes[key], bit, decided[key])
    floor = [key for key in DETECTORS if all(decided for _, decided in tried[key])]
    if floor:
        decided, cpu = trim_decision(folder, "trim_floor", {key: 0 if key in floor else codes[key]
                                                           for key in DETECTORS})
        seconds += cpu
        for key in floor:
            tried[key].append((0, decided[key]))
    tables = {}
    for key in DETECTORS:
        try:
            tables[key] = search_table(tried[key])
        except ValueError as error:
            raise ClockBenchError("comparator %s: %s" % (key, error))
    return tables, tried, seconds


def clock_stimulus(dcc_i, dcc_q, iq, trims, moments, stop, rc_start=None, sclk_rises=()):
    """Stimulus of a clock-deck run: code sequences, held trims, open shorts, RC start and sclk."""
    lines = transient(stop, MAX_STEP)
    lines += code_sources("dcci", DCC_BITS, dcc_i, moments["i"])
    lines += code_sources("dccq", DCC_BITS, dcc_q, moments["q"])
    lines += code_sources("iqi", IQ_BITS, [(1 << IQ_BITS) - 1 - code for code in iq], moments["iqi"])
    lines += code_sources("iqq", IQ_BITS, list(iq), moments["iqq"])
    for key in DETECTORS:
        lines += code_sources("trim" + key, TRIM_BITS, [trims[key]], [0.0])
        lines += held("short" + key, 0)
    lines += sclk_source(sclk_rises)
    start = rc_start or {}
    for key in DETECTORS:
        node = RC_NODES[key]
        values = start.get(key, ("{vdd/2}", "{vdd/2}"))
        lines.append(".ic v(%s.inp)=%s v(%s.inn)=%s" % (node, values[0], node, values[1]))
    return lines


def code_moments(count, cycles):
    """Moments at which codes change, one code every ``cycles`` after the first LEAD_CYCLES.

    DCC codes move in the quiet gap just before their path's source edge, and
    iqtrim codes a little earlier, before the trim's own input edge.
    """
    index = [0] + [LEAD_CYCLES + cycles * step for step in range(1, count)]
    moments = {}
    for key, lag in (("i", 0.0), ("q", QUARTER)):
        moments[key] = [0.0] + [DELAY + lag + cycle * PERIOD - CODE_LEAD for cycle in index[1:]]
    for key, lag in (("iqi", 0.0), ("iqq", QUARTER)):
        moments[key] = [0.0] + [DELAY + lag + cycle * PERIOD - IQ_CODE_LEAD for cycle in index[1:]]
    return moments


def measure_cycle(run, start, vdd):
    """Every figure of one steady cycle whose I pair rises at or after start."""
    time, columns = run.time, run.columns
    phases = [columns[name] for name in ("p0", "p1", "p2", "p3")]
    # Half a period, so that the next cycle's crossing, a period later to within rounding, stays out
    stop = start + 0.5 * PERIOD
    result = {}
    result["duty_i_pct"] = pair_duty(time, phases[0], phases[2], start, stop)
    q_start = start + QUARTER - 0.5 * QUARTER
    result["duty_q_pct"] = pair_duty(time, phases[1], phases[3], q_start, q_start + PERIOD)
    widths, skew, _ = windows(time, phases, start, stop)
    result["windows_ps"] = [float(value) * 1e12 for value in widths]
    result["skew_ps"] = skew * 1e12
    singles = [single_duty(time, phases[index], vdd / 2, start + index * QUARTER - 0.5 * QUARTER,
                           start + index * QUARTER + 0.5 * PERIOD) for index in range(4)]
    result["single_pct"] = singles
    result["overlap_i_ps"] = overlap(singles[0], singles[2]) * 1e12
    result["overlap_q_ps"] = overlap(singles[1], singles[3]) * 1e12
    for key in DETECTORS:
        result["input_%s_mv" % key] = detector_input(time, columns["gp_" + key], columns["gn_" + key],
                                                     start + QUARTER) * 1e3
        result["mean_gp_%s" % key] = mean_over(time, columns["gp_" + key], start + QUARTER, start + QUARTER + PERIOD)
        result["mean_gn_%s" % key] = mean_over(time, columns["gn_" + key], start + QUARTER, start + QUARTER + PERIOD)
    return result


def steady_start(run, code_index, cycles=None):
    """The I pair's rising crossing that the second cycle of code code_index makes.

    The first cycle after a code change is disturbed. The search starts a
    quarter period after the source edge of the second cycle, which finds that
    edge's crossing for any path latency from a quarter period to a period and
    a quarter.
    """
    first = LEAD_CYCLES + (CYCLES_PER_CODE if cycles is None else cycles) * code_index
    # The path's latency is 117 ps at ss, 93 at tt and 80 at ff. A search from half a period took the
    # third cycle at ff, whose detector window reaches into the next code's change.
    around = DELAY + (first + 1) * PERIOD + QUARTER
    rises, _ = pair_crossings(run.time, run.columns["p0"], run.columns["p2"])
    found = rises[(rises >= around) & (rises < around + PERIOD)]
    if found.size == 0:
        raise ClockBenchError("no I crossing in the second cycle of code %d" % code_index)
    return float(found[0])


def sweep_run(folder, name, dcc_i, dcc_q, iq, trims, vdd):
    """The clock path stepping through three codes, each held CYCLES_PER_CODE; one measured cycle a code."""
    count = max(len(dcc_i), len(dcc_q), len(iq))
    sequence = [list(codes) if len(codes) == count else list(codes) * count for codes in (dcc_i, dcc_q, iq)]
    moments = code_moments(count, CYCLES_PER_CODE)
    cycles = LEAD_CYCLES + CYCLES_PER_CODE * count
    # The last measured cycle's detector window ends a quarter period after the next I crossing,
    # which steady_start finds at most a period and a half after its source edge.
    stop = DELAY + (cycles + 1) * PERIOD
    write_stimulus(folder, clock_stimulus(*sequence, trims, moments, stop), DECK)
    run = run_deck(DECK, folder, name, stop, "clock.txt", PROBES)
    points = []
    for index in range(count):
        start = steady_start(run, index)
        points.append(measure_cycle(run, start, vdd))
    return points, run.seconds


def verify_run(folder, codes, trims, rc_start, vdd):
    """The final codes held, RC nodes started at their inputs' means, and one decision."""
    cycles = LEAD_CYCLES + VERIFY_CYCLES
    decide_at = DELAY + cycles * PERIOD
    stop = decide_at + DECISION_READ + SCLK_EDGE
    moments = code_moments(1, VERIFY_CYCLES)
    lines = clock_stimulus([codes["dcc_i"]], [codes["dcc_q"]], [codes["iq"]], trims, moments, stop,
                           rc_start, [decide_at])
    write_stimulus(folder, lines, DECK)
    run = run_deck(DECK, folder, "verify", stop, "clock.txt", PROBES)
    result = measure_cycle(run, steady_start(run, 0, VERIFY_CYCLES - 1), vdd)
    # Each RC pair as sclk rises. The run starts from zero, and the gates' outputs before the clocks
    # arrive pull the RC nodes away from their started means by a few mV.
    at = decide_at
    for key in DETECTORS:
        result["rc_input_%s_mv" % key] = float(np.interp(at, run.time, run.columns["inp_" + key])
                                               - np.interp(at, run.time, run.columns["inn_" + key])) * 1e3
    result["decisions"] = read_decisions(run, decide_at + DECISION_READ, vdd, folder)
    return result, run.seconds


# Loop runs in Icarus

def icarus():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ClockBenchError("cocotb is not installed: %s" % error)
    return get_runner("icarus")


def build_loop(folder):
    """Build tb_clock with dcc_loop once for every seed, into the folder returned."""
    folder = Path(folder).resolve()
    # the runner hands the simulator this process's path, where the test module must be
    for path in (str(ROOT), str(RTL_BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = icarus()
    try:
        runner.build(sources=[ROOT / "rtl" / "dcc_loop.sv", RTL_BENCH / "tb_clock.sv"], hdl_toplevel="tb_clock",
                     build_args=["-g2012"], build_dir=folder, always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit, OSError, ValueError) as error:
        raise ClockBenchError("dcc_loop did not build (%s); see %s" % (error, folder))
    return folder


def read_loop_result(path, with_iq):
    if not Path(path).is_file():
        raise ClockBenchError("the loop run wrote no result (%s)" % path)
    try:
        result = json.loads(Path(path).read_text())
    except ValueError as error:
        raise ClockBenchError("the loop run wrote a garbled result: %s" % error)
    if not isinstance(result, dict) or result.get("finished") is not True:
        raise ClockBenchError("the loop run did not finish (%s)" % path)
    fields = [("dcc_i", 64), ("dcc_q", 64)] + ([("iq", 32)] if with_iq else [])
    for name, count in fields:
        value = result.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < count:
            raise ClockBenchError("the loop run reported %s = %r" % (name, value))
    trims = result.get("trims")
    if not isinstance(trims, dict) or sorted(trims) != sorted(DETECTORS) or \
            not all(isinstance(trims[key], int) and 0 <= trims[key] < 32 for key in DETECTORS):
        raise ClockBenchError("the loop run reported trims %r" % (trims,))
    return result


def loop_run(build, folder, name, plan):
    """One run of dcc_loop in Icarus on a seed's plan, from the build that every seed shares.

    A cocotb runner keeps each test's folder and environment on itself, so two
    seeds that shared one ran each other's plans; every run has its own.
    """
    folder = Path(folder).resolve()
    plan_path = folder / (name + "_plan.json")
    result_path = folder / (name + "_result.json")
    plan_path.write_text(json.dumps(plan, indent=1))
    if result_path.exists():
        result_path.unlink()
    # Wall time: the loop's simulator is a child of this process like every seed's ngspice, so its
    # CPU cannot be told apart from theirs while the seeds run side by side.
    began = time.monotonic()
    try:
        from cocotb_tools.runner import get_results
        xml = icarus().test(test_module="test_clock", hdl_toplevel="tb_clock", hdl_toplevel_lang="verilog",
                            build_dir=build, test_dir=folder,
                            results_xml=str(folder / (name + "_results.xml")),
                            extra_env={"CLOCK_PLAN": str(plan_path), "CLOCK_RESULT": str(result_path)},
                            log_file=folder / (name + "_loop.log"))
        tests, failed = get_results(xml)
    except (RuntimeError, SystemExit, OSError, ValueError) as error:
        raise ClockBenchError("the loop run did not run through (%s); see %s" % (error, folder))
    seconds = time.monotonic() - began
    if tests != 1 or failed:
        raise ClockBenchError("the loop run failed (%d of %d); see %s" % (failed, tests, folder))
    return read_loop_result(result_path, "iq_curve" in plan), seconds


# One seed

def plan_of(tables, step_mv, dcc_points, iq_points=None):
    plan = {"settle_cycles": 128, "track_steps": 4, "trim_step_mv": step_mv, "trim_tables": tables,
            "dcc_curve": {"codes": list(DCC_CODES),
                          "i": [point["input_i_mv"] for point in dcc_points],
                          "q": [point["input_q_mv"] for point in dcc_points]}}
    if iq_points is not None:
        plan["iq_curve"] = {"codes": list(IQ_CODES), "iq": [point["input_iq_mv"] for point in iq_points]}
    return plan


def rc_start(iq_points, iq):
    """Each RC node's start at the final codes: the mean of its own gate output, by interpolation over q."""
    start = {}
    for key in DETECTORS:
        values = []
        for side in ("gp", "gn"):
            curve = quadratic(IQ_CODES, [point["mean_%s_%s" % (side, key)] for point in iq_points])
            values.append("%.6f" % curve_value(curve, iq))
        start[key] = tuple(values)
    return start


def run_seed(seed, header, netlist, folder, cells, sigma, step_mv, loop):
    """Trim, curves, the RTL's search and the verifying run of one seed; returns its record."""
    folder = Path(folder) / ("seed%02d" % seed)
    spice.prepare(folder, header, netlist, LEVELS)
    # The sweeps read only the detectors' gates, so their decks leave the comparators out.
    full, _ = seed_netlist(cells, seed, sigma)
    light, _ = seed_netlist(cells, seed, sigma, comparators=False)
    (folder / "seed.spice").write_text(full)
    vdd = spice.parameter("vdd")
    cpu = {}
    loops = {}
    build = loop

    tables, tried, cpu["trim"] = trim_search(folder)
    middle = {key: 1 << (TRIM_BITS - 1) for key in DETECTORS}
    (folder / "seed.spice").write_text(light)
    dcc_points, cpu["dcc"] = sweep_run(folder, "dcc", DCC_CODES, DCC_CODES, [IQ_MIDDLE], middle, vdd)
    first, loops["lock"] = loop_run(build, folder, "lock", plan_of(tables, step_mv, dcc_points))

    codes = {"dcc_i": first["dcc_i"], "dcc_q": first["dcc_q"]}
    iq_points, cpu["iq"] = sweep_run(folder, "iq", [codes["dcc_i"]], [codes["dcc_q"]], IQ_CODES, first["trims"], vdd)
    second, loops["iq"] = loop_run(build, folder, "iq", plan_of(tables, step_mv, dcc_points, iq_points))
    for name in ("dcc_i", "dcc_q"):
        if second[name] != first[name]:
            raise ClockBenchError("seed %d: the second loop run ended at %s = %d, the first at %d"
                                  % (seed, name, second[name], first[name]))
    codes["iq"] = second["iq"]

    (folder / "seed.spice").write_text(full)
    verified, cpu["verify"] = verify_run(folder, codes, second["trims"], rc_start(iq_points, codes["iq"]), vdd)
    # The comparators' model against the transistors, on the input that each comparator really saw
    emulated = {}
    for key in DETECTORS:
        emulated[key] = decision(tables[key], second["trims"][key], False, verified["rc_input_%s_mv" % key], step_mv)
    record = dict(verified, seed=seed, sigma=sigma, trims=second["trims"], codes=codes, tables=tables, emulated=emulated,
                  trim_search={key: [list(pair) for pair in tried[key]] for key in DETECTORS},
                  dcc_points=dcc_points, iq_points=iq_points, spice_seconds=sum(cpu.values()), cpu=cpu,
                  loop_seconds=loops)
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return record


# Report

def summary(records, cpu_seconds):
    """Worst duty error of either pair over the seeds, and the worst I/Q skew, window and overlap.

    ``cpu_seconds`` is the whole bench's CPU, the loops' simulator and this
    process included.
    """
    if not records:
        raise ClockBenchError("no seed finished")
    if not (np.isfinite(cpu_seconds) and cpu_seconds > 0):
        raise ClockBenchError("the bench's CPU time is %r" % (cpu_seconds,))
    errors = []
    for record in records:
        errors += [record["duty_i_pct"] - 50.0, record["duty_q_pct"] - 50.0]
    dcd, index = worst(errors)
    skew, skew_index = worst([record["skew_ps"] for record in records])
    widths = np.array([record["windows_ps"] for record in records])
    narrowest = int(np.argmin(np.min(widths, axis=1)))
    return {
        "dcd_pct": dcd,
        "dcd_seed": records[index // 2]["seed"],
        "seeds": len(records),
        "skew_max_ps": skew,
        "skew_seed": records[skew_index]["seed"],
        "window_min_ps": float(np.min(widths)),
        "window_seed": records[narrowest]["seed"],
        "window_max_ps": float(np.max(widths)),
        "overlap_max_ps": worst([value for record in records
                                 for value in (record["overlap_i_ps"], record["overlap_q_ps"])])[0],
        "rc_start_error_mv": worst([record["rc_input_%s_mv" % key] - record["input_%s_mv" % key]
                                    for record in records for key in DETECTORS])[0],
        "decision_misses": sum(1 for record in records for key in DETECTORS
                               if record["decisions"][key] != record["emulated"][key]),
        "cpu_minutes": cpu_seconds / 60.0,
    }


def print_seed(record):
    codes = record["codes"]
    trims = record["trims"]
    print("seed %2d  trims %2d %2d %2d  dcc %2d %2d  q %2d  duty I %.2f %%  Q %.2f %%  skew %+.2f ps  "
          "windows %s ps  single %s %%  overlap I %+.2f Q %+.2f ps  inputs %s mV  dec %s/%s  ngspice %.0f CPU s"
          % (record["seed"], trims["i"], trims["q"], trims["iq"], codes["dcc_i"], codes["dcc_q"], codes["iq"],
             record["duty_i_pct"], record["duty_q_pct"], record["skew_ps"],
             " ".join("%.1f" % value for value in record["windows_ps"]),
             " ".join("%.2f" % value for value in record["single_pct"]),
             record["overlap_i_ps"], record["overlap_q_ps"],
             " ".join("%+.2f" % record["input_%s_mv" % key] for key in DETECTORS),
             "".join(str(record["decisions"][key]) for key in DETECTORS),
             "".join(str(record["emulated"][key]) for key in DETECTORS), record["spice_seconds"]), flush=True)


def jobs():
    """Seeds side by side: TUNVIK_JOBS, or half the cores, since signoff runs the lanes beside this bench."""
    value = os.environ.get("TUNVIK_JOBS")
    if value:
        count = int(value)
    else:
        count = len(os.sched_getaffinity(0)) // 2
    return max(1, min(count, 8, SEEDS))


def cpu_seconds():
    """CPU of this process and of every child it has waited for: ngspice, Icarus and the loop's build."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(seeds=None):
    began = cpu_seconds()
    header, netlist, folder = spice.environment()
    cells = read_cells(netlist)
    loop = build_loop(Path(folder) / "loop_build")
    chosen = list(seeds or range(FIRST_SEED, FIRST_SEED + SEEDS))
    failures = []

    def one(seed):
        try:
            return run_seed(seed, header, netlist, folder, cells, SIGMA, TRIM_STEP_MV, loop)
        except (SimulationError, ValueError) as error:
            failures.append("seed %d: %s" % (seed, error))
            return None

    print("clock bench: %d seeds, delvtrand of %g mV sigma on every device of clkin, iqtrim, dcc, clkbuf, "
          "dcdet, qdet and their comparators" % (len(chosen), SIGMA * 1e3), flush=True)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        records = [record for record in pool.map(one, chosen) if record is not None]
    for record in sorted(records, key=lambda record: record["seed"]):
        print_seed(record)
    if failures:
        raise ClockBenchError("; ".join(failures))
    result = summary(records, cpu_seconds() - began)
    for name in ("dcd_pct", "seeds", "skew_max_ps", "window_min_ps", "window_max_ps", "overlap_max_ps",
                 "decision_misses", "rc_start_error_mv", "cpu_minutes"):
        spice.figure(name, result[name])
    print("worst duty in seed %d, worst skew in seed %d, narrowest window in seed %d"
          % (result["dcd_seed"], result["skew_seed"], result["window_seed"]), flush=True)
    (Path(folder) / SUMMARY).write_text(json.dumps(dict(result, records={
        record["seed"]: str(Path(folder) / ("seed%02d" % record["seed"]) / "record.json") for record in records}),
        indent=1))


SUMMARY = "summary.json"


def narrowest_record(run):
    """The record of the seed with the narrowest window, from a clock-bench run under ``run``."""
    found = sorted(Path(run).rglob(SUMMARY))
    if len(found) != 1:
        raise ClockBenchError("%d clock-bench summaries under %s, expected one" % (len(found), run))
    try:
        summary_data = json.loads(found[0].read_text())
        path = Path(summary_data["records"][str(summary_data["window_seed"])])
    except (ValueError, KeyError, TypeError) as error:
        raise ClockBenchError("garbled clock-bench summary %s: %s" % (found[0], error))
    if not path.is_file():
        raise ClockBenchError("no record %s" % path)
    return path


if __name__ == "__main__":
    # python3 -m tunvik.clock_bench narrowest RUN prints the record that the lane of R9 takes
    try:
        if sys.argv[1:2] == ["narrowest"] and len(sys.argv) == 3:
            print(narrowest_record(sys.argv[2]))
        else:
            main([int(value) for value in sys.argv[1:]] or None)
    except SimulationError as error:
        print("clock bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
