import re
import types

import numpy as np
import pytest

from tunvik import lane, prbs, pulses, spice
from tunvik.spice import SimulationError

UI = lane.UI
CYCLE = lane.CYCLE


def test_energy_per_bit():
    time = np.linspace(0.0, 10e-9, 2001)
    current = np.full_like(time, -10e-3)
    current[(time > 5e-9) & (time < 5.5e-9)] = -30e-3
    # 7 mW for a whole window outside the step, times 40 ps
    assert lane.energy_pj(time, current, 0.7, 0.2e-9) == pytest.approx(0.28, rel=1e-3)
    window = lane.ENERGY_UI * UI
    extra = 0.7 * 20e-3 * 0.5e-9 / window
    assert lane.energy_pj(time, current, 0.7, 5e-9 - 1e-9) == pytest.approx((7e-3 + extra) * UI * 1e12, rel=2e-3)
    with pytest.raises(SimulationError):
        lane.energy_pj(time, current, 0.7, 8e-9)
    with pytest.raises(SimulationError):
        lane.energy_pj(time, -current, 0.7, 0.2e-9)


def test_sent_bits():
    bits = lane.sent_bits(200)
    sequence = prbs.prbs7(127)
    assert len(bits) == 200
    assert np.array_equal(bits[:32], sequence[95:])
    assert np.array_equal(bits[32:159], sequence)
    assert np.array_equal(bits[159:], sequence[:41])


def test_flop_words_are_complemented_and_placed():
    lines = lane.data_sources([0x0001, 0x0000, 0x8000], [0.0, 1e-9, 2e-9])
    d0 = next(line for line in lines if line.startswith("Vd0 "))
    d15 = next(line for line in lines if line.startswith("Vd15 "))
    d7 = next(line for line in lines if line.startswith("Vd7 "))
    assert d0 == "Vd0 dsource0 0 PWL(0 0 990p 0 1010p {vdd})"
    assert d15 == "Vd15 dsource15 0 PWL(0 {vdd} 1990p {vdd} 2010p 0)"
    assert d7 == "Vd7 dsource7 0 PWL(0 {vdd})"


def test_code_bits_most_significant_first():
    assert lane.bits_of(6, 5) == [0, 0, 1, 1, 0]
    with pytest.raises(SimulationError):
        lane.bits_of(32, 5)


def test_initial_state_leaves_the_channel_free():
    lines = lane.initial({"vbn": 0.343, "xchannel.p_j1": 0.2, "farp": 0.5, "p1": 0.7})
    assert lines == [".ic v(p1)=0.7", ".ic v(vbn)=0.343"]


STATE = {"p1": 0.7, "s2": 0.0, "main3": 0.0, "xretime.xmain0.x": 0.7, "xmuxpre.window1": 0.69,
         "xmuxmain.nand2": 0.01, "xmuxpost.middle3": 0.3, "xmuxpre.tail": 0.2, "xmuxmain.source0": 0.5,
         "prep": 0.57, "vbn": 0.34, "xdriver.spre": 0.53, "xbias.replica": 0.2, "txp": 0.5,
         "xchannel.p_j1": 0.4, "farp": 0.45, "code_pre4": 0.0, "dsource3": 0.7, "dflop3": 0.7, "vddip": 0.7,
         "ckip_source": 0.0, "rstn": 0.7}


def test_logic_state_keeps_the_window_gates():
    assert set(lane.logic_state(STATE)) == {"p1", "s2", "main3", "xretime.xmain0.x", "xmuxpre.window1",
                                            "xmuxmain.nand2", "xmuxpost.middle3"}


def test_analog_state_leaves_the_window_gates_to_the_logic():
    assert set(lane.analog_state(STATE)) == {"xmuxpre.tail", "xmuxmain.source0", "prep", "vbn", "xdriver.spre",
                                             "xbias.replica", "txp"}


