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


def quadrature(skew_rise_ps=0.0, skew_fall_ps=0.0, start=20.0):
    """Four phases whose pair crossings put Q late by the given amounts on rising and falling crossings."""
    time, p0 = clock(50.0, delay=start * PS, cycles=5)
    q_duty = (80.0 + skew_fall_ps - skew_rise_ps) / 160 * 100
    _, p1 = clock(q_duty, delay=(start + 40 + skew_rise_ps) * PS, cycles=5)
    return time, [p0, p1, 1 - p0, 1 - p1]


def test_pair_crossings_of_complements():
    time, phases = quadrature()
    rising = bench.pair_crossings(time, phases[0], phases[2], 1)
    falling = bench.pair_crossings(time, phases[0], phases[2], -1)
    assert rising[:2] == pytest.approx([20 * PS, 180 * PS], abs=1e-3 * PS)
    assert falling[:2] == pytest.approx([100 * PS, 260 * PS], abs=1e-3 * PS)


@pytest.mark.parametrize("skew", [1.5, -2.5])
def test_iq_skew_sign_and_size(skew):
    time, phases = quadrature(skew, skew)
    assert bench.iq_skew(time, *phases, 150 * PS, 470 * PS) == pytest.approx(skew * PS, abs=1e-3 * PS)


def test_iq_skew_averages_rising_and_falling_crossings():
    time, phases = quadrature(3.0, 1.0)
    assert bench.iq_skew(time, *phases, 150 * PS, 470 * PS) == pytest.approx(2.0 * PS, abs=1e-3 * PS)
    time, phases = quadrature(1.0, 3.0)
    assert bench.iq_skew(time, *phases, 150 * PS, 470 * PS) == pytest.approx(2.0 * PS, abs=1e-3 * PS)


def test_iq_skew_is_q_against_i():
    time, phases = quadrature(2.0, 2.0)
    rotated = [phases[1], phases[2], phases[3], phases[0]]
    # rotated by one phase, p2 follows p1 by a quarter period less the skew
    assert bench.iq_skew(time, *rotated, 150 * PS, 470 * PS) == pytest.approx(-2.0 * PS, abs=1e-3 * PS)


def test_iq_skew_fails_without_crossings():
    time, phases = quadrature()
    with pytest.raises(ValueError):
        bench.iq_skew(time, *phases, 30 * PS, 90 * PS)
    flat = np.full_like(time, 0.5)
    with pytest.raises(ValueError):
        bench.iq_skew(time, phases[0], flat, phases[2], flat, 150 * PS, 470 * PS)
    garbled = phases[1].copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        bench.iq_skew(time, phases[0], garbled, phases[2], phases[3], 150 * PS, 470 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_code_steps_of_the_iq_sweep(sign):
    codes = np.arange(32)
    skews = -6.5 + 0.42 * codes
    skews[16:] += sign * 0.9
    table, largest = bench.code_steps(codes, skews, 32)
    assert table == pytest.approx(skews)
    assert largest == pytest.approx(abs(0.42 + sign * 0.9))
    with pytest.raises(ValueError):
        bench.code_steps(codes[:-1], skews[:-1], 32)


@pytest.mark.parametrize("values, expected", [([50.1, 50.0, 49.7], 0.3), ([49.9, 50.0, 50.2], 0.2)])
def test_largest_shift_in_both_directions(values, expected):
    assert bench.largest_shift(values, 1) == pytest.approx(expected)


def test_largest_shift_fails_on_garbled_values():
    with pytest.raises(ValueError):
        bench.largest_shift([50.0, np.nan], 0)
    with pytest.raises(ValueError):
        bench.largest_shift([], 0)


def test_iq_code_bits_and_sources():
    assert bench._bits(16, 5) == [1, 0, 0, 0, 0]
    assert bench._bits(15, 5) == [0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        bench._bits(32, 5)
    lines = bench._code_sources("iqq", [15, 15, 16], 20 * PS, 5, 12 * PS)
    assert [line.split()[0] for line in lines if line.startswith("V")] == ["Viqq4", "Viqq3", "Viqq2", "Viqq1", "Viqq0"]
    msb = [line for line in lines if line.startswith("Viqq4 ")][0]
    assert "325.5p" in msb and "330.5p" in msb


def test_deck_gives_i_the_complement_code(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("* cells\n")
    text = bench.deck(header, netlist, [32, 32], [32, 32], 320 * PS, "out.txt", iq=[16, 16])
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("Viq")}
    assert "{vdd}" in sources["Viqq4"] and all("{vdd}" not in sources["Viqq%d" % bit] for bit in range(4))
    assert "{vdd}" not in sources["Viqi4"] and all("{vdd}" in sources["Viqi%d" % bit] for bit in range(4))
    assert "Xiqtrimi i iqi4 iqi3 iqi2 iqi1 iqi0 ti vdd 0 iqtrim" in text
    assert "Xdcci ti " in text and "Xdccq tq " in text


def test_cycle_start_sits_a_quarter_period_ahead():
    assert bench.cycle_start(20 * PS, 3, 90 * PS) == pytest.approx((20 + 480 + 90 - 40) * PS)
