import json
import shutil
from pathlib import Path

import pytest

from tunvik import flow_bench as bench
from tunvik.flow_bench import FlowBenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def sections(report):
    """The report's header and its four corner sections, each with its leading blank line."""
    parts = report.split("\nfinish corner ")
    return parts[0], ["\nfinish corner " + part for part in parts[1:]]


# Corner report
def test_known_slacks_in_ns():
    worst = bench.corner_slacks(text("finish_corners.rpt"))
    assert worst == {
        ("slow", "setup"): pytest.approx(0.0125),
        ("slow", "hold"): pytest.approx(0.03109),
        ("fast", "setup"): pytest.approx(0.388002),
        ("fast", "hold"): pytest.approx(0.008),
    }


def test_corner_order_in_the_report_does_not_swap_them():
    header, parts = sections(text("finish_corners.rpt"))
    worst = bench.corner_slacks(header + "".join(parts[2:] + parts[:2]))
    assert worst[("slow", "setup")] == pytest.approx(0.0125)
    assert worst[("fast", "setup")] == pytest.approx(0.388002)
    assert worst[("slow", "hold")] == pytest.approx(0.03109)
    assert worst[("fast", "hold")] == pytest.approx(0.008)


@pytest.mark.parametrize("first", [True, False])
def test_worst_group_in_either_order(first):
    rows = ["clk                                    -7.250", "clk_fast                               31.500"]
    if not first:
        rows.reverse()
    report = text("finish_corners.rpt").replace(
        "asynchronous                          386.078\npath delay                            580.538\n"
        "clk                                    12.500\nclk_fast                              255.790",
        "\n".join(rows))
    assert bench.corner_slacks(report)[("slow", "setup")] == pytest.approx(-0.00725)


def test_negative_slack_keeps_its_sign():
    report = text("finish_corners.rpt").replace("clk                                     8.000",
                                                "clk                                    -8.000")
    assert bench.corner_slacks(report)[("fast", "hold")] == pytest.approx(-0.008)


def test_nanosecond_unit():
    report = text("finish_corners.rpt").replace(" time 1ps", " time 1ns")
    assert bench.corner_slacks(report)[("slow", "setup")] == pytest.approx(12.5)


@pytest.mark.parametrize("drop", range(4))
def test_missing_section_fails(drop):
    header, parts = sections(text("finish_corners.rpt"))
    del parts[drop]
    with pytest.raises(FlowBenchError, match="no .* section"):
        bench.corner_slacks(header + "".join(parts))


def test_section_without_groups_fails():
    header, parts = sections(text("finish_corners.rpt"))
    parts[3] = "\nfinish corner fast hold\nNo paths found.\n"
    with pytest.raises(FlowBenchError):
        bench.corner_slacks(header + "".join(parts))


def test_twice_reported_section_fails():
    header, parts = sections(text("finish_corners.rpt"))
    with pytest.raises(FlowBenchError, match="twice"):
        bench.corner_slacks(header + "".join(parts + parts[:1]))


@pytest.mark.parametrize("bad", ["clk                                    12.5.0",
                                 "clk                                      INF",
                                 "clk"])
def test_garbled_row_fails(bad):
    report = text("finish_corners.rpt").replace("clk                                    12.500", bad)
    with pytest.raises(FlowBenchError):
        bench.corner_slacks(report)


def test_missing_unit_fails():
    report = text("finish_corners.rpt").replace(" time 1ps\n", "")
    with pytest.raises(FlowBenchError, match="time unit"):
        bench.corner_slacks(report)


def test_unknown_corner_fails():
    report = text("finish_corners.rpt") + "\nfinish corner typical setup\nclk 5.0\n"
    with pytest.raises(FlowBenchError, match="beyond"):
        bench.corner_slacks(report)


def test_empty_report_fails():
    with pytest.raises(FlowBenchError):
        bench.corner_slacks("")


# Agreement with the final metrics
def test_metrics_agree_with_the_report():
    worst = bench.corner_slacks(text("finish_corners.rpt"))
    bench.check_against_metrics(worst, json.loads(text("finish_metrics.json")), 1e-3)


@pytest.mark.parametrize("key, value", [("finish__timing__setup__ws", 388.002), ("finish__timing__hold__ws", 31.09)])
def test_metrics_that_disagree_fail(key, value):
    worst = bench.corner_slacks(text("finish_corners.rpt"))
    metrics = json.loads(text("finish_metrics.json"))
    metrics[key] = value
    with pytest.raises(FlowBenchError, match="metric says"):
        bench.check_against_metrics(worst, metrics, 1e-3)


