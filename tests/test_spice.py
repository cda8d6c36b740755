import pytest

from tunvik import spice


def log_lines(text):
    return [line.strip() for line in text.strip().splitlines()]


def test_gmin_stepping_that_completes_is_accepted():
    lines = log_lines("""
        Note: Starting dynamic gmin stepping
        Warning: singular matrix:  check node xdriver.prenot3
        Warning: singular matrix:  check node xdriver.prenot2
        Note: Dynamic gmin stepping completed
        Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
    """)
    assert spice.recovered(lines[2:])


def test_stepping_that_fails_is_refused():
    lines = log_lines("""
        Warning: singular matrix:  check node x1.a
        Warning: Dynamic gmin stepping failed
        Note: Starting source stepping
    """)
    assert not spice.recovered(lines[1:])


def test_source_stepping_after_failed_gmin_stepping_is_accepted():
    lines = log_lines("""
        Warning: singular matrix:  check node n.xdriver.nposthold#t
        Warning: Dynamic gmin stepping failed
        Note: Starting true gmin stepping
        Warning: True gmin stepping failed
        Note: Starting source stepping
        Note: Source stepping completed
    """)
    assert spice.recovered(lines[1:])


def test_every_stepping_method_failing_is_refused():
    lines = log_lines("""
        Warning: Dynamic gmin stepping failed
        Warning: True gmin stepping failed
        Warning: source stepping failed
        Error: Iteration limit reached
    """)
    assert not spice.recovered(lines)


def test_warning_with_nothing_after_is_refused():
    assert not spice.recovered([])


def test_warning_during_an_analysis_is_refused():
    lines = log_lines("""
        Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
        Note: Dynamic gmin stepping completed
    """)
    assert not spice.recovered(lines)


def test_run_refuses_a_deck_that_stops_early(tmp_path):
    deck = "* early stop\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 10p\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "early", stop=1e-9, outputs=("out.txt",))


def test_run_refuses_a_missing_output(tmp_path):
    deck = "* no output\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing", outputs=("out.txt",))


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()
