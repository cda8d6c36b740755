"""Clock path bench: bench quadrature clocks through clkin, two iqtrim, two dcc and clkbuf into estimated spine loads."""

import numpy as np

from tunvik import spice

PERIOD = 160e-12
SPACING = 40e-12
EDGE = 15e-12
SOURCE_OHMS = 50.0
CODE_OHMS = 1000.0
CODE_LEAD = 8e-12
CODE_EDGE = 5e-12
MIDDLE_CODE = 32
PHASES = ("p0", "p1", "p2", "p3")

# I/Q trim codes. The I path's iqtrim takes IQ_TOP - q and the Q path's takes q.
IQ_MIDDLE = 16
IQ_TOP = 31
IQ_BITS = 5

# An iqtrim code moves after the trim has passed the falling edge of its input and before the next
# rising edge arrives, which at ss leaves a gap from about 20 ps to 5 ps ahead of the source edge.
IQ_CODE_LEAD = 12e-12

# The dcc's quiet gap follows its input, which now comes through an iqtrim, so a dcc code moves this
# long before the rising crossing of the dcc's input as measured in the main run.
DCC_CODE_AHEAD = 27e-12

# Spine load estimate of about 210 fins of gate (13 fF at tt): the pulse gates of three cmlmux4
# take 70 fins, the retime clock pins 94 to 127, and clkdiv and a dcdet input about 30. Until those
# blocks sit in this bench, three inverters of 36+36 fins on each spine stand for them.
LOAD_INVERTERS = 3
LOAD_FINS = 36

MAIN_CYCLES = 6
MEASURED_CYCLES = 3
LEAD_CYCLES = 2
CYCLES_PER_CODE = 2
STEP = 0.5e-12


# Measurements

def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return time, values


