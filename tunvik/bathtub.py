"""Statistical bathtub of the far-end eye from the block deck's tap pulses at fixed codes.

The bit error rate at each sampling phase comes from the whole distribution of inter-symbol
interference, with Gaussian noise at the far end and Gaussian random jitter of the sampling phase.
It is an estimate. The noise and jitter are assumptions of the far end, not measurements of ours.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import special

from tunvik import model, pulses, spice, zf
from tunvik.spice import SimulationError

# Far end assumed for the datasheet
NOISE_MV = 1.0
JITTER_PS = 0.5

# Phases a UI and the span each side of the peak, the ISI histogram's bin, and the rate the width is quoted at
PHASES = 200
SPAN_UI = 0.75
BIN_MV = 0.02
TARGET_BER = 1e-12
FLOOR_BER = 1e-30


class BathtubError(ValueError):
    pass


@dataclass
class Bathtub:
    phases: np.ndarray
    rates: np.ndarray
    noise_mv: float
    jitter_ps: float

    @property
    def best(self):
        """Index of the lowest rate, the middle one where several share it."""
        lowest = np.flatnonzero(self.rates == self.rates.min())
        return int(lowest[lowest.size // 2])

    def width(self, target=TARGET_BER):
        """Span of phases in UI around the best one where the rate stays at or below ``target``."""
        best = self.best
        if not self.rates[best] <= target:
            return 0.0
        left = best
        while left > 0 and self.rates[left - 1] <= target:
            left -= 1
        right = best
        while right < self.rates.size - 1 and self.rates[right + 1] <= target:
            right += 1
        if left == 0 or right == self.rates.size - 1:
            raise BathtubError("the bathtub is open to the edge of its phase grid")
        return float(crossing(self.phases, self.rates, right, right + 1, target)
                     - crossing(self.phases, self.rates, left - 1, left, target))

    @property
    def best_phase(self):
        return float(self.phases[self.best])


def crossing(phases, rates, first, second, target):
    """Phase between two neighbouring points where the rate passes ``target``, on its logarithm."""
    low, high = (math.log10(max(rates[index], FLOOR_BER)) for index in (first, second))
    share = (math.log10(target) - low) / (high - low)
    return phases[first] + (phases[second] - phases[first]) * share


def tail(values):
    """Q(x), the Gaussian tail beyond x standard deviations."""
    return 0.5 * special.erfc(np.asarray(values, dtype=float) / math.sqrt(2.0))


def isi_histogram(cursors, bin_mv=BIN_MV):
    """Distribution of the summed interference, each cursor carried by an equiprobable +1 or -1 symbol.

    Returns the bins' centres in mV and their probabilities.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)):
        raise BathtubError("the interference cursors must be a finite vector")
    reach = float(np.sum(np.abs(cursors)))
    count = int(math.ceil(reach / bin_mv))
    probability = np.zeros(2 * count + 1)
    probability[count] = 1.0
    for cursor in cursors:
        shift = int(round(cursor / bin_mv))
        if shift == 0:
            continue
        moved = np.zeros_like(probability)
        if shift > 0:
            moved[shift:] += 0.5 * probability[:-shift]
            moved[:-shift] += 0.5 * probability[shift:]
        else:
            moved[:shift] += 0.5 * probability[-shift:]
            moved[-shift:] += 0.5 * probability[:shift]
        probability = moved
    return bin_mv * np.arange(-count, count + 1), probability


def error_rate(main_mv, interference_mv, noise_mv):
    """Rate for one phase: a symbol of +1 whose sample, main plus interference plus noise, falls below 0.

    By symmetry a -1 errs as often, so this is the rate of both.
    """
    if not noise_mv > 0:
        raise BathtubError("the noise %r mV is not positive" % (noise_mv,))
    levels, probability = isi_histogram(interference_mv)
    return float(np.sum(probability * tail((main_mv + levels) / noise_mv)))


