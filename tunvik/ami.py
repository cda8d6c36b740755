"""The TX FFE's IBIS-AMI library run through pyibis-ami with the IBIS driver and the channel, for the lane's eye."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tunvik import eye as eyes
from tunvik import spice, zf

ROOT = spice.ROOT
LIBRARY = ROOT / "build" / "ami" / "tunvik_tx.so"
PARAMETERS = ROOT / "ami" / "tunvik_tx.ami"
IBIS = ROOT / "ibis" / "tunvik.ibs"

COMPONENT = "tunvik"
MODEL = "tunvik_tx"
PINS = ("txp", "txn")

# IBIS columns of the signoff corners: for a current-mode output the slow corner is the weak one
COLUMNS = {"tt": 0, "ss": 1, "ff": 2}
COLUMN_NAMES = ("typ", "min", "max")

# The IBIS tables hold the driver at main 128, so a code of main counts main/128 of their swing
IBIS_MAIN_CODE = 128

UI = 40e-12
SAMPLES_PER_BIT = 32
TERMINATION = 100.0

# Channel step run
STEP_START = 20e-12
STEP_STOP = 8e-9
STEP_MAX = 0.25e-12
STEP_OUTPUT = "step.txt"
# The step must have settled by the end of the run: its last nanosecond may move by at most this share
SETTLED = 2e-3

# 20 to 80 % of a linear ramp is 0.6 of its length
RAMP_SHARE = 0.6

# DC solution of the loaded pins, and the span of the tables' slope
DC_TOLERANCE = 1e-9
SLOPE_SPAN = 0.02


class AmiError(spice.SimulationError):
    pass


# IBIS driver

@dataclass
class Driver:
    """One corner's differential Thevenin driver from the IBIS tables.

    ``amplitude`` is the open-circuit differential voltage of a one (a zero gives its negative), so a
    step from a zero to a one swings the source by twice that. ``swing_vppd`` is the peak-to-peak
    differential swing into 100 ohm at DC. ``shape`` is the edge as (time from its start, share of
    the step from 0 to 1), from the rising waveforms, and ``edge`` its 20 to 80 % time.
    ``capacitance`` is C_comp on each pin.
    """

    corner: str
    resistance: float
    amplitude: float
    swing_vppd: float
    shape: tuple
    capacitance: float
    vdd: float

    @property
    def edge(self):
        return edge_2080(*self.shape)


def ramp(edge, points=2):
    """A linear edge shape with the given 20 to 80 % time."""
    length = edge / RAMP_SHARE
    return (np.linspace(0.0, length, points), np.linspace(0.0, 1.0, points))


def column(corner):
    if corner not in COLUMNS:
        raise AmiError("no IBIS column for corner %r (expected one of %s)" % (corner, ", ".join(COLUMNS)))
    return COLUMNS[corner]


def corner_value(value, index, name):
    """The corner's entry of a typ/min/max value, the typical one standing in for a missing entry."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if not isinstance(value, (list, tuple)) or not value:
        raise AmiError("the model has no %s" % name)
    chosen = value[index] if index < len(value) and value[index] is not None else value[0]
    if chosen is None or not np.isfinite(chosen):
        raise AmiError("the model's %s has no %s value" % (name, COLUMN_NAMES[index]))
    return float(chosen)


def parse(path):
    """The IBIS file's keywords as pyibis-ami's parser gives them, and its text."""
    from pyibisami.ibis.parser import parse_ibis_file

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AmiError("cannot read the IBIS file %s: %s" % (path, error))
    message, keywords = parse_ibis_file(text)
    if not keywords or not message.startswith("Success"):
        raise AmiError("the IBIS file %s does not parse: %s" % (path, message))
    return keywords, text