def test_metrics_without_worst_slack_fail():
    worst = bench.corner_slacks(text("finish_corners.rpt"))
    metrics = json.loads(text("finish_metrics.json"))
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(FlowBenchError, match="not a number"):
        bench.check_against_metrics(worst, metrics, 1e-3)


# Derate
def test_written_derate_is_five_percent():
    assert bench.derate_pct(text("final.sdc")) == pytest.approx(5.0)


def test_smaller_side_sets_the_derate():
    sdc = text("final.sdc").replace("-early 0.9500", "-early 0.9700")
    assert bench.derate_pct(sdc) == pytest.approx(3.0)
    sdc = text("final.sdc").replace("-late 1.0500", "-late 1.0200")
    assert bench.derate_pct(sdc) == pytest.approx(2.0)


def test_swapped_factors_give_a_negative_derate():
    sdc = text("final.sdc").replace("-early 0.9500", "-early X").replace("-late 1.0500", "-late 0.9500")
    sdc = sdc.replace("-early X", "-early 1.0500")
    assert bench.derate_pct(sdc) == pytest.approx(-5.0)


def test_later_command_overrides():
    sdc = text("final.sdc") + "set_timing_derate -late -net_delay 1.0100\n"
    assert bench.derate_pct(sdc) == pytest.approx(1.0)


def test_split_commands_cover_every_delay():
    sdc = text("final.sdc").replace(
        "set_timing_derate -early 0.9500\n",
        "set_timing_derate -early -cell_delay 0.9400\nset_timing_derate -early -net_delay 0.9300\n")
    assert bench.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("removed", ["set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n"])
def test_missing_side_fails(removed):
    with pytest.raises(FlowBenchError, match="no (early|late) derate"):
        bench.derate_pct(text("final.sdc").replace(removed, ""))


def test_data_only_derate_fails():
    sdc = text("final.sdc").replace("set_timing_derate -late 1.0500", "set_timing_derate -late -data 1.0500")
    with pytest.raises(FlowBenchError, match="clock"):
        bench.derate_pct(sdc)


@pytest.mark.parametrize("line", ["set_timing_derate -late 1.05 [get_cells {x}]",
                                  "set_timing_derate -late",
                                  "set_timing_derate -late abc",
                                  "set_timing_derate -late -static 1.05"])
def test_garbled_derate_fails(line):
    with pytest.raises(FlowBenchError):
        bench.derate_pct(text("final.sdc") + line + "\n")


def test_no_derate_fails():
    with pytest.raises(FlowBenchError):
        bench.derate_pct("create_clock -name clk -period 1280 [get_ports clk]\n")


# Routing, cells and CPU
def test_route_violations_add_drc_and_antenna():
    metrics = json.loads(text("route_metrics.json"))
    assert bench.route_violations(metrics) == 0
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert bench.route_violations(metrics) == 5


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True, float("nan")])
def test_route_count_that_is_no_count_fails(value):
    metrics = json.loads(text("route_metrics.json"))
    if value is None:
        del metrics["detailedroute__route__drc_errors"]
    else:
        metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(FlowBenchError):
        bench.route_violations(metrics)


def test_metrics_file_missing_or_garbled(tmp_path):
    with pytest.raises(FlowBenchError, match="no metrics"):
        bench.read_metrics(tmp_path / "6_report.json")
    (tmp_path / "bad.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(FlowBenchError, match="garbled"):
        bench.read_metrics(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(FlowBenchError, match="not a table"):
        bench.read_metrics(tmp_path / "list.json")


def test_step_cpu_adds_user_and_system():
    assert bench.step_cpu_seconds(text("step_log.txt"), "5_2_route.log") == pytest.approx(358.65)


def test_step_without_time_line_fails():
    with pytest.raises(FlowBenchError, match="0 CPU time lines"):
        bench.step_cpu_seconds("[INFO DRT-0198] Complete detail routing.\n", "5_2_route.log")


def test_flow_cpu_skips_unfinished_steps(tmp_path):
    shutil.copy(CASES / "step_log.txt", tmp_path / "5_2_route.log")
    shutil.copy(CASES / "step_log.txt", tmp_path / "1_2_yosys.log")
    (tmp_path / "6_report.tmp.log").write_text("still running\n")
    assert bench.flow_cpu_seconds(tmp_path) == pytest.approx(2 * 358.65)
    with pytest.raises(FlowBenchError, match="no step logs"):
        bench.flow_cpu_seconds(tmp_path / "empty")


# Cores
@pytest.mark.parametrize("available", [1, 2, 3, 8, 64])
def test_every_core_available(available):
    assert bench.flow_cores({}, available) == available


def test_cores_from_the_affinity_mask(monkeypatch):
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: {0, 2, 5})
    assert bench.flow_cores({}) == 3


@pytest.mark.parametrize("given, cores", [("1", 1), ("3", 3), ("6", 6)])
def test_num_cores_in_the_environment_wins(given, cores):
    assert bench.flow_cores({"NUM_CORES": given}, 8) == cores
    assert bench.flow_cores({"NUM_CORES": given}, 1) == cores


@pytest.mark.parametrize("given", ["", "0", "-2", "two", "2.5"])
def test_garbled_num_cores_fails(given):
    with pytest.raises(FlowBenchError, match="NUM_CORES"):
        bench.flow_cores({"NUM_CORES": given}, 8)


def test_no_core_available_fails():
    with pytest.raises(FlowBenchError, match="no core"):
        bench.flow_cores({}, 0)


# A whole finished run
def finished_run(root):
    places = bench.folders(root)
    for folder in places.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "finish_metrics.json", places["logs"] / "6_report.json")
    shutil.copy(CASES / "route_metrics.json", places["logs"] / "5_2_route.json")
    shutil.copy(CASES / "step_log.txt", places["logs"] / "5_2_route.log")
    shutil.copy(CASES / "finish_corners.rpt", places["reports"] / bench.CORNER_REPORT)
    shutil.copy(CASES / "final.sdc", places["results"] / "6_final.sdc")
    return places


