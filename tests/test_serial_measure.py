import numpy as np
import pytest

from tunvik import prbs
from tunvik import serial_bench as bench
from tunvik.serial_bench import MeasurementError

VDD = 0.7
PS = 1e-12


def trapezoid(time, rises, falls, edge=10 * PS, vdd=VDD):
    """Rail-to-rail wave with linear edges centred on the given times."""
    wave = np.zeros_like(time)
    events = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    level = 0.0
    for when, target in events:
        ramp = np.clip((time - (when - edge / 2)) / edge, 0, 1)
        after = time >= when - edge / 2
        if target:
            wave[after] = (level + (1 - level) * ramp[after]) * vdd
        else:
            wave[after] = (level * (1 - ramp[after])) * vdd
        level = float(target)
    return wave


def phases(time, period=160 * PS, order=(0, 1, 2, 3), offset=20 * PS):
    waves = []
    for phase in order:
        rises = np.arange(offset + phase * period / 4, time[-1], period)
        waves.append(trapezoid(time, rises, rises + period / 2))
    return waves


# crossings

def test_crossings_of_a_ramp():
    time = np.linspace(0, 10 * PS, 11)
    wave = np.linspace(0, 1, 11)
    assert crossings_close(bench.crossings(time, wave, 0.25, +1), [2.5 * PS])
    assert bench.crossings(time, wave, 0.25, -1).size == 0


def test_crossings_keep_direction():
    time = np.linspace(0, 400 * PS, 4001)
    wave = trapezoid(time, [100 * PS], [300 * PS])
    assert crossings_close(bench.crossings(time, wave, VDD / 2, +1), [100 * PS])
    assert crossings_close(bench.crossings(time, wave, VDD / 2, -1), [300 * PS])
    assert crossings_close(bench.crossings(time, wave, VDD / 2), [100 * PS, 300 * PS])


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_crossings_reject_garbled_input(time, wave):
    with pytest.raises(MeasurementError):
        bench.crossings(time, wave, 0.5)


def crossings_close(found, expected):
    return len(found) == len(expected) and np.allclose(found, expected, atol=0.05 * PS, rtol=0)


# windows

def test_windows_follow_the_phases():
    time = np.linspace(0, 800 * PS, 8001)
    found = bench.windows(time, phases(time), VDD / 2)
    legs = [leg for _, _, leg in found]
    assert legs[:8] == [0, 1, 2, 3, 0, 1, 2, 3]
    start, end, leg = found[0]
    assert leg == 0
    assert start == pytest.approx(60 * PS, abs=0.1 * PS)
    assert end == pytest.approx(100 * PS, abs=0.1 * PS)
    start, end, leg = found[2]
    assert start == pytest.approx(140 * PS, abs=0.1 * PS)
    assert end == pytest.approx(180 * PS, abs=0.1 * PS)


def test_windows_reject_swapped_phases():
    time = np.linspace(0, 800 * PS, 8001)
    with pytest.raises(MeasurementError):
        bench.windows(time, phases(time, order=(0, 3, 2, 1)), VDD / 2)


def test_windows_need_four_phases():
    time = np.linspace(0, 800 * PS, 8001)
    with pytest.raises(MeasurementError):
        bench.windows(time, phases(time)[:3], VDD / 2)


# levels and settling

def test_window_value_reads_rails_and_glitches():
    time = np.linspace(0, 200 * PS, 2001)
    high = trapezoid(time, [20 * PS], [])
    assert bench.window_value(time, high, 50 * PS, 90 * PS, VDD) == 1
    assert bench.window_value(time, VDD - high, 50 * PS, 90 * PS, VDD) == 0
    glitch = trapezoid(time, [20 * PS, 75 * PS], [70 * PS])
    assert bench.window_value(time, glitch, 50 * PS, 90 * PS, VDD) is None
    with pytest.raises(MeasurementError):
        bench.window_value(time, high, 150 * PS, 250 * PS, VDD)