def crossings(time, values, level, direction):
    """Times at which the waveform crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    time, values = _check_waveform(time, values)
    above = values >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, values, level, start, stop):
    """High times of the pulses that rise in [start, stop), with the time of each rising edge."""
    rises = crossings(time, values, level, 1)
    falls = crossings(time, values, level, -1)
    widths = []
    starts = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError("pulse rising at %.4g s has no falling edge" % rise)
        widths.append(later[0] - rise)
        starts.append(rise)
    if not widths:
        raise ValueError("no pulse rises between %.4g and %.4g s" % (start, stop))
    return np.array(starts), np.array(widths)


def duty(time, values, level, period, start, stop):
    """Mean duty in % of the pulses that rise in [start, stop)."""
    _, widths = pulse_widths(time, values, level, start, stop)
    return 100.0 * float(np.mean(widths)) / period


def phase_skew(rise_times, period=PERIOD, spacing=SPACING):
    """Deviation of each phase's rising edge from an ideal grid of the given spacing.

    rise_times[j] is one rising edge of phase j. The grid is placed at the mean of the
    phases, so the deviations add up to zero.
    """
    rise_times = np.asarray(rise_times, dtype=float)
    if rise_times.ndim != 1 or rise_times.size < 2 or not np.all(np.isfinite(rise_times)):
        raise ValueError("need a finite rising edge for at least two phases")
    offsets = rise_times - spacing * np.arange(rise_times.size)
    offsets = offsets - period * np.round((offsets - offsets[0]) / period)
    return offsets - np.mean(offsets)


def spacing_error(rise_times, period=PERIOD, spacing=SPACING):
    """Worst absolute error of the spacing between neighbouring phases, wrapping from the last to the first."""
    deviations = phase_skew(rise_times, period, spacing)
    steps = np.diff(np.append(deviations, deviations[0]))
    return float(np.max(np.abs(steps)))


def transition_times(time, values, low, high, start, stop):
    """Low-to-high and high-to-low transition times of every edge that starts in [start, stop)."""
    if not low < high:
        raise ValueError("low threshold must be under the high threshold")
    result = []
    up_low = crossings(time, values, low, 1)
    up_high = crossings(time, values, high, 1)
    for begin in up_low[(up_low >= start) & (up_low < stop)]:
        end = up_high[up_high > begin]
        if end.size == 0:
            raise ValueError("rising edge at %.4g s does not reach the high threshold" % begin)
        result.append(end[0] - begin)
    down_high = crossings(time, values, high, -1)
    down_low = crossings(time, values, low, -1)
    for begin in down_high[(down_high >= start) & (down_high < stop)]:
        end = down_low[down_low > begin]
        if end.size == 0:
            raise ValueError("falling edge at %.4g s does not reach the low threshold" % begin)
        result.append(end[0] - begin)
    if not result:
        raise ValueError("no edge between %.4g and %.4g s" % (start, stop))
    return np.array(result)


def mean_over(time, values, start, stop):
    """Time average of a waveform over [start, stop] by the trapezoid rule."""
    time, values = _check_waveform(time, values)
    if start < time[0] or stop > time[-1] or not start < stop:
        raise ValueError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def code_steps(codes, duties, count=64):
    """Value for each code from 0 to count - 1, and the largest absolute step between neighbouring codes.

    codes and duties may hold a code more than once (sweeps that overlap); repeated codes are averaged.
    """
    codes = np.asarray(codes)
    duties = np.asarray(duties, dtype=float)
    if codes.shape != duties.shape or codes.ndim != 1:
        raise ValueError("codes and values must be one-dimensional and of equal length")
    if not np.all(np.isfinite(duties)):
        raise ValueError("a value is not finite")
    table = np.empty(count)
    for code in range(count):
        found = duties[codes == code]
        if found.size == 0:
            raise ValueError("code %d was not measured" % code)
        table[code] = np.mean(found)
    return table, float(np.max(np.abs(np.diff(table))))


def pair_crossings(time, first, second, direction):
    """Times at which first crosses second, first rising (+1) or falling (-1)."""
    time, first = _check_waveform(time, first)
    time, second = _check_waveform(time, second)
    return crossings(time, first - second, 0.0, direction)


def iq_skew(time, p0, p1, p2, p3, start, stop, spacing=SPACING):
    """I/Q skew from the I pair crossings that fall in [start, stop).

    Each crossing of p0 against p2 is matched with the crossing of p1 against p3 in the same
    direction nearest to a spacing later. The skew is the mean Q-less-I distance less the
    spacing, with rising and falling crossings weighted equally, so Q late is positive.
    """
    result = []
    for direction in (1, -1):
        towards_i = pair_crossings(time, p0, p2, direction)
        towards_q = pair_crossings(time, p1, p3, direction)
        distances = []
        for moment in towards_i[(towards_i >= start) & (towards_i < stop)]:
            near = towards_q[(towards_q > moment) & (towards_q < moment + 2 * spacing)]
            if near.size == 0:
                raise ValueError("no Q crossing follows the I crossing at %.4g s" % moment)
            distances.append(near[np.argmin(np.abs(near - moment - spacing))] - moment)
        if not distances:
            raise ValueError("no %s I crossing between %.4g and %.4g s" % ("rising" if direction == 1 else "falling", start, stop))
        result.append(np.mean(distances))
    return float(np.mean(result)) - spacing


def largest_shift(values, reference):
    """Largest absolute distance of any value from values[reference]."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a finite one-dimensional array")
    return float(np.max(np.abs(values - values[reference])))


# Decks

def _bits(code, width=6):
    if not 0 <= code < 1 << width:
        raise ValueError("code %d out of range" % code)
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def _clock_sources(delay):
    lines = []
    pins = (("ckip", 0.0, False), ("ckin", 0.0, True), ("ckqp", SPACING, False), ("ckqn", SPACING, True))
    for pin, lag, inverted in pins:
        first, second = ("{vdd}", "0") if inverted else ("0", "{vdd}")
        width = PERIOD / 2 - EDGE
        lines.append("V%s %s_src 0 pulse(%s %s %.6gp %.6gp %.6gp %.6gp %.6gp)" % (
            pin, pin, first, second, (delay + lag) * 1e12, EDGE * 1e12, EDGE * 1e12, width * 1e12, PERIOD * 1e12))
        lines.append("R%s %s_src %s %g" % (pin, pin, pin, SOURCE_OHMS))
    return lines


