import re
from pathlib import Path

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


CASES = Path(__file__).resolve().parent / "cases"


def operating_log():
    return (CASES / "driver_operating_tt.txt").read_text()


def test_printed_values_of_the_tt_point():
    values = bench.read_printed(operating_log(), bench.OPERATING_POINT + bench.DEVICE_POINT)
    assert values["v(xdriver.smain)"] == pytest.approx(0.20841, abs=1e-5)
    assert values["@n.xdriver.nmainupper7[vdssat]"] == pytest.approx(0.096564, abs=1e-6)
    assert values["@n.xmuxmain.ntail[vdssat]"] == pytest.approx(0.098643, abs=1e-6)


def test_printed_values_refuse_a_missing_or_garbled_line():
    log = operating_log()
    names = bench.OPERATING_POINT + bench.DEVICE_POINT
    missing = "\n".join(line for line in log.splitlines() if not line.startswith("v(xdriver.mainmid7)"))
    with pytest.raises(SimulationError):
        bench.read_printed(missing, names)
    garbled = log.replace("@n.xdriver.nmainupper7[vdssat] = 9.6564044318e-02", "@n.xdriver.nmainupper7[vdssat] = 9.65.6e-02")
    assert garbled != log
    with pytest.raises(SimulationError):
        bench.read_printed(garbled, names)
    with pytest.raises(SimulationError):
        bench.read_printed(log + "\nv(txp) = 0.5\n", names)


def upper_devices(values):
    return {"nmainupper%d" % bit: (values["v(xdriver.smain)"], values[bench.MIDDLE % bit],
                                   values[bench.UPPER % (bit, "vdssat")]) for bit in bench.MAIN_BITS}


def test_tail_headroom_of_the_tt_point():
    # bit 7 carries all 128 units: 208.4 mV source node, 41.6 mV between the stack's devices, 96.6 mV VDSAT
    values = bench.read_printed(operating_log(), bench.OPERATING_POINT + bench.DEVICE_POINT)
    name, margin = bench.worst_headroom(upper_devices(values))
    assert name == "nmainupper7"
    assert margin == pytest.approx(0.20841 - 0.04165 - 0.09656, abs=2e-5)


def test_mux_tail_margin_of_the_tt_point():
    values = bench.read_printed(operating_log(), bench.OPERATING_POINT + bench.DEVICE_POINT)
    tail = {"ntail": (values["v(xmuxmain.tail)"], 0.0, values[bench.MUX_TAIL])}
    assert bench.worst_headroom(tail)[1] == pytest.approx(0.18676 - 0.09864, abs=2e-5)


def test_worst_headroom_in_either_order():
    devices = {"first": (0.20, 0.04, 0.10), "second": (0.20, 0.02, 0.07)}
    assert bench.worst_headroom(devices) == ("first", pytest.approx(0.06))
    assert bench.worst_headroom(dict(reversed(list(devices.items())))) == ("first", pytest.approx(0.06))
    devices["second"] = (0.15, 0.02, 0.10)
    assert bench.worst_headroom(devices) == ("second", pytest.approx(0.03))
    assert bench.worst_headroom(dict(reversed(list(devices.items())))) == ("second", pytest.approx(0.03))


def test_headroom_goes_negative_out_of_saturation_and_refuses_nonsense():
    assert bench.headroom(0.15, 0.05, 0.115) == pytest.approx(-0.015)
    with pytest.raises(SimulationError):
        bench.headroom(0.02, 0.05, 0.1)
    with pytest.raises(SimulationError):
        bench.headroom(0.2, 0.05, 0.0)
    with pytest.raises(SimulationError):
        bench.headroom(0.2, np.nan, 0.1)
    with pytest.raises(SimulationError):
        bench.worst_headroom({})


def test_dac_current_of_the_tt_point():
    values = bench.read_printed(operating_log(), bench.OPERATING_POINT + bench.DEVICE_POINT)
    current = bench.dac_current([values[bench.UPPER % (bit, "ids")] for bit in bench.MAIN_BITS],
                                [values[name] for name in bench.PAIR])
    assert current == pytest.approx(9.1047e-3, rel=1e-4)
    assert bench.current_error_pct(current, 128 * bench.UNIT_CURRENT) == pytest.approx(1.616, abs=0.01)


def test_dac_current_error_known_answers():
    # the review's crossing: 10.10 mA against 128 units of 70 uA at rfac = 0.8
    assert bench.current_error_pct(10.10e-3, 128 * bench.UNIT_CURRENT / 0.8) == pytest.approx(-9.82, abs=0.01)
    assert bench.current_error_pct(9.5e-3, 9.0e-3) == pytest.approx(5.556, abs=0.001)
    with pytest.raises(SimulationError):
        bench.current_error_pct(9e-3, 0.0)


