"""Onset rows: the step at which the bit-level delayed LMS loop goes unstable, held against the bound.

We run the logic's FFE arithmetic (Q7.8 correlations, 24-bit accumulators with 12 fraction bits) on
the link model with PRBS31 data, the back channel's D-block FIFO, and each update applied UPDATE_WORDS
words after the word that carries its message, so word 0 of every block still goes out with the codes
before it. The far end's level and the scale loop are frozen and the clamps opened, so the loop is
linear.

The logic's step is in code units per error LSB (2^-s), and A from the cursors is in mV per unit. One
LSB of correlation is 2 mV of error, so the loop acts on A/2 in LSB per unit, and the bound in the
logic's units is step_bound(A/2, D) = 2 * step_bound(A, D).
"""

import copy
import math
from dataclasses import dataclass

import numpy as np

from tunvik import bound, model, prbs

# Accumulators
FRACTION = 12
ONE = 1 << FRACTION
HALF = ONE >> 1
ACC_MIN, ACC_MAX = -(1 << 23), (1 << 23) - 1

# Codes and clamps
UNITS = 128
PRE_MAX = 16
POST_MAX = 48
MAIN_MIN = 80
RESET_CODES = (0, 120, 0)

# Scale loop
SCALE_PERIOD = 32
SCALE_SHIFT = 6
NULL_LOW, NULL_HIGH = 2, 10
MAX_SHIFT = 15

# A message is new when its sequence number is 1 to 11 ahead of the last one taken, modulo 16
SEQUENCE_AHEAD = 11

# Words from the one sent in a message's cycle to the first with its new codes: ffe_loop adds the
# message to the three accumulators in that cycle and registers the clamped codes at its end
UPDATE_WORDS = 1

# Onset runs: the taps start at zero forcing for a level that leaves null 2 (R7), settle for
# CONVERGE_BLOCKS at an eighth of the bound, and their mean over the last REFERENCE_BLOCKS is the
# reference. Each trial then adds one unit to main and runs RUN_BLOCKS at its own step.
START_NULL = 2
CONVERGE_BLOCKS = 300
CONVERGE_STEP = 1 / 8
REFERENCE_BLOCKS = 200
RUN_BLOCKS = 4000
PERTURBATION = 1
TOLERANCE = 0.01

# PRBS31 from a fixed register state, 31 bits of the fraction of pi. From the all-ones state its
# first 400 blocks carry a 1.6% correlation between neighbouring bits, which raises the loop's gain
# and pulls the onset down by about that much.
PRBS_SEED = tuple((0x243F6A88 >> bit) & 1 for bit in range(31))

# Growth rule: a trial is unstable when the rms over its last JUDGE_BLOCKS of the largest tap's distance
# from the reference exceeds GROWTH units, 32 times the perturbation. The correlations' noise keeps
# that distance under 1 unit at 0.9 of the bound and under about 22 units within 1% of the onset,
# where it rises as the loop's poles near the circle. A run is cut short once the distance passes
# STOP units, since the linear loop does not come back from there.
JUDGE_BLOCKS = 500
GROWTH = 32.0
STOP = 128.0


class OnsetError(ValueError):
    pass


def saturate(value):
    return min(max(value, ACC_MIN), ACC_MAX)


