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


# Eye drawing

def drawn_eye():
    alignment = types.SimpleNamespace(origin=0.0)
    eye = types.SimpleNamespace(alignment=alignment, best_phase=0.5, height=0.05, width=0.8, bit_errors=0,
                                bits_compared=lane.PRBS_BITS)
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
