import ctypes
from pathlib import Path

import numpy as np
import pytest

from tunvik import ami, eye as eyes, prbs

CASES = Path(__file__).resolve().parent / "cases"
DRIVER = CASES / "ami_driver.ibs"
DRIVER_CLAMPS = CASES / "ami_driver_clamps.ibs"

SAMPLES = 4
INTERVAL = ami.UI / SAMPLES
CODES = (6, 86, 33)
TAPS = (-6 / 128, 86 / 128, -33 / 128)


@pytest.fixture(scope="module")
def library():
    # make ami, which fails the test rather than skipping it when g++ or the source is missing
    return ami.build_library()


def single_sample(size=64, at=5):
    channel = np.zeros(size)
    channel[at] = 1.0
    return channel


def run(library, codes=CODES, channel=None, wave=np.zeros(8), interval=INTERVAL):
    channel = single_sample() if channel is None else channel
    return ami.run_library(codes, channel, wave, interval, library=library)


# Library through pyibis-ami

def test_init_gives_the_taps_in_order_one_bit_apart(library):
    found = run(library).initial
    expected = np.zeros(64)
    expected[5], expected[5 + SAMPLES], expected[5 + 2 * SAMPLES] = TAPS
    assert found == pytest.approx(expected, abs=1e-15)


def test_init_taps_follow_the_codes_not_their_order(library):
    # pre now larger than in CODES and post smaller, so taps read from fixed places would not follow
    found = run(library, codes=(14, 90, 20)).initial
    assert found[5] == pytest.approx(-14 / 128)
    assert found[5 + SAMPLES] == pytest.approx(90 / 128)
    assert found[5 + 2 * SAMPLES] == pytest.approx(-20 / 128)


def test_init_message_names_the_codes(library):
    message = run(library).message
    assert "6/86/33/3" in message and "at 4 samples a bit" in message


def test_getwave_filters_a_step_into_three_levels(library):
    wave = np.concatenate((np.zeros(SAMPLES), np.ones(4 * SAMPLES)))
    found = run(library, wave=wave).wave
    levels = found[::SAMPLES]
    assert levels == pytest.approx([0.0, TAPS[0], TAPS[0] + TAPS[1], sum(TAPS), sum(TAPS)])


def test_getwave_carries_its_history_between_calls(library):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    wave = np.random.default_rng(7).uniform(-0.5, 0.5, 40 * SAMPLES)
    whole = run(library, wave=wave).wave
    model = AMIModel(str(library))
    initializer = AMIModelInitializer({"root_name": "tunvik_tx", "pre": 6, "main": 86, "post": 33})
    initializer.sample_interval = INTERVAL
    initializer.bit_time = ami.UI
    initializer.channel_response = list(single_sample())
    model.initialize(initializer)
    pieces, _, _ = model.getWave(wave, bits_per_call=3)
    assert pieces == pytest.approx(whole, abs=1e-15)


def test_init_and_getwave_agree_through_a_channel(library):
    # a channel that has ended well before the row does, so that no tap falls off its end
    channel = np.concatenate((np.exp(-np.arange(32) / 6.0), np.zeros(32))) / INTERVAL
    wave = ami.nrz(prbs.prbs7(40), lead=0, samples=SAMPLES)
    filtered = run(library, channel=channel, wave=wave)
    statistical = np.convolve(wave, filtered.initial * INTERVAL)[:wave.size]
    time_domain = np.convolve(filtered.wave, channel * INTERVAL)[:wave.size]
    assert time_domain == pytest.approx(statistical, abs=1e-12)


@pytest.mark.parametrize("codes, reason", [
    ((17, 86, 20), "pre = 17 lies outside 0 to 16"),
    ((-1, 86, 20), "pre = -1 lies outside"),
    ((6, 79, 33), "main = 79 lies outside 80 to 128"),
    ((0, 129, 0), "main = 129 lies outside"),
    ((0, 80, 49), "post = 49 lies outside 0 to 48"),
    ((16, 80, 40), "exceeds the logic's clamp of 48 - post"),
    ((10, 100, 30), "pre \\+ main \\+ post = 140 exceeds the 128 units"),
])
def test_codes_outside_the_clamps_are_refused(library, codes, reason):
    with pytest.raises(ami.AmiError, match=reason):
        run(library, codes=codes)


def test_bit_time_of_a_fraction_of_samples_is_refused(library):
    with pytest.raises(ami.AmiError, match="whole number of samples"):
        run(library, interval=ami.UI / 4.5)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="no AMI library"):
        run(tmp_path / "tunvik_tx.so")


def test_garbled_parameter_file_fails(library, tmp_path):
    broken = tmp_path / "broken.ami"
    broken.write_text("(tunvik_tx (Reserved_Parameters (AMI_Version (Usage Info)")
    with pytest.raises(ami.AmiError):
        ami.run_library(CODES, single_sample(), np.zeros(8), INTERVAL, library=library, parameters=broken)