def test_solvable_raises_tiny_resistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r1 a b 1e-05 $w=1\nR2 a c 3.2\nrload vdd out {50*rfac}\nc1 a 0 1e-18\n")
    text = lane.solvable(netlist, tmp_path / "run").read_text()
    assert text.splitlines() == ["r1 a b 0.05 $w=1", "R2 a c 3.2", "rload vdd out {50*rfac}", "c1 a 0 1e-18"]


def test_levels_finds_children(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CIRCUITS", tmp_path)
    (tmp_path / "leaf.sp").write_text(".subckt leaf a b\nR1 a b 1\n.ends leaf\n")
    (tmp_path / "middle.sp").write_text(".subckt middle a b\nX1 a b leaf\n.ends middle\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a b c\nX1 a\n+ b middle\nX2 a c mux params: units=16\n.ends top\n"
                       ".subckt mux a b units=128\n.ends mux\n")
    assert lane.levels(netlist, "Xtop p q r top\n") == ["middle", "leaf"]
    with pytest.raises(SimulationError, match="nowhere"):
        lane.levels(netlist, "Xother p q nowhere\n")


def test_node_voltages(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vbn) = 0.343\n.ic v(xdriver.smain) = 0.17\n")
    assert pulses.node_voltages(path) == {"vbn": 0.343, "xdriver.smain": 0.17}
    path.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        pulses.node_voltages(path)


def clock_lane(tmp_path, first_capture):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    probe = lane.Lane(tmp_path / "header.spice", netlist, tmp_path / "run")
    probe.vdd = 0.7
    probe.first_capture = first_capture
    return probe


def ck1g5(first, count=6):
    """A 1.5625 GHz square wave from zero with 10 ps edges, rising first at ``first``."""
    corners, levels = [0.0], [0.0]
    for index in range(count):
        rise = first + index * lane.WORD
        corners += [rise - 5e-12, rise + 5e-12, rise + lane.WORD / 2 - 5e-12, rise + lane.WORD / 2 + 5e-12]
        levels += [0.0, 0.7, 0.7, 0.0]
    time = np.arange(0.0, first + count * lane.WORD, 1e-12)
    return time, np.interp(time, corners, levels)


def test_rising_edges_after_the_reset(tmp_path):
    probe = clock_lane(tmp_path, None)
    time, clock = ck1g5(0.1e-9)
    edges = probe.rising(time, clock)
    assert edges[0] == pytest.approx(0.1e-9 + lane.WORD, abs=0.5e-12)
    assert np.allclose(np.diff(edges), lane.WORD, atol=0.5e-12)


def test_word_timing_check(tmp_path):
    first = 0.3e-9
    probe = clock_lane(tmp_path, first)
    time, clock = ck1g5(first)
    changes = first + lane.WORD * (np.arange(5) - 0.5)
    probe.check_timing("good", time, clock, changes)
    with pytest.raises(SimulationError, match="too near"):
        probe.check_timing("late", time, clock, changes + lane.WORD * 0.4)
    with pytest.raises(SimulationError, match="moved"):
        probe.check_timing("moved", *ck1g5(first + 60e-12), changes)


def test_run_folder_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.solvable.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    folder = spice.prepare(tmp_path / "run" / "settle", header, netlist, ["retime", "ser16"])
    assert (folder / "corner.spice").read_text().splitlines() == [".include %s" % header, ".param wire=2"]
    assert (folder / "cells.spice").read_text().splitlines() == [
        ".include %s" % netlist, ".include %s" % (spice.CIRCUITS / "retime.sp"), ".include %s" % (spice.CIRCUITS / "ser16.sp")]

    # a header that sets wire keeps it
    header.write_text("* tt\n.param vdd=0.7\n.param wire=1.0\n")
    spice.prepare(folder, header, netlist)
    assert (folder / "corner.spice").read_text().splitlines() == [".include %s" % header]


def test_lane_deck_needs_the_levels_above_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((spice.CIRCUITS / "iqtrim.sp").read_text() + "".join(
        ".subckt %s a\n.ends %s\n" % (name, name) for name in (
            "channel", "txbias", "txdrv", "cmlmux4", "toggle", "mux2", "flop", "DFFHQNx1_ASAP7_75t_R"))
        + "".join((spice.CIRCUITS / (name + ".sp")).read_text() for name in ("clkin", "dcc", "clkbuf")))
    seed = lane.seed_copies(netlist, lane.ClockSettings())
    assert lane.levels(netlist, lane.DECK.read_text() + seed) == ["clkdiv", "retime", "ser16"]
    # the detectors come as copies without their comparators
    assert ".subckt dcdet_i_seed" in seed and "comparator" not in seed.split("written by")[1].split("\n", 2)[2]


def test_lane_seed_copies_carry_the_record_s_offsets_and_codes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.CIRCUITS / (name + ".sp")).read_text()
                               for name in ("clkin", "iqtrim", "dcc", "clkbuf")))
    record = tmp_path / "record.json"
    record.write_text('{"seed": 7, "codes": {"dcc_i": 30, "dcc_q": 35, "iq": 12}, '
                      '"trims": {"i": 3, "q": 16, "iq": 31}}')
    settings = lane.clock_settings(record)
    assert (settings.dcc_i, settings.dcc_q, settings.iq, settings.seed) == (30, 35, 12, 7)
    seed = lane.seed_copies(netlist, settings)
    for copy in ("dcc_i_seed", "dcc_q_seed", "iqtrim_i_seed", "iqtrim_q_seed", "clkbuf_seed"):
        body = seed.split(".subckt %s " % copy)[1].split(".ends")[0]
        assert "delvtrand=" in body
    assert "delvtrand=" not in seed.split(".subckt clkin_seed ")[1].split(".ends")[0]
    lines = lane.clock_sources(settings)
    assert any(line.startswith("Viqi4 iqi4_source 0 PWL(0 {vdd})") for line in lines)
    assert any(line.startswith("Viqq4 iqq4_source 0 PWL(0 0)") for line in lines)
    record.write_text('{"seed": 7, "codes": {"dcc_i": 64, "dcc_q": 35, "iq": 12}, '
                      '"trims": {"i": 3, "q": 16, "iq": 31}}')
    with pytest.raises(SimulationError):
        lane.clock_settings(record)
    record.write_text("{garbled")
    with pytest.raises(SimulationError):
        lane.clock_settings(record)



