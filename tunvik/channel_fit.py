"""Board trace of the channel, the loss ladder fitted to it, and the netlist that we generate from the fit."""

import argparse
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from tunvik import channel_bench as bench
from tunvik import spice, zf

Z0 = 50.0
NYQUIST = 12.5e9
TARGET_LOSS_DB = 14.25

# Board trace
TRACE_DELAY = 2e-9
DC_RESISTANCE = 25.0
DIELECTRIC_SHARE = 0.30

# Realisation
PAD = 200e-15
LINE_DELAY = 300e-12
CELLS = 2
SECTION_CORNERS = (0.1e9, 0.8e9, 6.3e9, 50e9)
FIT_BAND = (10e6, 30e9)

# Corners as (name, cfac, rfac)
CORNERS = (("tt", 1.0, 1.0), ("ss", 1.2, 1.2), ("ff", 0.8, 0.8))

GENERATOR = "python3 -m tunvik.channel_fit"

# Plain decks for the driver's output admittance: kit model, temperature, vdd, rfac = cfac
KIT = Path("/opt/pdk/asap7/models")
KIT_CORNERS = {"tt": ("TT", 25, 0.700, 1.0), "ss": ("SS", 105, 0.665, 1.2), "ff": ("FF", -20, 0.735, 0.8)}
DRIVER_CODES = {"pre": 5, "main": 86, "post": 30, "null": 7}
CODE_WIDTHS = {"pre": 5, "main": 8, "post": 6, "null": 6}
MUX_UNITS = {"pre": 16, "main": 128, "post": 48}
DRIVER_TERMINATION = 100.0

# Stream levels: a lone one after zeros, and the middle of a run of ones
DRIVER_STATES = {"lone": {"pre": 0, "main": 1, "post": 0}, "run": {"pre": 1, "main": 1, "post": 1}}


# Two-port chain matrices, each a tuple (A, B, C, D) of arrays over frequency
def series(impedance):
    one = np.ones_like(impedance)
    return one, impedance, 0 * one, one


def shunt(admittance):
    one = np.ones_like(admittance)
    return one, 0 * one, admittance, one


def cascade(*stages):
    a, b, c, d = stages[0]
    for (a2, b2, c2, d2) in stages[1:]:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return a, b, c, d


def lossless_line(frequency, delay, impedance=Z0):
    phase = 2 * np.pi * frequency * delay
    return np.cos(phase) + 0j, 1j * impedance * np.sin(phase), 1j * np.sin(phase) / impedance, np.cos(phase) + 0j


def pad(frequency, capacitance=None):
    capacitance = PAD if capacitance is None else capacitance
    return shunt(2j * np.pi * frequency * capacitance + 0 * frequency)


def s21(matrix, reference=Z0):
    a, b, c, d = matrix
    return 2 / (a + b / reference + c * reference + d)


def s11(matrix, reference=Z0):
    a, b, c, d = matrix
    return (a + b / reference - c * reference - d) / (a + b / reference + c * reference + d)


def trace(frequency, skin, tan_delta, dc=None, delay=None):
    """A uniform 50 ohm trace: conductor loss dc + skin*(1+j)*sqrt(f/12.5 GHz), constant-Q dielectric."""
    dc = DC_RESISTANCE if dc is None else dc
    delay = TRACE_DELAY if delay is None else delay
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    inductance = Z0 * delay
    capacitance = delay / Z0
    impedance = dc + skin * (1 + 1j) * np.sqrt(frequency / NYQUIST) + 1j * omega * inductance

    # Constant-Q dielectric, causal, with loss tangent tan_delta at every frequency
    relative = np.maximum(frequency, 1.0) / NYQUIST
    admittance = 1j * omega * capacitance * relative ** (-2 * tan_delta / np.pi) * np.exp(-1j * tan_delta)

    # Written with sinh(g)/g so that the DC point needs no characteristic impedance
    gamma = np.sqrt(impedance * admittance)
    safe = np.where(gamma == 0, 1.0, gamma)
    ratio = np.where(gamma == 0, 1.0, np.sinh(safe) / safe)
    return np.cosh(gamma), impedance * ratio, admittance * ratio, np.cosh(gamma)