def _code_sources(name, sequence, delay, width=6, lead=CODE_LEAD):
    """Code pins of one dcc or iqtrim, each through a source resistance; sequence holds one code a cycle."""
    lines = []
    for position, bit in enumerate(range(width - 1, -1, -1)):
        levels = [_bits(code, width)[position] for code in sequence]
        points = ["0 %s" % ("{vdd}" if levels[0] else "0")]
        for cycle in range(1, len(levels)):
            if levels[cycle] != levels[cycle - 1]:
                # The caller's lead puts the change in the block's quiet gap. For a dcc that is the gap
                # between the reset of one cycle and the set of the next, only about 25 ps wide at ss.
                moment = delay + cycle * PERIOD - lead
                points.append("%.6gp %s" % ((moment - CODE_EDGE / 2) * 1e12, "{vdd}" if levels[cycle - 1] else "0"))
                points.append("%.6gp %s" % ((moment + CODE_EDGE / 2) * 1e12, "{vdd}" if levels[cycle] else "0"))
        lines.append("V%s%d %s%d_src 0 pwl(%s)" % (name, bit, name, bit, " ".join(points)))
        lines.append("R%s%d %s%d_src %s%d %g" % (name, bit, name, bit, name, bit, CODE_OHMS))
    return lines


def _loads():
    lines = []
    for phase in PHASES:
        lines.append("Vl%s %s %s_load 0" % (phase, phase, phase))
        for index in range(LOAD_INVERTERS):
            out = "%s_l%d" % (phase, index)
            lines.append("Nl%s%dp %s %s_load vddl vddl pmos_slvt l=20n nfin=%d" % (phase, index, out, phase, LOAD_FINS))
            lines.append("Nl%s%dn %s %s_load 0 0 nmos_slvt l=20n nfin=%d" % (phase, index, out, phase, LOAD_FINS))
            lines.append("Cl%s%d %s 0 {0.15f*wire*cfac}" % (phase, index, out))
    return lines


def deck(header, netlist, codes_i, codes_q, stop, output, delay=20e-12, iq=None, dcc_lead=CODE_LEAD):
    """Deck of the clock path; codes_i and codes_q hold the dcc codes and iq the I/Q code q, one a cycle."""
    if iq is None:
        iq = [IQ_MIDDLE] * len(codes_i)
    lines = [spice.preamble("* tunvik clock path", header, netlist).rstrip("\n")]
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vddl vddl 0 {vdd}")
    lines += _clock_sources(delay)
    lines += _code_sources("codei", codes_i, delay, lead=dcc_lead)
    lines += _code_sources("codeq", codes_q, delay + SPACING, lead=dcc_lead)
    lines += _code_sources("iqi", [IQ_TOP - code for code in iq], delay, IQ_BITS, IQ_CODE_LEAD)
    lines += _code_sources("iqq", iq, delay + SPACING, IQ_BITS, IQ_CODE_LEAD)
    lines.append("Xclkin ckip ckin ckqp ckqn i ib q qb vdd 0 clkin")
    lines.append("Xiqtrimi i iqi4 iqi3 iqi2 iqi1 iqi0 ti vdd 0 iqtrim")
    lines.append("Xiqtrimq q iqq4 iqq3 iqq2 iqq1 iqq0 tq vdd 0 iqtrim")
    lines.append("Xdcci ti codei5 codei4 codei3 codei2 codei1 codei0 ci cib vdd 0 dcc")
    lines.append("Xdccq tq codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 cq cqb vdd 0 dcc")
    # ib and qb carry a copy of the iqtrim's first stage so each pair stays balanced
    for pin in ("ib", "qb"):
        lines.append("Nd%sp %s_d %s vdd vdd pmos_lvt l=20n nfin=3" % (pin, pin, pin))
        lines.append("Nd%sn %s_d %s 0 0 nmos_slvt l=20n nfin=2" % (pin, pin, pin))
        lines.append("Cd%s %s_d 0 {0.15f*wire*cfac}" % (pin, pin))
    lines.append("Xclkbuf ci cib cq cqb p0 p1 p2 p3 vdd 0 clkbuf")
    lines += _loads()
    # The kit's models make the DC operating point singular at the code buffers, so the
    # transient starts from zero with the supplies up and the first cycles are discarded.
    lines.append(".tran %gp %gp 0 %gp uic" % (STEP * 1e12, stop * 1e12, STEP * 1e12))
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata %s v(p0) v(p1) v(p2) v(p3) i(Vdd) i(Vlp0) v(ti) v(tq)" % output)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Runs