def trained_record(path, sigma=0.0, windows="[41.18, 40.23, 38.37, 40.22]", dcc_i=29):
    path.write_text('{"seed": 0, "sigma": %s, "codes": {"dcc_i": %d, "dcc_q": 34, "iq": 17}, '
                    '"trims": {"i": 15, "q": 16, "iq": 17}, "windows_ps": %s}' % (sigma, dcc_i, windows))
    return path


def test_trained_settings_carry_the_codes_and_windows_without_offsets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.CIRCUITS / (name + ".sp")).read_text()
                               for name in ("clkin", "iqtrim", "dcc", "clkbuf")))
    settings = lane.trained_settings(trained_record(tmp_path / "record.json"))
    assert (settings.dcc_i, settings.dcc_q, settings.iq, settings.seed) == (29, 34, 17, None)
    assert settings.trims == {"i": 15, "q": 16, "iq": 17}
    assert settings.windows_ps == (41.18, 40.23, 38.37, 40.22)
    assert "delvtrand=" not in lane.seed_copies(netlist, settings)
    # the I trim takes 31 - q
    lines = lane.clock_sources(settings)
    assert any(line.startswith("Viqi4 iqi4_source 0 PWL(0 0)") for line in lines)
    assert any(line.startswith("Viqq4 iqq4_source 0 PWL(0 {vdd})") for line in lines)


