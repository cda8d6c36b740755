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

# Devices read at the operating point. A renamed device stops ngspice with an error, and a renamed
# node leaves its line unprinted, so either fails the bench.
MAIN_BITS = range(8)
UPPER = "@n.xdriver.nmainupper%d[%s]"
MIDDLE = "v(xdriver.mainmid%d)"
PAIR = ("@n.xdriver.nmainp[ids]", "@n.xdriver.nmainn[ids]")
MUX_TAIL = "@n.xmuxmain.ntail[vdssat]"
DEVICE_POINT = tuple(UPPER % (bit, value) for bit in MAIN_BITS for value in ("vdssat", "ids")) \
    + tuple(MIDDLE % bit for bit in MAIN_BITS) + PAIR + (MUX_TAIL,)

# The unit's design current at rfac = 1, which IREF scales as 1/rfac
UNIT_CURRENT = 70e-6

# Replica loop sweep, from well under its first pole
LOOP_SWEEP = "dec 20 1k 100g"
LOOP_OUTPUT = "replica_loop.txt"

# Supply rejection deck and its measures, in V of differential output per V of ripple
SUPPLY_DECK = spice.BENCHES / "driver_supply.sp"
SUPPLY_MEASURES = ("ripple100m", "ripple1g")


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


def read_printed(log, names):
    """Values of an ngspice log's 'name = value' lines, one for each name asked for."""
    wanted = set(name.lower() for name in names)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            key = match.group(1).lower()
            if key in values and key in wanted:
                raise SimulationError("%s is printed twice" % key)
            try:
                values[key] = float(match.group(2))
            except ValueError:
                raise SimulationError("%s prints %r, not a number" % (key, match.group(2)))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError("the log lacks %s" % ", ".join(missing))
    found = {name: values[name.lower()] for name in names}
    bad = [name for name, value in found.items() if not np.isfinite(value)]
    if bad:
        raise SimulationError("%s not finite" % ", ".join(bad))
    return found


def headroom(drain, source, saturation):
    """VDS - VDSAT of an NMOS from its node voltages and VDSAT."""
    if not all(np.isfinite((drain, source, saturation))):
        raise SimulationError("headroom needs finite voltages")
    if saturation <= 0:
        raise SimulationError("VDSAT of %.4g V is not a saturation voltage" % saturation)
    if drain < source:
        raise SimulationError("drain %.4g V sits under the source %.4g V" % (drain, source))
    return drain - source - saturation


def worst_headroom(devices):
    """Smallest headroom over devices given as name: (drain, source, VDSAT), with its device."""
    if not devices:
        raise SimulationError("no devices to take headroom over")
    margins = {name: headroom(*voltages) for name, voltages in devices.items()}
    name = min(margins, key=margins.get)
    return name, margins[name]


def bits_on(code, bits):
    """The bits that a code turns on, among the given bit positions."""
    bits = list(bits)
    if not isinstance(code, (int, np.integer)) or not 0 < code < (1 << (max(bits) + 1)):
        raise SimulationError("code %r turns on no bit of %s" % (code, bits))
    return [bit for bit in bits if (code >> bit) & 1]


def dac_current(upper, pair, tolerance=0.01):
    """DAC current as the sum of its upper devices' drain currents, checked against the tap pair's.

    The pair's two drain currents leave through its common source, so the two sums agree
    whatever the code. A wrong device, a missing bit or a sign slip shows as a disagreement.
    """
    upper = np.asarray(upper, dtype=float)
    pair = np.asarray(pair, dtype=float)
    if upper.size == 0 or pair.size != 2 or not np.all(np.isfinite(upper)) or not np.all(np.isfinite(pair)):
        raise SimulationError("DAC current needs the upper devices and both pair devices")
    total = float(upper.sum())
    through_pair = float(pair.sum())
    if total <= 0 or through_pair <= 0:
        raise SimulationError("DAC current %.4g A and pair current %.4g A are not both positive" % (total, through_pair))
    if abs(total - through_pair) > tolerance * through_pair:
        raise SimulationError("DAC current %.5g A disagrees with the pair's %.5g A" % (total, through_pair))
    return total


def current_error_pct(measured, design):
    """Measured current less its design value, in percent of the design value."""
    if not design > 0 or not np.isfinite(measured):
        raise SimulationError("current %.4g A against a design value of %.4g A" % (measured, design))
    return 100 * (measured - design) / design


def loop_gain(tailref, slicegate):
    """Return ratio of txbias's mux-replica loop, broken by a voltage source at Vloop.

    The gain runs from the replica slice's gate round to the amplifier's output, so the return
    ratio is -v(tailref)/v(slicegate). The source sits between a 10-fin gate and the amplifier's
    output. The gate draws no DC current, so the injection is exact at DC, and near the loop's
    crossover (hundreds of MHz) its 0.4 fF are hundreds of kilohms against a few kilohms on the
    amplifier's side, where vbm's filter loads it with the mux tail gates. The injected voltage
    thus splits almost wholly as the loop sees it, with no second injection needed.
    """
    tailref = np.asarray(tailref, dtype=complex)
    slicegate = np.asarray(slicegate, dtype=complex)
    if tailref.size < 2 or tailref.shape != slicegate.shape:
        raise SimulationError("loop response has %d and %d points" % (tailref.size, slicegate.size))
    if not np.all(np.isfinite(tailref)) or not np.all(np.isfinite(slicegate)) or np.any(slicegate == 0):
        raise SimulationError("loop response is not usable")
    return -tailref / slicegate