class FfeLoop:
    """The logic's ffe_loop: signed accumulators, rounding to codes, clamps and the scale loop.

    The step is either the logic's shift s, acc += (r <<< 4) >>> s, or a continuous ``step`` in units
    per LSB, acc += floor(step * r * 16), which is the same for step = 2^-s. With ``clamps`` off the
    codes are the rounded accumulators, signs and all.
    """

    def __init__(self, shift=None, step=None, clamps=True, scale=True, codes=RESET_CODES):
        if (shift is None) == (step is None):
            raise OnsetError("give the loop a shift or a step, not both or neither")
        if shift is not None and (isinstance(shift, bool) or not isinstance(shift, int) or not 0 <= shift <= MAX_SHIFT):
            raise OnsetError("the shift %r lies outside 0 to %d" % (shift, MAX_SHIFT))
        if step is not None and not (step > 0 and math.isfinite(step)):
            raise OnsetError("the step %r is not positive" % (step,))
        self.shift = shift
        self.step = step
        self.clamps = clamps
        self.scale = scale
        pre, main, post = codes
        self.acc = [-pre * ONE, main * ONE, -post * ONE]
        self.updates = 0
        self.last_sequence = None

    def increment(self, field):
        if self.shift is not None:
            return (field << 4) >> self.shift
        return math.floor(self.step * field * 16)

    def take(self, message):
        """Apply a message whose sequence number is 1 to SEQUENCE_AHEAD ahead of the last one taken."""
        if self.last_sequence is not None:
            ahead = (message.sequence - self.last_sequence) % model.SEQUENCES
            if not 1 <= ahead <= SEQUENCE_AHEAD:
                return False
        self.last_sequence = message.sequence
        self.update((message.r_pre, message.r_main, message.r_post))
        return True

    def update(self, fields):
        self.acc = [saturate(acc + self.increment(int(field))) for acc, field in zip(self.acc, fields)]
        self.updates += 1
        self.clamp()

        # Scale loop outside the null band
        if self.scale and self.updates % SCALE_PERIOD == 0:
            null = self.codes()[3]
            if null < NULL_LOW:
                self.acc = [acc - (acc >> SCALE_SHIFT) for acc in self.acc]
            elif null > NULL_HIGH:
                self.acc = [saturate(acc + (acc >> SCALE_SHIFT)) for acc in self.acc]
            self.clamp()

    def raw(self):
        """Magnitudes to the nearest unit, (acc + 2048) >>> 12 with the pre and post accumulators negated."""
        return (-self.acc[0] + HALF) >> FRACTION, (self.acc[1] + HALF) >> FRACTION, (-self.acc[2] + HALF) >> FRACTION

    def codes(self):
        """(pre, main, post, null) at the DAC."""
        pre, main, post = self.raw()
        if not self.clamps:
            return pre, main, post, UNITS - pre - main - post
        pre, main, post = max(pre, 0), max(main, 0), max(post, 0)
        post = min(post, POST_MAX)
        pre = min(pre, PRE_MAX, POST_MAX - post)
        main = max(MAIN_MIN, min(main, UNITS - pre - post))
        return pre, main, post, UNITS - pre - main - post

    def clamp(self):
        """Saturate the accumulators to the clamped codes' range, so nothing winds up."""
        if not self.clamps:
            return
        pre, main, post, _ = self.codes()
        self.acc[2] = min(max(self.acc[2], -POST_MAX * ONE), 0)
        self.acc[0] = min(max(self.acc[0], -min(PRE_MAX, POST_MAX - post) * ONE), 0)
        self.acc[1] = min(max(self.acc[1], MAIN_MIN * ONE), (UNITS - pre - post) * ONE)

    def taps(self):
        """Signed taps (-pre, main, -post) in units, unrounded."""
        return np.array(self.acc, dtype=float) / ONE


def logic_bound(matrix, delay):
    """The bound in the logic's units, code units per error LSB, for A in mV per unit."""
    return bound.step_bound(bound.loop_matrix(matrix) / model.LSB_MV, delay)


def default_shift(matrices):
    """The smallest s with 2^-s <= bound(D = 4)/4 at every corner's A (mV per unit)."""
    if matrices is None or len(matrices) == 0:
        raise OnsetError("no loop matrices")
    target = min(logic_bound(matrix, 4) for matrix in matrices) / 4
    for shift in range(MAX_SHIFT + 1):
        if 2.0 ** -shift <= target:
            return shift
    raise OnsetError("no shift up to %d gives a step under %.3g" % (MAX_SHIFT, target))


def frozen_level(matrix, total=UNITS - START_NULL):
    """The level g in LSB whose zero-forcing taps add up to ``total`` units, and those signed taps."""
    lsb = bound.loop_matrix(matrix) / model.LSB_MV
    if np.linalg.cond(lsb) > 1e9:
        raise OnsetError("the cursor matrix is singular")
    shape = np.linalg.solve(lsb, [0.0, 1.0, 0.0])
    level = total / np.sum(np.abs(shape))
    return level, level * shape


