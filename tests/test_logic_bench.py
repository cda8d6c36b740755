import ast
import json
import math

import numpy as np
import pytest

from tunvik import logic_bench as bench
from tunvik import prbs
from tunvik.logic_bench import LogicBenchError


def passing(name, **extra):
    result = {"case": name, "finished": True, "passed": True, "misses": []}
    result.update(extra)
    return result


def complete(**changes):
    results = {name: passing(name) for name in bench.CASES}
    results["reset"]["unknown_outputs"] = 0
    for name in ("beyond_reach",) + bench.STUCK_CASES:
        results[name]["flagged"] = True
    results["pam4_gray_decode"]["word_errors"] = 0
    for name, result in changes.items():
        results[name] = result
    return results


def write(folder, results):
    for name, result in results.items():
        (folder / ("%s.json" % name)).write_text(json.dumps(result))


# Result files
def test_complete_results_give_the_figures(tmp_path):
    write(tmp_path, complete())
    figures = bench.figures(bench.read_results(tmp_path))
    assert figures == {"failures": 0, "cases": len(bench.CASES), "beyond_reach_flagged": 1, "stuck_flagged": 1,
                       "unknown_outputs": 0, "pam4_word_errors": 0}


def test_a_failed_case_counts_once(tmp_path):
    failed = passing("nominal_d4")
    failed.update(passed=False, misses=["training ended in FAIL"])
    write(tmp_path, complete(nominal_d4=failed))
    assert bench.figures(bench.read_results(tmp_path))["failures"] == 1


def test_a_missing_result_fails(tmp_path):
    results = complete()
    del results["stuck_mid"]
    write(tmp_path, results)
    with pytest.raises(LogicBenchError, match="stuck_mid did not report"):
        bench.read_results(tmp_path)


@pytest.mark.parametrize("text", ["", "{", "[]", "null", '{"case": "reset"}'])
def test_a_garbled_result_fails(tmp_path, text):
    (tmp_path / "reset.json").write_text(text)
    with pytest.raises(LogicBenchError):
        bench.read_case(tmp_path / "reset.json", "reset")


@pytest.mark.parametrize("change", [
    {"case": "nominal_d0"},
    {"finished": False},
    {"passed": None},
    {"passed": "yes"},
    {"misses": None},
    {"misses": ["a miss"]},
    {"passed": False, "misses": []},
])
def test_an_inconsistent_result_fails(tmp_path, change):
    result = passing("reset", unknown_outputs=0)
    result.update(change)
    (tmp_path / "reset.json").write_text(json.dumps(result))
    with pytest.raises(LogicBenchError):
        bench.read_case(tmp_path / "reset.json", "reset")


def test_a_case_that_did_not_run_is_not_a_pass():
    results = complete()
    del results["open_channel"]
    with pytest.raises(LogicBenchError, match="open_channel"):
        bench.figures(results)


@pytest.mark.parametrize("value", [None, -1, 1.5, True, "0"])
def test_the_reset_count_must_be_a_count(value):
    results = complete()
    results["reset"]["unknown_outputs"] = value
    if value is None:
        del results["reset"]["unknown_outputs"]
    with pytest.raises(LogicBenchError):
        bench.figures(results)


def test_unknown_outputs_are_counted():
    results = complete()
    results["reset"]["unknown_outputs"] = 3
    assert bench.figures(results)["unknown_outputs"] == 3


@pytest.mark.parametrize("zero, mid, lost, flagged", [
    (True, True, True, 1), (True, False, True, 0), (False, True, True, 0), (False, False, True, 0),
    (True, True, False, 0), (False, False, False, 0),
])
def test_stuck_needs_both_freezes_and_the_eleven_lost(zero, mid, lost, flagged):
    results = complete()
    results["stuck_zero"]["flagged"] = zero
    results["stuck_mid"]["flagged"] = mid
    results["lost_eleven"]["flagged"] = lost
    assert bench.figures(results)["stuck_flagged"] == flagged


def test_the_sequence_cases_are_run_and_counted():
    assert bench.CASES.index("repeat_old") == bench.CASES.index("flat_channel") + 1
    assert bench.CASES[bench.CASES.index("repeat_old"):][:3] == ("repeat_old", "lost_messages", "lost_eleven")
    for name in ("repeat_old", "lost_messages", "lost_eleven"):
        failed = passing(name, passed=False, misses=["a miss"])
        if name in bench.STUCK_CASES:
            failed["flagged"] = True
        assert bench.figures(complete(**{name: failed}))["failures"] == 1
    assert bench.figures(complete())["cases"] == len(bench.CASES) == 20


