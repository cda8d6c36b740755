"""Bit-level model of the link: the TX FFE through the channel's cursors, the far end's error and block
correlations, and the back channel that returns them D blocks late.

The cocotb bench of the logic closes the FFE loop around ``Link``, and the onset rows run the same ``Link``
with the logic's arithmetic in Python. Levels are in mV, errors and correlations in the far end's 2 mV LSB.
"""

import json
import math
from collections import deque
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from tunvik import bound, zf

TAPS = ("pre", "main", "post")

# Far end
LSB_MV = 2.0
BLOCK = 1024
WORD = 32
ERROR_MIN, ERROR_MAX = -128, 127
FIELD_MIN, FIELD_MAX = -(1 << 15), (1 << 15) - 1
MEAN_ERROR_MAX = (1 << 16) - 1
LEVEL_MAX = 255
SEQUENCES = 16

# The far end holds its level in 1/16 LSB and sends it rounded to whole LSBs. Every LEVEL_BLOCKS blocks
# it steps by the sign of their summed r(0): a whole LSB while that sum's mean is an LSB or more, else
# 1/16 LSB. Whole steps alone would dither the converged level by 1 LSB, which shows as 1 LSB on r(0),
# twice the logic's settling threshold. Fine steps alone take some 450 blocks to lift the level from
# half the main-only level to the zero-forcing cursor, and meanwhile the taps sit on main's floor,
# where the logic counts them settled.
LEVEL_STEP = 1 / 16
LEVEL_COARSE = 1.0
LEVEL_BLOCKS = 4

# A block's message leaves one word after its last bit: that covers the two pre cursors' look-ahead
# and the correlator's pipeline, and it puts the update of a D = 0 loop at word 1 of the next block
FAR_END_LATENCY = WORD

# Driver at tt and the span of cursors that the model keeps: the nominal channel's own to +40, the
# measured pulses' to +20, where their runs end
UNIT_CURRENT = 70e-6
FIRST_CURSOR = -2
LAST_CURSOR = 40
PULSES_LAST_CURSOR = 20

# A lone one against zeros swings the far end from the zero level to the one level, twice a symbol's
# amplitude, and the model's cursors are per symbol (d = +1 or -1)
LONE_ONE = 2.0

# Lossless far-end voltage per ampere of differential Norton current: both 50 ohm loads beside the
# 100 ohm termination
LOSSLESS_OHMS = 50.0

FREEZE_MODES = ("zero", "mid", "payload")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Message:
    """One block's back-channel word, each field the integer that the logic's port takes."""
    r_pre: int
    r_main: int
    r_post: int
    mean_error: int
    level: int
    sequence: int


# A stuck back channel at a mid value: every tap looks settled, the mean |e| sits under its threshold
# and the level above its floor, so only the frozen sequence number tells
MID_MESSAGE = Message(r_pre=64, r_main=-64, r_post=64, mean_error=1024, level=32, sequence=8)
ZERO_MESSAGE = Message(0, 0, 0, 0, 0, 0)


# Channel response

