"""IBIS view of the transmitter: the ibis bench at one corner, and the writer of ibis/tunvik.ibs."""

import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tunvik import channel_bench, pulses, spice, zf
from tunvik.spice import SimulationError

IV_DECK = spice.BENCHES / "ibis_iv.sp"
WAVE_DECK = spice.BENCHES / "ibis_wave.sp"
WRITER = "tunvik/ibis.py"

# Main-only codes, and every tail off for the clamp tables
MAIN_ONLY = zf.Codes(0, 128, 0, 0)
TAIL_OFF = zf.Codes(0, 0, 0, 0)

# Phases held with window 0 open, as in the driver bench's operating point
HELD_PHASES = (1, 1, 0, 0)

# I-V tables: the sweep covers every corner's -Vdd to 2 Vdd in both references
SWEEP = (-0.85, 1.55, 0.005)
GRID = np.round(np.arange(-0.75, 1.475 + 1e-9, 0.025), 4)
TERMINATION = 100.0

# Waveforms: 50 ohm fixtures to ground and to vdd, which do not spread
FIXTURE = 50.0
ZEROS = 10
ONES = 16
TRAILING_ZEROS = 14
MAX_STEP = 1e-12
WAVE_STEP = 1e-12
WAVE_BEFORE = 40e-12
WAVE_LENGTH = 200e-12
SETTLED_SHARE = 0.02
QUIET_SPAN = 160e-12  # one quarter-rate cycle
QUIET_SHARE = 0.1  # the held line's handover ripple reached 7 % of the fixture swing at ss

# C_comp: per-side capacitance in differential mode, as the channel bench's driver capacitance
C_COMP_AT = 6.25e9

CORNERS = ("tt", "ss", "ff")
COLUMNS = {"typ": "tt", "min": "ss", "max": "ff"}
MODEL = "tunvik_tx"
COMPONENT = "tunvik"
AMI_LIBRARY = "tunvik_tx.so"
AMI_FILE = "tunvik_tx.ami"
LINE_LIMIT = 80


class IbisError(SimulationError):
    pass


# Tables

def _vector(name, values, length=None):
    if values is None:
        raise IbisError("%s is missing" % name)
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise IbisError("%s is not numeric" % name)
    if array.ndim != 1 or array.size < 2:
        raise IbisError("%s must be a 1-D array of at least two values" % name)
    if not np.all(np.isfinite(array)):
        raise IbisError("%s holds values that are not finite" % name)
    if length is not None and array.size != length:
        raise IbisError("%s has %d points, expected %d" % (name, array.size, length))
    return array


def on_grid(voltage, current, grid):
    """A swept current interpolated onto table voltages, which the sweep must cover."""
    voltage = _vector("sweep voltage", voltage)
    current = _vector("sweep current", current, voltage.size)
    grid = _vector("table voltage", grid)
    if np.any(np.diff(voltage) <= 0):
        raise IbisError("the sweep voltage must rise strictly")
    if grid[0] < voltage[0] - 1e-9 or grid[-1] > voltage[-1] + 1e-9:
        raise IbisError("the sweep (%.3g to %.3g V) does not cover the table (%.3g to %.3g V)"
                        % (voltage[0], voltage[-1], grid[0], grid[-1]))
    return np.interp(grid, voltage, current)


def iv_tables(sweeps, vdd, grid=GRID):
    """The four IBIS tables of one corner from the three sweeps of txp.

    Each sweep is (pin voltage, current into the pin, the load's share of it) for the states high,
    low and off. The clamps are the tail-off pin, the load's share in [POWER Clamp] and the rest in
    [GND Clamp], so the two add up to the tail-off current at every voltage. [Pulldown] and [Pullup]
    are the low and high states less that current. [Pullup] and [POWER Clamp] are read at
    Vpin = Vdd - V, as IBIS references them to the supply.
    """
    for state in ("high", "low", "off"):
        if state not in sweeps:
            raise IbisError("no %s sweep" % state)
    if vdd is None or not 0 < vdd < 2:
        raise IbisError("supply %r is not a plausible vdd" % vdd)
    grid = _vector("table voltage", grid)
    below = grid
    above = vdd - grid

    def at(state, points, column):
        voltage, total, load = sweeps[state]
        order = np.argsort(points)
        values = on_grid(voltage, (total, load, np.asarray(total) - np.asarray(load))[column], points[order])
        result = np.empty_like(values)
        result[order] = values
        return result

    return {
        "pulldown": at("low", below, 0) - at("off", below, 0),
        "pullup": at("high", above, 0) - at("off", above, 0),
        "gnd_clamp": at("off", below, 2),
        "power_clamp": at("off", above, 1),
    }


