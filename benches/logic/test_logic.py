"""cocotb cases of the logic: bring-up, training on the link model and the failing channels.

Run through ``python3 -m tunvik.bench logic`` (all cases, under signoff) or
``python3 -m tunvik.logic_bench CASE ...`` (some cases, into build/logic).
"""

import copy
import functools
import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from tunvik import model, onset
from tunvik.logic_bench import code_error, detectors, prbs7_breaks, trim_residual
from tunvik.logic_bench import WORD_LATENCY, gray_decode, logic_words, sequence_words, word_errors

# Sequencer states
STATES = ("RESET", "BIAS_WAIT", "DCC_TRIM", "DCC_LOCK", "IQ_TRIM", "FFE_TRAIN", "DATA", "FAIL")
DCC_TRIM, DCC_LOCK, IQ_TRIM, FFE_TRAIN, DATA, FAIL = 2, 3, 4, 5, 6, 7
FLAGS = ("bias_timeout", "dcc_timeout", "iq_timeout", "ffe_timeout", "bc_stuck")

# Fields of tb_logic's probe, least significant first
PROBE = (
    ("word", 32), ("pre", 5), ("main", 8), ("post", 6), ("null", 6), ("state", 3),
    ("bias_timeout", 1), ("dcc_timeout", 1), ("iq_timeout", 1), ("ffe_timeout", 1), ("bc_stuck", 1),
    ("dcc_i", 6), ("dcc_q", 6), ("iq_i", 5), ("iq_q", 5), ("trim_i", 5), ("trim_q", 5), ("trim_iq", 5),
    ("short_i", 1), ("short_q", 1), ("short_iq", 1), ("bias_enable", 1), ("sclk_count", 8), ("word_lsb", 32),
)

OUTPUTS = (
    "reg_rdata", "ser_msb", "ser_lsb", "code_pre", "code_main", "code_post", "code_null", "dcc_i_code", "dcc_q_code",
    "iq_code_i", "iq_code_q", "trim_i", "trim_q", "trim_iq", "short_i", "short_q", "short_iq", "sclk", "state",
    "bias_timeout", "dcc_timeout", "iq_timeout", "ffe_timeout", "bc_stuck", "bias_enable",
)

# Register addresses
REGISTERS = {
    "step_shift": 0x02,
    "settle_cycles": 0x03,
    "ffe_timeout_blocks": 0x0A,
    "first_block_limit": 0x0B,
    "bc_latency": 0x0E,
    "start_pre": 0x15,
    "start_main": 0x16,
    "start_post": 0x17,
    "flags": 0x41,
    "update_count": 0x4D,
    "control": 0x00,
    "prbs_errors": 0x55,
    "prbs_lock": 0x56,
}

# Bits of the flags register
FLAG_BITS = ("bias_timeout", "dcc_timeout", "iq_timeout", "ffe_timeout", "bc_stuck", "liveness_failed", "bias_enable")

# Start accumulators in 1/256 units
START_SCALE = 256

BLOCK_CYCLES = 32
RESET_SYNC_CYCLES = 4
BRING_UP_CYCLES = 40000
DETECTOR_SEED = 7

# Time-out of the failing-channel cases, in blocks; the default is 4096
SHORT_TIMEOUT_BLOCKS = 512

# Bits at the start of FFE_TRAIN checked against PRBS7
PATTERN_BITS = 1024

# Blocks that FAIL must hold the codes for
HOLD_BLOCKS = 8

# Updates checked word by word against the onset loop's arithmetic; the exit cannot come sooner
CHECKED_UPDATES = 64
DEFAULT_SHIFT = 3

# Training for the model and lane benches: cycles of DATA whose words the lane sends
RECORDED_CYCLES = 48

# Null band that the exit requires
NULL_LOW, NULL_HIGH = 2, 10


def unpack(value):
    fields = {}
    for name, width in PROBE:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def codes_of(fields):
    return fields["pre"], fields["main"], fields["post"], fields["null"]


def flags_of(fields):
    return [name for name in FLAGS if fields[name]]


