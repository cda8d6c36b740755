import numpy as np
import pytest

from tunvik import clock_bench as bench

PS = 1e-12
PERIOD = 160 * PS
STEP = 0.25 * PS


def wave(rise_ps, high_ps, edge_ps=12.0, cycles=5):
    """0-to-1 trapezoid of the given period whose 0.5 crossings rise at rise_ps and last high_ps."""
    time = np.arange(0.0, cycles * PERIOD, STEP)
    phase = np.mod(time - rise_ps * PS, PERIOD)
    edge = edge_ps * PS
    up = np.clip(phase / edge + 0.5, 0, 1) * (phase < PERIOD - edge / 2)
    up = np.where(phase > PERIOD - edge / 2, np.clip((phase - PERIOD) / edge + 0.5, 0, 1), up)
    down = np.clip((phase - high_ps * PS) / edge + 0.5, 0, 1) * (phase < PERIOD - edge / 2)
    return time, np.clip(up - down, 0, 1)


def phases(skew_ps=0.0, i_rise=40.0):
    """Four phases of 50 % duty, Q late by skew_ps."""
    time, p0 = wave(i_rise, 80.0)
    _, p1 = wave(i_rise + 40 + skew_ps, 80.0)
    _, p2 = wave(i_rise + 80, 80.0)
    _, p3 = wave(i_rise + 120 + skew_ps, 80.0)
    return time, [p0, p1, p2, p3]


def test_wave_has_the_stated_crossings():
    time, p0 = wave(40.0, 83.2)
    assert bench.single_duty(time, p0, 0.5, 100 * PS, 300 * PS) == pytest.approx(52.0, abs=0.01)


def test_pair_duty_of_exact_complements_is_the_true_duty():
    time, p0 = wave(40.0, 83.2)
    assert bench.pair_duty(time, p0, 1 - p0, 100 * PS, 400 * PS) == pytest.approx(52.0, abs=0.01)
    assert bench.pair_duty(time, 1 - p0, p0, 100 * PS, 400 * PS) == pytest.approx(48.0, abs=0.01)


def test_pair_duty_of_a_wide_complement():
    # p0 at 50 %, p2 at 54 % centred on p0's low half: the crossings give 48 %
    time, p0 = wave(40.0, 80.0)
    _, p2 = wave(40.0 + 80.0 - 3.2, 86.4)
    assert bench.pair_duty(time, p0, p2, 100 * PS, 400 * PS) == pytest.approx(48.0, abs=0.01)
    assert bench.overlap(50.0, 54.0) == pytest.approx(3.2 * PS)


def test_windows_and_skew_of_a_late_q():
    time, waves = phases(skew_ps=2.0)
    widths, skew, count = bench.windows(time, waves, 100 * PS, 400 * PS)
    assert count == 2
    assert widths * 1e12 == pytest.approx([38.0, 42.0, 38.0, 42.0], abs=0.01)
    assert skew == pytest.approx(2.0 * PS, abs=0.01 * PS)
    _, early, _ = bench.windows(time, phases(skew_ps=-1.5)[1], 100 * PS, 400 * PS)
    assert early == pytest.approx(-1.5 * PS, abs=0.01 * PS)


def test_windows_of_ideal_phases():
    time, waves = phases()
    widths, skew, _ = bench.windows(time, waves, 100 * PS, 300 * PS)
    assert widths * 1e12 == pytest.approx([40.0] * 4, abs=0.01)
    assert abs(skew) < 0.01 * PS


def test_windows_fail_without_a_whole_cycle():
    time, waves = phases()
    with pytest.raises(ValueError):
        bench.windows(time, waves, 700 * PS, 800 * PS)
    with pytest.raises(ValueError):
        bench.windows(time, [waves[0], waves[1], waves[2]], 100 * PS, 300 * PS)


def test_detector_input_is_positive_side_less_negative_side():
    time, p0 = wave(40.0, 83.2)
    # the mean of a 52 % clock of unit swing is 0.52, of its complement 0.48
    assert bench.detector_input(time, p0, 1 - p0, 100 * PS) == pytest.approx(0.04, abs=1e-4)
    assert bench.detector_input(time, 1 - p0, p0, 100 * PS) == pytest.approx(-0.04, abs=1e-4)


