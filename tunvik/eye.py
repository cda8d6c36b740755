"""Far-end eye of a simulated NRZ waveform, measured against the bits sent."""

from dataclasses import dataclass

import numpy as np

# Points a UI of the correlation grid and of the phase grid
OVERSAMPLE = 32
PHASES = 256

# Lowest normalised correlation with the sent NRZ that counts as aligned
MIN_CORRELATION = 0.5

MIN_BITS = 16


class EyeError(ValueError):
    pass


@dataclass
class Alignment:
    origin: float
    latency: float
    whole: int
    fraction: float
    correlation: float


@dataclass
class Eye:
    alignment: Alignment
    phases: np.ndarray
    heights: np.ndarray
    best_phase: float
    height: float
    width: float
    opening: tuple
    bit_errors: int
    bits_compared: int


def waveform(time, voltage):
    """Time and voltage as float arrays, or EyeError if either is unusable."""
    if time is None or voltage is None:
        raise EyeError("no waveform")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
        raise EyeError("time and voltage must be vectors of one length (%s, %s)" % (time.shape, voltage.shape))
    if time.size < 2:
        raise EyeError("the waveform has %d points" % time.size)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("the waveform holds NaN or infinite points")
    if not np.all(np.diff(time) > 0):
        raise EyeError("time does not increase monotonically")
    return time, voltage


def sent(bits, skip):
    """The bits to compare, bits[skip:], as an integer array."""
    if bits is None:
        raise EyeError("no bits")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a vector of 0 and 1")
    if not 0 <= skip < bits.size:
        raise EyeError("cannot skip %r of %d bits" % (skip, bits.size))
    compared = bits[skip:].astype(int)
    if compared.size < MIN_BITS:
        raise EyeError("only %d bits to compare" % compared.size)
    if compared.min() == compared.max():
        raise EyeError("the compared bits hold only %d" % compared[0])
    return compared


def align(time, voltage, ui, bits, skip=0, launch=0.0):
    """Bit alignment by correlation of the waveform with the sent NRZ.

    The origin is the far-end start of bit 0's UI, where the sent NRZ best
    matches the waveform, and the latency counts from ``launch``. The search
    keeps one UI of waveform before the first compared bit and two after the
    last, which the eye's phase grid needs.
    """
    time, voltage = waveform(time, voltage)
    compared = sent(bits, skip)
    if not ui > 0:
        raise EyeError("unit interval %r" % ui)

    # Uniform grid and reference
    step = ui / OVERSAMPLE
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1)
    samples = np.interp(grid, time, voltage)
    reference = np.repeat(2.0 * compared - 1.0, OVERSAMPLE)
    reference -= reference.mean()
    span = reference.size

    first = OVERSAMPLE
    last = grid.size - span - 2 * OVERSAMPLE
    if last < first:
        raise EyeError("waveform of %.4g s is too short for %d bits" % (time[-1] - time[0], compared.size))

    # Pearson correlation at every lag
    products = np.correlate(samples, reference, mode="valid")
    totals = np.concatenate(([0.0], np.cumsum(samples)))
    squares = np.concatenate(([0.0], np.cumsum(samples ** 2)))
    window = totals[span:] - totals[:-span]
    spread = squares[span:] - squares[:-span] - window ** 2 / span
    spread = np.sqrt(np.maximum(spread, 0.0)) * np.sqrt(np.sum(reference ** 2))
    with np.errstate(divide="ignore", invalid="ignore"):
        correlation = np.where(spread > 0, products / spread, 0.0)
    lags = np.arange(first, last + 1)
    best = lags[np.argmax(correlation[lags])]
    peak = float(correlation[best])
    if peak < MIN_CORRELATION:
        raise EyeError("cannot align the bits: best correlation %.3f" % peak)
    return alignment(grid[best] - skip * ui, launch, ui, peak)


def alignment(origin, launch, ui, correlation):
    latency = origin - launch
    whole = int(np.floor(latency / ui + 1e-9))
    return Alignment(origin, latency, whole, latency / ui - whole, correlation)


def measure(time, voltage, ui, bits, skip=0, launch=0.0):
    """Eye height, width, best phase and bit errors at the far end.

    At each phase of a fine grid the height is the lowest sample of the sent
    ones less the highest sample of the sent zeros. The best phase has the
    largest height, the width is the span of phases around it where the
    height stays above zero, and the bits are decided by sign at the best
    phase. Phases count in UI from the start of each bit's UI.
    """
    time, voltage = waveform(time, voltage)
    compared = sent(bits, skip)
    found = align(time, voltage, ui, bits, skip, launch)
    start = found.origin + skip * ui

    # Heights over three UI around the aligned bits
    phases = np.arange(-PHASES, 2 * PHASES) / PHASES
    moments = start + ui * (np.arange(compared.size)[None, :] + phases[:, None])
    samples = np.interp(moments, time, voltage)
    ones = compared == 1
    heights = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(heights))

    # Open span around the best phase
    if heights[best] > 0:
        left = best
        while left > 0 and heights[left - 1] > 0:
            left -= 1
        right = best
        while right < phases.size - 1 and heights[right + 1] > 0:
            right += 1
        if left == 0 or right == phases.size - 1:
            raise EyeError("the eye is open to the edge of the phase grid")
        opening = (crossing(phases, heights, left - 1, left), crossing(phases, heights, right, right + 1))
    else:
        opening = (phases[best], phases[best])

    # Best phase into the first UI
    shift = int(np.floor(phases[best]))
    found = alignment(found.origin + shift * ui, launch, ui, found.correlation)
    decisions = (samples[best] > 0).astype(int)
    return Eye(
        alignment=found,
        phases=phases - shift,
        heights=heights,
        best_phase=float(phases[best] - shift),
        height=float(heights[best]),
        width=float(opening[1] - opening[0]),
        opening=(float(opening[0] - shift), float(opening[1] - shift)),
        bit_errors=int(np.sum(decisions != compared)),
        bits_compared=int(compared.size),
    )


def crossing(phases, heights, below, above):
    """Phase where the height crosses zero between two neighbouring points."""
    low, high = heights[below], heights[above]
    return phases[below] + (phases[above] - phases[below]) * low / (low - high)
