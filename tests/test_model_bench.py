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
    corner = model_bench.Corner(Pulses(), None, None, None)
    estimate = model_bench.model_eye(corner, Lane(zf.Codes(0, 80, 0, 48), bits))
    assert estimate.height == pytest.approx(80e-3, rel=1e-3)
    assert estimate.bit_errors == 0
    assert estimate.width > 0.9
