import json
from dataclasses import dataclass

import numpy as np
import pytest

from tunvik import eye as eyes
from tunvik import model, prbs, zf
from tunvik.model import BLOCK, WORD, Link, ModelError, Response

BITS = prbs.prbs31(8 * BLOCK, tuple((0x243F6A88 >> bit) & 1 for bit in range(31)))


def channel(cursors):
    return Response.from_symbol(cursors)


def messages(link, bits, codes, chunk=WORD):
    """Every message that the link returns while the bits go out in chunks."""
    found = []
    for start in range(0, len(bits), chunk):
        found.extend(link.send(bits[start:start + chunk], codes))
    return found


def decided(block, shift=0):
    """d_(k+shift) for k over one block, 0 before the first bit."""
    d = 2 * BITS.astype(int) - 1
    index = np.arange(block * BLOCK, (block + 1) * BLOCK) + shift
    return np.where(index >= 0, d[np.clip(index, 0, None)], 0)


def correlation(block, weight_now, weight_before=0, weight_after=0, shift=0):
    """sum over the block of (a*d_k + b*d_(k-1) + c*d_(k+1)) * d_(k+shift), >>> 2."""
    error = weight_now * decided(block) + weight_before * decided(block, -1) + weight_after * decided(block, 1)
    return int(np.sum(error * decided(block, shift))) >> 2


# Far end

def test_a_single_cursor_gives_r0_of_level_less_cursor():
    # 0.4 mV a unit at main 120 is 48 mV, 24 LSB, and the first block sets g to half of it
    link = Link(channel({0: 0.4}), delay_blocks=0)
    first = messages(link, BITS[:2 * BLOCK], (0, 120, 0))[0]
    assert first.level == 12
    assert first.r_main == (12 - 24) * 256
    assert first.mean_error == 12 * 256
    assert first.r_pre == correlation(0, -12, shift=1)
    assert first.r_post == correlation(0, -12, shift=-1)
    assert first.sequence == 0


def test_a_given_level_is_used_from_the_first_block():
    link = Link(channel({0: 0.4}), delay_blocks=0, level=30)
    first = messages(link, BITS[:2 * BLOCK], (0, 120, 0))[0]
    assert (first.level, first.r_main, first.mean_error) == (30, 6 * 256, 6 * 256)


def test_post_cursor_makes_r_post_negative():
    # e = 6 d_k - 6 d_(k-1), so r(+1) is -6 LSB and asks for more post
    link = Link(channel({0: 0.4, 1: 0.1}), delay_blocks=0, level=30, track_level=False)
    second = messages(link, BITS[:3 * BLOCK], (0, 120, 0))[1]
    assert second.r_post == correlation(1, 6, weight_before=-6, shift=-1)
    assert second.r_pre == correlation(1, 6, weight_before=-6, shift=1)
    assert -1600 < second.r_post < -1470
    assert abs(second.r_pre) < 100


def test_pre_cursor_makes_r_pre_negative():
    link = Link(channel({-1: 0.1, 0: 0.4}), delay_blocks=0, level=30, track_level=False)
    second = messages(link, BITS[:3 * BLOCK], (0, 120, 0))[1]
    assert second.r_pre == correlation(1, 6, weight_after=-6, shift=1)
    assert -1600 < second.r_pre < -1470
    assert abs(second.r_post) < 100


def test_too_much_pre_or_post_gives_a_positive_correlation():
    # 20 units of pre on a single cursor put -8 mV on d_(k+1): e = 4 d_(k+1), r(-1) = +4 LSB (R1)
    response = channel({0: 0.4})
    pre = messages(Link(response, 0, level=20, track_level=False), BITS[:3 * BLOCK], (20, 100, 0))[1]
    post = messages(Link(response, 0, level=20, track_level=False), BITS[:3 * BLOCK], (0, 100, 20))[1]
    assert pre.r_pre == 4 * 256 and pre.r_post == correlation(1, 0, weight_after=4, shift=-1)
    assert post.r_post == 4 * 256 and post.r_pre == correlation(1, 0, weight_before=4, shift=1)


def test_four_more_post_units_raise_r_post_by_four_main_cursors():
    # The logic's liveness check (R21) reads this step as 2 * p0 at least
    response = model.nominal()
    before = messages(Link(response, 0, level=26, track_level=False), BITS[:3 * BLOCK], (6, 84, 30))[1]
    after = messages(Link(response, 0, level=26, track_level=False), BITS[:3 * BLOCK], (6, 84, 34))[1]
    main_cursor = response.at("main", 0) / model.LSB_MV * 256
    assert after.r_post - before.r_post == pytest.approx(4 * main_cursor, rel=0.05)
    assert (after.r_post - before.r_post) * 84 >= 2 * (before.level << 8)


