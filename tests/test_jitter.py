import numpy as np
import pytest

from tunvik.jitter import JitterError, measure
from tunvik.prbs import prbs7

UI = 40e-12
STEP = 0.25e-12
DELAY = 200e-12


def bits_sent():
    """32 bits of preamble, 127 of PRBS7 and a flush."""
    return np.concatenate((np.tile([1, 1, 0, 0], 8), prbs7(127), prbs7(8)))


def planted(bits, duty=0.0, even_odd=0.0, late=None, edge=0.3, high=0.2, low=-0.2):
    """NRZ whose crossings sit duty/2 late when rising and early when falling, even_odd/2 late at even
    boundaries and early at odd ones, and ``late`` = (boundary, seconds) more at one boundary."""
    time = np.arange(0.0, (len(bits) + 4) * UI + DELAY, STEP)
    corners = [0.0]
    levels = [high if bits[0] else low]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shift = duty / 2 * (1 if bits[index] else -1) + even_odd / 2 * (1 if index % 2 == 0 else -1)
        if late is not None and index == late[0]:
            shift += late[1]
        crossing = DELAY + index * UI + shift
        level = high if bits[index] else low
        corners += [crossing - edge * UI / 2, crossing + edge * UI / 2]
        levels += [levels[-1], level]
    return time, np.interp(time, corners, levels)


def test_clean_edges_have_no_jitter():
    bits = bits_sent()
    time, voltage = planted(bits)
    found = measure(time, voltage, UI, bits[:159], skip=32)
    assert found.peak_to_peak == pytest.approx(0.0, abs=1e-15)
    assert found.duty_distortion == pytest.approx(0.0, abs=1e-15)
    assert found.even_odd == pytest.approx(0.0, abs=1e-15)
    assert found.grid == pytest.approx(DELAY, abs=1e-15)
    # 64 transitions in a PRBS7 period, less the one at the first compared bit's own boundary
    transitions = int(np.sum(bits[33:159] != bits[32:158]))
    assert found.crossings == transitions


@pytest.mark.parametrize("duty", [2e-12, -2e-12])
@pytest.mark.parametrize("even_odd", [0.6e-12, -0.6e-12])
def test_planted_duty_and_even_odd_come_back_with_their_signs(duty, even_odd):
    bits = bits_sent()
    time, voltage = planted(bits, duty=duty, even_odd=even_odd)
    found = measure(time, voltage, UI, bits[:159], skip=32)
    assert found.duty_distortion == pytest.approx(duty, abs=1e-15)
    assert found.even_odd == pytest.approx(even_odd, abs=1e-15)
    assert np.sign(found.duty_distortion) == np.sign(duty)
    assert np.sign(found.even_odd) == np.sign(even_odd)
    assert found.peak_to_peak == pytest.approx(abs(duty) + abs(even_odd), abs=1e-15)


def test_duty_alone_is_not_read_as_even_odd():
    bits = bits_sent()
    time, voltage = planted(bits, duty=3e-12)
    found = measure(time, voltage, UI, bits[:159], skip=32)
    assert found.duty_distortion == pytest.approx(3e-12, abs=1e-15)
    assert found.peak_to_peak == pytest.approx(3e-12, abs=1e-15)
    assert found.even_odd == pytest.approx(0.0, abs=1e-15)
    # Plain means would have read part of it as even-odd, since rising edges fall unevenly
    rising_even = np.mean(found.boundaries[found.rising] % 2 == 0)
    falling_even = np.mean(found.boundaries[~found.rising] % 2 == 0)
    assert abs(rising_even - falling_even) > 0.1


def test_even_odd_alone_is_not_read_as_duty():
    bits = bits_sent()
    time, voltage = planted(bits, even_odd=-1.5e-12)
    found = measure(time, voltage, UI, bits[:159], skip=32)
    assert found.even_odd == pytest.approx(-1.5e-12, abs=1e-15)
    assert found.duty_distortion == pytest.approx(0.0, abs=1e-15)
    assert found.peak_to_peak == pytest.approx(1.5e-12, abs=1e-15)


@pytest.mark.parametrize("shift", [4e-12, -4e-12])
def test_one_late_or_early_crossing_sets_the_spread(shift):
    bits = bits_sent()
    boundary = next(index for index in range(90, 159) if bits[index] != bits[index - 1])
    time, voltage = planted(bits, duty=1e-12, late=(boundary, shift))
    found = measure(time, voltage, UI, bits[:159], skip=32)
    assert found.peak_to_peak == pytest.approx(abs(shift) + 1e-12 * (np.sign(shift) == (1 if bits[boundary] else -1)),
                                               abs=1e-15)
    where = int(np.flatnonzero(found.boundaries == boundary)[0])
    assert found.offsets[where] - np.median(found.offsets[found.rising == found.rising[where]]) == pytest.approx(
        shift, abs=1e-15)


def test_garbled_inputs_raise():
    bits = bits_sent()
    time, voltage = planted(bits)
    with pytest.raises(JitterError):
        measure(None, voltage, UI, bits[:159], skip=32)
    with pytest.raises(JitterError):
        measure(time, voltage[:-1], UI, bits[:159], skip=32)
    with pytest.raises(JitterError):
        measure(time[::-1], voltage, UI, bits[:159], skip=32)
    broken = voltage.copy()
    broken[3000] = np.nan
    with pytest.raises(JitterError):
        measure(time, broken, UI, bits[:159], skip=32)
    short = time < 100 * UI
    with pytest.raises(JitterError):
        measure(time[short], voltage[short], UI, bits[:159], skip=32)
    with pytest.raises(JitterError):
        measure(time, voltage, UI, np.full(159, 2), skip=32)
    with pytest.raises(JitterError):
        measure(time, voltage, UI, None, skip=32)
    with pytest.raises(JitterError, match="align"):
        measure(time, -voltage, UI, bits[:159], skip=32)


def test_waveform_that_disagrees_with_the_bits_raises():
    bits = bits_sent()
    time, voltage = planted(bits)

    # A glitch through 0 V inside a run of equal bits
    run = next(index for index in range(60, 150) if bits[index] == bits[index - 1])
    glitched = voltage.copy()
    inside = np.abs(time - (DELAY + run * UI)) < 2e-12
    glitched[inside] = -glitched[inside]
    with pytest.raises(JitterError, match="equal bits"):
        measure(time, glitched, UI, bits[:159], skip=32)

    # A bit that was not sent
    received = bits.copy()
    received[100] ^= 1
    time, voltage = planted(received)
    with pytest.raises(JitterError):
        measure(time, voltage, UI, bits[:159], skip=32)
