import numpy as np
import pytest

from tunvik.ringing import RingingError, largest_reversal, largest_zigzag, main, read_raw, reversals

STEP = 2e-12


def write_raw(path, time, nodes, points=None):
    """An ngspice binary raw file of a real transient with the given node voltages."""
    names = ["time"] + ["v(%s)" % name for name in nodes]
    kinds = ["time"] + ["voltage"] * len(nodes)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % (points or len(time)), "Variables:"]
    lines += ["\t%d\t%s\t%s" % (index, name, kind) for index, (name, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack([time] + list(nodes.values())).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def test_alternating_node_gives_its_peak_to_peak_step():
    # 30 mV about 0.5 V on alternate points: each step is 60 mV and reverses
    time = np.arange(40) * STEP
    values = 0.5 + 0.03 * (-1.0) ** np.arange(40)
    found = largest_reversal(time, values)
    assert found.volts == pytest.approx(0.06)


def test_clean_edge_counts_only_its_overshoot():
    time = np.arange(6) * STEP
    values = [0.0, 0.0, 0.4, 0.75, 0.74, 0.74]
    found = largest_reversal(time, values)
    assert found.volts == pytest.approx(0.01)
    assert found.time == pytest.approx(3 * STEP)


def test_monotonic_edge_has_no_reversal():
    time = np.arange(5) * STEP
    assert largest_reversal(time, [0.0, 0.1, 0.5, 0.7, 0.7]).volts == 0.0


def test_largest_of_two_reversals_in_either_order():
    time = np.arange(7) * STEP
    small_first = [0.0, 0.02, 0.0, 0.0, 0.05, 0.0, 0.0]
    large_first = [0.0, 0.05, 0.0, 0.0, 0.02, 0.0, 0.0]
    first = largest_reversal(time, small_first)
    second = largest_reversal(time, large_first)
    assert first.volts == pytest.approx(0.05) and first.time == pytest.approx(4 * STEP)
    assert second.volts == pytest.approx(0.05) and second.time == pytest.approx(1 * STEP)


def test_raw_file_ranks_nodes_worst_first_in_either_order(tmp_path):
    time = np.arange(20) * STEP
    quiet = 0.3 + 0.005 * (-1.0) ** np.arange(20)
    loud = 0.3 - 0.04 * (-1.0) ** np.arange(20)
    for order in (("ibload", "clkib"), ("clkib", "ibload")):
        nodes = {"ibload": loud, "clkib": quiet}
        path = tmp_path / ("%s.raw" % order[0])
        write_raw(path, time, {name: nodes[name] for name in order})
        found = reversals(path)
        assert list(found) == ["ibload", "clkib"]
        assert found["ibload"].volts == pytest.approx(0.08)
        assert found["clkib"].volts == pytest.approx(0.01)


def test_raw_file_keeps_its_values(tmp_path):
    time = np.arange(5) * STEP
    path = tmp_path / "lane.raw"
    write_raw(path, time, {"a": np.array([0.0, 0.1, 0.2, 0.3, 0.4]), "b": -np.arange(5.0)})
    read_time, voltages = read_raw(path)
    assert np.allclose(read_time, time)
    assert np.allclose(voltages["v(b)"], -np.arange(5.0))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RingingError):
        reversals(tmp_path / "none.raw")


def test_short_raw_file_fails(tmp_path):
    time = np.arange(10) * STEP
    path = tmp_path / "short.raw"
    write_raw(path, time, {"a": np.zeros(10)}, points=20)
    with pytest.raises(RingingError):
        reversals(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Points: many\nBinary:\n" + bytes(64))
    with pytest.raises(RingingError):
        reversals(path)


def test_bad_waveforms_fail():
    time = np.arange(5) * STEP
    with pytest.raises(RingingError):
        largest_reversal(time[:2], [0.0, 1.0])
    with pytest.raises(RingingError):
        largest_reversal(time[::-1], np.zeros(5))
    with pytest.raises(RingingError):
        largest_reversal(time, [0.0, np.nan, 0.0, 0.0, 0.0])
    with pytest.raises(RingingError):
        largest_reversal(time, np.zeros(4))


def test_zigzag_of_trapezoidal_ringing():
    # The lane's ibload after a falling edge at a 2 ps step: 207, -19, 26, -13, 9 mV
    time = np.arange(8) * STEP
    values = np.array([735.0, 714.0, 207.0, -19.0, 26.0, -13.0, 9.0, -6.0]) * 1e-3
    found = largest_zigzag(time, values)
    assert found.volts == pytest.approx(0.039)
    assert found.time == pytest.approx(3 * STEP)


def test_single_kick_is_no_zigzag():
    # A Miller bump at the start of an edge reverses once
    time = np.arange(7) * STEP
    values = np.array([734.0, 736.0, 758.0, 714.0, 207.0, 26.0, 0.0]) * 1e-3
    assert largest_reversal(time, values).volts == pytest.approx(0.022)
    assert largest_zigzag(time, values).volts == 0.0


def test_largest_of_two_zigzags_in_either_order():
    time = np.arange(10) * STEP
    small = [0.0, 0.01, 0.0, 0.01, 0.0]
    large = [0.04, 0.0, 0.04, 0.0, 0.04]
    first = largest_zigzag(time, small + large)
    second = largest_zigzag(time, large + small)
    assert first.volts == pytest.approx(0.04) and first.time == pytest.approx(5 * STEP)
    assert second.volts == pytest.approx(0.04) and second.time == pytest.approx(1 * STEP)


def test_zigzags_of_a_raw_file(tmp_path):
    time = np.arange(20) * STEP
    path = tmp_path / "lane.raw"
    write_raw(path, time, {"clkib": 0.3 + 0.005 * (-1.0) ** np.arange(20), "clki": np.linspace(0, 0.7, 20)})
    found = reversals(path, measure=largest_zigzag)
    assert list(found) == ["clkib", "clki"]
    assert found["clkib"].volts == pytest.approx(0.01)
    assert found["clki"].volts == 0.0


def test_short_zigzag_input_fails():
    with pytest.raises(RingingError):
        largest_zigzag(np.arange(3) * STEP, [0.0, 1.0, 0.0])


def test_listing_names_nodes_and_fails_on_a_missing_one(tmp_path, capsys):
    time = np.arange(20) * STEP
    path = tmp_path / "lane.raw"
    write_raw(path, time, {"ibload": 0.3 + 0.02 * (-1.0) ** np.arange(20), "clkib": np.linspace(0, 0.7, 20)})
    main([str(path), "ibload"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:2] == ["ibload", "40.00"]
    with pytest.raises(RingingError):
        main([str(path), "clkqb"])
