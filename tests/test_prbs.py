import numpy as np
import pytest

from tunvik.prbs import generate, pack_words, prbs7, prbs31, unpack_words


def runs(bits):
    """Lengths of the runs of ones and of zeros in one period, taken as a ring."""
    bits = np.asarray(bits)
    start = int(np.flatnonzero(bits != bits[-1])[0])
    ring = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(ring)) + 1
    pieces = np.split(ring, edges)
    ones = sorted(len(piece) for piece in pieces if piece[0] == 1)
    zeros = sorted(len(piece) for piece in pieces if piece[0] == 0)
    return ones, zeros


def test_prbs7_first_bits():
    assert "".join(map(str, prbs7(16))) == "0000001000001100"


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])
    assert bits[:127].sum() == 64


def test_prbs7_run_lengths():
    ones, zeros = runs(prbs7(127))
    assert max(ones) == 7 and max(zeros) == 6
    assert len(ones) == len(zeros) == 32
    for length in range(1, 6):
        assert ones.count(length) == zeros.count(length) == 2 ** (5 - length)
    assert zeros.count(6) == 1 and ones.count(7) == 1 and ones.count(6) == 0


def test_prbs7_holds_every_seven_bit_window_but_zeros():
    bits = prbs7(127 + 6)
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs31_first_bits():
    bits = prbs31(60)
    expected = [0] * 28 + [1, 1, 1] + [0] * 25 + [1, 1, 1, 1]
    assert bits.tolist() == expected


def shift_register(order, tap, count):
    """Bit-by-bit Fibonacci LFSR from all ones, stage 1 taking the feedback."""
    stages = [1] * order
    out = []
    for _ in range(count):
        bit = stages[order - 1] ^ stages[tap - 1]
        stages = [bit] + stages[:-1]
        out.append(bit)
    return out


def test_generators_match_a_shift_register():
    assert prbs7(300).tolist() == shift_register(7, 6, 300)
    assert prbs31(2000).tolist() == shift_register(31, 28, 2000)


def test_prbs31_balance():
    assert abs(prbs31(1 << 20).mean() - 0.5) < 0.01


def test_bad_generator_inputs_raise():
    with pytest.raises(ValueError):
        generate((7, 6), 10, seed=np.zeros(7))
    with pytest.raises(ValueError):
        generate((7, 6), 10, seed=np.ones(6))
    with pytest.raises(ValueError):
        generate((6, 7), 10)
    with pytest.raises(ValueError):
        prbs7(-1)


def test_word_packing_sends_bit_zero_first():
    bits = np.zeros(32, dtype=int)
    bits[0] = 1
    bits[17] = 1
    bits[31] = 1
    assert pack_words(bits) == [0x0001, 0x8002]
    assert unpack_words([0x0001, 0x8002]).tolist() == bits.tolist()


def test_word_packing_round_trip_on_prbs():
    bits = prbs7(127 * 16)
    assert np.array_equal(unpack_words(pack_words(bits)), bits)


def test_bad_words_raise():
    with pytest.raises(ValueError):
        pack_words(np.ones(17, dtype=int))
    with pytest.raises(ValueError):
        pack_words(np.full(16, 2))
    with pytest.raises(ValueError):
        unpack_words([1 << 16])
    with pytest.raises(ValueError):
        unpack_words([-1])
