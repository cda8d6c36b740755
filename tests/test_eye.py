import numpy as np
import pytest

from tunvik.eye import EyeError, align, measure
from tunvik.prbs import prbs7

UI = 40e-12
STEP = 0.5e-12


def bits_sent():
    """32 bits of preamble and 127 of PRBS7."""
    return np.concatenate((np.tile([1, 1, 0, 0], 8), prbs7(127)))


def with_flush(bits):
    return np.concatenate((bits, prbs7(8)))


def superpose(bits, pulse, extent, delay, peak=0.1):
    """Sum of +-peak pulses, one a bit; pulse() takes and returns units of UI and peak."""
    time = np.arange(0.0, (len(bits) + extent + 4) * UI + delay, STEP)
    voltage = np.zeros_like(time)
    for index, bit in enumerate(bits):
        position = (time - delay) / UI - index
        inside = (position >= 0) & (position < extent)
        voltage[inside] += (2 * bit - 1) * peak * pulse(position[inside])
    return time, voltage


def skewed(phase):
    """Fast leading edge, slow trailing edge, two post-cursors."""
    return np.interp(phase, [0.0, 0.5, 1.0, 3.0], [0.0, 1.0, 0.4, 0.0])


def mirrored(phase):
    return skewed(3.0 - phase)


def nrz(bits, delay, edge=0.2, high=0.1, low=-0.1):
    """NRZ with linear edges centred on each bit boundary."""
    time = np.arange(0.0, (len(bits) + 4) * UI + delay, STEP)
    corners = [0.0]
    levels = [high if bits[0] else low]
    for index, bit in enumerate(bits):
        level = high if bit else low
        boundary = delay + index * UI
        corners += [boundary - edge * UI / 2, boundary + edge * UI / 2]
        levels += [levels[-1], level]
    return time, np.interp(time, corners, levels)


def test_skewed_pulse_known_eye():
    # Peak-distortion answer: height 1.2 peak at 0.5 UI, open from 0.25 to 1.1 UI
    bits = bits_sent()
    delay = 300e-12
    time, voltage = superpose(with_flush(bits), skewed, 3.0, delay)
    eye = measure(time, voltage, UI, bits, skip=32)
    best = eye.alignment.origin + eye.best_phase * UI
    assert best == pytest.approx(delay + 0.5 * UI, abs=UI / 128)
    assert eye.height == pytest.approx(0.12, rel=0.02)
    assert eye.width == pytest.approx(0.85, abs=1e-6)
    left = eye.alignment.origin + eye.opening[0] * UI
    right = eye.alignment.origin + eye.opening[1] * UI
    assert left == pytest.approx(delay + 0.25 * UI, abs=1e-16)
    assert right == pytest.approx(delay + 1.1 * UI, abs=1e-16)
    assert eye.bit_errors == 0 and eye.bits_compared == 127
    assert 0 <= eye.best_phase < 1


def test_mirrored_pulse_moves_the_long_side():
    # Time-reversed pulse: best at 2.5 UI, open from 1.9 to 2.75 UI
    bits = bits_sent()
    delay = 300e-12
    time, voltage = superpose(with_flush(bits), mirrored, 3.0, delay)
    eye = measure(time, voltage, UI, bits, skip=32)
    left = eye.alignment.origin + eye.opening[0] * UI
    right = eye.alignment.origin + eye.opening[1] * UI
    assert left == pytest.approx(delay + 1.9 * UI, abs=1e-16)
    assert right == pytest.approx(delay + 2.75 * UI, abs=1e-16)
    assert eye.alignment.origin + eye.best_phase * UI == pytest.approx(delay + 2.5 * UI, abs=UI / 128)
    assert eye.height == pytest.approx(0.12, rel=0.02)


