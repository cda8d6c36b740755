import numpy as np
import pytest

from tunvik.eye import EyeError, align, lock_phase, measure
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
    return ramps(bits, delay, edge / 2, edge / 2, high, low)


def ramps(bits, delay, before, after, high=0.1, low=-0.1):
    """NRZ whose edges leave the old level ``before`` UI ahead of the boundary and reach the new one
    ``after`` UI behind it, passing the mid level at the boundary itself."""
    time = np.arange(0.0, (len(bits) + 4) * UI + delay, STEP)
    middle = (high + low) / 2
    corners = [0.0]
    levels = [high if bits[0] else low]
    for index, bit in enumerate(bits):
        level = high if bit else low
        if level == levels[-1]:
            continue
        boundary = delay + index * UI
        corners += [boundary - before * UI, boundary, boundary + after * UI]
        levels += [levels[-1], middle, level]
    return time, np.interp(time, corners, levels)


def at(eye, phase):
    """Absolute time of a phase of the eye."""
    return eye.alignment.origin + phase * UI


# Blind sampling phase

def test_lock_phase_is_the_median_crossing():
    # Unequal clusters in both orders: the larger one holds the median
    assert lock_phase([0.1] * 40 + [0.3] * 20) == pytest.approx(0.1)
    assert lock_phase([0.1] * 20 + [0.3] * 40) == pytest.approx(0.3)
    # A cluster split by the UI boundary stays one cluster
    assert lock_phase([0.96] * 30 + [0.02] * 31) == pytest.approx(0.02)
    assert lock_phase([0.96] * 31 + [0.02] * 30) == pytest.approx(0.96)
    assert lock_phase([1.96, -1.04, 3.02]) == pytest.approx(0.96)


def test_lock_phase_refuses_no_crossings_or_no_direction():
    with pytest.raises(EyeError):
        lock_phase([])
    with pytest.raises(EyeError):
        lock_phase([0.1, np.nan, 0.2])
    with pytest.raises(EyeError):
        lock_phase([0.0, 0.25, 0.5, 0.75])


def test_trapezoid_samples_half_a_ui_after_its_crossings():
    # Edges of 0.8 UI through 0 V at each boundary: a one reaches +15 mV 0.12 UI after its boundary
    bits = bits_sent()
    delay = 300e-12
    time, voltage = nrz(with_flush(bits), delay, edge=0.8, high=0.05, low=-0.05)
    eye = measure(time, voltage, UI, bits, skip=32)
    assert (at(eye, eye.sampling_phase) - delay) / UI % 1 == pytest.approx(0.5, abs=1e-3)
    assert 0 <= eye.sampling_phase < 1
    assert eye.crossing_phase == pytest.approx(eye.sampling_phase - 0.5, abs=1e-9)
    assert eye.height == pytest.approx(0.1, abs=1e-6)
    assert eye.width == pytest.approx(0.76, abs=1e-3)
    assert eye.width_zero == pytest.approx(1.0, abs=1e-3)
    left = (at(eye, eye.opening[0]) - delay) / UI
    assert left - np.floor(left) == pytest.approx(0.12, abs=1e-3)
    assert eye.bit_errors == 0 and eye.bits_compared == 127


@pytest.mark.parametrize("before, after", [(0.05, 0.6), (0.6, 0.05)])
def test_asymmetric_edges_keep_the_crossing_phase(before, after):
    # Every edge crosses 0 V at its boundary, so the receiver samples at 0.5 UI, not where the eye is tallest
    bits = bits_sent()
    delay = 300e-12
    time, voltage = ramps(with_flush(bits), delay, before, after, high=0.05, low=-0.05)
    eye = measure(time, voltage, UI, bits, skip=32)
    phase = (at(eye, eye.sampling_phase) - delay) / UI
    assert phase % 1 == pytest.approx(0.5, abs=1e-3)
    assert eye.height == pytest.approx(0.1 * min(0.5 / after, 1.0, 0.5 / before), abs=1e-5)
    assert eye.height_best == pytest.approx(0.1, abs=1e-6)
    best = (at(eye, eye.best_phase) - delay) / UI % 1
    assert after - 1e-3 <= best <= 1 - before + 1e-3

    # A one is 15 mV up 0.3 of its edge after the boundary and until 0.3 of the next edge before
    left = (at(eye, eye.opening[0]) - delay) / UI
    right = (at(eye, eye.opening[1]) - delay) / UI
    assert left - np.floor(phase) == pytest.approx(0.3 * after, abs=1e-3)
    assert right - np.floor(phase) == pytest.approx(1 - 0.3 * before, abs=1e-3)
    assert eye.width == pytest.approx(1 - 0.3 * (before + after), abs=1e-3)
    assert eye.width_zero == pytest.approx(1.0, abs=1e-3)
    assert eye.bit_errors == 0


