import numpy as np
import pytest

from tunvik import channel_bench as bench
from tunvik import zf
from tunvik.channel_bench import MeasurementError


def uniform_grid(top=200e9, step=20e6):
    return np.linspace(0.0, top, int(round(top / step)) + 1)


# Loss at a frequency
def test_loss_of_a_known_slope():
    frequency = np.linspace(0.0, 25e9, 101)
    transfer = 10 ** (-(frequency / 1e9) / 20)
    assert bench.loss_at(frequency, transfer, 12.5e9) == pytest.approx(12.5, abs=1e-9)


def test_loss_of_half_amplitude_is_six_db():
    frequency = np.linspace(1e9, 20e9, 5)
    assert bench.loss_at(frequency, np.full(5, 0.5 + 0j), 12.5e9) == pytest.approx(6.0206, abs=1e-4)


def test_loss_interpolates_between_points():
    frequency = np.array([10e9, 15e9])
    transfer = np.array([10 ** (-10 / 20), 10 ** (-20 / 20)])
    assert bench.loss_at(frequency, transfer, 12.5e9) == pytest.approx(15.0)


@pytest.mark.parametrize("frequency, transfer, at", [
    (None, [1.0, 1.0], 1e9),
    ([2e9, 1e9], [1.0, 1.0], 1.5e9),
    ([1e9, 2e9], [1.0, np.nan], 1.5e9),
    ([1e9, 2e9], [1.0], 1.5e9),
    ([1e9, 2e9], [1.0, 1.0], 3e9),
    ([1e9, 2e9], [1.0, 0.0], 1.5e9),
])
def test_loss_rejects_garbled_input(frequency, transfer, at):
    with pytest.raises(MeasurementError):
        bench.loss_at(frequency, transfer, at)


# Spectrum of the PWL source
def test_trapezoid_spectrum_matches_the_closed_form():
    width, edge, start = 40e-12, 10e-12, 20e-12
    times = np.array([0.0, start, start + edge, start + width, start + width + edge, 1e-9])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    frequency = np.linspace(0.0, 60e9, 61)
    centre = start + (width + edge) / 2
    expected = width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)
    assert np.allclose(bench.pwl_spectrum(times, values, frequency), expected, atol=1e-16)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-11, 2e-11], [1.0, 1.0, 0.0]),
    ([0.0, 1e-11, 2e-11], [0.0, 1.0, 0.5]),
    ([0.0, 2e-11, 1e-11], [0.0, 1.0, 0.0]),
    ([0.0, 1e-11, 2e-11], [0.0, np.nan, 0.0]),
    (None, [0.0, 1.0, 0.0]),
])
def test_spectrum_rejects_garbled_pwl(times, values):
    with pytest.raises(MeasurementError):
        bench.pwl_spectrum(times, values, np.linspace(0, 1e9, 3))


# Pulse from S21
def test_pulse_through_a_matched_delay_is_half_the_source_delayed():
    frequency = uniform_grid()
    times, values = bench.source_points(1.0)
    delay = 150e-12
    transfer = np.exp(-2j * np.pi * frequency * delay)
    time, voltage = bench.pulse_from_s21(frequency, transfer, bench.pwl_spectrum(times, values, frequency), 0.25e-12)
    centre = bench.PULSE_START + (bench.UNIT_INTERVAL + bench.EDGE) / 2 + delay
    assert np.interp(centre, time, voltage) == pytest.approx(0.5, abs=0.005)
    for offset in (-20e-12, 20e-12):
        assert np.interp(centre + offset, time, voltage) == pytest.approx(0.25, abs=0.005)
    for offset in (-40e-12, 40e-12):
        assert np.interp(centre + offset, time, voltage) == pytest.approx(0.0, abs=0.005)


def test_padding_refines_the_time_step():
    frequency = uniform_grid(top=50e9)
    coarse, _ = bench.inverse_fft(frequency, np.ones(frequency.size))
    fine, _ = bench.inverse_fft(frequency, np.ones(frequency.size), 0.25e-12)
    assert coarse[1] == pytest.approx(10e-12)
    assert fine[1] <= 0.25e-12