def dc_loop_gain_db(frequency, gain, flat_db=0.1):
    """Loop gain at the sweep's first point, which must lie on the flat part of the response."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise SimulationError("loop response has %d frequencies and %d values" % (frequency.size, gain.size))
    if gain[0].real <= 0:
        raise SimulationError("loop gain at %.4g Hz is %s, not negative feedback" % (frequency[0], gain[0]))
    first, second = 20 * np.log10(np.abs(gain[:2]))
    if abs(first - second) > flat_db:
        raise SimulationError("loop gain moves %.3g dB between its first two points, so the sweep starts too high"
                              % (second - first))
    return float(first)


class NoCrossing(SimulationError):
    """The loop gain never passes 0 dB inside the sweep, so it has no phase margin."""


def phase_margin_deg(frequency, gain):
    """Smallest phase margin over the 0 dB crossings of a loop gain, with its crossing frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise SimulationError("loop response has %d frequencies and %d values" % (frequency.size, gain.size))
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise SimulationError("loop response is not usable")
    if abs(np.angle(gain[0], deg=True)) >= 90:
        raise SimulationError("loop gain starts at %.1f degrees, not negative feedback" % np.angle(gain[0], deg=True))
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero(np.signbit(level[:-1]) != np.signbit(level[1:]))[0]
    if crossings.size == 0:
        raise NoCrossing("loop gain stays %s 0 dB from %.4g to %.4g Hz" % (
            "above" if level[0] > 0 else "below", frequency[0], frequency[-1]))
    margins = []
    for index in crossings:
        # Interpolate in log frequency between the two points around the crossing.
        share = level[index] / (level[index] - level[index + 1])
        span = np.log(frequency[index:index + 2])
        at = float(np.exp(span[0] + share * (span[1] - span[0])))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), at))
    margin, at = min(margins)
    return float(margin), at


def read_measures(log, names):
    """Results of .meas lines from an ngspice log, refusing any that failed.

    A failed .meas prints a 'failed' line and, in a loop, keeps its old value, so a name that
    failed anywhere in the log counts as failed even where a value for it is printed.
    """
    failed = [name for name in names
              if re.search(r"^\s*\.?meas\w*\s+\w+\s+%s\b.*failed" % re.escape(name), log, re.M | re.I)]
    if failed:
        raise SimulationError("measure %s failed" % ", ".join(failed))
    return read_printed(log, names)


def rejection_db(transfer):
    """Rejection in dB of a transfer in V of output per V of ripple."""
    if not np.isfinite(transfer) or transfer <= 0:
        raise SimulationError("ripple transfer of %r gives no rejection" % transfer)
    return -20 * np.log10(transfer)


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


def held_level(name, supply):
    """Level behind a bench inverter that holds window 0 open and every data stream high."""
    if re.fullmatch(r"p[0-3]", name):
        return 0.0 if int(name[1]) in (0, 1) else supply
    if re.fullmatch(r"(pre|main|post)d[0-3]", name):
        return 0.0
    if re.fullmatch(r"(pre|main|post)db[0-3]", name):
        return supply
    raise SimulationError("%s is not a bench input" % name)


def input_names():
    names = ["p%d" % phase for phase in range(4)]
    for tap in ("pre", "main", "post"):
        for leg in range(4):
            names += ["%sd%d" % (tap, leg), "%sdb%d" % (tap, leg)]
    return names


