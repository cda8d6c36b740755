import json
import re
from pathlib import Path

import numpy as np
import pytest

from tunvik import ibis
from tunvik.spice import SimulationError

COMMITTED = Path(__file__).resolve().parent.parent / "ibis" / "tunvik.ibs"
SWEEP = np.arange(-0.9, 1.6 + 1e-9, 0.005)


def pin_sweeps(vdd, load, sink, off_slope=0.0, leak=0.0):
    """An ideal CML pin: a load to vdd, a sink with a 0.1 V knee, an off side growing with the pin."""
    to_supply = (SWEEP - vdd) / load
    to_ground = leak * SWEEP
    knee = np.clip(SWEEP / 0.1, -1, 1)
    return {
        "off": (SWEEP, to_supply + to_ground, to_supply),
        "low": (SWEEP, to_supply + to_ground + sink * knee, to_supply),
        "high": (SWEEP, to_supply + to_ground + off_slope * SWEEP, to_supply),
    }


def edge(first, last, rise=10e-12, start=50e-12):
    """A straight edge between settled levels on the bench's window."""
    time = np.arange(0, ibis.WAVE_LENGTH + 1e-15, ibis.WAVE_STEP)
    fraction = np.clip((time - start) / rise, 0, 1)
    return time, first + (last - first) * fraction


def synthetic_result(corner, vdd, temp, load, sink, rise):
    tables = ibis.iv_tables(pin_sweeps(vdd, load, sink), vdd)
    time, _ = edge(0, 1)
    waves = {}
    for name, fixture in (("ground", 0.0), ("supply", vdd)):
        low = ibis.fixture_level(tables, vdd, "low", fixture)
        high = ibis.fixture_level(tables, vdd, "high", fixture)
        waves[name] = {"fixture_v": fixture, "time": time.tolist(),
                       "rising": edge(low, high, rise)[1].tolist(),
                       "falling": edge(high, low, rise)[1].tolist()}
    return {"corner": corner, "vdd": vdd, "temp": temp, "grid": ibis.GRID.tolist(),
            "tables": {name: values.tolist() for name, values in tables.items()},
            "waves": waves, "c_comp": 40e-15, "date": "2026-12-20", "run": "build/sim/ibis-%s" % corner}


@pytest.fixture(scope="module")
def synthetic():
    return {
        "tt": synthetic_result("tt", 0.70, 25, 50.0, 9e-3, 10e-12),
        "ss": synthetic_result("ss", 0.665, 105, 60.0, 7.5e-3, 14e-12),
        "ff": synthetic_result("ff", 0.735, -20, 40.0, 11e-3, 8e-12),
    }


# Tables

def test_tables_split_the_pin_by_rail_and_state():
    vdd = 0.7
    tables = ibis.iv_tables(pin_sweeps(vdd, 50.0, 9e-3, off_slope=1e-4, leak=2e-5), vdd)
    grid = ibis.GRID
    assert np.allclose(tables["power_clamp"], -grid / 50.0, atol=1e-9)
    assert np.allclose(tables["gnd_clamp"], 2e-5 * grid, atol=1e-9)
    assert np.allclose(tables["pulldown"], 9e-3 * np.clip(grid / 0.1, -1, 1), atol=1e-7)

    # The pullup is read at Vpin = Vdd - V, so a reference taken the other way round shows.
    assert np.allclose(tables["pullup"], 1e-4 * (vdd - grid), atol=1e-9)
    assert not np.allclose(tables["pullup"], 1e-4 * grid, atol=1e-6)


def test_tables_rebuild_the_pin_current():
    vdd = 0.7
    sweeps = pin_sweeps(vdd, 50.0, 9e-3, off_slope=1e-4, leak=2e-5)
    tables = ibis.iv_tables(sweeps, vdd)
    for state in ("high", "low"):
        voltage, total, _ = sweeps[state]
        for vpin in (0.0, 0.2, 0.45, 0.7, 1.1):
            assert ibis.pin_current(tables, vdd, state, vpin) == pytest.approx(np.interp(vpin, voltage, total),
                                                                                abs=1e-8)


