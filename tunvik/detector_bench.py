"""Detector bench: the comparator's threshold over its trim, and dcdet and qdet balanced after their trim."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tunvik import spice
from tunvik.clock_bench import pair_duty, pair_edges, sar_step
from tunvik.clockpath_bench import crossings, mean_over, transition_times
from tunvik.spice import SimulationError

COMPARATOR_DECK = spice.BENCHES / "comparator.sp"
DETECTOR_DECK = spice.BENCHES / "detector.sp"
LEVELS = ("dcdet", "qdet")
JOBS = 2

# Clocks
PERIOD = 160e-12
QUARTER = 40e-12
DELAY = 60e-12
PHASE_EDGE = 20e-12

# Trim
TRIM_BITS = 5
CODES = 1 << TRIM_BITS
MIDDLE = 16

# Comparator runs: one decision a cycle, sclk high for 200 ps, the servo's window after the decision
CYCLE = 0.5e-9
DECISION_CYCLE = 1.5e-9
RUN_LEAD = 0.2e-9
SCLK_RISE = 0.05e-9
SCLK_HIGH = 0.2e-9
SCLK_EDGE = 10e-12
WINDOW_START = 0.17e-9
WINDOW = 0.05e-9
WINDOW_RAMP = 5e-12
SERVO_FARADS = 1e-12
CODE_LEAD = 0.2e-9
CODE_EDGE = 10e-12
COMPARATOR_STEP = 2e-12

# Servo steps in mV: a full search for the first code of a run, then a short one from the last level,
# which reaches 3.9 mV either way and so covers any step under that
FIRST_STEPS = (32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.125)
LATER_STEPS = (2.0, 1.0, 0.5, 0.25, 0.125)
RESOLUTION = 0.125
OVERDRIVE = 1.0

# One device's threshold offset in the offsets run, against 20 mV sigma a device
OFFSET = 0.020

# Detector runs
# (duty error in %, skew in ps) at the sources. Duty moves at zero skew and skew at zero duty: the
# measured skew takes half of I's duty error, since I's falling crossings move with it, so settings
# that moved both together could not tell the two apart. The first setting also holds the opening
# cycles, whose start-up the later runs take out.
SETTINGS = ((0.0, 0.0), (0.0, -1.0), (-0.5, 0.0), (0.5, 0.0), (0.0, 1.0))
LEAD_CYCLES = 1
SEGMENT_CYCLES = 1
MEASURED_CYCLES = 1
AVERAGE_STEP = 1e-12
DECISION_STEP = 2e-12
DECIDE_CYCLES = 1
DECIDE_LAG = 25e-12
DECISION_READ = 0.25e-9
CONFIRM_DUTY = 0.05
CONFIRM_SKEW = 0.05
DETECTORS = ("i", "q", "iq")
INSTANCES = {"i": "xdcdeti", "q": "xdcdetq", "iq": "xqdet"}
PROBES = ("p0", "p1", "p2", "p3", "sclk",
          "gp_i", "gn_i", "inp_i", "inn_i", "dec_i",
          "gp_q", "gn_q", "inp_q", "inn_q", "dec_q",
          "gp_iq", "gn_iq", "inp_iq", "inn_iq", "dec_iq",
          "gatep_i", "gaten_i", "gatep_iq", "gaten_iq")


# Measurements

def threshold(levels, decisions, tolerance=0.05):
    """Threshold in mV from the input levels of a series of decisions, and the width of its bracket.

    The threshold lies between the lowest level decided 1 and the highest decided 0.
    Levels that overlap by up to ``tolerance`` (the drift of a level read at the
    clock edge) are accepted, and the middle of the overlap is returned.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or decisions.shape != levels.shape:
        raise ValueError("levels and decisions must be one-dimensional and of equal length")
    if not np.all(np.isfinite(levels)) or not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a level is not finite or a decision is neither 0 nor 1")
    ones = levels[decisions == 1]
    zeros = levels[decisions == 0]
    if levels.size == 0:
        raise ValueError("no decisions")
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("every decision was %d, so the threshold lies outside the levels tried" % int(decisions[0]))
    low, high = float(np.max(zeros)), float(np.min(ones))
    if low - high > tolerance:
        raise ValueError("a level of %.4f mV decided 1 and a higher one of %.4f mV decided 0" % (high, low))
    return 0.5 * (low + high), high - low


