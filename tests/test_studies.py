import pytest

from tunvik import studies
from tunvik.studies import StudyError, Target

DRIVER_LOG = """\
off_side_pct = 2.98112
off_side_gate_vppd = 0.502
/usr/lib/python3/dist-packages/numpy/core/fromnumeric.py:3504: RuntimeWarning: Mean of empty slice.
mux_tau_ps = 7.96
swing_vppd = 0.378
gate_settling_ps = 12.8
deemphasis_db = 10.06
idd_change_pct = -2.37e+00
"""

SS_COLD_HEADER = """\
* ss temp=-20.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -20.0
.param vdd=0.665
.param rfac=1.2
.param cfac=1.2
"""

LIMITS = {
    "corner": [
        {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "params": {"rfac": 1.0, "cfac": 1.0}},
        {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 105, "params": {"rfac": 1.2, "cfac": 1.2}},
    ],
    "spec": [
        {"name": "swing_main", "figure": "driver.swing_vppd", "min": 0.35, "unit": "Vppd"},
        {"name": "channel_loss", "figure": "channel.loss_db", "min": 14.0, "max": 14.5, "corners": ["tt"]},
        {"name": "loose", "figure": "driver.deemphasis_db", "unit": "dB"},
    ],
}


def lower_bound(minimum):
    return Target("bench", "figure", minimum, None, None, studies.BLOCK_PAGE, "a page")


def upper_bound(maximum):
    return Target("bench", "figure", None, maximum, None, studies.BLOCK_PAGE, "a page")


# figures

def test_figures_known_answer():
    figures = studies.read_figures(DRIVER_LOG, ("swing_vppd", "deemphasis_db", "off_side_pct"))
    assert figures["swing_vppd"] == 0.378
    assert figures["deemphasis_db"] == 10.06
    assert figures["off_side_pct"] == 2.98112
    assert figures["idd_change_pct"] == -2.37
    assert "RuntimeWarning" not in "".join(figures)


def test_missing_figure_fails():
    with pytest.raises(StudyError, match="source_node_v"):
        studies.read_figures(DRIVER_LOG, ("swing_vppd", "source_node_v"))


@pytest.mark.parametrize("value", ["0.3.78", "nan", "inf", "", "0.378 V", "1_0", "0x1f"])
def test_garbled_figure_fails(value):
    text = DRIVER_LOG.replace("swing_vppd = 0.378", "swing_vppd = " + value)
    with pytest.raises(StudyError, match="swing_vppd"):
        studies.read_figures(text, ("swing_vppd",))


def test_figure_printed_twice():
    twice = DRIVER_LOG + "swing_vppd = 0.378\n"
    assert studies.read_figures(twice, ("swing_vppd",))["swing_vppd"] == 0.378
    with pytest.raises(StudyError, match="different values"):
        studies.read_figures(DRIVER_LOG + "swing_vppd = 0.41\n", ("swing_vppd",))


def test_garbled_figure_that_is_not_studied_is_left_out():
    figures = studies.read_figures(DRIVER_LOG + "cpu_minutes = lots\n", ("swing_vppd",))
    assert "cpu_minutes" not in figures
    assert figures["swing_vppd"] == 0.378


def test_empty_output_fails():
    with pytest.raises(StudyError):
        studies.read_figures("bench driver failed: ngspice exited 1\n", ())


def test_bench_failure_line_is_found():
    text = DRIVER_LOG + "bench driver failed: main_only: run stopped before 2.4e-09 s\n"
    assert studies.BENCH_FAILED.search(text).group(0).startswith("bench driver failed")
    assert studies.BENCH_FAILED.search(DRIVER_LOG) is None


def test_summary_fault():
    good = "driver ss temp=-20.0: swing_vppd=0.378, deemphasis_db=10.06\nrow swing_main, met on the schematic: 0.378\n"
    assert studies.summary_fault(good, "driver") is None
    bad = "driver ss temp=-20.0: python3 exited with 1: bench driver failed; see build/x/command.log\n"
    assert studies.summary_fault(bad, "driver").startswith("python3 exited with 1")
    assert studies.summary_fault(good, "serial") is not None