def test_trained_and_seed_records_are_not_taken_for_each_other(tmp_path):
    trained = trained_record(tmp_path / "trained.json")
    with pytest.raises(SimulationError, match="sigma"):
        lane.clock_settings(trained)
    seed = trained_record(tmp_path / "seed.json", sigma=0.02)
    with pytest.raises(SimulationError, match="offsets"):
        lane.trained_settings(seed)
    assert lane.clock_settings(seed).seed == 0
    # a seed's record of the clock bench before it wrote its sigma
    older = tmp_path / "older.json"
    older.write_text('{"seed": 7, "codes": {"dcc_i": 30, "dcc_q": 35, "iq": 12}, '
                     '"trims": {"i": 3, "q": 16, "iq": 31}}')
    assert lane.clock_settings(older).seed == 7
    with pytest.raises(SimulationError, match="offsets"):
        lane.trained_settings(older)
    older.write_text('{"seed": 0, "sigma": 0.0, "codes": {"dcc_i": 30, "dcc_q": 35, "iq": 12}, '
                     '"trims": {"i": 3, "q": 16, "iq": 31}}')
    with pytest.raises(SimulationError, match="window"):
        lane.trained_settings(older)


def test_trained_settings_refuse_garbled_records(tmp_path):
    path = tmp_path / "record.json"
    for windows in ("[41.18, 40.23, 38.37]", "[82.36, 80.46, 76.74, 80.44]", "[20.59, 20.12, 19.19, 20.11]",
                    "[41.18, 40.23, -38.37, 116.96]", "[41.18, 40.23, 38.37, NaN]", "\"wide\"", "null"):
        with pytest.raises(SimulationError):
            lane.trained_settings(trained_record(path, windows=windows))
    with pytest.raises(SimulationError):
        lane.trained_settings(trained_record(path, dcc_i=64))
    path.write_text('{"seed": 0, "sigma": 0.0, "codes": {"dcc_i": 29')
    with pytest.raises(SimulationError):
        lane.trained_settings(path)
    with pytest.raises(SimulationError):
        lane.trained_settings(tmp_path / "missing.json")


def test_record_windows_keep_their_order():
    assert lane.record_windows([38.37, 41.18, 40.23, 40.22]) == (38.37, 41.18, 40.23, 40.22)
    assert lane.record_windows([41.18, 40.23, 40.22, 38.37]) == (41.18, 40.23, 40.22, 38.37)


# Eye drawing

def drawn_eye():
    alignment = types.SimpleNamespace(origin=0.0)
    eye = types.SimpleNamespace(alignment=alignment, sampling_phase=0.5, opening=(0.2, 0.8), width=0.6,
                                sensitivity=0.015, height=0.05, bit_errors=0, bits_compared=lane.PRBS_BITS)
    time = np.arange(0.0, (lane.PREAMBLE + lane.PRBS_BITS + 2) * lane.UI, 1e-12)
    far = 0.1 * np.sin(np.pi * time / lane.UI)
    return eye, time, far


def test_eye_drawing_held_to_its_size_only_for_the_repository(tmp_path, monkeypatch):
    eye, time, far = drawn_eye()
    monkeypatch.setattr(lane, "PLOT_LIMIT", 1e3)
    lane.plot_eye(eye, time, far, [tmp_path / "run.png"])
    assert (tmp_path / "run.png").stat().st_size > 1e3
    with pytest.raises(SimulationError):
        lane.plot_eye(eye, time, far, [tmp_path / "run.png", tmp_path / "kept.png"], [tmp_path / "kept.png"])
    assert (tmp_path / "kept.png").exists()


def test_eye_drawing_within_the_size_passes(tmp_path):
    eye, time, far = drawn_eye()
    lane.plot_eye(eye, time, far, [tmp_path / "kept.png"], [tmp_path / "kept.png"])
    assert 0 < (tmp_path / "kept.png").stat().st_size <= lane.PLOT_LIMIT