def trim_steps(thresholds):
    """Fall of the threshold from each code to the next, in mV; positive where the trim works as it should."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("need a finite threshold for each of the %d codes" % CODES)
    return thresholds[:-1] - thresholds[1:]


def decision_time(time, sclk, dec, level, after):
    """Time from sclk's first rise through level after ``after`` to dec's next crossing of level."""
    rises = crossings(time, sclk, level, 1)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise ValueError("sclk does not rise after %.4g s" % after)
    edges = np.concatenate((crossings(time, dec, level, 1), crossings(time, dec, level, -1)))
    edges = edges[edges > rises[0]]
    if edges.size == 0:
        raise ValueError("dec does not change after sclk rises at %.4g s" % rises[0])
    return float(np.min(edges) - rises[0])


def sar(decide, bits=TRIM_BITS):
    """The logic's search from the middle code; ``decide(code)`` is the decision at a code.

    Returns the final code and the codes tried.
    """
    code = 1 << (bits - 1)
    tried = []
    for bit in range(bits - 1, -1, -1):
        tried.append(code)
        code = sar_step(code, bit, decide(code))
    return code, tried


def iq_skew(time, phases, start, stop, period=PERIOD):
    """Q's crossings less I's, less a quarter period, averaged over rising and falling, in s.

    I's cycles are those whose p0-over-p2 crossing rises in [start, stop), and each is
    paired with the first Q crossing after it. Positive when Q is late.
    """
    p0, p1, p2, p3 = phases
    i_edges = pair_edges(time, p0, p2, start, stop)
    q_edges = pair_edges(time, p1, p3, start, stop + period)
    skews = []
    for i_rise, i_fall in i_edges:
        later = q_edges[q_edges[:, 0] > i_rise]
        if later.size == 0:
            raise ValueError("no Q crossing after the I crossing at %.4g s" % i_rise)
        q_rise, q_fall = later[0]
        skews.append(0.5 * ((q_rise - i_rise) + (q_fall - i_fall)) - period / 4)
    return float(np.mean(skews))


def detector_input(time, positive, negative, start, cycles, period=PERIOD):
    """Mean of gp less mean of gn over whole cycles from start, in V."""
    if cycles < 1:
        raise ValueError("need at least one whole cycle")
    stop = start + cycles * period
    return mean_over(time, positive, start, stop) - mean_over(time, negative, start, stop)


def balance(settings, inputs, target):
    """Setting at which a detector's input equals target, from a straight line through the points.

    The answer may lie at most half the points' span outside them.
    """
    settings = np.asarray(settings, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if settings.ndim != 1 or inputs.shape != settings.shape or settings.size < 2:
        raise ValueError("need at least two settings with an input each")
    if not (np.all(np.isfinite(settings)) and np.all(np.isfinite(inputs)) and np.isfinite(target)):
        raise ValueError("a setting, input or target is not finite")
    span = np.ptp(settings)
    if not span > 0:
        raise ValueError("the settings do not differ")
    slope, offset = np.polyfit(settings, inputs, 1)
    if slope == 0:
        raise ValueError("the input does not move with the setting")
    found = (target - offset) / slope
    if found < np.min(settings) - 0.5 * span or found > np.max(settings) + 0.5 * span:
        raise ValueError("the balance at %.4g lies far outside the settings tried" % found)
    return float(found)


def plane(settings, values):
    """Coefficients (c0, c1, c2) of value = c0 + c1 * duty error + c2 * skew, fitted over the settings."""
    settings = np.asarray(settings, dtype=float)
    values = np.asarray(values, dtype=float)
    if settings.ndim != 2 or settings.shape[1] != 2 or values.shape != (settings.shape[0],):
        raise ValueError("need a value for each (duty error, skew) setting")
    if not (np.all(np.isfinite(settings)) and np.all(np.isfinite(values))):
        raise ValueError("a setting or value is not finite")
    matrix = np.column_stack((np.ones(len(values)), settings))
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("the settings do not move duty and skew apart")
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def plane_value(coefficients, duty_error, skew):
    return float(coefficients[0] + coefficients[1] * duty_error + coefficients[2] * skew)


def sources_for(settings, inputs_i, inputs_iq, target_i, target_iq):
    """Source duty error and skew at which the planes through both detectors' inputs meet their targets.

    The answer may lie at most half the settings' span outside them on either axis.
    """
    settings = np.asarray(settings, dtype=float)
    first = plane(settings, inputs_i)
    second = plane(settings, inputs_iq)
    if not (np.isfinite(target_i) and np.isfinite(target_iq)):
        raise ValueError("a target is not finite")
    matrix = np.array([first[1:], second[1:]])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise ValueError("the detectors' inputs do not move apart with the settings")
    found = np.linalg.solve(matrix, [target_i - first[0], target_iq - second[0]])
    low, high = settings.min(axis=0), settings.max(axis=0)
    span = high - low
    if np.any(found < low - 0.5 * span) or np.any(found > high + 0.5 * span):
        raise ValueError("the sources %s lie far outside the settings tried" % found)
    return float(found[0]), float(found[1])


def line_of(settings, points, axis):
    """The points of the settings that move only the given axis (0 duty, 1 skew), the other held at 0."""
    other = 1 - axis
    chosen = [point for setting, point in zip(settings, points) if setting[other] == 0.0]
    if len({setting[axis] for setting in settings if setting[other] == 0.0}) < 2:
        raise ValueError("fewer than two settings move axis %d alone" % axis)
    return chosen


def time_constant(time, node, drive, start, cycles, period=PERIOD):
    """Time constant of an RC node charging from its drive, in s, from whole cycles after start.

    In each cycle the node moves by its period times the drive's mean less the
    node's mean, over tau.
    """
    if cycles < 1:
        raise ValueError("need at least one whole cycle")
    taus = []
    for cycle in range(cycles):
        begin = start + cycle * period
        end = begin + period
        moved = float(np.interp(end, time, node) - np.interp(begin, time, node))
        pull = mean_over(time, drive, begin, end) - mean_over(time, node, begin, end)
        if abs(moved) < 1e-6 or moved * pull <= 0:
            raise ValueError("the node does not follow its drive in the cycle from %.4g s" % begin)
        taus.append(pull * period / moved)
    return float(np.mean(taus))


def steady_offset(time, drive, start, tau, at, period=PERIOD):
    """Where an RC node fed by a periodic drive sits against its mean at instant ``at``, in V.

    For a time constant far longer than the period the node's ripple is the
    integral of the drive less its mean, over tau, with no mean of its own. The
    drive is taken over the whole cycle from start, and ``at`` is folded into it.
    """
    if not tau > 0:
        raise ValueError("the time constant must be positive")
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise ValueError("the cycle from %.4g s lies outside the waveform" % start)
    grid = start + np.linspace(0.0, period, 2049)
    values = np.interp(grid, time, drive)
    values = values - mean_over(grid, values, start, stop)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    integral = integral - mean_over(grid, integral, start, stop)
    folded = start + np.mod(at - start, period)
    return float(np.interp(folded, grid, integral)) / tau


def start_kick(time, drive, tau, period=PERIOD):
    """How far the first period's drive moves an RC node against a steady period, in V.

    The run's first instant forces the phases and gate outputs to settled
    levels, while in a steady cycle some of them are still switching then, so
    the first period's drive differs from the next one's. Its integral less
    the next period's, over tau, is the lasting error that the first period
    leaves on the node.
    """
    if not tau > 0:
        raise ValueError("the time constant must be positive")
    start = time[0]
    if start + 2 * period > time[-1]:
        raise ValueError("the waveform holds less than two periods")
    first = mean_over(time, drive, start, start + period)
    second = mean_over(time, drive, start + period, start + 2 * period)
    return (first - second) * period / tau


def ripple(time, values, start, period=PERIOD):
    """Peak-to-peak of a waveform over one cycle from start, less the straight line between its ends."""
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise ValueError("the cycle from %.4g s lies outside the waveform" % start)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    trend = v[0] + (v[-1] - v[0]) * (t - start) / period
    return float(np.ptp(v - trend))


def device_groups(text, cell):
    """Devices of subcircuit ``cell`` grouped by all but their names, as (first name, count) in order.

    Fingers of one device differ only in name, so one of them stands for the group.
    """
    groups = {}
    inside = False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            key = " ".join(words[1:]).lower()
            if key in groups:
                groups[key][1] += 1
            else:
                groups[key] = [words[0], 1]
    if not groups:
        raise ValueError("subcircuit %s has no devices" % cell)
    return [tuple(group) for group in groups.values()]


def varied(text, device, offset):
    """Netlist text with one device given a threshold offset in V."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise ValueError("device %s appears %d times" % (device, len(found)))
    body, dollar, comment = lines[found[0]].partition("$")
    if "delvtrand" in body.lower():
        raise ValueError("device %s already has an offset" % device)
    lines[found[0]] = "%s delvtrand=%.6g%s" % (body.rstrip(), offset, ("  " + dollar + comment) if dollar else "")
    return "\n".join(lines)