# corner header

def test_header_known_answer():
    settings = studies.header_settings(SS_COLD_HEADER)
    assert settings == {"process": "ss", "temp": -20.0, "vdd": 0.665, "rfac": 1.2, "cfac": 1.2}


def test_header_must_carry_the_case():
    case = studies.Case("ss-cold", "ss", (("temp", -20),), "")
    expected = studies.expected_settings(LIMITS, case)
    assert expected == {"process": "ss", "vdd": 0.665, "temp": -20.0, "rfac": 1.2, "cfac": 1.2}
    studies.check_header(SS_COLD_HEADER, expected)
    with pytest.raises(StudyError, match="temp"):
        studies.check_header(SS_COLD_HEADER.replace(".temp -20.0", ".temp 105"), expected)
    with pytest.raises(StudyError, match="process"):
        studies.check_header(SS_COLD_HEADER.replace("7nm_SS", "7nm_FF"), expected)
    wire = studies.expected_settings(LIMITS, studies.Case("wire2", "ss", (("wire", 2),), ""))
    plain_ss = SS_COLD_HEADER.replace(".temp -20.0", ".temp 105")
    with pytest.raises(StudyError, match="wire"):
        studies.check_header(plain_ss, wire)
    studies.check_header(plain_ss + ".param wire=2.0\n", wire)
    with pytest.raises(StudyError):
        studies.expected_settings(LIMITS, studies.Case("hot", "ff", (), ""))


# targets

def test_specification_row_is_read_from_the_limits():
    target = studies.specification_row(LIMITS, "channel_loss", "channel", "loss_db")
    assert (target.minimum, target.maximum, target.corners) == (14.0, 14.5, ("tt",))
    assert target.kind == studies.SPECIFICATION and "channel_loss" in target.source
    assert target.held_at("tt") and not target.held_at("ss")
    with pytest.raises(StudyError, match="judges"):
        studies.specification_row(LIMITS, "swing_main", "driver", "deemphasis_db")
    with pytest.raises(StudyError, match="no bound"):
        studies.specification_row(LIMITS, "loose", "driver", "deemphasis_db")
    with pytest.raises(StudyError, match="0 rows"):
        studies.specification_row(LIMITS, "absent", "driver", "swing_vppd")


def test_targets_follow_the_locked_limits():
    table = studies.limits()
    rows = {row["name"]: row for row in table["spec"]}
    found = studies.targets(table)
    assert found[("driver", "swing_vppd")].minimum == rows["swing_main"]["min"]
    assert found[("lane", "energy_pj_per_bit")].corners == tuple(rows["energy"]["corners"])
    assert all(target.figure in studies.FIGURES[target.bench] for target in found.values())


# margins

def test_headroom_against_each_kind_of_bound():
    assert studies.headroom(0.378, lower_bound(0.35)) == pytest.approx(0.028)
    assert studies.headroom(2.98, upper_bound(4)) == pytest.approx(1.02)
    assert studies.headroom(0.30, lower_bound(0.35)) == pytest.approx(-0.05)
    assert studies.headroom(4.5, upper_bound(4)) == pytest.approx(-0.5)
    both = Target("channel", "loss_db", 14.0, 14.5, None, studies.SPECIFICATION, "row")
    assert studies.headroom(14.1, both) == pytest.approx(0.1)
    assert studies.headroom(14.4, both) == pytest.approx(0.1)
    with pytest.raises(StudyError):
        studies.headroom(float("nan"), both)
    with pytest.raises(StudyError):
        studies.headroom(1.0, Target("bench", "figure", None, None, None, studies.BLOCK_PAGE, "page"))


