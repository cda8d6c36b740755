import re
from pathlib import Path

import numpy as np
import pytest

from tunvik import output_bench as bench
from tunvik import pulses, spice
from tunvik.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def dac_log(tap, levels, total=128):
    return "\n".join(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
                     + ["dac %s %d %.6g %d" % (tap, code, level, total) for code, level in enumerate(levels)]) + "\n"


# DAC linearity

def test_planted_missing_step_gives_the_expected_dnl_and_inl():
    # five codes with the step into code 3 missing: the end-point step is 0.75 of a nominal one
    dnl, inl = bench.linearity([0.0, 1.0, 2.0, 2.0, 3.0])
    assert np.allclose(dnl, [1 / 3, 1 / 3, -1.0, 1 / 3])
    assert np.allclose(inl, [0.0, 1 / 3, 2 / 3, -1 / 3, 0.0])
    assert bench.worst(dnl) == pytest.approx((1.0, 2))
    assert bench.worst(inl) == pytest.approx((2 / 3, 2))


def test_a_missing_step_in_a_full_main_table():
    # 129 codes of 1.7 mV with code 64's step missing: the end-point step is 127/128 of 1.7 mV
    levels = 1.7e-3 * np.arange(129)
    levels[64:] -= 1.7e-3
    dnl, inl = bench.linearity(levels)
    step = 127 / 128
    assert dnl[63] == pytest.approx(-1.0)
    assert dnl[0] == pytest.approx(1 / step - 1)
    assert bench.worst(dnl) == pytest.approx((1.0, 63))
    # the end-point line passes about half a code off on either side of the missing step
    assert inl[63] == pytest.approx(63 / 127)
    assert inl[64] == pytest.approx(-64 / 127)
    assert bench.worst(inl) == pytest.approx((64 / 127, 64))


def test_a_double_step_gives_positive_dnl():
    dnl, _ = bench.linearity([0.0, 1.0, 3.0, 4.0, 5.0])
    assert dnl[1] == pytest.approx(2 / 1.25 - 1)
    assert dnl[1] > 0


def test_an_ideal_dac_has_no_error_whatever_its_scale_or_sign():
    for levels in (0.5e-3 * np.arange(64), -0.5e-3 * np.arange(64), 2e-3 * np.arange(64) + 0.1):
        dnl, inl = bench.linearity(levels)
        assert np.max(np.abs(dnl)) < 1e-9
        assert np.max(np.abs(inl)) < 1e-9


def test_the_inverted_post_pair_gives_the_same_figures_as_a_rising_dac():
    levels = np.array([0.0, 1.1, 2.0, 2.9, 4.2, 5.0])
    rising = bench.linearity(levels)
    falling = bench.linearity(-levels)
    assert np.allclose(rising[0], falling[0])
    assert np.allclose(rising[1], falling[1])


def test_linearity_refuses_short_flat_or_broken_tables():
    with pytest.raises(SimulationError, match="three codes"):
        bench.linearity([0.0, 1.0])
    with pytest.raises(SimulationError, match="end points are equal"):
        bench.linearity([0.1, 0.2, 0.1])
    with pytest.raises(SimulationError, match="not finite"):
        bench.linearity([0.0, float("nan"), 2.0])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert bench.worst([0.2, -0.5, 0.3]) == (0.5, 1)
    assert bench.worst([0.3, -0.5, 0.2]) == (0.5, 1)
    assert bench.worst([-0.1, 0.4]) == (0.4, 1)
    assert bench.worst([0.4, -0.1]) == (0.4, 0)
    assert bench.worst([-0.6, 0.5]) == (0.6, 0)
    assert bench.worst([0.5, -0.6]) == (0.6, 1)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(SimulationError):
        bench.worst([])
    with pytest.raises(SimulationError):
        bench.worst([0.1, float("nan")])


# DAC table from the deck's log

def test_dac_table_of_the_tt_run():
    log = (CASES / "output_dac_tt.txt").read_text()
    main = bench.read_dac_table(log, "main")
    post = bench.read_dac_table(log, "post")
    assert main.size == 129 and post.size == 64
    assert main[0] == pytest.approx(0.0, abs=1e-4)
    assert main[128] > 0.2
    # the post pair is wired inverted, so its output falls with its code
    assert post[63] < -0.05
    assert np.all(np.diff(main) > 0) and np.all(np.diff(post) < 0)