def test_q78_truncates_toward_minus_infinity_and_saturates():
    assert model.q78(5) == 1 and model.q78(-5) == -2 and model.q78(-1) == -1 and model.q78(4) == 1
    assert model.q78(1 << 20) == 32767 and model.q78(-(1 << 20)) == -32768


def test_a_clipped_error_keeps_every_field_in_its_width():
    # 2 mV a unit at main 128 is 128 LSB: the error clips at -128 and +127
    link = Link(channel({0: 2.0}), delay_blocks=0, level=0, track_level=False)
    first = messages(link, BITS[:2 * BLOCK], (0, 128, 0))[0]
    ones = int(np.sum(decided(0) == 1))
    assert first.r_main == (-128 * ones - 127 * (BLOCK - ones)) >> 2
    assert first.mean_error == (128 * ones + 127 * (BLOCK - ones)) >> 2
    for name, low, high in (("r_pre", -32768, 32767), ("r_main", -32768, 32767), ("r_post", -32768, 32767),
                            ("mean_error", 0, 65535), ("level", 0, 255), ("sequence", 0, 15)):
        value = getattr(first, name)
        assert type(value) is int and low <= value <= high


def test_the_level_steps_by_the_sign_of_r0_in_both_directions():
    # Main-only cursor 24 LSB: from 12 the level rises, from 40 it falls, an LSB every 4 blocks
    rising = Link(channel({0: 0.4}), delay_blocks=0)
    levels = [message.level for message in messages(rising, BITS, (0, 120, 0), chunk=BLOCK)]
    assert levels == [12] * 4 + [13] * 3
    falling = Link(channel({0: 0.4}), delay_blocks=0, level=40)
    levels = [message.level for message in messages(falling, BITS, (0, 120, 0), chunk=BLOCK)]
    assert levels == [40] * 4 + [39] * 3

    # Within an LSB of the cursor the steps are 1/16 LSB
    samples = 48.0 * decided(0)
    window = np.concatenate(([0], decided(0), [decided(1)[0]]))
    for start, moved in ((24.5, 24.5 - 1 / 16), (23.5, 23.5 + 1 / 16)):
        far_end = model.FarEnd(start)
        sent = [far_end.measure(samples, window) for _ in range(4)]
        assert all(abs(message.r_main) < 256 for message in sent)
        assert far_end.level == moved
    assert model.FarEnd(24.5 - 1 / 16).measure(samples, window).level == 24
    assert model.FarEnd(24.5).measure(samples, window).level == 25


def test_a_frozen_level_stays():
    link = Link(channel({0: 0.4}), delay_blocks=0, level=20, track_level=False)
    messages(link, BITS[:8 * BLOCK], (0, 120, 0), chunk=BLOCK)
    assert link.far_end.level == 20


# Back channel

@pytest.mark.parametrize("delay", [0, 1, 4])
def test_messages_arrive_d_blocks_late_to_the_bit(delay):
    link = Link(channel({0: 0.4}), delay_blocks=delay)
    arrivals = []
    for start in range(0, 7 * BLOCK, WORD):
        due = link.next_due()
        for message in link.send(BITS[start:start + WORD], (0, 120, 0)):
            assert link.sent == due
            arrivals.append((message.sequence, link.sent))
    expected = [(block, BLOCK * (block + 1 + delay) + WORD) for block in range(7 - 1 - delay)]
    assert arrivals == expected


def test_nothing_arrives_before_the_first_block_is_measured():
    link = Link(channel({0: 0.4}), delay_blocks=4)
    assert messages(link, BITS[:5 * BLOCK], (0, 120, 0)) == []
    assert len(link.send(BITS[5 * BLOCK:5 * BLOCK + WORD], (0, 120, 0))) == 1


def test_a_frozen_payload_keeps_counting():
    link = Link(model.nominal(), delay_blocks=1)
    live = messages(link, BITS[:4 * BLOCK], (0, 120, 0), chunk=BLOCK)
    assert [message.sequence for message in live] == [0, 1]
    link.freeze("payload")
    frozen = messages(link, BITS[4 * BLOCK:7 * BLOCK], (4, 100, 20), chunk=BLOCK)
    assert [message.sequence for message in frozen] == [2, 3, 4]
    held = live[-1]
    for message in frozen:
        assert (message.r_pre, message.r_main, message.r_post, message.mean_error, message.level) == (
            held.r_pre, held.r_main, held.r_post, held.mean_error, held.level)

    # Released, the codes' own correlations come back
    link.freeze(None)
    released = link.send(BITS[7 * BLOCK:8 * BLOCK], (4, 100, 20))
    assert released[0].sequence == 5 and released[0].r_post != held.r_post