def test_settled_time_is_entry_into_the_band():
    time = np.linspace(0, 200 * PS, 2001)
    rise = trapezoid(time, [50 * PS], [], edge=20 * PS)
    # 10 % band: the 20 ps edge centred on 50 ps reaches 90 % at 58 ps
    assert bench.settled_time(time, rise, 120 * PS, 1, VDD) == pytest.approx(58 * PS, abs=0.05 * PS)
    fall = VDD - rise
    assert bench.settled_time(time, fall, 120 * PS, 0, VDD) == pytest.approx(58 * PS, abs=0.05 * PS)
    assert bench.settled_time(time, rise, 40 * PS, 1, VDD) is None


# setup and hold

def test_setup_hold_about_rising_edges():
    time = np.linspace(0, 700 * PS, 7001)
    clock = trapezoid(time, [100 * PS, 420 * PS], [260 * PS, 580 * PS])
    data = trapezoid(time, [70 * PS], [470 * PS])
    setups, holds = bench.setup_hold(time, data, clock, VDD / 2, 320 * PS)
    assert np.allclose(setups, [30 * PS], atol=0.05 * PS)
    assert np.allclose(holds, [50 * PS], atol=0.05 * PS)


def test_worst_setup_hold_in_both_orders():
    time = np.linspace(0, 700 * PS, 7001)
    clock = trapezoid(time, [100 * PS, 420 * PS], [260 * PS, 580 * PS])
    early = trapezoid(time, [40 * PS], [500 * PS])
    late = trapezoid(time, [80 * PS], [440 * PS])
    for pairs in ([(early, clock), (late, clock)], [(late, clock), (early, clock)]):
        setup, hold = bench.worst_setup_hold(time, pairs, VDD / 2, 320 * PS)
        assert setup == pytest.approx(20 * PS, abs=0.05 * PS)
        assert hold == pytest.approx(20 * PS, abs=0.05 * PS)


def test_worst_setup_hold_fails_without_transitions():
    time = np.linspace(0, 700 * PS, 7001)
    clock = trapezoid(time, [100 * PS, 420 * PS], [260 * PS, 580 * PS])
    with pytest.raises(MeasurementError):
        bench.worst_setup_hold(time, [(np.zeros_like(time), clock)], VDD / 2, 320 * PS)


# divider

def divided(time, edges, step, delay):
    toggles = edges[::step] + delay
    return trapezoid(time, toggles[0::2], toggles[1::2])


def divider_waves(delays=(20 * PS, 40 * PS, 60 * PS)):
    time = np.linspace(0, 4000 * PS, 40001)
    rises = np.arange(30 * PS, time[-1], 160 * PS)
    ck = trapezoid(time, rises, rises + 80 * PS)
    edges = rises[rises > 250 * PS]
    outputs = [divided(time, edges, 2 ** order, delay) for order, delay in enumerate(delays)]
    return time, ck, outputs


def test_divider_clean():
    time, ck, outputs = divider_waves()
    assert bench.divider_errors(time, ck, outputs, 250 * PS, VDD) == 0


def test_divider_one_edge_late_start():
    time, ck, outputs = divider_waves()
    rises = np.arange(30 * PS, time[-1], 160 * PS)
    edges = rises[rises > 250 * PS]
    outputs[1] = divided(time, edges[1:], 2, 40 * PS)
    assert bench.divider_errors(time, ck, outputs, 250 * PS, VDD) > 0


def test_divider_high_at_release():
    time, ck, outputs = divider_waves()
    outputs[2] = VDD - outputs[2]
    assert bench.divider_errors(time, ck, outputs, 250 * PS, VDD) > 0


def test_divider_needs_clock_edges():
    time, ck, outputs = divider_waves()
    with pytest.raises(MeasurementError):
        bench.divider_errors(time, np.zeros_like(time), outputs, 250 * PS, VDD)


# cursor streams

def stream_waves(time, found, line, first, latency_shift=None, change=60 * PS):
    """Ideal retime outputs for a line sequence starting at window index first."""
    waves = {}
    for name, offset in (("main", 0), ("pre", 1), ("post", -1)):
        for leg in range(4):
            rises, falls, level = [], [], 0
            for index, (start, _, window_leg) in enumerate(found):
                if window_leg != leg:
                    continue
                bit = index - first + offset
                value = int(line[bit]) if 0 <= bit < len(line) else 0
                if name == latency_shift:
                    value = int(line[bit - 1]) if 0 <= bit - 1 < len(line) else 0
                if value != level:
                    (rises if value else falls).append(start - change)
                    level = value
            wave = trapezoid(time, rises, falls)
            waves["%s%d" % (name, leg)] = wave
            waves["%sb%d" % (name, leg)] = VDD - wave
    return waves