def test_dac_current_refuses_a_sign_slip_or_a_missing_bit():
    upper = [9.1e-3] + [1e-8] * 7
    pair = [9.08e-3, 0.02e-3]
    assert bench.dac_current(upper, pair) == pytest.approx(9.1e-3 + 7e-8)
    with pytest.raises(SimulationError):
        bench.dac_current([-value for value in upper], [-value for value in pair])
    with pytest.raises(SimulationError):
        bench.dac_current(upper[1:], pair)
    with pytest.raises(SimulationError):
        bench.dac_current(upper, pair[:1])
    with pytest.raises(SimulationError):
        bench.dac_current(upper, [9.08e-3, np.nan])


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def injected(gain):
    # Node voltages on the two sides of a 1 V series source: v(tailref) - v(slicegate) = 1 and
    # v(tailref) = -gain v(slicegate).
    slicegate = -1 / (1 + gain)
    return -gain * slicegate, slicegate


LOOP_FREQUENCY = np.logspace(3, 11, 161)


def analytic_margin(dc_gain, first, second):
    crossing = np.logspace(3, 11, 200001)
    level = np.abs(two_pole(crossing, dc_gain, first, second))
    at = crossing[np.argmin(np.abs(level - 1))]
    return 180 - np.degrees(np.arctan(at / first) + np.arctan(at / second))


def test_loop_gain_from_the_injected_nodes():
    gain = two_pole(LOOP_FREQUENCY, 18.6, 30e6, 3e9)
    tailref, slicegate = injected(gain)
    measured = bench.loop_gain(tailref, slicegate)
    assert np.allclose(measured, gain)
    assert bench.dc_loop_gain_db(LOOP_FREQUENCY, measured) == pytest.approx(20 * np.log10(18.6), abs=0.01)

    # the nodes swapped give the inverse, far from the answer
    swapped = bench.loop_gain(slicegate, tailref)
    assert bench.dc_loop_gain_db(LOOP_FREQUENCY, swapped) == pytest.approx(-20 * np.log10(18.6), abs=0.01)


def test_loop_gain_refuses_positive_feedback_a_high_start_and_garbage():
    gain = two_pole(LOOP_FREQUENCY, 18.6, 30e6, 3e9)
    with pytest.raises(SimulationError):
        bench.dc_loop_gain_db(LOOP_FREQUENCY, -gain)
    with pytest.raises(SimulationError):
        bench.dc_loop_gain_db(LOOP_FREQUENCY[80:], gain[80:])
    with pytest.raises(SimulationError):
        bench.loop_gain(np.ones(4), np.zeros(4))
    with pytest.raises(SimulationError):
        bench.loop_gain(np.ones(4), np.ones(3))


def test_phase_margin_of_two_poles():
    for dc_gain, first, second in ((18.6, 30e6, 3e9), (37.2, 30e6, 3e9), (18.6, 30e6, 300e6)):
        gain = two_pole(LOOP_FREQUENCY, dc_gain, first, second)
        margin, at = bench.phase_margin_deg(LOOP_FREQUENCY, gain)
        assert margin == pytest.approx(analytic_margin(dc_gain, first, second), abs=0.5)
        assert abs(two_pole(at, dc_gain, first, second)) == pytest.approx(1, abs=0.02)
    # twice the gain moves the margin by more than the tolerance
    assert abs(analytic_margin(18.6, 30e6, 300e6) - analytic_margin(37.2, 30e6, 300e6)) > 5


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    # The gain crosses 0 dB down, up and down again, with the phase held flat near each crossing.
    frequency = np.logspace(4, 10, 601)
    level = np.interp(np.log10(frequency), [4, 6, 7, 7.5, 8, 10], [20, 0, -10, 5, -5, -25])
    crossings_at = [1e6, 10 ** (7 + 10 / 15 * 0.5), 10 ** (7.5 + 0.5 * 0.5)]
    corners = [4]
    for at in np.log10(crossings_at):
        corners += [at - 0.1, at + 0.1]
    for first, second, third in ((-150, -100, -120), (-100, -120, -150), (-120, -150, -100)):
        phase = np.interp(np.log10(frequency), corners + [10], [0, first, first, second, second, third, third, -170])
        gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
        margin, at = bench.phase_margin_deg(frequency, gain)
        assert margin == pytest.approx(30, abs=0.1)
        worst = crossings_at[[first, second, third].index(-150)]
        assert at == pytest.approx(worst, rel=0.01)