@pytest.mark.parametrize("frequency", [
    np.linspace(1e6, 1e9, 64),
    np.concatenate([np.linspace(0, 1e9, 32), np.linspace(1.1e9, 3e9, 32)]),
    np.linspace(0, 1e9, 4),
])
def test_inverse_fft_rejects_a_bad_grid(frequency):
    with pytest.raises(MeasurementError):
        bench.inverse_fft(frequency, np.ones(frequency.size))


def test_inverse_fft_rejects_a_short_spectrum():
    with pytest.raises(MeasurementError):
        bench.inverse_fft(np.linspace(0, 1e9, 64), np.ones(10))


# Error between waveforms
def test_offset_gives_its_share_of_the_peak():
    time = np.linspace(0, 1e-9, 1001)
    reference = 0.2 * np.exp(-((time - 0.4e-9) / 50e-12) ** 2)
    assert bench.pulse_error_pct(time, reference + 0.01, time, reference) == pytest.approx(5.0)


def test_largest_deviation_wins_in_either_order():
    time = np.linspace(0, 1e-9, 1001)
    reference = np.exp(-((time - 0.5e-9) / 50e-12) ** 2)
    first, second = reference.copy(), reference.copy()
    first[100], first[900] = first[100] + 0.02, first[900] - 0.03
    second[100], second[900] = second[100] - 0.03, second[900] + 0.02
    assert bench.pulse_error_pct(time, first, time, reference) == pytest.approx(3.0)
    assert bench.pulse_error_pct(time, second, time, reference) == pytest.approx(3.0)


def test_error_is_taken_without_time_alignment():
    time = np.linspace(0, 1e-9, 4001)
    reference = np.exp(-((time - 0.5e-9) / 30e-12) ** 2)
    shifted = np.exp(-((time - 0.51e-9) / 30e-12) ** 2)
    assert bench.pulse_error_pct(time, shifted, time, reference) > 20


@pytest.mark.parametrize("case", ["short reference", "nan", "length", "zero reference", "missing"])
def test_error_rejects_garbled_input(case):
    time = np.linspace(0, 1e-9, 101)
    measured = np.sin(time * 1e10)
    reference_time, reference = time, measured.copy()
    if case == "short reference":
        reference_time, reference = time[:50], measured[:50]
    elif case == "nan":
        measured = measured.copy()
        measured[3] = np.nan
    elif case == "length":
        measured = measured[:-1]
    elif case == "zero reference":
        reference = np.zeros_like(reference)
    elif case == "missing":
        measured = None
    with pytest.raises(MeasurementError):
        bench.pulse_error_pct(time, measured, reference_time, reference)


# Cursors at the peak
def skewed_pulse(peak_time=300e-12, rise=20e-12, fall=50e-12, step=0.25e-12):
    time = np.arange(0, 1e-9, step)
    width = np.where(time < peak_time, rise, fall)
    return time, np.exp(-((time - peak_time) / width) ** 2)


def test_cursors_of_a_skewed_pulse():
    time, pulse = skewed_pulse()
    phase, cursors = bench.sample_cursors(time, pulse)
    assert phase == pytest.approx(300e-12, abs=0.1e-12)
    assert cursors[0] == pytest.approx(1.0, abs=1e-4)
    assert cursors[-1] == pytest.approx(np.exp(-4), abs=1e-3)
    assert cursors[1] == pytest.approx(np.exp(-0.64), abs=1e-3)
    assert cursors[2] == pytest.approx(np.exp(-2.56), abs=1e-3)


def test_cursors_follow_the_skew_when_mirrored():
    time, pulse = skewed_pulse(peak_time=600e-12, rise=50e-12, fall=20e-12)
    _, cursors = bench.sample_cursors(time, pulse)
    assert cursors[-1] == pytest.approx(np.exp(-0.64), abs=1e-3)
    assert cursors[1] == pytest.approx(np.exp(-4), abs=1e-3)


