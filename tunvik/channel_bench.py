"""Channel bench: loss at 12.5 GHz, fit and DC checks, transient pulse against the inverse FFT of S21, zero-forcing taps."""

import os
from pathlib import Path

import numpy as np

from tunvik import spice, zf

NYQUIST = 12.5e9
UNIT_INTERVAL = 40e-12
EDGE = 10e-12
PORT = 50.0

# AC grid for the inverse FFT: 20 MHz steps give a 50 ns window, 100 GHz a 5 ps sample
STEP = 20e6
TOP = 100e9

# Transient pulse
PULSE_START = 20e-12
TRANSIENT_STOP = 3e-9
TRANSIENT_STEP = 0.25e-12

# Zero-forcing codes
TAP_TOTAL = 122
UNITS = 128
PRE_MAX = 16
POST_MAX = 48
MAIN_MIN = 80

# Driver in its Norton form
# The unit current is 70 uA at rfac = 1 and scales as 1/rfac with IREF. The capacitance is the
# real driver's own at txp and txn, per side in differential mode at 6.25 GHz, the larger of a lone
# one and a run of ones at main 86, post 30, pre 5 and null 7 (python3 -m tunvik.channel_fit --driver CORNER).
# It is a transistor capacitance measured at its own corner, so it does not scale with cfac again,
# and it is rounded up, since more capacitance takes the main code nearer its clamp.
UNIT_CURRENT = 70e-6
DRIVER_CAPACITANCE = {"tt": 79e-15, "ss": 75e-15, "ff": 87e-15}

# Cursors that the peak-distortion eye sums, before and after the main one
EYE_BEFORE = 4
EYE_AFTER = 400

# DC point: the input pins at +0.5 V and -0.5 V around a common mode near the driver's, 100 ohm across the far end
DC_COMMON = 0.45
DC_DRIVE = 0.5
DC_TERMINATION = 100.0

# Fit error against the trace's own loss curve
FIT_ERROR_AT = {"1g": 1e9, "6g25": 6.25e9, "12g5": 12.5e9}


class MeasurementError(spice.SimulationError):
    pass


def _vector(name, values, length=None):
    if values is None:
        raise MeasurementError("%s is missing" % name)
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("%s must be a non-empty 1-D array" % name)
    if not np.all(np.isfinite(array)):
        raise MeasurementError("%s holds NaN or infinite values" % name)
    if length is not None and array.size != length:
        raise MeasurementError("%s has %d points, expected %d" % (name, array.size, length))
    return array


def _increasing(name, values):
    array = _vector(name, values).astype(float)
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise MeasurementError("%s must rise strictly" % name)
    return array


def loss_at(frequency, transfer, at):
    """Insertion loss in dB at one frequency, from |S21| interpolated linearly in dB."""
    frequency = _increasing("frequency", frequency)
    transfer = _vector("S21", transfer, frequency.size)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError("%g Hz lies outside the data, %g to %g Hz" % (at, frequency[0], frequency[-1]))
    magnitude = np.abs(transfer)
    if np.any(magnitude <= 0):
        raise MeasurementError("S21 is zero somewhere")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def pwl_spectrum(times, values, frequency):
    """Exact Fourier transform of a piecewise-linear waveform that starts and ends at zero."""
    times = _increasing("PWL times", times)
    values = _vector("PWL values", values, times.size).astype(float)
    frequency = _vector("frequency", frequency).astype(float)
    if values[0] != 0 or values[-1] != 0:
        raise MeasurementError("the PWL waveform must start and end at zero")

    # The second derivative is a train of slope steps, whose transform is exact
    slopes = np.diff(values) / np.diff(times)
    steps = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    omega = 2 * np.pi * frequency
    spectrum = np.empty(frequency.size, dtype=complex)
    zero = omega == 0
    spectrum[zero] = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    phase = np.exp(-1j * np.outer(omega[~zero], times))
    spectrum[~zero] = -(phase @ steps) / omega[~zero] ** 2
    return spectrum