def code_levels(codes, supply):
    """Code pins of txdrv as (pin, level), most significant bit first."""
    pins = []
    for tap in ("pre", "main", "post", "null"):
        for bit, level in zip(range(CODE_WIDTHS[tap] - 1, -1, -1), code_bits(codes[tap], CODE_WIDTHS[tap])):
            pins.append(("%s%d" % (tap, bit), level * supply))
    return pins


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
            source = "dc %g" % held_level(name, supply)
        else:
            source = pwl(phase_changes(phase, stop), supply, invert=True)
        nets.append((name, source, "4f"))
    for tap in ("pre", "main", "post"):
        for leg in range(4):
            for polarity, invert in (("d", True), ("db", False)):
                name = "%s%s%d" % (tap, polarity, leg)
                if static:
                    source = "dc %g" % held_level(name, supply)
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
    pins = code_levels(codes, supply)
    for name, level in pins:
        lines.append("V%s %s 0 %g" % (name, name, level))
    lines.append("Xdriver prep pren mainp mainn postp postn %s vbn txp txn vdddriver 0 txdrv"
                 % " ".join(name for name, _ in pins))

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
    """DC point, the mux's AC impedance at the pair gates and the replica loop's gain."""
    deck, _ = driver_deck(preamble, checked_codes(codes), static=True)
    deck += "\n".join([
        "Iprobe mainn mainp dc 0 ac 1",
        ".control",
        "op",
    ] + ["print %s" % name for name in OPERATING_POINT + DEVICE_POINT] + [
        "ac dec 40 1g 300g",
        "let gate = mag(v(mainp) - v(mainn))",
        "wrdata gate_impedance.txt gate",

        # loop broken at Vloop, the gate probe off
        "alter @iprobe[acmag]=0",
        "alter @v.xbias.vloop[acmag]=1",
        "ac %s" % LOOP_SWEEP,
        "wrdata %s real(v(xbias.tailref)) imag(v(xbias.tailref)) real(v(xbias.slicegate)) imag(v(xbias.slicegate))"
        % LOOP_OUTPUT,
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "operating", outputs=["gate_impedance.txt", LOOP_OUTPUT])
    values = read_printed(log, OPERATING_POINT + DEVICE_POINT)
    impedance = spice.read_table(folder / "gate_impedance.txt")
    loop = spice.read_table(folder / LOOP_OUTPUT)
    if loop.shape[1] != 5:
        raise SimulationError("the loop run wrote %d columns, not frequency and two complex nodes" % loop.shape[1])
    return values, impedance, loop


def supply_stimulus(codes, supply):
    """Stimulus of benches/driver_supply.sp: the held inputs and the code pins."""
    lines = ["* Stimulus written by tunvik/driver_bench.py",
             "* window 0 open, every data stream high, codes %d/%d/%d/%d" % tuple(
                 codes[tap] for tap in ("pre", "main", "post", "null"))]
    for name in input_names():
        lines.append("V%s %sin 0 dc %g" % (name, name, held_level(name, supply)))
    for name, level in code_levels(codes, supply):
        lines.append("V%s %s 0 dc %g" % (name, name, level))
    return "\n".join(lines) + "\n"


def supply_transfer(header, netlist, folder, codes):
    """Differential output per volt of IP supply ripple at 100 MHz and 1 GHz."""
    folder = spice.prepare(folder, header, netlist, needed_levels(netlist))
    (folder / "stimulus.spice").write_text(supply_stimulus(checked_codes(codes), spice.parameter("vdd")))
    log = spice.run_file(SUPPLY_DECK, folder, "supply")
    return read_measures(log, SUPPLY_MEASURES)


def main():
    header, netlist, folder = spice.environment()
    preamble = spice.preamble("* Tunvik driver bench", header, netlist, levels=needed_levels(netlist))
    supply = spice.parameter("vdd")
    load = 50 * spice.parameter("rfac")

    main_only = {"pre": 0, "main": 128, "post": 0, "null": 0}
    deemphasis = {"pre": 0, "main": 80, "post": 48, "null": 0}
    bits = line_pattern(8, RUNS)

    # The DC point and the supply deck run side by side, then the two transients, one ngspice each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        point_job = pool.submit(operating_point, preamble, folder, main_only)
        supply_job = pool.submit(supply_transfer, header, netlist, folder / "supply", main_only)
        point, impedance, loop = point_job.result()
        ripple = supply_job.result()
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

    # tail headroom and DAC current at main 128
    # An upper device whose bit is off carries no current, so only the code's bits count.
    upper = {"nmainupper%d" % bit: (point["v(xdriver.smain)"], point[MIDDLE % bit], point[UPPER % (bit, "vdssat")])
             for bit in bits_on(main_only["main"], MAIN_BITS)}
    _, margin = worst_headroom(upper)
    spice.figure("tail_headroom_mv", 1e3 * margin)
    current = dac_current([point[UPPER % (bit, "ids")] for bit in MAIN_BITS], [point[name] for name in PAIR])
    design = main_only["main"] * UNIT_CURRENT / spice.parameter("rfac")
    spice.figure("dac_current_error_pct", current_error_pct(current, design))

    # main mux tail, held as above
    mux_tail = {"ntail": (point["v(xmuxmain.tail)"], 0.0, point[MUX_TAIL])}
    spice.figure("mux_tail_margin_mv", 1e3 * worst_headroom(mux_tail)[1])

    # replica loop
    gain = loop_gain(loop[:, 1] + 1j * loop[:, 2], loop[:, 3] + 1j * loop[:, 4])
    spice.figure("replica_loop_gain_db", dc_loop_gain_db(loop[:, 0], gain))
    try:
        margin, _ = phase_margin_deg(loop[:, 0], gain)
        spice.figure("replica_phase_margin_deg", margin)
    except NoCrossing as reason:
        print("replica_phase_margin_deg undefined: %s" % reason, flush=True)

    # supply rejection, IP supply ripple to the differential output
    rejections = {name: rejection_db(ripple[measure]) for name, measure in
                  (("supply_rejection_100m_db", "ripple100m"), ("supply_rejection_1g_db", "ripple1g"))}
    for name, value in rejections.items():
        spice.figure(name, value)
    spice.figure("supply_rejection_db", min(rejections.values()))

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
