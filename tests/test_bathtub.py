import math

import numpy as np
import pytest
from scipy import special

from tunvik import bathtub
from tunvik.spice import SimulationError

UI = 40e-12


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


# Interference histogram

def test_histogram_of_two_cursors():
    levels, probability = bathtub.isi_histogram([1.0, -3.0], bin_mv=0.5)
    found = {round(level, 6): p for level, p in zip(levels, probability) if p > 0}
    assert found == {-4.0: 0.25, -2.0: 0.25, 2.0: 0.25, 4.0: 0.25}
    assert probability.sum() == pytest.approx(1.0)


def test_histogram_refuses_garbage():
    with pytest.raises(bathtub.BathtubError):
        bathtub.isi_histogram([1.0, float("nan")])
    with pytest.raises(bathtub.BathtubError):
        bathtub.isi_histogram([[1.0, 2.0]])


# Rate at one phase

def test_rate_without_interference():
    assert bathtub.error_rate(5.0, [], 1.0) == pytest.approx(q(5.0), rel=1e-6)


def test_rate_with_one_cursor_takes_both_signs():
    expected = 0.5 * q(6.0) + 0.5 * q(4.0)
    assert bathtub.error_rate(5.0, [1.0], 1.0) == pytest.approx(expected, rel=1e-3)
    assert bathtub.error_rate(5.0, [-1.0], 1.0) == pytest.approx(expected, rel=1e-3)
    assert bathtub.error_rate(5.0, [2.0], 1.0) > 10 * expected


def test_rate_needs_noise():
    with pytest.raises(bathtub.BathtubError):
        bathtub.error_rate(5.0, [], 0.0)


# Bathtub over phase

def triangle(peak=200e-12, height=0.010):
    time = np.arange(0.0, 1.2e-9, 0.25e-12)
    shape = np.clip(1.0 - np.abs(time - peak) / UI, 0.0, None) * height
    return time, shape


def test_triangle_bathtub_width_and_centre():
    time, shape = triangle()
    curve = bathtub.bathtub(time, shape, 200e-12, UI, noise_mv=1.0, jitter_ps=0.0)

    # At phase p the main sample is 10 (1 - p) mV and one neighbour adds 10 p, so the worst is 10 (1 - 2p)
    # and the rate is Q(10 (1 - 2p)) / 2 + Q(10) / 2
    worst = special.erfcinv(2 * 2e-12) * math.sqrt(2.0)
    edge = (1.0 - worst / 10.0) / 2
    assert curve.width() == pytest.approx(2 * edge, abs=0.005)
    assert curve.best_phase == pytest.approx(0.0, abs=0.01)


def test_bathtub_follows_the_peak():
    time, shape = triangle(peak=210e-12)
    curve = bathtub.bathtub(time, shape, 200e-12, UI, noise_mv=1.0, jitter_ps=0.0)
    assert curve.best_phase == pytest.approx(0.25, abs=0.01)


def test_jitter_narrows_the_bathtub():
    time, shape = triangle()
    still = bathtub.bathtub(time, shape, 200e-12, UI, noise_mv=1.0, jitter_ps=0.0)
    shaken = bathtub.bathtub(time, shape, 200e-12, UI, noise_mv=1.0, jitter_ps=2.0)
    assert shaken.width() < still.width() - 0.1


def test_bathtub_refuses_short_or_garbled_pulses():
    time, shape = triangle()
    with pytest.raises(bathtub.BathtubError):
        bathtub.bathtub(time[:100], shape[:100], 20e-12, UI)
    shape[5] = float("nan")
    with pytest.raises(bathtub.BathtubError):
        bathtub.bathtub(time, shape, 200e-12, UI)
    with pytest.raises(bathtub.BathtubError):
        bathtub.bathtub(time, shape[:-1], 200e-12, UI)


def test_missing_pulse_runs_fail(tmp_path):
    with pytest.raises(SimulationError):
        bathtub.load_pulses(tmp_path)
