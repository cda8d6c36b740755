"""Zero-forcing FFE codes from the measured pulse response of each tap."""

from collections import namedtuple

import numpy as np

TAPS = ("pre", "main", "post")
UNITS = 128
NULL_TARGET = 6
POST_MAX = 48
PRE_MAX = 16
MAIN_MIN = 80

Codes = namedtuple("Codes", "pre main post null")


class ZeroForcingError(ValueError):
    pass


def cursor_matrix(pulses):
    """Rows are cursors -1, 0 and +1, columns the pre, main and post taps.

    Each entry of ``pulses`` holds one tap's far-end response to a lone one on
    the data, per unit of its code, sampled at cursors -1, 0, +1 and beyond.
    The pre and post pairs are wired inverted, so on a normal channel their
    responses come out negative.
    """
    if pulses is None:
        raise ZeroForcingError("no pulse responses")
    columns = []
    for tap in TAPS:
        if tap not in pulses:
            raise ZeroForcingError("no pulse response for the %s tap" % tap)
        samples = np.asarray(pulses[tap], dtype=float)
        if samples.ndim != 1 or samples.size < 3:
            raise ZeroForcingError("the %s response needs cursors -1, 0 and +1" % tap)
        if not np.all(np.isfinite(samples)):
            raise ZeroForcingError("the %s response is not finite" % tap)
        columns.append(samples[:3])
    return np.column_stack(columns)


def ideal(pulses, total=UNITS - NULL_TARGET):
    """Unrounded codes that null cursors -1 and +1 and add up to ``total``."""
    matrix = cursor_matrix(pulses)
    if np.linalg.cond(matrix) > 1e9:
        raise ZeroForcingError("the cursor matrix is singular")
    shape = np.linalg.solve(matrix, [0.0, 1.0, 0.0])
    if shape.sum() <= 0 or shape[1] <= 0:
        raise ZeroForcingError("no zero-forcing solution with a positive main tap (%s)" % shape)
    return shape * total / shape.sum()


def clamp(pre, main, post):
    """The logic's clamps, in its order: post, then pre, then main."""
    post = min(max(post, 0), POST_MAX)
    pre = min(max(pre, 0), PRE_MAX, POST_MAX - post)
    main = min(max(main, MAIN_MIN), UNITS - pre - post)
    return Codes(pre, main, post, UNITS - pre - main - post)


def codes(pulses, total=UNITS - NULL_TARGET):
    """Rounded and clamped zero-forcing codes.

    The pre and post codes are magnitudes, and a tap that the channel wants
    positive is held at 0, since the pair cannot change its sign.
    """
    pre, main, post = (int(np.floor(value + 0.5)) for value in ideal(pulses, total))
    return clamp(pre, main, post)


def signed(code):
    """Signed taps c = (-pre, main, -post)."""
    return (-code.pre, code.main, -code.post)


def cursors(pulses, code):
    """Far-end cursors -1, 0, +1 and beyond that the codes give, in the pulses' unit."""
    length = min(len(pulses[tap]) for tap in TAPS)
    weights = dict(pre=code.pre, main=code.main, post=code.post)
    return sum(weights[tap] * np.asarray(pulses[tap][:length], dtype=float) for tap in TAPS)