def spread(shifts, counts):
    """Sigma of the sum of independent shifts, each group's shift counted once for each of its devices."""
    shifts = np.asarray(shifts, dtype=float)
    counts = np.asarray(counts)
    if shifts.shape != counts.shape or shifts.size == 0 or not np.all(np.isfinite(shifts)) or np.any(counts < 1):
        raise ValueError("need a finite shift and a count of at least one for each group")
    return float(np.sqrt(np.sum(counts * shifts ** 2)))


def trim_reach(thresholds):
    """Trim range in mV each way from the middle of codes 15 and 16, at its nearer end.

    ``thresholds`` maps each code to its threshold (a full table or the four codes
    used). Code 0 sits highest, so a reach that is not positive means a trim that
    runs the wrong way.
    """
    needed = (0, MIDDLE - 1, MIDDLE, CODES - 1)
    try:
        values = [float(thresholds[code]) for code in needed]
    except (IndexError, KeyError) as error:
        raise ValueError("the trim reach needs the thresholds of codes %s" % (needed,)) from error
    if not all(np.isfinite(values)):
        raise ValueError("a threshold of codes %s is not finite" % (needed,))
    top, below, above, bottom = values
    middle = 0.5 * (below + above)
    reach = min(top - middle, middle - bottom)
    if reach <= 0:
        raise ValueError("the trim does not span the middle: %.3f mV at code 0, %.3f at code 31" % (top, bottom))
    return reach


# Stimulus

def pwl(points):
    return "pwl(%s)" % " ".join("%.6gp %.6g" % (at * 1e12, value) for at, value in points)


def transient(stop, max_step):
    return [".csparam stop=%.6g" % stop, ".csparam max_step=%.6g" % max_step]


def write_stimulus(folder, lines):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text("* Stimulus written by tunvik/detector_bench.py\n" + "\n".join(lines) + "\n")


def bits(code):
    if not 0 <= code < CODES:
        raise ValueError("trim code %d out of range" % code)
    return [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def schedule(codes, first=FIRST_STEPS, later=LATER_STEPS):
    """(code, step in mV after the decision) for each decision of a comparator run."""
    decisions = []
    for index, code in enumerate(codes):
        steps = first if index == 0 else later
        decisions += [(code, step) for step in steps] + [(code, 0.0)]
    return decisions


def sclk_points(rises, vdd, high=SCLK_HIGH):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + SCLK_EDGE, vdd), (rise + high, vdd), (rise + high + SCLK_EDGE, 0.0)]
    return points


def comparator_stimulus(decisions, vdd, start_mv, cycle=CYCLE):
    count = len(decisions)
    stop = RUN_LEAD + count * cycle
    lines = transient(stop, COMPARATOR_STEP)
    lines.append("Vsclk sclk_source 0 %s" % pwl(sclk_points(decision_moments(count, cycle) + SCLK_RISE, vdd)))

    # servo windows and steps
    area = WINDOW - WINDOW_RAMP
    window = [(0.0, 0.0)]
    step = [(0.0, 0.0)]
    for k, (_, millivolts) in enumerate(decisions):
        begin = RUN_LEAD + k * cycle + WINDOW_START
        window += [(begin, 0.0), (begin + WINDOW_RAMP, 1.0), (begin + WINDOW - WINDOW_RAMP, 1.0), (begin + WINDOW, 0.0)]
        step += [(begin - 2 * CODE_EDGE, step[-1][1]), (begin - CODE_EDGE, millivolts * 1e-3 * SERVO_FARADS / area)]
    lines.append("Vwindow window 0 %s" % pwl(window))
    lines.append("Vstep step 0 %s" % pwl(step))

    # trim pins, changed before the first decision of each code
    for position, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
        levels = [bits(code)[position] for code, _ in decisions]
        points = [(0.0, vdd * levels[0])]
        for k in range(1, count):
            if levels[k] != levels[k - 1]:
                moment = RUN_LEAD + k * cycle - CODE_LEAD
                points += [(moment, vdd * levels[k - 1]), (moment + CODE_EDGE, vdd * levels[k])]
        lines.append("Vtrim%d t%d_source 0 %s" % (bit, bit, pwl(points)))

    # inputs at their start, and the set-reset latch holding a 0
    half = 0.5 * start_mv * 1e-3
    lines.append(".ic v(servo)=%.6g v(inp)=%.6g v(inn)=%.6g" % (2 * half, vdd / 2 + half, vdd / 2 - half))
    lines.append(".ic v(xcomparator.gatep)=%.6g v(xcomparator.gaten)=%.6g" % (vdd / 2 + half, vdd / 2 - half))
    lines.append(".ic v(xcomparator.q)=0 v(xcomparator.qb)=%.6g" % vdd)
    return lines, stop


def decision_moments(count, cycle=CYCLE):
    """Start of each decision's cycle in a comparator run."""
    return RUN_LEAD + cycle * np.arange(count)