def test_cursors_reject_a_pulse_without_a_peak_or_span():
    time, pulse = skewed_pulse()
    with pytest.raises(MeasurementError):
        bench.sample_cursors(time, -pulse)
    with pytest.raises(MeasurementError):
        bench.sample_cursors(time[:1300], pulse[:1300])
    with pytest.raises(MeasurementError):
        bench.sample_cursors(time, pulse[:-1])


# Zero forcing
def test_post_cursor_only():
    pre, main, post = bench.zero_forcing({-2: 0.0, -1: 0.0, 0: 1.0, 1: 0.5, 2: 0.0})
    assert (pre, main, post) == pytest.approx((0.0, 122 / 1.5, 61 / 1.5))


def test_pre_cursor_only():
    pre, main, post = bench.zero_forcing({-2: 0.0, -1: 0.5, 0: 1.0, 1: 0.0, 2: 0.0})
    assert (pre, main, post) == pytest.approx((61 / 1.5, 122 / 1.5, 0.0))


def test_both_cursors_of_a_short_pulse():
    pre, main, post = bench.zero_forcing({-2: 0.0, -1: 0.1, 0: 1.0, 1: 0.4, 2: 0.0})
    assert (pre, main, post) == pytest.approx((122 * 0.1 / 1.5, 122 / 1.5, 122 * 0.4 / 1.5))


def test_forced_cursors_come_out_zero():
    cursors = {-2: 0.01, -1: 0.07, 0: 1.0, 1: 0.36, 2: 0.12}
    pre, main, post = bench.zero_forcing(cursors)
    taps = {-1: -pre, 0: main, 1: -post}
    for index in (-1, 1):
        assert sum(taps[j] * cursors[index - j] for j in taps) == pytest.approx(0.0, abs=1e-9)
    assert pre + main + post == pytest.approx(122)


@pytest.mark.parametrize("cursors", [
    None,
    {-1: 0.1, 0: 1.0, 1: 0.3, 2: 0.0},
    {-2: 0.0, -1: 0.1, 0: np.nan, 1: 0.3, 2: 0.0},
    {-2: 0.0, -1: 0.1, 0: -1.0, 1: 0.3, 2: 0.0},
])
def test_zero_forcing_rejects_garbled_cursors(cursors):
    with pytest.raises(MeasurementError):
        bench.zero_forcing(cursors)


# Spare to the clamps
def test_spare_reads_the_nearest_clamp():
    assert bench.clamp_spare(10, 82, 30) == pytest.approx(2)
    assert bench.clamp_spare(30, 82, 10) == pytest.approx(-14)
    assert bench.clamp_spare(5, 86, 31) == pytest.approx(5)
    assert bench.clamp_spare(14, 82, 26) == pytest.approx(2)
    assert bench.clamp_spare(4, 79, 39) == pytest.approx(-1)
    assert bench.clamp_spare(2, 71, 49) == pytest.approx(-9)


def test_spare_rejects_a_missing_code():
    with pytest.raises(MeasurementError):
        bench.clamp_spare(None, 82, 30)
    with pytest.raises(MeasurementError):
        bench.clamp_spare(5, np.nan, 30)


# Tap responses for the logic's zero forcing
def test_tap_responses_shift_the_pre_and_post_taps_the_right_way():
    cursors = {-2: 0.02, -1: 0.1, 0: 1.0, 1: 0.4, 2: 0.15}
    responses = bench.tap_responses(cursors)
    assert responses["main"] == pytest.approx([0.1, 1.0, 0.4])
    assert responses["pre"] == pytest.approx([-1.0, -0.4, -0.15])
    assert responses["post"] == pytest.approx([-0.02, -0.1, -1.0])