def main_run(header, netlist, folder, vdd):
    delay = 20e-12
    # one more cycle for the latency of the path
    stop = delay + (MAIN_CYCLES + 1) * PERIOD
    codes = [MIDDLE_CODE] * (MAIN_CYCLES + 1)
    spice.run(deck(header, netlist, codes, codes, stop, "main.txt", delay), folder, "main", stop=stop, outputs=["main.txt"])
    data = spice.read_table(folder / "main.txt")
    time = data[:, 0]
    start = delay + (MAIN_CYCLES - MEASURED_CYCLES) * PERIOD
    window = (start, start + MEASURED_CYCLES * PERIOD - 1e-12)
    half = vdd / 2
    result = {}
    for column, phase in enumerate(PHASES, start=1):
        result["duty_%s_pct" % phase] = duty(time, data[:, column], half, PERIOD, *window)

    # one rising edge of each phase, p0 first, inside the window
    first = crossings(time, data[:, 1], half, 1)
    first = first[(first >= window[0]) & (first < window[1] - PERIOD)]
    if first.size == 0:
        raise spice.SimulationError("p0 has no rising edge in the window")
    first = first[0]
    edges = []
    for column in range(1, 5):
        rises = crossings(time, data[:, column], half, 1)
        later = rises[rises > first - 0.5 * SPACING]
        if later.size == 0:
            raise spice.SimulationError("phase %s has no rising edge in the window" % PHASES[column - 1])
        edges.append(later[0])
    result["skew_ps"] = float(np.max(np.abs(phase_skew(edges)))) * 1e12
    result["spacing_error_ps"] = spacing_error(edges) * 1e12

    transitions = [transition_times(time, data[:, column], 0.2 * vdd, 0.8 * vdd, *window) for column in range(1, 5)]
    result["edge_2080_ps"] = float(max(np.max(t) for t in transitions)) * 1e12

    measured = (start, start + MEASURED_CYCLES * PERIOD)
    result["power_mw"] = -vdd * mean_over(time, data[:, 5], *measured) * 1e3

    # gate charge into the p0 loads over one rising edge
    around = (first - PERIOD / 4, first + PERIOD / 4)
    charge = mean_over(time, data[:, 6], *around) * (around[1] - around[0])
    result["spine_load_ff"] = charge / vdd * 1e15

    result["iq_skew_mid_ps"] = iq_skew(time, *(data[:, column] for column in range(1, 5)), *window) * 1e12
    transitions = [transition_times(time, data[:, column], 0.2 * vdd, 0.8 * vdd, *window) for column in (7, 8)]
    result["iqtrim_edge_2080_ps"] = float(max(np.max(t) for t in transitions)) * 1e12

    # The sweeps read each cycle from a quarter period ahead of its I pair crossing. The whole path
    # is well under a period at every corner, so the phase of the crossing is its delay.
    rising = pair_crossings(time, data[:, 1], data[:, 3], 1)
    rising = rising[(rising >= window[0]) & (rising < window[1])]
    if rising.size == 0:
        raise spice.SimulationError("p0 and p2 do not cross in the window")
    result["latency"] = float(np.mod(rising[0] - delay, PERIOD))
    inputs = crossings(time, data[:, 7], half, 1)
    inputs = inputs[(inputs >= window[0]) & (inputs < window[1])]
    if inputs.size == 0:
        raise spice.SimulationError("the I iqtrim output does not rise in the window")
    result["dcc_input"] = float(np.mod(inputs[0] - delay, PERIOD))
    return result


def cycle_start(delay, cycle, latency):
    """Start of the stretch of a sweep that holds the pair crossings of one cycle of the source."""
    return delay + cycle * PERIOD + latency - PERIOD / 4


def sweep_run(header, netlist, folder, vdd, latency, dcc_input):
    """The I dcc steps through codes 0 to 32 while the Q dcc steps through 31 to 63, two cycles a code.

    A code change disturbs the cycle it lands in, so only the second cycle of each code is read.
    """
    delay = 20e-12
    codes_i = list(range(0, MIDDLE_CODE + 1))
    codes_q = list(range(MIDDLE_CODE - 1, 64))
    count = len(codes_i)
    sequence_i = [codes_i[0]] * LEAD_CYCLES + [code for code in codes_i for _ in range(CYCLES_PER_CODE)] + [codes_i[-1]]
    sequence_q = [codes_q[0]] * LEAD_CYCLES + [code for code in codes_q for _ in range(CYCLES_PER_CODE)] + [codes_q[-1]]
    stop = delay + (LEAD_CYCLES + CYCLES_PER_CODE * count + 1) * PERIOD
    lead = DCC_CODE_AHEAD - dcc_input
    spice.run(deck(header, netlist, sequence_i, sequence_q, stop, "sweep.txt", delay, dcc_lead=lead), folder, "sweep",
              stop=stop, outputs=["sweep.txt"])
    data = spice.read_table(folder / "sweep.txt")
    time = data[:, 0]
    half = vdd / 2
    codes = []
    duties = []
    for column, lag, sweep in ((1, 0.0, codes_i), (2, SPACING, codes_q)):
        begin = cycle_start(delay, LEAD_CYCLES, latency) + lag
        starts, widths = pulse_widths(time, data[:, column], half, begin, begin + CYCLES_PER_CODE * count * PERIOD)
        if starts.size != CYCLES_PER_CODE * count:
            raise spice.SimulationError("expected %d pulses in the code sweep, found %d" % (CYCLES_PER_CODE * count, starts.size))
        codes += sweep
        duties += list(100.0 * widths[CYCLES_PER_CODE - 1::CYCLES_PER_CODE] / PERIOD)
    table, largest = code_steps(codes, duties)
    return table, largest