def phase_points(settings_by_cycle, vdd):
    """PWL points of p0 to p3 for one (duty error in %, skew in ps) of the I pair a cycle."""
    changes = {phase: [] for phase in range(4)}
    for cycle, (duty_error, skew) in enumerate(settings_by_cycle):
        rise = DELAY + cycle * PERIOD
        fall = rise + PERIOD * (50.0 + duty_error) / 100.0
        q_rise = rise + QUARTER + skew * 1e-12
        changes[0] += [(rise, 1), (fall, 0)]
        changes[2] += [(rise, 0), (fall, 1)]
        changes[1] += [(q_rise, 1), (q_rise + PERIOD / 2, 0)]
        changes[3] += [(q_rise, 0), (q_rise + PERIOD / 2, 1)]
    # The run starts where a steady cycle has I low and Q high, so it opens with the Q edge that ends
    # the cycle before.
    _, skew = settings_by_cycle[0]
    q_fall = DELAY + QUARTER + skew * 1e-12 - PERIOD / 2
    if q_fall - PHASE_EDGE / 2 <= 0:
        raise ValueError("the first cycle starts too early for its skew of %g ps" % skew)
    changes[1].insert(0, (q_fall, 0))
    changes[3].insert(0, (q_fall, 1))
    first = {0: 0, 1: 1, 2: 1, 3: 0}
    sources = {}
    for phase, events in changes.items():
        points = [(0.0, vdd * first[phase])]
        level = first[phase]
        for at, value in sorted(events):
            if value != level:
                points += [(at - PHASE_EDGE / 2, vdd * level), (at + PHASE_EDGE / 2, vdd * value)]
                level = value
        sources[phase] = points
    return sources


def detector_stimulus(settings_by_cycle, vdd, trims, shorts, rc_start, sclk_rises, max_step):
    stop = DELAY + len(settings_by_cycle) * PERIOD
    if sclk_rises:
        stop = max(stop, max(sclk_rises) + DECISION_READ + 0.05e-9)
    lines = transient(stop, max_step)
    for phase, points in phase_points(settings_by_cycle, vdd).items():
        lines.append("Vphase%d p%d_source 0 %s" % (phase, phase, pwl(points)))
        first = points[0][1]
        lines.append(".ic v(p%d_in)=%.6g v(xphase%d.outbar)=%.6g v(p%d)=%.6g" % (phase, first, phase, vdd - first,
                                                                               phase, first))
    for key in DETECTORS:
        for position, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
            lines.append("Vt%s%d t%s%d 0 %.6g" % (key, bit, key, bit, vdd * bits(trims[key])[position]))
        lines.append("Vshort%s short%s 0 %.6g" % (key, key, vdd * shorts[key]))
    lines.append("Vsclk sclk_source 0 %s" % pwl(sclk_points(sclk_rises, vdd, 2 * DECISION_READ)))
    # Each comparator starts reset, holding a decision of 0, and the gate outputs and qdet's stacks start
    # at their levels before the first edge. Nodes charging from 0 V instead kicked the RC pairs apart by
    # about a mV, which lasts for many time constants.
    gates = {"i": (0.0, vdd), "q": (vdd, 0.0), "iq": (vdd, 0.0)}
    for key in DETECTORS:
        node = INSTANCES[key]
        positive, negative = rc_start[key]
        lines.append(".ic v(%s.inp)=%.6g v(%s.inn)=%.6g" % (node, positive, node, negative))
        lines.append(".ic v(%s.gp)=%.6g v(%s.gn)=%.6g" % (node, gates[key][0], node, gates[key][1]))
        inside = node + ".xcomparator."
        levels = {"gatep": positive, "gaten": negative, "xp": vdd, "xn": vdd, "om": vdd, "op": vdd, "evaluate": 0.0,
                  "sclkb": vdd, "tail": 0.0, "sm": 0.0, "sp": 0.0, "q": 0.0, "qmid": vdd, "qb": vdd, "qbmid": vdd,
                  "shortb": vdd * (1 - shorts[key])}
        lines.append(".ic %s" % " ".join("v(%s%s)=%.6g" % (inside, name, value) for name, value in levels.items()))
    lines.append(".ic v(xqdet.upp)=%.6g v(xqdet.cdp)=%.6g" % (vdd, 0.7 * vdd))
    return lines, stop


# Runs

@dataclass
class Run:
    time: np.ndarray
    columns: dict
    seconds: float


def read_run(folder, output, probes, name):
    data = spice.read_table(Path(folder) / output)
    if data.shape[1] != len(probes) + 1:
        raise SimulationError("%s: %d columns, expected %d" % (name, data.shape[1], len(probes) + 1))
    time, keep = np.unique(data[:, 0], return_index=True)
    columns = {probe: data[keep, index + 1] for index, probe in enumerate(probes)}
    for probe, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError("%s: %s holds values that are not finite" % (name, probe))
    return time, columns


def prepare(folder, header, netlist, changed=()):
    """A run folder with the corner and the cells; each (file, text) of ``changed`` replaces a cells file."""
    folder = spice.prepare(folder, header, netlist, LEVELS)
    cells = (folder / "cells.spice").read_text()
    for original, text in changed:
        copy = folder / ("varied_" + Path(original).name)
        copy.write_text(text)
        target = ".include %s" % Path(original).resolve()
        if target not in cells:
            raise SimulationError("%s is not among the cells of %s" % (original, folder))
        cells = cells.replace(target, ".include %s" % copy)
    (folder / "cells.spice").write_text(cells)
    return folder


def comparator_run(folder, codes, vdd, start_mv=0.0, first=FIRST_STEPS, later=LATER_STEPS, cycle=CYCLE):
    """Decisions of one comparator run: the level at the pair's gates and dec, for each decision."""
    decisions = schedule(codes, first, later)
    lines, stop = comparator_stimulus(decisions, vdd, start_mv, cycle)
    write_stimulus(folder, lines)
    _, seconds = spice.execute(COMPARATOR_DECK, folder, "comparator", stop=stop, outputs=("comparator.txt",))
    time, columns = read_run(folder, "comparator.txt", ("sclk", "dec", "servo", "port", "gates"), "comparator")
    rises = decision_moments(len(decisions), cycle) + SCLK_RISE
    levels = np.interp(rises, time, columns["gates"]) * 1e3
    held = np.interp(rises + cycle - SCLK_RISE - CODE_EDGE, time, columns["dec"])
    if np.any((held > 0.2 * vdd) & (held < 0.8 * vdd)):
        raise SimulationError("%s: the comparator left a decision between the rails" % folder)
    found = [int(value > 0.5 * vdd) for value in held]
    return Run(time, columns, seconds), [code for code, _ in decisions], levels, found