def test_phase_margin_undefined_without_a_crossing():
    gain = two_pole(LOOP_FREQUENCY, 1e9, 1e12, 1e13)
    with pytest.raises(bench.NoCrossing):
        bench.phase_margin_deg(LOOP_FREQUENCY, gain)
    with pytest.raises(bench.NoCrossing):
        bench.phase_margin_deg(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 0.5, 30e6, 3e9))


def test_phase_margin_refuses_positive_feedback_and_garbage():
    gain = two_pole(LOOP_FREQUENCY, 18.6, 30e6, 3e9)
    with pytest.raises(SimulationError) as caught:
        bench.phase_margin_deg(LOOP_FREQUENCY, -gain)
    assert not isinstance(caught.value, bench.NoCrossing)
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(SimulationError):
        bench.phase_margin_deg(LOOP_FREQUENCY, broken)
    with pytest.raises(SimulationError):
        bench.phase_margin_deg(LOOP_FREQUENCY[::-1], gain)


def test_supply_measures_of_the_tt_run():
    log = (CASES / "driver_supply_tt.txt").read_text()
    ripple = bench.read_measures(log, bench.SUPPLY_MEASURES)
    assert ripple == {"ripple100m": pytest.approx(0.3025251), "ripple1g": pytest.approx(0.3397694)}
    assert bench.rejection_db(ripple["ripple100m"]) == pytest.approx(10.385, abs=0.001)
    assert bench.rejection_db(ripple["ripple1g"]) == pytest.approx(9.376, abs=0.001)


def test_supply_measures_refuse_a_failed_or_missing_measure():
    failed = (CASES / "driver_supply_failed.txt").read_text()
    with pytest.raises(SimulationError):
        bench.read_measures(failed, bench.SUPPLY_MEASURES)

    # a failed measure still refused where a value under its name is printed, as a loop would leave it
    with pytest.raises(SimulationError):
        bench.read_measures(failed + "\nripple1g            =  3.397694e-01\n", bench.SUPPLY_MEASURES)
    good = (CASES / "driver_supply_tt.txt").read_text()
    with pytest.raises(SimulationError):
        bench.read_measures(good.replace("ripple1g", "ripple2g"), bench.SUPPLY_MEASURES)


def test_rejection_known_answers_and_refusals():
    assert bench.rejection_db(0.1) == pytest.approx(20)
    assert bench.rejection_db(0.5) == pytest.approx(6.0206, abs=1e-4)
    for bad in (0.0, -0.1, np.nan):
        with pytest.raises(SimulationError):
            bench.rejection_db(bad)


def test_supply_stimulus_holds_window_zero_open_and_main_at_128():
    text = bench.supply_stimulus({"pre": 0, "main": 128, "post": 0, "null": 0}, 0.7)
    levels = dict((line.split()[1], line.split()[-1]) for line in text.splitlines() if line.startswith("V"))
    # the bench inverters turn a low input into a high net
    assert levels["p0in"] == "0" and levels["p1in"] == "0"
    assert levels["p2in"] == "0.7" and levels["p3in"] == "0.7"
    assert all(levels["maind%din" % leg] == "0" and levels["maindb%din" % leg] == "0.7" for leg in range(4))
    assert levels["main7"] == "0.7"
    assert all(levels["main%d" % bit] == "0" for bit in range(7))
    assert all(levels["%s%d" % (tap, bit)] == "0" for tap, width in (("pre", 5), ("post", 6), ("null", 6))
               for bit in range(width))


def test_supply_deck_and_stimulus_name_the_same_inputs():
    deck = bench.SUPPLY_DECK.read_text()
    text = bench.supply_stimulus({"pre": 0, "main": 128, "post": 0, "null": 0}, 0.7)
    driven = set(line.split()[1] for line in text.splitlines() if line.startswith("V"))
    used = set(re.findall(r"\b(p[0-3]in|(?:pre|main|post)db?[0-3]in)\b", deck))
    assert used == set(name for name in driven if name.endswith("in"))
    pins = re.search(r"^Xdriver prep pren mainp mainn postp postn(.*?)vbn", deck, re.M | re.S).group(1)
    assert set(pins.replace("+", " ").split()) == set(name for name in driven if not name.endswith("in"))
    assert all(".meas ac %s " % name in deck for name in bench.SUPPLY_MEASURES)


# bits that carry current

def test_bits_on_main_full_scale_is_the_top_bit_alone():
    assert bench.bits_on(128, range(8)) == [7]


def test_bits_on_a_mid_code():
    assert bench.bits_on(88, range(8)) == [3, 4, 6]
    assert bench.bits_on(1, range(8)) == [0]


def test_bits_on_refuses_a_code_with_no_bit_or_too_wide():
    for code in (0, 256, -1, 1.5, None):
        with pytest.raises(SimulationError):
            bench.bits_on(code, range(8))
