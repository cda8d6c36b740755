"""Output bench: the driver at its pads as a TX datasheet gives it, from plain decks under benches/.

The script writes each deck's stimulus and reads what the deck prints. Every run holds the
driver part at its lane operating point, 128 units on the IP supply with txbias.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tunvik import bench, clock_bench, pulses, spice, zf
from tunvik.driver_bench import needed_levels
from tunvik.spice import SimulationError

PORT_DECK = spice.BENCHES / "output_port.sp"
DAC_DECK = spice.BENCHES / "output_dac.sp"
EDGES_DECK = spice.BENCHES / "output_edges.sp"

MAIN_ONLY = zf.Codes(pre=0, main=128, post=0, null=0)

PORT_MEASURES = ("zout_100mhz", "zout_real_100mhz", "return_loss_3g125", "return_loss_6g25", "return_loss_12g5")
PORT_PRINTS = ("common_mode",)
EDGE_MEASURES = ("high", "low", "rise", "fall")

# Code ranges that the DAC deck sweeps: main may only reach 128 units in the lane
DAC_CODES = {"main": 129, "post": 64}
DAC_TABLE = "dac.txt"

# Edges: a lead of zeros, then runs of four ones and four zeros
UI = pulses.UI
LEAD_BITS = 8
RUN_BITS = 4
PERIODS = 4
MAX_STEP = 1e-12

# A bit reaches the pads about two UI after its stream changes. The settled part starts in the
# middle of the third period's zeros as the pads see them, so the edges measured are the fourth
# period's rise and fall.
LATENCY_BITS = 2
SETTLED_BIT = LEAD_BITS + 2 * 2 * RUN_BITS + RUN_BITS + RUN_BITS // 2 + LATENCY_BITS


# Stimulus

def window_zero():
    """Phases held with window 0 (p0 and p1 high) open."""
    lines = ["* phases held, window 0 open"]
    for phase, value in enumerate((1, 1, 0, 0)):
        lines.append("Vp%d p%d_source 0 %s" % (phase, phase, pulses.level(value)))
    return lines


def held_streams(high):
    """Every leg of each tap's stream held, high for the taps named in ``high``, low for the rest."""
    lines = ["* streams held, high on %s" % (", ".join(sorted(high)) or "none")]
    for tap in zf.TAPS:
        value = int(tap in high)
        for leg in range(4):
            lines.append("V%s%d %s%d_source 0 %s" % (tap, leg, tap, leg, pulses.level(value)))
            lines.append("V%sb%d %sb%d_source 0 %s" % (tap, leg, tap, leg, pulses.level(1 - value)))
    return lines


def static_stimulus(codes=MAIN_ONLY):
    """Port and DAC decks: codes, window 0 open and the main stream high."""
    return pulses.code_sources(codes) + window_zero() + held_streams({"main"})


def edge_bits():
    bits = [0] * LEAD_BITS
    for _ in range(PERIODS):
        bits += [1] * RUN_BITS + [0] * RUN_BITS
    return bits


def edge_times():
    """Stop of the edge run and the start of its settled part."""
    stop = pulses.START + (len(edge_bits()) + 3) * UI
    settled = pulses.START + SETTLED_BIT * UI
    return np.ceil(stop / 1e-12) * 1e-12, settled


def edges_stimulus():
    stop, settled = edge_times()
    return ([".csparam stop=%.6g" % stop, ".csparam max_step=%.6g" % MAX_STEP, ".csparam settled=%.6g" % settled]
            + pulses.code_sources(MAIN_ONLY) + pulses.phase_sources(stop) + pulses.stream_sources(edge_bits()))


# Results

RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")


def read_results(log, names):
    """Values of 'name = value' lines that print and .meas leave in an ngspice log.

    A .meas line may carry its instants after the value (at=, targ=, trig=). A measure that
    failed anywhere in the log counts as failed, since a failed .meas keeps an old value in a
    loop, and each name must be printed once with a finite number.
    """
    failed = [name for name in names
              if re.search(r"^\s*\.?meas\w*\s+\w+\s+%s\b.*failed" % re.escape(name), log, re.M | re.I)]
    if failed:
        raise SimulationError("measure %s failed" % ", ".join(failed))
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        if name in found:
            raise SimulationError("%s is printed twice" % name)
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError("%s prints %r, not a number" % (name, match[2]))
        if not np.isfinite(value):
            raise SimulationError("%s is not finite" % name)
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("the log lacks %s" % ", ".join(missing))
    return found


