import numpy as np
import pytest

from tunvik import clockpath_bench as bench
from tunvik import spice

PS = 1e-12


def clock(duty_pct, period=160 * PS, rise=10 * PS, fall=10 * PS, delay=20 * PS, cycles=4, step=0.25 * PS):
    """Trapezoid clock from 0 to 1 whose 50 % crossings give the stated duty."""
    high = duty_pct / 100 * period
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay + rise, period) - rise
    values = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((phase - high) / fall + 0.5, 0, 1)
    return time, np.clip(values - down, 0, 1)


def test_crossings_of_a_ramp():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert bench.crossings(time, values, 0.25, 1) == pytest.approx([2.5 * PS])
    assert bench.crossings(time, values, 0.25, -1) == pytest.approx([27.5 * PS])


def test_crossings_reject_garbled_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        bench.crossings(time, np.array([0.0, 1.0]), 0.5, 1)
    with pytest.raises(ValueError):
        bench.crossings(time, np.array([0.0, np.nan, 1.0]), 0.5, 1)
    with pytest.raises(ValueError):
        bench.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, 1)
    with pytest.raises(ValueError):
        bench.crossings(time, np.array([0.0, 1.0, 0.0]), 0.5, 0)


@pytest.mark.parametrize("expected", [30.0, 50.0, 62.5])
def test_duty_of_known_clock(expected):
    time, values = clock(expected, rise=8 * PS, fall=14 * PS)
    assert bench.duty(time, values, 0.5, 160 * PS, 100 * PS, 500 * PS) == pytest.approx(expected, abs=0.01)


def test_duty_sees_the_inverted_clock():
    time, values = clock(30.0)
    assert bench.duty(time, 1 - values, 0.5, 160 * PS, 100 * PS, 500 * PS) == pytest.approx(70.0, abs=0.01)


def test_duty_fails_without_pulses():
    time = np.linspace(0, 500 * PS, 1001)
    with pytest.raises(ValueError):
        bench.duty(time, np.zeros_like(time), 0.5, 160 * PS, 0, 500 * PS)


def test_duty_fails_on_a_pulse_cut_short():
    time, values = clock(50.0, delay=100 * PS, cycles=2)
    with pytest.raises(ValueError):
        bench.duty(time, values, 0.5, 160 * PS, 0, 320 * PS)


def test_pulse_widths_per_cycle():
    time = np.arange(0, 480 * PS, 0.25 * PS)
    values = ((time > 10 * PS) & (time < 70 * PS)) | ((time > 170 * PS) & (time < 260 * PS))
    starts, widths = bench.pulse_widths(time, values.astype(float), 0.5, 0, 320 * PS)
    assert starts == pytest.approx([10.125 * PS, 170.125 * PS])
    assert widths == pytest.approx([59.75 * PS, 89.75 * PS])


def test_phase_skew_of_an_ideal_grid():
    edges = np.array([5.0, 45.0, 85.0, 125.0]) * PS
    assert bench.phase_skew(edges) == pytest.approx(np.zeros(4), abs=1e-18)


@pytest.mark.parametrize("late, early", [(1, 3), (3, 1)])
def test_phase_skew_picks_each_phase(late, early):
    edges = np.array([0.0, 40.0, 80.0, 120.0]) * PS
    edges[late] += 2 * PS
    edges[early] -= 1 * PS
    skew = bench.phase_skew(edges)
    assert skew[late] == pytest.approx(1.75 * PS)
    assert skew[early] == pytest.approx(-1.25 * PS)
    assert np.max(np.abs(skew)) == pytest.approx(1.75 * PS)
    assert np.sum(skew) == pytest.approx(0, abs=1e-18)


def test_phase_skew_wraps_over_the_period():
    edges = np.array([150.0, 190.0, 70.0, 110.0]) * PS
    assert bench.phase_skew(edges) == pytest.approx(np.zeros(4), abs=1e-18)


def test_phase_skew_rejects_missing_edges():
    with pytest.raises(ValueError):
        bench.phase_skew([0.0])
    with pytest.raises(ValueError):
        bench.phase_skew([0.0, np.nan, 80e-12, 120e-12])


def test_spacing_error():
    edges = np.array([0.0, 41.0, 80.0, 120.0]) * PS
    assert bench.spacing_error(edges) == pytest.approx(1 * PS)
    edges = np.array([0.0, 40.0, 80.0, 122.0]) * PS
    assert bench.spacing_error(edges) == pytest.approx(2 * PS)


@pytest.mark.parametrize("rise, fall", [(10, 20), (20, 10)])
def test_transition_times_both_edges(rise, fall):
    time, values = clock(50.0, rise=rise * PS, fall=fall * PS)
    times = bench.transition_times(time, values, 0.2, 0.8, 100 * PS, 500 * PS)
    assert np.max(times) == pytest.approx(0.6 * max(rise, fall) * PS, rel=1e-3)
    assert np.min(times) == pytest.approx(0.6 * min(rise, fall) * PS, rel=1e-3)


def test_transition_times_fail_on_a_short_swing():
    time, values = clock(50.0)
    with pytest.raises(ValueError):
        bench.transition_times(time, 0.7 * values, 0.2, 0.8, 100 * PS, 500 * PS)
    with pytest.raises(ValueError):
        bench.transition_times(time, values, 0.8, 0.2, 100 * PS, 500 * PS)


def test_mean_over_a_window():
    time = np.array([0.0, 10.0, 20.0]) * PS
    values = np.array([0.0, 2.0, 0.0])
    assert bench.mean_over(time, values, 0, 20 * PS) == pytest.approx(1.0)
    assert bench.mean_over(time, values, 5 * PS, 10 * PS) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        bench.mean_over(time, values, 5 * PS, 30 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_code_steps_finds_the_largest_step(sign):
    codes = np.arange(64)
    duties = 40 + 0.3 * codes
    duties[32:] += sign * 0.9
    table, largest = bench.code_steps(codes, duties)
    assert table == pytest.approx(duties)
    assert largest == pytest.approx(abs(0.3 + sign * 0.9))


def test_code_steps_averages_repeated_codes():
    codes = np.concatenate((np.arange(33), np.arange(31, 64)))
    duties = np.concatenate((40 + 0.3 * np.arange(33), 40.1 + 0.3 * np.arange(31, 64)))
    table, largest = bench.code_steps(codes, duties)
    assert table[31] == pytest.approx(40.05 + 0.3 * 31)
    assert largest == pytest.approx(0.35)


def test_code_steps_fails_on_a_missing_code():
    codes = np.delete(np.arange(64), 17)
    with pytest.raises(ValueError):
        bench.code_steps(codes, 40 + 0.3 * codes)
    with pytest.raises(ValueError):
        bench.code_steps(np.arange(64), np.full(64, np.nan))


def test_code_bits_most_significant_first():
    assert bench._bits(32) == [1, 0, 0, 0, 0, 0]
    assert bench._bits(5) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        bench._bits(64)


def test_code_sources_switch_once_a_cycle():
    lines = bench._code_sources("code", [31, 31, 32], 20 * PS)
    msb = [line for line in lines if line.startswith("Vcode5 ")][0]
    lsb = [line for line in lines if line.startswith("Vcode0 ")][0]
    assert msb.count("{vdd}") == 1 and lsb.count("{vdd}") == 2
    assert "329.5p" in msb and "334.5p" in msb


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        bench.main()