def test_measure_cycle_reads_one_cycle_when_the_run_ends_soon_after():
    time, waves = phases(skew_ps=1.0)
    # a clock 0.2 % fast, whose next crossing comes a hair under a period later
    time = time * 0.998
    gates = {"gp_%s" % key: waves[0] for key in bench.DETECTORS}
    gates.update({"gn_%s" % key: waves[0] for key in bench.DETECTORS})
    columns = dict(zip(("p0", "p1", "p2", "p3"), waves), **gates)
    rises, _ = bench.pair_crossings(time, waves[0], waves[2])
    start = float(rises[1])
    # the run ends a little after the cycle's last crossing and detector window
    keep = time < start + 1.3 * PERIOD
    run = bench.Run(time[keep], {name: values[keep] for name, values in columns.items()}, 0.0)
    result = bench.measure_cycle(run, start, 1.0)
    assert result["duty_i_pct"] == pytest.approx(50.0 * 0.998, abs=0.01)
    # the skew is counted from a quarter of the nominal period
    assert result["skew_ps"] == pytest.approx(1.0 * 0.998 - 40 * 0.002, abs=0.01)
    assert result["windows_ps"] == pytest.approx([38.92, 40.92, 38.92, 40.92], abs=0.01)
    assert result["input_i_mv"] == pytest.approx(0.0, abs=1e-9)


