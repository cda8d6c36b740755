import math

import numpy as np
import pytest

from tunvik.bound import BoundError, cursor_matrix, eigenvalue_bound, real_bound, step_bound

# Non-symmetric, with eigenvalues about 0.50 +- 0.32j and 0.20
SKEWED = np.array([[0.5, 0.35, 0.1], [-0.3, 0.5, 0.02], [0.04, 0.0, 0.2]])


def largest_root(step, eigenvalue, delay):
    """Largest root magnitude of z^(D+1) - z^D + step*lambda."""
    coefficients = np.zeros(delay + 2, dtype=complex)
    coefficients[0] = 1
    coefficients[1] = -1
    coefficients[-1] += step * eigenvalue
    return max(abs(np.roots(coefficients)))


def iterate(matrix, step, delay, count):
    """Norm of c(k) after count steps of c(k+1) = c(k) - step*A*c(k-D) from c = (1, 1, 1)."""
    history = [np.ones(3)] * (delay + 1)
    for _ in range(count):
        history.append(history[-1] - step * matrix @ history[-1 - delay])
        history.pop(0)
    return float(np.linalg.norm(history[-1]))


def test_two_over_lambda_without_delay():
    assert step_bound(np.diag([0.5, 0.2, 0.1]), 0) == pytest.approx(4.0, rel=1e-12)


def test_one_over_lambda_at_one_block():
    assert step_bound(np.diag([0.5, 0.2, 0.1]), 1) == pytest.approx(2.0, rel=1e-12)


def test_closed_form_at_four_blocks():
    expected = 2 / 0.5 * math.sin(math.pi / 18)
    assert step_bound(np.diag([0.5, 0.2, 0.1]), 4) == pytest.approx(expected, rel=1e-12)
    assert real_bound(0.5, 4) == pytest.approx(expected, rel=1e-12)


def test_the_largest_eigenvalue_wins_in_either_order():
    assert step_bound(np.diag([0.1, 0.2, 0.5]), 4) == step_bound(np.diag([0.5, 0.2, 0.1]), 4)
    assert step_bound(np.diag([0.1, 0.7, 0.5]), 0) == pytest.approx(2 / 0.7)


def test_complex_eigenvalues_against_the_roots():
    rng = np.random.default_rng(5)
    for _ in range(200):
        eigenvalue = complex(rng.uniform(0.05, 2.0), rng.uniform(-2.0, 2.0))
        delay = int(rng.integers(0, 7))
        step = eigenvalue_bound(eigenvalue, delay)
        assert largest_root(0.999 * step, eigenvalue, delay) < 1 < largest_root(1.001 * step, eigenvalue, delay)


@pytest.mark.parametrize("delay", [0, 1, 4])
def test_non_symmetric_matrix_against_direct_iteration(delay):
    eigenvalues = np.linalg.eigvals(SKEWED)
    assert np.max(np.abs(eigenvalues.imag)) > 0.2
    step = step_bound(SKEWED, delay)

    # The complex pair sets a tighter bound than its real part alone would
    assert step < 0.9 * real_bound(np.max(eigenvalues.real), delay)
    assert iterate(SKEWED, 0.97 * step, delay, 6000) < 1e-3
    assert iterate(SKEWED, 1.03 * step, delay, 6000) > 1e3


def test_a_negative_eigenvalue_allows_no_step():
    assert step_bound(np.diag([0.5, -0.1, 0.2]), 1) == 0.0
    assert step_bound(np.array([[0.0, 1.0, 0.0], [-1.0, 0.0, 0.0], [0.0, 0.0, 0.5]]), 0) == 0.0


def test_a_zero_eigenvalue_bounds_nothing():
    assert step_bound(np.diag([0.5, 0.0, 0.0]), 0) == pytest.approx(4.0)
    with pytest.raises(BoundError):
        step_bound(np.zeros((3, 3)), 4)


@pytest.mark.parametrize("matrix", [None, np.ones((3, 2)), [[1.0, 2.0], [3.0]], np.full((3, 3), np.nan),
                                    [["a", "b", "c"]] * 3, np.ones(3)])
def test_garbled_matrix_fails(matrix):
    with pytest.raises(BoundError):
        step_bound(matrix, 1)


@pytest.mark.parametrize("delay", [-1, 1.5, None, True, "4"])
def test_garbled_latency_fails(delay):
    with pytest.raises(BoundError):
        step_bound(np.eye(3), delay)


def tap_responses(p):
    """Ideal taps of a symbol response p(-2) to p(2), at cursors -1, 0, +1."""
    return {
        "pre": [-p[0], -p[1], -p[2]],
        "main": [p[-1], p[0], p[1]],
        "post": [-p[-2], -p[-1], -p[0]],
    }


def test_cursor_matrix_is_the_cursor_slice():
    p = {-2: 0.01, -1: 0.05, 0: 0.6, 1: 0.25, 2: 0.09}
    matrix = cursor_matrix(tap_responses(p))
    expected = [[p[j - i] for i in (-1, 0, 1)] for j in (-1, 0, 1)]
    assert np.allclose(matrix, expected, rtol=0, atol=1e-15)

    # Pre-cursor above, post-cursors below the diagonal
    assert matrix[0, 1] == 0.05 and matrix[1, 0] == 0.25 and matrix[2, 0] == 0.09


def test_cursor_matrix_takes_an_object_with_tap_responses():
    class Fake:
        def tap_responses(self):
            return tap_responses({-2: 0.0, -1: 0.1, 0: 1.0, 1: 0.3, 2: 0.1})

    assert cursor_matrix(Fake())[1, 1] == 1.0


@pytest.mark.parametrize("taps", [None, {"pre": [0, 0, 0], "main": [0, 1, 0]},
                                  {"pre": [0, 0], "main": [0, 1, 0], "post": [0, 0, 0]},
                                  {"pre": [0, 0, np.nan], "main": [0, 1, 0], "post": [0, 0, 0]},
                                  {"pre": "abc", "main": [0, 1, 0], "post": [0, 0, 0]}])
def test_garbled_tap_responses_fail(taps):
    with pytest.raises(BoundError):
        cursor_matrix(taps)