@pytest.mark.parametrize("high, low", [(0.05, -0.02), (0.02, -0.05)])
def test_offset_eye_is_judged_against_zero_volts(high, low):
    # 70 mV of eye 15 mV off centre: the narrow side sets the width, 4.6/7 UI, where a
    # 30 mV height about its own middle would give 5.8/7 UI
    bits = bits_sent()
    delay = 200e-12
    time, voltage = nrz(with_flush(bits), delay, edge=0.4, high=high, low=low)
    eye = measure(time, voltage, UI, bits, skip=32)
    phase = (at(eye, eye.sampling_phase) - delay) / UI % 1
    assert abs(phase - 0.5) <= 0.6 / 7 + 1e-3
    assert eye.height == pytest.approx(0.07, abs=1e-6)
    assert eye.width == pytest.approx(4.6 / 7, abs=1e-3)
    assert eye.width_zero == pytest.approx(1.0, abs=1e-3)
    heights = eye.heights
    tall = eye.phases[heights >= 0.03]
    assert tall.max() - tall.min() == pytest.approx(5.8 / 7, abs=2 / 256)


def test_eye_under_the_sensitivity_has_no_width():
    # 24 mV open about 0 V: open at zero height, shut at +-15 mV
    bits = bits_sent()
    time, voltage = nrz(with_flush(bits), 150e-12, high=0.012, low=-0.012)
    eye = measure(time, voltage, UI, bits, skip=32)
    assert eye.height == pytest.approx(0.024, abs=1e-6)
    assert eye.width == 0 and eye.opening[0] == eye.opening[1] == eye.sampling_phase
    assert eye.width_zero == pytest.approx(1.0, abs=1e-3)
    assert eye.bit_errors == 0
    assert measure(time, voltage, UI, bits, skip=32, sensitivity=0.01).width == pytest.approx(
        1 - 0.2 * 0.01 / 0.012, abs=1e-3)


def test_skewed_pulse_known_eye():
    # Peak distortion: height 0.2 (2.4 p - 0.6) up to 0.5 UI, 0.2 (1 - 0.8 p) to 1 UI, 0.2 (2.2 - 2 p)
    # beyond, so 120 mV at best, open from 0.25 to 1.1 UI and 30 mV from 0.3125 to 1.025 UI. The
    # edges cross 0 V 0.1 UI into a bit after a lone bit and 0.25 UI after a longer run, so the lock
    # samples at 0.6 or 0.75 UI, whichever cluster holds the median.
    bits = bits_sent()
    delay = 300e-12
    time, voltage = superpose(with_flush(bits), skewed, 3.0, delay)
    eye = measure(time, voltage, UI, bits, skip=32)
    phase = (at(eye, eye.sampling_phase) - delay) / UI
    assert min(abs(phase - 0.6), abs(phase - 0.75)) < 1e-3
    assert eye.height == pytest.approx(0.2 * (1 - 0.8 * phase), abs=1e-4)
    assert eye.width == pytest.approx(0.7125, abs=1e-3)
    assert (at(eye, eye.opening[0]) - delay) / UI == pytest.approx(0.3125, abs=1e-3)
    assert (at(eye, eye.opening[1]) - delay) / UI == pytest.approx(1.025, abs=1e-3)
    assert eye.width_zero == pytest.approx(0.85, abs=1e-3)
    assert (at(eye, eye.opening_zero[0]) - delay) / UI == pytest.approx(0.25, abs=1e-3)
    assert (at(eye, eye.opening_zero[1]) - delay) / UI == pytest.approx(1.1, abs=1e-3)
    assert (at(eye, eye.best_phase) - delay) / UI == pytest.approx(0.5, abs=1 / 128)
    assert eye.height_best == pytest.approx(0.12, rel=0.02)
    assert eye.bit_errors == 0 and eye.bits_compared == 127
    assert 0 <= eye.sampling_phase < 1