class Response:
    """Far-end response of each tap per unit of its code, in mV per symbol, at whole UIs from the far end's phase.

    ``taps[tap][i]`` is the response at cursor ``first + i`` to the data bit d_(k - cursor), so the far
    end's sample is y_k = sum over taps of code * sum over m of response[m] * d_(k-m). The pre stream
    carries bit n+1, so on a normal channel the pre tap's response peaks (negatively) at cursor -1, and
    the post tap's at +1.
    """

    def __init__(self, taps, first=FIRST_CURSOR, source=""):
        if taps is None:
            raise ModelError("no tap responses")
        if isinstance(first, bool) or not isinstance(first, (int, np.integer)):
            raise ModelError("the first cursor %r is not an integer" % (first,))
        arrays = {}
        for tap in TAPS:
            if tap not in taps:
                raise ModelError("no response for the %s tap" % tap)
            try:
                values = np.asarray(taps[tap], dtype=float)
            except (TypeError, ValueError) as error:
                raise ModelError("the %s response is not numeric: %s" % (tap, error))
            if values.ndim != 1:
                raise ModelError("the %s response must be a vector" % tap)
            if not np.all(np.isfinite(values)):
                raise ModelError("the %s response holds NaN or infinite values" % tap)
            arrays[tap] = values
        lengths = {values.size for values in arrays.values()}
        if len(lengths) != 1:
            raise ModelError("the taps' responses differ in length: %s" % sorted(lengths))
        length = lengths.pop()
        if first > -1 or first + length - 1 < 1:
            raise ModelError("the cursors %d to %d do not hold -1 to +1" % (first, first + length - 1))
        self.first = int(first)
        self.taps = arrays
        self.source = source
        self.length = length
        self.kernel = np.column_stack([arrays[tap][::-1] for tap in TAPS])

    @property
    def last(self):
        return self.first + self.taps["main"].size - 1

    @property
    def look_ahead(self):
        """Bits after bit k that its sample depends on."""
        return -self.first

    def cursors(self):
        return np.arange(self.first, self.last + 1)

    def at(self, tap, cursor):
        if not self.first <= cursor <= self.last:
            return 0.0
        return float(self.taps[tap][cursor - self.first])

    def tap_responses(self):
        """Each tap's response from cursor -1 on, as tunvik.zf and tunvik.bound take them."""
        return {tap: self.taps[tap][-1 - self.first:] for tap in TAPS}

    def matrix(self):
        """The loop matrix A in mV per unit."""
        return bound.cursor_matrix(self)

    def combined(self, codes):
        """Response of the equalised pulse, sum over taps of code * response, in mV."""
        return self.kernel[::-1] @ checked_codes(codes)

    # Files

    def to_json(self, generator=""):
        return {
            "generator": generator or self.source,
            "unit": "mV per unit of code per symbol, at the far end's sampling phase",
            "first_cursor": self.first,
            "taps": {tap: [float(value) for value in self.taps[tap]] for tap in TAPS},
        }

    def save(self, path, generator=""):
        Path(path).write_text(json.dumps(self.to_json(generator), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError("cannot read the response %s: %s" % (path, error))
        if not isinstance(data, dict) or "taps" not in data or "first_cursor" not in data:
            raise ModelError("%s holds no tap responses with their first cursor" % path)
        if not isinstance(data["taps"], dict):
            raise ModelError("%s: the taps are not a table" % path)
        return cls(data["taps"], data["first_cursor"], source=str(path))

    # Constructors

    @classmethod
    def from_pulses(cls, pulses, first=FIRST_CURSOR, last=PULSES_LAST_CURSOR):
        """From measured pulses, whose ``cursors(tap, first, last)`` are a lone one's far-end volts per unit."""
        if pulses is None:
            raise ModelError("no pulses")
        taps = {}
        for tap in TAPS:
            samples = np.asarray(pulses.cursors(tap, first, last), dtype=float)
            if samples.shape != (last - first + 1,):
                raise ModelError("the %s pulse gave %s samples for cursors %d to %d"
                                 % (tap, samples.shape, first, last))
            taps[tap] = 1e3 * samples / LONE_ONE
        return cls(taps, first, source="pulses")

    @classmethod
    def from_symbol(cls, cursors, first=FIRST_CURSOR, source=""):
        """An ideal driver: every tap sees one symbol response p, the pre tap as -p(k+1), the post as -p(k-1).

        ``cursors`` maps cursor to p in mV per unit per symbol; cursors missing are 0.
        """
        if cursors is None:
            raise ModelError("no cursors")
        try:
            values = {int(k): float(v) for k, v in dict(cursors).items()}
        except (TypeError, ValueError) as error:
            raise ModelError("unreadable cursors: %s" % error)
        last = max(list(values) + [1]) + 1
        first = min([first] + [k - 1 for k in values])
        span = range(first, last + 1)
        symbol = lambda k: values.get(k, 0.0)
        taps = {
            "pre": [-symbol(k + 1) for k in span],
            "main": [symbol(k) for k in span],
            "post": [-symbol(k - 1) for k in span],
        }
        return cls(taps, first, source=source)

    @classmethod
    def nominal(cls):
        return nominal()

    @classmethod
    def flat(cls, loss_db):
        return flat(loss_db)

    @classmethod
    def beyond_reach(cls):
        return beyond_reach()


@lru_cache(maxsize=1)
def _nominal_cursors():
    from tunvik import channel_bench, channel_fit

    # The fitted channel's pulse per ampere with the driver's own capacitance at tt
    fitted = channel_fit.fit()
    time, pulse = channel_fit.driver_pulse(fitted, 1.0, 1.0, channel_bench.driver_capacitance("tt"))
    _, cursors = channel_bench.sample_cursors(time, pulse, before=-FIRST_CURSOR - 1, after=LAST_CURSOR - 1)
    return {k: 1e3 * UNIT_CURRENT / 2 * value for k, value in cursors.items()}


def nominal():
    """The logic bench's nominal channel: the fitted channel at tt behind 70 uA units, 50 ohm loads and
    the driver's own 42 fF, sampled at the pulse's peak."""
    cursors = _nominal_cursors()
    return Response.from_symbol(cursors, FIRST_CURSOR, source="tunvik.model.nominal()")


def flat(loss_db):
    """A channel with no ISI and ``loss_db`` of flat loss; math.inf gives an open channel."""
    if isinstance(loss_db, bool) or not isinstance(loss_db, (int, float)) or not loss_db >= 0:
        raise ModelError("the flat loss %r dB is not a non-negative number" % (loss_db,))
    gain = 0.0 if math.isinf(loss_db) else 10 ** (-loss_db / 20)
    main = 1e3 * UNIT_CURRENT / 2 * LOSSLESS_OHMS * gain
    return Response.from_symbol({0: main}, FIRST_CURSOR, source="tunvik.model.flat(%g)" % loss_db)


# A smeared channel whose cursors -1 and +1 are as large as the main one, with a reflection at +8.
# Zero forcing wants about (31, 56, 35), far outside pre <= 16 and main >= 80, and training leaves a
# mean |e| of about 15 LSB against the logic's 8
BEYOND_REACH = {-1: 0.25, 0: 0.45, 1: 0.45, 2: 0.30, 3: 0.15, 4: 0.07, 8: -0.30}


def beyond_reach():
    return Response.from_symbol(BEYOND_REACH, FIRST_CURSOR, source="tunvik.model.beyond_reach()")


def zero_forcing(response):
    """The clamped, rounded zero-forcing codes (pre, main, post, null) of a response."""
    if not isinstance(response, Response):
        raise ModelError("zero forcing needs a Response, not %r" % (response,))
    try:
        return zf.codes(response.tap_responses())
    except zf.ZeroForcingError as error:
        raise ModelError(str(error))


# Bits and codes

def checked_bits(bits):
    if bits is None:
        raise ModelError("no bits")
    array = np.asarray(bits)
    if array.ndim != 1 or array.dtype.kind not in "biuf":
        raise ModelError("bits must be a vector of 0 and 1")
    if array.size and (array.dtype.kind != "b" and (array.min() < 0 or array.max() > 1)
                       or array.dtype.kind == "f" and not np.all((array == 0) | (array == 1))):
        raise ModelError("bits must be a vector of 0 and 1")
    return array.astype(np.int8)


def checked_codes(codes, count=None):
    """Codes as floats, one (pre, main, post) row, or one row a bit when ``count`` is given."""
    if codes is None:
        raise ModelError("no codes")
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError("the codes are not numeric: %s" % error)
    if not np.all(np.isfinite(array)):
        raise ModelError("the codes hold NaN or infinite values")
    if array.shape == (3,) or count is not None and array.shape == (count, 3):
        return array
    raise ModelError("codes must be (pre, main, post)%s, not of shape %s"
                     % ("" if count is None else " or one such row for each of %d bits" % count, array.shape))


def symbols(bits):
    """d = +1 for a one, -1 for a zero."""
    return 2 * checked_bits(bits).astype(np.int64) - 1


# Far end

def far_end_samples(response, window, runs):
    """y_k = sum over taps of code_tap(k) * X_tap[k], in mV, with the codes in force at bit k.

    ``runs`` lists (count, codes) for the block's bits in order, and each run of equal codes takes one
    convolution with its combined response.
    """
    window = np.asarray(window, dtype=float)
    span = response.length - 1
    pieces = []
    start = 0
    for count, codes in runs:
        pieces.append(np.convolve(window[start:start + count + span], response.combined(codes), mode="valid"))
        start += count
    return pieces[0] if len(pieces) == 1 else np.concatenate(pieces)


def code_runs(codes):
    """(count, codes) for each run of equal rows of a per-bit code array."""
    changes = np.flatnonzero(np.any(codes[1:] != codes[:-1], axis=1)) + 1
    edges = np.concatenate(([0], changes, [codes.shape[0]]))
    return [(int(end - start), codes[start]) for start, end in zip(edges[:-1], edges[1:])]


def quantised_error(level, decided, samples):
    """e_k = clip(round((g*2 mV*d_k - y_k)/2 mV), -128, 127), in LSBs, halves rounded up."""
    error = np.floor(level * decided - samples / LSB_MV + 0.5)
    return np.minimum(np.maximum(error, ERROR_MIN), ERROR_MAX).astype(np.int64)


def q78(total):
    """A sum over the block to Q7.8 of its mean: sum >>> 2, saturated to 16 bits."""
    return min(max(int(total) >> 2, FIELD_MIN), FIELD_MAX)


class FarEnd:
    """The far end's level, error, block correlations and sequence number.

    With ``level`` None the first block measures the level as half the main-only level, the mean of
    y_k*d_k halved, and that block's errors are then formed with it. The level then moves by a
    sign-sign step on the main cursor unless ``track_level`` is off.
    """

    def __init__(self, level=None, track_level=True):
        if level is not None and not (0 <= level <= LEVEL_MAX):
            raise ModelError("the level %r lies outside 0 to %d LSB" % (level, LEVEL_MAX))
        self.level = level
        self.track_level = track_level
        self.block = 0
        self.main_sum = 0

    def measure(self, samples, decided):
        """The message of one block: ``samples`` y_k of its 1024 bits, ``decided`` d from k-1 to k+1."""
        if samples.size != BLOCK or decided.size != BLOCK + 2:
            raise ModelError("a block needs %d samples and %d decisions" % (BLOCK, BLOCK + 2))
        before, current, after = decided[:-2], decided[1:-1], decided[2:]

        # Level from the main-only block
        if self.level is None:
            half = np.mean(samples * current) / 2 / LSB_MV
            self.level = min(max(math.floor(half / LEVEL_STEP + 0.5) * LEVEL_STEP, 0), LEVEL_MAX)

        error = quantised_error(self.level, current, samples)
        message = Message(
            r_pre=q78(error @ after),
            r_main=q78(error @ current),
            r_post=q78(error @ before),
            mean_error=min(int(np.abs(error).sum()) >> 2, MEAN_ERROR_MAX),
            level=min(max(math.floor(self.level + 0.5), 0), LEVEL_MAX),
            sequence=self.block % SEQUENCES,
        )

        # Sign-sign step of the level on r(0)
        self.main_sum += message.r_main
        if self.track_level and (self.block + 1) % LEVEL_BLOCKS == 0:
            sign = (self.main_sum > 0) - (self.main_sum < 0)
            step = LEVEL_COARSE if abs(self.main_sum) >= LEVEL_BLOCKS * 256 else LEVEL_STEP
            self.level = min(max(self.level - sign * step, 0), LEVEL_MAX)
            self.main_sum = 0
        self.block += 1
        return message


# Link

class Link:
    """The far end behind the channel and the back channel, fed bit by bit.

    ``send`` takes bits in send order with the codes in force for them and returns the messages that
    became due. A block's message is due FAR_END_LATENCY bits after its last bit, plus D block times
    in the back channel's FIFO.
    """

    def __init__(self, response, delay_blocks=4, level=None, track_level=True, latency=FAR_END_LATENCY):
        if not isinstance(response, Response):
            raise ModelError("the link needs a Response, not %r" % (response,))
        if isinstance(delay_blocks, bool) or not isinstance(delay_blocks, (int, np.integer)) or delay_blocks < 0:
            raise ModelError("the back channel's delay %r is not a whole number of blocks" % (delay_blocks,))
        if latency < response.look_ahead:
            raise ModelError("a latency of %d bits is shorter than the %d-bit look-ahead"
                             % (latency, response.look_ahead))
        self.response = response
        self.delay_blocks = int(delay_blocks)
        self.latency = int(latency)
        self.far_end = FarEnd(level, track_level)
        self.sent = 0
        self.mode = None
        self.held = None
        self._fifo = deque()
        self._next_block = 0

        # Bits from absolute bit self._base on, and the codes as [first bit, codes] from each change
        self._base = 0
        self._decided = np.zeros(0, dtype=np.int64)
        self._changes = []

    def send(self, bits, codes):
        decided = symbols(bits)
        codes = checked_codes(codes, decided.size)
        runs = [(decided.size, codes)] if codes.ndim == 1 else code_runs(codes)
        start = self.sent
        for count, row in runs:
            if count and (not self._changes or np.any(self._changes[-1][1] != row)):
                self._changes.append([start, np.array(row, dtype=float)])
            start += count
        self._decided = np.concatenate((self._decided, decided))
        self.sent += decided.size

        # Every block whose samples and d_(k+1) are known
        reach = self.response.look_ahead
        while self.sent >= BLOCK * (self._next_block + 1) + reach:
            message = self._measure(self._next_block)
            due = BLOCK * (self._next_block + 1 + self.delay_blocks) + self.latency
            self._fifo.append((due, message))
            self._next_block += 1
            self._trim()

        delivered = []
        while self._fifo and self._fifo[0][0] <= self.sent:
            delivered.append(self._deliver(self._fifo.popleft()[1]))
        return delivered

    def next_due(self):
        """Bit count at which the next message in the back channel falls due."""
        if self._fifo:
            return self._fifo[0][0]
        return BLOCK * (self._next_block + 1 + self.delay_blocks) + self.latency

    def freeze(self, mode):
        """Freeze the back channel: "zero" or "mid" freeze every field, sequence number included, at
        that value, "payload" holds the correlations, mean |e| and level of the last message delivered
        while the sequence number keeps counting, and None releases it.
        """
        if mode is not None and mode not in FREEZE_MODES:
            raise ModelError("unknown freeze mode %r, expected one of %s or None" % (mode, FREEZE_MODES))
        self.mode = mode

    def _deliver(self, message):
        if self.mode == "zero":
            return ZERO_MESSAGE
        if self.mode == "mid":
            return MID_MESSAGE
        if self.mode == "payload" and self.held is not None:
            return Message(self.held.r_pre, self.held.r_main, self.held.r_post, self.held.mean_error,
                           self.held.level, message.sequence)
        self.held = message
        return message

    def _window(self, first, last):
        """d from absolute bit first to last inclusive, 0 before the first bit sent."""
        lead = max(0, self._base - first)
        start = max(first, self._base) - self._base
        values = self._decided[start:last + 1 - self._base]
        return np.concatenate((np.zeros(lead, dtype=np.int64), values)) if lead else values

    def _measure(self, block):
        start = BLOCK * block
        response = self.response
        window = self._window(start - response.last, start + BLOCK - 1 + response.look_ahead)
        samples = far_end_samples(response, window, self._runs(start, start + BLOCK))
        decided = self._window(start - 1, start + BLOCK)
        return self.far_end.measure(samples, decided)

    def _runs(self, first, end):
        """(count, codes) over bits first to end - 1."""
        runs = []
        for index, (start, codes) in enumerate(self._changes):
            stop = self._changes[index + 1][0] if index + 1 < len(self._changes) else end
            count = min(stop, end) - max(start, first)
            if count > 0:
                runs.append((count, codes))
        return runs

    def _trim(self):
        keep = BLOCK * self._next_block - self.response.last - 1
        if keep > self._base:
            self._decided = self._decided[keep - self._base:]
            self._base = keep
        while len(self._changes) > 1 and self._changes[1][0] <= BLOCK * self._next_block:
            self._changes.pop(0)

    def eye(self, bits, codes):
        """Eye height in mV at fixed codes: the lowest one less the highest zero at the sampling phase.

        Each bit judged carries the ISI of the bits before it in ``bits``, so the first ``last`` bits
        only lead in, and the last ``look_ahead`` bits only follow.
        """
        return eye_height(self.response, bits, codes)


def eye_height(response, bits, codes):
    decided = symbols(bits)
    combined = response.combined(codes)
    if decided.size <= combined.size:
        raise ModelError("%d bits do not cover the %d cursors" % (decided.size, combined.size))
    samples = np.convolve(decided, combined, mode="valid")
    judged = decided[response.last:decided.size - response.look_ahead]
    if np.all(judged == 1) or np.all(judged == -1):
        raise ModelError("the eye needs ones and zeros after %d bits of lead-in" % response.last)
    return float(samples[judged == 1].min() - samples[judged == -1].max())


# Waveform

def waveform(pulses, codes, bits):
    """Far-end waveform in volts for the bits sent at fixed codes, by superposing each tap's pulse.

    ``pulses.waves[tap]`` is a lone one's far-end waveform per unit of code on ``pulses.time``, so a
    bit d contributes d/2 of it, shifted by its place times ``pulses.unit_interval``. The grid keeps the
    pulses' own step and runs on until the last bit's pulse has ended.
    """
    if pulses is None:
        raise ModelError("no pulses")
    decided = symbols(bits)
    pre, main, post = checked_codes(codes)
    time = np.asarray(pulses.time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise ModelError("the pulses' time grid must rise strictly")
    interval = float(pulses.unit_interval)
    if not interval > 0:
        raise ModelError("the unit interval %r is not positive" % interval)
    shape = np.zeros_like(time)
    for tap, code in zip(TAPS, (pre, main, post)):
        wave = np.asarray(pulses.waves[tap], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ModelError("the %s pulse does not lie on the time grid" % tap)
        shape += code * wave / LONE_ONE

    # Superpose on a uniform grid with the pulses' finest step
    step = float(np.min(np.diff(time)))
    grid = time[0] + step * np.arange(int(np.ceil((time[-1] - time[0] + decided.size * interval) / step)) + 1)
    volts = np.zeros_like(grid)
    for index, symbol in enumerate(decided):
        volts += symbol * np.interp(grid - index * interval, time, shape, left=0.0, right=0.0)
    return grid, volts
