import numpy as np
import pytest

from tunvik import model_bench, prbs, zf


@pytest.mark.parametrize("codes, spare", [
    (zf.Codes(5, 86, 30, 7), 6),     # main 6 above its floor
    (zf.Codes(6, 86, 34, 2), 2),     # null 2 from the sum clamp
    (zf.Codes(3, 90, 45, 0), 0),     # pre at min(16, 48 - post)
    (zf.Codes(14, 84, 20, 10), 2),   # pre 2 under 16
    (zf.Codes(0, 80, 48, 0), 0),     # every clamp at once
])
def test_clamp_spare_is_the_tightest_clamp(codes, spare):
    assert model_bench.clamp_spare(codes) == spare


def test_clamp_spare_picks_the_worst_in_either_order():
    # main 1 above its floor with null at 5, then null at 1 with main 5 above its floor
    assert model_bench.clamp_spare(zf.Codes(2, 81, 40, 5)) == 1
    assert model_bench.clamp_spare(zf.Codes(2, 85, 40, 1)) == 1
    assert model_bench.clamp_spare(zf.Codes(2, 83, 40, 3)) == 3


def test_cursor_names():
    assert [model_bench.transistors.cursor_name(cursor) for cursor in (-1, 0, 1)] == ["m1", "0", "p1"]


class Height:
    def __init__(self, height):
        self.height = height


def test_eye_ratio_is_model_over_transistors():
    assert model_bench.eye_ratio(Height(0.100), Height(0.050)) == pytest.approx(2.0)
    assert model_bench.eye_ratio(Height(0.050), Height(0.100)) == pytest.approx(0.5)


@pytest.mark.parametrize("height", [0.0, -0.01, float("nan")])
def test_eye_ratio_refuses_a_closed_transistor_eye(height):
    with pytest.raises(model_bench.spice.SimulationError, match="closed"):
        model_bench.eye_ratio(Height(0.08), Height(height))


class Pulses:
    """A lone one's far-end response of 1 mV a unit for exactly one UI, on the main tap only."""

    unit_interval = 40e-12

    def __init__(self):
        self.time = np.arange(0.0, 2e-9, 0.25e-12)
        main = np.where((self.time >= 100e-12) & (self.time < 140e-12), 1e-3, 0.0)
        self.waves = {"pre": np.zeros_like(self.time), "main": main, "post": np.zeros_like(self.time)}


class Lane:
    def __init__(self, codes, bits):
        self.codes = codes
        self.bits = bits


def test_model_eye_of_a_clean_pulse_is_main_times_the_pulse():
    bits = np.array(prbs.prbs7(200), dtype=np.uint8)
    estimate = model_bench.model_eye(Pulses(), Lane(zf.Codes(0, 80, 0, 48), bits))
    assert estimate.height == pytest.approx(80e-3, rel=1e-3)
    assert estimate.bit_errors == 0
    assert estimate.width > 0.9


def test_model_gap_is_model_less_transistors_in_mv():
    assert model_bench.model_gap_mv(Height(0.0912), Height(0.0891)) == pytest.approx(2.1, abs=1e-9)


def test_model_gap_keeps_its_sign_in_both_orders():
    assert model_bench.model_gap_mv(Height(0.080), Height(0.086)) == pytest.approx(-6.0, abs=1e-9)
    assert model_bench.model_gap_mv(Height(0.086), Height(0.080)) == pytest.approx(6.0, abs=1e-9)


def test_model_gap_of_a_closed_transistor_eye_is_still_a_difference():
    assert model_bench.model_gap_mv(Height(0.010), Height(-0.004)) == pytest.approx(14.0, abs=1e-9)


@pytest.mark.parametrize("estimate, measured", [
    (Height(float("nan")), Height(0.08)),
    (Height(0.08), Height(float("inf"))),
    (Height(None), Height(0.08)),
    (Height("0.08"), Height(0.08)),
    (Height(True), Height(0.08)),
    (object(), Height(0.08)),
    (Height(0.08), None),
])
def test_model_gap_refuses_a_garbled_eye(estimate, measured):
    with pytest.raises(model_bench.spice.SimulationError, match="gap"):
        model_bench.model_gap_mv(estimate, measured)