def stream_case(**options):
    time = np.linspace(0, 4000 * PS, 40001)
    found = bench.windows(time, phases(time), VDD / 2)
    line = prbs.prbs7(32)[16:]
    first = 4
    return time, found, line, first, stream_waves(time, found, line, first, **options)


def test_streams_clean_with_known_margin():
    time, found, line, first, waves = stream_case()
    errors, checked, margin, start = bench.check_streams(time, waves, found, line, VDD)
    assert errors == 0
    assert checked == 14
    # a 10 ps edge centred 60 ps ahead reaches 90 % 56 ps ahead
    assert margin == pytest.approx(56 * PS, abs=0.1 * PS)
    assert start == pytest.approx(found[first][0])


def test_streams_catch_pre_and_post_swapped():
    time, found, line, first, waves = stream_case()
    for leg in range(4):
        for suffix in ("%d", "b%d"):
            pre, post = "pre" + suffix % leg, "post" + suffix % leg
            waves[pre], waves[post] = waves[post], waves[pre]
    errors, _, _, _ = bench.check_streams(time, waves, found, line, VDD)
    assert errors > 10


def test_streams_catch_a_late_pre():
    time, found, line, first, waves = stream_case(latency_shift="pre")
    errors, _, _, _ = bench.check_streams(time, waves, found, line, VDD)
    expected = sum(1 for bit in range(1, 15) if line[bit] != line[bit + 1])
    assert errors == expected


def test_streams_catch_a_flipped_complement():
    time, found, line, first, waves = stream_case()
    waves["mainb2"] = waves["main2"].copy()
    errors, _, _, _ = bench.check_streams(time, waves, found, line, VDD)
    assert errors == sum(1 for bit in range(1, 15) if (first + bit) % 4 == 2)


def test_streams_report_late_settling():
    time, found, line, first, waves = stream_case(change=20 * PS)
    _, _, margin, _ = bench.check_streams(time, waves, found, line, VDD)
    assert margin == pytest.approx(16 * PS, abs=0.1 * PS)


def test_streams_fail_on_a_short_record():
    time, found, line, first, waves = stream_case()
    with pytest.raises(MeasurementError):
        bench.check_streams(time, waves, found, prbs.prbs7(200), VDD)


def test_streams_fail_on_a_missing_output():
    time, found, line, first, waves = stream_case()
    del waves["post3"]
    with pytest.raises(KeyError):
        bench.check_streams(time, waves, found, line, VDD)


# netlist levels

def test_missing_levels_in_order():
    text = ".subckt FLOP d ck ckb q qb vdd vss\n.ends\n  .SUBCKT mux2 a b ck y vdd vss\n.ends\n"
    assert bench.missing_levels(text) == ["toggle", "retime", "clkdiv", "ser16"]


def test_streams_worst_settle_in_either_leg():
    for late in (0, 3):
        time = np.linspace(0, 4000 * PS, 40001)
        found = bench.windows(time, phases(time), VDD / 2)
        line = prbs.prbs7(32)[16:]
        waves = stream_waves(time, found, line, 4)
        slow = stream_waves(time, found, line, 4, change=30 * PS)
        for name in ("main", "pre", "post"):
            for suffix in ("%d", "b%d"):
                waves[name + suffix % late] = slow[name + suffix % late]
        _, _, margin, _ = bench.check_streams(time, waves, found, line, VDD)
        assert margin == pytest.approx(26 * PS, abs=0.1 * PS)


def test_align_rejects_an_ambiguous_fit():
    with pytest.raises(MeasurementError):
        bench.align([0] * 12, [0, 0, 0, 0], [0, 1, 2, 3] * 3)


def test_waves_from_table_checks_columns():
    names = bench._vectors()
    table = np.zeros((5, len(names) + 1))
    table[:, 0] = np.arange(5)
    time, waves = bench.waves_from_table(table)
    assert set(waves) == set(names)
    with pytest.raises(MeasurementError):
        bench.waves_from_table(table[:, :-1])

