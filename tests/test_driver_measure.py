import numpy as np
import pytest

from tunvik import driver_bench as bench
from tunvik.spice import SimulationError

UI = bench.UNIT_INTERVAL


def line_waveform(bits, first_level, settled_level, tau=4e-12, step=0.25e-12):
    """Differential NRZ with a de-emphasised first bit after each transition and single-pole edges."""
    targets = []
    for index, bit in enumerate(bits):
        sign = 1 if bit else -1
        changed = index == 0 or bits[index - 1] != bit
        targets.append(sign * (first_level if changed else settled_level))
    time = np.arange(0, len(bits) * UI, step)
    value = np.empty_like(time)
    level = targets[0]
    for index, at in enumerate(time):
        target = targets[min(int(at / UI), len(bits) - 1)]
        level += (target - level) * (1 - np.exp(-step / tau))
        value[index] = level
    return time, value


@pytest.fixture(scope="module")
def deemphasised():
    bits = bench.line_pattern(8, 4)
    return line_waveform(bits, 0.4, 0.1)


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 6.0])
    assert bench.sample(time, value, 1.5) == pytest.approx(4.0)
    with pytest.raises(SimulationError):
        bench.sample(time, value, 2.5)
    with pytest.raises(SimulationError):
        bench.sample(time, np.array([0.0, np.nan, 1.0]), 0.5)
    with pytest.raises(SimulationError):
        bench.sample(time, value[:2], 0.5)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 2001)
    value = np.sin(2 * np.pi * 2e9 * time + 0.1)
    found = bench.crossings(time, value, after=1e-12)
    assert [sense for _, sense in found] == [-1, 1, -1, 1]
    assert found[0][0] == pytest.approx((np.pi - 0.1) / (2 * np.pi * 2e9), rel=1e-3)
    assert [sense for _, sense in bench.crossings(time, -value, after=1e-12)] == [1, -1, 1, -1]


def test_levels_swing_and_deemphasis_known_answer(deemphasised):
    time, value = deemphasised
    levels = bench.run_levels(time, value, 8, 4, +1, after=4 * UI)
    assert [direction for direction, _, _ in levels] == [1, -1, 1, -1]
    for direction, first, settled in levels:
        assert first == pytest.approx(0.4 * direction, abs=0.01)
        assert settled == pytest.approx(0.1 * direction, abs=0.002)
    assert bench.swing_vppd(levels) == pytest.approx(0.2, abs=0.004)
    assert bench.worst_deemphasis_db(levels) == pytest.approx(20 * np.log10(4), abs=0.2)


def test_levels_refuse_a_swapped_output(deemphasised):
    time, value = deemphasised
    with pytest.raises(SimulationError):
        bench.run_levels(time, -value, 8, 4, +1, after=4 * UI)


def test_levels_refuse_missing_runs(deemphasised):
    time, value = deemphasised
    with pytest.raises(SimulationError):
        bench.run_levels(time, value, 8, 5, +1, after=4 * UI)
    with pytest.raises(SimulationError):
        bench.run_levels(time, value, 8, 2, +1, after=time[-1])


def test_levels_refuse_ringing_inside_a_run(deemphasised):
    time, value = deemphasised
    broken = value.copy()
    broken[(time > 12 * UI) & (time < 12.2 * UI)] = -0.05
    with pytest.raises(SimulationError):
        bench.run_levels(time, broken, 8, 4, +1, after=4 * UI)


def test_swing_takes_the_worst_runs_in_either_order():
    levels = [(1, 0.3, 0.20), (-1, -0.3, -0.19), (1, 0.3, 0.18), (-1, -0.3, -0.21)]
    assert bench.swing_vppd(levels) == pytest.approx(0.37)
    assert bench.swing_vppd(levels[::-1]) == pytest.approx(0.37)
    with pytest.raises(SimulationError):
        bench.swing_vppd([(1, 0.3, 0.2)])


def test_deemphasis_takes_the_worst_run_in_either_order():
    levels = [(1, 0.4, 0.1), (-1, -0.3, -0.1)]
    expected = 20 * np.log10(3)
    assert bench.worst_deemphasis_db(levels) == pytest.approx(expected)
    assert bench.worst_deemphasis_db(levels[::-1]) == pytest.approx(expected)


def test_deemphasis_refuses_signs_and_zeros():
    assert bench.deemphasis_db(-0.4, -0.1) == pytest.approx(12.04, abs=0.01)
    with pytest.raises(SimulationError):
        bench.deemphasis_db(0.4, -0.1)
    with pytest.raises(SimulationError):
        bench.deemphasis_db(0.4, 0.0)
    with pytest.raises(SimulationError):
        bench.worst_deemphasis_db([])


def output_voltages(supply, load, on_current, off_current, termination=100.0):
    # Nodal equations of the two loads and the termination, with txn on the on side.
    conductance = np.array([[1 / load + 1 / termination, -1 / termination],
                            [-1 / termination, 1 / load + 1 / termination]])
    drawn = np.array([supply / load - off_current, supply / load - on_current])
    return np.linalg.solve(conductance, drawn)