def pin_current(tables, vdd, state, vpin, grid=GRID):
    """Current into the pin that the IBIS tables give in a static state, clamps included."""
    if state not in ("high", "low"):
        raise IbisError("state %r is neither high nor low" % state)
    grid = _vector("table voltage", grid)
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        if name not in tables:
            raise IbisError("the %s table is missing" % name)
        _vector(name, tables[name], grid.size)
    lowest = max(grid[0], vdd - grid[-1])
    highest = min(grid[-1], vdd - grid[0])
    if not lowest - 1e-9 <= vpin <= highest + 1e-9:
        raise IbisError("%.3g V lies outside the tables (%.3g to %.3g V)" % (vpin, lowest, highest))
    clamps = np.interp(vpin, grid, tables["gnd_clamp"]) + np.interp(vdd - vpin, grid, tables["power_clamp"])
    if state == "low":
        return float(clamps + np.interp(vpin, grid, tables["pulldown"]))
    return float(clamps + np.interp(vdd - vpin, grid, tables["pullup"]))


def differential_levels(tables, vdd, termination=TERMINATION, grid=GRID):
    """txp high and txn low with a termination across, the pair's two pins alike.

    The pin currents rise with the pin voltage, so for a trial voltage across the termination each
    pin's level is the root of its own current balance, and the across voltage is the root of the
    consistency of the two.
    """
    if not termination > 0:
        raise IbisError("the termination %r is not positive" % termination)
    lowest = max(grid[0], vdd - grid[-1])
    highest = min(grid[-1], vdd - grid[0])

    def level(state, through):
        # current into the pin equals the current arriving through the termination
        def balance(vpin):
            return pin_current(tables, vdd, state, vpin, grid) - through

        if np.sign(balance(lowest)) == np.sign(balance(highest)):
            raise IbisError("the %s pin finds no level for %.3g mA through the termination" % (state, 1e3 * through))
        return brentq(balance, lowest, highest, xtol=1e-9)

    def mismatch(across):
        current = across / termination
        return level("high", -current) - level("low", current) - across

    if np.sign(mismatch(0.0)) == np.sign(mismatch(vdd)):
        raise IbisError("the tables give no differential level between 0 and %.3g V" % vdd)
    across = brentq(mismatch, 0.0, vdd, xtol=1e-9)
    current = across / termination
    return level("high", -current), level("low", current)


def swing_vppd(tables, vdd, termination=TERMINATION, grid=GRID):
    """Peak-to-peak differential swing into the termination, from the tables."""
    high, low = differential_levels(tables, vdd, termination, grid)
    if not high > low:
        raise IbisError("the high pin (%.3g V) is not above the low one (%.3g V)" % (high, low))
    return 2 * (high - low)


def pin_resistance(tables, vdd, state, vpin, grid=GRID, delta=None):
    """Small-signal resistance of the pin in a static state, clamps included, at a pin voltage."""
    delta = delta or (grid[1] - grid[0])
    upper = pin_current(tables, vdd, state, vpin + delta, grid)
    lower = pin_current(tables, vdd, state, vpin - delta, grid)
    if not upper > lower:
        raise IbisError("the %s pin's current does not rise with its voltage near %.3g V" % (state, vpin))
    return 2 * delta / (upper - lower)


def output_resistance(tables, vdd, termination=TERMINATION, grid=GRID):
    """Mean of the high and low pins' resistances at their terminated levels."""
    high, low = differential_levels(tables, vdd, termination, grid)
    return 0.5 * (pin_resistance(tables, vdd, "high", high, grid) + pin_resistance(tables, vdd, "low", low, grid))