def inverse_fft(frequency, spectrum, interval=None):
    """Time waveform of a one-sided spectrum on a uniform grid from 0 Hz.

    A finer time step than the grid's top frequency allows is had by padding the spectrum with
    zeros, which interpolates the waveform without changing its band.
    """
    frequency = _vector("frequency", frequency).astype(float)
    spectrum = _vector("spectrum", spectrum, frequency.size)
    if frequency.size < 8:
        raise MeasurementError("too few frequency points for an inverse FFT")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise MeasurementError("the frequency grid must be uniform and start at 0 Hz")
    points = 2 * (frequency.size - 1)
    if interval is not None:
        if not interval > 0:
            raise MeasurementError("the time step must be positive")
        points = max(points, 2 * int(np.ceil(0.5 / (interval * step))))
    interval = 1 / (points * step)
    waveform = np.fft.irfft(spectrum, points) / interval
    return np.arange(points) * interval, waveform


def pulse_from_s21(frequency, transfer, source_spectrum, interval=None):
    """Far-end voltage for a source of open-circuit spectrum X behind a matched port: S21 * X / 2."""
    transfer = _vector("S21", transfer, np.size(frequency))
    source_spectrum = _vector("source spectrum", source_spectrum, np.size(frequency))
    return inverse_fft(frequency, transfer * source_spectrum / 2, interval)


def pulse_error_pct(time, measured, reference_time, reference):
    """Largest |measured - reference| over the measured span, in percent of the reference's peak.

    There is no time alignment: both waveforms are taken on the source's own time axis. The
    reference is interpolated onto the measured samples.
    """
    time = _increasing("time", time)
    measured = _vector("measured waveform", measured, time.size).astype(float)
    reference_time = _increasing("reference time", reference_time)
    reference = _vector("reference waveform", reference, reference_time.size).astype(float)
    if time[0] < reference_time[0] or time[-1] > reference_time[-1]:
        raise MeasurementError("the reference does not cover the measured span")
    peak = np.max(np.abs(reference[(reference_time >= time[0]) & (reference_time <= time[-1])]))
    if peak <= 0:
        raise MeasurementError("the reference is zero over the measured span")
    difference = measured - np.interp(time, reference_time, reference)
    return float(100 * np.max(np.abs(difference)) / peak)


def sample_cursors(time, pulse, unit_interval=UNIT_INTERVAL, before=2, after=2):
    """Cursors at the pulse's largest sample (the phase with the largest main cursor) and whole UIs around it."""
    time = _increasing("time", time)
    pulse = _vector("pulse", pulse, time.size).astype(float)
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise MeasurementError("the pulse has no positive peak")

    phase = time[peak]
    offsets = np.arange(-before, after + 1)
    instants = phase + offsets * unit_interval
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the pulse does not span cursors -%d to +%d" % (before, after))
    return phase, dict(zip(offsets.tolist(), np.interp(instants, time, pulse).tolist()))


def zero_forcing(cursors, total=TAP_TOTAL):
    """Pre, main and post codes that null cursors -1 and +1, scaled so that they add up to total.

    The taps are c = (-pre, main, -post), and the equalised cursor i is the sum over j of c_j p_(i-j).
    """
    if cursors is None:
        raise MeasurementError("no cursors")
    missing = [k for k in range(-2, 3) if k not in cursors]
    if missing:
        raise MeasurementError("cursors %s are missing" % missing)
    values = {k: float(cursors[k]) for k in range(-2, 3)}
    if not all(np.isfinite(list(values.values()))):
        raise MeasurementError("a cursor is not finite")
    if values[0] <= 0:
        raise MeasurementError("the main cursor is not positive")
    matrix = np.array([[values[i - j] for j in (-1, 0, 1)] for i in (-1, 0, 1)])
    if np.linalg.cond(matrix) > 1e9:
        raise MeasurementError("the cursor matrix is singular")
    taps = np.linalg.solve(matrix, [0.0, 1.0, 0.0])
    taps = taps * total / np.sum(np.abs(taps))
    return -taps[0], taps[1], -taps[2]