def test_quadratic_curve_through_three_points():
    curve = bench.quadratic([16, 32, 48], [-20.0, 1.0, 26.0])
    assert bench.curve_value(curve, 16) == pytest.approx(-20.0)
    assert bench.curve_value(curve, 48) == pytest.approx(26.0)
    with pytest.raises(ValueError):
        bench.quadratic([16, 16, 48], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        bench.quadratic([16, 32], [1.0, 2.0])
    with pytest.raises(ValueError):
        bench.quadratic([16, 32, 48], [1.0, float("nan"), 3.0])


def test_trip_code_and_threshold():
    table = [0] * 19 + [1] * 13
    assert bench.trip_code(table) == 19
    assert bench.threshold_mv(table, 19, 2.0) == pytest.approx(-1.0)
    assert bench.threshold_mv(table, 18, 2.0) == pytest.approx(1.0)
    assert bench.threshold_mv(table, 0, 2.0) == pytest.approx(37.0)
    assert bench.trip_code([0] * 32) == 32
    assert bench.trip_code([1] * 32) == 0
    for bad in ([0] * 31, [0] * 31 + [2]):
        with pytest.raises(ValueError):
            bench.trip_code(bad)
    with pytest.raises(ValueError):
        bench.threshold_mv(table, 3, 0.0)


def test_sar_step_as_the_logic():
    assert bench.sar_step(16, 4, 1) == 8
    assert bench.sar_step(16, 4, 0) == 24
    assert bench.sar_step(13, 0, 1) == 12
    assert bench.sar_step(13, 0, 0) == 13
    with pytest.raises(ValueError):
        bench.sar_step(16, 4, 2)


def test_search_table_from_a_search():
    # trip code 19: 16 decides 0, 24 1, 20 1, 18 0, 19 1
    tried = [(16, 0), (24, 1), (20, 1), (18, 0), (19, 1)]
    assert bench.search_table(tried) == [0] * 19 + [1] * 13
    assert bench.search_table(tried[::-1]) == [0] * 19 + [1] * 13
    assert bench.search_table([(16, 0), (24, 0), (28, 0), (30, 0), (31, 0)]) == [0] * 32
    assert bench.search_table([(16, 1), (8, 1), (4, 1), (2, 1), (1, 1), (0, 1)]) == [1] * 32
    assert bench.search_table([(16, 1), (8, 1), (4, 1), (2, 1), (1, 1), (0, 0)]) == [0] + [1] * 31


@pytest.mark.parametrize("tried", [
    [(16, 1), (8, 1), (4, 1), (2, 1), (1, 1)],      # code 0 never decided
    [(16, 0), (24, 1)],                             # stopped early
    [(16, 1), (24, 0)],                             # a higher code decided 0
    [(16, 0), (24, 1), (20, 2)],                    # garbled decision
    [(32, 1)],                                      # code out of range
    [],
])
def test_search_table_refuses_an_unfinished_or_broken_search(tried):
    with pytest.raises(ValueError):
        bench.search_table(tried)


@pytest.mark.parametrize("trips", [{"i": 19, "q": 0, "iq": 32}, {"i": 1, "q": 16, "iq": 15}])
def test_trim_search_finds_each_trip_code(monkeypatch, tmp_path, trips):
    runs = []

    def decide(folder, name, codes):
        runs.append((name, dict(codes)))
        return {key: int(codes[key] >= trips[key]) for key in bench.DETECTORS}, 2.0

    monkeypatch.setattr(bench, "trim_decision", decide)
    tables, tried, seconds = bench.trim_search(tmp_path)
    for key in bench.DETECTORS:
        assert bench.trip_code(tables[key]) == trips[key]
        assert tried[key][0] == (16, int(trips[key] <= 16))
    floor = min(trips.values()) <= 1
    assert len(runs) == 5 + floor
    assert seconds == pytest.approx(2.0 * len(runs))
    if floor:
        assert runs[-1][0] == "trim_floor"


def test_trim_stimulus_holds_each_code_and_clocks_once():
    lines, stop = bench.trim_stimulus({"i": 19, "q": 0, "iq": 31})
    assert stop > bench.TRIM_LEAD + bench.DECISION_READ
    i_bits = {line.split()[0]: line for line in lines if line.startswith("Vtrimi") and "_source 0 PWL" in line}
    assert i_bits["Vtrimi4"].endswith("PWL(0 {vdd})") and i_bits["Vtrimi0"].endswith("PWL(0 {vdd})")
    assert i_bits["Vtrimi3"].endswith("PWL(0 0)")
    assert all(line.endswith("PWL(0 0)") for line in lines if line.startswith("Vtrimq") and "PWL" in line)
    assert [line for line in lines if line.startswith("Vshortiq")] == ["Vshortiq shortiq_source 0 {vdd}"]
    assert ".ic v(xcomparatoriq.q)=0 v(xcomparatoriq.qb)={vdd}" in lines
    sclk = [line for line in lines if line.startswith("Vsclk")][0]
    assert sclk.count("{vdd}") == 2
    with pytest.raises(ValueError):
        bench.trim_stimulus({"i": 32, "q": 0, "iq": 0})


def test_decisions_follow_the_table_when_shorted_and_the_input_otherwise():
    table = [0] * 19 + [1] * 13
    assert bench.decision(table, 19, True, -50.0, 2.0) == 1
    assert bench.decision(table, 18, True, 50.0, 2.0) == 0
    # at trim 18 the threshold is +1 mV
    assert bench.decision(table, 18, False, 1.5, 2.0) == 1
    assert bench.decision(table, 18, False, 0.5, 2.0) == 0
    with pytest.raises(ValueError):
        bench.decision(table, 32, False, 0.0, 2.0)


def test_worst_in_both_orders():
    assert bench.worst([0.5, -1.7, 1.2]) == (1.7, 1)
    assert bench.worst([1.2, -1.7, 0.5]) == (1.7, 1)
    assert bench.worst([-0.1, 0.3]) == (0.3, 1)
    with pytest.raises(ValueError):
        bench.worst([])
    with pytest.raises(ValueError):
        bench.worst([1.0, float("nan")])


def record(seed, duty_i, duty_q, skew):
    return {"seed": seed, "duty_i_pct": duty_i, "duty_q_pct": duty_q, "skew_ps": skew,
            "windows_ps": [40.0 - skew, 40.0 + skew, 40.0 - skew, 40.0 + skew], "overlap_i_ps": 0.5,
            "overlap_q_ps": -0.7, "decisions": {"i": 1, "q": 0, "iq": 1}, "emulated": {"i": 1, "q": 1, "iq": 1},
            "spice_seconds": 60.0, "input_i_mv": 1.0, "input_q_mv": -2.0, "input_iq_mv": 0.5,
            "rc_input_i_mv": 1.5, "rc_input_q_mv": -2.0, "rc_input_iq_mv": 0.5 + seed}


def test_summary_picks_the_worst_seed_in_either_order():
    records = [record(1, 50.4, 49.1, 0.8), record(2, 51.2, 50.1, -2.1)]
    for ordered in (records, records[::-1]):
        result = bench.summary(ordered, 150.0)
        assert result["dcd_pct"] == pytest.approx(1.2)
        assert result["dcd_seed"] == 2
        assert result["skew_max_ps"] == pytest.approx(2.1)
        assert result["skew_seed"] == 2
        assert result["seeds"] == 2
        assert result["window_min_ps"] == pytest.approx(37.9)
        assert result["overlap_max_ps"] == pytest.approx(0.7)
        assert result["decision_misses"] == 2
        assert result["rc_start_error_mv"] == pytest.approx(2.0)
        assert result["cpu_minutes"] == pytest.approx(2.5)
    low_q = [record(1, 50.4, 48.6, 0.0), record(2, 51.2, 50.1, 0.0)]
    assert bench.summary(low_q, 60.0)["dcd_pct"] == pytest.approx(1.4)
    assert bench.summary(low_q, 60.0)["dcd_seed"] == 1
    with pytest.raises(bench.ClockBenchError):
        bench.summary([], 60.0)
    for cpu in (0.0, float("nan")):
        with pytest.raises(bench.ClockBenchError):
            bench.summary(low_q, cpu)


def test_code_sources_step_at_their_moments():
    lines = bench.code_sources("dcci", 6, [32, 33], [0.0, 100 * PS])
    assert len(lines) == 12
    assert lines[0].startswith("Vdcci5 dcci5_source 0 PWL(0 {vdd})")
    bit0 = [line for line in lines if line.startswith("Vdcci0 ")][0]
    assert "97.5p 0 102.5p {vdd}" in bit0
    with pytest.raises(ValueError):
        bench.code_sources("dcci", 6, [64], [0.0])
    with pytest.raises(ValueError):
        bench.code_sources("dcci", 6, [1, 2], [0.0])


def test_loop_results_are_checked(tmp_path):
    path = tmp_path / "result.json"
    with pytest.raises(bench.ClockBenchError):
        bench.read_loop_result(path, False)
    path.write_text("{garbled")
    with pytest.raises(bench.ClockBenchError):
        bench.read_loop_result(path, False)
    good = '{"finished": true, "dcc_i": 30, "dcc_q": 35, "trims": {"i": 3, "q": 16, "iq": 31}'
    path.write_text(good + "}")
    assert bench.read_loop_result(path, False)["dcc_q"] == 35
    with pytest.raises(bench.ClockBenchError):
        bench.read_loop_result(path, True)
    path.write_text(good + ', "iq": 40}')
    with pytest.raises(bench.ClockBenchError):
        bench.read_loop_result(path, True)
    path.write_text(good.replace("true", "false") + "}")
    with pytest.raises(bench.ClockBenchError):
        bench.read_loop_result(path, False)


def test_narrowest_window_seed_and_its_record(tmp_path):
    records = [record(1, 50.4, 49.1, 0.8), record(2, 51.2, 50.1, -2.1)]
    for ordered in (records, records[::-1]):
        assert bench.summary(ordered, 60.0)["window_seed"] == 2
    with pytest.raises(bench.ClockBenchError):
        bench.narrowest_record(tmp_path)
    run = tmp_path / "spec" / "clock" / "ss"
    run.mkdir(parents=True)
    seed = run / "seed02" / "record.json"
    (run / bench.SUMMARY).write_text('{"window_seed": 2, "records": {"2": "%s"}}' % seed)
    with pytest.raises(bench.ClockBenchError):
        bench.narrowest_record(tmp_path)
    seed.parent.mkdir()
    seed.write_text("{}")
    assert bench.narrowest_record(tmp_path) == seed
    (run / bench.SUMMARY).write_text('{"window_seed": 3, "records": {"2": "%s"}}' % seed)
    with pytest.raises(bench.ClockBenchError):
        bench.narrowest_record(tmp_path)


# Comparator decisions

def decisions_run(levels, rise=100e-12):
    time = np.linspace(0.0, 200e-12, 201)
    columns = {"dec_" + key: np.where(time < rise, 0.0, level) for key, level in levels.items()}
    return bench.Run(time, columns, 0.0)


def test_decisions_read_after_the_edge_only():
    run = decisions_run({"i": 0.7, "q": 0.0, "iq": 0.7})
    assert bench.read_decisions(run, 150e-12, 0.7, "test") == {"i": 1, "q": 0, "iq": 1}
    assert bench.read_decisions(run, 50e-12, 0.7, "test") == {"i": 0, "q": 0, "iq": 0}


def test_decision_between_the_rails_fails():
    run = decisions_run({"i": 0.7, "q": 0.35, "iq": 0.0})
    with pytest.raises(bench.ClockBenchError):
        bench.read_decisions(run, 150e-12, 0.7, "test")


def test_decision_of_a_missing_comparator_fails():
    run = decisions_run({"i": 0.7, "q": 0.0})
    with pytest.raises(KeyError):
        bench.read_decisions(run, 150e-12, 0.7, "test")


# Loop runs side by side

def loop_plan(trip, zero_i, zero_q):
    table = [0] * trip + [1] * (32 - trip)
    points = [{"input_i_mv": 4.0 * (code - zero_i), "input_q_mv": 4.0 * (code - zero_q)} for code in bench.DCC_CODES]
    return bench.plan_of({key: table for key in bench.DETECTORS}, 2.0, points)


def test_loop_runs_side_by_side_keep_their_own_plans(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    build = bench.build_loop(tmp_path / "build")
    plans = {"a": loop_plan(9, 24, 40), "b": loop_plan(17, 31, 33), "c": loop_plan(25, 40, 26)}

    def run(name, repeat):
        folder = tmp_path / ("%s%d" % (name, repeat))
        folder.mkdir()
        result, _ = bench.loop_run(build, folder, "lock", plans[name])
        return name, (result["trims"], result["dcc_i"], result["dcc_q"])

    alone = dict(run(name, 0) for name in plans)
    assert len({str(value) for value in alone.values()}) == len(plans)
    with ThreadPoolExecutor(max_workers=3) as pool:
        together = list(pool.map(lambda job: run(*job), [(name, repeat) for repeat in (1, 2) for name in plans]))
    for name, value in together:
        assert value == alone[name]


def steady_run(latency):
    """Ideal phases whose I pair crosses ``latency`` after each source edge."""
    time = np.arange(0.0, 12 * bench.PERIOD, 0.5e-12)
    phase = (time - bench.DELAY - latency) % bench.PERIOD
    p0 = np.where(phase < bench.PERIOD / 2, 0.7, 0.0)
    return bench.Run(time, {"p0": p0, "p2": 0.7 - p0}, 1.0)


def test_steady_start_takes_the_second_cycle_at_every_corner_s_latency():
    for latency in (78e-12, 80.2e-12, 93e-12, 117e-12, 190e-12):
        for index in (0, 1):
            second = bench.DELAY + (bench.LEAD_CYCLES + bench.CYCLES_PER_CODE * index + 1) \
                * bench.PERIOD + latency
            assert bench.steady_start(steady_run(latency), index) == pytest.approx(second, abs=1e-12)
    # the verifying run holds one code from the start
    second = bench.DELAY + (bench.LEAD_CYCLES + 1) * bench.PERIOD + 80.2e-12
    assert bench.steady_start(steady_run(80.2e-12), 0, bench.VERIFY_CYCLES - 1) == pytest.approx(second, abs=1e-12)


def test_steady_start_fails_without_a_crossing():
    run = steady_run(93e-12)
    run.columns["p0"] = np.zeros_like(run.time)
    run.columns["p2"] = np.full_like(run.time, 0.7)
    with pytest.raises(bench.ClockBenchError):
        bench.steady_start(run, 0)
