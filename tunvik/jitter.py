"""Deterministic jitter of the near-end waveform, from its zero crossings against the bits sent.

Each transition between two compared bits must cross 0 V once, in its own direction,
within half a UI of its boundary, and no other boundary may cross at all. We fit a UI
grid to the crossings and read the spread, the duty distortion and the even-odd
jitter from their offsets against it. Random jitter is not measured here, since
ngspice's transient devices are silent.
"""

from dataclasses import dataclass

import numpy as np

from tunvik import eye as eyes


class JitterError(ValueError):
    pass


@dataclass
class Jitter:
    """Crossing offsets against the fitted grid, and the figures taken from them.

    Boundary n is the start of bit n, bit 0 being the first bit sent, and the
    grid puts it at grid + n UI. The duty distortion is the rising crossings'
    offset less the falling ones', and even-odd the offset at even boundaries
    less that at odd ones, so a positive figure means rising (even) crossings
    come late. The peak-to-peak spread covers every crossing.
    """

    boundaries: np.ndarray
    rising: np.ndarray
    offsets: np.ndarray
    grid: float
    peak_to_peak: float
    duty_distortion: float
    even_odd: float

    @property
    def crossings(self):
        return int(self.boundaries.size)


def measure(time, voltage, ui, bits, skip=0):
    """Crossings of the transitions between bits[skip:], against a UI grid fitted to them."""
    try:
        time, voltage = eyes.waveform(time, voltage)
        compared = eyes.sent(bits, skip)
        found = eyes.align(time, voltage, ui, bits, skip)
    except eyes.EyeError as error:
        raise JitterError("near end: %s" % error)
    bits = np.asarray(bits).astype(int)
    moments, upward = eyes.zero_crossings(time, voltage)

    # One crossing a transition, none elsewhere
    boundaries, rising, crossings = [], [], []
    for boundary in range(skip + 1, skip + compared.size):
        centre = found.origin + boundary * ui
        near = np.flatnonzero(np.abs(moments - centre) < ui / 2)
        change = bits[boundary] != bits[boundary - 1]
        if not change and near.size:
            raise JitterError("the near end crosses 0 V at boundary %d, between two equal bits" % boundary)
        if not change:
            continue
        if near.size != 1:
            raise JitterError("the near end crosses 0 V %d times at boundary %d" % (near.size, boundary))
        if bool(upward[near[0]]) != bool(bits[boundary]):
            raise JitterError("the near end crosses 0 V the wrong way at boundary %d" % boundary)
        boundaries.append(boundary)
        rising.append(bool(bits[boundary]))
        crossings.append(moments[near[0]])
    boundaries = np.array(boundaries)
    rising = np.array(rising, dtype=bool)
    even = boundaries % 2 == 0
    for name, chosen in (("rising", rising), ("falling", ~rising), ("even", even), ("odd", ~even)):
        if not np.any(chosen):
            raise JitterError("no %s crossings among the compared bits" % name)

    # Grid, duty and even-odd fitted together
    # A PRBS7 window does not put its rising edges on even and odd boundaries equally, so plain
    # differences of means would mix the two: 2 ps of duty distortion read as 0.6 ps of even-odd.
    estimates = np.array(crossings) - boundaries * ui
    model = np.column_stack((np.ones(boundaries.size), np.where(rising, 0.5, -0.5), np.where(even, 0.5, -0.5)))
    if np.linalg.matrix_rank(model) < 3:
        raise JitterError("rising edges fall only on even or only on odd boundaries, so duty and even-odd cannot be told apart")
    (grid, duty, even_odd), *_ = np.linalg.lstsq(model, estimates, rcond=None)
    offsets = estimates - grid
    return Jitter(
        boundaries=boundaries,
        rising=rising,
        offsets=offsets,
        grid=float(grid),
        peak_to_peak=float(offsets.max() - offsets.min()),
        duty_distortion=float(duty),
        even_odd=float(even_odd),
    )