def test_the_cases_are_listed_in_the_order_the_module_runs_them():
    # cocotb runs a module's tests in the order they are defined
    tree = ast.parse((bench.BENCH / (bench.TEST_MODULE + ".py")).read_text())
    defined = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
               and any(isinstance(mark, ast.Name) and mark.id == "case" for mark in node.decorator_list)]
    assert [name for name in defined if name != bench.TRAINING_CASE] == list(bench.CASES)


def test_a_missing_lost_eleven_flag_fails():
    results = complete()
    del results["lost_eleven"]["flagged"]
    with pytest.raises(LogicBenchError, match="lost_eleven"):
        bench.figures(results)


def test_a_missing_sequence_case_is_not_a_pass(tmp_path):
    results = complete()
    del results["lost_messages"]
    write(tmp_path, results)
    with pytest.raises(LogicBenchError, match="lost_messages did not report"):
        bench.read_results(tmp_path)
    with pytest.raises(LogicBenchError, match="lost_messages"):
        bench.figures(results)


def test_pam4_word_errors_are_counted():
    results = complete()
    results["pam4_gray_decode"]["word_errors"] = 7
    assert bench.figures(results)["pam4_word_errors"] == 7


@pytest.mark.parametrize("value", [None, -1, 0.0, True, "0"])
def test_a_pam4_case_that_cannot_count_fails(value):
    results = complete()
    results["pam4_gray_decode"]["word_errors"] = value
    if value is None:
        del results["pam4_gray_decode"]["word_errors"]
    with pytest.raises(LogicBenchError, match="pam4_gray_decode"):
        bench.figures(results)


def test_a_decode_case_that_failed_before_counting_leaves_only_its_row_out():
    failed = passing("pam4_gray_decode", passed=False, misses=["training ended in FAIL"])
    found = bench.figures(complete(pam4_gray_decode=failed))
    assert "pam4_word_errors" not in found
    assert found["failures"] == 1 and found["cases"] == len(bench.CASES)


@pytest.mark.parametrize("value", [None, -1, 0.0, True, "0"])
def test_a_failed_decode_case_with_a_garbled_count_fails(value):
    failed = passing("pam4_gray_decode", passed=False, misses=["a miss"], word_errors=value)
    with pytest.raises(LogicBenchError, match="pam4_gray_decode"):
        bench.figures(complete(pam4_gray_decode=failed))


def test_a_missing_flag_fails():
    results = complete()
    del results["beyond_reach"]["flagged"]
    with pytest.raises(LogicBenchError, match="beyond_reach"):
        bench.figures(results)


def test_cocotb_counts_must_agree():
    results = complete()
    results["directed_start"].update(passed=False, misses=["null 63"])
    bench.check_counts(results, len(results), 1)
    with pytest.raises(LogicBenchError):
        bench.check_counts(results, len(results), 0)
    with pytest.raises(LogicBenchError):
        bench.check_counts(results, len(results) - 1, 1)


# Detector model
def test_rc_follows_its_time_constant():
    detector = bench.Detector(right=20.0, offset=0.0)
    detector.advance(20, shorted=True)
    cycles = 8
    for _ in range(cycles):
        detector.advance(30, shorted=False)
    expected = 10.0 * (1 - math.exp(-cycles * bench.CLOCK_PERIOD_NS / 15.84))
    assert detector.state == pytest.approx(expected, rel=1e-9)


def test_decision_sense_and_short():
    detector = bench.Detector(right=20.4, offset=0.0)
    detector.trim = 16
    for _ in range(200):
        high = detector.advance(21, shorted=False)
    assert high
    for _ in range(200):
        low = detector.advance(20, shorted=False)
    assert not low
    # Shorted, only the offset and the trim remain
    detector.offset = -0.3
    assert detector.advance(63, shorted=True) is False
    detector.trim = 17
    assert detector.advance(63, shorted=True) is True


def test_offset_outside_the_trim_range_fails():
    with pytest.raises(ValueError):
        bench.Detector(right=20.0, offset=8.0)


def search(detector, bits, start, wait, cycles_before=0):
    """A SAR as the duty loop runs it, deciding ``wait`` cycles after each code change."""
    code = start
    for _ in range(cycles_before):
        detector.advance(code, shorted=False)
    for position in reversed(range(bits)):
        for _ in range(wait):
            lower = detector.advance(code, shorted=False)
        if lower:
            code &= ~(1 << position)
        if position:
            code |= 1 << (position - 1)
    return code