def fixture_level(tables, vdd, state, fixture_voltage, fixture=FIXTURE, grid=GRID):
    """Pin level that the tables give into a fixture, for the waveforms' end points."""
    lowest = max(grid[0], vdd - grid[-1])
    highest = min(grid[-1], vdd - grid[0])

    def balance(vpin):
        return pin_current(tables, vdd, state, vpin, grid) + (vpin - fixture_voltage) / fixture

    if np.sign(balance(lowest)) == np.sign(balance(highest)):
        raise IbisError("no %s level into %g ohm at %.3g V" % (state, fixture, fixture_voltage))
    return brentq(balance, lowest, highest, xtol=1e-9)


# Edges

def crossing(time, value, level, direction):
    """First time the waveform passes a level in a direction (+1 rising, -1 falling)."""
    signed = direction * (np.asarray(value) - level)
    index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    if index.size == 0:
        raise IbisError("the waveform never passes %.4g V %s" % (level, "rising" if direction > 0 else "falling"))
    first = index[0]
    fraction = -signed[first] / (signed[first + 1] - signed[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def edge_window(time, value, direction, start, length=WAVE_LENGTH, step=WAVE_STEP):
    """One edge resampled from its start over its window, settled at both ends."""
    time = _vector("time", time)
    value = _vector("waveform", value, time.size)
    if direction not in (1, -1):
        raise IbisError("direction %r is neither +1 nor -1" % direction)
    if start < time[0] or start + length > time[-1]:
        raise IbisError("window %.4g to %.4g s lies outside the record" % (start, start + length))
    grid = start + np.arange(int(round(length / step)) + 1) * step
    window = np.interp(grid, time, value)
    first, last = window[0], window[-1]
    swing = last - first
    if not direction * swing > 0:
        raise IbisError("the edge goes %.4g V where it should go the other way" % swing)
    ends = max(2, grid.size // 10)
    tolerance = SETTLED_SHARE * abs(swing)

    # The held line carries the muxes' handover ripple at the quarter rate, so either end may be as
    # rough as the cycle before the window, but the start's mean must not have left that cycle's.
    before = (time >= start - QUIET_SPAN) & (time <= start)
    if np.count_nonzero(before) < 4:
        raise IbisError("the record holds no quarter-rate cycle before the window at %.4g s" % start)
    quiet = value[before]
    if np.ptp(quiet) > QUIET_SHARE * abs(swing):
        raise IbisError("the line is not quiet before the edge (%.3g V of %.3g V)" % (np.ptp(quiet), abs(swing)))
    head = window[:ends]
    if np.ptp(head) > tolerance + np.ptp(quiet) or abs(np.mean(head) - np.mean(quiet)) > tolerance:
        raise IbisError("the edge is not settled at the window's start (%.3g V of %.3g V)" % (np.ptp(head), abs(swing)))
    if np.ptp(window[-ends:]) > tolerance + np.ptp(quiet):
        raise IbisError("the edge is not settled at the window's end (%.3g V of %.3g V)"
                        % (np.ptp(window[-ends:]), abs(swing)))
    return grid - start, window


def ramp(time, value, direction):
    """dV and dt of the 20 to 80 % part of an edge, from its settled end points."""
    time = _vector("time", time)
    value = _vector("waveform", value, time.size)
    first, last = value[0], value[-1]
    swing = last - first
    if not direction * swing > 0:
        raise IbisError("the edge goes %.4g V where it should go the other way" % swing)
    early = crossing(time, value, first + 0.2 * swing, direction)
    late = crossing(time, value, first + 0.8 * swing, direction)
    if not late > early:
        raise IbisError("the 80 %% point comes before the 20 %% point")
    return abs(0.6 * swing), late - early


def edge_start(bit):
    """Window start of the edge that the line's bit at this index makes.

    Line n is launched into its leg two UI before that leg's window opens, which happens at
    START + (n + 1) UI, so every corner's window starts at the same instant.
    """
    return pulses.START + (bit + 1) * pulses.UI - WAVE_BEFORE


# Stimulus

def static_sources(level, phases=HELD_PHASES):
    """Every stream at one level, the phases held."""
    lines = ["* streams at %d and phases held" % level]
    for tap in zf.TAPS:
        for leg in range(4):
            lines.append("V%s%d %s%d_source 0 %s" % (tap, leg, tap, leg, pulses.level(level)))
            lines.append("V%sb%d %sb%d_source 0 %s" % (tap, leg, tap, leg, pulses.level(1 - level)))
    for phase, value in enumerate(phases):
        lines.append("Vp%d p%d_source 0 %s" % (phase, phase, pulses.level(value)))
    return lines


def companion_lines(common):
    """txn on its half of the termination, 50 ohm to the terminated pair's common mode."""
    return ["* txn on half the termination", "Rcompanion txn common %g" % (TERMINATION / 2),
            "Vcommon common 0 dc %.6g" % common]


def sweep_lines(common):
    first, last, step = SWEEP
    return [".csparam sweep=1", ".csparam first=%g" % first, ".csparam last=%g" % last,
            ".csparam step=%g" % step, "Vpin txp 0 dc 0"] + companion_lines(common)


def terminated_lines():
    return [".csparam sweep=0", "Rterm txp txn %g" % TERMINATION, "Iac txn txp dc 0 ac 1"]


def wave_bits():
    return [0] * ZEROS + [1] * ONES + [0] * TRAILING_ZEROS


def wave_stop():
    return np.ceil((pulses.START + (len(wave_bits()) + 2) * pulses.UI) / 1e-12) * 1e-12


def fixture_lines(voltage, common):
    return ["* fixture on txp", "Rfixture txp fixture %g" % FIXTURE,
            "Vfixture fixture 0 %.6g" % voltage] + companion_lines(common)


# Runs

def terminated_point(folder, level, codes=MAIN_ONLY):
    """Pin levels of the terminated pair and its per-side capacitance, data held at one level."""
    folder = Path(folder)
    pulses.write_stimulus(folder, terminated_lines() + pulses.code_sources(codes) + static_sources(level), WRITER)
    log, seconds = spice.execute(IV_DECK, folder, "terminated", outputs=("admittance.txt",))
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip().lower()] = float(parts[1])
            except ValueError:
                pass
    missing = [name for name in ("v(txp)", "v(txn)") if name not in values]
    if missing:
        raise IbisError("%s: the operating point lacks %s" % (folder, ", ".join(missing)))
    data = spice.read_table(folder / "admittance.txt")
    if data.shape[1] != 3:
        raise IbisError("%s: expected frequency, real and imaginary columns" % folder)
    admittance = channel_bench.side_admittance(data[:, 0], data[:, 1] + 1j * data[:, 2], TERMINATION)
    capacitance, _ = channel_bench.capacitance_at(data[:, 0], admittance, C_COMP_AT)
    return values["v(txp)"], values["v(txn)"], capacitance, seconds


def pin_sweep(folder, level, common, codes=MAIN_ONLY):
    """txp swept, as (pin voltage, current into the pin, the load's share)."""
    folder = Path(folder)
    pulses.write_stimulus(folder, sweep_lines(common) + pulses.code_sources(codes) + static_sources(level), WRITER)
    _, seconds = spice.execute(IV_DECK, folder, "sweep", outputs=("iv.txt",))
    data = spice.read_table(folder / "iv.txt")
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise IbisError("%s: the sweep wrote %s values" % (folder, data.shape))
    first, last, _ = SWEEP
    if data[0, 0] > first + 1e-6 or data[-1, 0] < last - 1e-6:
        raise IbisError("%s: the sweep stopped at %.3g V" % (folder, data[-1, 0]))
    # ngspice gives a source's current from its plus node through it, and a resistor's from vdd to txp
    return data[:, 0], -data[:, 1], -data[:, 2], seconds


def fixture_run(folder, voltage, common):
    """txp into its fixture through one rising and one falling data edge."""
    folder = Path(folder)
    stop = wave_stop()
    pulses.write_stimulus(folder, pulses.transient(stop, MAX_STEP) + fixture_lines(voltage, common)
                          + pulses.code_sources(MAIN_ONLY) + pulses.phase_sources(stop)
                          + pulses.stream_sources(wave_bits()), WRITER)
    _, seconds = spice.execute(WAVE_DECK, folder, "wave", stop=stop, outputs=("wave.txt",))
    data = spice.read_table(folder / "wave.txt")
    time, keep = np.unique(data[:, 0], return_index=True)
    return time, data[keep, 1], seconds


def measure(folder, header, netlist, vdd):
    """Every table of the IBIS model at the signoff corner."""
    folder = Path(folder)
    seconds = {}

    def prepared(name):
        return spice.prepare(folder / name, header, netlist)

    # terminated pair, for its common mode and C_comp
    levels = {}
    capacitance = {}
    for state, level in (("high", 1), ("low", 0)):
        positive, negative, capacitance[state], seconds["terminated_" + state] = terminated_point(
            prepared("terminated_" + state), level)
        levels[state] = (positive, negative)
    common = float(np.mean([levels["high"], levels["low"]]))

    # sweeps of txp
    # The pair shares its tail, so txn's load moves txp's off side. In every run txn sits on its
    # half of the termination, and the tables and the edges see the same other side.
    sweeps = {}
    for state, level, codes in (("high", 1, MAIN_ONLY), ("low", 0, MAIN_ONLY), ("off", 1, TAIL_OFF)):
        voltage, total, load, seconds["sweep_" + state] = pin_sweep(prepared("sweep_" + state), level, common, codes)
        sweeps[state] = (voltage, total, load)
    tables = iv_tables(sweeps, vdd)

    # edges into the two fixtures
    waves = {}
    for name, voltage in (("ground", 0.0), ("supply", vdd)):
        time, txp, seconds["fixture_" + name] = fixture_run(prepared("fixture_" + name), voltage, common)
        rising = edge_window(time, txp, +1, edge_start(ZEROS))
        falling = edge_window(time, txp, -1, edge_start(ZEROS + ONES))
        waves[name] = {"fixture_v": voltage, "rising": rising[1].tolist(), "falling": falling[1].tolist(),
                       "time": rising[0].tolist()}

    return {
        "tables": {name: values.tolist() for name, values in tables.items()},
        "grid": GRID.tolist(),
        "terminated": levels,
        "common_v": common,
        "c_comp": max(capacitance.values()),
        "c_comp_states": capacitance,
        "waves": waves,
        "cpu_seconds": seconds,
    }


def figures(result, vdd):
    """The bench's figures from one corner's result."""
    tables = {name: np.asarray(values) for name, values in result["tables"].items()}
    grid = np.asarray(result["grid"])
    time = np.asarray(result["waves"]["ground"]["time"])
    rise = ramp(time, np.asarray(result["waves"]["ground"]["rising"]), +1)
    fall = ramp(time, np.asarray(result["waves"]["supply"]["falling"]), -1)
    values = {
        "pulldown_ma_at_vdd": 1e3 * np.interp(vdd, grid, tables["pulldown"]),
        "pullup_ma_at_0": 1e3 * np.interp(0.0, grid, tables["pullup"]),
        "output_resistance_ohm": output_resistance(tables, vdd, grid=grid),
        "swing_vppd": swing_vppd(tables, vdd, grid=grid),
        "swing_direct_vppd": 2 * (result["terminated"]["high"][0] - result["terminated"]["high"][1]),
        "ramp_rise_v_per_ns": 1e-9 * rise[0] / rise[1],
        "ramp_fall_v_per_ns": 1e-9 * fall[0] / fall[1],
        "c_comp_ff": 1e15 * result["c_comp"],
    }

    # The waveforms' end points must agree with the tables into the same fixtures.
    worst = 0.0
    for name in ("ground", "supply"):
        wave = result["waves"][name]
        for state, points in (("low", (wave["rising"][0], wave["falling"][-1])),
                              ("high", (wave["rising"][-1], wave["falling"][0]))):
            expected = fixture_level(tables, vdd, state, wave["fixture_v"], grid=grid)
            worst = max(worst, max(abs(point - expected) for point in points))
    values["wave_end_mismatch_mv"] = 1e3 * worst
    return values


def main():
    header, netlist, folder = spice.environment()
    corner = spice.corner()
    vdd = spice.parameter("vdd")
    result = measure(folder, header, netlist, vdd)
    result.update({
        "corner": corner,
        "vdd": vdd,
        "temp": spice.parameter("temp"),
        "rfac": spice.parameter("rfac"),
        "cfac": spice.parameter("cfac"),
        "codes": MAIN_ONLY._asdict(),
        "date": datetime.date.today().isoformat(),
        "run": str(folder),
    })
    values = figures(result, vdd)
    result["figures"] = values
    Path(folder, "ibis_%s.json" % corner).write_text(json.dumps(result, indent=1))
    for name, value in values.items():
        spice.figure(name, value)
    spice.figure("cpu_s", sum(result["cpu_seconds"].values()))


# Writer

def load_run(path, corner):
    """One corner's result from a run folder of the ibis bench, or from its JSON file."""
    path = Path(path)
    if path.is_file():
        found = [path]
    elif path.is_dir():
        found = sorted(path.rglob("ibis_%s.json" % corner))
    else:
        raise IbisError("no run at %s" % path)
    if len(found) != 1:
        raise IbisError("%s holds %d results of corner %s, expected one" % (path, len(found), corner))
    try:
        result = json.loads(found[0].read_text())
    except (OSError, ValueError) as error:
        raise IbisError("unreadable result %s: %s" % (found[0], error))
    if not isinstance(result, dict):
        raise IbisError("%s is not a result of the ibis bench" % found[0])
    missing = [key for key in ("corner", "vdd", "temp", "grid", "tables", "waves", "c_comp", "date", "run")
               if key not in result]
    if missing:
        raise IbisError("%s lacks %s" % (found[0], ", ".join(missing)))
    if result["corner"] != corner:
        raise IbisError("%s holds corner %s, expected %s" % (found[0], result["corner"], corner))
    grid = _vector("table voltage of %s" % corner, result["grid"])
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        _vector("%s table of %s" % (name, corner), result["tables"].get(name), grid.size)
    for name in ("ground", "supply"):
        wave = result["waves"].get(name)
        if not isinstance(wave, dict):
            raise IbisError("%s lacks the %s fixture's edges" % (found[0], name))
        time = _vector("edge time of %s" % corner, wave.get("time"))
        for edge in ("rising", "falling"):
            _vector("%s edge into the %s fixture at %s" % (edge, name, corner), wave.get(edge), time.size)
    return result


def _columns(results):
    return [results[COLUMNS[column]] for column in ("typ", "min", "max")]


def _same(results, key, describe):
    values = [np.asarray(result[key]) if key != "waves" else np.asarray(result[key]["ground"]["time"])
              for result in _columns(results)]
    if any(value.shape != values[0].shape or not np.allclose(value, values[0]) for value in values):
        raise IbisError("the corners' %s differ" % describe)
    return values[0]


def _current(value):
    return "%.4e" % value


def _ramp_text(dv, dt):
    return "%.4f/%.3fp" % (dv, 1e12 * dt)


def _relative(run):
    """The run's --out folder, relative to the project where it lies inside it."""
    run = Path(run).resolve()
    if run.parent.parent.name == "spec":
        run = run.parent.parent.parent
    try:
        return str(run.relative_to(spice.ROOT))
    except ValueError:
        return str(run)


def ibis_text(results, file_name="tunvik.ibs"):
    """The whole IBIS file from the results of the three corners."""
    for corner in CORNERS:
        if corner not in results:
            raise IbisError("no result for corner %s" % corner)
    typical, slow, fast = _columns(results)
    grid = _same(results, "grid", "table voltages")
    time = _same(results, "waves", "edge times")
    runs = ", ".join("%s (%s)" % (_relative(results[corner]["run"]), corner) for corner in CORNERS)
    date = max(result["date"] for result in results.values())
    c_comp = [1e15 * result["c_comp"] for result in _columns(results)]

    lines = [
        "| Generated by tunvik/ibis.py (python3 -m tunvik.ibis write) from the ibis",
        "| bench's runs at tt, ss and ff. Edit the generator, not this file.",
        "|",
        "[IBIS Ver]      5.1",
        "[File Name]     %s" % file_name,
        "[File Rev]      1.0",
        "[Date]          %s" % date,
        "[Source]        ngspice 45 with BSIM-CMG on the ASAP7 models, schematic",
        "                of txdrv with three cmlmux4 and txbias (no layout).",
    ]
    lines += _wrapped("Runs: %s." % runs, " " * 16)
    lines += [
        "[Notes]         Current-mode output with 50 ohm loads to vdd. typ is tt,",
        "                min the weak slow corner ss and max the fast corner ff.",
        "                Tables at main-only codes (pre 0, main 128, post 0,",
        "                null 0). The clamps are the pin with every tail off,",
        "                the load in the POWER Clamp table and the devices at",
        "                the pin in the GND Clamp table. Pulldown and Pullup",
        "                hold the low and high pin less the clamps. C_comp holds",
        "                the die alone: the 200 fF pads and the package sit in",
        "                the channel model.",
        "[Disclaimer]    Pre-layout figures from simulation, not from silicon.",
        "|",
        "[Component]     %s" % COMPONENT,
        "[Manufacturer]  Tunvik",
        "[Package]",
        "| The channel model holds the package and both pads, so none here.",
        "| variable      typ           min           max",
        "R_pkg           0             NA            NA",
        "L_pkg           0nH           NA            NA",
        "C_pkg           0pF           NA            NA",
        "|",
        "[Pin]  signal_name  model_name",
        "txp    txp          %s" % MODEL,
        "txn    txn          %s" % MODEL,
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "| vdiff is half of the specification's 0.35 Vppd main-only swing.",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "txp         txn      0.175V 0ns         NA          NA",
        "|",
        "[Model]         %s" % MODEL,
        "Model_type      Output",
        "| Per-side capacitance of the pins in differential mode at 6.25 GHz",
        "| variable      typ           min           max",
        "C_comp          %.2ffF       %.2ffF       %.2ffF" % tuple(c_comp),
        "|",
        "[Temperature Range]  %g  %g  %g" % tuple(result["temp"] for result in _columns(results)),
        "[Voltage Range]      %g  %g  %g" % tuple(result["vdd"] for result in _columns(results)),
    ]

    # I-V tables
    headings = {
        "pulldown": ("[Pulldown]", "| Vpin          I(typ)        I(min)        I(max)"),
        "pullup": ("[Pullup]", "| Vdd - Vpin    I(typ)        I(min)        I(max)"),
        "gnd_clamp": ("[GND Clamp]", "| Vpin          I(typ)        I(min)        I(max)"),
        "power_clamp": ("[POWER Clamp]", "| Vdd - Vpin    I(typ)        I(min)        I(max)"),
    }
    for name, (keyword, heading) in headings.items():
        lines += ["|", keyword, heading]
        columns = [np.asarray(result["tables"][name]) for result in _columns(results)]
        for index, voltage in enumerate(grid):
            lines.append("%-13s %-13s %-13s %s" % (("%.3f" % voltage,) + tuple(
                _current(column[index]) for column in columns)))

    # ramp
    rises = [ramp(time, np.asarray(result["waves"]["ground"]["rising"]), +1) for result in _columns(results)]
    falls = [ramp(time, np.asarray(result["waves"]["supply"]["falling"]), -1) for result in _columns(results)]
    lines += [
        "|",
        "| Rising edge into 50 ohm to ground, falling edge into 50 ohm to vdd",
        "[Ramp]",
        "| variable  typ              min              max",
        "dV/dt_r     %-16s %-16s %s" % tuple(_ramp_text(*value) for value in rises),
        "dV/dt_f     %-16s %-16s %s" % tuple(_ramp_text(*value) for value in falls),
        "R_load = 50",
    ]

    # waveforms
    for edge, keyword in (("rising", "[Rising Waveform]"), ("falling", "[Falling Waveform]")):
        for fixture in ("ground", "supply"):
            voltages = [result["waves"][fixture]["fixture_v"] for result in _columns(results)]
            lines += [
                "|",
                keyword,
                "R_fixture = %g" % FIXTURE,
                "V_fixture = %g" % voltages[0],
                "V_fixture_min = %g" % voltages[1],
                "V_fixture_max = %g" % voltages[2],
                "| time          V(typ)        V(min)        V(max)",
            ]
            columns = [np.asarray(result["waves"][fixture][edge]) for result in _columns(results)]
            for index, instant in enumerate(time):
                lines.append("%-13s %-13s %-13s %s" % (("%.1fp" % (1e12 * instant),) + tuple(
                    "%.5f" % column[index] for column in columns)))

    lines += [
        "|",
        "| The AMI parameter file is ami/tunvik_tx.ami, and make ami builds the",
        "| library into build/ami. Both go beside this file for a simulator.",
        "[Algorithmic Model]",
        "Executable Linux_gcc_64 %s %s" % (AMI_LIBRARY, AMI_FILE),
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    long = [line for line in lines if len(line) > LINE_LIMIT]
    if long:
        raise IbisError("%d lines are longer than %d characters, the first: %s" % (len(long), LINE_LIMIT, long[0]))
    return "\n".join(lines) + "\n"


def _wrapped(text, indent):
    """Words folded into indented lines of at most LINE_LIMIT characters."""
    lines = []
    line = indent
    for word in text.split():
        trial = line + word if not line.strip() else line + " " + word
        if len(trial) > LINE_LIMIT and line.strip():
            lines.append(line)
            trial = indent + word
        line = trial
    lines.append(line)
    return lines


# Reading the file back

def read_model(text):
    """The tables, supplies and ramps of every column of tunvik_tx, through pyibis-ami's parser."""
    from pyibisami.ibis.parser import parse_ibis_file

    message, parsed = parse_ibis_file(text)
    if message != "Success!":
        raise IbisError("the IBIS file does not parse: %s" % message)
    if MODEL not in parsed.get("models", {}):
        raise IbisError("the IBIS file has no model %s" % MODEL)
    model = parsed["models"][MODEL]
    curves = model.iv_data.curves if model.iv_data is not None else {}
    supplies = model.vrange
    if not isinstance(supplies, list) or len(supplies) != 3:
        raise IbisError("[Voltage Range] does not give typ, min and max")
    ramps = model._ramp
    columns = {}
    for index, column in enumerate(("typ", "min", "max")):
        tables = {}
        grid = None
        for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
            if name not in curves:
                raise IbisError("the IBIS file has no %s table" % name)
            curve = curves[name]
            if grid is None:
                grid = curve.v
            elif curve.v.shape != grid.shape or not np.allclose(curve.v, grid):
                raise IbisError("the %s table has other voltages than the pulldown's" % name)
            tables[name] = curve.current(column)
        if not ramps or len(ramps.get("rising", [])) < 3 or len(ramps.get("falling", [])) < 3:
            raise IbisError("[Ramp] does not give typ, min and max")
        columns[column] = {"tables": tables, "grid": grid, "vdd": supplies[index],
                           "ramp_rise": ramps["rising"][index], "ramp_fall": ramps["falling"][index]}
    return parsed, columns


def column_figures(column):
    """Swing, output resistance and pulldown current of one column of the file."""
    tables, grid, vdd = column["tables"], column["grid"], column["vdd"]
    return {
        "pulldown_ma_at_vdd": 1e3 * float(np.interp(vdd, grid, tables["pulldown"])),
        "swing_vppd": swing_vppd(tables, vdd, grid=grid),
        "output_resistance_ohm": output_resistance(tables, vdd, grid=grid),
        "ramp_rise_v_per_ns": 1e-9 * column["ramp_rise"],
        "ramp_fall_v_per_ns": 1e-9 * column["ramp_fall"],
    }


def write(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m tunvik.ibis write",
                                     description="Assemble the IBIS file from the ibis bench's runs at tt, ss and ff.")
    parser.add_argument("runs", nargs=3, metavar="RUN", help="run folders (or result files) of tt, ss and ff, in order")
    parser.add_argument("--out", default=str(spice.ROOT / "ibis" / "tunvik.ibs"))
    options = parser.parse_args(arguments)
    results = {corner: load_run(run, corner) for corner, run in zip(CORNERS, options.runs)}
    target = Path(options.out)
    text = ibis_text(results, target.name)
    _, columns = read_model(text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    for column, corner in COLUMNS.items():
        values = column_figures(columns[column])
        print("%s (%s): %s" % (column, corner, ", ".join("%s %.4g" % item for item in values.items())))
    print("wrote %s" % target)


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] != "write":
        print("usage: python3 -m tunvik.ibis write RUN_tt RUN_ss RUN_ff [--out FILE]", file=sys.stderr)
        sys.exit(2)
    try:
        write(sys.argv[2:])
    except SimulationError as error:
        print("ibis write failed: %s" % error, file=sys.stderr)
        sys.exit(1)
