import math

import numpy as np
import pytest

from tunvik import logic_bench as bench
from tunvik.logic_bench import LogicBenchError


# Levels and Gray pairs
@pytest.mark.parametrize("m, l, level", [(0, 0, -1.0), (0, 1, -1.0 / 3), (1, 0, 1.0 / 3), (1, 1, 1.0)])
def test_the_msb_pair_carries_two_thirds(m, l, level):
    assert bench.symbol_level(m, l) == pytest.approx(level, abs=1e-12)


@pytest.mark.parametrize("gray, m, l", [((0, 0), 0, 0), ((0, 1), 0, 1), ((1, 1), 1, 0), ((1, 0), 1, 1)])
def test_gray_pairs_map_to_the_levels_in_order(gray, m, l):
    assert bench.gray_pair(bench.symbol_level(m, l)) == gray


def test_slicing_takes_the_nearest_level():
    assert bench.gray_pair(0.01) == (1, 1)
    assert bench.gray_pair(-0.01) == (0, 1)
    assert bench.gray_pair(0.7) == (1, 0)
    assert bench.gray_pair(-0.7) == (0, 0)


@pytest.mark.parametrize("level", [math.nan, math.inf, 2.0, -1.6])
def test_a_level_off_the_four_fails(level):
    with pytest.raises(LogicBenchError):
        bench.gray_pair(level)


# One word each way
@pytest.mark.parametrize("word, msb, lsb", [
    (0b01, 1, 1),               # symbol 0 Gray 10, the top level
    (0b10, 0, 1),               # symbol 0 Gray 01
    (0b11, 1, 0),               # symbol 0 Gray 11
    (1 << 62, 1 << 31, 1 << 31),
    (1 << 63, 0, 1 << 31),
    (0x70BE57344F143040, 0xC6F6B648, 0x89E28608),  # the first PAM4 word of PRBS7
])
def test_known_words(word, msb, lsb):
    assert bench.gray_encode(word) == (msb, lsb)
    assert bench.gray_decode(msb, lsb) == word


def test_swapped_streams_decode_wrong():
    msb, lsb = bench.gray_encode(0x70BE57344F143040)
    assert bench.gray_decode(lsb, msb) != 0x70BE57344F143040


def test_round_trip_on_random_words():
    generator = np.random.default_rng(3)
    for word in generator.integers(0, 1 << 64, size=200, dtype=np.uint64):
        assert bench.gray_decode(*bench.gray_encode(int(word))) == int(word)


@pytest.mark.parametrize("msb, lsb", [(1 << 32, 0), (0, -1), (0.5, 0), (None, 0), (True, 0), ("7", 0)])
def test_a_garbled_stream_word_fails(msb, lsb):
    with pytest.raises(LogicBenchError):
        bench.gray_decode(msb, lsb)
    with pytest.raises(LogicBenchError):
        bench.gray_decode(lsb, msb)


@pytest.mark.parametrize("word", [-1, 1 << 64, 1.0, None, False])
def test_a_garbled_word_fails_to_encode(word):
    with pytest.raises(LogicBenchError):
        bench.gray_encode(word)


# The logic's words from the probe's
def test_words_take_the_upper_half_then_the_next_lower():
    assert bench.logic_words([0xBBBBAAAA, 0xDDDDCCCC, 0x1111FFFF]) == [0xCCCCBBBB, 0xFFFFDDDD]


def test_the_probe_order_matters():
    assert bench.logic_words([0xDDDDCCCC, 0xBBBBAAAA]) == [0xAAAADDDD]


@pytest.mark.parametrize("words", [[], [5], [0, 1 << 32], [0, -1], [0, 1.5], [0, None]])
def test_a_short_or_garbled_probe_fails(words):
    with pytest.raises(LogicBenchError):
        bench.logic_words(words)


# Word errors
def test_word_errors_count_words_not_bits():
    assert bench.word_errors([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert bench.word_errors([1, 2, 3, 4], [1, 0xFF, 3, 5]) == 2
    assert bench.word_errors([1, 0xFF, 3, 5], [1, 2, 3, 4]) == 2


@pytest.mark.parametrize("sent, decoded", [([], []), ([1, 2], [1]), ([1], [1, 2]), ([1], [None]), ([-1], [1]),
                                           ([1.5], [1]), ([True], [1])])
def test_missing_or_garbled_words_fail(sent, decoded):
    with pytest.raises(LogicBenchError):
        bench.word_errors(sent, decoded)


# PRBS words across the modes
def test_nrz_words_are_32_bits_of_prbs7():
    assert bench.sequence_words(["prbs7"] * 2, [32, 32]) == [0x4F143040, 0x70BE5734]


def test_a_pam4_word_takes_the_next_64_bits():
    assert bench.sequence_words(["prbs7"] * 3, [32, 64, 32]) == [0x4F143040, 0x637B5B2470BE5734, 0x7F54CEE9]
    assert bench.sequence_words(["prbs7"] * 2, [64, 64]) == [0x70BE57344F143040, 0x7F54CEE9637B5B24]


def test_both_patterns_run_together():
    assert bench.sequence_words(["prbs7", "prbs31"], [32, 64]) == [0x4F143040, 0x1C7000003F000000]


def test_a_lost_word_shows():
    whole = bench.sequence_words(["prbs7"] * 4, [32, 64, 32, 32])
    short = bench.sequence_words(["prbs7"] * 4, [32, 32, 32, 32])
    assert bench.word_errors(whole, short) == 3


@pytest.mark.parametrize("patterns, widths", [([], []), (["prbs7"], []), (["prbs7"], [48]), (["prbs9"], [32]),
                                              (["prbs7", "prbs7"], [32])])
def test_bad_sequence_requests_fail(patterns, widths):
    with pytest.raises(LogicBenchError):
        bench.sequence_words(patterns, widths)