class Bench:
    """One case: drives the top every clk cycle and keeps what the checks need."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.misses = []
        self.data = {}
        self.cycle = 0
        self.fields = None
        self.detectors = detectors(DETECTOR_SEED)
        self.transitions = []
        self.check_codes = False
        self.violations = 0

        # Link and back channel
        self.link = None
        self.link_start = None
        self.words = []
        self.words_codes = None
        self.pattern = []
        self.queue = []
        self.taken = []
        self.drop = None
        self.dropped = []
        self.freeze_at = None
        self.frozen_block = None

        # Training trace, one point a block
        self.trace = {"block": [], "pre": [], "main": [], "post": [], "null": [],
                      "error_block": [], "mean_error": []}

        # Update timing against the onset loop
        self.mirror = None
        self.expected = None
        self.updates_checked = 0
        self.updates_matched = 0
        self.held_codes = None

        # Code changes in FFE_TRAIN, for the codes that DATA starts at
        self.train_changes = []

        # Last value driven on each input
        self.driven = {}
        self.writes = []

        # Called with each cycle's fields before the inputs are driven
        self.hook = None

    def miss(self, text):
        self.misses.append(text)
        cocotb.log.error("%s: %s", self.name, text)

    def unknown_outputs(self):
        """Names of the top's outputs that hold X or Z now."""
        return {name for name in OUTPUTS if not getattr(self.dut.dut, name).value.is_resolvable}

    def drive(self, name, value):
        if self.driven.get(name) != value:
            getattr(self.dut, name).value = value
            self.driven[name] = value

    @property
    def block(self):
        if self.link_start is None:
            return None
        return (self.cycle - self.link_start) // BLOCK_CYCLES

    # Reset and registers
    async def reset(self, cycles=8):
        for name in ("rst_n", "reg_write", "bc_valid", "compare_i", "compare_q", "compare_iq"):
            self.drive(name, 0)
        for name in ("data_in", "reg_addr", "reg_wdata", "bc_r_pre", "bc_r_main", "bc_r_post", "bc_mean_error",
                     "bc_level", "bc_sequence"):
            self.drive(name, 0)
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
        self.drive("rst_n", 1)
        self.check_codes = True

        # The top holds its reset for two more cycles
        for _ in range(RESET_SYNC_CYCLES):
            await self.step()

    async def read(self, register):
        self.drive("reg_addr", REGISTERS[register])
        await self.step()
        await self.step()
        return int(self.dut.reg_rdata.value)

    async def configure(self, settings):
        """Write registers, then read each one back."""
        for register, value in settings.items():
            self.writes.append((REGISTERS[register], value))
        while self.writes:
            await self.step()
        await self.step()
        for register, value in settings.items():
            seen = await self.read(register)
            if seen != value:
                self.miss("register %s (0x%02x) reads %d after writing %d"
                          % (register, REGISTERS[register], seen, value))

    # One clk cycle
    async def step(self):
        await FallingEdge(self.dut.clk)
        self.cycle += 1
        value = self.dut.probe.value
        try:
            fields = unpack(int(value))
        except ValueError:
            raise AssertionError("cycle %d: outputs hold X or Z (%s)" % (self.cycle, value))
        previous = self.fields
        self.fields = fields
        if previous is not None and previous["state"] != fields["state"]:
            self.transitions.append((self.cycle, previous["state"], fields["state"], dict(fields)))
        if fields["state"] == FFE_TRAIN and (not self.train_changes or self.train_changes[-1] != codes_of(fields)):
            self.train_changes.append(codes_of(fields))
        if self.expected is not None:
            self.check_update(fields)
        if self.hook is not None:
            self.hook(fields)

        # Detector models
        for key, code, short, trim in (("i", "dcc_i", "short_i", "trim_i"), ("q", "dcc_q", "short_q", "trim_q"),
                                       ("iq", "iq_q", "short_iq", "trim_iq")):
            detector = self.detectors[key]
            detector.trim = fields[trim]
            self.drive("compare_" + key, int(detector.advance(fields[code], fields[short])))

        # Code legality on every cycle
        if self.check_codes:
            pre, main, post, null = codes_of(fields)
            if pre + main + post + null != 128 or null > 48:
                self.violations += 1
                if self.violations <= 4:
                    self.miss("cycle %d (%s, block %s): codes pre/main/post/null %d/%d/%d/%d add up to %d"
                              % (self.cycle, STATES[fields["state"]], self.block, pre, main, post, null,
                                 pre + main + post + null))

        # Payload to the link, handed over at each code change and at each due message
        if self.link is not None:
            if self.link_start is None and fields["state"] == FFE_TRAIN:
                self.link_start = self.cycle
            if self.link_start is not None:
                codes = (fields["pre"], fields["main"], fields["post"])
                if self.words and codes != self.words_codes:
                    self.send()
                self.words.append(fields["word"])
                self.words_codes = codes
                if self.link.sent + 32 * len(self.words) >= self.link.next_due():
                    self.send()
                if (self.cycle - self.link_start) % BLOCK_CYCLES == BLOCK_CYCLES - 1:
                    self.record(codes)

        # Register bus
        if self.writes:
            address, data = self.writes.pop(0)
            self.drive("reg_addr", address)
            self.drive("reg_wdata", data)
            self.drive("reg_write", 1)
        else:
            self.drive("reg_write", 0)

        # Back channel, with the messages that it loses left out
        message = self.queue.pop(0) if self.queue else None
        if message is not None and self.drop is not None and self.drop(self, message):
            self.dropped.append((self.block, message))
            message = None
        if message is not None:
            self.present(message)
        else:
            self.drive("bc_valid", 0)
        return fields

    def send(self):
        words = np.array(self.words, dtype="<u4")
        bits = np.unpackbits(words.view(np.uint8), bitorder="little")
        if self.link.sent < PATTERN_BITS:
            self.pattern.extend(bits[:PATTERN_BITS - self.link.sent].tolist())
        self.queue.extend(self.link.send(bits, self.words_codes))
        self.words = []

    def check_pattern(self):
        """The far end's first bits follow PRBS7 in the order sent (R14)."""
        bits = np.array(self.pattern, dtype=np.uint8)
        if bits.size < PATTERN_BITS:
            self.miss("only %d bits reached the far end" % bits.size)
            return
        wrong = prbs7_breaks(bits)
        if wrong.size:
            self.miss("the bits sent break PRBS7 at %d of %d places, first at bit %d of FFE_TRAIN"
                      % (wrong.size, bits.size - 7, wrong[0] + 7))

    def record(self, codes):
        for name, value in zip(("pre", "main", "post", "null"), codes + (128 - sum(codes),)):
            self.trace[name].append(value)
        self.trace["block"].append(self.block)

    def present(self, message):
        self.drive("bc_r_pre", message.r_pre & 0xFFFF)
        self.drive("bc_r_main", message.r_main & 0xFFFF)
        self.drive("bc_r_post", message.r_post & 0xFFFF)
        self.drive("bc_mean_error", message.mean_error)
        self.drive("bc_level", message.level)
        self.drive("bc_sequence", message.sequence)
        self.drive("bc_valid", 1)
        self.expect_update(message)
        self.taken.append((self.block, message))
        self.trace["error_block"].append(self.block)
        self.trace["mean_error"].append(message.mean_error / 256)
        if self.freeze_at is not None and self.frozen_block is None and self.freeze_at(self):
            self.link.freeze(self.freeze_mode)
            self.frozen_block = self.block

    def present_only(self, message):
        """Drive a message for the next cycle with none of the link's bookkeeping."""
        self.drive("bc_r_pre", message.r_pre & 0xFFFF)
        self.drive("bc_r_main", message.r_main & 0xFFFF)
        self.drive("bc_r_post", message.r_post & 0xFFFF)
        self.drive("bc_mean_error", message.mean_error)
        self.drive("bc_level", message.level)
        self.drive("bc_sequence", message.sequence)
        self.drive("bc_valid", 1)

    def expect_update(self, message):
        """The codes that the words after this message must carry, from the onset loop's arithmetic.

        This bench presents each message in the cycle of word 0 of a block (model.FAR_END_LATENCY).
        The onset rows assume that words 0 to UPDATE_WORDS - 1 still go out with the codes before
        the update and word UPDATE_WORDS with the new ones. The scale step comes later, so the
        expectation leaves it out.
        """
        if self.mirror is None or self.fields["state"] != FFE_TRAIN or self.mirror.updates >= CHECKED_UPDATES:
            return
        unscaled = copy.deepcopy(self.mirror)
        unscaled.scale = False
        if not unscaled.take(message):
            return
        self.mirror.take(message)
        self.held_codes = codes_of(self.fields)
        self.expected = (self.cycle + onset.UPDATE_WORDS, tuple(unscaled.codes()), message)

    def check_update(self, fields):
        cycle, expected, message = self.expected
        if self.cycle < cycle:
            if codes_of(fields) != self.held_codes:
                self.held_codes = None
            return
        self.expected = None
        self.updates_checked += 1
        if codes_of(fields) == expected and self.held_codes is not None:
            self.updates_matched += 1
        elif self.updates_checked - self.updates_matched <= 4:
            if self.held_codes is None:
                seen = "the codes changed before word %d" % onset.UPDATE_WORDS
            else:
                seen = "word %d carries codes %s" % (onset.UPDATE_WORDS, codes_of(fields))
            self.miss("update %d (r %d/%d/%d): %s, the onset loop's arithmetic gives %s from word %d"
                      % (self.mirror.updates, message.r_pre, message.r_main, message.r_post, seen, expected,
                         onset.UPDATE_WORDS))

    async def run(self, until, cycles):
        """Step until ``until(fields)`` or for ``cycles`` cycles; True when the condition came."""
        for _ in range(cycles):
            fields = await self.step()
            if until(fields):
                return True
        return False

    # Checks
    async def bring_up(self):
        reached = await self.run(lambda fields: fields["state"] >= FFE_TRAIN, BRING_UP_CYCLES)
        if not reached:
            self.miss("no FFE_TRAIN within %d cycles, state %s, flags %s"
                      % (BRING_UP_CYCLES, STATES[self.fields["state"]], flags_of(self.fields)))
        elif self.fields["state"] != FFE_TRAIN:
            self.miss("bring-up ended in %s with flags %s" % (STATES[self.fields["state"]], flags_of(self.fields)))
        return reached and self.fields["state"] == FFE_TRAIN

    def check_duty_loop(self):
        """Final DCC and I/Q codes against the detector models' right codes."""
        leaving = {old: fields for _, old, _, fields in self.transitions}
        for state in (DCC_TRIM, DCC_LOCK, IQ_TRIM):
            if state not in leaving:
                self.miss("the sequencer never left %s" % STATES[state])
                return
        fields = leaving[DCC_TRIM]
        for key in ("i", "q", "iq"):
            residual = trim_residual(self.detectors[key], fields["trim_" + key])
            if residual > 1.0:
                self.miss("comparator %s trimmed to %d leaves %.2f trim steps of offset"
                          % (key, fields["trim_" + key], residual))
        for state, checks in ((DCC_LOCK, (("i", "dcc_i"), ("q", "dcc_q"))), (IQ_TRIM, (("iq", "iq_q"),))):
            fields = leaving[state]
            for key, code in checks:
                error = code_error(self.detectors[key], fields[code])
                if error > 1.0:
                    self.miss("leaving %s, %s code %d lies %.2f steps from the right code %.2f"
                              % (STATES[state], key, fields[code], error, self.detectors[key].right))
            if state == IQ_TRIM and fields["iq_i"] != 31 - fields["iq_q"]:
                self.miss("iq_code_i %d is not 31 - iq_code_q (%d)" % (fields["iq_i"], fields["iq_q"]))
        self.data["duty_loop"] = {key: {"right": self.detectors[key].right, "offset_mv": self.detectors[key].offset}
                                  for key in self.detectors}
        self.data["duty_codes"] = {"dcc_i": leaving[DCC_LOCK]["dcc_i"], "dcc_q": leaving[DCC_LOCK]["dcc_q"],
                                   "iq_q": leaving[IQ_TRIM]["iq_q"],
                                   "trims": [leaving[DCC_TRIM]["trim_" + key] for key in ("i", "q", "iq")]}

    async def expect_fail(self, flag, blocks):
        """FAIL with ``flag`` within ``blocks`` block times, then the codes held."""
        ended = await self.run(lambda fields: fields["state"] in (DATA, FAIL), blocks * BLOCK_CYCLES)
        fields = self.fields
        self.data["end"] = {"state": STATES[fields["state"]], "flags": flags_of(fields), "block": self.block,
                            "codes": codes_of(fields), "messages": len(self.taken)}
        if not ended:
            self.miss("still in %s after %d block times (codes %s, %d messages taken)"
                      % (STATES[fields["state"]], blocks, codes_of(fields), len(self.taken)))
            return False
        if fields["state"] != FAIL:
            self.miss("went to %s at block %s instead of FAIL (codes %s)" % (STATES[fields["state"]], self.block,
                                                                          codes_of(fields)))
            return False
        if flags_of(fields) != [flag]:
            self.miss("FAIL at block %s with flags %s, expected %s" % (self.block, flags_of(fields), flag))
            return False

        # Codes held while messages keep coming
        held = codes_of(fields)
        for _ in range(HOLD_BLOCKS * BLOCK_CYCLES):
            fields = await self.step()
            if codes_of(fields) != held or fields["state"] != FAIL or flags_of(fields) != [flag]:
                self.miss("FAIL did not hold: cycle %d, state %s, flags %s, codes %s against %s"
                          % (self.cycle, STATES[fields["state"]], flags_of(fields), codes_of(fields), held))
                return False
        return True

    def report(self, finished=True):
        folder = Path(os.environ.get("LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        result = {"case": self.name, "finished": finished, "passed": not self.misses, "misses": self.misses,
                  "cycles": self.cycle, "violations": self.violations}
        result.update(self.data)
        (folder / ("%s.json" % self.name)).write_text(json.dumps(result, indent=1))


def case(body):
    """A cocotb test that writes its result file whatever happens.

    A failed check is a miss of the design. Any other exception is the bench's own fault, so the
    result says the case did not finish and the runner refuses to count it.
    """

    @functools.wraps(body)
    async def run(dut):
        bench = Bench(dut, body.__name__)
        try:
            await body(bench)
        except AssertionError as error:
            bench.miss("stopped at cycle %d: %s" % (bench.cycle, error))
        except Exception as error:
            bench.miss("bench error at cycle %d: %s: %s" % (bench.cycle, type(error).__name__, error))
            bench.report(finished=False)
            raise
        bench.report()
        assert not bench.misses, "; ".join(bench.misses)

    return cocotb.test()(run)


# Cases
@case
async def reset(bench):
    dut = bench.dut
    unknown = set()

    await bench.reset(cycles=4)
    bench.drive("rst_n", 0)
    for _ in range(4):
        await FallingEdge(dut.clk)
        unknown |= bench.unknown_outputs()
    bench.drive("rst_n", 1)
    for _ in range(8):
        await FallingEdge(dut.clk)
        unknown |= bench.unknown_outputs()
    bench.data["unknown_outputs"] = len(unknown)
    bench.data["unknown_names"] = sorted(unknown)
    if unknown:
        bench.miss("outputs with X or Z in or after reset: %s" % ", ".join(sorted(unknown)))


def last_message(bench):
    if not bench.taken:
        return "no message taken"
    message = bench.taken[-1][1]
    return ("last message r_pre/r_main/r_post %d/%d/%d, mean_error %d, level %d"
            % (message.r_pre, message.r_main, message.r_post, message.mean_error, message.level))


async def nominal(bench, delay):
    """Bring-up and training on the nominal channel with the default limits."""
    bench.data["trace"] = bench.trace
    await bench.reset()
    await bench.configure({"bc_latency": delay})
    for register, default in (("first_block_limit", 12), ("ffe_timeout_blocks", 4096)):
        value = await bench.read(register)
        if value != default:
            bench.miss("%s reads %d, not its default %d" % (register, value, default))
    await train(bench, model.Response.nominal(), delay)


def check_data_entry(bench, fields):
    """DATA's first codes: null in 2 to 10, and the codes judged before the liveness step (post + 4)."""
    codes = codes_of(fields)
    changes = bench.train_changes
    stepped = len(changes) >= 2 and changes[-1][2] > changes[-2][2]
    judged = changes[-2] if stepped else changes[-1]
    bench.data["data_codes"] = list(codes)
    bench.data["judged_codes"] = list(judged)
    if not NULL_LOW <= codes[3] <= NULL_HIGH:
        bench.miss("DATA began with null %d, outside %d to %d (codes %s)" % (codes[3], NULL_LOW, NULL_HIGH, codes))
    if not stepped:
        bench.miss("no post step seen before DATA (last codes of FFE_TRAIN %s)" % (changes[-2:],))
    if codes != judged:
        bench.miss("DATA began with codes %s, not the %s judged before the liveness step" % (codes, judged))


async def train(bench, response, delay):
    """Bring-up and training on ``response``, up to 16 blocks of DATA."""
    bench.link = model.Link(response, delay_blocks=delay)
    bench.mirror = onset.FfeLoop(shift=DEFAULT_SHIFT)
    if not await bench.bring_up():
        return
    bench.check_duty_loop()

    # Training
    limit = 4096 + 64
    ended = await bench.run(lambda fields: fields["state"] in (DATA, FAIL), limit * BLOCK_CYCLES)
    bench.check_pattern()
    bench.data["update_timing"] = {"checked": bench.updates_checked, "matched": bench.updates_matched}
    if bench.updates_checked < CHECKED_UPDATES:
        bench.miss("only %d updates were checked against the onset loop's arithmetic" % bench.updates_checked)
    fields = bench.fields
    bench.data["training"] = {"blocks": bench.block, "messages": len(bench.taken), "state": STATES[fields["state"]],
                              "flags": flags_of(fields), "codes": codes_of(fields)}
    if not ended or fields["state"] != DATA:
        bench.miss("training ended in %s at block %s with flags %s, codes %s"
                   % (STATES[fields["state"]], bench.block, flags_of(fields), codes_of(fields)))
        return
    bench.trace["data_block"] = bench.block
    entry = "DATA at block %d (cycle %d) with codes %s, %s" % (bench.block, bench.cycle, codes_of(fields),
                                                               last_message(bench))
    bench.data["data_entry"] = entry
    if flags_of(fields):
        bench.miss("%s and flags %s" % (entry, flags_of(fields)))
    check_data_entry(bench, fields)

    # Tracking in DATA
    await bench.run(lambda fields: fields["state"] != DATA or flags_of(fields), 16 * BLOCK_CYCLES)
    fields = bench.fields
    if fields["state"] != DATA or flags_of(fields):
        bench.miss("left DATA at block %s: %s, flags %s" % (bench.block, STATES[fields["state"]], flags_of(fields)))
    pre, main, post, null = codes_of(fields)
    bench.data["final_codes"] = [pre, main, post, null]
    if not (post < 48 and pre < min(16, 48 - post) and main > 80 and null > 0):
        bench.miss("codes pre/main/post/null %d/%d/%d/%d sit on a clamp at block %d (cycle %d), 16 blocks into "
                   "DATA, %s; %s" % (pre, main, post, null, bench.block, bench.cycle, last_message(bench), entry))


@case
async def nominal_d0(bench):
    await nominal(bench, 0)


@case
async def nominal_d1(bench):
    await nominal(bench, 1)


@case
async def nominal_d4(bench):
    """Default first-block limit of 12 block times (R3); the trace checks of R12 and R1."""
    delay = 4
    await nominal(bench, delay)
    trace = bench.trace
    blocks = trace["block"]
    if not blocks:
        return
    # The liveness step raises post by 4 for the D + 2 blocks before DATA on purpose, and with
    # null at 4 or under it reaches the sum clamp, which is not the training's doing (R12 is).
    step = range(trace["data_block"] - (delay + 2), trace["data_block"]) if trace.get("data_block") else range(0)
    late_zero = [block for block, null in zip(blocks, trace["null"]) if block >= 64 and null == 0 and block not in step]
    if late_zero:
        bench.miss("sum clamp active (null 0) at %d blocks after block 64 outside the liveness step, first at block %d"
                   % (len(late_zero), late_zero[0]))
    bench.data["liveness_step_null"] = min([null for block, null in zip(blocks, trace["null"]) if block in step],
                                           default=None)
    rise = [block for block, post in zip(blocks, trace["post"]) if post > 0]
    bench.data["post_rise_block"] = rise[0] if rise else None
    if not rise or rise[0] > 50:
        bench.miss("post still 0 at block 50 (first rise at %s)" % (rise[0] if rise else "never"))


@case
async def known_answer(bench):
    """One message with r_pre > 0 lowers pre, one with r_post > 0 lowers post (R1)."""
    await bench.reset()
    await bench.configure({"start_pre": 6 * START_SCALE, "start_main": 100 * START_SCALE,
                           "start_post": 14 * START_SCALE, "step_shift": 2})
    if not await bench.bring_up():
        return
    await bench.run(lambda fields: False, 2 * BLOCK_CYCLES)
    start = codes_of(bench.fields)
    if start != (6, 100, 14, 8):
        bench.miss("FFE_TRAIN started at codes %s, not 6/100/14/8" % (start,))
        return

    # Two units down on pre, then on post: (2048 << 4) >> 2 = 2 units
    for index, (message, expected) in enumerate((
            (model.Message(r_pre=2048, r_main=0, r_post=0, mean_error=4096, level=40, sequence=1), (4, 100, 14, 10)),
            (model.Message(r_pre=0, r_main=0, r_post=2048, mean_error=4096, level=40, sequence=2), (4, 100, 12, 12)))):
        bench.queue.append(message)
        await bench.run(lambda fields: False, BLOCK_CYCLES)
        seen = codes_of(bench.fields)
        if seen != expected:
            bench.miss("message %d (r_pre %d, r_post %d) from %s gave codes %s, expected %s"
                       % (index + 1, message.r_pre, message.r_post, start, seen, expected))
        start = seen


@case
async def directed_start(bench):
    """Training from accumulators (9.9, 89.9, 27.9), codes 10/90/28 and null 0 (R2)."""
    await bench.reset()
    await bench.configure({"start_pre": round(9.9 * START_SCALE), "start_main": round(89.9 * START_SCALE),
                           "start_post": round(27.9 * START_SCALE)})
    bench.link = model.Link(model.Response.nominal(), delay_blocks=1)
    if not await bench.bring_up():
        return
    start = codes_of(bench.fields)
    if start != (10, 90, 28, 0):
        bench.miss("FFE_TRAIN started at codes %s, not 10/90/28/0" % (start,))
    await bench.run(lambda fields: fields["state"] in (DATA, FAIL), 600 * BLOCK_CYCLES)
    bench.data["end"] = {"state": STATES[bench.fields["state"]], "block": bench.block,
                         "codes": codes_of(bench.fields), "flags": flags_of(bench.fields)}


async def failing(bench, response, flag, blocks, delay=1, timeout=None, freeze=None, when=None):
    await bench.reset()
    settings = {"bc_latency": delay}
    if timeout is not None:
        settings["ffe_timeout_blocks"] = timeout
    await bench.configure(settings)
    bench.link = model.Link(response, delay_blocks=delay)
    bench.freeze_mode = freeze
    bench.freeze_at = when
    if not await bench.bring_up():
        return False
    flagged = await bench.expect_fail(flag, blocks)
    status = await bench.read("flags")
    bench.data["status_flags"] = [name for index, name in enumerate(FLAG_BITS) if status >> index & 1]
    if freeze is not None:
        bench.data["frozen_block"] = bench.frozen_block
        if bench.frozen_block is None:
            bench.miss("the back channel was never frozen")
            flagged = False
    bench.data["flagged"] = flagged
    return flagged


@case
async def beyond_reach(bench):
    """Time-out shortened to 512 blocks."""
    await failing(bench, model.Response.beyond_reach(), "ffe_timeout", SHORT_TIMEOUT_BLOCKS + 64,
                  timeout=SHORT_TIMEOUT_BLOCKS)
    bench.data.setdefault("flagged", False)


@case
async def stuck_zero(bench):
    await failing(bench, model.Response.nominal(), "bc_stuck", 200, freeze="zero",
                  when=lambda bench: bench.block >= 40)
    bench.data.setdefault("flagged", False)


@case
async def stuck_mid(bench):
    await failing(bench, model.Response.nominal(), "bc_stuck", 200, freeze="mid",
                  when=lambda bench: bench.block >= 40)
    bench.data.setdefault("flagged", False)


def late_training(bench):
    """After 64 messages, the first whose error would pass the exit."""
    if len(bench.taken) < 64:
        return False
    message = bench.taken[-1][1]
    return message.mean_error <= 2048 and 4 * message.mean_error < 256 * message.level


@case
async def frozen_payload(bench):
    """Payload frozen behind a live sequence number (R21)."""
    await failing(bench, model.Response.nominal(), "bc_stuck", 1200, freeze="payload", when=late_training)


@case
async def open_channel(bench):
    """No signal at the far end, time-out shortened to 512 blocks (R13)."""
    await failing(bench, model.Response.flat(math.inf), "ffe_timeout", SHORT_TIMEOUT_BLOCKS + 64,
                  timeout=SHORT_TIMEOUT_BLOCKS)


@case
async def flat_channel(bench):
    """A flat 40 dB channel, time-out shortened to 512 blocks (R13)."""
    await failing(bench, model.Response.flat(40.0), "ffe_timeout", SHORT_TIMEOUT_BLOCKS + 64,
                  timeout=SHORT_TIMEOUT_BLOCKS)


def sequence_gap(first, count):
    """Drop ``count`` messages in a row from the ``first`` that the back channel delivers."""
    def drop(bench, message):
        index = len(bench.taken) + len(bench.dropped)
        return first <= index < first + count
    return drop


async def training_with_losses(bench, runs):
    """Nominal training at D = 1 while the back channel loses ``runs`` of messages, (first, count) each."""
    drops = [sequence_gap(first, count) for first, count in runs]
    bench.drop = lambda bench, message: any(drop(bench, message) for drop in drops)
    bench.data["trace"] = bench.trace
    await bench.reset()
    await bench.configure({"bc_latency": 1})
    await train(bench, model.Response.nominal(), 1)
    lost = len(bench.dropped)
    bench.data["lost"] = lost
    if lost != sum(count for _, count in runs):
        bench.miss("the back channel lost %d messages, not %d" % (lost, sum(count for _, count in runs)))


# Repeats sent after a newer message, counted back from it
REPEAT_AGES = (1, 4)

# Messages taken before the first repeat, and cycles from a block's message to a repeat
REPEAT_AFTER = 24
REPEAT_SPACING = 16
REPEAT_OFFSET = 16


@case
async def repeat_old(bench):
    """A repeat one message old and one four old, each after a newer message, change nothing (R29)."""
    bench.data["trace"] = bench.trace
    await bench.reset()
    await bench.configure({"bc_latency": 1})
    bench.link = model.Link(model.Response.nominal(), delay_blocks=1)
    bench.mirror = onset.FfeLoop(shift=DEFAULT_SHIFT)
    if not await bench.bring_up():
        return

    repeats = []
    for age in REPEAT_AGES:
        wanted = REPEAT_AFTER + (REPEAT_SPACING if repeats else 0)
        if not await bench.run(lambda fields: len(bench.taken) >= wanted, 2 * wanted * BLOCK_CYCLES):
            bench.miss("only %d messages came before the repeat %d old" % (len(bench.taken), age))
            return
        newest = bench.taken[-1][1]
        repeat = bench.taken[-1 - age][1]

        # Between two of the link's messages, once the newest one's update is over
        await bench.run(lambda fields: False, REPEAT_OFFSET)
        before = await bench.read("update_count")
        codes = codes_of(bench.fields)
        if bench.queue:
            bench.miss("a message of the link was due where the repeat %d old goes" % age)
            return
        bench.present_only(repeat)
        moved = []
        for _ in range(BLOCK_CYCLES - REPEAT_OFFSET - 8):
            fields = await bench.step()
            if bench.taken[-1][1] is not newest:
                break
            if codes_of(fields) != codes:
                moved.append((bench.cycle, codes_of(fields)))
        after = await bench.read("update_count")
        repeats.append({"age": age, "sequence": repeat.sequence, "newest": newest.sequence, "block": bench.block,
                        "updates_before": before, "updates_after": after, "codes": list(codes)})
        if after != before:
            bench.miss("the repeat %d old (sequence %d after %d) moved UPDATE_COUNT from %d to %d"
                       % (age, repeat.sequence, newest.sequence, before, after))
        if moved:
            bench.miss("the codes moved from %s after the repeat %d old, first to %s at cycle %d"
                       % (codes, age, moved[0][1], moved[0][0]))
        if bench.taken[-1][1] is not newest:
            bench.miss("a message of the link came before the repeat %d old was judged" % age)
    bench.data["repeats"] = repeats

    # Training goes on to DATA
    limit = 4096 + 64
    await bench.run(lambda fields: fields["state"] in (DATA, FAIL), limit * BLOCK_CYCLES)
    bench.data["update_timing"] = {"checked": bench.updates_checked, "matched": bench.updates_matched}
    if bench.updates_checked < CHECKED_UPDATES:
        bench.miss("only %d updates were checked against the onset loop's arithmetic" % bench.updates_checked)
    fields = bench.fields
    bench.data["training"] = {"blocks": bench.block, "messages": len(bench.taken), "state": STATES[fields["state"]],
                              "flags": flags_of(fields), "codes": codes_of(fields)}
    if fields["state"] != DATA or flags_of(fields):
        bench.miss("training ended in %s at block %s with flags %s" % (STATES[fields["state"]], bench.block,
                                                                     flags_of(fields)))
        return
    check_data_entry(bench, fields)


@case
async def lost_messages(bench):
    """7 messages lost in a row and later 10, bridged by the sequence window (R32)."""
    await training_with_losses(bench, ((20, 7), (40, 10)))


@case
async def lost_eleven(bench):
    """11 messages lost in a row end in FAIL with bc_stuck, the codes held."""
    await bench.reset()
    await bench.configure({"bc_latency": 1})
    bench.link = model.Link(model.Response.nominal(), delay_blocks=1)
    bench.drop = sequence_gap(20, 11)
    if not await bench.bring_up():
        bench.data["flagged"] = False
        return
    flagged = await bench.expect_fail("bc_stuck", 200)
    bench.data["lost"] = len(bench.dropped)
    bench.data["taken_before_loss"] = 20
    status = await bench.read("flags")
    bench.data["status_flags"] = [name for index, name in enumerate(FLAG_BITS) if status >> index & 1]
    if flagged and len(bench.dropped) < 11:
        bench.miss("FAIL came after only %d lost messages" % len(bench.dropped))
        flagged = False
    if flagged and "liveness_failed" in bench.data["status_flags"]:
        bench.miss("FAIL came from the liveness check, not the watchdog")
        flagged = False
    bench.data["flagged"] = flagged


@case
async def corner_training(bench):
    """Training on one corner's model for the model and lane benches, which run it alone.

    The response comes from LOGIC_RESPONSE and the back channel's latency from LOGIC_DELAY. After
    16 blocks of DATA the case records the payload words that the lane's flops then send.
    """
    response = model.Response.load(os.environ["LOGIC_RESPONSE"])
    delay = int(os.environ["LOGIC_DELAY"])
    bench.data["trace"] = bench.trace
    await bench.reset()
    await bench.configure({"bc_latency": delay})
    await train(bench, response, delay)
    if bench.misses:
        return

    words = []
    for _ in range(RECORDED_CYCLES):
        fields = await bench.step()
        words.append(fields["word"])
    bench.data["words"] = words
    bench.data["final_codes"] = list(codes_of(bench.fields))
    bench.data["training"]["data_block"] = bench.trace.get("data_block")


# PAM4 cases
CONTROL_DEFAULT = 0x000F
PAM4_BIT = 1 << 6
CHECK_LONG_BIT = 1 << 5
PAYLOAD_SHIFT = 3

# Payload select to pattern, None for data_in
PAYLOADS = {0: None, 1: "prbs7", 2: "prbs31", 3: "prbs7"}

PAM4_CYCLES = 4096
PAM4_SEED = 11

# Cycles of each payload in pam4_prbs_word, and the gaps between the writes of pam4_mode_switch, odd and even
SEGMENT_CYCLES = 512
SWITCH_GAPS = (97, 130, 61, 200)

# Cycles from building a word to the probe that holds its upper half, where the bench can loop it back
LOOPBACK_CYCLES = WORD_LATENCY + 1


class Recorder:
    """Each cycle's stream words and state, CONTROL as the logic holds it, and what the bench put on data_in.

    A write driven in one cycle is taken at the next clk edge, so CONTROL changes from the next cycle on.
    """

    def __init__(self, bench, payload=None):
        self.bench = bench
        self.payload = payload
        self.control = CONTROL_DEFAULT
        self.pending = None
        self.first = None
        self.msb = []
        self.lsb = []
        self.states = []
        self.controls = []
        self.sent = []
        bench.hook = self.take

    def take(self, fields):
        bench = self.bench
        if self.first is None:
            self.first = bench.cycle
        if self.pending is not None:
            self.control = self.pending
            self.pending = None
        self.msb.append(fields["word"])
        self.lsb.append(fields["word_lsb"])
        self.states.append(fields["state"])
        self.controls.append(self.control)
        if bench.writes and bench.writes[0][0] == REGISTERS["control"]:
            self.pending = bench.writes[0][1]
        value = self.payload(self, bench.cycle) if self.payload is not None else 0
        bench.drive("data_in", value)
        self.sent.append(value)

    def pam4(self, cycle):
        index = cycle - self.first
        return self.states[index] == DATA and bool(self.controls[index] & PAM4_BIT)

    def word(self, cycle):
        """The MSB and LSB stream words of the logic's word of ``cycle``, or None before they are out."""
        index = cycle - self.first + WORD_LATENCY
        if index < 0 or index + 1 >= len(self.msb):
            return None
        pair = [logic_words(words[index:index + 2])[0] for words in (self.msb, self.lsb)]
        return tuple(pair)

    def rows(self):
        """(cycle, pam4, pattern, msb, lsb, sent) of every cycle whose word is out."""
        msb = logic_words(self.msb)
        lsb = logic_words(self.lsb)
        rows = []
        for index in range(len(msb) - WORD_LATENCY):
            control = self.controls[index]
            rows.append((self.first + index, self.pam4(self.first + index),
                         PAYLOADS[control >> PAYLOAD_SHIFT & 3], msb[index + WORD_LATENCY],
                         lsb[index + WORD_LATENCY], self.sent[index]))
        return rows


def check_sequence(bench, recorder):
    """The words from the opening of the sequence on against the PRBS, each decoded in its cycle's mode.

    Words before the opening must be the zeros of reset, and the comparison stops at the first cycle
    that sends data_in.
    """
    rows = recorder.rows()
    opening = next((index for index, row in enumerate(rows) if row[3] or row[4]), None)
    if opening is None:
        bench.miss("no word left the gearbox in %d cycles" % len(rows))
        return None
    rows = rows[opening:]
    rows = rows[:next((index for index, row in enumerate(rows) if row[2] is None), len(rows))]
    patterns = [row[2] for row in rows]
    widths = [64 if row[1] else 32 for row in rows]
    expected = sequence_words(patterns, widths)

    summary = {"opening_cycle": rows[0][0], "words": len(rows), "nrz_words": widths.count(32),
               "pam4_words": {name: sum(1 for row in rows if row[1] and row[2] == name) for name in ("prbs7", "prbs31")},
               "nrz_errors": 0, "pam4_errors": 0, "nrz_streams_differ": 0, "first_error": None}
    for row, want in zip(rows, expected):
        cycle, pam4, pattern, msb, lsb, _ = row
        if pam4:
            got = gray_decode(msb, lsb)
        else:
            got = msb
            if lsb != msb:
                summary["nrz_streams_differ"] += 1
        if got != want:
            summary["pam4_errors" if pam4 else "nrz_errors"] += 1
            if summary["first_error"] is None:
                summary["first_error"] = {"cycle": cycle, "pam4": pam4, "pattern": pattern, "word": "%x" % got,
                                          "expected": "%x" % want}
    bench.data["sequence"] = summary
    if summary["nrz_errors"] or summary["pam4_errors"] or summary["nrz_streams_differ"]:
        bench.miss("the words break the PRBS sequence: %d NRZ and %d PAM4 words of %d differ, %d NRZ words carry "
                   "different MSB and LSB streams, first %s" % (summary["nrz_errors"], summary["pam4_errors"],
                                                                 len(rows), summary["nrz_streams_differ"],
                                                                 summary["first_error"]))
    return summary


async def reach_data(bench, delay=1):
    """Bring-up and training on the nominal channel; True in DATA, with the link model then stopped.

    The link model is NRZ, and DATA has no watchdog, so the PAM4 cases send no more messages there.
    """
    bench.link = model.Link(model.Response.nominal(), delay_blocks=delay)
    if not await bench.bring_up():
        return False
    ended = await bench.run(lambda fields: fields["state"] in (DATA, FAIL), (4096 + 64) * BLOCK_CYCLES)
    fields = bench.fields
    bench.data["data_entry"] = {"state": STATES[fields["state"]], "block": bench.block, "cycle": bench.cycle,
                                "codes": codes_of(fields), "flags": flags_of(fields)}
    bench.link = None
    if not ended or fields["state"] != DATA:
        bench.miss("training ended in %s at block %s with flags %s, codes %s"
                   % (STATES[fields["state"]], bench.block, flags_of(fields), codes_of(fields)))
        return False
    return True


async def write_control(bench, value):
    bench.writes.append((REGISTERS["control"], value))
    await bench.step()


@case
async def nrz_unchanged(bench):
    """NRZ with PRBS7 through bring-up, training and 4096 cycles of DATA, both streams the PRBS7 stream."""
    recorder = Recorder(bench)
    await bench.reset()
    await bench.configure({"bc_latency": 1})
    if not await reach_data(bench):
        return
    await bench.run(lambda fields: False, PAM4_CYCLES + LOOPBACK_CYCLES + 1)
    summary = check_sequence(bench, recorder)
    if summary is None:
        return
    data_words = sum(1 for row in recorder.rows() if row[0] >= bench.data["data_entry"]["cycle"])
    if summary["pam4_words"]["prbs7"] or summary["pam4_words"]["prbs31"]:
        bench.miss("%s words went out in PAM4 with the mode bit clear" % summary["pam4_words"])
    if data_words < PAM4_CYCLES:
        bench.miss("only %d words of DATA were compared" % data_words)


@case
async def pam4_prbs_word(bench):
    """PAM4 set before bring-up, PRBS7 then PRBS31 in DATA, each word 64 bits of the sequence, looped back."""
    inject = {}

    def loopback(recorder, cycle):
        past = cycle - LOOPBACK_CYCLES
        if past < recorder.first or not recorder.pam4(past) or recorder.word(past) is None:
            return 0
        return gray_decode(*recorder.word(past)) ^ inject.get(cycle, 0)

    recorder = Recorder(bench, loopback)
    await bench.reset()
    control = CONTROL_DEFAULT | PAM4_BIT
    await bench.configure({"bc_latency": 1, "control": control})
    if not await reach_data(bench):
        return

    # Each pattern with the checker on it, one error injected in the upper half of a word
    checker = {}
    for name, payload in (("prbs7", 1), ("prbs31", 2)):
        control = (control & ~(3 << PAYLOAD_SHIFT) & ~CHECK_LONG_BIT) | payload << PAYLOAD_SHIFT
        if name == "prbs31":
            control |= CHECK_LONG_BIT
        await write_control(bench, control)
        await bench.run(lambda fields: False, SEGMENT_CYCLES)
        bench.writes.append((REGISTERS["prbs_errors"], 0))
        await bench.run(lambda fields: False, 4)
        inject[bench.cycle + 2] = 1 << 45
        await bench.run(lambda fields: False, 8)
        checker[name] = {"lock": await bench.read("prbs_lock"), "errors": await bench.read("prbs_errors")}
        if checker[name] != {"lock": 1, "errors": 1}:
            bench.miss("the checker on looped-back PAM4 %s shows lock %d and %d errors for one injected"
                       % (name, checker[name]["lock"], checker[name]["errors"]))
    bench.data["checker"] = checker
    await bench.run(lambda fields: False, LOOPBACK_CYCLES + 1)

    summary = check_sequence(bench, recorder)
    if summary is None:
        return
    for name, count in summary["pam4_words"].items():
        if count < SEGMENT_CYCLES:
            bench.miss("only %d PAM4 words of %s were compared" % (count, name))


@case
async def pam4_gray_decode(bench):
    """4096 seeded random words from data_in in PAM4, decoded from the two streams by the bench."""
    generator = np.random.default_rng(PAM4_SEED)
    words = [int(word) for word in generator.integers(0, 1 << 64, size=1 << 14, dtype=np.uint64)]

    def host(recorder, cycle):
        return words[(cycle - recorder.first) % len(words)]

    recorder = Recorder(bench, host)
    await bench.reset()
    await bench.configure({"bc_latency": 1, "control": CONTROL_DEFAULT | PAM4_BIT})
    if not await reach_data(bench):
        return
    await write_control(bench, (CONTROL_DEFAULT | PAM4_BIT) & ~(3 << PAYLOAD_SHIFT))
    await bench.run(lambda fields: False, PAM4_CYCLES + LOOPBACK_CYCLES + 1)

    rows = [row for row in recorder.rows() if row[1] and row[2] is None][:PAM4_CYCLES]
    if len(rows) < PAM4_CYCLES:
        bench.miss("only %d PAM4 words of data_in went out" % len(rows))
        return
    sent = [row[5] for row in rows]
    decoded = [gray_decode(row[3], row[4]) for row in rows]
    errors = word_errors(sent, decoded)
    bench.data["word_errors"] = errors
    bench.data["words"] = len(rows)
    symbols = np.zeros(4, dtype=int)
    for word in sent:
        for symbol in range(32):
            symbols[word >> 2 * symbol & 3] += 1
    bench.data["symbols_sent"] = {"%d%d" % (pair & 1, pair >> 1): int(count) for pair, count in enumerate(symbols)}
    if errors:
        first = next(index for index in range(len(rows)) if sent[index] != decoded[index])
        bench.miss("%d of %d PAM4 words decode wrong, first at cycle %d: %x sent, %x decoded"
                   % (errors, len(rows), rows[first][0], sent[first], decoded[first]))


@case
async def pam4_reset_fail(bench):
    """Reset from DATA in PAM4, then FAIL with the mode bit set: outputs known, codes held, NRZ out."""
    dut = bench.dut
    unknown = set()

    def split(fields):
        return fields["word"] != fields["word_lsb"]

    await bench.reset()
    await bench.configure({"bc_latency": 1, "control": CONTROL_DEFAULT | PAM4_BIT})
    if not await reach_data(bench):
        return
    seen = 0
    for _ in range(64):
        seen += split(await bench.step())
    if not seen:
        bench.miss("no PAM4 word in 64 cycles of DATA with the mode bit set")

    # Reset in PAM4
    bench.drive("rst_n", 0)
    for _ in range(4):
        await FallingEdge(dut.clk)
        unknown |= bench.unknown_outputs()
    bench.drive("rst_n", 1)
    for _ in range(8):
        await FallingEdge(dut.clk)
        unknown |= bench.unknown_outputs()
    control = await bench.read("control")
    after = [split(await bench.step()) for _ in range(32)]
    bench.data["after_reset"] = {"control": control, "pam4_words": sum(after)}
    if control != CONTROL_DEFAULT or any(after):
        bench.miss("after reset CONTROL reads 0x%04x and %d of 32 cycles carry PAM4" % (control, sum(after)))

    # FAIL with the mode bit set, no back channel at all, from codes away from their reset values
    await bench.configure({"control": CONTROL_DEFAULT | PAM4_BIT, "start_pre": 6 * START_SCALE,
                           "start_main": 100 * START_SCALE, "start_post": 14 * START_SCALE})
    if not await bench.bring_up():
        return
    held = await bench.expect_fail("bc_stuck", 2 * 12 + 4)
    if codes_of(bench.fields) != (6, 100, 14, 8):
        bench.miss("FAIL holds codes %s, not the start 6/100/14/8" % (codes_of(bench.fields),))
    in_fail = []
    for _ in range(HOLD_BLOCKS * BLOCK_CYCLES):
        fields = await bench.step()
        unknown |= bench.unknown_outputs()
        in_fail.append(split(fields))
    bench.data["fail"] = {"held": held, "pam4_words": sum(in_fail)}
    if any(in_fail):
        bench.miss("FAIL sent %d PAM4 cycles with the mode bit set" % sum(in_fail))
    bench.data["unknown_outputs"] = sorted(unknown)
    if unknown:
        bench.miss("outputs with X or Z in reset or FAIL with PAM4 set: %s" % ", ".join(sorted(unknown)))


@case
async def pam4_mode_switch(bench):
    """PRBS31 in DATA with the mode bit written four times, one unbroken sequence across every switch."""
    recorder = Recorder(bench)
    await bench.reset()
    await bench.configure({"bc_latency": 1})
    if not await reach_data(bench):
        return
    control = CONTROL_DEFAULT & ~(3 << PAYLOAD_SHIFT) | 2 << PAYLOAD_SHIFT
    await write_control(bench, control)
    await bench.run(lambda fields: False, 40)
    for gap in SWITCH_GAPS:
        control ^= PAM4_BIT
        await write_control(bench, control)
        await bench.run(lambda fields: False, gap)
    await bench.run(lambda fields: False, LOOPBACK_CYCLES + 1)

    summary = check_sequence(bench, recorder)
    if summary is None:
        return

    # Mode changes as the streams show them: a PAM4 word of PRBS31 has some symbol with l != m
    rows = [row for row in recorder.rows() if row[0] >= bench.data["data_entry"]["cycle"]]
    shown = [row[3] != row[4] for row in rows]
    switches = sum(1 for one, other in zip(shown, shown[1:]) if one != other)
    bench.data["switches"] = switches
    if switches != len(SWITCH_GAPS):
        bench.miss("the streams change mode %d times in DATA for %d writes" % (switches, len(SWITCH_GAPS)))