def test_mirrored_pulse_moves_the_long_side():
    # Time-reversed pulse: best at 2.5 UI, open from 1.9 to 2.75 UI, 30 mV from 1.975 to 2.6875 UI
    bits = bits_sent()
    delay = 300e-12
    time, voltage = superpose(with_flush(bits), mirrored, 3.0, delay)
    eye = measure(time, voltage, UI, bits, skip=32)
    assert (at(eye, eye.opening[0]) - delay) / UI == pytest.approx(1.975, abs=1e-3)
    assert (at(eye, eye.opening[1]) - delay) / UI == pytest.approx(2.6875, abs=1e-3)
    assert (at(eye, eye.opening_zero[0]) - delay) / UI == pytest.approx(1.9, abs=1e-3)
    assert (at(eye, eye.opening_zero[1]) - delay) / UI == pytest.approx(2.75, abs=1e-3)
    assert (at(eye, eye.best_phase) - delay) / UI == pytest.approx(2.5, abs=1 / 128)
    assert eye.height_best == pytest.approx(0.12, rel=0.02)
    phase = 3.0 - (at(eye, eye.sampling_phase) - delay) / UI
    assert 0.3125 < phase < 1.025
    height = 0.2 * (2.4 * phase - 0.6) if phase < 0.5 else 0.2 * (1 - 0.8 * phase) if phase < 1 else 0.2 * (2.2 - 2 * phase)
    assert eye.height == pytest.approx(height, abs=1e-4)


def test_known_latency():
    bits = bits_sent()
    launch = 100e-12
    time, voltage = nrz(with_flush(bits), launch + 13.25 * UI)
    found = align(time, voltage, UI, bits, skip=32, launch=launch)
    assert found.whole == 13
    assert found.fraction == pytest.approx(0.25, abs=1 / 32)
    eye = measure(time, voltage, UI, bits, skip=32, launch=launch)
    assert eye.alignment.whole == 13
    assert at(eye, eye.sampling_phase) == pytest.approx(launch + 13.75 * UI, abs=1e-3 * UI)
    assert eye.height == pytest.approx(0.2, rel=1e-6)
    assert eye.width == pytest.approx(1 - 0.2 * 0.015 / 0.1, abs=1e-3)
    assert eye.width_zero == pytest.approx(1.0, abs=1e-3)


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
    sample = int(np.argmin(np.abs(eye.phases - eye.sampling_phase)))
    assert eye.lowest_ones[sample] == pytest.approx(0.1 - low_one, abs=1e-9)
    assert eye.highest_zeros[sample] == pytest.approx(-0.1 + high_zero, abs=1e-9)
    assert eye.bit_errors == 0


def test_flipped_bits_are_counted():
    bits = bits_sent()
    received = bits.copy()
    for index in (40, 77, 140):
        received[index] ^= 1
    time, voltage = nrz(with_flush(received), 150e-12)
    eye = measure(time, voltage, UI, bits, skip=32)
    assert eye.bit_errors == 3
    assert eye.height <= 0 and eye.width == 0 and eye.width_zero == 0
    assert eye.bits_compared == 127

    # The phase comes from the waveform, so the bits that arrived sample it at the same instant
    clean = measure(time, voltage, UI, received, skip=32)
    assert clean.bit_errors == 0
    assert at(clean, clean.sampling_phase) == pytest.approx(at(eye, eye.sampling_phase), abs=1e-6 * UI)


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
    with pytest.raises(EyeError):
        measure(time, voltage, UI, bits, skip=32, sensitivity=-0.015)
    with pytest.raises(EyeError):
        measure(time, voltage, UI, bits, skip=32, sensitivity=np.nan)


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


def test_waveform_that_never_crosses_zero_raises():
    # It aligns, since the correlation ignores the mean, but a receiver has no edge to lock to
    bits = bits_sent()
    time, voltage = nrz(with_flush(bits), 150e-12)
    with pytest.raises(EyeError, match="crossings"):
        measure(time, voltage + 0.2, UI, bits, skip=32)