def check_pins(keywords, text):
    """The component must hold txp and txn on the model and pair them in [Diff Pin]."""
    components = keywords.get("components") or {}
    component = next((value for name, value in components.items() if name.strip() == COMPONENT), None)
    if component is None:
        raise AmiError("the IBIS file has no component %s (it has %s)" % (COMPONENT, ", ".join(components) or "none"))
    names = {}
    for key, (model, _) in component.pins.items():
        match = re.fullmatch(r"(\S+)\((\S+)\)", key)
        if match:
            names[match[2]] = (match[1], model)
    for signal in PINS:
        if signal not in names or names[signal][1] != MODEL:
            raise AmiError("component %s has no pin %s on model %s" % (COMPONENT, signal, MODEL))
    pair = {names[PINS[0]][0], names[PINS[1]][0]}
    if pair not in [set(row) for row in diff_pins(text)]:
        raise AmiError("[Diff Pin] does not pair %s and %s" % PINS)


def section(text, keyword):
    """Lines under each [keyword] up to the next keyword, comments removed."""
    found = []
    current = None
    for line in text.splitlines():
        body = line.split("|", 1)[0].rstrip()
        head = re.match(r"\s*\[([^\]]+)\]\s*(.*)", body)
        if head:
            current = [head[2].strip()] if head[1].strip().lower().replace(" ", "_") == keyword else None
            if current is not None:
                found.append(current)
            continue
        if current is not None and body.strip():
            current.append(body.strip())
    return found


def diff_pins(text):
    """(pin, inverting pin) of every [Diff Pin] row."""
    rows = []
    for lines in section(text, "diff_pin"):
        for line in lines[1:]:
            words = line.split()
            if len(words) >= 2 and words[0].lower() != "pin":
                rows.append((words[0], words[1]))
    return rows


def model_text(text, name=MODEL):
    """The text of one [Model], up to the next [Model] or [End]."""
    match = re.search(r"(?im)^\[Model\]\s+%s\s*$" % re.escape(name), text)
    if not match:
        raise AmiError("the IBIS file has no [Model] %s" % name)
    end = re.search(r"(?im)^\[(Model|End)\]", text[match.end():])
    return text[match.start():match.end() + (end.start() if end else len(text))]


def number(word):
    from pyibisami.ibis.parser import number as ibis_number

    if word.upper() == "NA":
        return None
    try:
        return float(ibis_number.parse_strict(word))
    except Exception as error:
        raise AmiError("%r is not an IBIS number: %s" % (word, error))


def rising_waveforms(text, index):
    """(time, volts) of the corner's column of each [Rising Waveform] of the model."""
    waves = []
    for lines in section(model_text(text), "rising_waveform"):
        rows = []
        for line in lines[1:]:
            if "=" in line:
                continue
            words = line.split()
            if len(words) != 4:
                raise AmiError("a [Rising Waveform] row needs time, typ, min and max: %r" % line)
            values = [number(word) for word in words]
            if values[0] is None or values[1] is None:
                raise AmiError("a [Rising Waveform] row lacks its time or typical value: %r" % line)
            rows.append((values[0], values[1 + index] if values[1 + index] is not None else values[1]))
        if len(rows) < 2:
            raise AmiError("a [Rising Waveform] of model %s holds %d rows" % (MODEL, len(rows)))
        data = np.array(rows, dtype=float)
        waves.append((data[:, 0], data[:, 1]))
    if not waves:
        raise AmiError("model %s has no [Rising Waveform]" % MODEL)
    return waves


def crossing(time, volts, level):
    """First time the waveform reaches level, interpolated."""
    above = np.flatnonzero(volts >= level)
    if above.size == 0 or above[0] == 0:
        raise AmiError("the rising waveform does not cross %.4g V from below" % level)
    k = above[0]
    return time[k - 1] + (level - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1])


