"""Driver bench: three cmlmux4 into txdrv, biased by txbias, into the pads and 100 ohm."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tunvik import spice
from tunvik.spice import SimulationError

UNIT_INTERVAL = 40e-12
CYCLE = 160e-12
EDGE = 15e-12
START = 200e-12
RUN_BITS = 8
RUNS = 6
TERMINATION = 100.0

# Bench sources sit behind 50 ohm and a CMOS inverter, as the clock buffers and retime flops would.
SOURCE_RESISTANCE = 50.0

MUX_UNITS = {"pre": 16, "main": 128, "post": 48}
CODE_WIDTHS = {"pre": 5, "main": 8, "post": 6, "null": 6}

CELLS = ("txbias", "txdrv", "cmlmux4")

OPERATING_POINT = ("v(vdddriver)", "v(txp)", "v(txn)", "v(mainp)", "v(mainn)", "v(xdriver.smain)",
                   "v(xmuxmain.tail)", "v(vbn)", "v(vbm)", "i(vdriver)", "i(vmux)", "i(vbias)")


# Measurements

def sample(time, value, at):
    """Value at one instant, by linear interpolation inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise SimulationError("waveform has %d times and %d values" % (time.size, value.size))
    if not np.all(np.isfinite(value)):
        raise SimulationError("waveform holds a value that is not finite")
    if at < time[0] or at > time[-1]:
        raise SimulationError("sample at %.4g s lies outside the record %.4g to %.4g s" % (at, time[0], time[-1]))
    return float(np.interp(at, time, value))


def crossings(time, value, after=0.0):
    """Zero crossings after a given time, each as (time, +1 rising or -1 falling)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise SimulationError("waveform has %d times and %d values" % (time.size, value.size))
    if not np.all(np.isfinite(value)):
        raise SimulationError("waveform holds a value that is not finite")
    found = []
    for index in np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]:
        first, second = value[index], value[index + 1]
        at = time[index] + (time[index + 1] - time[index]) * first / (first - second)
        if at > after:
            found.append((float(at), 1 if second > first else -1))
    return found


def first_bit_level(time, value, edge, unit_interval=UNIT_INTERVAL):
    """Level at the centre of the first bit after a transition."""
    return sample(time, value, edge + 0.5 * unit_interval)


def settled_level(time, value, edge, run_bits, unit_interval=UNIT_INTERVAL):
    """Level at the centre of the last bit of a run that starts at a transition."""
    if run_bits < 2:
        raise SimulationError("a run of %d bits has no settled level" % run_bits)
    return sample(time, value, edge + (run_bits - 0.5) * unit_interval)


def run_levels(time, value, run_bits, runs, first_direction, after=0.0, unit_interval=UNIT_INTERVAL):
    """First-bit and settled levels of alternating runs, checked against the polarity sent."""
    edges = crossings(time, value, after)

    # Ringing inside a run would show as a crossing less than a run after the last one.
    for (earlier, _), (later, _) in zip(edges, edges[1:]):
        if later - earlier < (run_bits - 0.5) * unit_interval:
            raise SimulationError("crossings %.4g and %.4g s are closer than a run" % (earlier, later))
    if len(edges) < runs:
        raise SimulationError("%d transitions found, %d expected" % (len(edges), runs))

    levels = []
    direction = first_direction
    for at, sense in edges[:runs]:
        if sense != direction:
            raise SimulationError("transition at %.4g s goes the wrong way" % at)
        first = first_bit_level(time, value, at, unit_interval)
        settled = settled_level(time, value, at, run_bits, unit_interval)
        if np.sign(first) != direction or np.sign(settled) != direction:
            raise SimulationError("run after %.4g s has the wrong sign" % at)
        levels.append((direction, first, settled))
        direction = -direction
    return levels


def swing_vppd(levels):
    """Smallest settled peak-to-peak between the highest low run and the lowest high run."""
    highs = [settled for direction, _, settled in levels if direction > 0]
    lows = [settled for direction, _, settled in levels if direction < 0]
    if not highs or not lows:
        raise SimulationError("swing needs both a high and a low run")
    return min(highs) - max(lows)


def deemphasis_db(first, settled):
    """Ratio of the first bit to the settled level of a run, in dB."""
    if first == 0 or settled == 0 or np.sign(first) != np.sign(settled):
        raise SimulationError("first bit %.4g and settled %.4g give no de-emphasis" % (first, settled))
    return 20 * np.log10(first / settled)


def worst_deemphasis_db(levels):
    """Smallest de-emphasis over the runs."""
    if not levels:
        raise SimulationError("no runs to measure de-emphasis on")
    return min(deemphasis_db(first, settled) for _, first, settled in levels)


def off_side_share(supply, positive, negative, load, termination=TERMINATION):
    """Share of a pair's tail taken by the device on the high output, from the node voltages."""
    bridge = (positive - negative) / termination
    high_side = (supply - positive) / load - bridge
    low_side = (supply - negative) / load + bridge
    if positive < negative:
        high_side, low_side = low_side, high_side
    total = high_side + low_side
    if total <= 0:
        raise SimulationError("no tail current flows (supply %.4g V, outputs %.4g and %.4g V)" % (supply, positive, negative))
    return high_side / total