def test_swing_and_resistance_known_answer():
    # An ideal sink I on 50 ohm loads with 100 ohm across: d = R I / (1 + R/50), swing 2d.
    vdd = 0.7
    tables = ibis.iv_tables(pin_sweeps(vdd, 50.0, 9e-3), vdd)
    assert ibis.swing_vppd(tables, vdd) == pytest.approx(0.45, rel=1e-4)
    assert ibis.output_resistance(tables, vdd) == pytest.approx(50.0, rel=1e-3)
    high, low = ibis.differential_levels(tables, vdd)
    assert (high + low) / 2 == pytest.approx(vdd - 50.0 * 9e-3 / 2, abs=1e-5)

    # Half the sink gives half the swing, and 60 ohm loads their own answer.
    halved = ibis.iv_tables(pin_sweeps(vdd, 50.0, 4.5e-3), vdd)
    assert ibis.swing_vppd(halved, vdd) == pytest.approx(0.225, rel=1e-4)
    slow = ibis.iv_tables(pin_sweeps(0.665, 60.0, 7.5e-3), 0.665)
    assert ibis.swing_vppd(slow, 0.665) == pytest.approx(2 * 60 * 7.5e-3 / (1 + 60 / 50), rel=1e-4)
    assert ibis.output_resistance(slow, 0.665) == pytest.approx(60.0, rel=1e-3)


def test_swapped_sink_sign_fails():
    vdd = 0.7
    tables = ibis.iv_tables(pin_sweeps(vdd, 50.0, 9e-3), vdd)
    tables["pulldown"] = -tables["pulldown"]
    with pytest.raises(SimulationError):
        ibis.swing_vppd(tables, vdd)


def test_tables_refuse_missing_or_short_sweeps():
    vdd = 0.7
    sweeps = pin_sweeps(vdd, 50.0, 9e-3)
    with pytest.raises(SimulationError):
        ibis.iv_tables({"high": sweeps["high"], "low": sweeps["low"]}, vdd)
    short = dict(sweeps)
    voltage, total, load = sweeps["off"]
    short["off"] = (voltage[voltage < 1.0], total[voltage < 1.0], load[voltage < 1.0])
    with pytest.raises(SimulationError):
        ibis.iv_tables(short, vdd)
    garbled = dict(sweeps)
    garbled["low"] = (voltage, np.where(voltage > 0.3, np.nan, total), load)
    with pytest.raises(SimulationError):
        ibis.iv_tables(garbled, vdd)


def test_fixture_level_known_answer():
    # high pin into 50 ohm to ground: vdd/2; low pin: a further 9 mA through 25 ohm
    vdd = 0.7
    tables = ibis.iv_tables(pin_sweeps(vdd, 50.0, 9e-3), vdd)
    assert ibis.fixture_level(tables, vdd, "high", 0.0) == pytest.approx(0.35, abs=1e-6)
    assert ibis.fixture_level(tables, vdd, "low", 0.0) == pytest.approx(0.35 - 0.225, abs=1e-6)
    assert ibis.fixture_level(tables, vdd, "low", vdd) == pytest.approx(vdd - 0.225, abs=1e-6)


# Edges

def test_ramp_known_answer():
    time, values = edge(0.2, 0.5, rise=10e-12)
    dv, dt = ibis.ramp(time, values, +1)
    assert dv == pytest.approx(0.18, rel=1e-6)
    assert dt == pytest.approx(6e-12, rel=1e-3)
    time, values = edge(0.7, 0.4, rise=20e-12)
    dv, dt = ibis.ramp(time, values, -1)
    assert dv == pytest.approx(0.18, rel=1e-6)
    assert dt == pytest.approx(12e-12, rel=1e-3)


def test_ramp_refuses_the_wrong_direction():
    time, values = edge(0.2, 0.5)
    with pytest.raises(SimulationError):
        ibis.ramp(time, values, -1)
    with pytest.raises(SimulationError):
        ibis.ramp(time, np.full(time.size, 0.3), +1)


def test_edge_window_resamples_and_refuses_an_unsettled_edge():
    time = np.arange(0, 600e-12, 0.3e-12)
    values = 0.2 + 0.3 * np.clip((time - 250e-12) / 10e-12, 0, 1)
    grid, window = ibis.edge_window(time, values, +1, 200e-12)
    assert grid.size == 201 and grid[1] - grid[0] == pytest.approx(1e-12)
    assert window[0] == pytest.approx(0.2) and window[-1] == pytest.approx(0.5)
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values, -1, 200e-12)
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values, +1, 240e-12)
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values, +1, 60e-12)
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values, +1, 500e-12)


