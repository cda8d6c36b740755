import numpy as np
import pytest

from tunvik.zf import Codes, ZeroForcingError, codes, cursors, ideal, signed


def taps_of(channel, scale=1e-3):
    """Per-tap responses at cursors -1, 0, +1 for a unit pulse h[-1], h[0], h[1]."""
    before, main, after = (scale * value for value in channel)
    return {
        "pre": [-main, -after, 0.0],
        "main": [before, main, after],
        "post": [0.0, -before, -main],
    }


def test_known_case():
    # h[-1] = h[0]/9 and h[1] = 11 h[0]/45 are nulled exactly by (10, 90, 22)
    pulses = taps_of([1 / 9, 1.0, 11 / 45])
    assert np.allclose(ideal(pulses), [10, 90, 22])
    code = codes(pulses)
    assert code == Codes(10, 90, 22, 6)
    assert signed(code) == (-10, 90, -22)
    flat = cursors(pulses, code)
    assert abs(flat[0]) < 1e-12 and abs(flat[2]) < 1e-12
    assert flat[1] == pytest.approx(1e-3 * (90 - 2 * 22 / 9))


def test_pre_and_post_are_not_swapped():
    pulses = taps_of([11 / 45, 1.0, 1 / 9])
    assert np.allclose(ideal(pulses), [22, 90, 10])
    assert codes(pulses) == Codes(16, 90, 10, 12)


def test_gain_of_one_tap_moves_only_its_code():
    pulses = taps_of([1 / 9, 1.0, 11 / 45])
    pulses["post"] = [2 * value for value in pulses["post"]]
    assert np.allclose(ideal(pulses, total=111), [10, 90, 11])


def test_pre_clamp_and_main_floor():
    # Shape (20, 79, 29) scales to (19.1, 75.3, 27.6) and rounds to (19, 75, 28)
    pulses = taps_of([20 / 79, 1.0, 29 / 79])
    assert np.allclose(ideal(pulses), np.array([20, 79, 29]) * 122 / 128)
    assert codes(pulses) == Codes(16, 80, 28, 4)


def test_post_clamp_comes_first():
    # Shape (5, 62, 55): post clamps at 48, which leaves pre no room
    pulses = taps_of([5 / 62, 1.0, 55 / 62])
    assert np.allclose(ideal(pulses), [5, 62, 55])
    assert codes(pulses) == Codes(0, 80, 48, 0)


def test_positive_pre_is_held_at_zero():
    pulses = taps_of([-0.05, 1.0, 0.2])
    assert ideal(pulses)[0] < 0
    code = codes(pulses)
    assert code.pre == 0 and code.pre + code.main + code.post + code.null == 128


def test_bad_inputs_raise():
    good = taps_of([1 / 9, 1.0, 11 / 45])
    with pytest.raises(ZeroForcingError):
        codes(None)
    with pytest.raises(ZeroForcingError):
        codes({"pre": good["pre"], "main": good["main"]})
    with pytest.raises(ZeroForcingError):
        codes(dict(good, post=[0.0, -1e-4]))
    with pytest.raises(ZeroForcingError):
        codes(dict(good, main=[0.0, float("nan"), 0.0]))
    with pytest.raises(ZeroForcingError):
        codes({"pre": [1, 1, 1], "main": [1, 1, 1], "post": [1, 1, 1]})
    with pytest.raises(ZeroForcingError):
        codes(taps_of([1 / 9, -1.0, 11 / 45]))