def drive(link, loop, data, blocks, reference=None, stop=None, taken=None, update_words=UPDATE_WORDS):
    """Run the loop for whole blocks; the signed taps at each block's end, cut short past ``stop`` units.

    A message that falls due inside a word is delivered at the end of that word, and its update
    reaches the word stream ``update_words`` words after the word that delivered it. Each message
    delivered goes into the list ``taken`` when one is given.
    """
    if isinstance(update_words, bool) or not isinstance(update_words, int) or update_words < 1:
        raise OnsetError("an update cannot reach the words %r words after its message" % (update_words,))
    end = link.sent + blocks * model.BLOCK
    if end > data.size:
        raise OnsetError("%d bits of data do not cover %d" % (data.size, end))
    trace = []
    pending = []
    while link.sent < end:
        boundary = (link.sent // model.BLOCK + 1) * model.BLOCK
        finish = min(boundary, end)
        due = link.next_due()
        if link.sent < due < finish:
            finish = -(-due // model.WORD) * model.WORD
        if pending and link.sent < pending[0][0] < finish:
            finish = pending[0][0]
        pre, main, post, _ = loop.codes()
        for message in link.send(data[link.sent:finish], (pre, main, post)):
            pending.append((link.sent + (update_words - 1) * model.WORD, message))
            if taken is not None:
                taken.append(message)
        while pending and pending[0][0] <= link.sent:
            loop.take(pending.pop(0)[1])
        if link.sent == boundary:
            trace.append(loop.taps())
            if stop is not None and np.max(np.abs(trace[-1] - reference)) > stop:
                break
    return np.array(trace)


@dataclass
class Trial:
    step: float
    unstable: bool
    deviation: float
    blocks: int


@dataclass
class Onset:
    delay: int
    bound: float
    onset: float
    ratio: float
    level: float
    reference: np.ndarray
    trials: list


class OnsetLoop:
    """One latency's onset run: converged taps, then a perturbed run at each trial step."""

    def __init__(self, response, delay, blocks=RUN_BLOCKS, seed=PRBS_SEED):
        if not isinstance(response, model.Response):
            raise OnsetError("the onset runs need a Response, not %r" % (response,))
        if isinstance(blocks, bool) or not isinstance(blocks, int) or blocks < JUDGE_BLOCKS:
            raise OnsetError("a trial of %r blocks is shorter than the %d that it is judged on"
                             % (blocks, JUDGE_BLOCKS))
        self.response = response
        self.delay = bound.latency(delay)
        self.blocks = blocks
        matrix = response.matrix()
        self.bound = logic_bound(matrix, self.delay)
        self.level, taps = frozen_level(matrix)
        self.data = prbs.prbs31((CONVERGE_BLOCKS + blocks + 2) * model.BLOCK, seed)

        # Converge from the zero-forcing taps at a small step
        link = model.Link(response, delay_blocks=self.delay, level=self.level, track_level=False)
        loop = FfeLoop(step=CONVERGE_STEP * self.bound, clamps=False, scale=False)
        loop.acc = [int(round(value * ONE)) for value in taps]
        trace = drive(link, loop, self.data, CONVERGE_BLOCKS)
        self.reference = trace[-REFERENCE_BLOCKS:].mean(axis=0)
        self.start = (link, loop)
        self.trials = []

    def trial(self, step):
        """A run of ``blocks`` from the converged taps with one unit more on main, judged for growth."""
        link, loop = copy.deepcopy(self.start)
        loop.step = step
        loop.acc[1] = saturate(loop.acc[1] + PERTURBATION * ONE)
        trace = drive(link, loop, self.data, self.blocks, self.reference, STOP)
        deviation = np.max(np.abs(trace - self.reference), axis=1)
        if trace.shape[0] < self.blocks:
            result = Trial(step, True, float(deviation[-1]), trace.shape[0])
        else:
            rms = float(np.sqrt(np.mean(deviation[-JUDGE_BLOCKS:] ** 2)))
            result = Trial(step, rms > GROWTH, rms, trace.shape[0])
        self.trials.append(result)
        return result

    def bisect(self, tolerance=TOLERANCE):
        """Onset step by bisection on a log scale until the bracket is within ``tolerance``."""
        low, high = 0.5 * self.bound, 1.5 * self.bound
        for _ in range(4):
            if not self.trial(low).unstable:
                break
            low /= 2
        else:
            raise OnsetError("the loop is unstable down to %.3g" % low)
        for _ in range(4):
            if self.trial(high).unstable:
                break
            high *= 2
        else:
            raise OnsetError("the loop is stable up to %.3g" % high)
        while high / low > 1 + tolerance:
            middle = math.sqrt(low * high)
            if self.trial(middle).unstable:
                high = middle
            else:
                low = middle
        onset = math.sqrt(low * high)
        return Onset(self.delay, self.bound, onset, onset / self.bound, self.level,
                     self.reference, list(self.trials))


def onset(response, delay, blocks=RUN_BLOCKS, tolerance=TOLERANCE):
    """Onset of the bit-level loop at latency ``delay``, and its ratio to the bound."""
    return OnsetLoop(response, delay, blocks).bisect(tolerance)


def main():
    import argparse
    import resource

    parser = argparse.ArgumentParser(description="Onset rows of the delayed LMS loop on the nominal channel")
    parser.add_argument("--delays", type=int, nargs="+", default=[0, 1, 4])
    arguments = parser.parse_args()

    response = model.nominal()
    matrix = response.matrix()
    print("A (mV per unit):\n%s" % np.array2string(matrix, precision=4))
    print("eigenvalues: %s" % np.array2string(np.linalg.eigvals(matrix), precision=4))
    print("default shift: %d" % default_shift([matrix]))
    for delay in arguments.delays:
        result = onset(response, delay)
        print("D = %d: bound %.4f units/LSB, onset %.4f, ratio %.3f, level %.2f LSB, %d trials"
              % (delay, result.bound, result.onset, result.ratio, result.level, len(result.trials)))
        for trial in result.trials:
            print("  step %.4f (%.3f of the bound): %s, deviation %.2f units over %d blocks"
                  % (trial.step, trial.step / result.bound, "unstable" if trial.unstable else "stable",
                     trial.deviation, trial.blocks))
    print("CPU %.1f s" % resource.getrusage(resource.RUSAGE_SELF).ru_utime)


if __name__ == "__main__":
    main()