# Run files

def test_load_run_refuses_missing_garbled_and_wrong_runs(tmp_path, synthetic):
    with pytest.raises(SimulationError):
        ibis.load_run(tmp_path / "nowhere", "tt")
    with pytest.raises(SimulationError):
        ibis.load_run(tmp_path, "tt")
    garbled = tmp_path / "garbled" / "ibis_tt.json"
    garbled.parent.mkdir()
    garbled.write_text('{"corner": "tt", "tables": [')
    with pytest.raises(SimulationError):
        ibis.load_run(garbled.parent, "tt")
    wrong = tmp_path / "wrong" / "ibis_tt.json"
    wrong.parent.mkdir()
    wrong.write_text(json.dumps(dict(synthetic["ss"])))
    with pytest.raises(SimulationError):
        ibis.load_run(wrong.parent, "tt")
    short = dict(synthetic["tt"])
    short["tables"] = dict(short["tables"])
    del short["tables"]["pullup"]
    lacking = tmp_path / "lacking" / "spec" / "ibis" / "tt" / "ibis_tt.json"
    lacking.parent.mkdir(parents=True)
    lacking.write_text(json.dumps(short))
    with pytest.raises(SimulationError):
        ibis.load_run(tmp_path / "lacking", "tt")
    good = tmp_path / "good" / "spec" / "ibis" / "tt" / "ibis_tt.json"
    good.parent.mkdir(parents=True)
    good.write_text(json.dumps(synthetic["tt"]))
    assert ibis.load_run(tmp_path / "good", "tt")["corner"] == "tt"


def test_writer_puts_each_corner_in_its_column(synthetic):
    _, columns = ibis.read_model(ibis.ibis_text(synthetic))
    swings = {column: ibis.column_figures(columns[column])["swing_vppd"] for column in ("typ", "min", "max")}
    assert swings["typ"] == pytest.approx(2 * 50 * 9e-3 / 2, rel=1e-3)
    assert swings["min"] == pytest.approx(2 * 60 * 7.5e-3 / 2.2, rel=1e-3)
    assert swings["max"] == pytest.approx(2 * 40 * 11e-3 / 1.8, rel=1e-3)
    assert columns["min"]["vdd"] == pytest.approx(0.665)
    rises = {column: ibis.column_figures(columns[column])["ramp_rise_v_per_ns"] for column in columns}
    assert rises["min"] < rises["typ"] < rises["max"]


def test_writer_refuses_a_missing_corner(synthetic):
    partial = {corner: synthetic[corner] for corner in ("tt", "ss")}
    with pytest.raises(SimulationError):
        ibis.ibis_text(partial)


def test_read_model_refuses_a_broken_file(synthetic):
    text = ibis.ibis_text(synthetic)
    with pytest.raises(SimulationError):
        ibis.read_model(text.replace("[End]\n", ""))
    with pytest.raises(SimulationError):
        ibis.read_model(text.replace("[Model]         tunvik_tx", "[Model]         other_tx"))


# The committed file

@pytest.fixture(scope="module")
def committed():
    from pyibisami.ibis.parser import parse_ibis_file

    text = COMMITTED.read_text()
    message, parsed = parse_ibis_file(text)
    assert message == "Success!"
    return text, parsed


def test_committed_file_names_its_generator_and_keeps_lines_short(committed):
    text, parsed = committed
    assert text.splitlines()[0].startswith("| Generated by tunvik/ibis.py")
    assert max(len(line) for line in text.splitlines()) <= 80
    assert parsed["warnings"] == []
    assert parsed["ibis_ver"] >= 5.0


def test_committed_model_pins_and_diff_pin(committed):
    text, parsed = committed
    model = parsed["models"]["tunvik_tx"]
    assert model.mtype == "Output"
    assert len(model.ccomp) == 3 and all(20e-15 < value < 100e-15 for value in model.ccomp)
    assert (model.dll_file, model.ami_file) == ("tunvik_tx.so", "tunvik_tx.ami")
    pins = parsed["components"]["tunvik"].pins
    assert pins["txp(txp)"][0] == "tunvik_tx" and pins["txn(txn)"][0] == "tunvik_tx"

    # pyibis-ami skips [Diff Pin], so its row is read here
    block = text.split("[Diff Pin]", 1)[1].split("\n[", 1)[0]
    rows = [line.split() for line in block.splitlines()[1:] if line.strip() and not line.startswith("|")]
    assert rows == [["txp", "txn", "0.175V", "0ns", "NA", "NA"]]