def test_the_tt_table_with_a_planted_missing_step():
    # code 100 made to repeat code 99's output: that step reads about -1 and no other comes near
    main = bench.read_dac_table((CASES / "output_dac_tt.txt").read_text(), "main")
    clean, _ = bench.linearity(main)
    planted = main.copy()
    planted[100:] -= main[100] - main[99]
    dnl, _ = bench.linearity(planted)
    assert bench.worst(clean)[0] < 0.1
    assert dnl[99] == pytest.approx(-1.0, abs=0.02)
    assert bench.worst(dnl) == pytest.approx((-dnl[99], 99))
    assert np.max(np.abs(np.delete(dnl, 99))) < 0.1


def test_dac_table_keeps_each_code_in_place():
    levels = [0.0, 0.002, 0.0035, 0.006]
    log = dac_log("post", levels)
    found = bench.read_dac_table(log, "post", count=4)
    assert np.allclose(found, levels)
    shuffled = "\n".join(reversed(log.splitlines()))
    assert np.allclose(bench.read_dac_table(shuffled, "post", count=4), levels)


def test_dac_table_refuses_a_missing_code():
    log = dac_log("main", 1.7e-3 * np.arange(129))
    lines = [line for line in log.splitlines() if not line.startswith("dac main 77 ")]
    with pytest.raises(SimulationError, match="lacks codes 77"):
        bench.read_dac_table("\n".join(lines), "main")


def test_dac_table_refuses_garbled_duplicate_or_unbalanced_lines():
    good = dac_log("main", [0.0, 0.1, 0.2])
    with pytest.raises(SimulationError, match="garbled"):
        bench.read_dac_table(good + "dac main 3 128\n", "main", count=3)
    with pytest.raises(SimulationError, match="garbled"):
        bench.read_dac_table(good.replace("dac main 1 0.1 128", "dac main 1 0.1x 128"), "main", count=3)
    with pytest.raises(SimulationError, match="twice"):
        bench.read_dac_table(good + "dac main 1 0.1 128\n", "main", count=3)
    with pytest.raises(SimulationError, match="127 units"):
        bench.read_dac_table(good.replace("dac main 2 0.2 128", "dac main 2 0.2 127"), "main", count=3)
    with pytest.raises(SimulationError, match="out of range"):
        bench.read_dac_table(good + "dac main 3 0.3 128\n", "main", count=3)
    with pytest.raises(SimulationError, match="gives nan"):
        bench.read_dac_table(good.replace("dac main 2 0.2 128", "dac main 2 nan 128"), "main", count=3)


def test_dac_table_refuses_an_empty_log():
    with pytest.raises(SimulationError, match="lacks codes"):
        bench.read_dac_table("Error: RHS \"(high - low) / 2\" invalid\n", "main")


# Port and edge measures

def test_port_measures_of_the_tt_run():
    log = (CASES / "output_port_tt.txt").read_text()
    found = bench.read_results(log, bench.PORT_MEASURES)
    assert found["zout_100mhz"] == pytest.approx(83.56008)
    assert found["return_loss_6g25"] == pytest.approx(11.50302)
    assert found["return_loss_12g5"] == pytest.approx(6.756591)
    assert bench.read_results(log, bench.PORT_PRINTS)["common_mode"] == pytest.approx(0.47376583136)


def test_port_measures_refuse_a_failed_missing_or_garbled_measure():
    failed = (CASES / "output_port_failed.txt").read_text()
    with pytest.raises(SimulationError, match="return_loss_12g5 failed"):
        bench.read_results(failed, bench.PORT_MEASURES)
    good = (CASES / "output_port_tt.txt").read_text()
    with pytest.raises(SimulationError, match="lacks return_loss_3g125"):
        bench.read_results(good.replace("return_loss_3g125", "return_loss_3g"), bench.PORT_MEASURES)
    with pytest.raises(SimulationError):
        bench.read_results(good.replace("=  1.150302e+01", "=  1.150302e+01x"), bench.PORT_MEASURES)
    with pytest.raises(SimulationError, match="lacks common_mode"):
        bench.read_results(good.replace("common_mode", "commonmode"), bench.PORT_PRINTS)


def test_edge_measures_of_the_tt_run():
    log = (CASES / "output_edges_tt.txt").read_text()
    found = bench.check_edges(bench.read_results(log, bench.EDGE_MEASURES))
    assert found["rise"] == pytest.approx(10.95273e-12)
    assert found["fall"] == pytest.approx(10.94757e-12)


def test_edge_measures_refuse_a_failed_edge():
    failed = (CASES / "output_edges_failed.txt").read_text()
    with pytest.raises(SimulationError, match="rise failed"):
        bench.read_results(failed, bench.EDGE_MEASURES)