def reported_lane(near_shift=0.0):
    """A lane result on synthetic NRZ: the far end 0.8 UI late with 0.8 UI edges, the near end on
    time with edges of 0.2 UI, its rising ones 2 ps late."""
    bits = lane.sent_bits(16 * 12)
    time = np.arange(0.0, (len(bits) + 2) * lane.UI, 0.5e-12)

    def waveform(delay, edge, rising_late, high):
        corners, levels = [0.0], [high if bits[0] else -high]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                crossing = delay + index * lane.UI + (rising_late if bits[index] else 0.0)
                corners += [crossing - edge * lane.UI / 2, crossing + edge * lane.UI / 2]
                levels += [levels[-1], high if bits[index] else -high]
        return np.interp(time, corners, levels)

    far = waveform(0.8 * lane.UI, 0.8, 0.0, 0.05)
    near = waveform(near_shift, 0.2, 2e-12, 0.3)
    sent = lane.PREAMBLE + lane.PRBS_BITS
    eye = lane.eyes.measure(time, far, lane.UI, bits[:sent], skip=lane.PREAMBLE)
    return lane.Result(eye, 0.4, lane.zf.Codes(4, 86, 31, 7), None, np.array([]), time, far, near, bits, [], 0.0,
                       {"prbs": 60.0}, lane.Point(0.47, 0.18, 6))