def code_thresholds(codes, levels, found):
    """Threshold and bracket of each code of a comparator run, None where the search missed it."""
    result = {}
    codes = np.asarray(codes)
    for code in dict.fromkeys(codes.tolist()):
        mask = codes == code
        try:
            result[code] = threshold(levels[mask], np.asarray(found)[mask])
        except ValueError:
            result[code] = None
    return result


def sweep(header, netlist, folder, vdd, cpu):
    """Threshold of every trim code, in two runs side by side.

    A code whose search missed its threshold, or left a bracket wider than twice
    the resolution (a level still settling after a large step), is searched again
    alone, from the middle of its bracket where it has one.
    """
    halves = (list(range(0, CODES // 2)), list(range(CODES // 2, CODES)))

    def one(index):
        run_folder = prepare(Path(folder) / ("comparator_%d" % index), header, netlist)
        run, codes, levels, found = comparator_run(run_folder, halves[index], vdd)
        return run.seconds, code_thresholds(codes, levels, found)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, range(2)))
    found = {}
    for index, (seconds, table) in enumerate(results):
        cpu["comparator_%d" % index] = seconds
        found.update(table)
    again = [code for code in range(CODES) if found[code] is None or found[code][1] > 2 * RESOLUTION]
    for code in again:
        name = "comparator_code%d" % code
        run_folder = prepare(Path(folder) / name, header, netlist)
        if found[code] is None:
            run, _, levels, decided = comparator_run(run_folder, [code], vdd)
        else:
            run, _, levels, decided = comparator_run(run_folder, [code], vdd, found[code][0], first=LATER_STEPS)
        cpu[name] = run.seconds
        try:
            found[code] = threshold(levels, decided)
        except ValueError as error:
            raise SimulationError("code %d: %s" % (code, error)) from error
    thresholds = np.array([found[code][0] for code in range(CODES)])
    widest = max(found[code][1] for code in range(CODES))
    return thresholds, widest, again


def decision_run(header, netlist, folder, vdd, theta_mv, cpu, code=MIDDLE):
    """Decision times at a code, OVERDRIVE under, over and under its threshold in turn."""
    run_folder = prepare(Path(folder) / "decision", header, netlist)
    run, _, levels, found = comparator_run(run_folder, [code], vdd, theta_mv - OVERDRIVE,
                                           first=(2 * OVERDRIVE, 2 * OVERDRIVE), later=(), cycle=DECISION_CYCLE)
    if found != [0, 1, 0]:
        raise SimulationError("decisions %s at %s mV, not 0, 1, 0 around %.3f mV" % (found, levels, theta_mv))
    times = []
    for k in (1, 2):
        times.append(decision_time(run.time, run.columns["sclk"], run.columns["dec"], vdd / 2,
                                   decision_moments(3, DECISION_CYCLE)[k]))
    cpu["decision"] = run.seconds
    overdrive = float(np.min(np.abs(levels[1:] - theta_mv)))
    return max(times), overdrive


def settings_by_cycle(segments):
    """One setting a cycle: the first segment's for the opening cycles, each segment's for its cycles, and the last's
    for one more cycle, which the path's delay moves into the last measured window."""
    cycles = [segments[0]] * LEAD_CYCLES
    for setting in segments:
        cycles += [setting] * SEGMENT_CYCLES
    return cycles + [segments[-1]]


def detector_run(folder, name, cycles, vdd, trims, shorts, rc_start, sclk_rises, max_step):
    lines, stop = detector_stimulus(cycles, vdd, trims, shorts, rc_start, sclk_rises, max_step)
    write_stimulus(folder, lines)
    _, seconds = spice.execute(DETECTOR_DECK, folder, name, stop=stop, outputs=("detector.txt",))
    time, columns = read_run(folder, "detector.txt", PROBES, name)
    return Run(time, columns, seconds)


def first_crossing(run, after):
    """The I pair's first rising crossing at or after ``after``."""
    rises = crossings(run.time, run.columns["p0"] - run.columns["p2"], 0.0, 1)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise SimulationError("no I crossing after %.4g s" % after)
    return float(rises[0])


def measure_cycles(run, start, cycles):
    """Duty, skew and detector inputs over whole cycles from the I crossing at or after start."""
    begin = first_crossing(run, start)
    stop = begin + cycles * PERIOD - 0.5 * QUARTER
    columns = run.columns
    phases = [columns[name] for name in ("p0", "p1", "p2", "p3")]
    result = {"begin": begin, "duty_pct": pair_duty(run.time, phases[0], phases[2], begin - 1e-15, stop),
              "skew_ps": iq_skew(run.time, phases, begin - 1e-15, stop) * 1e12}
    for key in DETECTORS:
        result["input_%s" % key] = detector_input(run.time, columns["gp_" + key], columns["gn_" + key], begin, cycles)
        result["gp_%s" % key] = mean_over(run.time, columns["gp_" + key], begin, begin + cycles * PERIOD)
        result["gn_%s" % key] = mean_over(run.time, columns["gn_" + key], begin, begin + cycles * PERIOD)
    return result


def averages_run(header, netlist, folder, vdd, trims, cpu):
    """The gate outputs at each setting, and the RC's time constant from the Q pair charging from 0 V.

    The pairs that are measured start at mid-rail, near where they settle. Each
    gate output feeds its RC through 110 kohm, and with its RC node near 0 V a
    weak gate sags under that load: qdet's gates read 23 mV low at ss and
    their difference moved too. The Q pair of dcdet, whose inputs nothing
    reads here, charges from 0 V for the time constant, and its nodes take the
    I pair's means at zero duty error, since both pairs are the same cell on
    phases of the same duty.
    """
    run_folder = prepare(Path(folder) / "averages", header, netlist)
    cycles = settings_by_cycle(SETTINGS)
    shorts = {key: 0 for key in DETECTORS}
    start = {"i": (vdd / 2, vdd / 2), "q": (0.0, 0.0), "iq": (vdd / 2, vdd / 2)}
    run = detector_run(run_folder, "averages", cycles, vdd, trims, shorts, start, [], AVERAGE_STEP)
    points = []
    for index in range(len(SETTINGS)):
        first = DELAY + (LEAD_CYCLES + index * SEGMENT_CYCLES + SEGMENT_CYCLES - MEASURED_CYCLES) * PERIOD
        points.append(measure_cycles(run, first - 0.5 * QUARTER, MEASURED_CYCLES))
    begin = first_crossing(run, DELAY + LEAD_CYCLES * PERIOD - 0.5 * QUARTER)
    whole = int((run.time[-1] - begin) // PERIOD)
    taus = [time_constant(run.time, run.columns[node + "_q"], run.columns[drive + "_q"], begin, whole)
            for node, drive in (("inp", "gp"), ("inn", "gn"))]
    edges = edge_times(run, vdd, begin, begin + whole * PERIOD)
    cpu["averages"] = run.seconds
    tau = float(np.mean(taus))
    middle = points[list(SETTINGS).index((0.0, 0.0))]
    # The opening cycles hold the first setting, so the first period's start-up is measured against a
    # steady one. With wire = 2 at ss it moved qdet's pair by 1 mV.
    kicks = {(key, side): start_kick(run.time, run.columns[side + "_" + key], tau)
             for key in DETECTORS for side in ("gp", "gn")}
    for point in points:
        for side in ("gp", "gn"):
            point[side + "_q"] = middle[side + "_i"]
        for key in DETECTORS:
            for side in ("gp", "gn"):
                point["start_" + side + "_" + key] = steady_offset(run.time, run.columns[side + "_" + key],
                                                                   point["begin"], tau, 0.0) - kicks[key, side]
    return points, tau, edges


def edge_times(run, vdd, start, stop):
    """Slowest 20-80 % edge of the four spines in [start, stop)."""
    return max(float(np.max(transition_times(run.time, run.columns[name], 0.2 * vdd, 0.8 * vdd, start, stop)))
               for name in ("p0", "p1", "p2", "p3"))


def decide_at():
    return DELAY + DECIDE_CYCLES * PERIOD + DECIDE_LAG


def decisions_of(run, vdd, moment):
    result = {}
    for key in DETECTORS:
        value = float(np.interp(moment + DECISION_READ, run.time, run.columns["dec_" + key]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise SimulationError("comparator %s left its decision between the rails" % key)
        result[key] = int(value > 0.5 * vdd)
    return result


def trim_search(header, netlist, folder, vdd, nominal, cpu):
    """The logic's search of every detector's trim with its inputs shorted, one run a decision."""
    codes = {key: MIDDLE for key in DETECTORS}
    start = {key: (0.5 * (nominal["gp_" + key] + nominal["gn_" + key]),) * 2 for key in DETECTORS}
    cycles = [(0.0, 0.0)] * (DECIDE_CYCLES + 2)
    shorts = {key: 1 for key in DETECTORS}
    for bit in range(TRIM_BITS - 1, -1, -1):
        run_folder = prepare(Path(folder) / ("trim_bit%d" % bit), header, netlist)
        run = detector_run(run_folder, "trim", cycles, vdd, codes, shorts, start, [decide_at()], DECISION_STEP)
        cpu["trim_bit%d" % bit] = run.seconds
        decided = decisions_of(run, vdd, decide_at())
        for key in DETECTORS:
            codes[key] = sar_step(codes[key], bit, decided[key])
    return codes


def settled_run(header, netlist, folder, vdd, trims, target_i, target_iq, points, name, cpu, decide=True):
    """Every detector at the sources that give dcdet's and qdet's inputs their targets, in V.

    The sources come from planes through the averages run's inputs over duty
    error and skew, since qdet's input moves with the I pair's duty as well as
    with the skew. With ``decide`` every comparator decides once, else the run
    gives the ripple of each RC pair and of the comparator's gates over its
    second cycle.
    """
    run_folder = prepare(Path(folder) / name, header, netlist)
    source_error, source_skew = sources_for(SETTINGS, [point["input_i"] for point in points],
                                            [point["input_iq"] for point in points], target_i, target_iq)
    # Each RC node starts where its steady ripple puts it at the run's first instant, not at its mean,
    # which would leave the pair off by up to half its ripple for many time constants, less what the
    # start-up of the gate outputs adds in the first period.
    start = {}
    for key in DETECTORS:
        start[key] = tuple(plane_value(plane(SETTINGS, [point[side + "_" + key] + point["start_" + side + "_" + key]
                                                        for point in points]), source_error, source_skew)
                           for side in ("gp", "gn"))
    cycles = [(source_error, source_skew)] * (DECIDE_CYCLES + 2)
    shorts = {key: 0 for key in DETECTORS}
    rises = [decide_at()] if decide else []
    run = detector_run(run_folder, name, cycles, vdd, trims, shorts, start, rises, DECISION_STEP)
    cpu[name] = run.seconds
    if decide:
        return decisions_of(run, vdd, decide_at())
    cycle = first_crossing(run, DELAY + PERIOD - 0.5 * QUARTER)
    ripples = {}
    for key in ("i", "iq"):
        ripples["rc_" + key] = ripple(run.time, run.columns["inp_" + key] - run.columns["inn_" + key], cycle)
        ripples["gates_" + key] = ripple(run.time, run.columns["gatep_" + key] - run.columns["gaten_" + key], cycle)
    return ripples


def measure(header, netlist, folder, vdd):
    result = {}
    cpu = {}

    # comparator
    thresholds, widest, again = sweep(header, netlist, folder, vdd, cpu)
    np.savetxt(Path(folder) / "thresholds.txt", np.column_stack((np.arange(CODES), thresholds)),
               fmt="%d %.4f", header="code threshold_mv")
    steps = trim_steps(thresholds)
    result["comparator_theta_code0_mv"] = thresholds[0]
    result["comparator_theta_code16_mv"] = thresholds[MIDDLE]
    result["comparator_theta_code31_mv"] = thresholds[-1]
    result["comparator_step_max_mv"] = float(np.max(steps))
    result["comparator_step_min_mv"] = float(np.min(steps))
    result["comparator_bracket_mv"] = widest
    decision, overdrive = decision_run(header, netlist, folder, vdd, thresholds[MIDDLE], cpu)
    result["comparator_decision_ps"] = decision * 1e12
    result["comparator_overdrive_mv"] = overdrive

    # detectors' inputs at five settings, and the RC's time constant
    nominal_trims = {key: MIDDLE for key in DETECTORS}
    points, tau, edge = averages_run(header, netlist, folder, vdd, nominal_trims, cpu)
    result["rc_tau_ns"] = tau * 1e9
    result["spine_edge_ps"] = edge * 1e12

    # trims by the logic's search, with the inputs shorted
    middle = points[list(SETTINGS).index((0.0, 0.0))]
    trims = trim_search(header, netlist, folder, vdd, middle, cpu)
    result["dcdet_trim"] = trims["i"]
    result["qdet_trim"] = trims["iq"]

    # balance points against the comparator's threshold at the trim found, dcdet's over the settings
    # that move the duty alone and qdet's over those that move the skew alone
    duty_line = line_of(SETTINGS, points, 0)
    skew_line = line_of(SETTINGS, points, 1)
    duty = [point["duty_pct"] for point in duty_line]
    skew = [point["skew_ps"] for point in skew_line]
    theta_i = thresholds[trims["i"]] * 1e-3
    theta_iq = thresholds[trims["iq"]] * 1e-3
    residual = balance(duty, [point["input_i"] for point in duty_line], theta_i) - 50.0
    lag = balance(skew, [point["input_iq"] for point in skew_line], theta_iq)
    result["dcdet_balance_pct"] = residual
    result["qdet_balance_ps"] = lag

    # ripple at the balance, and the most it can move the trip point for an sclk of any phase
    ripples = settled_run(header, netlist, folder, vdd, trims, theta_i, theta_iq, points, "ripple", cpu,
                          decide=False)
    per_pct = np.polyfit(duty, [point["input_i"] for point in duty_line], 1)[0]
    per_ps = np.polyfit(skew, [point["input_iq"] for point in skew_line], 1)[0]
    shift_i = 0.5 * ripples["gates_i"] / abs(per_pct)
    shift_iq = 0.5 * ripples["gates_iq"] / abs(per_ps)
    result["rc_ripple_mv"] = ripples["rc_i"] * 1e3
    result["gate_ripple_mv"] = ripples["gates_i"] * 1e3
    result["qdet_ripple_mv"] = ripples["rc_iq"] * 1e3
    result["qdet_gate_ripple_mv"] = ripples["gates_iq"] * 1e3
    result["dcdet_ripple_pct"] = shift_i
    result["qdet_ripple_ps"] = shift_iq
    result["dcdet_residual_max_pct"] = abs(residual) + shift_i
    result["qdet_residual_max_ps"] = abs(lag) + shift_iq

    # one decision on each side, outside what the ripple can reach
    margin_i = CONFIRM_DUTY + shift_i
    margin_iq = CONFIRM_SKEW + shift_iq
    below = settled_run(header, netlist, folder, vdd, trims, theta_i - margin_i * abs(per_pct),
                        theta_iq - margin_iq * abs(per_ps), points, "below", cpu)
    above = settled_run(header, netlist, folder, vdd, trims, theta_i + margin_i * abs(per_pct),
                        theta_iq + margin_iq * abs(per_ps), points, "above", cpu)
    if os.environ.get("TUNVIK_DETECTOR_OFFSETS") == "1":
        result.update(offsets(header, netlist, folder, vdd, thresholds, points, cpu))
    result["cpu_minutes"] = sum(cpu.values()) / 60.0
    checks = {"dcdet": (below["i"], above["i"]), "qdet": (below["iq"], above["iq"])}
    return result, checks, again, cpu


def comparator_offsets(header, netlist, folder, vdd, theta, cpu):
    """Threshold shift at the middle code for an offset on each device of the comparator in turn."""
    text = Path(netlist).read_text()
    groups = device_groups(text, "comparator")

    def one(group):
        name, count = group
        run_folder = prepare(Path(folder) / ("offset_" + name), header, netlist,
                             [(netlist, varied(text, name, OFFSET))])
        run, _, levels, found = comparator_run(run_folder, [MIDDLE], vdd, theta, first=LATER_STEPS)
        cpu["offset_" + name] = run.seconds
        try:
            return name, count, threshold(levels, found)[0] - theta
        except ValueError as error:
            raise SimulationError("offset on %s: %s" % (name, error)) from error

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, groups))


def detector_offsets(header, netlist, folder, vdd, cpu):
    """Shift of dcdet's and qdet's inputs at the middle setting for an offset on each of their devices.

    One device of dcdet and one of qdet are varied in each run, which the two
    detectors' separate inputs keep apart.
    """
    texts = {cell: (spice.CIRCUITS / (cell + ".sp")).read_text() for cell in LEVELS}
    groups = {cell: device_groups(texts[cell], cell) for cell in LEVELS}
    cycles = [(0.0, 0.0)] * (LEAD_CYCLES + MEASURED_CYCLES + 1)
    trims = {key: MIDDLE for key in DETECTORS}
    shorts = {key: 0 for key in DETECTORS}
    start = {key: (vdd / 2, vdd / 2) for key in DETECTORS}

    def one(index):
        changed = []
        for cell in LEVELS:
            if 0 <= index < len(groups[cell]):
                changed.append((spice.CIRCUITS / (cell + ".sp"), varied(texts[cell], groups[cell][index][0], OFFSET)))
        name = "offset_detectors_%d" % index if index >= 0 else "offset_detectors_none"
        run_folder = prepare(Path(folder) / name, header, netlist, changed)
        run = detector_run(run_folder, name, cycles, vdd, trims, shorts, start, [], AVERAGE_STEP)
        cpu[name] = run.seconds
        measured = measure_cycles(run, DELAY + LEAD_CYCLES * PERIOD - 0.5 * QUARTER, MEASURED_CYCLES)
        return measured["input_i"], measured["input_iq"]

    count = max(len(found) for found in groups.values())
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        inputs = list(pool.map(one, range(-1, count)))
    reference = inputs[0]
    shifts = {"dcdet": [], "qdet": []}
    for index in range(count):
        for cell, column in (("dcdet", 0), ("qdet", 1)):
            if index < len(groups[cell]):
                name, number = groups[cell][index]
                shifts[cell].append((name, number, inputs[index + 1][column] - reference[column]))
    return shifts


def offsets(header, netlist, folder, vdd, thresholds, points, cpu):
    """Offset spreads from one device at a time: the comparator's in mV, the copies' and gates' in duty and ps."""
    result = {}
    theta = thresholds[MIDDLE]
    comparator = comparator_offsets(header, netlist, folder, vdd, theta, cpu)
    sigma = spread([shift for _, _, shift in comparator], [count for _, count, _ in comparator])
    result["comparator_offset_sigma_mv"] = sigma
    result["comparator_range_sigmas"] = trim_reach(thresholds) / sigma
    detectors = detector_offsets(header, netlist, folder, vdd, cpu)
    duty_line = line_of(SETTINGS, points, 0)
    skew_line = line_of(SETTINGS, points, 1)
    per_pct = np.polyfit([point["duty_pct"] for point in duty_line], [point["input_i"] for point in duty_line], 1)[0]
    per_ps = np.polyfit([point["skew_ps"] for point in skew_line], [point["input_iq"] for point in skew_line], 1)[0]
    result["dcdet_copies_sigma_pct"] = spread([shift for _, _, shift in detectors["dcdet"]],
                                              [count for _, count, _ in detectors["dcdet"]]) / abs(per_pct)
    result["qdet_gates_sigma_ps"] = spread([shift for _, _, shift in detectors["qdet"]],
                                           [count for _, count, _ in detectors["qdet"]]) / abs(per_ps)
    table = [("comparator", name, count, shift) for name, count, shift in comparator]
    table += [("dcdet", name, count, shift * 1e3) for name, count, shift in detectors["dcdet"]]
    table += [("qdet", name, count, shift * 1e3) for name, count, shift in detectors["qdet"]]
    with open(Path(folder) / "offsets.txt", "w") as handle:
        handle.write("# cell device count shift_mv, for +%g mV on one device\n" % (OFFSET * 1e3))
        for row in table:
            handle.write("%s %s %d %.4f\n" % row)
    return result


FIGURES = ("comparator_theta_code0_mv", "comparator_theta_code16_mv", "comparator_theta_code31_mv",
           "comparator_step_max_mv", "comparator_step_min_mv", "comparator_bracket_mv", "comparator_decision_ps",
           "comparator_overdrive_mv", "rc_tau_ns", "spine_edge_ps", "dcdet_trim", "qdet_trim", "dcdet_balance_pct",
           "qdet_balance_ps", "rc_ripple_mv", "gate_ripple_mv", "qdet_ripple_mv", "qdet_gate_ripple_mv",
           "dcdet_ripple_pct", "qdet_ripple_ps", "dcdet_residual_max_pct", "qdet_residual_max_ps", "cpu_minutes")
OFFSET_FIGURES = ("comparator_offset_sigma_mv", "comparator_range_sigmas", "dcdet_copies_sigma_pct",
                  "qdet_gates_sigma_ps")


def comparator_measure(header, netlist, folder, vdd):
    """The trim's reach over the comparator's offset sigma, from the four codes that set the reach.

    Each code is searched alone from the full first steps, since the later steps
    reach only 3.9 mV and the codes lie tens of mV apart.
    """
    cpu = {}

    def one(code):
        run_folder = prepare(Path(folder) / ("comparator_code%d" % code), header, netlist)
        run, _, levels, decided = comparator_run(run_folder, [code], vdd)
        try:
            return code, run.seconds, threshold(levels, decided)[0]
        except ValueError as error:
            raise SimulationError("code %d: %s" % (code, error)) from error

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(one, (0, MIDDLE - 1, MIDDLE, CODES - 1)))
    thresholds = {}
    for code, seconds, value in found:
        cpu["comparator_code%d" % code] = seconds
        thresholds[code] = value
    comparator = comparator_offsets(header, netlist, folder, vdd, thresholds[MIDDLE], cpu)
    sigma = spread([shift for _, _, shift in comparator], [count for _, count, _ in comparator])
    reach = trim_reach(thresholds)
    result = {
        "comparator_theta_code0_mv": thresholds[0],
        "comparator_theta_code16_mv": thresholds[MIDDLE],
        "comparator_theta_code31_mv": thresholds[CODES - 1],
        "comparator_reach_mv": reach,
        "comparator_offset_sigma_mv": sigma,
        "comparator_range_sigmas": reach / sigma,
        "cpu_minutes": sum(cpu.values()) / 60.0,
    }
    return result, cpu


def comparator_main():
    header, netlist, folder = spice.environment()
    vdd = spice.parameter("vdd")
    try:
        result, cpu = comparator_measure(header, netlist, folder, vdd)
    except ValueError as error:
        raise SimulationError("measurement failed: %s" % error) from error
    for name, value in result.items():
        spice.figure(name, value)
    print("CPU seconds: %s" % "  ".join("%s %.0f" % item for item in cpu.items()), flush=True)


def main():
    header, netlist, folder = spice.environment()
    vdd = spice.parameter("vdd")
    try:
        result, checks, again, cpu = measure(header, netlist, folder, vdd)
    except ValueError as error:
        raise SimulationError("measurement failed: %s" % error) from error
    for name in FIGURES + OFFSET_FIGURES:
        if name in result:
            spice.figure(name, result[name])
    print("CPU seconds: %s" % "  ".join("%s %.0f" % item for item in cpu.items()), flush=True)
    if again:
        print("codes searched again alone: %s" % " ".join(str(code) for code in again), flush=True)
    wrong = ["%s decided %d below and %d above its balance" % (name, *pair)
             for name, pair in checks.items() if pair != (0, 1)]
    if wrong:
        raise SimulationError("; ".join(wrong))