def test_known_latency():
    bits = bits_sent()
    launch = 100e-12
    time, voltage = nrz(with_flush(bits), launch + 13.25 * UI)
    found = align(time, voltage, UI, bits, skip=32, launch=launch)
    assert found.whole == 13
    assert found.fraction == pytest.approx(0.25, abs=1 / 32)
    eye = measure(time, voltage, UI, bits, skip=32, launch=launch)
    assert eye.alignment.whole == 13
    assert 0.1 - 1e-3 <= eye.best_phase <= 0.9 + 1e-3
    assert eye.height == pytest.approx(0.2, rel=1e-6)
    assert eye.width == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("low_one, high_zero", [(0.03, 0.01), (0.01, 0.03)])
@pytest.mark.parametrize("early", [True, False])
def test_worst_one_and_worst_zero(low_one, high_zero, early):
    bits = bits_sent()
    delay = 200e-12
    time, voltage = nrz(with_flush(bits), delay)
    ones = [index for index in range(40, 150) if bits[index] == 1]
    zeros = [index for index in range(40, 150) if bits[index] == 0]
    pick_one = ones[0] if early else ones[-1]
    pick_zero = zeros[-1] if early else zeros[0]
    for index, change in ((pick_one, -low_one), (pick_zero, high_zero)):
        inside = (time >= delay + index * UI) & (time < delay + (index + 1) * UI)
        voltage[inside] += change
    eye = measure(time, voltage, UI, bits, skip=32)
    assert eye.height == pytest.approx(0.2 - low_one - high_zero, rel=1e-6)
    assert eye.bit_errors == 0


def test_flipped_bits_are_counted():
    bits = bits_sent()
    received = bits.copy()
    for index in (40, 77, 140):
        received[index] ^= 1
    time, voltage = nrz(with_flush(received), 150e-12)
    eye = measure(time, voltage, UI, bits, skip=32)
    assert eye.bit_errors == 3
    assert eye.height <= 0 and eye.width == 0
    assert eye.bits_compared == 127


def test_skip_sets_bits_compared():
    bits = bits_sent()
    time, voltage = nrz(with_flush(bits), 150e-12)
    assert measure(time, voltage, UI, bits, skip=0).bits_compared == len(bits)


def test_garbled_inputs_raise():
    bits = bits_sent()
    time, voltage = nrz(with_flush(bits), 150e-12)
    with pytest.raises(EyeError):
        measure(None, voltage, UI, bits, skip=32)
    with pytest.raises(EyeError):
        measure([], [], UI, bits, skip=32)
    with pytest.raises(EyeError):
        measure(time, voltage[:-1], UI, bits, skip=32)
    with pytest.raises(EyeError):
        measure(time[::-1], voltage, UI, bits, skip=32)
    jumbled = time.copy()
    jumbled[100], jumbled[101] = jumbled[101], jumbled[100]
    with pytest.raises(EyeError):
        measure(jumbled, voltage, UI, bits, skip=32)
    broken = voltage.copy()
    broken[500] = np.nan
    with pytest.raises(EyeError):
        measure(time, broken, UI, bits, skip=32)
    short = time < 100 * UI
    with pytest.raises(EyeError):
        measure(time[short], voltage[short], UI, bits, skip=32)
    with pytest.raises(EyeError):
        measure(time, voltage, UI, None, skip=32)
    with pytest.raises(EyeError):
        measure(time, voltage, UI, np.full(len(bits), 2), skip=32)
    with pytest.raises(EyeError):
        measure(time, voltage, UI, bits, skip=len(bits))
    with pytest.raises(EyeError):
        measure(time, voltage, UI, np.ones(len(bits), dtype=int), skip=32)
    with pytest.raises(EyeError):
        measure(time, voltage, 0.0, bits, skip=32)


def test_unaligned_waveforms_raise():
    bits = bits_sent()
    time, voltage = nrz(with_flush(bits), 150e-12)
    with pytest.raises(EyeError, match="align"):
        measure(time, -voltage, UI, bits, skip=32)
    noise = np.random.default_rng(7).normal(0.0, 0.1, time.size)
    with pytest.raises(EyeError, match="align"):
        measure(time, noise, UI, bits, skip=32)
    with pytest.raises(EyeError, match="align"):
        measure(time, np.zeros_like(time), UI, bits, skip=32)