def edge_2080(time, volts):
    """20 to 80 % time of a rising waveform from its first to its last value."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(volts)):
        raise AmiError("the rising waveform's time must rise strictly and its values be finite")
    start, end = volts[0], volts[-1]
    if not end > start:
        raise AmiError("the rising waveform falls (%.4g to %.4g V)" % (start, end))
    return crossing(time, volts, start + 0.8 * (end - start)) - crossing(time, volts, start + 0.2 * (end - start))


def edge_shape(waves):
    """The mean of the rising waveforms, each taken from 0 to 1 and aligned at its 50 % point."""
    grids = []
    for time, volts in waves:
        edge_2080(time, volts)
        share = (volts - volts[0]) / (volts[-1] - volts[0])
        grids.append((time - crossing(time, share, 0.5), share))
    step = min(float(np.min(np.diff(time))) for time, _ in grids)
    first = min(time[0] for time, _ in grids)
    last = max(time[-1] for time, _ in grids)
    grid = first + step * np.arange(int(np.floor((last - first) / step + 1e-9)) + 1)
    mean = np.mean([np.interp(grid, time, share) for time, share in grids], axis=0)
    return grid - grid[0], mean


def table(model, keyword):
    """One I-V table of the model as (volts, currents of each column), or None."""
    curves = model.iv_data.curves if model.iv_data is not None else {}
    curve = curves.get(keyword)
    if curve is None:
        return None
    return curve.v, (curve.i_typ, curve.i_min, curve.i_max)


def references(model, index, vdd):
    """Each table's reference voltage at the corner: its [... Reference] if given, else Vdd or 0 V."""
    # pyibis-ami keeps only the typical references, so we read the corner's from its parsed keywords
    given = getattr(model, "_subDict", {})
    found = {}
    for keyword, default in (("pulldown", 0.0), ("pullup", vdd), ("gnd_clamp", 0.0), ("power_clamp", vdd)):
        value = given.get(keyword + "_reference")
        found[keyword] = default if value is None else corner_value(value, index, "[%s Reference]" % keyword)
    return found


def pin_current(model, index, vdd, state):
    """Current into the pin against the pin voltage with the output held high or low, clamps included."""
    drive = "pullup" if state == "high" else "pulldown"
    refs = references(model, index, vdd)
    parts = []
    for keyword in (drive, "gnd_clamp", "power_clamp"):
        found = table(model, keyword)
        if found is None:
            if keyword == drive:
                raise AmiError("model %s has no [%s] table" % (MODEL, keyword.title()))
            continue
        volts, currents = found
        if not np.all(np.isfinite(currents[index])):
            raise AmiError("the %s column of [%s] is not finite" % (COLUMN_NAMES[index], keyword))
        # IBIS gives the pull-up and power clamp against Vdd - Vpin and the others against Vpin
        relative = keyword in ("pullup", "power_clamp")
        parts.append((keyword, volts, currents[index], refs[keyword], relative))

    def current(pin):
        total = 0.0
        for keyword, volts, values, reference, relative in parts:
            at = reference - pin if relative else pin - reference
            if not volts[0] <= at <= volts[-1]:
                raise AmiError("[%s] does not reach %.4g V" % (keyword, at))
            total += float(np.interp(at, volts, values))
        return total

    return current


def solve_loaded(high, low, load, start):
    """Pin voltages with the high and low sides joined by load ohms, by Newton's method."""
    voltages = np.array(start, dtype=float)
    for _ in range(100):
        residual = np.array([high(voltages[0]) - (voltages[1] - voltages[0]) / load,
                             low(voltages[1]) - (voltages[0] - voltages[1]) / load])
        if np.max(np.abs(residual)) < DC_TOLERANCE:
            return voltages
        delta = 1e-4
        jacobian = np.array([
            [(high(voltages[0] + delta) - high(voltages[0] - delta)) / (2 * delta) + 1 / load, -1 / load],
            [-1 / load, (low(voltages[1] + delta) - low(voltages[1] - delta)) / (2 * delta) + 1 / load],
        ])
        voltages = voltages - np.linalg.solve(jacobian, residual)
    raise AmiError("no DC solution of the driver into %g ohm" % load)


def slope_resistance(current, pin):
    """Small-signal resistance of a pin, from the table's slope over SLOPE_SPAN."""
    slope = (current(pin + SLOPE_SPAN / 2) - current(pin - SLOPE_SPAN / 2)) / SLOPE_SPAN
    if not slope > 0:
        raise AmiError("the pin's current does not rise with its voltage at %.4g V (%.4g A/V)" % (pin, slope))
    return 1 / slope