# Parameter strings straight into AMI_Init

def init_raw(library, text):
    dll = ctypes.CDLL(str(library))
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    dll.AMI_GetWave.restype = ctypes.c_long
    dll.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    impulse = (ctypes.c_double * 16)(*single_sample(16, 0))
    out, handle, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    status = dll.AMI_Init(impulse, 16, 0, INTERVAL, ami.UI, text.encode(), ctypes.byref(out),
                          ctypes.byref(handle), ctypes.byref(message))
    wave = (ctypes.c_double * 8)(*([1.0] * 8))
    clocks = (ctypes.c_double * 16)()
    waved = dll.AMI_GetWave(wave, 8, clocks, ctypes.byref(out), handle)
    text = message.value.decode()
    dll.AMI_Close(handle)
    return status, text, list(impulse), list(wave), waved


def test_codes_in_a_nested_branch_are_read(library):
    status, message, impulse, _, waved = init_raw(library, "(tunvik_tx (Model_Specific (pre 6) (main 86) (post 33)))")
    assert status == 1 and waved == 1
    assert impulse[0] == pytest.approx(TAPS[0]) and impulse[SAMPLES] == pytest.approx(TAPS[1])


@pytest.mark.parametrize("text, reason", [
    ("(tunvik_tx (pre 6) (main 86))", "no post code"),
    ("(tunvik_tx (pre 6) (main 86) (post 33) (pre 7))", "pre is given more than once"),
    ("(tunvik_tx (pre 6.5) (main 86) (post 33))", "pre = 6.5 is not an integer"),
    ("(tunvik_tx (pre x) (main 86) (post 33))", "is not an integer"),
    ("(tunvik_tx (pre) (main 86) (post 33))", "pre needs exactly one value"),
    ("(tunvik_tx (pre 6) (main 86) (post 33)", "ends inside the tree"),
    ("(tunvik_tx (pre 6) (main 86) (post 33)))", "text after"),
    ("", "ends inside the tree"),
])
def test_garbled_parameters_are_refused_and_spoil_the_wave(library, text, reason):
    status, message, _, wave, waved = init_raw(library, text)
    assert status == 0 and waved == 0
    assert "error" in message and reason in message
    assert np.all(np.isnan(wave))


# IBIS driver

# typ, min and max of the synthetic driver: load 50, 60 and 40 ohm a side, tail 8.96, 7.0 and 11.2 mA
EXPECTED = {
    "tt": dict(resistance=100.0, amplitude=0.448, swing_vppd=0.448, edge=18e-12, capacitance=42e-15, vdd=0.70),
    "ss": dict(resistance=120.0, amplitude=0.42, swing_vppd=0.42 * 100 / 220 * 2, edge=21.6e-12,
               capacitance=40e-15, vdd=0.665),
    "ff": dict(resistance=80.0, amplitude=0.448, swing_vppd=0.448 * 100 / 180 * 2, edge=14.4e-12,
               capacitance=47e-15, vdd=0.735),
}


@pytest.mark.parametrize("path", [DRIVER, DRIVER_CLAMPS])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_thevenin_driver_from_the_tables(path, corner):
    found = ami.driver(path, corner)
    for name, value in EXPECTED[corner].items():
        assert getattr(found, name) == pytest.approx(value, rel=2e-4), name


def test_edge_shape_runs_from_zero_to_one():
    time, share = ami.driver(DRIVER, "tt").shape
    assert time[0] == 0 and share[0] == pytest.approx(0.0) and share[-1] == pytest.approx(1.0)
    assert ami.edge_2080(time, share) == pytest.approx(18e-12, rel=1e-4)


def test_edge_shape_is_the_mean_of_aligned_waveforms():
    time = np.linspace(0.0, 100e-12, 201)
    early = np.clip((time - 10e-12) / 20e-12, 0.0, 1.0)
    late = np.clip((time - 40e-12) / 40e-12, 0.0, 1.0)
    grid, share = ami.edge_shape([(time, 0.2 + 0.3 * early), (time, late)])
    # 0.5 + t (1/20 + 1/40) / 2 per ps about the middle reaches 0.8 at 8 ps
    assert ami.edge_2080(grid, share) == pytest.approx(16e-12, rel=1e-3)


def test_swapped_pullup_sign_is_refused(tmp_path):
    text = DRIVER.read_text()
    start = text.index("[Pullup]")
    end = text.index("[Ramp]")
    block = text[start:end].splitlines()
    flipped = [block[0], block[1]]
    for line in block[2:]:
        words = line.split()
        flipped.append(" ".join([words[0]] + [str(-float(word)) for word in words[1:]]))
    path = tmp_path / "flipped.ibs"
    path.write_text(text[:start] + "\n".join(flipped) + "\n" + text[end:])
    with pytest.raises(ami.AmiError):
        ami.driver(path, "tt")