def bathtub(time, shape, peak, unit_interval, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, first=-2, last=pulses.LAST_CURSOR):
    """Rates over SPAN_UI each side of ``peak`` for an equalised pulse ``shape`` in volts.

    ``shape`` is the far-end response to one symbol of +1 against -1 (half a lone one's pulse), so the
    sample of bit k is the sum over m of s_m shape(t + (k - m) UI).
    """
    time = np.asarray(time, dtype=float)
    shape = np.asarray(shape, dtype=float)
    if time.ndim != 1 or time.shape != shape.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BathtubError("the pulse needs a rising time grid of its own length")
    if not np.all(np.isfinite(shape)):
        raise BathtubError("the pulse holds values that are not finite")
    if not unit_interval > 0 or jitter_ps < 0:
        raise BathtubError("the unit interval must be positive and the jitter not negative")
    reach = int(round(SPAN_UI * PHASES))
    phases = np.arange(-reach, reach + 1) / PHASES
    cursors = np.arange(first, last + 1)
    if peak + (phases[0] + first) * unit_interval < time[0] or peak + (phases[-1] + last) * unit_interval > time[-1]:
        raise BathtubError("cursors %d to %d lie outside the pulse" % (first, last))
    rates = np.empty(phases.size)
    for index, phase in enumerate(phases):
        samples = 1e3 * np.interp(peak + (phase + cursors) * unit_interval, time, shape)
        rates[index] = error_rate(samples[cursors == 0][0], samples[cursors != 0], noise_mv)

    # Random jitter moves the phase
    if jitter_ps > 0:
        sigma = jitter_ps * 1e-12 / unit_interval
        offsets = np.arange(-int(math.ceil(6 * sigma * PHASES)), int(math.ceil(6 * sigma * PHASES)) + 1)
        weights = np.exp(-0.5 * (offsets / PHASES / sigma) ** 2)
        weights /= weights.sum()
        padded = np.concatenate([np.full(offsets.size, rates[0]), rates, np.full(offsets.size, rates[-1])])
        rates = np.convolve(padded, weights[::-1], mode="same")[offsets.size:-offsets.size]
    return Bathtub(phases, np.clip(rates, FLOOR_BER, 0.5), noise_mv, jitter_ps)


def equalised(found, codes):
    """Response to one symbol at the given codes, from a Pulses of volts a unit for a lone one."""
    codes = model.checked_codes(codes[:3])
    shape = np.zeros_like(found.time)
    for tap, code in zip(zf.TAPS, codes):
        shape += code * np.asarray(found.waves[tap], dtype=float) / model.LONE_ONE
    return shape


def load_pulses(folder):
    """The three tap pulses of a model or lane run, from the driver tables of its pulse runs."""
    return pulses.load(folder)


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for label, curve in curves:
        axes.semilogy(curve.phases, curve.rates, label=label)
    axes.axhline(TARGET_BER, color="grey", linewidth=0.6, linestyle=":")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase from the pulse peak (UI)")
    axes.set_ylabel("bit error rate (estimate)")
    first = curves[0][1]
    axes.set_title("Model bathtub, %.1f mV rms noise, %.1f ps rms jitter" % (first.noise_mv, first.jitter_ps),
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bathtub from the pulse runs of model or lane benches")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER:PRE,MAIN,POST, FOLDER holding pulse_pre, pulse_main and pulse_post")
    parser.add_argument("--noise-mv", type=float, default=NOISE_MV)
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS)
    parser.add_argument("--plot", help="PNG to write")
    arguments = parser.parse_args(argv)

    curves = []
    for text in arguments.runs:
        try:
            label, rest = text.split("=", 1)
            folder, codes = rest.rsplit(":", 1)
            pre, main, post = (int(value) for value in codes.split(","))
        except ValueError:
            parser.error("a run is LABEL=FOLDER:PRE,MAIN,POST, not %r" % text)
        found = load_pulses(folder)
        null = zf.UNITS - pre - main - post
        curve = bathtub(found.time, equalised(found, (pre, main, post, null)), found.peak, found.unit_interval,
                        arguments.noise_mv, arguments.jitter_ps)
        print("%s: best phase %+.3f UI, rate there %.2g, width %.3f UI at %.0e"
              % (label, curve.best_phase, curve.rates.min(), curve.width(), TARGET_BER))
        curves.append((label, curve))
    if arguments.plot:
        plot(curves, arguments.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BathtubError, SimulationError, model.ModelError) as error:
        print("bathtub failed: %s" % error, file=sys.stderr)
        sys.exit(1)
