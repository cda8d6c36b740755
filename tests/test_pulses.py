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


def baseline_run(drift=0.0, stop=None):
    """Far end of the baseline: a periodic field of zeros."""
    stop = pulses.stop_time() if stop is None else stop
    time = np.arange(0.0, stop, 0.5e-12)
    return time, -0.12 + 0.003 * np.sin(2 * np.pi * time / CYCLE + 0.3) + drift * time / 1e-9


def tap_run(tap, height=None, drift=0.0, stop=None):
    """Far end of one tap's run: the baseline's field and the tap's lone one."""
    time, field = baseline_run(drift, stop)
    height = HEIGHTS[tap] if height is None else height
    return time, field + triangle(time, ARRIVAL + OFFSETS[tap] * UI, height * getattr(pulses.CODES, tap))


def all_runs(**changes):
    runs = {tap: tap_run(tap) for tap in zf.TAPS}
    runs[pulses.BASELINE] = baseline_run()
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
    assert found.early == {tap: pytest.approx(0.0, abs=1e-9) for tap in zf.TAPS}


def test_responses_keep_the_inverted_sign_for_zero_forcing():
    found = pulses.responses(all_runs())
    codes = zf.codes(found.matrix())
    assert codes.pre > 0 and codes.post > 0 and codes.main >= zf.MAIN_MIN


def test_a_drift_common_to_both_runs_cancels_but_still_fails_the_settled_check():
    runs = {tap: tap_run(tap, drift=0.05) for tap in zf.TAPS}
    runs[pulses.BASELINE] = baseline_run(drift=0.05)
    with pytest.raises(SimulationError, match="zeros before the lone one still move"):
        pulses.responses(runs)


def test_a_small_common_drift_passes_and_cancels():
    runs = {tap: tap_run(tap, drift=0.001) for tap in zf.TAPS}
    runs[pulses.BASELINE] = baseline_run(drift=0.001)
    found = pulses.responses(runs)
    assert found.cursors("main", 0, 0)[0] == pytest.approx(1.2e-3, abs=2e-6)


def test_runs_that_differ_before_the_one_fail():
    time, far = tap_run("post")
    far = far + 2e-3 * (time > 0.3e-9)
    with pytest.raises(SimulationError, match="differ by"):
        pulses.responses(all_runs(post=(time, far)))


def test_early_share_is_the_difference_before_quiet_over_the_pulse():
    time, far = tap_run("main")
    far = far + 0.5e-3 * (time > 0.3e-9)
    found = pulses.responses(all_runs(main=(time, far)))
    height = 1.2e-3 * pulses.CODES.main + 0.5e-3
    assert found.early["main"] == pytest.approx(0.5e-3 / height, rel=1e-3)
    assert found.early["pre"] == pytest.approx(0.0, abs=1e-9)


def test_cursors_outside_the_record():
    found = pulses.responses(all_runs())
    with pytest.raises(SimulationError, match="outside"):
        found.cursors("main", -2, 200)
    with pytest.raises(SimulationError, match="no pulse"):
        found.cursors("null")


@pytest.mark.parametrize("name", ["post", "zeros"])
def test_missing_run(name):
    runs = all_runs()
    del runs[name]
    with pytest.raises(SimulationError, match="no %s" % name):
        pulses.responses(runs)


def test_garbled_run_fails():
    time, far = tap_run("main")
    far[100] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        pulses.responses(all_runs(main=(time, far)))
    with pytest.raises(SimulationError, match="rising time record"):
        pulses.responses(all_runs(zeros=(time[::-1], far)))


def test_missing_pulse_fails():
    with pytest.raises(SimulationError, match="pre tap's pulse is missing"):
        pulses.responses(all_runs(pre=tap_run("pre", height=-1e-5)))


def test_positive_inverted_tap_fails():
    with pytest.raises(SimulationError, match="post tap's pulse is missing or positive"):
        pulses.responses(all_runs(post=tap_run("post", height=1.1e-3)))


def test_short_run_fails():
    short = pulses.stop_time() - 12 * UI
    runs = {tap: tap_run(tap, stop=short) for tap in zf.TAPS}
    runs[pulses.BASELINE] = baseline_run(stop=short)
    with pytest.raises(SimulationError, match="cursor"):
        pulses.responses(runs)


def test_lone_pulse_recovers_the_pulse():
    quiet = 2e-9
    time, far = field_with_pulse(quiet)
    _, base = field_with_pulse(quiet, sign=0.0)
    response = pulses.lone_pulse(time, far - base, base, quiet)
    assert np.interp(quiet + 2 * UI, time, response) == pytest.approx(0.08, abs=1e-6)
    assert np.interp(quiet + 3.5 * UI, time, response) == pytest.approx(0.04, abs=1e-6)
    assert np.max(np.abs(response[time < quiet + UI])) < 1e-6


