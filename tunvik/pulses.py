"""Far-end pulse response of each FFE tap at the driver's 128 units, from the driver part's block deck."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tunvik import spice, zf
from tunvik.spice import SimulationError

UI = 40e-12
CYCLE = 4 * UI
DECK = spice.BENCHES / "pulse.sp"
OUTPUT = "driver.txt"

# Every pulse run carries the driver's 128 units, with one code set for all three taps, so a
# single run with every stream at zero serves as the baseline of each. A pulse is the difference
# of two runs that agree only to ngspice's tolerances, and those follow the far end's whole swing
# rather than the tap's own code. So pre gets its clamp of 16 units, the most it ever runs, post
# its nominal 32, main its floor of 80 and null 0.
CODES = zf.Codes(16, 80, 32, 0)
BASELINE = "zeros"

# Main and post on together, the one on both streams, against the sum of their pulses
SUPERPOSED = zf.Codes(0, 80, 48, 0)
SUPERPOSED_TAPS = ("main", "post")
SUPERPOSED_FIRST = -1

CODE_WIDTHS = (("pre", 5), ("main", 8), ("post", 6), ("null", 6))

# Stimulus: p0 rises first at START, and a stream changes STREAM_DELAY after the rising edge of
# the phase that clocks its retime flop, two UI before its window opens.
START = UI
EDGE = 15e-12
STREAM_DELAY = 15e-12
PULSE_BIT = 20
FLIGHT = 0.7e-9
MAX_STEP = 1e-12

# Response
GRID = 0.25e-12
LEAD_UI = 4
LAST_CURSOR = 20
SETTLED = 0.02
SMALLEST_SHARE = 0.3

# Operating point of the driver part with its inputs held
HOLD = 5e-9
HOLD_STEP = 50e-12
HOLD_DRIFT = 0.1e-3

# ngspice runs side by side, which TUNVIK_LANE_JOBS lowers where cores are shared
JOBS = max(1, min(3, int(os.environ.get("TUNVIK_LANE_JOBS", "3"))))


@dataclass
class Pulses:
    """Far-end differential response of each tap to a lone one, per unit of its code, on a uniform grid.

    ``codes`` are the codes of the runs that measured them. ``early`` holds each
    tap's run difference before its pulse over the pulse, and ``superposition``
    and ``superposition_own`` the checks of two taps on together where they ran.
    """

    time: np.ndarray
    waves: dict
    peak: float
    unit_interval: float = UI
    cpu_seconds: float = 0.0
    runs: dict = field(default_factory=dict)
    early: dict = field(default_factory=dict)
    superposition: object = None
    superposition_own: object = None
    codes: tuple = CODES

    def cursors(self, tap, first=-2, last=LAST_CURSOR):
        """Samples of one tap's response at peak + k UI for k from first to last, in volts a unit."""
        if tap not in self.waves:
            raise SimulationError("no pulse response for the %s tap" % tap)
        instants = self.peak + self.unit_interval * np.arange(first, last + 1)
        if instants[0] < self.time[0] or instants[-1] > self.time[-1]:
            raise SimulationError("cursors %d to %d lie outside the response (%.4g to %.4g s)" % (
                first, last, self.time[0], self.time[-1]))
        return np.interp(instants, self.time, self.waves[tap])

    def matrix(self, first=-1, last=8):
        """Cursors of every tap, as tunvik.zf takes them."""
        return {tap: self.cursors(tap, first, last) for tap in zf.TAPS}


# Stimulus

def level(bit):
    return "{vdd}" if bit else "0"


def code_sources(codes):
    """Static code pins of txdrv, one source a bit."""
    lines = ["* codes %d/%d/%d/%d" % (codes.pre, codes.main, codes.post, codes.null)]
    for name, width in CODE_WIDTHS:
        value = getattr(codes, name)
        if not 0 <= value < (1 << width):
            raise SimulationError("code %s = %r does not fit in %d bits" % (name, value, width))
        for bit in range(width):
            lines.append("Vcode_%s%d code_%s%d 0 %s" % (name, bit, name, bit, level((value >> bit) & 1)))
    return lines


def phase_levels(at=0.0):
    """Levels of p0 to p3 at an instant: pj rises at START + j UI and stays high for 2 UI."""
    return [int(np.mod(at - START - phase * UI, CYCLE) < 2 * UI) for phase in range(4)]