def test_report_prints_the_blind_eye_and_the_near_jitter(capsys):
    lane.report(reported_lane(), ".")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    # The phase counts from the correlation's start of the UI, which latency_ui places
    sampling = figures["latency_ui"] + figures["sampling_phase_ui"] - 0.8
    assert sampling % 1 == pytest.approx(0.5, abs=1e-3)
    assert 0 <= figures["sampling_phase_ui"] < 1
    assert figures["eye_height_mv"] == pytest.approx(100.0, abs=1e-3)
    # A one passes +15 mV 0.12 UI after its crossing
    assert figures["eye_width_ui"] == pytest.approx(0.76, abs=1e-3)
    assert figures["eye_width_zero_ui"] == pytest.approx(1.0, abs=1e-3)
    assert figures["near_dcd_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["near_even_odd_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["near_dj_ps"] == pytest.approx(2.0, abs=1e-3)
    assert "best_phase_ui" not in figures


def test_report_prints_the_clock_codes_and_windows(capsys):
    result = reported_lane()
    result.clock = lane.ClockSettings(29, 34, 17, windows_ps=(41.18, 40.23, 38.37, 40.22))
    lane.report(result, ".")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [float(figures[name]) for name in ("clock_dcc_i", "clock_dcc_q", "clock_iq")] == [29, 34, 17]
    assert [float(figures["clock_window%d_ps" % window]) for window in range(4)] == [41.18, 40.23, 38.37, 40.22]


def test_report_fails_on_a_near_end_it_cannot_read(capsys):
    result = reported_lane()
    result.near = -result.near
    with pytest.raises(SimulationError, match="near end"):
        lane.report(result, ".")


# Driver's operating point

def test_window_mean_weights_by_time():
    # 0.2 V for 1 ns then 0.5 V for 3 ns, on uneven steps
    time = np.array([0.0, 0.5e-9, 1.0e-9, 1.0001e-9, 2.0e-9, 4.0e-9])
    values = np.array([0.2, 0.2, 0.2, 0.5, 0.5, 0.5])
    assert lane.window_mean(time, values, 0.0, 4e-9) == pytest.approx(0.2 / 4 + 0.5 * 3 / 4, abs=1e-4)
    assert lane.window_mean(time, values, 2e-9, 4e-9) == pytest.approx(0.5)
    both = lane.window_mean(time, np.column_stack((values, -2 * values)), 2e-9, 4e-9)
    assert both == pytest.approx([0.5, -1.0])


def test_window_mean_refuses_bad_records():
    time = np.linspace(0.0, 4e-9, 5)
    values = np.full(5, 0.4)
    with pytest.raises(SimulationError, match="outside"):
        lane.window_mean(time, values, 3e-9, 5e-9)
    with pytest.raises(SimulationError, match="finite"):
        lane.window_mean(time, np.where(time > 2e-9, np.nan, 0.4), 0.0, 4e-9)
    with pytest.raises(SimulationError, match="rise"):
        lane.window_mean(time[::-1], values, 0.0, 4e-9)
    with pytest.raises(SimulationError, match="same length"):
        lane.window_mean(time, values[:3], 0.0, 4e-9)


def test_tail_headroom_takes_the_worst_conducting_bit():
    middles = np.full(8, 0.04)
    saturation = np.full(8, 0.09)
    middles[1], middles[6] = 0.06, 0.05
    # source 0.23: margins 0.10 everywhere, 0.08 on bit 1 and 0.09 on bit 6
    assert lane.tail_headroom(0.23, middles, saturation, 0b01010011) == pytest.approx((0.08, 1))
    middles[1], middles[6] = 0.05, 0.06
    assert lane.tail_headroom(0.23, middles, saturation, 0b01010011) == pytest.approx((0.08, 6))


def test_tail_headroom_leaves_the_off_bits_out():
    middles = np.full(8, 0.04)
    saturation = np.full(8, 0.09)
    middles[3] = 0.2
    assert lane.tail_headroom(0.23, middles, saturation, 0b10000000) == pytest.approx((0.10, 7))
    assert lane.tail_headroom(0.23, middles, saturation, 0b10001000) == pytest.approx((-0.06, 3))


def test_tail_headroom_sign():
    # VDS of 0.1 V under a VDSAT of 0.114 V is out of saturation by 14 mV
    middles = np.full(8, 0.2)
    saturation = np.full(8, 0.114)
    assert lane.tail_headroom(0.3, middles, saturation, 128) == pytest.approx((-0.014, 7))


def test_tail_headroom_refuses_bad_input():
    middles = np.full(8, 0.04)
    saturation = np.full(8, 0.09)
    with pytest.raises(SimulationError, match="no bit"):
        lane.tail_headroom(0.23, middles, saturation, 0)
    with pytest.raises(SimulationError, match="no bit"):
        lane.tail_headroom(0.23, middles, saturation, 256)
    with pytest.raises(SimulationError, match="8 mid nodes"):
        lane.tail_headroom(0.23, middles[:7], saturation, 87)
    with pytest.raises(SimulationError, match="finite"):
        lane.tail_headroom(float("nan"), middles, saturation, 87)
    saturation[2] = 0.0
    with pytest.raises(SimulationError, match="saturation voltage"):
        lane.tail_headroom(0.23, middles, saturation, 87)


def write_point(path, time, columns):
    """A point.txt as wrdata writes it, the time before every column."""
    rows = [" ".join("%.10e %.10e" % (at, value) for value in row) for at, row in zip(time, columns)]
    path.write_text("\n".join(rows) + "\n")


def held_point(txp=0.30, txn=0.46, source=0.235, middle=0.042, saturation=0.096):
    row = [txp, txn, source] + [middle] * 8 + [saturation] * 8
    return np.tile(row, (11, 1))


def test_operating_point_known_answer(tmp_path):
    time = np.linspace(0.0, 5e-9, 11)
    columns = held_point()
    # the hold's start is outside its last nanosecond and must not count
    columns[:5, 0] = 0.6
    columns[:5, 3 + 4] = 0.2
    # bit 5 is off at main 87 (bits 6, 4, 2, 1 and 0), so its mid node does not count
    columns[:, 3 + 5] = 0.2
    write_point(tmp_path / "point.txt", time, columns)
    point = lane.operating_point(tmp_path / "point.txt", 87, 1e-9)
    assert point.common_mode == pytest.approx(0.38)
    assert point.headroom == pytest.approx(0.235 - 0.042 - 0.096)
    assert lane.point_figures(point) == pytest.approx({"common_mode_v": 0.38, "tail_headroom_mv": 97.0})
    columns[-3:, 3 + 2] = 0.062
    write_point(tmp_path / "point.txt", time, columns)
    point = lane.operating_point(tmp_path / "point.txt", 87, 1e-9)
    assert (point.headroom, point.bit) == pytest.approx((0.235 - 0.062 - 0.096, 2))


def test_operating_point_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(SimulationError, match="no operating point"):
        lane.operating_point(tmp_path / "point.txt", 87, 1e-9)
    (tmp_path / "point.txt").write_text("0 0.3 0 0.46 garbled\n")
    with pytest.raises(SimulationError):
        lane.operating_point(tmp_path / "point.txt", 87, 1e-9)
    time = np.linspace(0.0, 5e-9, 11)
    write_point(tmp_path / "point.txt", time, held_point()[:, :-1])
    with pytest.raises(SimulationError, match="columns"):
        lane.operating_point(tmp_path / "point.txt", 87, 1e-9)
    write_point(tmp_path / "point.txt", time[:2], held_point()[:2])
    with pytest.raises(SimulationError, match="outside"):
        lane.operating_point(tmp_path / "point.txt", 87, 1e-9)


def test_pulse_deck_writes_the_point_in_the_order_read():
    deck = (spice.BENCHES / "pulse.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata " + lane.POINT))
    probes = line.split()[2:]
    assert probes[:3] == ["v(txp)", "v(txn)", "v(xdriver.smain)"]
    assert probes[3:11] == ["v(xdriver.mainmid%d)" % bit for bit in range(8)]
    assert probes[11:] == ["@n.xdriver.nmainupper%d[vdssat]" % bit for bit in range(8)]
    assert re.search(r"^Nmainupper7 smain \S+ mainmid7 ", (spice.CIRCUITS / "txdrv.sp").read_text(), re.M)