def test_lone_pulse_keeps_the_sign():
    quiet = 2e-9
    time, far = field_with_pulse(quiet, sign=-1.0)
    _, base = field_with_pulse(quiet, sign=0.0)
    assert np.interp(quiet + 2 * UI, time, pulses.lone_pulse(time, far - base, base, quiet)) == pytest.approx(
        -0.08, abs=1e-6)


def test_lone_pulse_refuses_a_moving_baseline():
    quiet = 2e-9
    time, far = field_with_pulse(quiet, drift=0.02)
    _, base = field_with_pulse(quiet, drift=0.02, sign=0.0)
    with pytest.raises(SimulationError, match="still move"):
        pulses.lone_pulse(time, far - base, base, quiet)


def test_lone_pulse_needs_two_cycles_before():
    time, far = field_with_pulse(2e-9)
    _, base = field_with_pulse(2e-9, sign=0.0)
    with pytest.raises(SimulationError):
        pulses.lone_pulse(time, far - base, base, 0.2e-9)


# Superposition: main 80 and post 48 sent together

def superposed_run(scale_main=1.0, bumps=()):
    """The run with the one on main and post: the baseline's field, 80 main and 48 post pulses, and bumps."""
    time, field = baseline_run()
    wave = (scale_main * triangle(time, ARRIVAL, HEIGHTS["main"] * 80)
            + triangle(time, ARRIVAL + UI, HEIGHTS["post"] * 48))
    for cursor, volts in bumps:
        wave += volts * np.interp(time, ARRIVAL + UI * (cursor + np.array([-0.3, 0.0, 0.3])), [0, 1, 0],
                                  left=0.0, right=0.0)
    return time, field + wave


def superposition_runs(**changes):
    runs = {pulses.SUPERPOSED_RUN: superposed_run(), pulses.SUPERPOSED_BASELINE: baseline_run()}
    runs.update(changes)
    return runs


def test_superposition_of_exact_sums_is_zero():
    check = pulses.superposition(pulses.responses(all_runs()), superposition_runs())
    assert check.main_pct == pytest.approx(0.0, abs=1e-6)
    assert check.error_mv == pytest.approx(0.0, abs=1e-6)
    assert list(check.cursors) == list(range(-1, pulses.LAST_CURSOR + 1))
    measured, predicted = check.at(1)
    assert predicted == pytest.approx(80 * 0.96e-3 - 48 * 1.1e-3, abs=1e-6)


def test_superposition_known_answer_and_sign():
    # the sum's main cursor is 80 * 1.2 mV less 48 * 0.55 mV, 69.6 mV
    found = pulses.responses(all_runs())
    check = pulses.superposition(found, superposition_runs(superposed=superposed_run(bumps=((0, -1.392e-3),))))
    assert check.main_pct == pytest.approx(100 * 1.392 / 68.208, rel=1e-3)
    assert check.at(0) == (pytest.approx(68.208e-3, abs=2e-6), pytest.approx(69.6e-3, abs=2e-6))
    check = pulses.superposition(found, superposition_runs(superposed=superposed_run(bumps=((0, 1.392e-3),))))
    assert check.main_pct == pytest.approx(-100 * 1.392 / 70.992, rel=1e-3)


@pytest.mark.parametrize("bumps, cursor, error", [
    (((3, 1.5e-3), (5, -0.8e-3)), 3, -1.5e-3),
    (((3, 0.8e-3), (5, -1.5e-3)), 5, 1.5e-3),
])
def test_superposition_picks_the_worst_cursor_in_either_order(bumps, cursor, error):
    found = pulses.responses(all_runs())
    check = pulses.superposition(found, superposition_runs(superposed=superposed_run(bumps=bumps)))
    assert check.worst == (cursor, pytest.approx(error, abs=2e-6))
    assert check.error_mv == pytest.approx(1.5, abs=2e-3)
    assert check.main_pct == pytest.approx(0.0, abs=1e-3)


def test_superposition_leaves_the_main_cursor_out_of_the_error():
    found = pulses.responses(all_runs())
    check = pulses.superposition(found, superposition_runs(superposed=superposed_run(
        bumps=((0, 5e-3), (4, 0.3e-3)))))
    assert check.worst == (4, pytest.approx(-0.3e-3, abs=2e-6))
    assert check.error_mv == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("name", [pulses.SUPERPOSED_RUN, pulses.SUPERPOSED_BASELINE])
def test_superposition_needs_both_runs(name):
    runs = superposition_runs()
    del runs[name]
    with pytest.raises(SimulationError, match="no %s" % name):
        pulses.superposition(pulses.responses(all_runs()), runs)


def test_superposition_refuses_a_garbled_run():
    time, far = superposed_run()
    far[2000] = np.inf
    with pytest.raises(SimulationError, match="not finite"):
        pulses.superposition(pulses.responses(all_runs()), superposition_runs(superposed=(time, far)))


def test_superposition_refuses_a_missing_main_cursor():
    found = pulses.responses(all_runs())
    time, field = baseline_run()
    wave = triangle(time, ARRIVAL, -0.05)
    check = pulses.superposition(found, superposition_runs(superposed=(time, field + wave)))
    with pytest.raises(SimulationError, match="main cursor"):
        check.main_pct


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