def pwl(changes, first):
    """PWL text with EDGE edges from a first level and a list of (time, level)."""
    points = ["0 %s" % level(first)]
    previous = first
    for at, value in changes:
        if value != previous:
            points.append("%.6gp %s" % ((at - EDGE / 2) * 1e12, level(previous)))
            points.append("%.6gp %s" % ((at + EDGE / 2) * 1e12, level(value)))
            previous = value
    return "PWL(%s)" % " ".join(points)


def phase_sources(stop):
    lines = ["* phases"]
    for phase, first in enumerate(phase_levels()):
        changes = []
        rise = START + phase * UI - CYCLE
        while rise < stop:
            changes += [(rise, 1), (rise + 2 * UI, 0)]
            rise += CYCLE
        changes = [(at, value) for at, value in changes if at - EDGE > 0]
        lines.append("Vp%d p%d_source 0 %s" % (phase, phase, pwl(changes, first)))
    return lines


def stream_sources(bits, taps=zf.TAPS):
    """Cursor streams of every leg for bits sent from bit 0 on, zeros around them.

    The pre stream of a line carries the next bit and the post stream the
    previous one. A leg's stream changes two UI before its window opens, as the
    retime flop clocked by the phase before that window launches it. The streams
    of taps not in ``taps`` hold zeros throughout.
    """
    bits = np.asarray(bits, dtype=int)
    lines = ["* cursor streams"]
    for tap, offset in (("pre", 1), ("main", 0), ("post", -1)):
        for leg in range(4):
            changes = []
            for line in range(leg, bits.size + 4, 4):
                source = line + offset
                value = int(bits[source]) if tap in taps and 0 <= source < bits.size else 0
                changes.append((START + (line - 1) * UI + STREAM_DELAY, value))
            lines.append("V%s%d %s%d_source 0 %s" % (tap, leg, tap, leg, pwl(changes, 0)))
            lines.append("V%sb%d %sb%d_source 0 %s" % (tap, leg, tap, leg,
                                                      pwl([(at, 1 - value) for at, value in changes], 1)))
    return lines


def held_sources(phases):
    """Zeros on every stream and the phases held at given levels."""
    lines = ["* streams at zero and phases held"]
    for tap in zf.TAPS:
        for leg in range(4):
            lines.append("V%s%d %s%d_source 0 0" % (tap, leg, tap, leg))
            lines.append("V%sb%d %sb%d_source 0 {vdd}" % (tap, leg, tap, leg))
    for phase, value in enumerate(phases):
        lines.append("Vp%d p%d_source 0 %s" % (phase, phase, level(value)))
    return lines


def transient(stop, max_step, start_from_zero=False):
    return [".csparam stop=%.6g" % stop, ".csparam max_step=%.6g" % max_step,
            ".csparam start_from_zero=%d" % int(start_from_zero)]