def driver(path, corner):
    """The corner's Thevenin driver: differential resistance and swing from the I-V tables at 100 ohm,
    edge from the rising waveforms, C_comp per pin."""
    keywords, text = parse(path)
    check_pins(keywords, text)
    models = keywords.get("models") or {}
    if MODEL not in models:
        raise AmiError("the IBIS file has no model %s" % MODEL)
    model = models[MODEL]
    index = column(corner)
    vdd = corner_value(model.vrange, index, "[Voltage Range]")

    # DC point of txp high and txn low across the termination
    high = pin_current(model, index, vdd, "high")
    low = pin_current(model, index, vdd, "low")
    pins = solve_loaded(high, low, TERMINATION, (0.75 * vdd, 0.5 * vdd))
    swing = pins[0] - pins[1]
    if not swing > 0:
        raise AmiError("txp high sits %.4g V under txn low" % -swing)
    resistance = slope_resistance(high, pins[0]) + slope_resistance(low, pins[1])
    amplitude = swing * (resistance + TERMINATION) / TERMINATION

    shape = edge_shape(rising_waveforms(text, index))
    capacitance = corner_value(model.ccomp, index, "C_comp")
    if not capacitance >= 0:
        raise AmiError("C_comp %.4g F is negative" % capacitance)
    return Driver(corner, float(resistance), float(amplitude), float(2 * swing), shape, capacitance, vdd)


# Channel impulse

def wrapped(points, per_line=8):
    """PWL points on continuation lines."""
    lines = [" ".join(points[start:start + per_line]) for start in range(0, len(points), per_line)]
    return "\n+ ".join(lines)


def step_deck(header, netlist, source):
    """The IBIS driver's Thevenin source stepping from a zero to a one into the channel and 100 ohm.

    The source swings as all 128 units on the main tap would, so that the library's taps weigh
    codes against it. The channel cell holds both pads, so the driver adds only its own C_comp.
    """
    half = source.amplitude * zf.UNITS / IBIS_MAIN_CODE / 2
    time, share = source.shape
    levels = -half + 2 * half * np.asarray(share)
    points = ["0 %.9g" % levels[0]] + ["%.6gp %.9g" % ((STEP_START + at) * 1e12, value)
                                        for at, value in zip(time, levels)]
    negative = ["0 %.9g" % -levels[0]] + ["%.6gp %.9g" % ((STEP_START + at) * 1e12, -value)
                                          for at, value in zip(time, levels)]
    return spice.preamble("* AMI run: channel step from the IBIS driver", header, netlist) + "\n".join([
        "Vsp sp 0 PWL(%s)" % wrapped(points),
        "Vsn sn 0 PWL(%s)" % wrapped(negative),
        "Rsp sp txp %.9g" % (source.resistance / 2),
        "Rsn sn txn %.9g" % (source.resistance / 2),
        "Ccompp txp 0 %.9g" % source.capacitance,
        "Ccompn txn 0 %.9g" % source.capacitance,
        "Xchannel txp txn farp farn 0 channel",
        "Rterm farp farn %g" % TERMINATION,
        ".control",
        "set num_threads=1",
        "tran %gp %gp 0 %gp" % (STEP_MAX * 1e12, STEP_STOP * 1e12, STEP_MAX * 1e12),
        "wrdata %s v(farp,farn)" % STEP_OUTPUT,
        ".endc",
        ".end",
    ]) + "\n"


def impulse(time, step, interval=UI / SAMPLES_PER_BIT):
    """Impulse response in V/s per unit of input on a uniform grid, from the far-end step of a zero to a one.

    A unit of input is the step from -0.5 to +0.5 that a zero to a one makes, so the impulse's
    integral is the step's height.
    """
    time, step = eyes.waveform(time, step)
    settle = time >= time[-1] - 1e-9
    height = step[-1] - step[0]
    if not height > 0:
        raise AmiError("the far-end step does not rise (%.4g V)" % height)
    if np.ptp(step[settle]) > SETTLED * height:
        raise AmiError("the far-end step still moves by %.3g %% in its last ns" % (100 * np.ptp(step[settle]) / height))
    grid = np.arange(0.0, time[-1] + interval / 2, interval)
    sampled = np.interp(grid, time, step)
    return np.diff(sampled) / interval