@pytest.mark.parametrize("mode, expected", [("zero", model.ZERO_MESSAGE), ("mid", model.MID_MESSAGE)])
def test_a_frozen_back_channel_freezes_every_field(mode, expected):
    link = Link(model.nominal(), delay_blocks=0)
    link.send(BITS[:2 * BLOCK], (0, 120, 0))
    link.freeze(mode)
    frozen = messages(link, BITS[2 * BLOCK:6 * BLOCK], (0, 120, 0), chunk=BLOCK)
    assert len(frozen) == 4 and all(message == expected for message in frozen)
    assert model.MID_MESSAGE.sequence != 0


def test_an_unknown_freeze_mode_fails():
    with pytest.raises(ModelError):
        Link(model.nominal()).freeze("stuck")


def test_codes_per_bit_match_codes_per_chunk():
    response = model.nominal()
    codes = np.zeros((2 * BLOCK + WORD, 3))
    codes[:BLOCK + 512] = (0, 120, 0)
    codes[BLOCK + 512:] = (6, 84, 30)
    per_bit = Link(response, 0, level=25).send(BITS[:2 * BLOCK + WORD], codes)
    chunked = Link(response, 0, level=25)
    found = chunked.send(BITS[:BLOCK + 512], (0, 120, 0)) + chunked.send(BITS[BLOCK + 512:2 * BLOCK + WORD],
                                                                         (6, 84, 30))
    assert per_bit == found and len(found) == 2


# Eye

def test_eye_of_a_post_cursor_known_answer():
    response = channel({0: 0.5, 1: 0.1})
    bits = prbs.prbs7(254)
    assert model.eye_height(response, bits, (0, 100, 0)) == pytest.approx(2 * (50 - 10), abs=1e-9)

    # 20 units of post null cursor +1 and leave -2 mV on cursor +2
    assert Link(response).eye(bits, (0, 100, 20)) == pytest.approx(2 * (50 - 2), abs=1e-9)


def test_eye_of_a_pre_cursor_known_answer():
    response = channel({-1: 0.1, 0: 0.5})
    bits = prbs.prbs7(254)
    assert model.eye_height(response, bits, (0, 100, 0)) == pytest.approx(80, abs=1e-9)
    assert model.eye_height(response, bits, (20, 100, 0)) == pytest.approx(2 * (50 - 2), abs=1e-9)


def test_eye_needs_ones_and_zeros():
    with pytest.raises(ModelError):
        model.eye_height(channel({0: 0.5}), np.ones(100, dtype=int), (0, 100, 0))
    with pytest.raises(ModelError):
        model.eye_height(channel({0: 0.5}), [0, 1, 2, 1], (0, 100, 0))


# Channels

def test_zero_forcing_known_case():
    assert model.zero_forcing(channel({-1: 1 / 9, 0: 1.0, 1: 11 / 45})) == zf.Codes(10, 90, 22, 6)
    with pytest.raises(ModelError):
        model.zero_forcing(None)


def test_nominal_channel():
    response = model.nominal()
    assert response.first == -2 and response.last == 40
    assert response.at("main", 0) == pytest.approx(0.619, abs=0.002)
    assert response.at("main", 1) / response.at("main", 0) == pytest.approx(0.389, abs=0.003)
    assert response.at("pre", -1) == -response.at("main", 0)
    assert response.at("post", 2) == -response.at("main", 1)
    eigenvalues = np.sort(np.linalg.eigvals(response.matrix()).real)
    assert np.allclose(eigenvalues, [0.478, 0.610, 0.770], atol=0.003)
    codes = model.zero_forcing(response)
    assert codes == zf.Codes(6, 84, 32, 6)

    # The eye over PRBS31 lies between the peak-distortion eye and twice the main cursor
    combined = response.combined((codes.pre, codes.main, codes.post))
    main = combined[-response.first]
    distortion = np.sum(np.abs(combined)) - main
    height = model.eye_height(response, BITS[:4 * BLOCK], (codes.pre, codes.main, codes.post))
    assert 2 * (main - distortion) <= height <= 2 * main
    assert 2 * (main - distortion) == pytest.approx(73.44, abs=0.1)


def test_the_failing_channels():
    # Beyond reach: zero forcing wants pre far above 16 and main far below 80
    pre, main, post = zf.ideal(model.beyond_reach().tap_responses())
    assert pre > 26 and main < 70

    # Flat 40 dB: a main-only level of 2.2 mV, under the logic's floor of 8 LSB
    first = Link(model.flat(40.0), delay_blocks=0).send(BITS[:BLOCK + WORD], (0, 120, 0))[0]
    assert first.level <= 1 and first.mean_error <= 256
    assert model.flat(0.0).at("main", 0) == pytest.approx(1.75)

    # Open: nothing arrives but the sequence number
    first = Link(model.flat(np.inf), delay_blocks=0).send(BITS[:BLOCK + WORD], (0, 120, 0))[0]
    assert first == model.ZERO_MESSAGE
    for loss in (-3.0, None, "40", np.nan):
        with pytest.raises(ModelError):
            model.flat(loss)