def trace_parameters():
    """Skin resistance at 12.5 GHz and loss tangent that give the target loss with both pads."""
    nyquist = np.array([NYQUIST])

    def split(attenuation):
        skin = 2 * Z0 * attenuation * (1 - DIELECTRIC_SHARE)
        tan_delta = attenuation * DIELECTRIC_SHARE / (np.pi * NYQUIST * TRACE_DELAY)
        return skin, tan_delta

    def loss(attenuation):
        matrix = cascade(pad(nyquist), trace(nyquist, *split(attenuation)), pad(nyquist))
        return -20 * np.log10(abs(s21(matrix)[0]))

    attenuation = brentq(lambda value: loss(value) - TARGET_LOSS_DB, 1e-3, 10.0)
    return split(attenuation)


def sections(frequency, resistances, corners=None):
    """Series chain of R parallel L sections, each with its corner R/(2 pi L)."""
    corners = SECTION_CORNERS if corners is None else corners
    ratio = 1j * np.asarray(frequency, dtype=float)[:, None] / np.asarray(corners)[None, :]
    return (np.asarray(resistances)[None, :] * ratio / (1 + ratio)).sum(axis=1)


def ladder(frequency, dc, resistances, cells=None):
    """Symmetric T cells whose shunt arms are the duals of the series arms' skin sections.

    The DC resistance sits alone in the middle series arm and has no dual, since a board trace has
    no conductance to ground at DC. Above a few hundred MHz the sections outweigh it and each cell
    is close to 50 ohm again.
    """
    cells = CELLS if cells is None else cells
    if cells < 2 or cells % 2:
        raise ValueError("the ladder needs an even number of cells for its middle arm, not %r" % (cells,))
    arm = sections(frequency, resistances) / cells
    stages = [series(arm / 2)]
    for cell in range(1, cells + 1):
        stages.append(shunt(arm / Z0 ** 2))
        if cell < cells:
            stages.append(series(arm + (dc if cell == cells // 2 else 0.0)))
    stages.append(series(arm / 2))
    return cascade(*stages)


def channel(frequency, dc, resistances, pad_capacitance=None):
    frequency = np.asarray(frequency, dtype=float)
    return cascade(pad(frequency, pad_capacitance), ladder(frequency, dc, resistances),
                   lossless_line(frequency, LINE_DELAY), pad(frequency, pad_capacitance))


def loss_db(matrix):
    return -20 * np.log10(np.abs(s21(matrix)))


def target_chain(frequency, cfac=1.0):
    """The trace with its whole delay between the corner's two pads, which the channel stands for."""
    frequency = np.asarray(frequency, dtype=float)
    skin, tan_delta = trace_parameters()
    return cascade(pad(frequency, PAD * cfac), trace(frequency, skin, tan_delta), pad(frequency, PAD * cfac))


def target_loss_db(frequency, cfac=1.0):
    return loss_db(target_chain(frequency, cfac))


def fit():
    """Ladder values whose S21 matches the trace's with the trace's delay taken out."""
    skin, tan_delta = trace_parameters()
    frequency = np.linspace(FIT_BAND[0], FIT_BAND[1], 600)
    target = s21(trace(frequency, skin, tan_delta)) * np.exp(2j * np.pi * frequency * TRACE_DELAY)

    # Weight by the spectrum of a 40 ps bit with 10 ps edges, with a floor for the band edge
    weight = np.abs(np.sinc(frequency * 40e-12) * np.sinc(frequency * 10e-12)) + 0.02
    count = len(SECTION_CORNERS)

    def response(values):
        dc, resistances, shift = np.exp(values[0]), np.exp(values[1:1 + count]), values[-1] * 1e-12
        return s21(ladder(frequency, dc, resistances)) * np.exp(-2j * np.pi * frequency * shift)

    def residual(values):
        error = (response(values) - target) * weight
        return np.concatenate([error.real, error.imag])

    start = np.concatenate([[np.log(DC_RESISTANCE)], np.log(np.full(count, skin / count)), [0.0]])
    lower = np.concatenate([[-5.0], np.full(count, -8.0), [-50.0]])
    upper = np.concatenate([[6.0], np.full(count, 8.0), [50.0]])
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise RuntimeError("ladder fit did not converge: %s" % result.message)
    dc, resistances = np.exp(result.x[0]), np.exp(result.x[1:1 + count])
    error = np.abs(response(result.x) - target)

    # Trim the whole ladder to the target loss with both pads and the delay line
    nyquist = np.array([NYQUIST])
    scale = brentq(lambda k: loss_db(channel(nyquist, k * dc, k * resistances))[0] - TARGET_LOSS_DB, 0.5, 2.0)
    return {
        "skin": skin,
        "tan_delta": tan_delta,
        "dc": scale * dc,
        "resistances": scale * resistances,
        "scale": scale,
        "shift_ps": result.x[-1],
        "error_max": error.max(),
        "error_rms": np.sqrt(np.mean(error ** 2)),
    }


def netlist(dc, resistances, cells=None):
    """The channel subcircuit: two uncoupled halves of pad, ladder, delay line and pad."""
    cells = CELLS if cells is None else cells
    if cells < 2 or cells % 2:
        raise ValueError("the ladder needs an even number of cells for its middle arm, not %r" % (cells,))
    lines = [
        "* Generated by tunvik/channel_fit.py (%s). Edit the fit, not this file." % GENERATOR,
        "* Channel: pad, fitted loss ladder, lossless delay line and pad on each side, no coupling.",
        "* No branch conducts DC to ground. The DC resistance sits in the middle series arm, and the",
        "* shunt arms hold only R-C branches. The far end's termination belongs to each bench.",
        "* The trace and its ladder are board parts, so they neither spread with rfac and cfac nor carry",
        "* the on-die wire estimate. The pads are on-die and spread with cfac.",
        "",
        ".subckt channel inp inn outp outn vss",
    ]
    corners = np.asarray(SECTION_CORNERS)
    arm_resistances = np.asarray(resistances) / cells

    def series_arm(side, name, start, end, fraction, resistance_dc=0.0):
        rows = []
        inner = ["%s_%s_%d" % (side, name, k) for k in range(1, len(corners) + 1)]
        if resistance_dc:
            rows.append("R%s_%s_dc %s %s %.6g    ; DC resistance of the whole ladder"
                        % (side, name, start, inner[0], resistance_dc))
            points = inner + [end]
        else:
            points = [start] + inner[:-1] + [end]
        for k, (resistance, corner) in enumerate(zip(arm_resistances, corners), start=1):
            value = fraction * resistance
            inductance = value / (2 * np.pi * corner)
            rows.append("R%s_%s_%d %s %s %.6g    ; section at %.3g GHz"
                        % (side, name, k, points[k - 1], points[k], value, corner / 1e9))
            rows.append("L%s_%s_%d %s %s %.6g" % (side, name, k, points[k - 1], points[k], inductance))
        return rows

    def shunt_arm(side, name, node):
        rows = []
        for k, (resistance, corner) in enumerate(zip(arm_resistances, corners), start=1):
            middle = "%s_%s_%d" % (side, name, k)
            inductance = resistance / (2 * np.pi * corner)
            rows.append("R%s_%s_%d %s %s %.6g    ; dual of the section at %.3g GHz" % (side, name, k, node, middle,
                                                                                     Z0 ** 2 / resistance, corner / 1e9))
            rows.append("C%s_%s_%d %s vss %.6g" % (side, name, k, middle, inductance / Z0 ** 2))
        return rows

    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append("")
        lines.append("* %s side" % ("Positive" if side == "p" else "Negative"))
        lines.append("C%s_near %s vss {200f*cfac}    ; near-end pad and ESD" % (side, start))
        lines.extend(series_arm(side, "s1", start, "%s_j1" % side, 0.5))
        for cell in range(1, cells + 1):
            joint = "%s_j%d" % (side, cell)
            lines.extend(shunt_arm(side, "g%d" % cell, joint))
            if cell < cells:
                lines.extend(series_arm(side, "s%d" % (cell + 1), joint, "%s_j%d" % (side, cell + 1), 1.0,
                                        dc if cell == cells // 2 else 0.0))
        ladder_end = "%s_ladder" % side
        lines.extend(series_arm(side, "s%d" % (cells + 1), "%s_j%d" % (side, cells), ladder_end, 0.5))
        lines.append("T%s %s vss %s vss z0=50 td=%gp rel=10    ; trace delay left out of the ladder"
                     % (side, ladder_end, end, LINE_DELAY * 1e12))
        lines.append("C%s_far %s vss {200f*cfac}    ; far-end pad and ESD" % (side, end))
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def grounded_pins(text, name="channel", ground="vss"):
    """Pins of a subcircuit that reach its ground pin through elements that conduct DC.

    Resistors, inductors and voltage sources conduct, capacitors do not, and a T line joins each
    of its ports' plus nodes and its two return nodes. Any other element is refused, since we
    cannot tell whether it conducts.
    """
    if not text:
        raise ValueError("no netlist")
    body, pins = None, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body, pins = [], words[2:]
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    else:
        raise ValueError("no complete subcircuit %s" % name)
    if ground not in pins:
        raise ValueError("%s has no pin %s" % (name, ground))

    # Union of the nodes that DC joins
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[root(first)] = root(second)

    for words in body:
        kind = words[0][0].upper()
        if kind in "RLV" and len(words) >= 4:
            join(words[1], words[2])
        elif kind == "C" and len(words) >= 4:
            root(words[1]), root(words[2])
        elif kind == "T" and len(words) >= 6:
            join(words[1], words[3])
            join(words[2], words[4])
        else:
            raise ValueError("cannot tell whether %r conducts DC" % " ".join(words))
    return sorted(pin for pin in pins if pin != ground and root(pin) == root(ground))


def loss_budget(result):
    """Loss at 12.5 GHz of each pad alone and of each part of the trace alone, in dB."""
    nyquist = np.array([NYQUIST])
    parts = {
        "near pad": pad(nyquist),
        "far pad": pad(nyquist),
        "DC resistance": trace(nyquist, 0.0, 0.0),
        "skin": trace(nyquist, result["skin"], 0.0, dc=0.0),
        "dielectric": trace(nyquist, 0.0, result["tan_delta"], dc=0.0),
    }
    return {name: float(loss_db(matrix)[0]) for name, matrix in parts.items()}


def driver_pulse(result, cfac, rfac, capacitance=0.0, tau=0.0, admittance=None, load=Z0):
    """Far-end pulse per ampere of Norton current into 50*rfac per side beside the driver's capacitance.

    A time constant tau puts one pole on the Norton current, a stand-in for the tap pairs' own edges.
    A function ``admittance`` of frequency, the driver's measured one per side, replaces both the
    load and the capacitance. With no result, the trace itself takes the channel's place.
    """
    frequency = np.arange(0.0, bench.TOP + bench.STEP / 2, bench.STEP)
    if result is None:
        a, b, c, d = target_chain(frequency, cfac)
    else:
        a, b, c, d = channel(frequency, result["dc"], result["resistances"], PAD * cfac)

    # Far-end voltage per unit current, twice the one side's for the differential pair
    if admittance is None:
        driver = 1 / (Z0 * rfac) + 2j * np.pi * frequency * capacitance
    else:
        driver = admittance(frequency)
    impedance = 2 / ((c + d / load) + (a + b / load) * driver) / (1 + 2j * np.pi * frequency * tau)
    times, values = bench.source_points(1.0)
    return bench.inverse_fft(frequency, impedance * bench.pwl_spectrum(times, values, frequency),
                             bench.TRANSIENT_STEP)


def driver_codes(result, cfac, rfac, capacitance=0.0, tau=0.0, admittance=None):
    """Unrounded zero-forcing codes, rounded and clamped codes and peak-distortion eye in volts."""
    time, pulse = driver_pulse(result, cfac, rfac, capacitance, tau, admittance)
    _, cursors = bench.sample_cursors(time, pulse)
    _, far = bench.sample_cursors(time, pulse, before=bench.EYE_BEFORE, after=bench.EYE_AFTER)
    codes = zf.codes(bench.tap_responses(far))
    eye = bench.peak_distortion_eye(far, codes.pre, codes.main, codes.post, bench.UNIT_CURRENT / rfac)
    return bench.zero_forcing(cursors), codes, eye


def measured_admittance(measured_frequency, measured):
    """The measured admittance as a function of frequency, its conductance and capacitance held beyond the data."""
    measured_frequency = np.asarray(measured_frequency, dtype=float)
    measured = np.asarray(measured)
    if measured_frequency.size < 2 or measured.shape != measured_frequency.shape or np.any(measured_frequency <= 0):
        raise ValueError("the measured admittance needs two or more points above 0 Hz")
    if np.any(np.diff(measured_frequency) <= 0) or not np.all(np.isfinite(measured)):
        raise ValueError("the measured admittance is garbled")
    capacitance = measured.imag / (2 * np.pi * measured_frequency)

    def admittance(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return (np.interp(frequency, measured_frequency, measured.real)
                + 2j * np.pi * frequency * np.interp(frequency, measured_frequency, capacitance))
    return admittance


def report(result):
    print("loss at 12.5 GHz by part: %s" % ", ".join("%s %.2f dB" % item for item in loss_budget(result).items()))
    print("zero-forcing codes (pre/main/post), spare and peak-distortion eye, chain-matrix model:")
    for name, cfac, rfac in CORNERS:
        measured = bench.driver_capacitance(name)
        cases = (("no driver capacitance", 0.0, 0.0), ("driver's %.0f fF" % (measured * 1e15), measured, 0.0),
                 ("driver's and 50 fF", measured + 50e-15, 0.0), ("driver's, 5 ps edge", measured, 5e-12),
                 ("driver's, 10 ps edge", measured, 10e-12))
        for label, capacitance, tau in cases:
            ideal, codes, eye = driver_codes(result, cfac, rfac, capacitance, tau)
            print("  %s, %-22s %.1f/%.1f/%.1f, spare %.1f, codes %d/%d/%d, eye %.1f mV"
                  % ((name, label) + tuple(ideal) + (bench.clamp_spare(*ideal), codes.pre, codes.main, codes.post,
                                                     1e3 * eye)))

    # The trace that the ladder stands for, with its whole delay, behind the same driver
    print("the trace itself with the driver's capacitance: codes, spare, eye and tail from cursor +2:")
    for name, cfac, rfac in CORNERS:
        capacitance = bench.driver_capacitance(name)
        rows = []
        for label, source in (("ladder", result), ("trace", None)):
            ideal, codes, eye = driver_codes(source, cfac, rfac, capacitance)
            time, pulse = driver_pulse(source, cfac, rfac, capacitance)
            _, far = bench.sample_cursors(time, pulse, before=bench.EYE_BEFORE, after=bench.EYE_AFTER)
            rows.append("%s %.1f/%.1f/%.1f, spare %.1f, eye %.1f mV, tail %.3f, cursors +13 to +18 %s %%"
                        % ((label,) + tuple(ideal) + (bench.clamp_spare(*ideal), 1e3 * eye, bench.tail_ratio(far),
                                                      " ".join("%.2f" % (100 * far[k] / far[0]) for k in range(13, 19)))))
        print("  %s, %s" % (name, "\n      ".join(rows)))


def driver_deck(corner, state):
    """Static txdrv with its three muxes and bias, a termination across, and 1 A AC into txp and out of txn."""
    process, temperature, vdd, factor = KIT_CORNERS[corner]
    circuits = spice.CIRCUITS
    lines = [
        "* txdrv output admittance, %s, %s state" % (corner, state),
        ".include %s" % (KIT / "ngspice" / ("7nm_%s.pm" % process)),
        ".temp %g" % temperature,
        ".param vdd=%g rfac=%g cfac=%g wire=1" % (vdd, factor, factor),
    ] + [".include %s" % (circuits / (name + ".sp")) for name in ("txdrv", "cmlmux4", "txbias")] + [
        ".subckt benchinverter in out vdd vss",
        "Nbenchn out in vss vss nmos_lvt l=20n nfin=8",
        "Nbenchp out in vdd vdd pmos_lvt l=20n nfin=10",
        ".ends benchinverter",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {50u/rfac}",
    ]

    # Phases and streams from bench inverters behind 50 ohm, window 0 open
    levels = DRIVER_STATES[state]
    nets = [("p%d" % phase, 1 if phase in (0, 1) else 0, "4f") for phase in range(4)]
    for tap in ("pre", "main", "post"):
        for leg in range(4):
            nets += [("%sd%d" % (tap, leg), levels[tap], "2f"), ("%sdb%d" % (tap, leg), 1 - levels[tap], "2f")]
    for net, level, load in nets:
        lines += [
            "V%s %sin 0 %g" % (net, net, (1 - level) * vdd),
            "R%s %sin %sgate 50" % (net, net, net),
            "X%s %sgate %s vdd 0 benchinverter" % (net, net, net),
            "C%s %s 0 {%s*wire*cfac}" % (net, net, load),
        ]
    for tap, units in MUX_UNITS.items():
        data = " ".join("%sd%d" % (tap, leg) for leg in range(4))
        complement = " ".join("%sdb%d" % (tap, leg) for leg in range(4))
        lines.append("Xmux%s %s %s p0 p1 p2 p3 vbm %sp %sn vdd 0 cmlmux4 units=%d" % (tap, data, complement, tap, tap, units))
    lines.append("Xbias iref vbn vbm vdd 0 txbias")

    # Static codes
    pins = []
    for tap in ("pre", "main", "post", "null"):
        for bit in range(CODE_WIDTHS[tap] - 1, -1, -1):
            pin = "code%s%d" % (tap, bit)
            pins.append(pin)
            lines.append("V%s %s 0 %g" % (pin, pin, ((DRIVER_CODES[tap] >> bit) & 1) * vdd))
    lines += [
        "Xdriver prep pren mainp mainn postp postn %s vbn txp txn vdd 0 txdrv" % " ".join(pins),
        "Rterm txp txn %g" % DRIVER_TERMINATION,
        "Iac txn txp dc 0 ac 1",
        ".control",
        "ac dec 40 10meg 100g",
        "let zdiff = v(txp)-v(txn)",
        "wrdata admittance.txt real(zdiff) imag(zdiff)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_driver(corner, folder):
    """The driver's per-side capacitance and resistance in each state, at 1, 6.25 and 12.5 GHz, and its admittance."""
    if corner not in KIT_CORNERS:
        raise spice.SimulationError("unknown corner %r" % corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A plain deck outside signoff loads the kit's model itself
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nosdi %s\n"
                                       % (KIT / "osdi" / "bsimcmg.osdi"))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    rows = {}
    curves = {}
    for state in DRIVER_STATES:
        run = folder / state
        spice.run(driver_deck(corner, state), run, "admittance", outputs=["admittance.txt"])
        data = spice.read_table(run / "admittance.txt")
        if data.shape[1] != 3:
            raise spice.SimulationError("%s: expected frequency, real and imaginary columns" % run)
        frequency, differential = data[:, 0], data[:, 1] + 1j * data[:, 2]
        admittance = bench.side_admittance(frequency, differential, DRIVER_TERMINATION)
        rows[state] = {at: bench.capacitance_at(frequency, admittance, at) for at in (1e9, 6.25e9, 12.5e9)}
        curves[state] = measured_admittance(frequency, admittance)
    return rows, curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent.parent / "circuits" / "channel.sp"))
    parser.add_argument("--report", action="store_true", help="also print the loss budget and the codes' sensitivity")
    parser.add_argument("--driver", metavar="CORNER", choices=sorted(KIT_CORNERS),
                        help="instead of the netlist, measure the driver's output admittance at one corner by "
                             "plain ngspice decks, with the codes and eye that it gives")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "driver_admittance"),
                        help="run folder of the driver decks")
    arguments = parser.parse_args(argv)

    if arguments.driver:
        rows, curves = measure_driver(arguments.driver, Path(arguments.folder).resolve() / arguments.driver)
        for state, values in rows.items():
            print("%s, %s: per side %s" % (arguments.driver, state, ", ".join(
                "%.1f fF and %.1f ohm at %.3g GHz" % (1e15 * capacitance, resistance, at / 1e9)
                for at, (capacitance, resistance) in values.items())))

        # Codes and eye with the whole measured admittance in place of 50*rfac and the capacitance
        result = fit()
        factors = {name: (cfac, rfac) for name, cfac, rfac in CORNERS}
        cfac, rfac = factors[arguments.driver]
        for state, curve in curves.items():
            ideal, codes, eye = driver_codes(result, cfac, rfac, admittance=curve)
            print("%s, %s, measured admittance: %.1f/%.1f/%.1f, spare %.1f, codes %d/%d/%d, eye %.1f mV"
                  % ((arguments.driver, state) + tuple(ideal) + (bench.clamp_spare(*ideal), codes.pre, codes.main,
                                                                  codes.post, 1e3 * eye)))
        return

    result = fit()
    Path(arguments.output).write_text(netlist(result["dc"], result["resistances"]))

    nyquist = np.array([NYQUIST])
    matrix = channel(nyquist, result["dc"], result["resistances"])
    print("trace: skin %.2f ohm at 12.5 GHz, tan delta %.5f, DC %.1f ohm, delay %.2f ns"
          % (result["skin"], result["tan_delta"], DC_RESISTANCE, TRACE_DELAY * 1e9))
    print("ladder: DC %.4g ohm, sections %s ohm, trim %.4f, shift %.2f ps"
          % (result["dc"], " ".join("%.4g" % r for r in result["resistances"]), result["scale"], result["shift_ps"]))
    print("fit error: max %.4f, rms %.4f; loss %.3f dB at 12.5 GHz with pads"
          % (result["error_max"], result["error_rms"], loss_db(matrix)[0]))
    points = np.array([0.0, 1e9, 6.25e9, 12.5e9])
    reflection = np.abs(s11(ladder(points, result["dc"], result["resistances"])))
    print("ladder's reflection: %s" % ", ".join("%.3f at %g GHz" % (value, at / 1e9) for value, at in zip(reflection, points)))
    text = Path(arguments.output).read_text()
    print("elements per side: %s" % ", ".join(
        "%s %d" % (side, len(re.findall(r"^[RLCT]%s_" % side, text, re.M)) + len(re.findall(r"^T%s " % side, text, re.M)))
        for side in "pn"))
    print("wrote %s" % arguments.output)
    if arguments.report:
        report(result)


if __name__ == "__main__":
    main()