def channel_impulse(header, netlist, folder, source):
    """The far-end impulse response of the channel behind the corner's IBIS driver."""
    folder = Path(folder)
    spice.run(step_deck(header, netlist, source), folder, "step", stop=STEP_STOP, outputs=(STEP_OUTPUT,))
    data = spice.read_table(folder / STEP_OUTPUT)
    if data.shape[1] != 2:
        raise AmiError("%s: %d columns for one probe" % (STEP_OUTPUT, data.shape[1] - 1))
    time, keep = np.unique(data[:, 0], return_index=True)
    return impulse(time, data[keep, 1])


# AMI library

def build_library():
    """make ami, which rebuilds the library when its source is newer."""
    try:
        done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "ami"], capture_output=True,
                              text=True)
    except OSError as error:
        raise AmiError("cannot run make ami: %s" % error)
    if done.returncode != 0 or not LIBRARY.is_file():
        raise AmiError("make ami did not build %s: %s" % (LIBRARY, (done.stderr or done.stdout).strip()[-400:]))
    return LIBRARY


def parameter_file(path=PARAMETERS):
    """Root name, reserved parameters and model-specific ranges of the .ami file."""
    from pyibisami.ami.parser import parse_ami_file_contents

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AmiError("cannot read the AMI parameter file %s: %s" % (path, error))
    try:
        errors, _, root, _, reserved, specific = parse_ami_file_contents(text)
    except RuntimeError as error:
        raise AmiError("the AMI parameter file %s does not parse: %s" % (path, error))
    if errors:
        raise AmiError("the AMI parameter file %s: %s" % (path, "; ".join(errors)))
    missing = [tap for tap in zf.TAPS if tap not in specific]
    if missing:
        raise AmiError("the AMI parameter file %s has no %s" % (path, ", ".join(missing)))
    return str(root), reserved, specific


@dataclass
class Filtered:
    """What the library gave: its message, the impulse filtered by AMI_Init and the waveform by AMI_GetWave."""

    message: str
    initial: np.ndarray
    wave: np.ndarray
    outputs: list = field(default_factory=list)


def run_library(codes, channel, wave, interval, bit_time=UI, library=LIBRARY, parameters=PARAMETERS):
    """AMI_Init on the channel's impulse response and AMI_GetWave on a waveform, through pyibis-ami."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    library = Path(library)
    if not library.is_file():
        raise AmiError("no AMI library at %s (make ami builds it)" % library)
    root, reserved, _ = parameter_file(parameters)
    try:
        model = AMIModel(str(library))
    except OSError as error:
        raise AmiError("cannot load the AMI library %s: %s" % (library, error))

    values = {"root_name": root, "pre": int(codes[0]), "main": int(codes[1]), "post": int(codes[2])}
    initializer = AMIModelInitializer(values, info_params=reserved)
    initializer.sample_interval = interval
    initializer.bit_time = bit_time
    initializer.channel_response = [float(value) for value in channel]
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if not message or "error" in message:
        raise AmiError("AMI_Init refused: %s" % (message or "no message"))

    # pyibis-ami ignores AMI_GetWave's return value, but a refusing library spoils the wave
    filtered, _, outputs = model.getWave(np.asarray(wave, dtype=float))
    if filtered.size != np.size(wave) or not np.all(np.isfinite(filtered)):
        raise AmiError("AMI_GetWave returned %d samples for %d, or values that are not finite"
                       % (filtered.size, np.size(wave)))
    return Filtered(message, np.array(model.initOut), filtered, outputs)


# The AMI run

def nrz(bits, lead, samples=SAMPLES_PER_BIT):
    """The bits as -0.5 and +0.5, several samples a bit, after lead zeros."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise AmiError("the bits must be a vector of 0 and 1")
    levels = np.concatenate((np.zeros(lead), bits.astype(float))) - 0.5
    return np.repeat(levels, samples)