def average(time, value, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise SimulationError("window %.4g to %.4g s is not inside the record" % (start, stop))
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def time_constant(time, value, edge, low, high, span=(0.5, 0.85)):
    """Time constant of one transition, fitted to its exponential approach to the settled level."""
    if high <= low:
        raise SimulationError("transition from %.4g to %.4g V has no span" % (low, high))
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    near = (time > edge - UNIT_INTERVAL) & (time < edge + 2 * UNIT_INTERVAL)
    window_time = time[near]
    fraction = (value[near] - low) / (high - low)
    if fraction.size < 4:
        raise SimulationError("too few points near the transition at %.4g s" % edge)
    if fraction[-1] < fraction[0]:
        fraction = 1 - fraction

    # Fit from the first passage of the lower bound to the first passage of the upper one.
    above_low = np.nonzero(fraction >= span[0])[0]
    above_high = np.nonzero(fraction >= span[1])[0]
    if above_low.size == 0 or above_high.size == 0:
        raise SimulationError("transition at %.4g s never reaches %.0f %%" % (edge, span[1] * 100))
    first, last = above_low[0], above_high[0]
    if last - first < 3:
        raise SimulationError("transition at %.4g s has too few points to fit" % edge)
    slope = np.polyfit(window_time[first:last], np.log(1 - fraction[first:last]), 1)[0]
    if slope >= 0:
        raise SimulationError("transition at %.4g s does not settle" % edge)
    return -1 / slope


def corner_frequency(frequency, magnitude):
    """Frequency where a low-pass magnitude falls 3 dB under its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise SimulationError("response has %d frequencies and %d values" % (frequency.size, magnitude.size))
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("response is not a usable low-pass magnitude")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise SimulationError("response never falls 3 dB inside the sweep")
    index = below[0]
    # Interpolate in log frequency between the two points around the corner.
    span = np.log(frequency[index - 1:index + 1])
    return float(np.exp(np.interp(-1 / np.sqrt(2), -relative[index - 1:index + 1], span)))


# Stimulus

def line_pattern(lead_bits, runs):
    """Zeros, then alternating runs of ones and zeros."""
    bits = [0] * lead_bits
    for index in range(runs):
        bits += [1 - index % 2] * RUN_BITS
    return bits


def stream_values(bits, tap, leg):
    """Values that one leg's cursor stream holds, one a cycle, with the time each is set."""
    offset = {"pre": 1, "main": 0, "post": -1}[tap]
    values = []
    for line in range(leg, len(bits) + 4, 4):
        source = min(max(line + offset, 0), len(bits) - 1)
        # A leg's data changes one bit after its window closes, a cycle before it opens again.
        values.append((START + UNIT_INTERVAL * (line - 1), bits[source]))
    return values


def pwl(changes, supply, invert):
    """PWL text with 15 ps edges for a list of (time, level)."""
    points = []
    level = None
    for at, bit in changes:
        value = (1 - bit if invert else bit) * supply
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(max(at, 0.0), level), (max(at, 0.0) + EDGE, value)]
        level = value
    return "pwl(" + " ".join("%.4gp %.4g" % (at * 1e12, value) for at, value in points) + ")"