# the lane's common mode against the driver bench's

def test_common_mode_offset_known_answer_and_sign():
    assert lane.common_mode_offset_mv(0.470, 0.4738) == pytest.approx(-3.8)
    assert lane.common_mode_offset_mv(0.4738, 0.470) == pytest.approx(3.8)
    assert lane.common_mode_offset_mv(0.384, 0.472) == pytest.approx(-88.0)


@pytest.mark.parametrize("values", [(float("nan"), 0.47), (0.47, float("inf")), (0.0, 0.47), (0.47, -0.47)])
def test_common_mode_offset_refuses_garbled_input(values):
    with pytest.raises(SimulationError):
        lane.common_mode_offset_mv(*values)


def test_point_figures_carry_the_bench_common_mode():
    point = lane.Point(0.4702, 0.1832, 6, bench_common_mode=0.4738)
    figures = lane.point_figures(point)
    assert figures["driver_common_mode_v"] == 0.4738
    assert figures["common_mode_offset_mv"] == pytest.approx(-3.6)
    assert figures["tail_headroom_mv"] == pytest.approx(183.2)
    assert "common_mode_offset_mv" not in lane.point_figures(lane.Point(0.4702, 0.1832, 6))


def bench_supplied(text):
    """Instances of a deck that take the bench supply vddb as a node."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xmnrcl" and "vddb" in (word.lower() for word in words[1:]):
            found.append(words[0])
    return found


def test_bench_supply_finder_catches_a_block_on_it():
    deck = "Vbench vddb 0 {vdd}\nXflop0 0 vddip ck d q DFF\nXflop1 0\n+ vddb ck d q DFF\nIref vddb iref 50u\n"
    assert bench_supplied(deck) == ["Xflop1"]


def test_lane_deck_runs_every_block_from_the_ip_supply():
    text = (spice.BENCHES / "lane.sp").read_text()
    assert bench_supplied(text) == []
    supplied = [line.split()[0] for line in re.sub(r"\n\+", " ", text).splitlines()
                if line.split() and "vddb" in line.split()[1:]]
    assert sorted(supplied) == ["Iref", "Vbench"]
