"""Board trace of the channel, the loss ladder fitted to it, and the netlist that we generate from the fit."""

import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from tunvik import channel_bench as bench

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
    """Symmetric T cells whose shunt arm is the dual of the series arm, so each cell stays at 50 ohm."""
    cells = CELLS if cells is None else cells
    arm = (dc + sections(frequency, resistances)) / cells
    cell = cascade(series(arm / 2), shunt(arm / Z0 ** 2), series(arm / 2))
    return cascade(*([cell] * cells))


def channel(frequency, dc, resistances, pad_capacitance=None):
    frequency = np.asarray(frequency, dtype=float)
    return cascade(pad(frequency, pad_capacitance), ladder(frequency, dc, resistances),
                   lossless_line(frequency, LINE_DELAY), pad(frequency, pad_capacitance))


def loss_db(matrix):
    return -20 * np.log10(np.abs(s21(matrix)))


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

    start = np.concatenate([[np.log(DC_RESISTANCE / 2 + 0.1)], np.log(np.full(count, skin / count)), [0.0]])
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
    lines = [
        "* Generated by tunvik/channel_fit.py (%s). Edit the fit, not this file." % GENERATOR,
        "* Channel: pad, fitted loss ladder, lossless delay line and pad on each side, no coupling.",
        "* The trace and its ladder are board parts, so they neither spread with rfac and cfac nor carry",
        "* the on-die wire estimate. The pads are on-die and spread with cfac.",
        "",
        ".subckt channel inp inn outp outn vss",
    ]
    corners = np.asarray(SECTION_CORNERS)
    arm_dc = dc / cells
    arm_resistances = np.asarray(resistances) / cells

    def series_arm(side, name, start, end, fraction):
        points = [start] + ["%s_%s_%d" % (side, name, k) for k in range(1, len(corners) + 1)] + [end]
        rows = ["R%s_%s_dc %s %s %.6g    ; DC resistance of the arm" % (side, name, points[0], points[1],
                                                                        fraction * arm_dc)]
        for k, (resistance, corner) in enumerate(zip(arm_resistances, corners), start=1):
            value = fraction * resistance
            inductance = value / (2 * np.pi * corner)
            rows.append("R%s_%s_%d %s %s %.6g    ; section at %.3g GHz"
                        % (side, name, k, points[k], points[k + 1], value, corner / 1e9))
            rows.append("L%s_%s_%d %s %s %.6g" % (side, name, k, points[k], points[k + 1], inductance))
        return rows

    def shunt_arm(side, name, node):
        rows = ["R%s_%s_dc %s vss %.6g    ; dual of the arm's DC resistance" % (side, name, node, Z0 ** 2 / arm_dc)]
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
        node = start
        for cell in range(1, cells + 1):
            fraction = 0.5 if cell == 1 else 1.0
            joint = "%s_j%d" % (side, cell)
            lines.extend(series_arm(side, "s%d" % cell, node, joint, fraction))
            lines.extend(shunt_arm(side, "g%d" % cell, joint))
            node = joint
        ladder_end = "%s_ladder" % side
        lines.extend(series_arm(side, "s%d" % (cells + 1), node, ladder_end, 0.5))
        lines.append("T%s %s vss %s vss z0=50 td=%gp rel=10    ; trace delay left out of the ladder"
                     % (side, ladder_end, end, LINE_DELAY * 1e12))
        lines.append("C%s_far %s vss {200f*cfac}    ; far-end pad and ESD" % (side, end))
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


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


def driver_codes(result, cfac, rfac, extra=0.0, load=Z0):
    """Zero-forcing codes for a unit current into 50*rfac per side, on the chain-matrix model."""
    frequency = np.arange(0.0, bench.TOP + bench.STEP / 2, bench.STEP)
    a, b, c, d = cascade(pad(frequency, PAD * cfac + extra), ladder(frequency, result["dc"], result["resistances"]),
                         lossless_line(frequency, LINE_DELAY), pad(frequency, PAD * cfac))

    # Far-end voltage per unit current into the back-termination, twice for the differential pair
    impedance = 2 / ((c + d / load) + (a + b / load) / (Z0 * rfac))
    times, values = bench.source_points(1.0)
    time, pulse = bench.inverse_fft(frequency, impedance * bench.pwl_spectrum(times, values, frequency),
                                    bench.TRANSIENT_STEP)
    _, cursors = bench.sample_cursors(time, pulse)
    return bench.zero_forcing(cursors)


def report(result):
    print("loss at 12.5 GHz by part: %s" % ", ".join("%s %.2f dB" % item for item in loss_budget(result).items()))
    print("zero-forcing codes (pre/main/post) with extra capacitance at the near-end pad, chain-matrix model:")
    for extra in (0.0, 50e-15, 100e-15):
        row = []
        for name, cfac, rfac in CORNERS:
            codes = driver_codes(result, cfac, rfac, extra * cfac)
            row.append("%s %.1f/%.1f/%.1f" % ((name,) + tuple(codes)))
        print("  +%3.0f fF: %s" % (extra * 1e15, ", ".join(row)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent.parent / "circuits" / "channel.sp"))
    parser.add_argument("--report", action="store_true", help="also print the loss budget and the codes' sensitivity")
    arguments = parser.parse_args(argv)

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
    print("wrote %s" % arguments.output)
    if arguments.report:
        report(result)


if __name__ == "__main__":
    main()