def test_tap_responses_give_the_same_codes_as_the_bench():
    cursors = {-2: 0.01, -1: 0.07, 0: 1.0, 1: 0.36, 2: 0.12}
    assert tuple(zf.ideal(bench.tap_responses(cursors))) == pytest.approx(bench.zero_forcing(cursors))


# Peak-distortion eye
def test_eye_of_a_lone_main_cursor_is_the_whole_swing():
    cursors = {k: 0.0 for k in range(-2, 3)}
    cursors[0] = 20.0
    assert bench.peak_distortion_eye(cursors, 0, 100, 0, 70e-6) == pytest.approx(0.14)


def test_eye_of_a_post_cursor_with_its_tap():
    # q(0) = 2, q(1) = 2*0.5 - 1 = 0, q(2) = -0.5, so the eye is 1.5 units of current
    cursors = {-2: 0.0, -1: 0.0, 0: 1.0, 1: 0.5, 2: 0.0}
    assert bench.equalised(cursors, 0, 2, 1)[1] == pytest.approx(0.0)
    assert bench.peak_distortion_eye(cursors, 0, 2, 1, 1e-3) == pytest.approx(1.5e-3)


def test_eye_closes_when_pre_and_post_are_swapped():
    # The same code on the wrong side: q(-1) = -1, q(0) = 1.5, q(1) = 1, so the eye is -0.5
    cursors = {-2: 0.0, -1: 0.0, 0: 1.0, 1: 0.5, 2: 0.0}
    assert bench.peak_distortion_eye(cursors, 1, 2, 0, 1e-3) == pytest.approx(-0.5e-3)


def test_eye_counts_interference_of_either_sign():
    first = {-2: 0.0, -1: 0.0, 0: 1.0, 1: 0.0, 2: 0.2, 3: -0.1}
    second = {-2: 0.0, -1: 0.0, 0: 1.0, 1: 0.0, 2: -0.1, 3: 0.2}
    for cursors in (first, second):
        assert bench.peak_distortion_eye(cursors, 0, 1, 0, 1.0) == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["missing", "gap", "short", "nan", "negative code", "no current", "text"])
def test_eye_rejects_garbled_input(case):
    cursors = {-2: 0.0, -1: 0.1, 0: 1.0, 1: 0.3, 2: 0.1}
    codes = [5, 86, 31]
    current = 70e-6
    if case == "missing":
        cursors = None
    elif case == "gap":
        cursors[4] = 0.01
    elif case == "short":
        del cursors[2]
    elif case == "nan":
        cursors[1] = np.nan
    elif case == "negative code":
        codes[2] = -31
    elif case == "no current":
        current = 0.0
    elif case == "text":
        cursors[0] = "one"
    with pytest.raises(MeasurementError):
        bench.peak_distortion_eye(cursors, *codes, current)


# Driver's output admittance
def rc_driver(frequency, resistance, capacitance, termination=100.0):
    side = 1 / resistance + 2j * np.pi * frequency * capacitance
    return 1 / (side / 2 + 1 / termination)


def test_admittance_returns_the_side_capacitance_and_resistance():
    frequency = np.logspace(8, 11, 61)
    admittance = bench.side_admittance(frequency, rc_driver(frequency, 50.0, 40e-15), 100.0)
    capacitance, resistance = bench.capacitance_at(frequency, admittance, 6.25e9)
    assert capacitance == pytest.approx(40e-15, rel=1e-6)
    assert resistance == pytest.approx(50.0, rel=1e-6)


def test_admittance_tells_the_two_sides_apart():
    frequency = np.logspace(8, 11, 61)
    small = bench.side_admittance(frequency, rc_driver(frequency, 60.0, 20e-15), 100.0)
    large = bench.side_admittance(frequency, rc_driver(frequency, 40.0, 80e-15), 100.0)
    assert bench.capacitance_at(frequency, small, 1e9) == pytest.approx((20e-15, 60.0), rel=1e-6)
    assert bench.capacitance_at(frequency, large, 1e9) == pytest.approx((80e-15, 40.0), rel=1e-6)