def clamp_spare(pre, main, post, units=UNITS):
    """Smallest distance of the codes from the logic's clamps, in units (negative when outside)."""
    for name, value in (("pre", pre), ("main", main), ("post", post)):
        if value is None or not np.isfinite(value):
            raise MeasurementError("the %s code is not a number" % name)
    null = units - pre - main - post
    return float(min(pre, post, POST_MAX - post, min(PRE_MAX, POST_MAX - post) - pre, main - MAIN_MIN, null))


def _cursor_values(cursors):
    """Cursors as a dict of floats over a run of whole UIs that holds -2 to +2."""
    if cursors is None:
        raise MeasurementError("no cursors")
    try:
        values = {int(k): float(v) for k, v in dict(cursors).items()}
    except (TypeError, ValueError) as error:
        raise MeasurementError("unreadable cursors: %s" % error)
    keys = sorted(values)
    if not keys or keys[0] > -2 or keys[-1] < 2 or keys != list(range(keys[0], keys[-1] + 1)):
        raise MeasurementError("the cursors must run without a gap over -2 to +2, not %s" % keys)
    if not np.all(np.isfinite(list(values.values()))):
        raise MeasurementError("a cursor is not finite")
    if values[0] <= 0:
        raise MeasurementError("the main cursor is not positive")
    return values


def tap_responses(cursors):
    """Each tap's response per unit at cursors -1, 0 and +1, as tunvik.zf takes them.

    The pre stream carries the next bit and the post stream the last one, and both pairs are
    wired inverted, so a lone one gives -p(k+1) on the pre tap and -p(k-1) on the post tap.
    """
    values = _cursor_values(cursors)
    return {
        "pre": [-values[k + 1] for k in (-1, 0, 1)],
        "main": [values[k] for k in (-1, 0, 1)],
        "post": [-values[k - 1] for k in (-1, 0, 1)],
    }


def equalised(cursors, pre, main, post):
    """Cursors of the equalised pulse, q(k) = main*p(k) - pre*p(k+1) - post*p(k-1)."""
    values = _cursor_values(cursors)
    for name, code in (("pre", pre), ("main", main), ("post", post)):
        if code is None or not np.isfinite(code) or code < 0:
            raise MeasurementError("the %s code %r is not a magnitude" % (name, code))
    first, last = min(values) - 1, max(values) + 1
    return {k: main * values.get(k, 0.0) - pre * values.get(k + 1, 0.0) - post * values.get(k - 1, 0.0)
            for k in range(first, last + 1)}


def peak_distortion_eye(cursors, pre, main, post, unit_current):
    """Worst-case NRZ eye height at the sampling phase, in volts.

    The cursors are the far-end pulse per ampere of differential Norton current held for one bit.
    A tap of code n swings that current by n*unit_current/2 either way, so the opening between the
    lowest one and the highest zero is unit_current*(q(0) - sum of |q(k)| over k other than 0).
    """
    if unit_current is None or not np.isfinite(unit_current) or unit_current <= 0:
        raise MeasurementError("the unit current %r is not positive" % unit_current)
    shaped = equalised(cursors, pre, main, post)
    interference = sum(abs(value) for k, value in shaped.items() if k != 0)
    return float(unit_current * (shaped[0] - interference))


def side_admittance(frequency, differential, termination):
    """Per-side admittance to ground of a driver, from its differential impedance with a termination across.

    ``differential`` is v(txp) - v(txn) for 1 A of AC current into txp and out of txn. The
    termination's own conductance is taken out, and in differential mode each side sees twice the
    admittance between the two pins.
    """
    frequency = _vector("frequency", frequency).astype(float)
    differential = _vector("differential impedance", differential, frequency.size)
    if np.any(frequency <= 0):
        raise MeasurementError("the admittance needs frequencies above 0 Hz")
    if termination is None or not termination > 0:
        raise MeasurementError("the termination %r is not positive" % termination)
    if np.any(differential == 0):
        raise MeasurementError("the differential impedance is zero somewhere")
    return 2 * (1 / differential - 1 / termination)


