import numpy as np
import pytest

from tunvik import detector_bench as bench
from tunvik.spice import SimulationError

PS = 1e-12
PERIOD = 160 * PS


def square(duty, delay=0.0, edge=4 * PS, period=PERIOD, cycles=6, step=0.25 * PS):
    """0/1 clock with linear edges whose 50 % crossings give the stated duty in %."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay + edge, period) - edge
    high = duty / 100 * period
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((phase - high) / edge + 0.5, 0, 1)
    return time, np.clip(rising - falling, 0, 1)


# Threshold of a bisection

def test_threshold_between_the_closest_decisions():
    levels = [0.0, 32.0, 16.0, 8.0, 12.0, 10.0]
    decisions = [0, 1, 1, 0, 1, 0]
    assert bench.threshold(levels, decisions) == pytest.approx((11.0, 2.0))


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_threshold_in_either_order(order):
    levels = np.array([-3.0, -1.0, 2.0, 6.0])[order]
    decisions = np.array([0, 0, 1, 1])[order]
    assert bench.threshold(levels, decisions) == pytest.approx((0.5, 3.0))


def test_threshold_of_a_negative_offset():
    assert bench.threshold([-20.0, -10.0, -15.0], [0, 1, 1]) == pytest.approx((-17.5, 5.0))


@pytest.mark.parametrize("decisions", [[1, 1, 1], [0, 0, 0]])
def test_threshold_outside_the_levels_fails(decisions):
    with pytest.raises(ValueError):
        bench.threshold([1.0, 2.0, 3.0], decisions)


def test_threshold_accepts_a_small_overlap_and_refuses_a_large_one():
    value, width = bench.threshold([1.00, 1.02, 3.0], [1, 0, 1], tolerance=0.05)
    assert value == pytest.approx(1.01)
    assert width == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        bench.threshold([1.0, 2.0], [1, 0])


@pytest.mark.parametrize("levels, decisions", [
    ([1.0, np.nan], [0, 1]),
    ([1.0, 2.0], [0, 2]),
    ([1.0, 2.0, 3.0], [0, 1]),
    ([], []),
])
def test_threshold_refuses_garbled_input(levels, decisions):
    with pytest.raises(ValueError):
        bench.threshold(levels, decisions)


# Trim steps

def test_trim_steps_of_a_straight_trim():
    thresholds = 2.5 * (15.5 - np.arange(32))
    assert bench.trim_steps(thresholds) == pytest.approx(np.full(31, 2.5))


def test_trim_steps_show_a_step_the_wrong_way():
    thresholds = 2.0 * (15.5 - np.arange(32))
    thresholds[16:] += 3.0
    steps = bench.trim_steps(thresholds)
    assert steps[15] == pytest.approx(-1.0)
    assert np.max(steps) == pytest.approx(2.0)


@pytest.mark.parametrize("thresholds", [np.zeros(31), np.append(np.zeros(31), np.nan)])
def test_trim_steps_refuse_a_short_or_broken_table(thresholds):
    with pytest.raises(ValueError):
        bench.trim_steps(thresholds)


# Decision time

def ramp(time, at, width, start, stop):
    return start + (stop - start) * np.clip((time - at) / width + 0.5, 0, 1)


@pytest.mark.parametrize("rising", [True, False])
def test_decision_time_either_way(rising):
    time = np.arange(0.0, 1e-9, 0.5 * PS)
    sclk = ramp(time, 100 * PS, 10 * PS, 0.0, 0.7)
    dec = ramp(time, 183 * PS, 6 * PS, 0.0, 0.7) if rising else ramp(time, 183 * PS, 6 * PS, 0.7, 0.0)
    assert bench.decision_time(time, sclk, dec, 0.35, 0.0) == pytest.approx(83 * PS, abs=0.01 * PS)


def test_decision_time_takes_the_edge_after_the_given_moment():
    time = np.arange(0.0, 1e-9, 0.5 * PS)
    sclk = ramp(time, 100 * PS, 10 * PS, 0.0, 0.7) - ramp(time, 300 * PS, 10 * PS, 0.0, 0.7) \
        + ramp(time, 500 * PS, 10 * PS, 0.0, 0.7)
    dec = ramp(time, 150 * PS, 6 * PS, 0.0, 0.7) - ramp(time, 620 * PS, 6 * PS, 0.0, 0.7)
    assert bench.decision_time(time, sclk, dec, 0.35, 400 * PS) == pytest.approx(120 * PS, abs=0.01 * PS)


def test_decision_time_fails_without_a_decision_or_a_clock():
    time = np.arange(0.0, 1e-9, 0.5 * PS)
    sclk = ramp(time, 100 * PS, 10 * PS, 0.0, 0.7)
    with pytest.raises(ValueError):
        bench.decision_time(time, sclk, np.zeros_like(time), 0.35, 0.0)
    with pytest.raises(ValueError):
        bench.decision_time(time, np.zeros_like(time), sclk, 0.35, 0.0)


# The logic's search

@pytest.mark.parametrize("trip, expected", [(7, 6), (16, 15), (17, 16), (1, 0), (0, 0), (32, 31)])
def test_sar_ends_below_the_first_code_that_decides_one(trip, expected):
    code, tried = bench.sar(lambda code: int(code >= trip))
    assert code == expected
    assert tried[0] == 16
    assert len(tried) == 5


# Pair duty and I/Q skew

@pytest.mark.parametrize("duty", [46.0, 50.0, 53.5])
def test_pair_duty_from_crossings(duty):
    time, p0 = square(duty, delay=20 * PS, edge=12 * PS)
    assert bench.pair_duty(time, p0, 1 - p0, 100 * PS, 700 * PS) == pytest.approx(duty, abs=0.01)
    assert bench.pair_duty(time, 1 - p0, p0, 100 * PS, 700 * PS) == pytest.approx(100 - duty, abs=0.01)


def test_pair_duty_fails_without_crossings():
    time = np.arange(0.0, 800 * PS, PS)
    with pytest.raises(ValueError):
        bench.pair_duty(time, np.ones_like(time), np.zeros_like(time), 0.0, 700 * PS)


@pytest.mark.parametrize("skew, error", [(2.0, 0.0), (-1.5, 0.0), (1.0, 3.2)])
def test_iq_skew_averages_rising_and_falling(skew, error):
    time, p0 = square(50.0 + error / 1.6, delay=20 * PS)
    _, p1 = square(50.0, delay=(20 + 40 + skew) * PS)
    found = bench.iq_skew(time, (p0, p1, 1 - p0, 1 - p1), 100 * PS, 600 * PS)
    assert found == pytest.approx((skew - error / 2) * PS, abs=0.01 * PS)


def test_iq_skew_fails_without_q():
    time, p0 = square(50.0, delay=20 * PS)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        bench.iq_skew(time, (p0, flat, 1 - p0, flat), 100 * PS, 600 * PS)


# Detector input, balance, time constant and ripple

@pytest.mark.parametrize("duty", [45.0, 52.0])
def test_detector_input_of_complementary_gates(duty):
    time, gate = square(duty, delay=20 * PS)
    found = bench.detector_input(time, 0.7 * gate, 0.7 * (1 - gate), 20 * PS, 4)
    assert found == pytest.approx(0.7 * (2 * duty / 100 - 1), abs=1e-5)
    assert bench.detector_input(time, 0.7 * (1 - gate), 0.7 * gate, 20 * PS, 4) == pytest.approx(-found)


def test_detector_input_needs_a_whole_cycle_inside():
    time, gate = square(50.0)
    with pytest.raises(ValueError):
        bench.detector_input(time, gate, gate, 20 * PS, 0)
    with pytest.raises(ValueError):
        bench.detector_input(time, gate, gate, 20 * PS, 6)


@pytest.mark.parametrize("slope", [14.0, -17.0])
def test_balance_on_a_straight_line(slope):
    settings = [49.5, 50.0, 50.5]
    inputs = [slope * (setting - 50.1) for setting in settings]
    assert bench.balance(settings, inputs, 0.0) == pytest.approx(50.1)
    assert bench.balance(settings[::-1], inputs[::-1], 0.5 * slope) == pytest.approx(50.6)


@pytest.mark.parametrize("settings, inputs, target", [
    ([1.0, 1.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0], [1.0, 1.0], 0.5),
    ([0.0, 1.0], [0.0, 1.0], 5.0),
    ([0.0, 1.0], [0.0, np.nan], 0.5),
    ([0.0], [0.0], 0.0),
])
def test_balance_refuses_what_it_cannot_place(settings, inputs, target):
    with pytest.raises(ValueError):
        bench.balance(settings, inputs, target)


SETTINGS = ((0.0, -1.0), (-0.5, 0.0), (0.0, 0.0), (0.5, 0.0), (0.0, 1.0))


def test_plane_through_duty_and_skew():
    values = [1.0 + 3.0 * duty - 2.0 * skew for duty, skew in SETTINGS]
    coefficients = bench.plane(SETTINGS, values)
    assert coefficients == pytest.approx([1.0, 3.0, -2.0])
    assert bench.plane_value(coefficients, 0.2, 0.5) == pytest.approx(1.0 + 0.6 - 1.0)
    assert bench.plane(SETTINGS[::-1], values[::-1]) == pytest.approx([1.0, 3.0, -2.0])


@pytest.mark.parametrize("settings, values", [
    (((-0.5, -1.0), (0.0, 0.0), (0.5, 1.0)), [0.0, 1.0, 2.0]),   # duty and skew moved together
    (SETTINGS, [0.0, 1.0, 2.0, 3.0]),
    (SETTINGS, [0.0, 1.0, np.nan, 3.0, 4.0]),
    (((0.0, 1.0),), [0.0]),
])
def test_plane_refuses_settings_that_cannot_part_duty_from_skew(settings, values):
    with pytest.raises(ValueError):
        bench.plane(settings, values)


def test_sources_meet_both_targets_with_a_cross_term():
    # dcdet's input follows the duty alone, qdet's the skew and, by half as much, the duty
    inputs_i = [13.0 * duty + 0.4 for duty, _ in SETTINGS]
    inputs_iq = [16.0 * skew - 8.0 * duty - 0.1 for duty, skew in SETTINGS]
    duty, skew = bench.sources_for(SETTINGS, inputs_i, inputs_iq, 0.9, 1.3)
    assert duty == pytest.approx(0.5 / 13.0)
    assert skew == pytest.approx((1.4 + 8.0 * duty) / 16.0)
    swapped = bench.sources_for(SETTINGS[::-1], inputs_i[::-1], inputs_iq[::-1], 0.9, 1.3)
    assert swapped == pytest.approx((duty, skew))
    with pytest.raises(ValueError):
        bench.sources_for(SETTINGS, inputs_i, inputs_iq, 0.9, 60.0)
    with pytest.raises(ValueError):
        bench.sources_for(SETTINGS, inputs_i, inputs_i, 0.9, 1.3)
    with pytest.raises(ValueError):
        bench.sources_for(SETTINGS, inputs_i, inputs_iq, np.nan, 1.3)


def test_line_of_keeps_the_settings_that_move_one_axis():
    points = ["skew low", "duty low", "middle", "duty high", "skew high"]
    assert bench.line_of(SETTINGS, points, 0) == ["duty low", "middle", "duty high"]
    assert bench.line_of(SETTINGS, points, 1) == ["skew low", "middle", "skew high"]
    with pytest.raises(ValueError):
        bench.line_of(((-0.5, -1.0), (0.0, 0.0), (0.5, 1.0)), points[:3], 0)


def test_bench_settings_part_duty_from_skew():
    assert bench.plane(bench.SETTINGS, np.zeros(len(bench.SETTINGS))) == pytest.approx([0.0, 0.0, 0.0])
    assert len(bench.line_of(bench.SETTINGS, bench.SETTINGS, 0)) >= 3
    assert len(bench.line_of(bench.SETTINGS, bench.SETTINGS, 1)) >= 3


def charging(tau, start=0.0, cycles=6, step=0.1 * PS):
    """An RC node charging from start toward a 0/0.7 V square drive of 50 % duty."""
    time, drive = square(50.0, delay=10 * PS, edge=2 * PS, cycles=cycles, step=step)
    drive = 0.7 * drive
    node = np.empty_like(time)
    node[0] = start
    for index in range(1, time.size):
        node[index] = node[index - 1] + (drive[index - 1] - node[index - 1]) * step / tau
    return time, node, drive


@pytest.mark.parametrize("tau", [5e-9, 11e-9])
def test_time_constant_of_a_charging_node(tau):
    time, node, drive = charging(tau)
    assert bench.time_constant(time, node, drive, 10 * PS, 4) == pytest.approx(tau, rel=0.01)


def test_time_constant_refuses_a_still_node():
    time, _, drive = charging(5e-9)
    with pytest.raises(ValueError):
        bench.time_constant(time, np.full_like(time, 0.35), drive, 10 * PS, 4)


@pytest.mark.parametrize("tau", [5e-9, 11e-9])
def test_steady_offset_of_a_square_drive(tau):
    time, drive = square(50.0, delay=20 * PS, edge=0.5 * PS, step=0.1 * PS)
    start = 20 * PS + PERIOD
    peak = PERIOD / (8 * tau)
    assert bench.steady_offset(time, drive, start, tau, start) == pytest.approx(-peak, rel=0.01)
    assert bench.steady_offset(time, drive, start, tau, start + PERIOD / 2) == pytest.approx(peak, rel=0.01)
    assert bench.steady_offset(time, drive, start, tau, start + PERIOD / 4) == pytest.approx(0.0, abs=0.01 * peak)
    assert bench.steady_offset(time, drive, start, tau, start - PERIOD / 2) == pytest.approx(peak, rel=0.01)


def test_steady_offset_follows_the_drive_and_refuses_a_bad_cycle():
    time, drive = square(50.0, delay=20 * PS, edge=0.5 * PS, step=0.1 * PS)
    start = 20 * PS + PERIOD
    assert bench.steady_offset(time, 1 - drive, start, 5e-9, start) == pytest.approx(PERIOD / 40e-9, rel=0.01)
    with pytest.raises(ValueError):
        bench.steady_offset(time, drive, start, 0.0, start)
    with pytest.raises(ValueError):
        bench.steady_offset(time, drive, time[-1] - PERIOD / 2, 5e-9, start)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_start_kick_is_the_first_period_s_extra_area(sign):
    time, drive = square(50.0, delay=20 * PS, edge=2 * PS, cycles=4)
    drive = 0.6 * drive
    steady = drive.copy()
    # the first 10 ps 0.2 V above (or below) the steady waveform
    drive = np.where(time < 10 * PS, drive + sign * 0.2, drive)
    difference = drive - steady
    area = float(np.sum(0.5 * (difference[1:] + difference[:-1]) * np.diff(time)))
    assert bench.start_kick(time, drive, 10e-9) == pytest.approx(area / 10e-9, rel=1e-3)
    assert bench.start_kick(time, drive, 10e-9) == pytest.approx(sign * 0.2 * 10 * PS / 10e-9, rel=0.05)
    assert bench.start_kick(time, steady, 10e-9) == pytest.approx(0.0, abs=1e-9)


def test_start_kick_refuses_a_short_run_or_a_bad_tau():
    time, drive = square(50.0, cycles=1)
    with pytest.raises(ValueError):
        bench.start_kick(time, drive, 10e-9)
    time, drive = square(50.0, cycles=3)
    with pytest.raises(ValueError):
        bench.start_kick(time, drive, 0.0)


def test_ripple_without_the_drift():
    time = np.arange(0.0, 3 * PERIOD, 0.25 * PS)
    triangle = 2e-3 * np.abs(np.mod(time, PERIOD) / PERIOD - 0.5)
    assert bench.ripple(time, triangle + 0.05 * time / 1e-9, 0.0) == pytest.approx(1e-3, rel=1e-3)
    assert bench.ripple(time, -triangle, 0.0) == pytest.approx(1e-3, rel=1e-3)


def test_ripple_refuses_a_cycle_past_the_end():
    time = np.arange(0.0, PERIOD, PS)
    with pytest.raises(ValueError):
        bench.ripple(time, np.zeros_like(time), 10 * PS)


# Stimulus

def test_schedule_searches_the_first_code_fully():
    decisions = bench.schedule([3, 4])
    assert [code for code, _ in decisions] == [3] * 10 + [4] * 6
    assert decisions[0] == (3, 32.0)
    assert decisions[9] == (3, 0.0)
    assert decisions[10] == (4, 2.0)
    assert sum(step for _, step in decisions[10:]) == pytest.approx(3.875)


def levels_at(points, instants):
    times, values = zip(*points)
    return np.interp(instants, times, values)


def test_trim_pins_follow_the_codes_msb_first():
    decisions = bench.schedule([5, 18])
    lines, stop = bench.comparator_stimulus(decisions, 0.7, 0.0)
    pins = {}
    for line in lines:
        if line.startswith("Vtrim"):
            words = line.split(None, 3)
            text = words[3][len("pwl("):-1].split()
            points = [(float(text[k][:-1]) * PS, float(text[k + 1])) for k in range(0, len(text), 2)]
            pins[int(words[0][len("Vtrim"):])] = points
    first = 5 * bench.CYCLE
    second = 12 * bench.CYCLE
    assert [levels_at(pins[bit], first) for bit in range(4, -1, -1)] == pytest.approx([0, 0, 0.7, 0, 0.7])
    assert [levels_at(pins[bit], second) for bit in range(4, -1, -1)] == pytest.approx([0.7, 0, 0, 0.7, 0])
    assert stop == pytest.approx(bench.RUN_LEAD + len(decisions) * bench.CYCLE)


def test_servo_steps_move_the_input_by_the_step():
    decisions = [(16, 4.0), (16, 0.5), (16, 0.0)]
    lines, _ = bench.comparator_stimulus(decisions, 0.7, 0.0)
    step = next(line for line in lines if line.startswith("Vstep"))
    text = step.split(None, 3)[3][len("pwl("):-1].split()
    points = [(float(text[k][:-1]) * PS, float(text[k + 1])) for k in range(0, len(text), 2)]
    area = bench.WINDOW - bench.WINDOW_RAMP
    for index, millivolts in enumerate((4.0, 0.5, 0.0)):
        middle = bench.RUN_LEAD + index * bench.CYCLE + bench.WINDOW_START + bench.WINDOW / 2
        current = levels_at(points, middle)
        assert current * area / bench.SERVO_FARADS == pytest.approx(millivolts * 1e-3, rel=1e-5, abs=1e-9)


def test_phase_sources_set_duty_and_skew():
    cycles = [(0.0, 0.0), (1.0, 2.0), (1.0, 2.0)]
    sources = bench.phase_points(cycles, 1.0)
    time = np.arange(0.0, 3.3 * PERIOD, 0.25 * PS)
    phases = [levels_at(sources[phase], time) for phase in range(4)]
    assert np.allclose(phases[0] + phases[2], 1.0)
    assert np.allclose(phases[1] + phases[3], 1.0)
    assert [phase[0] for phase in phases] == pytest.approx([0, 1, 1, 0])
    q_fall = bench.crossings(time, phases[1], 0.5, -1)[0]
    assert q_fall == pytest.approx(bench.DELAY - bench.QUARTER, abs=0.01 * PS)
    start = bench.DELAY + PERIOD - 5 * PS
    assert bench.pair_duty(time, phases[0], phases[2], start, start + PERIOD) == pytest.approx(51.0, abs=0.01)
    assert bench.iq_skew(time, phases, start, start + PERIOD) == pytest.approx((2.0 - 0.8) * PS, abs=0.01 * PS)


# Reading a run

def test_code_thresholds_mark_a_missed_code():
    codes = [0, 0, 0, 1, 1]
    levels = np.array([0.0, 10.0, 5.0, 5.0, 3.0])
    found = [0, 1, 1, 1, 1]
    table = bench.code_thresholds(codes, levels, found)
    assert table[0] == pytest.approx((2.5, 5.0))
    assert table[1] is None


def test_read_run_refuses_a_short_table(tmp_path):
    np.savetxt(tmp_path / "out.txt", np.array([[0.0, 1.0, 0.0, 2.0], [1e-12, 1.0, 1e-12, 2.0]]))
    time, columns = bench.read_run(tmp_path, "out.txt", ("a", "b"), "run")
    assert columns["b"] == pytest.approx([2.0, 2.0])
    with pytest.raises(SimulationError):
        bench.read_run(tmp_path, "out.txt", ("a", "b", "c"), "run")
    with pytest.raises((SimulationError, OSError)):
        bench.read_run(tmp_path, "missing.txt", ("a",), "run")


# Offsets of single devices

NETLIST = """* two cells
.subckt other a b vdd vss
Nx0 a b vss vss nmos_lvt l=20n nfin=1
.ends other
.subckt cell in out vdd vss
Npair0 out in vss vss nmos_lvt l=20n nfin=1  $ finger 1 of 3
Npair1 out in vss vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Npair2 out in vss vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nload out in vdd vdd pmos_lvt l=20n nfin=1
Rfilter in out 1k
.ends cell
"""


def test_device_groups_count_fingers_of_one_cell():
    assert bench.device_groups(NETLIST, "cell") == [("Npair0", 3), ("Nload", 1)]
    assert bench.device_groups(NETLIST, "other") == [("Nx0", 1)]
    with pytest.raises(ValueError):
        bench.device_groups(NETLIST, "missing")


def test_varied_offsets_one_device_before_its_comment():
    text = bench.varied(NETLIST, "Npair1", 0.02)
    lines = [line for line in text.splitlines() if "delvtrand" in line]
    assert lines == ["Npair1 out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.02  $ finger 2 of 3"]
    assert bench.varied(NETLIST, "Nload", -0.02).count("delvtrand=-0.02") == 1
    with pytest.raises(ValueError):
        bench.varied(NETLIST, "Nmissing", 0.02)
    with pytest.raises(ValueError):
        bench.varied(text, "Npair1", 0.02)


def test_spread_counts_each_finger():
    assert bench.spread([1.0, -2.0], [4, 1]) == pytest.approx(np.sqrt(8.0))
    assert bench.spread([0.5], [16]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        bench.spread([1.0, np.nan], [1, 1])
    with pytest.raises(ValueError):
        bench.spread([1.0], [0])
    with pytest.raises(ValueError):
        bench.spread([], [])


# Trim reach

def test_trim_reach_takes_the_nearer_end():
    table = np.linspace(30.0, -32.0, 32)
    middle = 0.5 * (table[15] + table[16])
    assert bench.trim_reach(table) == pytest.approx(30.0 - middle)
    flipped = -table[::-1]
    assert bench.trim_reach(flipped) == pytest.approx(30.0 - middle)


def test_trim_reach_from_four_codes():
    assert bench.trim_reach({0: 24.0, 15: 1.0, 16: -1.0, 31: -20.0}) == pytest.approx(20.0)
    assert bench.trim_reach({0: 20.0, 15: 1.0, 16: -1.0, 31: -24.0}) == pytest.approx(20.0)


def test_trim_reach_of_a_trim_that_runs_backwards_fails():
    with pytest.raises(ValueError):
        bench.trim_reach({0: -24.0, 15: -1.0, 16: 1.0, 31: 20.0})


@pytest.mark.parametrize("table", [{0: 24.0, 15: 1.0, 31: -20.0}, {0: 24.0, 15: 1.0, 16: np.nan, 31: -20.0},
                                   np.zeros(8)])
def test_trim_reach_of_a_short_or_garbled_table_fails(table):
    with pytest.raises(ValueError):
        bench.trim_reach(table)