def test_edges_that_make_no_sense_are_refused():
    good = {"high": 0.22, "low": -0.22, "rise": 11e-12, "fall": 11e-12}
    assert bench.check_edges(dict(good)) == good
    # a target crossing before its trigger, as a settled start inside an edge gives
    with pytest.raises(SimulationError, match="fall time"):
        bench.check_edges(dict(good, fall=-309e-12))
    with pytest.raises(SimulationError, match="rise time"):
        bench.check_edges(dict(good, rise=0.0))
    with pytest.raises(SimulationError, match="not above"):
        bench.check_edges(dict(good, high=-0.22, low=0.22))


# Stimulus

def sources(lines):
    """Source name and node of every V line."""
    found = {}
    for line in lines:
        match = re.match(r"^(V\S+)\s+(\S+)\s+0\s+(.*)$", line)
        if match:
            assert match[1].lower() not in found, "%s twice" % match[1]
            found[match[1].lower()] = (match[2], match[3])
    return found


def part_inputs():
    lines = (spice.BENCHES / "output_part.sp").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("*"))
    return set(re.findall(r"\b(\w+_source|code_\w+)\b", text))


def test_static_stimulus_drives_every_input_of_the_part_once():
    found = sources(bench.static_stimulus())
    assert set(node for node, _ in found.values()) == part_inputs()


def test_static_stimulus_holds_window_zero_open_main_high_and_main_at_128():
    found = sources(bench.static_stimulus())
    assert [found["vp%d" % phase][1] for phase in range(4)] == ["{vdd}", "{vdd}", "0", "0"]
    for leg in range(4):
        assert found["vmain%d" % leg][1] == "{vdd}" and found["vmainb%d" % leg][1] == "0"
        for tap in ("pre", "post"):
            assert found["v%s%d" % (tap, leg)][1] == "0" and found["v%sb%d" % (tap, leg)][1] == "{vdd}"
    assert found["vcode_main7"][1] == "{vdd}"
    assert all(found["vcode_main%d" % bit][1] == "0" for bit in range(7))
    assert all(level == "0" for name, (_, level) in found.items() if re.match(r"vcode_(pre|post|null)", name))


def test_dac_deck_alters_only_sources_that_the_stimulus_names():
    deck = (spice.BENCHES / "output_dac.sp").read_text()
    found = sources(bench.static_stimulus())
    altered = set()
    for name in re.findall(r"^\s*alter\s+(\S+)", deck, re.M):
        for tap, complement in (("main", "mainb"), ("post", "postb")):
            for leg in range(4):
                for bit in range(8):
                    altered.add(name.replace("$tap", tap).replace("$complement", complement)
                                .replace("$leg", str(leg)).replace("$bit", str(bit)))
    widths = dict(pulses.CODE_WIDTHS)
    wanted = {"vcode_%s%d" % (tap, bit) for tap, width in widths.items() for bit in range(width)}
    wanted |= {"v%s%d" % (tap, leg) for tap in ("main", "mainb", "post", "postb") for leg in range(4)}
    assert wanted <= altered
    assert wanted <= set(found)


def test_edge_stimulus_runs_main_alone_with_four_ones_and_four_zeros():
    lines = bench.edges_stimulus()
    found = sources(lines)
    assert found["vcode_main7"][1] == "{vdd}"
    assert set(node for node, _ in found.values()) == part_inputs()
    bits = bench.edge_bits()
    assert bits[:bench.LEAD_BITS] == [0] * bench.LEAD_BITS
    assert bits[bench.LEAD_BITS:bench.LEAD_BITS + 16] == [1, 1, 1, 1, 0, 0, 0, 0] * 2
    stop, settled = bench.edge_times()
    assert any(line == ".csparam settled=%.6g" % settled for line in lines)
    assert any(line == ".csparam stop=%.6g" % stop for line in lines)


def test_settled_start_lies_in_the_middle_of_a_run_of_zeros_with_two_full_runs_after_it():
    bits = bench.edge_bits()
    sent = bench.SETTLED_BIT - bench.LATENCY_BITS
    assert bits[sent - 2:sent + 2] == [0, 0, 0, 0]
    assert bits[sent + 2:sent + 6] == [1, 1, 1, 1]
    stop, settled = bench.edge_times()
    # the fall comes a run after the rise, and needs a UI to finish
    assert stop > settled + (bench.RUN_BITS // 2 + bench.RUN_BITS + 2) * bench.UI