def capacitance_at(frequency, admittance, at):
    """Capacitance and parallel resistance of an admittance at one frequency, interpolated."""
    frequency = _increasing("frequency", frequency)
    admittance = _vector("admittance", admittance, frequency.size)
    if not frequency[0] <= at <= frequency[-1] or at <= 0:
        raise MeasurementError("%g Hz lies outside the data, %g to %g Hz" % (at, frequency[0], frequency[-1]))
    capacitance = np.interp(at, frequency, admittance.imag / (2 * np.pi * frequency))
    conductance = np.interp(at, frequency, admittance.real)
    if conductance <= 0:
        raise MeasurementError("the admittance has no positive conductance at %g Hz" % at)
    return float(capacitance), float(1 / conductance)


def fit_error_db(frequency, transfer, target_loss, at):
    """Loss of the measured S21 less the target's loss at one frequency, in dB.

    ``target_loss`` is the target's loss in dB on the same grid as ``transfer``.
    """
    frequency = _increasing("frequency", frequency)
    target_loss = _vector("target loss", target_loss, frequency.size).astype(float)
    return loss_at(frequency, transfer, at) - float(np.interp(at, frequency, target_loss))


def worst_fit_error(frequency, transfer, target_loss, low, high):
    """The fit error of largest magnitude between two frequencies, with its sign, and where it lies."""
    frequency = _increasing("frequency", frequency)
    transfer = _vector("S21", transfer, frequency.size)
    target_loss = _vector("target loss", target_loss, frequency.size).astype(float)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise MeasurementError("no data between %g and %g Hz" % (low, high))
    magnitude = np.abs(transfer[band])
    if np.any(magnitude <= 0):
        raise MeasurementError("S21 is zero somewhere")
    error = -20 * np.log10(magnitude) - target_loss[band]
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), float(frequency[band][worst])


def tail_ratio(cursors, first=2):
    """Sum of |p(k)| over the cursors from ``first`` on, over the main cursor."""
    values = _cursor_values(cursors)
    tail = [abs(value) for k, value in values.items() if k >= first]
    if not tail:
        raise MeasurementError("no cursors from %d on" % first)
    return float(sum(tail) / values[0])