def test_quarter_of_headroom_with_a_lower_bound():
    target = lower_bound(0.35)

    # headroom 0.1 at wire 1
    taken = studies.shift(0.45, 0.42, target)
    assert taken.before == pytest.approx(0.1)
    assert taken.share == pytest.approx(0.3)
    assert taken.flagged
    assert not studies.shift(0.45, 0.43, target).flagged

    # a figure that rises gives margin back, and a large move is still flagged
    given = studies.shift(0.45, 0.48, target)
    assert given.share == pytest.approx(-0.3)
    assert given.flagged
    assert not studies.shift(0.45, 0.47, target).flagged


def test_quarter_of_headroom_with_an_upper_bound():
    target = upper_bound(4)

    # headroom 2 at wire 1, and a rising figure takes it
    taken = studies.shift(2.0, 2.6, target)
    assert taken.before == pytest.approx(2.0)
    assert taken.share == pytest.approx(0.3)
    assert taken.flagged
    assert not studies.shift(2.0, 2.4, target).flagged

    given = studies.shift(2.0, 1.4, target)
    assert given.share == pytest.approx(-0.3)
    assert given.flagged
    assert not studies.shift(2.0, 1.6, target).flagged


def test_no_headroom_left():
    target = upper_bound(0)
    assert not studies.shift(0, 0, target).flagged
    moved = studies.shift(0, 1, target)
    assert moved.flagged and moved.share is None
    assert studies.shift(0.30, 0.30, lower_bound(0.35)).share is None


# runs

def test_command_of_a_run():
    case = studies.CROSSINGS[1]
    command, environment = studies.run_command("serial", case, "build/studies/crossed/serial-ff-hot", 2)
    assert command == ["signoff", "sim", "signoff/tunvik.toml", "serial", "--corner", "ff", "--at", "temp=105",
                       "--at", "vdd=0.665", "-j", "1", "--out", "build/studies/crossed/serial-ff-hot"]
    assert environment == {}
    _, lane = studies.run_command("lane", studies.WIRE_LOADS[1], "build/studies/wire/lane-wire2", 2)
    assert lane == {"TUNVIK_LANE_JOBS": "2"}


def test_jobs_count_each_bench_own_ngspice():
    assert studies.width("driver", 2) == 2
    assert studies.width("serial", 2) == 1
    assert studies.width("lane", 8) == studies.LANE_JOBS_MAX
    with pytest.raises(StudyError, match="driver"):
        studies.run_all(studies.STUDIES["crossed"], ["driver"], 1, LIMITS)


# the point of a case among a run's folders

def test_point_name_known_answers():
    cases = {case.name: case for case in studies.CROSSINGS}
    assert studies.point_name(cases["ss-cold"]) == "ss_temp_-20.0"
    assert studies.point_name(cases["ff-hot"]) == "ff_temp_105.0_vdd_0.665"
    assert studies.point_name(cases["ss-rc-low"]) == "ss_cfac_0.8_rfac_0.8"


@pytest.mark.parametrize("order", [0, 1])
def test_case_logs_takes_the_own_point_beside_another(tmp_path, order):
    case = {case.name: case for case in studies.CROSSINGS}["ff-hot"]
    names = ["ff_cfac_0.8_rfac_0.8_temp_105.0_vdd_0.665", "ff_temp_105.0_vdd_0.665"]
    for name in names[::-1] if order else names:
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text("x = 1\n")
    logs = studies.case_logs(tmp_path, case)
    assert [log.parent.name for log in logs] == ["ff_temp_105.0_vdd_0.665"]


def test_case_logs_fails_without_the_own_point(tmp_path):
    case = {case.name: case for case in studies.CROSSINGS}["ss-cold"]
    (tmp_path / "ss_cfac_0.8_rfac_0.8").mkdir()
    (tmp_path / "ss_cfac_0.8_rfac_0.8" / "command.log").write_text("x = 1\n")
    with pytest.raises(studies.StudyError):
        studies.case_logs(tmp_path, case)
    with pytest.raises(studies.StudyError):
        studies.case_logs(tmp_path / "missing", case)