@pytest.mark.parametrize("case", ["zero frequency", "nan", "length", "termination", "outside", "missing"])
def test_admittance_rejects_garbled_input(case):
    frequency = np.logspace(8, 11, 31)
    impedance = rc_driver(frequency, 50.0, 40e-15)
    termination, at = 100.0, 6.25e9
    if case == "zero frequency":
        frequency = np.concatenate([[0.0], frequency[1:]])
    elif case == "nan":
        impedance = impedance.copy()
        impedance[4] = np.nan
    elif case == "length":
        impedance = impedance[:-1]
    elif case == "termination":
        termination = 0.0
    elif case == "outside":
        at = 200e9
    elif case == "missing":
        impedance = None
    with pytest.raises(MeasurementError):
        bench.capacitance_at(frequency, bench.side_admittance(frequency, impedance, termination), at)


def test_driver_capacitance_needs_a_known_corner():
    assert bench.driver_capacitance("ss") == bench.DRIVER_CAPACITANCE["ss"]
    for corner in (None, "sf", ""):
        with pytest.raises(MeasurementError):
            bench.driver_capacitance(corner)


def test_driver_deck_holds_the_capacitance_on_both_sides(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7 rfac=1 cfac=1\n")
    netlist.write_text("* cells\n")
    deck = bench.driver_deck(header, netlist, 38e-15)
    assert "Cdrivep inp 0 3.8e-14" in deck
    assert "Cdriven inn 0 3.8e-14" in deck


# Fit against the target curve
def sloped(frequency, db_per_ghz, offset=0.0):
    return 10 ** (-(offset + db_per_ghz * frequency / 1e9) / 20)


def test_fit_error_is_the_netlist_loss_less_the_target():
    frequency = np.linspace(0.0, 25e9, 101)
    target = 1.0 * frequency / 1e9
    assert bench.fit_error_db(frequency, sloped(frequency, 1.0, 0.3), target, 12.5e9) == pytest.approx(0.3)
    assert bench.fit_error_db(frequency, sloped(frequency, 1.0, -0.3), target, 1e9) == pytest.approx(-0.3)
    assert bench.fit_error_db(frequency, sloped(frequency, 1.2), target, 6.25e9) == pytest.approx(1.25)


def test_worst_fit_error_keeps_its_sign_in_either_order():
    frequency = np.linspace(0.0, 25e9, 101)
    target = np.zeros(frequency.size)
    first = np.ones(frequency.size)
    first[8], first[40] = 10 ** (-0.2 / 20), 10 ** (0.5 / 20)
    second = np.ones(frequency.size)
    second[8], second[40] = 10 ** (-0.5 / 20), 10 ** (0.2 / 20)
    assert bench.worst_fit_error(frequency, first, target, 0.0, 12.5e9) == pytest.approx((-0.5, 10e9))
    assert bench.worst_fit_error(frequency, second, target, 0.0, 12.5e9) == pytest.approx((0.5, 2e9))


def test_worst_fit_error_looks_only_inside_its_band():
    frequency = np.linspace(0.0, 25e9, 101)
    transfer = np.ones(frequency.size)
    transfer[4], transfer[80] = 10 ** (-0.1 / 20), 10 ** (-3.0 / 20)
    assert bench.worst_fit_error(frequency, transfer, np.zeros(frequency.size), 0.0, 12.5e9) == pytest.approx((0.1, 1e9))


def garbled_fit(case):
    frequency = np.linspace(0.0, 25e9, 101)
    transfer, target = sloped(frequency, 1.0), frequency / 1e9
    if case == "missing target":
        target = None
    elif case == "short target":
        target = target[:-1]
    elif case == "nan target":
        target = target.copy()
        target[50] = np.nan
    elif case == "zero":
        transfer = transfer.copy()
        transfer[50] = 0.0
    elif case == "falling grid":
        frequency = frequency[::-1]
    return frequency, transfer, target


@pytest.mark.parametrize("case", ["missing target", "short target", "nan target", "zero", "falling grid", "outside"])
def test_fit_error_rejects_garbled_input(case):
    frequency, transfer, target = garbled_fit(case)
    with pytest.raises(MeasurementError):
        bench.fit_error_db(frequency, transfer, target, 30e9 if case == "outside" else 12.5e9)


@pytest.mark.parametrize("case", ["missing target", "short target", "nan target", "zero", "falling grid", "empty band"])
def test_worst_fit_error_rejects_garbled_input(case):
    frequency, transfer, target = garbled_fit(case)
    low, high = (13.1e9, 13.2e9) if case == "empty band" else (0.0, 12.5e9)
    with pytest.raises(MeasurementError):
        bench.worst_fit_error(frequency, transfer, target, low, high)


# Tail of the pulse
def test_tail_sums_magnitudes_from_cursor_two():
    cursors = {-2: 0.5, -1: 0.1, 0: 2.0, 1: 0.8, 2: 0.4, 3: -0.2}
    assert bench.tail_ratio(cursors) == pytest.approx(0.3)
    assert bench.tail_ratio(cursors, first=1) == pytest.approx(0.7)


@pytest.mark.parametrize("cursors", [None, {-2: 0, -1: 0, 0: -1.0, 1: 0, 2: 0.1}, {-1: 0, 0: 1.0, 1: 0, 2: 0.1},
                                     {-2: 0, -1: 0, 0: 1.0, 1: 0, 2: np.nan}])
def test_tail_rejects_garbled_cursors(cursors):
    with pytest.raises(MeasurementError):
        bench.tail_ratio(cursors)


# DC point
def test_dc_point_reads_each_value_by_name(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" 9.5e-01  2.5e-07  9.5e-01  4.2e-01  9.5e-01  -1.2e-01\n")
    assert bench.read_dc_point(path, ("ground", "outp", "outn")) == pytest.approx(
        {"ground": 2.5e-7, "outp": 0.42, "outn": -0.12})


@pytest.mark.parametrize("text", [None, "", "0.95 2.5e-07 0.95 0.42\n", "0.95 2.5e-07 0.95 0.42 0.95 nan\n",
                                  "0.95 2.5e-07 0.95 0.42 0.95 -0.12\n0.95 2.5e-07 0.95 0.42 0.95 -0.12\n",
                                  "0.95 ground 0.95 0.42 0.95 -0.12\n"])
def test_dc_point_rejects_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "dc.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        bench.read_dc_point(path, ("ground", "outp", "outn"))


def test_series_resistance_of_a_known_divider():
    # 27.7 ohm a side in series with 100 ohm across
    assert bench.series_resistance(1.0, 100 / 155.4) == pytest.approx(27.7)
    assert bench.series_resistance(-1.0, -100 / 150) == pytest.approx(25.0)
    assert bench.series_resistance(1.0, 1.0) == pytest.approx(0.0)


@pytest.mark.parametrize("drive, far, termination", [(None, 0.5, 100.0), (1.0, np.nan, 100.0), (1.0, -0.5, 100.0),
                                                     (1.0, 1.5, 100.0), (1.0, 0.5, 0.0), (0.0, 0.0, 100.0)])
def test_series_resistance_rejects_garbled_input(drive, far, termination):
    with pytest.raises(MeasurementError):
        bench.series_resistance(drive, far, termination)


def test_dc_deck_drives_the_pins_and_leaves_the_far_end_floating(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7 rfac=1 cfac=1\n")
    netlist.write_text("* cells\n")
    deck = bench.dc_deck(header, netlist)
    assert "Vdcp inp 0 dc 0.95" in deck
    assert "Vdcn inn 0 dc -0.05" in deck
    assert "Xchannel inp inn outp outn ground channel" in deck
    far = [line for line in deck.splitlines() if line.startswith("R")]
    assert far == ["Rfar outp outn 100"]