def test_figures_of_a_finished_run(tmp_path):
    values = bench.figures(finished_run(tmp_path))
    assert values == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.0125),
        "hold_slack_slow_ns": pytest.approx(0.03109),
        "setup_slack_fast_ns": pytest.approx(0.388002),
        "hold_slack_fast_ns": pytest.approx(0.008),
        "derate_pct": pytest.approx(5.0),
        "cells": 13021,
        "core_area_um2": pytest.approx(2375.08),
        "cpu_minutes": pytest.approx(358.65 / 60),
    }


@pytest.mark.parametrize("missing", ["logs/6_report.json", "logs/5_2_route.json", "reports/" + bench.CORNER_REPORT,
                                     "results/6_final.sdc"])
def test_finished_run_missing_a_file_fails(tmp_path, missing):
    places = finished_run(tmp_path)
    kind, name = missing.split("/")
    (places[kind] / name).unlink()
    with pytest.raises(FlowBenchError):
        bench.figures(places)


def test_failing_flow_fails_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "flow"
    script.mkdir()
    (script / "run.sh").write_text("echo synthesis failed >&2\nexit 3\n")
    monkeypatch.setattr(bench, "FLOW", script)
    with pytest.raises(FlowBenchError, match="exited 3"):
        bench.run_flow(tmp_path / "work", tmp_path / "flow.log", 1)
    assert "synthesis failed" in (tmp_path / "flow.log").read_text()


def test_flow_gets_the_chosen_cores(tmp_path, monkeypatch):
    script = tmp_path / "flow"
    script.mkdir()
    (script / "run.sh").write_text('echo "cores $NUM_CORES work $FLOW_WORK"\n')
    monkeypatch.setattr(bench, "FLOW", script)
    monkeypatch.setenv("NUM_CORES", "7")
    bench.run_flow(tmp_path / "work", tmp_path / "flow.log", 3)
    assert (tmp_path / "flow.log").read_text() == "cores 3 work %s\n" % (tmp_path / "work")


def test_bench_runs_the_flow_unless_told(tmp_path, monkeypatch):
    places = finished_run(tmp_path / "work")
    calls = []
    monkeypatch.setenv("FLOW_WORK", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv(bench.REUSE, raising=False)
    monkeypatch.setenv("NUM_CORES", "3")

    def failing(work, log, cores):
        calls.append((work, cores))
        raise FlowBenchError("the flow exited 2")

    monkeypatch.setattr(bench, "run_flow", failing)
    with pytest.raises(FlowBenchError):
        bench.main()
    assert calls == [(tmp_path / "work", 3)]
    assert not places["logs"].exists()


def test_bench_reads_a_finished_run_when_told(tmp_path, monkeypatch, capsys):
    finished_run(tmp_path / "work")
    monkeypatch.setenv("FLOW_WORK", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv(bench.REUSE, "1")
    monkeypatch.setattr(bench, "run_flow", lambda work, log, cores: pytest.fail("the flow ran"))
    bench.main()
    printed = capsys.readouterr().out
    assert "route_violations = 0\n" in printed
    assert "setup_slack_slow_ns = 0.0125\n" in printed
    assert "hold_slack_fast_ns = 0.008\n" in printed
    assert "derate_pct = 5\n" in printed