def test_every_run_carries_the_driver_total():
    assert sum(pulses.CODES) == zf.UNITS
    assert sum(pulses.SUPERPOSED) == zf.UNITS
    assert pulses.CODES.pre == zf.PRE_MAX and pulses.CODES.main == zf.MAIN_MIN
    runs = pulses.plan(superpose=True)
    assert runs["pre"] == (pulses.CODES, ("pre",)) and runs["zeros"] == (pulses.CODES, ())
    assert runs["superposed"] == (pulses.SUPERPOSED, ("main", "post"))
    assert runs["superposed_zeros"] == (pulses.SUPERPOSED, ())
    assert set(pulses.plan()) == {"pre", "main", "post", "zeros"}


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


def test_lone_one_on_chosen_streams_only():
    bits = np.zeros(12, dtype=int)
    bits[5] = 1
    lines = pulses.stream_sources(bits, ("main", "post"))
    change = (pulses.START + 4 * UI + pulses.STREAM_DELAY) * 1e12
    assert "%gp 0 %gp {vdd}" % (change - 7.5, change + 7.5) in stream(lines, "main1")
    assert "%gp 0 %gp {vdd}" % (change + 32.5, change + 47.5) in stream(lines, "post2")
    for leg in range(4):
        assert stream(lines, "pre%d" % leg).endswith("PWL(0 0)")
        assert stream(lines, "preb%d" % leg).endswith("PWL(0 {vdd})")
    zeros = pulses.stream_sources(bits, ())
    assert all(line.endswith("PWL(0 0)") or line.endswith("PWL(0 {vdd})") for line in zeros[1:])
    assert len(zeros) == len(lines) == 25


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


# Pulses at other codes

def test_responses_at_other_codes_divide_by_those_codes():
    codes = zf.Codes(4, 86, 30, 8)
    runs = {tap: tap_run(tap) for tap in zf.TAPS}
    runs[pulses.BASELINE] = baseline_run()
    found = pulses.responses(runs, codes)
    assert found.codes == codes
    # the made-up runs carry CODES' units, so the per-unit pulse scales by CODES over codes
    assert found.cursors("pre", -1, -1)[0] == pytest.approx(-1.25e-3 * 16 / 4, rel=1e-3)
    assert found.cursors("post", 1, 1)[0] == pytest.approx(-1.1e-3 * 32 / 30, rel=1e-3)
    assert found.cursors("main", 0, 0)[0] == pytest.approx(1.2e-3 * 80 / 86, rel=1e-3)


def test_a_tap_at_zero_takes_the_other_pulses():
    nominal = pulses.responses(all_runs())
    runs = all_runs()
    del runs["pre"]
    found = pulses.responses(runs, zf.Codes(0, 80, 32, 16), fallback=nominal)
    assert found.cursors("pre", -1, 1) == pytest.approx(nominal.cursors("pre", -1, 1), abs=1e-9)
    assert "pre" not in found.early
    assert set(pulses.plan(codes=zf.Codes(0, 80, 32, 16))) == {"main", "post", "zeros"}
    with pytest.raises(SimulationError, match="no run and no other pulses"):
        pulses.responses(runs, zf.Codes(0, 80, 32, 16))
    with pytest.raises(SimulationError, match="no main tap"):
        pulses.responses(runs, zf.Codes(16, 0, 48, 64), fallback=nominal)


def own_runs(main_scale=1.0, post_scale=1.0, **changes):
    time, field = baseline_run()
    runs = superposition_runs()
    runs[pulses.own_run("main")] = (time, field + main_scale * triangle(time, ARRIVAL, HEIGHTS["main"] * 80))
    runs[pulses.own_run("post")] = (time, field + post_scale * triangle(time, ARRIVAL + UI, HEIGHTS["post"] * 48))
    runs.update(changes)
    return runs


def test_own_superposition_sums_the_lone_runs_at_the_superposed_codes():
    found = pulses.responses(all_runs())
    check = pulses.superposition(found, own_runs(), own=True)
    assert check.main_pct == pytest.approx(0.0, abs=1e-6) and check.error_mv == pytest.approx(0.0, abs=1e-6)

    # post's lone run 5 % weaker than the superposed run shows: its +1 cursor off by 5 % of 52.8 mV
    check = pulses.superposition(found, own_runs(post_scale=0.95), own=True)
    assert check.worst == (1, pytest.approx(0.05 * 52.8e-3, rel=1e-3))
    nominal = pulses.superposition(found, own_runs(post_scale=0.95))
    assert nominal.error_mv == pytest.approx(0.0, abs=1e-6)


def test_own_superposition_needs_the_lone_runs():
    runs = own_runs()
    del runs[pulses.own_run("post")]
    with pytest.raises(SimulationError, match="no superposed_post"):
        pulses.superposition(pulses.responses(all_runs()), runs, own=True)
