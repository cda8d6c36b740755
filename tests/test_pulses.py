import numpy as np
import pytest

from tunvik import pulses, zf
from tunvik.spice import SimulationError

UI = pulses.UI
CYCLE = pulses.CYCLE
LAUNCH = pulses.START + (pulses.PULSE_BIT + 1) * UI
ARRIVAL = LAUNCH + 0.4e-9

# Per-unit heights of the made-up taps, unequal so that a swapped tap shows
HEIGHTS = {"pre": -1.25e-3, "main": 1.2e-3, "post": -1.1e-3}
OFFSETS = {"pre": -1, "main": 0, "post": 1}


def triangle(time, peak, height):
    """A pulse rising over 2 UI to its peak and falling over 5 UI."""
    return height * np.interp(time, peak + UI * np.array([-2.0, 0.0, 5.0]), [0.0, 1.0, 0.0], left=0.0, right=0.0)


def field_with_pulse(quiet, drift=0.0, sign=1.0):
    """A 160 ps periodic field with a triangular pulse of 80 mV peaking 2 UI after quiet."""
    time = np.arange(0.0, quiet + 20 * UI, 0.25e-12)
    field = -0.1 + 0.004 * np.sin(2 * np.pi * time / CYCLE) + 0.002 * np.sin(6 * np.pi * time / CYCLE)
    pulse = 0.08 * np.interp(time, quiet + UI * np.array([1.0, 2.0, 5.0]), [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return time, field + sign * pulse + drift * time / 1e-9


def tap_run(tap, height=None, drift=0.0, stop=None):
    """Far end of one tap's run: a periodic field of zeros and the tap's lone one."""
    stop = pulses.stop_time() if stop is None else stop
    time = np.arange(0.0, stop, 0.5e-12)
    field = -0.12 + 0.003 * np.sin(2 * np.pi * time / CYCLE + 0.3)
    height = HEIGHTS[tap] if height is None else height
    wave = triangle(time, ARRIVAL + OFFSETS[tap] * UI, height * pulses.CODES[tap])
    return time, field + wave + drift * time / 1e-9


def all_runs(**changes):
    runs = {tap: tap_run(tap) for tap in zf.TAPS}
    runs.update(changes)
    return runs


def test_responses_known_answer():
    found = pulses.responses(all_runs())
    assert found.peak == pytest.approx(ARRIVAL, abs=0.3e-12)
    assert found.unit_interval == UI
    assert np.allclose(np.diff(found.time), pulses.GRID)
    main = found.cursors("main", -1, 1)
    assert main == pytest.approx([0.6e-3, 1.2e-3, 0.96e-3], abs=2e-6)
    pre = found.cursors("pre", -1, 1)
    assert pre == pytest.approx([-1.25e-3, -1.0e-3, -0.75e-3], abs=2e-6)
    post = found.cursors("post", -1, 1)
    assert post == pytest.approx([0.0, -0.55e-3, -1.1e-3], abs=2e-6)
    assert found.cursors("main").size == 23
    assert found.cursors("main", -2, 20)[0] == pytest.approx(0.0, abs=1e-9)


def test_responses_keep_the_inverted_sign_for_zero_forcing():
    found = pulses.responses(all_runs())
    codes = zf.codes(found.matrix())
    assert codes.pre > 0 and codes.post > 0 and codes.main >= zf.MAIN_MIN


def test_cursors_outside_the_record():
    found = pulses.responses(all_runs())
    with pytest.raises(SimulationError, match="outside"):
        found.cursors("main", -2, 200)
    with pytest.raises(SimulationError, match="no pulse"):
        found.cursors("null")


def test_missing_tap():
    runs = all_runs()
    del runs["post"]
    with pytest.raises(SimulationError, match="no post"):
        pulses.responses(runs)


def test_missing_pulse_fails():
    with pytest.raises(SimulationError, match="pre tap's pulse is missing"):
        pulses.responses(all_runs(pre=tap_run("pre", height=-1e-5)))


def test_positive_inverted_tap_fails():
    with pytest.raises(SimulationError, match="post tap's pulse is missing or positive"):
        pulses.responses(all_runs(post=tap_run("post", height=1.1e-3)))


def test_unsettled_zeros_fail():
    with pytest.raises(SimulationError, match="still move"):
        pulses.responses(all_runs(main=tap_run("main", drift=0.05)))


def test_short_run_fails():
    short = pulses.stop_time() - 12 * UI
    runs = {tap: tap_run(tap, stop=short) for tap in zf.TAPS}
    with pytest.raises(SimulationError, match="cursor"):
        pulses.responses(runs)


def test_lone_pulse_recovers_the_pulse():
    quiet = 2e-9
    time, far = field_with_pulse(quiet)
    response = pulses.lone_pulse(time, far, quiet)
    assert np.interp(quiet + 2 * UI, time, response) == pytest.approx(0.08, abs=1e-6)
    assert np.interp(quiet + 3.5 * UI, time, response) == pytest.approx(0.04, abs=1e-6)
    assert np.max(np.abs(response[time < quiet + UI])) < 1e-6


def test_lone_pulse_keeps_the_sign():
    quiet = 2e-9
    time, far = field_with_pulse(quiet, sign=-1.0)
    assert np.interp(quiet + 2 * UI, time, pulses.lone_pulse(time, far, quiet)) == pytest.approx(-0.08, abs=1e-6)


def test_lone_pulse_refuses_a_moving_field():
    quiet = 2e-9
    time, far = field_with_pulse(quiet, drift=0.02)
    with pytest.raises(SimulationError, match="still move"):
        pulses.lone_pulse(time, far, quiet)


def test_lone_pulse_needs_two_cycles_before():
    time, far = field_with_pulse(2e-9)
    with pytest.raises(SimulationError):
        pulses.lone_pulse(time, far, 0.2e-9)


def test_peak_time():
    time = np.arange(0.0, 2e-9, 1e-12)
    response = np.interp(time, [1.0e-9, 1.034e-9, 1.2e-9], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    response += np.interp(time, [0.2e-9, 0.25e-9, 0.3e-9], [0.0, 2.0, 0.0], left=0.0, right=0.0)
    assert pulses.peak_time(time, response, 0.5e-9) == pytest.approx(1.034e-9, abs=0.1e-12)
    assert pulses.peak_time(time, response, 0.0) == pytest.approx(0.25e-9, abs=0.1e-12)
    with pytest.raises(SimulationError):
        pulses.peak_time(time, time, 0.5e-9)
    with pytest.raises(SimulationError):
        pulses.peak_time(time, response, 3e-9)


def test_code_sources_least_significant_bit_at_pin_0():
    lines = pulses.code_sources(zf.Codes(6, 86, 30, 6))
    high = {line.split()[0] for line in lines if line.endswith("{vdd}")}
    assert high == {"Vcode_pre1", "Vcode_pre2", "Vcode_main1", "Vcode_main2", "Vcode_main4", "Vcode_main6",
                    "Vcode_post1", "Vcode_post2", "Vcode_post3", "Vcode_post4", "Vcode_null1", "Vcode_null2"}
    assert len([line for line in lines if line.startswith("V")]) == 25
    with pytest.raises(SimulationError):
        pulses.code_sources(zf.Codes(32, 80, 0, 16))


def test_tap_codes():
    assert pulses.tap_codes("pre") == zf.Codes(16, 0, 0, 63)
    assert pulses.tap_codes("main") == zf.Codes(0, 80, 0, 48)
    assert pulses.tap_codes("post") == zf.Codes(0, 0, 48, 63)


def test_phases_at_the_start():
    assert pulses.phase_levels(0.0) == [0, 0, 1, 1]
    assert pulses.phase_levels(pulses.START + 0.5 * UI) == [1, 0, 0, 1]
    lines = pulses.phase_sources(1e-9)
    p0 = next(line for line in lines if line.startswith("Vp0 "))
    # p0 rises first at START, with the edge centred there
    assert p0.startswith("Vp0 p0_source 0 PWL(0 0 32.5p 0 47.5p {vdd} 112.5p {vdd} 127.5p 0")


def stream(lines, name):
    return next(line for line in lines if line.startswith("V%s " % name))


def test_lone_one_on_each_stream():
    bits = np.zeros(12, dtype=int)
    bits[5] = 1
    lines = pulses.stream_sources(bits)
    change = (pulses.START + 4 * UI + pulses.STREAM_DELAY) * 1e12

    # main carries bit 5 on leg 1, pre carries it a line earlier on leg 0, post a line later on leg 2
    assert "%gp 0 %gp {vdd}" % (change - 7.5, change + 7.5) in stream(lines, "main1")
    assert "%gp {vdd} %gp 0" % (change - 7.5, change + 7.5) in stream(lines, "mainb1")
    assert "%gp 0 %gp {vdd}" % (change - 47.5, change - 32.5) in stream(lines, "pre0")
    assert "%gp 0 %gp {vdd}" % (change + 32.5, change + 47.5) in stream(lines, "post2")
    for name in ("main0", "main2", "main3", "pre1", "pre2", "pre3", "post0", "post1", "post3"):
        assert stream(lines, name).endswith("PWL(0 0)")


def test_held_sources():
    lines = pulses.held_sources([0, 1, 1, 0])
    assert "Vp1 p1_source 0 {vdd}" in lines and "Vp3 p3_source 0 0" in lines
    assert "Vmain2 main2_source 0 0" in lines and "Vmainb2 mainb2_source 0 {vdd}" in lines


def hold_record(drift, column):
    time = np.linspace(0.0, pulses.HOLD, 201)
    data = np.column_stack([time, np.full_like(time, -0.1), np.full_like(time, -0.15), np.full_like(time, 0.34)])
    data[:, column] += drift * time / pulses.HOLD
    return data


def test_hold_still():
    pulses.still(hold_record(0.3e-3, 1), pulses.HOLD)
    for column in (1, 2, 3):
        with pytest.raises(SimulationError, match="still moves"):
            pulses.still(hold_record(1e-3, column), pulses.HOLD)
    with pytest.raises(SimulationError, match="short"):
        pulses.still(hold_record(0.0, 1)[:100], pulses.HOLD)