def test_off_side_share_known_answer():
    positive, negative = output_voltages(0.7, 50.0, 8e-3, 0.4e-3)
    assert positive > negative
    assert bench.off_side_share(0.7, positive, negative, 50.0) == pytest.approx(0.4 / 8.4, rel=1e-6)
    assert bench.off_side_share(0.7, negative, positive, 50.0) == pytest.approx(0.4 / 8.4, rel=1e-6)
    small_positive, small_negative = output_voltages(0.7, 50.0, 8e-3, 0.2e-3)
    assert bench.off_side_share(0.7, small_positive, small_negative, 50.0) == pytest.approx(0.2 / 8.2, rel=1e-6)


def test_off_side_share_refuses_no_current():
    with pytest.raises(SimulationError):
        bench.off_side_share(0.7, 0.7, 0.7, 50.0)


def test_average_of_a_ramp_and_a_bad_window():
    time = np.linspace(0, 1e-9, 101)
    assert bench.average(time, 3 * np.ones_like(time), 0.2e-9, 0.6e-9) == pytest.approx(3)
    assert bench.average(time, time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)
    with pytest.raises(SimulationError):
        bench.average(time, time, 0.5e-9, 1.5e-9)
    with pytest.raises(SimulationError):
        bench.average(time, time, 0.6e-9, 0.2e-9)


def exponential_edge(tau, rising=True):
    time = np.arange(0, 200e-12, 0.25e-12)
    edge = 50e-12
    fraction = np.where(time < edge, 0.0, 1 - np.exp(-(time - edge) / tau))
    value = -0.25 + 0.5 * fraction
    return time, (value if rising else -value), edge + tau * np.log(2)


def test_time_constant_known_answer_both_ways():
    for tau in (5e-12, 10e-12):
        time, value, middle = exponential_edge(tau)
        assert bench.time_constant(time, value, middle, -0.25, 0.25) == pytest.approx(tau, rel=0.02)
        time, value, middle = exponential_edge(tau, rising=False)
        assert bench.time_constant(time, value, middle, -0.25, 0.25) == pytest.approx(tau, rel=0.02)


def test_time_constant_refuses_a_flat_or_bad_edge():
    time, value, middle = exponential_edge(8e-12)
    with pytest.raises(SimulationError):
        bench.time_constant(time, np.zeros_like(value), middle, -0.25, 0.25)
    with pytest.raises(SimulationError):
        bench.time_constant(time, value, middle, 0.25, -0.25)


def test_corner_frequency_of_a_single_pole():
    frequency = np.logspace(9, 11.5, 201)
    for corner in (10e9, 20e9):
        magnitude = 300 / np.abs(1 + 1j * frequency / corner)
        assert bench.corner_frequency(frequency, magnitude) == pytest.approx(corner, rel=0.01)


def test_corner_frequency_refuses_flat_or_garbled_input():
    frequency = np.logspace(9, 10, 11)
    with pytest.raises(SimulationError):
        bench.corner_frequency(frequency, np.ones_like(frequency))
    with pytest.raises(SimulationError):
        bench.corner_frequency(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(SimulationError):
        bench.corner_frequency(frequency[:5], np.ones(4))


def test_code_bits_most_significant_first():
    assert bench.code_bits(80, 8) == [0, 1, 0, 1, 0, 0, 0, 0]
    assert bench.code_bits(128, 8) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert bench.code_bits(48, 6) == [1, 1, 0, 0, 0, 0]
    with pytest.raises(SimulationError):
        bench.code_bits(64, 6)


def test_codes_must_share_128_units():
    assert bench.checked_codes({"pre": 0, "main": 80, "post": 48, "null": 0})
    with pytest.raises(SimulationError):
        bench.checked_codes({"pre": 16, "main": 80, "post": 48, "null": 0})


def test_phases_rise_forty_picoseconds_apart():
    for phase in range(4):
        changes = bench.phase_changes(phase, 1e-9)
        rises = [at for at, bit in changes[1:] if bit == 1]
        falls = [at for at, bit in changes[1:] if bit == 0]
        expected = bench.START + phase * UI
        assert min(abs(at - expected) for at in rises) < 1e-15
        assert np.allclose(np.diff(rises), bench.CYCLE)
        following = [at for at in falls if at > rises[0]][0]
        assert following - rises[0] == pytest.approx(bench.CYCLE / 2)


def test_streams_carry_their_cursor():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    main = dict((round((at - bench.START) / UI) + 1, bit) for at, bit in bench.stream_values(bits, "main", 2))
    post = dict((round((at - bench.START) / UI) + 1, bit) for at, bit in bench.stream_values(bits, "post", 2))
    pre = dict((round((at - bench.START) / UI) + 1, bit) for at, bit in bench.stream_values(bits, "pre", 2))
    assert main[2] == bits[2] and main[6] == bits[6]
    assert post[2] == bits[1] and post[6] == bits[5]
    assert pre[2] == bits[3] and pre[6] == bits[7]


def test_stream_holds_its_bit_across_its_window():
    bits = bench.line_pattern(8, 2)
    for leg in range(4):
        values = bench.stream_values(bits, "main", leg)
        for (start, bit), (stop, _) in zip(values, values[1:]):
            line = round((start - bench.START) / UI) + 1
            window = bench.START + UI * (line + 1)
            assert start + bench.EDGE < window and window + UI < stop
            assert bit == bits[min(line, len(bits) - 1)]