def write_stimulus(folder, lines, writer="tunvik/pulses.py"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text("* Stimulus written by %s\n" % writer + "\n".join(lines) + "\n")


# Runs

def operating_point(folder, codes, phases):
    """The driver part's settled state with its streams at zero and its phases held.

    The deck starts from ngspice's own operating point with nothing held, and
    then runs HOLD with its inputs static, which must move the bias and the far
    end by less than HOLD_DRIFT in its last nanosecond.
    """
    folder = Path(folder)
    write_stimulus(folder, transient(HOLD, HOLD_STEP) + code_sources(codes) + held_sources(phases))
    _, seconds = spice.execute(DECK, folder, "operating_point", stop=HOLD, outputs=(OUTPUT,))
    still(spice.read_table(folder / OUTPUT), HOLD)
    return node_voltages(folder / "state.ic"), seconds


def still(data, stop):
    """Refuse a hold whose far end, near end or bias moves by more than HOLD_DRIFT in its last ns."""
    if data.ndim != 2 or data.shape[1] < 4 or data[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError("the hold's record is short or lacks a column")
    last = data[:, 0] >= stop - 1e-9
    drift = np.ptp(data[last, 1:4], axis=0)
    if np.any(drift > HOLD_DRIFT):
        raise SimulationError("the driver part still moves by %s V in the hold's last ns" % drift)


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


def stop_time():
    return START + (PULSE_BIT + 2) * UI + FLIGHT + (LAST_CURSOR + 3) * UI


def pulse_run(folder, codes, taps, max_step=MAX_STEP):
    """A lone one at PULSE_BIT on the streams of ``taps``, or zeros alone when ``taps`` is empty."""
    folder = Path(folder)
    stop = np.ceil(stop_time() / 1e-12) * 1e-12
    bits = np.zeros(PULSE_BIT + 4, dtype=int)
    bits[PULSE_BIT] = 1
    write_stimulus(folder, transient(stop, max_step) + code_sources(codes)
                   + phase_sources(stop) + stream_sources(bits, taps))
    _, seconds = spice.execute(DECK, folder, "pulse", stop=stop, outputs=(OUTPUT,))
    data = spice.read_table(folder / OUTPUT)
    time, keep = np.unique(data[:, 0], return_index=True)
    if not np.all(np.isfinite(data[keep, 1])):
        raise SimulationError("%s: the far end holds values that are not finite" % folder)
    return time, data[keep, 1], seconds


def lone_pulse(time, difference, baseline, quiet):
    """A lone one's response: its run less the baseline run, set to zero before ``quiet``.

    The two runs have the same codes and stimulus up to the one, so before
    ``quiet`` their difference is ngspice's error alone, and it must stay within
    SETTLED of the pulse. The baseline's last quarter-rate cycle before
    ``quiet`` must also repeat the one before it to within SETTLED of the pulse,
    or the part had not settled.
    """
    if quiet - 2 * CYCLE < time[0]:
        raise SimulationError("no settled zeros before %.4g s" % quiet)
    after = time >= quiet
    height = np.max(np.abs(difference[after])) if np.any(after) else 0.0
    if not height > 0:
        raise SimulationError("no pulse after %.4g s" % quiet)
    error = np.max(np.abs(difference[~after]))
    if not error <= SETTLED * height:
        raise SimulationError("the two runs differ by %.3g V before the one arrives, against a pulse of %.3g V"
                              % (error, height))
    grid = quiet - CYCLE + np.linspace(0, CYCLE, 161)
    drift = np.interp(grid, time, baseline) - np.interp(grid - CYCLE, time, baseline)
    if not np.max(np.abs(drift)) <= SETTLED * height:
        raise SimulationError("the zeros before the lone one still move by %.3g V against a pulse of %.3g V"
                              % (np.max(np.abs(drift)), height))
    response = np.array(difference, dtype=float)
    response[~after] = 0.0
    return response


def early_share(time, difference, quiet):
    """The runs' difference before ``quiet`` over the pulse's height after it."""
    after = time >= quiet
    return float(np.max(np.abs(difference[~after])) / np.max(np.abs(difference[after])))


def peak_time(time, response, after):
    """The far end's sampling instant: the largest sample of the main tap's pulse, on a 0.1 ps grid."""
    grid = np.arange(after, time[-1], 0.1e-12)
    if grid.size < 2:
        raise SimulationError("no pulse after %.4g s" % after)
    values = np.interp(grid, time, response)
    best = int(np.argmax(values))
    if best == grid.size - 1:
        raise SimulationError("the main pulse still rises at the end of its run")
    return float(grid[best])


def on_grid(runs, names):
    """Every named (time, far end) run on one GRID, as far as the shortest run reaches."""
    for name in names:
        if name not in runs:
            raise SimulationError("no %s pulse run" % name)
        time, far = (np.asarray(values, dtype=float) for values in runs[name])
        if time.ndim != 1 or time.shape != far.shape or time.size < 2 or np.any(np.diff(time) <= 0):
            raise SimulationError("the %s pulse run is not a rising time record with one value a point" % name)
        if not np.all(np.isfinite(far)):
            raise SimulationError("the %s pulse run holds values that are not finite" % name)
    grid = np.arange(0.0, min(runs[name][0][-1] for name in names), GRID)
    return grid, {name: np.interp(grid, runs[name][0], runs[name][1]) for name in names}


def responses(runs, codes=CODES, fallback=None):
    """Per-unit responses of the three taps on one grid, from each tap's run and the baseline's.

    A tap whose code is 0 has no run of its own, and it takes its per-unit
    pulse from ``fallback``, the pulses of another code set, on this grid.
    """
    measured = measured_taps(codes)
    if "main" not in measured:
        raise SimulationError("codes %s have no main tap to time the pulses by" % (tuple(codes),))
    if len(measured) < len(zf.TAPS) and fallback is None:
        raise SimulationError("codes %s leave a tap with no run and no other pulses to take" % (tuple(codes),))
    grid, far = on_grid(runs, measured + (BASELINE,))
    differences = {tap: far[tap] - far[BASELINE] for tap in measured}
    launch = START + (PULSE_BIT + 1) * UI
    arrival = peak_time(grid, differences["main"], launch)
    quiet = arrival - LEAD_UI * UI
    waves = {}
    for tap in zf.TAPS:
        if tap in measured:
            waves[tap] = lone_pulse(grid, differences[tap], far[BASELINE], quiet) / getattr(codes, tap)
        else:
            waves[tap] = np.interp(grid, fallback.time, fallback.waves[tap], left=0.0, right=0.0)
    peak = peak_time(grid, waves["main"], quiet)
    check(grid, waves, peak)
    found = Pulses(grid, waves, peak, codes=zf.Codes(*codes))
    found.early = {tap: early_share(grid, differences[tap], quiet) for tap in measured}
    return found


def measured_taps(codes):
    return tuple(tap for tap in zf.TAPS if getattr(codes, tap) > 0)


def check(time, waves, peak):
    """Refuse a response that is missing, of the wrong sign or still moving at the end of its run."""
    main = np.interp(peak, time, waves["main"])
    if not main > 0:
        raise SimulationError("the main tap's pulse is missing (%.3g V a unit at its peak)" % main)
    if peak + LAST_CURSOR * UI > time[-1]:
        raise SimulationError("the runs end before cursor +%d" % LAST_CURSOR)
    for tap in ("pre", "post"):
        extreme = waves[tap][np.argmax(np.abs(waves[tap]))]
        if not extreme < -SMALLEST_SHARE * main:
            raise SimulationError("the %s tap's pulse is missing or positive (%.3g V a unit against %.3g for main)"
                                  % (tap, extreme, main))
    for tap, wave in waves.items():
        tail = wave[time >= time[-1] - CYCLE]
        if np.ptp(tail) > 0.1 * np.max(np.abs(wave)):
            raise SimulationError("the %s pulse still moves by %.3g V a unit at the end of its run"
                                  % (tap, np.ptp(tail)))


# Superposition

@dataclass
class Superposition:
    """Two taps' lone ones sent together against the sum of their pulses, in far-end volts of a lone one."""

    cursors: np.ndarray
    measured: np.ndarray
    predicted: np.ndarray

    def at(self, cursor):
        where = np.flatnonzero(self.cursors == cursor)
        if where.size != 1:
            raise SimulationError("cursor %d is not in the superposition run" % cursor)
        return float(self.measured[where[0]]), float(self.predicted[where[0]])

    @property
    def main_pct(self):
        """The sum's main cursor less the run's, in % of the run's."""
        measured, predicted = self.at(0)
        if not measured > 0:
            raise SimulationError("the superposed run's main cursor is %.3g V" % measured)
        return 100 * (predicted - measured) / measured

    @property
    def worst(self):
        """(cursor, error in V) of the largest error off the main cursor, the sum less the run."""
        error = self.predicted - self.measured
        others = np.flatnonzero(self.cursors != 0)
        if others.size == 0:
            raise SimulationError("the superposition run has no cursor beside the main one")
        index = others[np.argmax(np.abs(error[others]))]
        return int(self.cursors[index]), float(error[index])

    @property
    def error_mv(self):
        return abs(self.worst[1]) * 1e3


def superposition(found, runs, codes=SUPERPOSED, taps=SUPERPOSED_TAPS, first=SUPERPOSED_FIRST, last=LAST_CURSOR,
                  own=False):
    """The run with the one on every stream of ``taps`` against the sum of those taps' pulses.

    ``runs`` holds the superposed run and its own baseline as (time, far end),
    under SUPERPOSED_RUN and SUPERPOSED_BASELINE. The sum takes the codes times
    the per-unit pulses of ``found``, or with ``own`` the runs of each tap's
    lone one at the superposed codes themselves, named by own_run, so that only
    the taps' effect on each other is left.
    """
    names = (SUPERPOSED_RUN, SUPERPOSED_BASELINE) + (tuple(own_run(tap) for tap in taps) if own else ())
    grid, far = on_grid(runs, names)
    quiet = found.peak - LEAD_UI * UI
    base = far[SUPERPOSED_BASELINE]
    cursors = np.arange(first, last + 1)
    instants = found.peak + found.unit_interval * cursors
    if instants[-1] > grid[-1]:
        raise SimulationError("the superposed run ends before cursor +%d" % last)
    measured = np.interp(instants, grid, lone_pulse(grid, far[SUPERPOSED_RUN] - base, base, quiet))
    predicted = np.zeros(cursors.size)
    for tap in taps:
        if own:
            predicted += np.interp(instants, grid, lone_pulse(grid, far[own_run(tap)] - base, base, quiet))
        else:
            predicted += getattr(codes, tap) * found.cursors(tap, first, last)
    return Superposition(cursors, measured, predicted)


def own_run(tap):
    return SUPERPOSED_RUN + "_" + tap


# Runs

SUPERPOSED_RUN = "superposed"
SUPERPOSED_BASELINE = "superposed_zeros"


def plan(superpose=False, codes=CODES):
    """Each run's name with its codes and the taps that carry the one."""
    runs = {tap: (codes, (tap,)) for tap in measured_taps(codes)}
    runs[BASELINE] = (codes, ())
    if superpose:
        runs[SUPERPOSED_RUN] = (SUPERPOSED, SUPERPOSED_TAPS)
        runs[SUPERPOSED_BASELINE] = (SUPERPOSED, ())
        for tap in SUPERPOSED_TAPS:
            runs[own_run(tap)] = (SUPERPOSED, (tap,))
    return runs


def measure(header, netlist, folder, max_step=MAX_STEP, jobs=JOBS, superpose=False, codes=CODES, fallback=None):
    """Pulse response of each tap per unit of code through the channel, at the signoff corner.

    Each run has its own folder under ``folder``, pulse_ and its name, and
    starts from ngspice's operating point with its own codes. With
    ``superpose`` the superposition runs go beside the others. ``codes`` and
    ``fallback`` are as ``responses`` takes them.
    """
    folder = Path(folder)
    runs = plan(superpose, codes)

    def one(name):
        run_codes, taps = runs[name]
        run = spice.prepare(folder / ("pulse_" + name), header, netlist)
        return pulse_run(run, run_codes, taps, max_step)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(zip(runs, pool.map(one, runs)))
    records = {name: run[:2] for name, run in done.items()}
    found = responses(records, codes, fallback)
    if superpose:
        found.superposition = superposition(found, records)
        found.superposition_own = superposition(found, records, own=True)
    found.runs = {"pulse_" + name: run[2] for name, run in done.items()}
    found.cpu_seconds = sum(found.runs.values())
    return found


def load(folder, codes=CODES, fallback=None):
    """The pulses of a finished model, lane or pulse run, from the driver tables of its pulse runs."""
    folder = Path(folder)
    runs = {}
    for name in plan(True, codes):
        path = folder / ("pulse_" + name) / OUTPUT
        if path.is_file():
            data = spice.read_table(path)
            time, keep = np.unique(data[:, 0], return_index=True)
            runs[name] = (time, data[keep, 1])
    found = responses(runs, codes, fallback)
    if SUPERPOSED_RUN in runs or SUPERPOSED_BASELINE in runs:
        found.superposition = superposition(found, runs)
        if any(own_run(tap) in runs for tap in SUPERPOSED_TAPS):
            found.superposition_own = superposition(found, runs, own=True)
    return found


def report_superposition(found):
    """The superposition figures, which a run that measured them must print."""
    if found.superposition is None or found.superposition_own is None:
        raise SimulationError("no superposition run")
    check = found.superposition
    spice.figure("superposition_main_pct", check.main_pct)
    spice.figure("superposition_error_mv", check.error_mv)
    spice.figure("superposition_worst_cursor", check.worst[0])
    for cursor in (0, 1):
        measured, predicted = check.at(cursor)
        name = "0" if cursor == 0 else "p%d" % cursor
        spice.figure("superposed_%s_mv" % name, measured * 1e3)
        spice.figure("superposed_sum_%s_mv" % name, predicted * 1e3)
    own = found.superposition_own
    spice.figure("superposition_own_main_pct", own.main_pct)
    spice.figure("superposition_own_error_mv", own.error_mv)
    spice.figure("superposition_own_worst_cursor", own.worst[0])


def report_early(found):
    """The worst tap's run difference before its pulse, in % of that pulse."""
    spice.figure("pulse_early_pct", 100 * max(found.early.values()))


def main():
    header, netlist, folder = spice.environment()
    found = measure(header, netlist, folder, superpose=True)
    for tap in zf.TAPS:
        for cursor, value in zip(range(-1, 2), found.cursors(tap, -1, 1)):
            name = "m%d" % -cursor if cursor < 0 else "p%d" % cursor if cursor > 0 else "0"
            spice.figure("pulse_%s_%s_uv" % (tap, name), value * 1e6)
    spice.figure("peak_ps", found.peak * 1e12)
    report_early(found)
    report_superposition(found)
    spice.figure("cpu_seconds", found.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print("bench pulse failed: %s" % error, file=sys.stderr)
        sys.exit(1)
