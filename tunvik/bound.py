"""Step bound of the delayed LMS loop and the cursor matrix that it acts on.

With the update applied D blocks late, each eigenvalue lambda of the loop
matrix A adds the characteristic polynomial z^(D+1) - z^D + step*lambda, and
the bound is the smallest step at which one of its roots reaches the unit
circle (Kabal, "The Stability of Adaptive Minimum Mean Square Error Equalizers
Using Delayed Adjustment", Stability and Convergence Criteria). The paper takes
real eigenvalues. Our A is the non-symmetric cursor slice of the pulse
response, so we solve on the circle for complex ones too.

On the circle z = e^(i theta), step*lambda = z^D (1 - z), whose right side is
2 sin(theta/2) e^(i((D + 1/2) theta - pi/2)). So for lambda = |lambda| e^(i phi)
the step is real and positive exactly at theta_k = (pi/2 + phi + 2 pi k)/(D + 1/2)
inside (0, 2 pi), where it equals 2 sin(theta_k/2)/|lambda|, and the bound of
that eigenvalue is the smallest of these.
"""

import math

import numpy as np

TAPS = ("pre", "main", "post")

# Signed taps c = (-pre, main, -post)
TAP_SIGNS = (-1.0, 1.0, -1.0)

# Eigenvalues this small against the largest give no bound
NEGLIGIBLE = 1e-12


class BoundError(ValueError):
    pass


def loop_matrix(matrix):
    """A as a square float array, or BoundError if it is unusable."""
    if matrix is None:
        raise BoundError("no loop matrix")
    try:
        array = np.asarray(matrix, dtype=float)
    except (TypeError, ValueError) as error:
        raise BoundError("the loop matrix is not numeric: %s" % error)
    if array.ndim != 2 or array.shape[0] != array.shape[1] or array.shape[0] == 0:
        raise BoundError("the loop matrix must be square, not %s" % (array.shape,))
    if not np.all(np.isfinite(array)):
        raise BoundError("the loop matrix holds NaN or infinite entries")
    return array


def latency(delay):
    """D as a non-negative integer, or BoundError."""
    if isinstance(delay, bool) or not isinstance(delay, (int, np.integer)):
        raise BoundError("the latency %r is not a whole number of blocks" % (delay,))
    if delay < 0:
        raise BoundError("the latency %r is negative" % delay)
    return int(delay)


def eigenvalue_bound(eigenvalue, delay):
    """Bound for one eigenvalue: 0 when no positive step is stable, inf when the step does not matter."""
    delay = latency(delay)
    eigenvalue = complex(eigenvalue)
    if eigenvalue == 0:
        return math.inf

    # The root at z = 1 leaves the circle at once unless Re(lambda) > 0
    if eigenvalue.real <= 0:
        return 0.0

    magnitude, phase = abs(eigenvalue), math.atan2(eigenvalue.imag, eigenvalue.real)
    steps = []
    k = 0
    while True:
        theta = (math.pi / 2 + phase + 2 * math.pi * k) / (delay + 0.5)
        if theta >= 2 * math.pi:
            break
        steps.append(2 * math.sin(theta / 2) / magnitude)
        k += 1
    return min(steps)


def step_bound(matrix, delay):
    """Largest stable step of c(k+1) = c(k) - step*A*c(k-D), in the reciprocal of A's unit.

    Eigenvalues with a positive real part each give a finite bound, and the
    smallest wins. An eigenvalue with a real part at or below zero (other than
    zero itself) makes the loop unstable at every positive step, and the
    function returns 0. A zero eigenvalue is a mode that the loop never moves,
    so it bounds nothing. When no eigenvalue bounds the step (A is zero, an
    open channel for instance) there is no bound to give, and the function
    raises BoundError rather than return infinity.
    """
    array = loop_matrix(matrix)
    delay = latency(delay)
    eigenvalues = np.linalg.eigvals(array)
    largest = np.max(np.abs(eigenvalues))
    bounds = [eigenvalue_bound(value, delay) for value in eigenvalues
              if largest > 0 and abs(value) > NEGLIGIBLE * largest]
    if not bounds:
        raise BoundError("no eigenvalue of the loop matrix bounds the step (eigenvalues %s)" % eigenvalues)
    return float(min(bounds))


def real_bound(eigenvalue, delay):
    """The paper's closed form for a real positive eigenvalue, (2/lambda) sin(pi/(2(2D+1)))."""
    delay = latency(delay)
    if not eigenvalue > 0:
        raise BoundError("the closed form needs a positive eigenvalue, not %r" % eigenvalue)
    return 2 / eigenvalue * math.sin(math.pi / (2 * (2 * delay + 1)))


def cursor_matrix(response):
    """A[j][i], the signed response per unit of tap i at cursor j, for i and j in -1, 0, +1.

    ``response`` is a mapping from tap to its responses per unit at cursors
    -1, 0, +1 and beyond (as tunvik.zf takes them), or an object with a
    ``tap_responses()`` method that gives one. The pre and post codes are
    magnitudes of negative taps, so their columns are negated: on a normal
    channel the whole matrix then comes out positive, A[j][i] = p(j - i).
    """
    if response is None:
        raise BoundError("no tap responses")
    if hasattr(response, "tap_responses"):
        response = response.tap_responses()
    try:
        taps = {tap: response[tap] for tap in TAPS}
    except (KeyError, TypeError) as error:
        raise BoundError("the tap responses lack a tap: %s" % error)
    columns = []
    for tap, sign in zip(TAPS, TAP_SIGNS):
        try:
            samples = np.asarray(taps[tap], dtype=float)
        except (TypeError, ValueError) as error:
            raise BoundError("the %s response is not numeric: %s" % (tap, error))
        if samples.ndim != 1 or samples.size < 3:
            raise BoundError("the %s response needs cursors -1, 0 and +1" % tap)
        if not np.all(np.isfinite(samples[:3])):
            raise BoundError("the %s response is not finite" % tap)
        columns.append(sign * samples[:3])
    return np.column_stack(columns)
