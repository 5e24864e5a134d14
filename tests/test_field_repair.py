# ============================================================================
# test_field_repair.py : semidefinite check, repair and the talk's example
# ============================================================================

import numpy as np
import pytest

from derate.field.repair import (EIGEN_LIMIT, FLOOR, MatrixError, nearest_correlation, require_semidefinite,
                                 smallest_eigenvalue)


def talk_matrix():
    # Robust Extraction of Spatial Correlation: rho(v) = 1 - v^2 at 31/32, 1/2 and 1/2.
    rho = lambda v: 1.0 - v * v
    return np.array([[1.0, rho(31 / 32), rho(0.5)],
                     [rho(31 / 32), 1.0, rho(0.5)],
                     [rho(0.5), rho(0.5), 1.0]])


# ----------------------------------------------------------------------------
# The talk's three-point example
# ----------------------------------------------------------------------------

def test_talk_example_figures_to_the_talks_digits():
    measured = talk_matrix()
    assert round(measured[0, 1], 4) == 0.0615
    assert round(smallest_eigenvalue(measured)[0], 4) == -0.0303
    repair = nearest_correlation(measured, "talk example")
    assert round(repair.matrix[0, 1], 4) == 0.0734
    assert round(repair.matrix[0, 2], 4) == 0.7326 and round(repair.matrix[1, 2], 4) == 0.7326
    assert round(repair.distance, 4) == 0.0313
    assert round(repair.relative, 4) == 0.0149
    assert np.allclose(np.diag(repair.matrix), 1.0)


def test_repaired_example_has_a_cholesky_factor_and_draws_its_own_covariance():
    repair = nearest_correlation(talk_matrix(), "talk example")
    assert repair.smallest_after > 0
    lower = np.linalg.cholesky(repair.matrix)
    draws = np.random.default_rng(32).standard_normal((2000, 3)) @ lower.T
    sample = np.cov(draws, rowvar=False)
    assert np.linalg.norm(sample - repair.matrix, 2) <= 0.05 * np.linalg.norm(repair.matrix, 2)


def test_floor_keeps_the_smallest_eigenvalue_off_zero():
    repair = nearest_correlation(talk_matrix(), "talk example")
    values = np.linalg.eigvalsh(repair.matrix)
    assert values[0] >= 0.5 * FLOOR * values[-1]


def test_valid_correlation_matrix_is_left_as_it_is():
    valid = np.array([[1.0, 0.5, 0.2], [0.5, 1.0, 0.4], [0.2, 0.4, 1.0]])
    repair = nearest_correlation(valid, "valid")
    assert repair.matrix == pytest.approx(valid, abs=1e-9) and repair.distance < 1e-9


def test_repair_that_runs_out_of_iterations_fails():
    with pytest.raises(MatrixError, match="talk example: the repair did not converge in 2 iterations"):
        nearest_correlation(talk_matrix(), "talk example", limit=2)


@pytest.mark.parametrize("bad", [np.ones((2, 3)), np.array([[1.0, np.nan], [np.nan, 1.0]])])
def test_repair_refuses_a_garbled_matrix(bad):
    with pytest.raises(MatrixError, match="garbled"):
        nearest_correlation(bad, "garbled")


# ----------------------------------------------------------------------------
# Semidefinite check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [1.0, 1e6])
def test_eigenvalue_just_past_the_limit_fails_and_just_inside_passes(scale):
    inside = np.diag([scale, -0.99 * EIGEN_LIMIT * scale])
    past = np.diag([scale, -1.01 * EIGEN_LIMIT * scale])
    assert require_semidefinite(inside, "inside") is not None
    with pytest.raises(MatrixError, match="past is not positive semidefinite"):
        require_semidefinite(past, "past")


@pytest.mark.parametrize("values", [(-0.5, 1.0, 0.25), (1.0, 0.25, -0.5), (0.25, -0.5, 1.0)])
def test_smallest_eigenvalue_is_named_in_any_order(values):
    with pytest.raises(MatrixError, match=r"smallest eigenvalue -0\.5 against 1 largest"):
        require_semidefinite(np.diag(values), "diagonal")


@pytest.mark.parametrize("bad, reason", [(np.ones((2, 3)), "square"), (np.array([[1.0, 0.2], [0.3, 1.0]]), "symmetric"),
                                         (np.array([[np.inf, 0.0], [0.0, 1.0]]), "finite")])
def test_semidefinite_check_refuses_a_garbled_matrix(bad, reason):
    with pytest.raises(MatrixError, match=reason):
        require_semidefinite(bad, "garbled")