def read_dac_table(table, tap, count=None):
    """Output per code of one DAC from the DAC deck's 'dac TAP CODE OUTPUT TOTAL' lines.

    Every code from 0 to count - 1 must be printed once, with a finite output and the four taps
    adding up to 128 units.
    """
    count = DAC_CODES[tap] if count is None else count
    found = {}
    for line in table.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "dac" or words[1] != tap:
            continue
        if len(words) != 5:
            raise SimulationError("garbled DAC line %r" % line.strip())
        try:
            code, output, total = int(words[2]), float(words[3]), float(words[4])
        except ValueError:
            raise SimulationError("garbled DAC line %r" % line.strip())
        if code in found:
            raise SimulationError("%s code %d is printed twice" % (tap, code))
        if not np.isfinite(output):
            raise SimulationError("%s code %d gives %r" % (tap, code, output))
        if total != zf.UNITS:
            raise SimulationError("%s code %d holds %g units, not %d" % (tap, code, total, zf.UNITS))
        found[code] = output
    missing = [code for code in range(count) if code not in found]
    if missing:
        raise SimulationError("the %s DAC lacks codes %s" % (tap, ", ".join(str(code) for code in missing[:8])))
    extra = [code for code in found if not 0 <= code < count]
    if extra:
        raise SimulationError("the %s DAC prints codes out of range: %s" % (tap, extra))
    return np.array([found[code] for code in range(count)])


def linearity(levels):
    """DNL and INL in units of the end-point step, for outputs at codes 0, 1, 2 and on.

    The end-point fit takes the line through the first and last codes, so a DAC whose outputs
    fall with the code (the inverted post pair) gives the same figures as one that rises.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise SimulationError("a DAC needs at least three codes, not %d" % levels.size)
    if not np.all(np.isfinite(levels)):
        raise SimulationError("a DAC output is not finite")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0:
        raise SimulationError("the DAC's end points are equal")
    dnl = np.diff(levels) / step - 1
    inl = (levels - (levels[0] + step * np.arange(levels.size))) / step
    return dnl, inl


def worst(values):
    """The largest magnitude and the index where it lies, by the clock bench's pick."""
    try:
        return clock_bench.worst(values)
    except ValueError as error:
        raise SimulationError(str(error))


def check_edges(found):
    """Refuse an edge run whose levels or edges make no sense."""
    if not found["high"] > found["low"]:
        raise SimulationError("the high level %.4g V is not above the low level %.4g V" % (found["high"], found["low"]))
    for name in ("rise", "fall"):
        if not 0 < found[name] < 2 * RUN_BITS * UI:
            raise SimulationError("the %s time of %.4g s is not an edge" % (name, found[name]))
    return found


# Runs

def run_deck(deck, folder, name, header, netlist, stimulus, outputs=()):
    """One deck in its own run folder, with the stimulus written first. Returns the log and CPU seconds."""
    folder = spice.prepare(folder, header, netlist, needed_levels(netlist))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    pulses.write_stimulus(folder, stimulus, writer="tunvik/output_bench.py")
    return spice.execute(deck, folder, name, outputs=outputs)


def main():
    header, netlist, folder = spice.environment()
    folder = Path(folder)
    jobs = (
        ("dac", DAC_DECK, static_stimulus(), (DAC_TABLE,)),
        ("port", PORT_DECK, static_stimulus(), ()),
        ("edges", EDGES_DECK, edges_stimulus(), ()),
    )

    # two ngspice runs at a time, the long DAC run first
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, deck, folder / name, name, header, netlist, stimulus, outputs)
                   for name, deck, stimulus, outputs in jobs}
        results = {name: future.result() for name, future in futures.items()}

    # port
    port = read_results(results["port"][0], PORT_MEASURES + PORT_PRINTS)
    for name in ("return_loss_3g125", "return_loss_6g25", "return_loss_12g5"):
        spice.figure(name + "_db", port[name])
    spice.figure("zout_100mhz_ohm", port["zout_100mhz"])
    spice.figure("zout_real_100mhz_ohm", port["zout_real_100mhz"])
    spice.figure("common_mode_v", port["common_mode"])

    # edges
    edges = check_edges(read_results(results["edges"][0], EDGE_MEASURES))
    spice.figure("rise_ps", 1e12 * edges["rise"])
    spice.figure("fall_ps", 1e12 * edges["fall"])
    spice.figure("edge_swing_vppd", edges["high"] - edges["low"])

    # DAC linearity
    # A DNL at index k is the step from code k to k + 1, printed by its upper code.
    table = (folder / "dac" / DAC_TABLE).read_text()
    for tap in ("main", "post"):
        dnl, inl = linearity(read_dac_table(table, tap))
        value, index = worst(dnl)
        spice.figure("%s_dnl_lsb" % tap, value)
        spice.figure("%s_dnl_code" % tap, index + 1)
        value, index = worst(inl)
        spice.figure("%s_inl_lsb" % tap, value)
        spice.figure("%s_inl_code" % tap, index)

    # CPU of each ngspice run
    for name, (_, seconds) in results.items():
        spice.figure("cpu_%s_s" % name, seconds)
    spice.figure("cpu_s", sum(seconds for _, seconds in results.values()))


if __name__ == "__main__":
    status = 0
    try:
        main()
    except SimulationError as error:
        print("bench output failed: %s" % error, file=sys.stderr)
        status = 1
    finally:
        print("bench output: %.1f CPU s" % bench.cpu_seconds(), flush=True)
    sys.exit(status)