@pytest.mark.parametrize("step, codes", [
    (-2, zf.Codes(4, 86, 29, 9)),
    (-1, zf.Codes(4, 86, 30, 8)),
    (0, zf.Codes(4, 86, 31, 7)),
    (2, zf.Codes(4, 86, 33, 5)),
])
def test_swept_codes_keep_main_and_the_total(step, codes):
    found = model_bench.swept_codes(zf.Codes(4, 86, 31, 7), step)
    assert found == codes
    assert sum(found) == zf.UNITS


@pytest.mark.parametrize("trained, step", [
    (zf.Codes(4, 86, 37, 1), 2),    # null would go negative
    (zf.Codes(0, 80, 47, 1), 2),    # post past its 48 units
    (zf.Codes(16, 80, 1, 31), -2),  # post negative
])
def test_swept_codes_refuse_codes_the_driver_lacks(trained, step):
    with pytest.raises(model_bench.spice.SimulationError, match="outside"):
        model_bench.swept_codes(trained, step)


def test_best_step_in_either_order():
    assert model_bench.best_step({-1: 0.080, 0: 0.085, 1: 0.083}) == 0
    assert model_bench.best_step({-1: 0.085, 0: 0.080, 1: 0.083}) == -1
    assert model_bench.best_step({-1: 0.080, 0: 0.083, 1: 0.085}) == 1


@pytest.mark.parametrize("heights", [{}, {0: float("nan"), 1: 0.08}])
def test_best_step_refuses_missing_heights(heights):
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.best_step(heights)


def test_sweep_steps():
    assert model_bench.sweep_steps("") == (-2, -1, 0, 1, 2)
    assert model_bench.sweep_steps(None) == (-2, -1, 0, 1, 2)
    assert model_bench.sweep_steps("3,4,5,6") == (3, 4, 5, 6)
    assert model_bench.sweep_steps("-1, 2") == (-1, 2)


@pytest.mark.parametrize("text", ["3,x", "1.5", "3,,4", "2,2"])
def test_sweep_steps_refuse_a_garbled_list(text):
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.sweep_steps(text)


# Eye height window by window

class Placed:
    """An eye measurement's placing: bit 0's UI starts at origin, sampled sampling_phase UI into each bit."""

    def __init__(self, origin, sampling_phase):
        self.alignment = type("Alignment", (), {"origin": origin})()
        self.sampling_phase = sampling_phase


def window_wave(levels, bits, ui=40e-12, origin=100e-12):
    """Flat NRZ at +-level of each bit's window, 8 points a UI, with a zero level before and after."""
    time = origin + ui * np.arange(-2 * 8, (bits.size + 2) * 8) / 8
    index = np.floor((time - origin) / ui).astype(int)
    inside = (index >= 0) & (index < bits.size)
    volts = np.zeros_like(time)
    picked = index[inside]
    volts[inside] = (2 * bits[picked] - 1) * np.asarray(levels)[picked % 4]
    return time, volts


BITS = np.array(prbs.prbs7(80), dtype=int)


def test_window_heights_known_answer():
    time, volts = window_wave([0.045, 0.046, 0.035, 0.044], BITS)
    heights = model_bench.window_heights(time, volts, Placed(100e-12, 0.5), BITS, 8)
    assert heights == pytest.approx([0.090, 0.092, 0.070, 0.088], abs=1e-9)


def test_window_heights_follow_the_windows_in_either_order():
    time, volts = window_wave([0.035, 0.046, 0.045, 0.044], BITS)
    heights = model_bench.window_heights(time, volts, Placed(100e-12, 0.5), BITS, 8)
    assert heights == pytest.approx([0.070, 0.092, 0.090, 0.088], abs=1e-9)
    assert int(np.argmin(heights)) == 0


