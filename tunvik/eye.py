"""Far-end eye of a simulated NRZ waveform, sampled where a bang-bang receiver would lock.

The bits tell us only which UI is bit 0, as a receiver's PRBS checker would find it. The
phase inside the UI comes from the waveform alone, and the eye's height, widths and errors
are all read at that phase.
"""

from dataclasses import dataclass

import numpy as np

# Points a UI of the correlation grid and of the phase grid
OVERSAMPLE = 32
PHASES = 256

# Lowest normalised correlation with the sent NRZ that counts as aligned
MIN_CORRELATION = 0.5

MIN_BITS = 16

# Receiver sensitivity about a 0 V threshold, half the specification's 30 mV height
SENSITIVITY = 0.015

# Below this the crossings' circular mean has no direction and the detector no lock point
MIN_RESULTANT = 1e-6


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
    """The eye at the blind sampling phase.

    Phases count in UI from alignment.origin, the far-end start of bit 0's UI,
    shifted by whole UIs so that the sampling phase lies in [0, 1). The height
    is the lowest one less the highest zero at the sampling phase. The width is
    the span of phases around it at which every one is at least sensitivity
    above 0 V and every zero at least sensitivity below, and width_zero the span
    around it where the height stays above zero. The best phase and its height
    are kept only for comparison, since a receiver cannot find them.
    """

    alignment: Alignment
    phases: np.ndarray
    lowest_ones: np.ndarray
    highest_zeros: np.ndarray
    sampling_phase: float
    crossing_phase: float
    crossings: int
    height: float
    width: float
    opening: tuple
    width_zero: float
    opening_zero: tuple
    sensitivity: float
    best_phase: float
    height_best: float
    bit_errors: int
    bits_compared: int

    @property
    def heights(self):
        return self.lowest_ones - self.highest_zeros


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


def zero_crossings(time, voltage):
    """Times where the waveform passes 0 V, by linear interpolation, and whether it rises there."""
    negative = voltage < 0
    steps = np.flatnonzero(negative[:-1] != negative[1:])
    share = voltage[steps] / (voltage[steps] - voltage[steps + 1])
    return time[steps] + (time[steps + 1] - time[steps]) * share, negative[steps]


def lock_phase(crossing_phases):
    """Median of the crossing phases, the edge sampler's lock point, on a circle of one UI.

    Returns the crossing phase in [0, 1). We unwrap the phases about their circular
    mean first, so that crossings on both sides of a UI boundary stay one cluster.
    """
    phases = np.asarray(crossing_phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise EyeError("no zero crossings to lock to")
    if not np.all(np.isfinite(phases)):
        raise EyeError("a crossing phase is not finite")
    resultant = np.mean(np.exp(2j * np.pi * phases))
    if abs(resultant) < MIN_RESULTANT:
        raise EyeError("the crossings spread evenly over the UI, so there is no lock point")
    centre = np.angle(resultant) / (2 * np.pi)
    unwrapped = centre + (phases - centre + 0.5) % 1.0 - 0.5
    return float(np.median(unwrapped) % 1.0)


def open_span(phases, margins, index, inclusive):
    """The phases either side of phases[index] where the margin passes zero, or None if it is closed there."""
    open_ = margins >= 0 if inclusive else margins > 0
    if not open_[index]:
        return None
    left = index
    while left > 0 and open_[left - 1]:
        left -= 1
    right = index
    while right < phases.size - 1 and open_[right + 1]:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise EyeError("the eye is open to the edge of the phase grid")
    return crossing(phases, margins, left - 1, left), crossing(phases, margins, right, right + 1)


def crossing(phases, margins, first, second):
    """Phase where the margin passes zero between two neighbouring points."""
    low, high = margins[first], margins[second]
    return phases[first] + (phases[second] - phases[first]) * low / (low - high)


def measure(time, voltage, ui, bits, skip=0, launch=0.0, sensitivity=SENSITIVITY):
    """Eye at the phase where a bang-bang (Alexander) receiver locks, with its errors and widths.

    We take the phase from the waveform's zero crossings rather than from the
    main pulse's peak, so that the transistor lane, the link model and the AMI
    run all get it the same way, from nothing but their far-end waveforms. An
    Alexander detector's edge sampler settles where as many crossings fall
    before it as after, the median crossing, and its data sampler half a UI
    later. Bit 0's UI comes from the correlation with the sent bits, and of the
    two candidate instants within a UI of its middle the one with fewer errors
    is taken, as a PRBS checker locks. Errors are decided by sign at 0 V.
    """
    time, voltage = waveform(time, voltage)
    compared = sent(bits, skip)
    if not sensitivity >= 0:
        raise EyeError("sensitivity %r" % sensitivity)
    found = align(time, voltage, ui, bits, skip, launch)
    start = found.origin + skip * ui
    count = compared.size
    ones = compared == 1

    # Crossings of the compared bits
    moments, _ = zero_crossings(time, voltage)
    moments = moments[(moments >= start) & (moments < start + count * ui)]
    crossing_phase = lock_phase((moments - start) / ui)
    sampling = (crossing_phase + 0.5) % 1.0

    # Bit 0 as the PRBS checker finds it
    indices = np.arange(count)
    candidates = [sampling + shift for shift in (-1, 0, 1) if -0.5 < sampling + shift < 1.5]
    errors = []
    for phase in candidates:
        decisions = np.interp(start + ui * (indices + phase), time, voltage) > 0
        errors.append(int(np.sum(decisions != ones)))
    pick = min(range(len(candidates)), key=lambda index: (errors[index], abs(candidates[index] - 0.5)))
    shift = int(np.floor(candidates[pick]))
    start += shift * ui
    if start - ui < time[0] or start + (count + 1) * ui > time[-1]:
        raise EyeError("the waveform does not cover one UI either side of the compared bits")

    # Margins over three UI, the sampling phase among them
    grid = np.arange(-PHASES, 2 * PHASES) / PHASES
    index = int(np.searchsorted(grid, sampling))
    phases = np.insert(grid, index, sampling)
    samples = np.interp(start + ui * (indices[None, :] + phases[:, None]), time, voltage)
    lowest_ones = samples[:, ones].min(axis=1)
    highest_zeros = samples[:, ~ones].max(axis=1)
    heights = lowest_ones - highest_zeros
    margins = np.minimum(lowest_ones - sensitivity, -sensitivity - highest_zeros)

    # Widths about the sampling phase
    opening = open_span(phases, margins, index, inclusive=True) or (sampling, sampling)
    opening_zero = open_span(phases, heights, index, inclusive=False) or (sampling, sampling)
    best = int(np.argmax(heights))

    found = alignment(found.origin + shift * ui, launch, ui, found.correlation)
    return Eye(
        alignment=found,
        phases=phases,
        lowest_ones=lowest_ones,
        highest_zeros=highest_zeros,
        sampling_phase=float(sampling),
        crossing_phase=float(sampling - 0.5),
        crossings=int(moments.size),
        height=float(heights[index]),
        width=float(opening[1] - opening[0]),
        opening=(float(opening[0]), float(opening[1])),
        width_zero=float(opening_zero[1] - opening_zero[0]),
        opening_zero=(float(opening_zero[0]), float(opening_zero[1])),
        sensitivity=float(sensitivity),
        best_phase=float(phases[best]),
        height_best=float(heights[best]),
        bit_errors=int(np.sum((samples[index] > 0) != ones)),
        bits_compared=int(count),
    )