def read_dc_point(path, names):
    """Values of one operating point that wrdata wrote as (scale, value) pairs, by name."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise MeasurementError("no operating point in %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError("%s is garbled: %s" % (path, error))
    if data.shape != (1, 2 * len(names)):
        raise MeasurementError("%s holds %s values, expected one row of %d" % (path, data.shape, 2 * len(names)))
    values = data[0, 1::2]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("%s holds NaN or infinite values" % path)
    return dict(zip(names, values.tolist()))


def series_resistance(drive, far, termination=DC_TERMINATION):
    """Series resistance per side at DC, from the differential voltage at the pins and across the termination."""
    for name, value in (("drive", drive), ("far-end voltage", far), ("termination", termination)):
        if value is None or not np.isfinite(value):
            raise MeasurementError("the %s is not a number" % name)
    if termination <= 0 or drive == 0 or far == 0 or far / drive <= 0 or abs(far) > abs(drive):
        raise MeasurementError("no series resistance from %g V across %g V and %g ohm" % (far, drive, termination))
    return float((drive / far - 1) * termination / 2)


def driver_capacitance(corner):
    if corner not in DRIVER_CAPACITANCE:
        raise MeasurementError("no driver capacitance for corner %r" % corner)
    return DRIVER_CAPACITANCE[corner]


def source_points(amplitude=1.0, start=PULSE_START, width=UNIT_INTERVAL, edge=EDGE):
    """One NRZ bit as PWL corners: linear edges of 'edge', 50 % points 'width' apart."""
    times = np.array([0.0, start, start + edge, start + width, start + width + edge, TRANSIENT_STOP])
    values = np.array([0.0, 0.0, amplitude, amplitude, 0.0, 0.0])
    return times, values


# Decks
def _ports(differential_source):
    """Bench ports: each side through 50 ohm, 50 ohm from each far pin to vss (100 ohm across)."""
    return "\n".join([
        differential_source,
        "Rsp sp inp %g" % PORT,
        "Rsn sn inn %g" % PORT,
        "Xchannel inp inn outp outn 0 channel",
        "Rtp outp 0 %g" % PORT,
        "Rtn outn 0 %g" % PORT,
    ])


def ac_deck(header, netlist):
    points = int(round(TOP / STEP)) + 1
    return spice.preamble("* channel S21 between 50 ohm ports", header, netlist) + "\n".join([
        _ports("Vsp sp 0 dc 0 ac 0.5\nVsn sn 0 dc 0 ac 0.5 180"),
        ".control",
        "ac lin %d 0 %g" % (points, TOP),
        "let sdd21 = 2*(v(outp)-v(outn))",
        "wrdata s21.txt real(sdd21) imag(sdd21)",
        ".endc",
        ".end",
    ]) + "\n"


def driver_deck(header, netlist, capacitance):
    """Far-end voltage per unit of differential driver current."""
    points = int(round(TOP / STEP)) + 1

    # The driver is a current-mode pair, so we take its Norton form: a unit current into its own
    # on-die 50 ohm loads, which spread with rfac, beside the drain capacitance of its pairs
    return spice.preamble("* channel far end per unit driver current", header, netlist) + "\n".join([
        "Idrive inn inp dc 0 ac 1",
        "Rloadp inp 0 {50*rfac}",
        "Rloadn inn 0 {50*rfac}",
        "Cdrivep inp 0 %g" % capacitance,
        "Cdriven inn 0 %g" % capacitance,
        "Xchannel inp inn outp outn 0 channel",
        "Rtp outp 0 %g" % PORT,
        "Rtn outn 0 %g" % PORT,
        ".control",
        "ac lin %d 0 %g" % (points, TOP),
        "let zfar = v(outp)-v(outn)",
        "wrdata driver.txt real(zfar) imag(zfar)",
        ".endc",
        ".end",
    ]) + "\n"


def transient_deck(header, netlist):
    times, values = source_points(0.5)
    corners = " ".join("%gp %g" % (t * 1e12, v) for t, v in zip(times, values))
    negative = " ".join("%gp %g" % (t * 1e12, -v) for t, v in zip(times, values))
    return spice.preamble("* channel transient pulse", header, netlist) + "\n".join([
        _ports("Vsp sp 0 pwl(%s)\nVsn sn 0 pwl(%s)" % (corners, negative)),
        ".control",
        "tran %gp %gp 0 %gp" % (TRANSIENT_STEP * 1e12, TRANSIENT_STOP * 1e12, TRANSIENT_STEP * 1e12),
        "let vfar = v(outp)-v(outn)",
        "wrdata pulse.txt vfar",
        ".endc",
        ".end",
    ]) + "\n"


def dc_deck(header, netlist):
    """Operating point with the input pins driven and the far end floating behind 100 ohm across."""
    return spice.preamble("* channel DC current into ground", header, netlist) + "\n".join([
        "Vdcp inp 0 dc %g" % (DC_COMMON + DC_DRIVE),
        "Vdcn inn 0 dc %g" % (DC_COMMON - DC_DRIVE),
        "Vground ground 0 dc 0",
        "Xchannel inp inn outp outn ground channel",
        "Rfar outp outn %g" % DC_TERMINATION,
        ".control",
        "op",
        "wrdata dc.txt i(vground) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def _complex_table(path):
    data = spice.read_table(path)
    if data.shape[1] != 3:
        raise spice.SimulationError("%s: expected frequency, real and imaginary columns" % path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def plot_loss(frequency, transfer, paths):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = frequency <= 25e9
    loss = -20 * np.log10(np.abs(transfer[band]))
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axes.plot(frequency[band] / 1e9, -loss, color="tab:blue", linewidth=1.2)
    at = loss_at(frequency, transfer, NYQUIST)
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.plot([NYQUIST / 1e9], [-at], "o", color="tab:red")
    axes.annotate("%.2f dB at 12.5 GHz" % at, (NYQUIST / 1e9, -at), textcoords="offset points", xytext=(6, 8))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_xlim(0, 25)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    for path in paths:
        figure.savefig(path)
    plt.close(figure)


def main():
    # channel_fit imports this module, so its target curve is imported here
    from tunvik import channel_fit

    header, netlist, folder = spice.environment()
    capacitance = driver_capacitance(os.environ.get("SIGNOFF_CORNER"))
    unit_current = UNIT_CURRENT / spice.parameter("rfac")

    # Loss between 50 ohm ports
    spice.run(ac_deck(header, netlist), folder, "ac", outputs=["s21.txt"])
    frequency, transfer = _complex_table(folder / "s21.txt")
    spice.figure("loss_db", loss_at(frequency, transfer, NYQUIST))
    spice.figure("dc_loss_db", loss_at(frequency, transfer, 0.0))

    # Fit against the trace's loss between the same pads
    target = channel_fit.target_loss_db(frequency, spice.parameter("cfac"))
    for label, at in FIT_ERROR_AT.items():
        spice.figure("fit_error_db_%s" % label, fit_error_db(frequency, transfer, target, at))
    error, where = worst_fit_error(frequency, transfer, target, 0.0, NYQUIST)
    spice.figure("fit_error_db_worst", error)
    spice.figure("fit_error_worst_ghz", where / 1e9)

    # DC current into the ground pin
    spice.run(dc_deck(header, netlist), folder, "dc", outputs=["dc.txt"])
    point = read_dc_point(folder / "dc.txt", ("ground", "outp", "outn"))
    spice.figure("dc_ground_current_ua", 1e6 * abs(point["ground"]))
    spice.figure("dc_series_ohm", series_resistance(2 * DC_DRIVE, point["outp"] - point["outn"]))

    # Transient pulse against the inverse FFT of S21
    spice.run(transient_deck(header, netlist), folder, "pulse", stop=TRANSIENT_STOP, outputs=["pulse.txt"])
    data = spice.read_table(folder / "pulse.txt")
    times, values = source_points(1.0)
    source = pwl_spectrum(times, values, frequency)
    reference_time, reference = pulse_from_s21(frequency, transfer, source, TRANSIENT_STEP)
    spice.figure("pulse_error_pct", pulse_error_pct(data[:, 0], data[:, 1], reference_time, reference))
    spice.figure("pulse_peak_mv", 1e3 * np.max(data[:, 1]))

    # Zero-forcing codes for the current-mode driver, sampled at the pulse's peak
    spice.run(driver_deck(header, netlist, capacitance), folder, "driver", outputs=["driver.txt"])
    driver_frequency, impedance = _complex_table(folder / "driver.txt")
    if not np.array_equal(driver_frequency, frequency):
        raise MeasurementError("the two AC runs have different grids")
    time, pulse = inverse_fft(frequency, impedance * source, TRANSIENT_STEP)
    _, cursors = sample_cursors(time, pulse)
    pre, main, post = zero_forcing(cursors)
    spice.figure("cursor_main_mv_per_ma", cursors[0])
    spice.figure("cursor_pre_ratio", cursors[-1] / cursors[0])
    spice.figure("cursor_post_ratio", cursors[1] / cursors[0])
    spice.figure("zf_pre", pre)
    spice.figure("zf_main", main)
    spice.figure("zf_post", post)
    spice.figure("zf_spare", clamp_spare(pre, main, post))

    # Peak-distortion eye with the codes rounded and clamped as the logic's are
    _, far = sample_cursors(time, pulse, before=EYE_BEFORE, after=EYE_AFTER)
    codes = zf.codes(tap_responses(far))
    spice.figure("driver_capacitance_ff", 1e15 * capacitance)
    spice.figure("eye_code_pre", codes.pre)
    spice.figure("eye_code_main", codes.main)
    spice.figure("eye_code_post", codes.post)
    spice.figure("pd_eye_mv", 1e3 * peak_distortion_eye(far, codes.pre, codes.main, codes.post, unit_current))
    spice.figure("cursor_tail_ratio", tail_ratio(far))

    paths = [folder / "channel_loss.png"]
    if os.environ.get("TUNVIK_PLOT_DIR"):
        paths.append(Path(os.environ["TUNVIK_PLOT_DIR"]) / "channel_loss.png")
    plot_loss(frequency, transfer, paths)