def phase_changes(phase, stop):
    """Phase pj rises at 40*j ps after the start and has 50 % duty."""
    rise = START + phase * UNIT_INTERVAL
    while rise > 0:
        rise -= CYCLE
    changes = [(0.0, 1 if -rise < CYCLE / 2 else 0)]
    while rise < stop:
        for at, bit in ((rise, 1), (rise + CYCLE / 2, 0)):
            if at > 0:
                changes.append((at, bit))
        rise += CYCLE
    return changes


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise SimulationError("code %d does not fit %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def driver_deck(preamble, codes, bits=None, static=False):
    """Bench deck: the sources, three muxes, the bias, the driver and the pads."""
    supply = spice.parameter("vdd")
    lines = [preamble]
    lines.append(".param ref={50u/rfac}")
    lines.append(".subckt benchinverter in out vdd vss")
    lines.append("Nbenchn out in vss vss nmos_lvt l=20n nfin=8")
    lines.append("Nbenchp out in vdd vdd pmos_lvt l=20n nfin=10")
    lines.append(".ends benchinverter")

    # supplies, one source for each block so that each current is read apart
    lines.append("Vdriver vdddriver 0 {vdd}")
    lines.append("Vmux vddmux 0 {vdd}")
    lines.append("Vbias vddbias 0 {vdd}")
    lines.append("Vbench vddbench 0 {vdd}")
    lines.append("Iref vddbench iref {ref}")

    # phases and cursor streams
    stop = START + UNIT_INTERVAL * ((len(bits) if bits else 0) + 5)
    nets = []
    for phase in range(4):
        name = "p%d" % phase
        if static:
            level = 1 if phase in (0, 1) else 0
            source = "dc %g" % ((1 - level) * supply)
        else:
            source = pwl(phase_changes(phase, stop), supply, invert=True)
        nets.append((name, source, "4f"))
    for tap in ("pre", "main", "post"):
        for leg in range(4):
            for polarity, invert in (("d", True), ("db", False)):
                name = "%s%s%d" % (tap, polarity, leg)
                if static:
                    source = "dc %g" % ((0.0 if invert else 1.0) * supply)
                else:
                    source = pwl(stream_values(bits, tap, leg), supply, invert)
                nets.append((name, source, "2f"))
    for name, source, load in nets:
        lines.append("V%s %sin 0 %s" % (name, name, source))
        lines.append("R%s %sin %sgate %g" % (name, name, name, SOURCE_RESISTANCE))
        lines.append("X%s %sgate %s vddbench 0 benchinverter" % (name, name, name))
        lines.append("C%s %s 0 {%s*wire*cfac}" % (name, name, load))

    # muxes and bias
    for tap, units in MUX_UNITS.items():
        data = " ".join("%sd%d" % (tap, leg) for leg in range(4))
        complement = " ".join("%sdb%d" % (tap, leg) for leg in range(4))
        lines.append("Xmux%s %s %s p0 p1 p2 p3 vbm %sp %sn vddmux 0 cmlmux4 units=%d" % (tap, data, complement, tap, tap, units))
    lines.append("Xbias iref vbn vbm vddbias 0 txbias")

    # codes as static levels
    pins = []
    for tap in ("pre", "main", "post", "null"):
        for bit, level in zip(range(CODE_WIDTHS[tap] - 1, -1, -1), code_bits(codes[tap], CODE_WIDTHS[tap])):
            name = "%s%d" % (tap, bit)
            pins.append(name)
            lines.append("V%s %s 0 %g" % (name, name, level * supply))
    lines.append("Xdriver prep pren mainp mainn postp postn %s vbn txp txn vdddriver 0 txdrv" % " ".join(pins))

    # pads and termination
    lines.append("Cpadp txp 0 {200f*cfac}")
    lines.append("Cpadn txn 0 {200f*cfac}")
    lines.append("Rterm txp txn %g" % TERMINATION)
    return "\n".join(lines) + "\n", stop


def checked_codes(codes):
    if sum(codes.values()) != 128:
        raise SimulationError("codes %s do not add up to 128 units" % codes)
    return codes


def needed_levels(netlist):
    """Cells that the netlist lacks, to be included from circuits/."""
    text = netlist.read_text()
    return [name for name in CELLS if not re.search(r"^\s*\.subckt\s+%s\b" % name, text, re.M | re.I)]


def transient(preamble, folder, name, codes, bits):
    deck, stop = driver_deck(preamble, checked_codes(codes), bits)
    output = name + ".txt"
    deck += "\n".join([
        ".options method=gear",
        ".control",
        "tran 1p %gp" % (stop * 1e12),
        "wrdata %s v(txp) v(txn) v(mainp) v(mainn) i(vdriver) i(vmux) i(vbias) v(xdriver.smain)" % output,
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, name, stop=stop, outputs=[output])
    return spice.read_table(folder / output), stop


def operating_point(preamble, folder, codes):
    deck, _ = driver_deck(preamble, checked_codes(codes), static=True)
    deck += "\n".join([
        "Iprobe mainn mainp dc 0 ac 1",
        ".control",
        "op",
    ] + ["print %s" % name for name in OPERATING_POINT] + [
        "ac dec 40 1g 300g",
        "let gate = mag(v(mainp) - v(mainn))",
        "wrdata gate_impedance.txt gate",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "operating")
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise SimulationError("operating point lacks %s" % ", ".join(missing))
    target = folder / "gate_impedance.txt"
    if not target.is_file():
        raise SimulationError("operating point wrote no gate impedance")
    impedance = spice.read_table(target)
    return values, impedance


def main():
    header, netlist, folder = spice.environment()
    preamble = spice.preamble("* Tunvik driver bench", header, netlist, levels=needed_levels(netlist))
    supply = spice.parameter("vdd")
    load = 50 * spice.parameter("rfac")

    main_only = {"pre": 0, "main": 128, "post": 0, "null": 0}
    deemphasis = {"pre": 0, "main": 80, "post": 48, "null": 0}
    bits = line_pattern(8, RUNS)
    point, impedance = operating_point(preamble, folder, main_only)

    # The two transients run side by side, one ngspice each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        swing_job = pool.submit(transient, preamble, folder, "main_only", main_only, bits)
        deemphasis_job = pool.submit(transient, preamble, folder, "deemphasis", deemphasis, bits)
        swing_data, stop = swing_job.result()
        deemphasis_data, _ = deemphasis_job.result()

    # off side and headroom at main 128, main mux held with outp high
    share = off_side_share(point["v(vdddriver)"], point["v(txp)"], point["v(txn)"], load)
    spice.figure("off_side_pct", 100 * share)
    spice.figure("off_side_gate_vppd", 2 * (point["v(mainp)"] - point["v(mainn)"]))
    spice.figure("common_mode_v", (point["v(txp)"] + point["v(txn)"]) / 2)
    spice.figure("lowest_level_v", min(point["v(txp)"], point["v(txn)"]))
    spice.figure("source_node_v", point["v(xdriver.smain)"])
    spice.figure("mux_tail_v", point["v(xmuxmain.tail)"])
    spice.figure("mux_tau_ps", 1e12 / (2 * np.pi * corner_frequency(impedance[:, 0], impedance[:, 1])))

    # swing, main only
    after = START + UNIT_INTERVAL * 4
    time = swing_data[:, 0]
    output = swing_data[:, 1] - swing_data[:, 2]
    gate = swing_data[:, 3] - swing_data[:, 4]
    levels = run_levels(time, output, RUN_BITS, RUNS, +1, after)
    spice.figure("swing_vppd", swing_vppd(levels))
    gate_levels = run_levels(time, gate, RUN_BITS, RUNS, +1, after)
    spice.figure("gate_swing_vppd", swing_vppd(gate_levels))
    high = min(settled for direction, _, settled in gate_levels if direction > 0)
    low = max(settled for direction, _, settled in gate_levels if direction < 0)
    edges = [at for at, _ in crossings(time, gate, after)[:RUNS]]
    spice.figure("gate_settling_ps", 1e12 * max(time_constant(time, gate, at, low, high) for at in edges))
    spice.figure("source_node_min_v", float(np.min(swing_data[time > after, 8])))

    # de-emphasis, main 80 post 48
    time = deemphasis_data[:, 0]
    output = deemphasis_data[:, 1] - deemphasis_data[:, 2]
    levels = run_levels(time, output, RUN_BITS, RUNS, +1, after)
    spice.figure("deemphasis_db", worst_deemphasis_db(levels))

    # supply currents over whole cycles
    begin = START + CYCLE
    end = begin + CYCLE * int((stop - begin) / CYCLE)
    idd_main = -average(swing_data[:, 0], swing_data[:, 5], begin, end)
    idd_deemphasis = -average(deemphasis_data[:, 0], deemphasis_data[:, 5], begin, end)
    spice.figure("idd_main_only_ma", 1e3 * idd_main)
    spice.figure("idd_deemph_ma", 1e3 * idd_deemphasis)
    spice.figure("idd_change_pct", 100 * (idd_deemphasis - idd_main) / idd_main)
    mux = -average(deemphasis_data[:, 0], deemphasis_data[:, 6], begin, end)
    bias = -average(deemphasis_data[:, 0], deemphasis_data[:, 7], begin, end)
    spice.figure("mux_power_mw", 1e3 * mux * supply)
    spice.figure("driver_power_mw", 1e3 * (idd_deemphasis + bias) * supply)