def test_missing_ibis_file_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="cannot read"):
        ami.driver(tmp_path / "tunvik.ibs", "tt")


def test_garbled_ibis_file_fails(tmp_path):
    path = tmp_path / "garbled.ibs"
    text = DRIVER.read_text()
    path.write_text(text[:text.index("[Pullup]") + 40])
    with pytest.raises(ami.AmiError, match="does not parse"):
        ami.driver(path, "tt")


@pytest.mark.parametrize("old, new, reason", [
    ("[Model]         tunvik_tx", "[Model]         other_tx", "no model tunvik_tx"),
    ("1      txp          tunvik_tx", "1      txp          other_tx", "no pin txp on model tunvik_tx"),
    ("1           2        0.1", "1           3        0.1", "does not pair"),
    ("[Rising Waveform]", "[Falling Waveform]", "no \\[Rising Waveform\\]"),
    ("[Component]     tunvik", "[Component]     another", "no component tunvik"),
])
def test_ibis_file_without_the_driver_fails(tmp_path, old, new, reason):
    path = tmp_path / "changed.ibs"
    text = DRIVER.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ami.AmiError, match=reason):
        ami.driver(path, "tt")


def test_corner_without_a_column_fails():
    with pytest.raises(ami.AmiError, match="no IBIS column"):
        ami.driver(DRIVER, "sf")


def test_step_deck_holds_the_thevenin_source(tmp_path):
    source = ami.Driver("tt", 100.0, 0.448, 0.448, ami.ramp(18e-12), 42e-15, 0.7)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck = ami.step_deck(header, header, source)
    assert "Rsp sp txp 50\n" in deck and "Rsn sn txn 50\n" in deck
    assert "Ccompp txp 0 4.2e-14" in deck and "Rterm farp farn 100" in deck
    # a zero at -0.224 V on txp's source, a one at +0.224 V, 30 ps apart
    assert "Vsp sp 0 PWL(0 -0.224 20p -0.224 50p 0.224)" in deck
    assert "Vsn sn 0 PWL(0 0.224 20p 0.224 50p -0.224)" in deck


# Impulse and the run

def test_impulse_integrates_to_the_step_height():
    time = np.linspace(0.0, 3e-9, 3001)
    step = -0.15 + 0.3 * (1 - np.exp(-np.maximum(time - 50e-12, 0.0) / 100e-12))
    found = ami.impulse(time, step)
    assert np.sum(found) * ami.UI / ami.SAMPLES_PER_BIT == pytest.approx(0.3, rel=1e-6)
    assert np.argmax(found) == pytest.approx(50e-12 / (ami.UI / ami.SAMPLES_PER_BIT), abs=1)


def test_unsettled_or_falling_step_is_refused():
    time = np.linspace(0.0, 3e-9, 3001)
    with pytest.raises(ami.AmiError, match="still moves"):
        ami.impulse(time, time / 3e-9)
    with pytest.raises(ami.AmiError, match="does not rise"):
        ami.impulse(time, -np.minimum(time / 1e-9, 1.0))


def test_far_end_eye_through_an_ideal_channel(library):
    # an impulse of one sample passes GetWave's output unchanged, so the eye is main - pre - post
    bits = np.concatenate((prbs.prbs7(127)[-32:], prbs.prbs7(200)))
    interval = ami.UI / ami.SAMPLES_PER_BIT
    channel = single_sample(64, 0) / interval
    time, far, _ = ami.far_end(CODES, channel, bits, library=library)
    eye = eyes.measure(time, far, ami.UI, bits[:159], skip=32)
    assert eye.height == pytest.approx((86 - 6 - 33) / 128, rel=1e-6)
    assert eye.bit_errors == 0
    # the main tap comes one bit after the input, behind the pre tap, so bit 0 is open over the second UI
    opening = [eye.alignment.origin + phase * ami.UI for phase in eye.opening]
    assert opening == pytest.approx([ami.UI, 2 * ami.UI], abs=ami.UI / 32)


def test_nrz_refuses_garbled_bits():
    with pytest.raises(ami.AmiError):
        ami.nrz([0, 1, 2], 1)
    assert list(ami.nrz([1, 0], 1, samples=2)) == [-0.5, -0.5, 0.5, 0.5, -0.5, -0.5]


# The committed IBIS file and saved lane runs

def test_committed_ibis_file_orders_its_corners():
    # a current-mode driver: the slow corner's larger loads and weaker tail give the smallest swing
    drivers = {corner: ami.driver(ami.IBIS, corner) for corner in ("tt", "ss", "ff")}
    assert drivers["ss"].swing_vppd < drivers["tt"].swing_vppd < drivers["ff"].swing_vppd
    assert drivers["ff"].resistance < drivers["tt"].resistance < drivers["ss"].resistance
    for found in drivers.values():
        assert 0 < found.edge < ami.UI and found.capacitance > 0


def test_missing_saved_lane_run_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="no saved lane run"):
        ami.saved_lane(tmp_path)