# Files and pulses

def test_json_round_trip(tmp_path):
    response = channel({-1: 0.05, 0: 0.6, 1: 0.2})
    path = tmp_path / "response.json"
    response.save(path, generator="tests/test_model.py")
    loaded = Response.load(path)
    assert loaded.first == response.first
    for tap in model.TAPS:
        assert np.array_equal(loaded.taps[tap], response.taps[tap])
    assert json.loads(path.read_text())["generator"] == "tests/test_model.py"


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"taps": {}}', '{"first_cursor": -2, "taps": [1]}',
                                  '{"first_cursor": -2, "taps": {"pre": [0, 0, 0, 0], "main": [0, 0, 1, 0]}}'])
def test_garbled_json_fails(tmp_path, text):
    path = tmp_path / "response.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        Response.load(path)
    with pytest.raises(ModelError):
        Response.load(tmp_path / "missing.json")


@dataclass
class FakePulses:
    """A lone one's far-end waveform per unit: a triangle two UI wide for main, -0.3 of it one UI late for post."""

    unit_interval: float = 40e-12

    def __post_init__(self):
        self.time = np.arange(0.0, 2e-9, 0.5e-12)
        self.peak = 400e-12
        triangle = lambda centre: 2e-3 * np.clip(1 - np.abs(self.time - centre) / self.unit_interval, 0, None)
        self.waves = {"pre": 0 * self.time, "main": triangle(self.peak),
                      "post": -0.3 * triangle(self.peak + self.unit_interval)}

    def cursors(self, tap, first, last):
        return np.interp(self.peak + self.unit_interval * np.arange(first, last + 1), self.time, self.waves[tap])


def test_response_from_pulses_halves_the_lone_one():
    response = Response.from_pulses(FakePulses())
    assert response.at("main", 0) == pytest.approx(1.0)
    assert response.at("post", 1) == pytest.approx(-0.3)
    assert response.at("main", 1) == pytest.approx(0.0, abs=1e-12)
    assert response.last == 20


def test_waveform_eye_matches_the_model_eye():
    pulses = FakePulses()
    bits = np.concatenate((prbs.prbs7(127), prbs.prbs7(8)))
    time, volts = model.waveform(pulses, (0, 100, 10), bits)
    measured = eyes.measure(time, volts, pulses.unit_interval, bits[:127], skip=8)

    # Main 100 mV with 3 mV of post on cursor +1
    assert measured.height == pytest.approx(0.2 - 0.006, abs=1e-4)
    model_eye = model.eye_height(Response.from_pulses(pulses), bits, (0, 100, 10))
    assert model_eye == pytest.approx(1e3 * measured.height, abs=0.1)


# Garbled inputs

@pytest.mark.parametrize("taps, first", [
    (None, -2),
    ({"pre": [0, 0, 0], "main": [0, 1, 0]}, -1),
    ({"pre": [0, 0, 0], "main": [0, 1, 0], "post": [0, 0]}, -1),
    ({"pre": [0, 0, np.nan], "main": [0, 1, 0], "post": [0, 0, 0]}, -1),
    ({"pre": [0, 0, 0], "main": [0, 1, 0], "post": [0, 0, 0]}, 0),
    ({"pre": [0, 0, 0], "main": [0, 1, 0], "post": [0, 0, 0]}, -1.0),
    ({"pre": "x", "main": [0, 1, 0], "post": [0, 0, 0]}, -1),
])
def test_garbled_response_fails(taps, first):
    with pytest.raises(ModelError):
        Response(taps, first)


def test_garbled_link_inputs_fail():
    response = channel({0: 0.4})
    with pytest.raises(ModelError):
        Link(None)
    with pytest.raises(ModelError):
        Link(response, delay_blocks=-1)
    with pytest.raises(ModelError):
        Link(response, level=300)
    link = Link(response)
    with pytest.raises(ModelError):
        link.send([0, 1, 2], (0, 120, 0))
    with pytest.raises(ModelError):
        link.send([0, 1, 1], (0, 120))
    with pytest.raises(ModelError):
        link.send([0, 1, 1], np.zeros((2, 3)))
    with pytest.raises(ModelError):
        link.send([0, 1, 1], (0, np.nan, 0))
    with pytest.raises(ModelError):
        model.waveform(None, (0, 100, 0), [0, 1])