@dataclass
class Run:
    driver: Driver
    eye: eyes.Eye
    message: str
    time: np.ndarray
    far: np.ndarray


def far_end(codes, channel, bits, interval=UI / SAMPLES_PER_BIT, library=LIBRARY, parameters=PARAMETERS):
    """Far-end waveform of the bits through the library's GetWave and the channel, on bit 0's time axis.

    Zeros lead the bits for the impulse response's length, so the channel starts from a long run
    of zeros as the transistor lane does.
    """
    channel = np.asarray(channel, dtype=float)
    samples = int(round(UI / interval))
    lead = int(math.ceil(channel.size / samples)) + 2
    wave = nrz(bits, lead, samples)
    filtered = run_library(codes, channel, wave, interval, library=library, parameters=parameters)
    far = np.convolve(filtered.wave, channel * interval)[:wave.size]
    keep = (lead - 2) * samples
    time = (np.arange(wave.size) - lead * samples) * interval
    return time[keep:], far[keep:], filtered


def lane_eye(header, netlist, folder, codes, bits, ibis=IBIS, preamble=32, compared=127):
    """The AMI run at the signoff corner: the far-end eye at the lane's codes and bits."""
    library = build_library()
    source = driver(ibis, spice.corner())
    channel = channel_impulse(header, netlist, Path(folder) / "ami", source)
    time, far, filtered = far_end(codes, channel, bits, library=library)
    sent = np.asarray(bits)[:preamble + compared]
    eye = eyes.measure(time, far, UI, sent, skip=preamble)
    return Run(source, eye, filtered.message, time, far)


# A saved lane run

def saved_lane(folder):
    """Codes, bits and far-end waveform of a lane bench's run folder, as its training and PRBS run left them."""
    import json

    from tunvik import logic_bench, prbs

    folder = Path(folder)
    try:
        record = json.loads((folder / "training" / "results" / "corner_training.json").read_text())
        codes = [int(code) for code in record["final_codes"][:3]]
        words = logic_bench.payload_words(record["words"])
        data = spice.read_table(folder / "prbs" / "lane.txt")
    except (OSError, ValueError, KeyError, TypeError, logic_bench.LogicBenchError) as error:
        raise AmiError("no saved lane run in %s: %s" % (folder, error))
    time, keep = np.unique(data[:, 0], return_index=True)
    return codes, np.array(prbs.unpack_words(words)), time, data[keep, 1]


def main(argv):
    """python3 -m tunvik.ami LANE_FOLDER CORNER OUT: the AMI run against a saved lane run at its corner."""
    if len(argv) != 4:
        print("usage: python3 -m tunvik.ami LANE_FOLDER CORNER OUT", file=sys.stderr)
        return 2
    folder, corner, out = Path(argv[1]), argv[2], Path(argv[3])
    os.environ["SIGNOFF_CORNER"] = corner

    # ngspice loads the kit's OSDI models through the .spiceinit that signoff wrote beside the saved run
    init = folder.resolve().parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise AmiError("no .spiceinit beside the saved run at %s" % init)
    (out / "ami").mkdir(parents=True, exist_ok=True)
    (out / "ami" / ".spiceinit").write_text(init.read_text())
    codes, bits, time, far = saved_lane(folder)
    measured = eyes.measure(time, far, UI, bits[:32 + 127], skip=32)
    run = lane_eye(folder / "header.spice", folder / "cells.spice", out, codes, bits)
    spice.figure("eye_height_mv", measured.height * 1e3)
    spice.figure("ami_eye_height_mv", run.eye.height * 1e3)
    spice.figure("ami_eye_width_ui", run.eye.width)
    spice.figure("ami_eye_width_zero_ui", run.eye.width_zero)
    spice.figure("ami_eye_ratio", run.eye.height / measured.height)
    print(run.message)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, eyes.EyeError) as error:
        print("AMI run failed: %s" % error, file=sys.stderr)
        sys.exit(1)
