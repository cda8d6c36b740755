import math

import numpy as np
import pytest

from tunvik import bound, model, onset, prbs
from tunvik.model import Message
from tunvik.onset import ONE, FfeLoop, OnsetError


def message(r_pre=0, r_main=0, r_post=0, sequence=1):
    return Message(r_pre, r_main, r_post, mean_error=1024, level=30, sequence=sequence)


def units(loop):
    return tuple(np.array(loop.acc) / ONE)


@pytest.fixture(scope="module")
def nominal():
    return model.nominal()


# Loop arithmetic

def test_continuous_step_equals_the_shift_for_powers_of_two():
    fields = np.random.default_rng(3).integers(-32768, 32768, 400)
    for shift in range(16):
        exact, continuous = FfeLoop(shift=shift), FfeLoop(step=2.0 ** -shift)
        assert [exact.increment(int(f)) for f in fields] == [continuous.increment(int(f)) for f in fields]
    assert FfeLoop(shift=3).increment(-1) == -2 and FfeLoop(shift=3).increment(1) == 2


def test_positive_correlations_lower_pre_and_post_and_raise_main():
    # Eight LSB at shift 3 is one unit (R1)
    loop = FfeLoop(shift=3, codes=(6, 100, 14))
    assert loop.take(message(r_pre=2048, sequence=1))
    assert loop.codes() == (5, 100, 14, 9)
    assert loop.take(message(r_post=2048, sequence=2))
    assert loop.codes() == (5, 100, 13, 10)
    assert loop.take(message(r_main=2048, sequence=3))
    assert loop.codes() == (5, 101, 13, 9)
    assert loop.take(message(r_pre=-2048, r_post=-4096, sequence=4))
    assert loop.codes() == (6, 101, 15, 6)


def test_a_repeated_sequence_number_is_not_applied():
    loop = FfeLoop(shift=3, codes=(6, 100, 14))
    assert loop.take(message(r_main=2048, sequence=7))
    assert not loop.take(message(r_main=2048, sequence=7))
    assert loop.codes()[1] == 101 and loop.updates == 1


@pytest.mark.parametrize("last, sequence, new", [
    (7, 8, True), (7, 2, True), (15, 0, True), (15, 10, True), (3, 14, True),
    (7, 6, False), (7, 3, False), (7, 7, False), (15, 11, False), (0, 12, False), (2, 15, False),
])
def test_the_sequence_window_is_1_to_11_ahead(last, sequence, new):
    # R29 and R32: 1 to 11 ahead modulo 16, so repeats up to 4 old are refused and 10 lost are bridged
    loop = FfeLoop(shift=3, codes=(6, 100, 14))
    assert loop.take(message(sequence=last))
    assert loop.take(message(r_main=2048, sequence=sequence)) is new
    assert loop.updates == 1 + new and loop.last_sequence == (sequence if new else last)
    assert loop.codes()[1] == (101 if new else 100)


def test_late_repeats_after_a_newer_message_are_not_applied():
    loop = FfeLoop(shift=3, codes=(6, 100, 14))
    for sequence in (13, 14, 15, 0, 1):
        assert loop.take(message(r_main=2048, sequence=sequence))
    for age in (1, 2, 3, 4):
        assert not loop.take(message(r_main=2048, sequence=(1 - age) % 16))
    assert loop.updates == 5 and loop.codes()[1] == 105


class WordLink:
    """A link whose one message falls due at bit ``due`` and which notes the codes of every bit sent."""

    def __init__(self, due):
        self.sent = 0
        self.due = due
        self.codes = []

    def next_due(self):
        return self.due if self.due is not None else 1 << 40

    def send(self, bits, codes):
        self.codes += [codes] * bits.size
        self.sent += bits.size
        if self.due is not None and self.sent >= self.due:
            self.due = None
            return [message(r_main=2048, sequence=1)]
        return []


@pytest.mark.parametrize("words", [1, 2, 5])
@pytest.mark.parametrize("due", [model.BLOCK + model.WORD, model.BLOCK + model.WORD - 5])
def test_an_update_reaches_the_words_at_its_timing(words, due):
    # The message falls due at the end of word 0 of block 1 or inside it, and its update reaches word ``words``
    link = WordLink(due)
    loop = FfeLoop(shift=3, codes=(6, 100, 14))
    onset.drive(link, loop, np.zeros(3 * model.BLOCK, dtype=np.uint8), 2, update_words=words)
    change = model.BLOCK + words * model.WORD
    mains = [codes[1] for codes in link.codes]
    assert mains[change - 1] == 100 and mains[change] == 101
    assert set(mains[:change]) == {100} and set(mains[change:]) == {101}