@pytest.mark.parametrize("key, bits, start", [("i", 6, 32), ("q", 6, 32), ("iq", 5, 16)])
def test_the_settling_wait_is_needed(key, bits, start):
    for wait, good in ((128, True), (16, False), (8, False), (4, False)):
        detector = bench.detectors(7)[key]
        detector.trim = 16
        detector.offset = 0.0
        code = search(detector, bits, start, wait)
        assert (bench.code_error(detector, code) <= 1.0) is good, (key, wait, code)


def test_right_codes_are_away_from_mid():
    for detector, mid in zip(bench.detectors(7).values(), (32, 32, 16)):
        assert abs(detector.right - mid) > 3


def test_trim_residual_in_steps():
    detector = bench.Detector(right=20.0, offset=1.1)
    # trim 13 leaves 1.1 + 0.5 * (13 - 15.5) = -0.15 mV
    assert bench.trim_residual(detector, 13) == pytest.approx(0.3)
    assert bench.trim_residual(detector, 16) == pytest.approx(2.7)


# Training trace
def test_trace_picture_is_small(tmp_path):
    blocks = list(range(300))
    trace = {"block": blocks, "pre": [min(b // 20, 6) for b in blocks], "main": [120 - min(b // 8, 34) for b in blocks],
             "post": [min(b // 6, 31) for b in blocks], "null": [8] * 300, "error_block": blocks,
             "mean_error": [20.0 / (1 + b) for b in blocks]}
    trace["null"] = [128 - p - m - q for p, m, q in zip(trace["pre"], trace["main"], trace["post"])]
    path = tmp_path / "trace.png"
    bench.plot_trace(trace, [path])
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 80_000
    width = int.from_bytes(data[16:20], "big")
    height = int.from_bytes(data[20:24], "big")
    assert (width, height) == (400, 256)


def test_no_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RTL", tmp_path)
    with pytest.raises(LogicBenchError, match="no RTL"):
        bench.sources()


# Bit order at the far end
def test_prbs7_in_order_has_no_break():
    assert bench.prbs7_breaks(prbs.prbs7(1024)).size == 0


def test_swapped_halves_break_prbs7():
    words = prbs.prbs7(1024).reshape(-1, 32)
    swapped = np.concatenate((words[:, 16:], words[:, :16]), axis=1).ravel()
    assert bench.prbs7_breaks(swapped).size > 0


def test_reversed_words_break_prbs7():
    reversed_bits = prbs.prbs7(1024).reshape(-1, 16)[:, ::-1].ravel()
    breaks = bench.prbs7_breaks(reversed_bits)
    assert breaks.size > 0 and breaks[0] >= 7


# Training at a corner
def prbs7_payload(count, start=5):
    """32-bit probe words of PRBS7 from bit ``start`` of its period, data[0] first."""
    bits = prbs.prbs7(start + 32 * count)[start:]
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[32 * word:32 * word + 32])))
            for word in range(count)]


def trained(**changes):
    result = passing(bench.TRAINING_CASE, final_codes=[5, 86, 30, 7], words=prbs7_payload(8),
                     training={"blocks": 89})
    result.update(changes)
    return result


def test_training_gives_codes_and_lane_words():
    codes, words, blocks, _ = bench.training_result(trained())
    assert (codes.pre, codes.main, codes.post, codes.null) == (5, 86, 30, 7)
    assert blocks == 89
    assert len(words) == 16
    assert list(prbs.unpack_words(words)) == list(prbs.prbs7(5 + 256)[5:])


def test_payload_halves_keep_the_low_half_first():
    assert bench.payload_words([0x0002_0001]) == [0x0001, 0x0002]


def test_training_refuses_a_payload_that_breaks_prbs7():
    words = prbs7_payload(8)
    words[3] ^= 1 << 9
    with pytest.raises(LogicBenchError, match="breaks PRBS7"):
        bench.training_result(trained(words=words))


def test_training_refuses_swapped_halves():
    words = [((word & 0xFFFF) << 16) | (word >> 16) for word in prbs7_payload(8)]
    with pytest.raises(LogicBenchError, match="breaks PRBS7"):
        bench.training_result(trained(words=words))


@pytest.mark.parametrize("changes, match", [
    ({"passed": False, "misses": ["training ended in FAIL"]}, "failed"),
    ({"final_codes": [5, 86, 30]}, "codes"),
    ({"final_codes": [5, 86, 30, 8]}, "codes"),
    ({"words": []}, "no payload"),
    ({"words": [1.5, 2]}, "32-bit"),
    ({"words": [1 << 32]}, "32-bit"),
])
def test_training_refuses_a_failed_or_garbled_result(changes, match):
    with pytest.raises(LogicBenchError, match=match):
        bench.training_result(trained(**changes))
