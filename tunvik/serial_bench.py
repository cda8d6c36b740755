"""Serialiser bench: register flops, clkdiv, ser16 and retime up to the cursor streams."""

import re

import numpy as np

from tunvik import prbs, spice

PERIOD = 160e-12
WORD_BITS = 16
WORDS = 4
EDGE = 15e-12
PHASE_OHMS = 50
SOURCE_OHMS = 200
PHASE_DELAY = 20e-12
RELEASE = 240e-12
STOP = 4.15e-9
STEP = 1e-12
LONGEST_STEP = 2e-12
SUPPLY_RAMP = 20e-12
BAND = 0.1

# Cells below the serial path's blocks, leaves first
LEVELS = ("flop", "toggle", "mux2", "retime", "clkdiv", "ser16")

# Data inputs of cmlmux4 as drawn, two fins a slice for 16, 128 and 48 units. Source and drain
# are grounded, so a high gate sees its whole channel charge, more than the real pair's.
LOAD_FINS = {"pre": 22, "main": 150, "post": 58}

# ck781 into the logic's clock root
CLOCK_LOAD_FLOPS = 2


class MeasurementError(ValueError):
    pass


def _check_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and wave must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, wave


def crossings(time, wave, level, direction=0):
    """Interpolated times where wave passes level (+1 rising, -1 falling, 0 both)."""
    time, wave = _check_wave(time, wave)
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    first, second = wave[index], wave[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def windows(time, phases, level):
    """Leg windows (start, end, leg) in time order: the AND of pk and p(k+1)."""
    if len(phases) != 4:
        raise MeasurementError("four phases are needed")
    rising = [crossings(time, wave, level, +1) for wave in phases]
    falling = [crossings(time, wave, level, -1) for wave in phases]
    found = []
    for leg in range(4):
        for start in rising[(leg + 1) % 4]:
            earlier = rising[leg][rising[leg] < start]
            later = falling[leg][falling[leg] > start]
            if earlier.size and later.size:
                found.append((start, later[0], leg))
    found.sort()
    if len(found) < 8:
        raise MeasurementError("fewer than two cycles of windows")
    for (start, end, leg), (next_start, _, next_leg) in zip(found, found[1:]):
        if next_leg != (leg + 1) % 4:
            raise MeasurementError("windows out of order at %.1f ps" % (start * 1e12))
        if not 0.25 * PERIOD / 2 < end - start < 0.75 * PERIOD / 2:
            raise MeasurementError("window of %.1f ps at %.1f ps" % ((end - start) * 1e12, start * 1e12))
    return found


def window_value(time, wave, start, end, vdd, band=BAND):
    """1 or 0 when wave stays within band*vdd of a rail from start to end, else None."""
    time, wave = _check_wave(time, wave)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("window outside the record")
    inside = (time > start) & (time < end)
    samples = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    if np.all(samples >= (1 - band) * vdd):
        return 1
    if np.all(samples <= band * vdd):
        return 0
    return None


def settled_time(time, wave, start, value, vdd, band=BAND):
    """Last time before start at which wave entered the band of its final rail."""
    time, wave = _check_wave(time, wave)
    if value not in (0, 1):
        raise MeasurementError("value must be 0 or 1")
    level = (1 - band) * vdd if value else band * vdd
    entries = crossings(time, wave, level, +1 if value else -1)
    entries = entries[entries <= start]
    if entries.size == 0:
        return None
    return entries[-1]


def setup_hold(time, data, clock, level, period, after=-np.inf):
    """Setup and hold of data about each rising clock edge later than after, transitions within one period."""
    changes = crossings(time, data, level)
    setups, holds = [], []
    edges = crossings(time, clock, level, +1)
    for edge in edges[edges > after]:
        before = changes[(changes <= edge) & (changes > edge - period)]
        later = changes[(changes > edge) & (changes < edge + period)]
        if before.size:
            setups.append(edge - before[-1])
        if later.size:
            holds.append(later[0] - edge)
    return np.array(setups), np.array(holds)


def worst_setup_hold(time, pairs, level, period, after=-np.inf):
    """Least setup and hold over (data, clock) pairs; fails when no data moves."""
    setups, holds = [], []
    for data, clock in pairs:
        setup, hold = setup_hold(time, data, clock, level, period, after)
        setups.extend(setup)
        holds.extend(hold)
    if not setups or not holds:
        raise MeasurementError("no data transition near any clock edge")
    return min(setups), min(holds)


def divider_errors(time, ck, outputs, release, vdd):
    """Edges of ck3g, ck1g5 and ck781 that are missing, extra, inverted or late after release.

    Each output must be low at release and toggle within one ck period of every rising edge of
    the stage before it, so its first rise follows the first rising edge of ck after release."""
    level = vdd / 2
    clock = crossings(time, ck, level, +1)
    clock = clock[clock > release]
    if clock.size < 9:
        raise MeasurementError("fewer than nine clock edges after release")
    errors = 0
    for wave in outputs:
        if np.interp(release, time, wave) > BAND * vdd:
            errors += 1
        toggles = crossings(time, wave, level)
        toggles = toggles[toggles > release]
        expected = clock[clock < time[-1] - PERIOD]
        matched = 0
        for number, edge in enumerate(expected):
            hits = toggles[(toggles > edge) & (toggles < edge + PERIOD)]
            if hits.size != 1:
                errors += 1
                continue
            matched += 1
            if (np.interp(hits[0] + 1e-12, time, wave) > level) != (number % 2 == 0):
                errors += 1
        if expected.size:
            errors += max(0, toggles[toggles < expected[-1] + PERIOD].size - matched)
        clock = crossings(time, wave, level, +1)
        clock = clock[clock > release]
    return errors


def align(bits, expected, legs):
    """Index of the leg-0 window at which the expected line sequence starts."""
    bits = list(bits)
    best, best_score, ties = None, -1, 0
    for start in range(len(bits) - len(expected) + 1):
        if legs[start] != 0:
            continue
        score = sum(1 for got, want in zip(bits[start:], expected) if got == want)
        if score > best_score:
            best, best_score, ties = start, score, 0
        elif score == best_score:
            ties += 1
    if best is None:
        raise MeasurementError("the record is too short for the whole sequence")
    if ties:
        raise MeasurementError("the sequence fits %d places equally well" % (ties + 1))
    return best


def check_streams(time, waves, found, expected, vdd):
    """Errors, windows checked and worst settle margin of the cursor streams.

    waves maps pre0, preb0, main0, ... to arrays. In the window of leg k main carries line bit n,
    pre bit n+1 and post bit n-1; bits 1 to len(expected)-2 are checked."""
    legs = [leg for _, _, leg in found]
    inside = [index for index, (start, end, _) in enumerate(found) if time[0] < start and end < time[-1]]
    found = [found[index] for index in inside]
    legs = [legs[index] for index in inside]
    mains = [window_value(time, waves["main%d" % leg], start, end, vdd) for start, end, leg in found]
    first = align(mains, expected, legs)
    errors, checked, margin = 0, 0, np.inf
    for bit in range(1, len(expected) - 1):
        start, end, leg = found[first + bit]
        for name, offset in (("main", 0), ("pre", 1), ("post", -1)):
            want = int(expected[bit + offset])
            wrong = False
            for suffix, value in (("%d", want), ("b%d", 1 - want)):
                wave = waves[name + suffix % leg]
                if window_value(time, wave, start, end, vdd) != value:
                    wrong = True
                    continue
                settled = settled_time(time, wave, start, value, vdd)
                if settled is not None:
                    margin = min(margin, start - settled)
            errors += wrong
        checked += 1
    if not np.isfinite(margin):
        raise MeasurementError("no stream output changed before a window")
    return errors, checked, margin, found[first][0]


def missing_levels(netlist_text):
    """Cells of LEVELS that the configuration's netlist does not define."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    defined = {name.lower() for name in defined}
    return [name for name in LEVELS if name not in defined]


def deck(header, netlist, words):
    levels = missing_levels(netlist.read_text())
    lines = [spice.preamble("* serialiser bench", header, netlist, levels=levels)]
    # The supply ramps up from zero with every node at 0 V (uic). The operating point of the
    # many latches did not converge without gmin stepping, which reports a singular matrix.
    lines.append("Vsupply vdd 0 pwl(0 0 %g {vdd})" % SUPPLY_RAMP)

    # quarter-rate phases, stand-in for clkbuf
    for phase in range(4):
        delay = PHASE_DELAY + phase * PERIOD / 4
        width = PERIOD / 2 - EDGE
        lines += [
            "Vphase%d phase_source%d 0 pulse(0 {vdd} %g %g %g %g %g)" % (phase, phase, delay, EDGE, EDGE, width, PERIOD),
            "Rphase%d phase_source%d phase_in%d %d" % (phase, phase, phase, PHASE_OHMS),
            "Cphase_in%d phase_in%d 0 {0.15f*wire*cfac}" % (phase, phase),
            "Nphase_a%d_n phase_mid%d phase_in%d 0 0 nmos_lvt l=20n nfin=4" % (phase, phase, phase),
            "Nphase_a%d_p phase_mid%d phase_in%d vdd vdd pmos_lvt l=20n nfin=4" % (phase, phase, phase),
            "Nphase_b%d_n p%d phase_mid%d 0 0 nmos_lvt l=20n nfin=12" % (phase, phase, phase),
            "Nphase_b%d_p p%d phase_mid%d vdd vdd pmos_lvt l=20n nfin=12" % (phase, phase, phase),
            "Cphase_mid%d phase_mid%d 0 {0.15f*wire*cfac}" % (phase, phase),
            "Cspine%d p%d 0 {4f*wire*cfac}" % (phase, phase),
        ]

    # reset
    lines += [
        "Vreset reset_source 0 pwl(0 0 %g 0 %g {vdd})" % (RELEASE, RELEASE + EDGE),
        "Rreset reset_source rstn %d" % SOURCE_OHMS,
        "Crstn rstn 0 {0.15f*wire*cfac}",
        "Xclkdiv p0 rstn ck3g ck1g5 ck781 vdd 0 clkdiv",
    ]

    # register flops, D is the complement of the bit so QN carries it
    # Each word is applied from midway before its ck1g5 edge to midway after, so the
    # divider's delay at any corner leaves it about 300 ps of setup and hold.
    first_edge = _first_capture()
    for bit in range(WORD_BITS):
        points = [(0.0, 1 - words[0][bit])]
        for number, word in enumerate(words):
            change = first_edge + number * 4 * PERIOD - 2 * PERIOD
            level = 1 - word[bit]
            if level != points[-1][1]:
                points += [(change, points[-1][1]), (change + EDGE, level)]
        text = " ".join("%g %s" % (when, "{vdd}" if level else "0") for when, level in points)
        lines += [
            "Vdata%d data_source%d 0 pwl(%s)" % (bit, bit, text),
            "Rdata%d data_source%d data_in%d %d" % (bit, bit, bit, SOURCE_OHMS),
            "Cdata_in%d data_in%d 0 {0.15f*wire*cfac}" % (bit, bit),
            "Xregister%d 0 vdd ck1g5 data_in%d d%d DFFHQNx1_ASAP7_75t_R" % (bit, bit, bit),
            "Cd%d d%d 0 {0.15f*wire*cfac}" % (bit, bit),
        ]
    for number in range(CLOCK_LOAD_FLOPS):
        lines.append("Xlogic%d 0 vdd ck781 0 logic_q%d DFFHQNx1_ASAP7_75t_R" % (number, number))

    lines.append("Xser " + " ".join("d%d" % bit for bit in range(16)) + " ck1g5 ck3g s0 s1 s2 s3 vdd 0 ser16")
    outputs = _outputs()
    lines.append("Xret s0 s1 s2 s3 p0 p1 p2 p3 " + " ".join(outputs) + " vdd 0 retime")

    # cmlmux4 data inputs
    for name in outputs:
        fins = LOAD_FINS[name.rstrip("0123456789").rstrip("b")]
        lines.append("Nload_%s 0 %s 0 0 nmos_slvt l=20n nfin=%d" % (name, name, fins))

    vectors = " ".join("v(%s)" % name for name in _vectors())
    lines += [
        ".option klu",
        ".tran %g %g 0 %g uic" % (STEP, STOP, LONGEST_STEP),
        ".control",
        "save " + vectors,
        "run",
        "wrdata serial.dat " + vectors,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _first_capture():
    """Middle of the first rising p0 source edge after reset release, where ck1g5 first rises."""
    edge = PHASE_DELAY + EDGE / 2
    while edge < RELEASE + EDGE:
        edge += PERIOD
    return edge


def _outputs():
    return ["%s%s%d" % (name, suffix, leg) for name in ("pre", "main", "post") for suffix in ("", "b") for leg in range(4)]


def _vectors():
    names = ["p0", "p1", "p2", "p3", "rstn", "ck3g", "ck1g5", "ck781"]
    names += ["d%d" % bit for bit in range(16)]
    names += ["xser.u%d" % bit for bit in range(8)]
    names += ["s0", "s1", "s2", "s3", "xret.r1", "xret.r2", "xret.r3"]
    return names + _outputs()


# Inputs sampled by each flop of retime, with its clock
RETIME_INPUTS = [
    ("s1", "p3"), ("s2", "p3"), ("s3", "p3"),
    ("s0", "p3"), ("s1", "p3"), ("xret.r3", "p3"),
    ("s1", "p0"), ("s2", "p0"), ("s0", "p0"),
    ("xret.r2", "p1"), ("xret.r3", "p1"), ("xret.r1", "p1"),
    ("xret.r3", "p2"), ("s0", "p2"), ("xret.r2", "p2"),
]


def measure(time, waves, words, vdd):
    """Figures of one run from its waveforms."""
    level = vdd / 2
    found = windows(time, [waves["p%d" % phase] for phase in range(4)], level)
    expected = np.concatenate(words)
    errors, checked, settle, first_window = check_streams(time, waves, found, expected, vdd)

    captures = crossings(time, waves["ck1g5"], level, +1)
    captures = captures[captures > RELEASE]
    if captures.size == 0:
        raise MeasurementError("ck1g5 never rises")
    latency = first_window - captures[0]

    first_pairs = [(waves["d%d" % bit], waves["ck1g5"]) for bit in range(16)]
    second_pairs = [(waves["xser.u%d" % bit], waves["ck3g"]) for bit in range(8)]
    # edges from release on, the supply ramp moves every node before it
    first_setup, first_hold = worst_setup_hold(time, first_pairs, level, 4 * PERIOD, RELEASE)
    second_setup, second_hold = worst_setup_hold(time, second_pairs, level, 2 * PERIOD, RELEASE)
    retime_pairs = [(waves[data], waves[clock]) for data, clock in RETIME_INPUTS]
    retime_setup, retime_hold = worst_setup_hold(time, retime_pairs, level, PERIOD, RELEASE)

    outputs = [waves[name] for name in ("ck3g", "ck1g5", "ck781")]
    return {
        "stream_errors": errors,
        "bits_checked": checked,
        "settle_margin_ps": settle * 1e12,
        "setup_margin_ps": min(first_setup, second_setup) * 1e12,
        "hold_margin_ps": min(first_hold, second_hold) * 1e12,
        "retime_setup_ps": retime_setup * 1e12,
        "retime_hold_ps": retime_hold * 1e12,
        "latency_ps": latency * 1e12,
        "divider_errors": divider_errors(time, waves["p0"], outputs, RELEASE + EDGE, vdd),
    }


def waves_from_table(table):
    """Time and named waves from the columns that the deck writes."""
    names = _vectors()
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise MeasurementError("expected %d columns of waveforms" % (len(names) + 1))
    return table[:, 0], {name: table[:, column + 1] for column, name in enumerate(names)}


def main():
    header, netlist, folder = spice.environment()
    vdd = spice.parameter("vdd")
    bits = prbs.prbs7(WORDS * WORD_BITS)
    words = [bits[number * WORD_BITS:(number + 1) * WORD_BITS] for number in range(WORDS)]
    spice.run(deck(header, netlist, words), folder, "serial", stop=STOP, outputs=["serial.dat"])
    try:
        time, waves = waves_from_table(spice.read_table(folder / "serial.dat"))
        figures = measure(time, waves, words, vdd)
    except MeasurementError as error:
        raise spice.SimulationError("serial: %s" % error)
    for name, value in figures.items():
        spice.figure(name, value)