def iq_sweep_run(header, netlist, folder, vdd, latency):
    """q steps through 0 to 31 with both dcc codes at 32, two cycles a code, and the second cycle is read.

    Returns the I/Q skew in ps and the duty of p0 and p1 in % for each code.
    """
    delay = 20e-12
    codes = list(range(IQ_TOP + 1))
    sequence = [codes[0]] * LEAD_CYCLES + [code for code in codes for _ in range(CYCLES_PER_CODE)] + [codes[-1]]
    middle = [MIDDLE_CODE] * len(sequence)
    stop = delay + len(sequence) * PERIOD
    spice.run(deck(header, netlist, middle, middle, stop, "iqsweep.txt", delay, sequence), folder, "iqsweep",
              stop=stop, outputs=["iqsweep.txt"])
    data = spice.read_table(folder / "iqsweep.txt")
    time = data[:, 0]
    half = vdd / 2
    skews = []
    duties = []
    for index in range(len(codes)):
        begin = cycle_start(delay, LEAD_CYCLES + CYCLES_PER_CODE * index + CYCLES_PER_CODE - 1, latency)
        skews.append(iq_skew(time, *(data[:, column] for column in range(1, 5)), begin, begin + PERIOD) * 1e12)
        duties.append([duty(time, data[:, column], half, PERIOD, begin + lag, begin + lag + PERIOD)
                       for column, lag in ((1, 0.0), (2, SPACING))])
    table, largest = code_steps(codes, skews, IQ_TOP + 1)
    return table, largest, np.array(duties)


def main():
    header, netlist, folder = spice.environment()
    vdd = spice.parameter("vdd")
    try:
        measure(header, netlist, folder, vdd)
    except ValueError as error:
        raise spice.SimulationError("measurement failed: %s" % error) from error


def measure(header, netlist, folder, vdd):
    result = main_run(header, netlist, folder, vdd)
    for name in ("duty_p0_pct", "duty_p1_pct", "duty_p2_pct", "duty_p3_pct", "skew_ps", "spacing_error_ps",
                 "edge_2080_ps", "power_mw", "spine_load_ff", "iq_skew_mid_ps", "iqtrim_edge_2080_ps"):
        spice.figure(name, result[name])
    table, largest = sweep_run(header, netlist, folder, vdd, result["latency"], result["dcc_input"])
    np.savetxt(folder / "dcc_codes.txt", np.column_stack((np.arange(64), table)), fmt="%d %.4f",
               header="code duty_pct")
    spice.figure("dcc_duty_code0_pct", table[0])
    spice.figure("dcc_duty_code32_pct", table[MIDDLE_CODE])
    spice.figure("dcc_duty_code63_pct", table[63])
    spice.figure("dcc_step_max_pct", largest)

    skews, largest, duties = iq_sweep_run(header, netlist, folder, vdd, result["latency"])
    np.savetxt(folder / "iq_codes.txt", np.column_stack((np.arange(IQ_TOP + 1), skews, duties)),
               fmt="%d %.4f %.4f %.4f", header="q skew_ps duty_p0_pct duty_p1_pct")
    spice.figure("iq_skew_code0_ps", skews[0])
    spice.figure("iq_skew_code31_ps", skews[IQ_TOP])
    spice.figure("iq_step_max_ps", largest)
    spice.figure("iq_step_mean_ps", float(np.mean(np.diff(skews))))
    spice.figure("iq_duty_shift_pct", max(largest_shift(duties[:, path], IQ_MIDDLE) for path in (0, 1)))