def test_committed_tables_have_three_columns(committed):
    text, _ = committed
    for keyword in ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]"):
        block = text.split(keyword + "\n", 1)[1].split("\n[", 1)[0]
        rows = [line.split() for line in block.splitlines() if line.strip() and not line.startswith("|")]
        assert 50 <= len(rows) <= 100
        assert all(len(row) == 4 for row in rows)
    for keyword in ("[Rising Waveform]", "[Falling Waveform]"):
        blocks = text.split(keyword + "\n")[1:]
        assert len(blocks) == 2
        for block in blocks:
            rows = [line.split() for line in block.split("\n[", 1)[0].splitlines()
                    if re.match(r"^[0-9]", line)]
            assert 100 <= len(rows) <= 1000
            assert all(len(row) == 4 for row in rows)


def test_committed_corners_are_ordered_as_a_current_mode_driver(committed):
    _, columns = ibis.read_model(committed[0])
    figures = {column: ibis.column_figures(columns[column]) for column in ("typ", "min", "max")}
    assert [columns[column]["vdd"] for column in ("min", "typ", "max")] == [0.665, 0.7, 0.735]

    # min is the weak slow corner: least current and swing, highest load, slowest edges
    for name in ("pulldown_ma_at_vdd", "swing_vppd", "ramp_rise_v_per_ns", "ramp_fall_v_per_ns"):
        assert figures["min"][name] < figures["typ"][name] < figures["max"][name], name
    assert figures["min"]["output_resistance_ohm"] > figures["typ"]["output_resistance_ohm"] \
        > figures["max"]["output_resistance_ohm"]

    # the specification's main-only swing at every corner, and loads near 50 ohm times rfac
    for column in ("typ", "min", "max"):
        assert figures[column]["swing_vppd"] >= 0.35
    assert 40 < figures["typ"]["output_resistance_ohm"] < 50


def test_bench_figures_known_answer(synthetic):
    result = dict(synthetic["tt"])
    result["terminated"] = {"high": (0.6, 0.375), "low": (0.375, 0.6)}
    values = ibis.figures(result, 0.7)
    assert values["pulldown_ma_at_vdd"] == pytest.approx(9.0, rel=1e-6)
    assert values["pullup_ma_at_0"] == pytest.approx(0.0, abs=1e-9)
    assert values["swing_vppd"] == pytest.approx(0.45, rel=1e-4)
    assert values["swing_direct_vppd"] == pytest.approx(0.45, rel=1e-9)
    assert values["output_resistance_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert values["wave_end_mismatch_mv"] < 0.01

    # Both fixtures see a 0.225 V step, and a 10 ps straight edge spends 6 ps between 20 and 80 %.
    assert values["ramp_rise_v_per_ns"] == pytest.approx(0.6 * 0.225 / 6e-3, rel=1e-3)
    assert values["ramp_fall_v_per_ns"] == pytest.approx(0.6 * 0.225 / 6e-3, rel=1e-3)


def test_edge_window_takes_the_line_ripple_but_not_an_early_edge():
    time = np.arange(0, 600e-12, 0.3e-12)
    ripple = 0.007 * np.sin(2 * np.pi * time / 40e-12)
    values = 0.2 + 0.3 * np.clip((time - 250e-12) / 10e-12, 0, 1) + ripple
    grid, window = ibis.edge_window(time, values, +1, 200e-12)
    assert window[0] == pytest.approx(0.2, abs=0.008)

    # a start that has already left the quiet level
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values + 0.03 * (time > 195e-12), +1, 200e-12)

    # a line that rings by more than a tenth of the swing before the edge
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values + 0.012 * np.sin(2 * np.pi * time / 40e-12), +1, 200e-12)

    # no cycle before the window
    with pytest.raises(SimulationError):
        ibis.edge_window(time, values, +1, 0.0)