def test_window_heights_count_windows_from_the_first_bit_sent():
    # skipping 9 bits moves the first judged bit to window 1, not the windows themselves
    time, volts = window_wave([0.045, 0.046, 0.035, 0.044], BITS)
    heights = model_bench.window_heights(time, volts, Placed(100e-12, 0.5), BITS, 9)
    assert heights == pytest.approx([0.090, 0.092, 0.070, 0.088], abs=1e-9)


def test_window_heights_sample_at_the_sampling_phase():
    # a phase in the next bit's UI judges every bit by its neighbour, and the height closes
    time, volts = window_wave([0.045, 0.046, 0.035, 0.044], BITS)
    heights = model_bench.window_heights(time, volts, Placed(100e-12, 1.5), BITS, 8)
    assert max(heights) < 0


@pytest.mark.parametrize("change", ["nan", "short", "bits", "eye", "one window"])
def test_window_heights_refuse_garbled_input(change):
    time, volts = window_wave([0.045, 0.046, 0.035, 0.044], BITS)
    bits, eye = BITS, Placed(100e-12, 0.5)
    if change == "nan":
        volts[40] = np.nan
    elif change == "short":
        time, volts = time[:200], volts[:200]
    elif change == "bits":
        bits = BITS * 2
    elif change == "eye":
        eye = object()
    else:
        bits = np.where(np.arange(BITS.size) % 4 == 3, 1, BITS)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.window_heights(time, volts, eye, bits, 8)


# Window widths from the crossings

def ramp_wave(bits, starts, ui=40e-12, origin=100e-12, edge=10e-12, delay=3e-12):
    """NRZ of +-50 mV with linear edges centred on each bit's start, moved by its window's start and a delay."""
    time = origin + np.arange(-2 * ui, (bits.size + 2) * ui, 0.25e-12)
    volts = np.full_like(time, -0.05 if bits[0] == 0 else 0.05)
    for bit in range(1, bits.size):
        if bits[bit] != bits[bit - 1]:
            centre = origin + bit * ui + starts[bit % 4] + delay
            level = 0.05 if bits[bit] else -0.05
            after = time >= centre - edge / 2
            ramp = np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
            volts[after] = (-level + 2 * level * ramp)[after]
    return time, volts


def test_window_widths_known_answer():
    time, volts = ramp_wave(BITS, [0.0, 0.0, 1e-12, -1e-12])
    widths = model_bench.window_widths(time, volts, 100e-12, BITS, 8)
    assert widths == pytest.approx([40e-12, 41e-12, 38e-12, 41e-12], abs=0.01e-12)


def test_window_widths_in_either_order():
    time, volts = ramp_wave(BITS, [1e-12, -1e-12, 0.0, 0.0])
    widths = model_bench.window_widths(time, volts, 100e-12, BITS, 8)
    assert widths == pytest.approx([38e-12, 41e-12, 40e-12, 41e-12], abs=0.01e-12)
    assert int(np.argmin(widths)) == 0


def test_window_widths_ignore_a_common_delay():
    time, volts = ramp_wave(BITS, [0.0, 0.0, 1e-12, -1e-12], delay=9e-12)
    widths = model_bench.window_widths(time, volts, 100e-12, BITS, 8)
    assert widths == pytest.approx([40e-12, 41e-12, 38e-12, 41e-12], abs=0.01e-12)


@pytest.mark.parametrize("change", ["nan", "flat", "window", "origin"])
def test_window_widths_refuse_garbled_input(change):
    time, volts = ramp_wave(BITS, [0.0, 0.0, 0.0, 0.0])
    bits, origin = BITS, 100e-12
    if change == "nan":
        volts[300] = np.nan
    elif change == "flat":
        volts = np.full_like(volts, 0.05)
    elif change == "window":
        bits = np.repeat(BITS[::4], 4)[:BITS.size]
        time, volts = ramp_wave(bits, [0.0, 0.0, 0.0, 0.0])
    else:
        origin = float("nan")
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.window_widths(time, volts, origin, bits, 8)