def test_the_logic_updates_one_word_after_its_message():
    # ffe_loop: the three sums and the clamped codes at the end of word 0, the new codes from word 1
    assert onset.UPDATE_WORDS == 1


@pytest.mark.parametrize("words", [0, -1, 1.5, True, None])
def test_a_garbled_update_timing_fails(words):
    with pytest.raises(OnsetError):
        onset.drive(WordLink(model.BLOCK), FfeLoop(shift=3), np.zeros(model.BLOCK, dtype=np.uint8), 1, update_words=words)


def test_codes_round_magnitudes_to_the_nearest_unit():
    loop = FfeLoop(step=1.0, clamps=False, scale=False)
    loop.acc = [-5 * ONE - ONE // 2, 90 * ONE + ONE // 2, -20 * ONE - ONE // 2 + 1]
    assert loop.codes()[:3] == (6, 91, 20)
    loop.acc = [3 * ONE, 90 * ONE - ONE // 2 - 1, 0]
    assert loop.codes()[:3] == (-3, 89, 0)


def test_clamps_in_their_order():
    # Post first, then pre against 48 - post, then main against the sum, in either tap's excess
    cases = (((20, 100, 55), (0, 80, 48, 0)), ((16, 90, 40), (8, 80, 40, 0)), ((16, 110, 20), (16, 92, 20, 0)),
             ((30, 60, 10), (16, 80, 10, 22)), ((10, 60, 30), (10, 80, 30, 8)))
    for raw, clamped in cases:
        loop = FfeLoop(shift=3, codes=raw)
        loop.clamp()
        assert loop.codes() == clamped
        pre, main, post, null = loop.codes()
        assert 0 <= null <= 48 and pre + main + post + null == 128

    # The accumulators are saturated to the clamped range, so nothing winds up
    loop = FfeLoop(shift=3, codes=(16, 90, 40))
    loop.clamp()
    assert units(loop) == (-8.0, 80.0, -40.0)


def test_directed_start_near_the_sum_clamp_stays_legal():
    # Accumulators (9.9, 89.9, 27.9) round to a sum of 128, and the scale loop then takes 1/64 (R2)
    loop = FfeLoop(shift=3)
    loop.acc = [round(-9.9 * ONE), round(89.9 * ONE), round(-27.9 * ONE)]
    for sequence in range(32):
        loop.take(message(sequence=sequence % 16))
        pre, main, post, null = loop.codes()
        assert 0 <= null <= 48 and pre + main + post + null == 128
    assert loop.updates == 32
    assert units(loop)[1] == pytest.approx(89.9 * 63 / 64, abs=2 / ONE)
    assert loop.codes() == (10, 88, 27, 3)


def test_scale_loop_grows_the_taps_when_null_is_high():
    loop = FfeLoop(shift=3, codes=(0, 100, 0))
    for update in range(32):
        loop.update((0, 0, 0))
    assert units(loop)[1] == pytest.approx(100 * 65 / 64)
    assert loop.codes() == (0, 102, 0, 26)

    # Nothing inside the null band
    loop = FfeLoop(shift=3, codes=(6, 100, 16))
    for update in range(64):
        loop.update((0, 0, 0))
    assert loop.codes() == (6, 100, 16, 6)


def test_open_accumulators_saturate_at_24_bits():
    loop = FfeLoop(step=8.0, clamps=False, scale=False)
    for _ in range(20):
        loop.update((-32768, 32767, 0))
    assert loop.acc[:2] == [onset.ACC_MIN, onset.ACC_MAX]


@pytest.mark.parametrize("arguments", [{}, {"shift": 3, "step": 0.1}, {"shift": 16}, {"shift": -1},
                                       {"step": 0.0}, {"step": math.nan}])
def test_garbled_loop_settings_fail(arguments):
    with pytest.raises(OnsetError):
        FfeLoop(**arguments)


# Bound in the logic's units and the default shift

def test_logic_bound_is_twice_the_bound_in_mv():
    # A of 0.5 mV a unit is 0.25 LSB a unit, so 2/lambda is 8 units an LSB
    matrix = np.diag([0.5, 0.2, 0.1])
    assert onset.logic_bound(matrix, 0) == pytest.approx(8.0)
    assert onset.logic_bound(matrix, 4) == pytest.approx(2 * bound.step_bound(matrix, 4))


def test_default_shift_takes_the_worst_corner_in_either_order(nominal):
    # bound(D=4)/4 is 0.347 for 0.5 mV a unit and 0.174 for 1 mV a unit
    slow, fast = np.diag([0.5, 0.2, 0.1]), np.diag([1.0, 0.2, 0.1])
    assert onset.default_shift([slow]) == 2
    assert onset.default_shift([slow, fast]) == 3 and onset.default_shift([fast, slow]) == 3
    assert onset.default_shift([nominal.matrix()]) == 3
    with pytest.raises(OnsetError):
        onset.default_shift([])
    with pytest.raises(OnsetError):
        onset.default_shift([np.diag([0.5, -0.1, 0.2])])
    with pytest.raises(bound.BoundError):
        onset.default_shift([np.full((3, 3), np.nan)])


def test_frozen_level_puts_null_at_two(nominal):
    level, taps = onset.frozen_level(np.diag([0.4, 0.4, 0.4]))
    assert level == pytest.approx(126 * 0.2) and np.allclose(taps, [0, 126, 0])
    level, taps = onset.frozen_level(nominal.matrix())
    assert np.sum(np.abs(taps)) == pytest.approx(126) and taps[0] < 0 < taps[1] and taps[2] < 0


# Training with the logic's clamps and scale loop

def train(response, delay, blocks):
    link = model.Link(response, delay_blocks=delay)
    loop = FfeLoop(shift=3)
    taken = []
    onset.drive(link, loop, prbs.prbs7((blocks + 1) * model.BLOCK), blocks, taken=taken)
    return loop, taken


def test_training_converges_on_the_nominal_channel(nominal):
    loop, taken = train(nominal, 4, 700)
    pre, main, post, null = loop.codes()
    assert 2 <= null <= 10 and pre < 16 and post < 48 and main > 80
    for late in taken[-64:]:
        assert max(abs(late.r_pre), abs(late.r_main), abs(late.r_post)) <= 128
        assert late.mean_error <= 512 and late.level >= 8
        assert late.mean_error < (late.level << 8) >> 2


def test_training_beyond_reach_leaves_a_large_error():
    loop, taken = train(model.beyond_reach(), 1, 400)
    assert loop.codes() == (0, 80, 48, 0)
    assert min(late.mean_error for late in taken[-64:]) > 1.5 * 2048


# Onset rows

@pytest.mark.parametrize("delay", [0, 1, 4])
def test_onset_lies_between_0_9_and_1_1_of_the_bound(nominal, delay):
    run = onset.OnsetLoop(nominal, delay)
    below, above = run.trial(0.9 * run.bound), run.trial(1.1 * run.bound)
    assert not below.unstable and below.deviation < 4 and below.blocks == onset.RUN_BLOCKS
    assert above.unstable and above.deviation > onset.GROWTH


def test_a_fifo_one_block_too_long_pulls_the_onset_down(nominal, monkeypatch):
    # R6: a back channel one block longer than the D that the bound is taken at, planted in this
    # test's own copy of the link; the true onset is 0.82 of the bound at D = 4
    class LongLink(model.Link):
        def __init__(self, response, delay_blocks=4, **keywords):
            super().__init__(response, delay_blocks=delay_blocks + 1, **keywords)

    monkeypatch.setattr(model, "Link", LongLink)
    result = onset.onset(nominal, 4, tolerance=0.03)
    assert 0.75 < result.ratio < 0.88


def test_an_open_channel_has_no_onset():
    with pytest.raises(bound.BoundError):
        onset.OnsetLoop(model.flat(math.inf), 1)


def test_garbled_onset_inputs_fail(nominal):
    with pytest.raises(OnsetError):
        onset.OnsetLoop(None, 1)
    with pytest.raises(OnsetError):
        onset.OnsetLoop(nominal, 1, blocks=100)
    with pytest.raises(bound.BoundError):
        onset.OnsetLoop(nominal, -1)
