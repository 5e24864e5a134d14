# ============================================================================
# repair.py : positive semidefinite check and nearest correlation matrix
# ============================================================================

from dataclasses import dataclass

import numpy as np

EIGEN_LIMIT     = 1e-12
FLOOR           = 1e-10
ITERATION_LIMIT = 1000
TOLERANCE       = 1e-12


class MatrixError(ValueError):
    pass


def smallest_eigenvalue(matrix):
    values = np.linalg.eigvalsh(matrix)
    return float(values[np.argmin(values)]), float(np.max(np.abs(values)))


def require_semidefinite(matrix, name):
    """The matrix itself, or an error naming it where an eigenvalue lies below -1e-12 times the largest."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or not np.all(np.isfinite(matrix)):
        raise MatrixError(f"{name} is not a finite square matrix")
    if not np.allclose(matrix, matrix.T, rtol=0.0, atol=1e-12 * max(1.0, float(np.max(np.abs(matrix))))):
        raise MatrixError(f"{name} is not symmetric")
    smallest, largest = smallest_eigenvalue(matrix)
    if smallest < -EIGEN_LIMIT * largest:
        raise MatrixError(f"{name} is not positive semidefinite: smallest eigenvalue {smallest:.6g} "
                          f"against {largest:.6g} largest")
    return matrix


@dataclass
class Repair:
    matrix: np.ndarray
    iterations: int
    smallest_before: float
    smallest_after: float
    distance: float
    relative: float


def _psd_part(matrix):
    values, vectors = np.linalg.eigh(matrix)
    return (vectors * np.maximum(values, 0.0)) @ vectors.T


def nearest_correlation(measured, name, limit=ITERATION_LIMIT, tolerance=TOLERANCE):
    """Alternating projections with Dykstra's correction, as Robust Extraction of Spatial Correlation gives them."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 2 or measured.shape[0] != measured.shape[1] or not np.all(np.isfinite(measured)):
        raise MatrixError(f"{name} is not a finite square matrix")
    measured = 0.5 * (measured + measured.T)
    correction = np.zeros_like(measured)
    unit = measured.copy()
    for iteration in range(1, limit + 1):
        residual = unit - correction
        semidefinite = _psd_part(residual)
        correction = semidefinite - residual
        previous = unit
        unit = semidefinite.copy()
        np.fill_diagonal(unit, 1.0)
        change = np.linalg.norm(unit - previous, "fro") / np.linalg.norm(unit, "fro")
        gap = np.linalg.norm(unit - semidefinite, "fro") / np.linalg.norm(unit, "fro")
        if change < tolerance and gap < tolerance ** 0.5:
            break
    else:
        raise MatrixError(f"{name}: the repair did not converge in {limit} iterations "
                          f"(last change {change:.3g}, distance to the semidefinite set {gap:.3g})")

    # A projection ends with eigenvalues at zero, which Cholesky refuses, so they are floored first.
    values, vectors = np.linalg.eigh(0.5 * (unit + unit.T))
    values = np.maximum(values, FLOOR * np.max(values))
    floored = (vectors * values) @ vectors.T
    scale = 1.0 / np.sqrt(np.diag(floored))
    repaired = floored * scale[:, None] * scale[None, :]
    repaired = 0.5 * (repaired + repaired.T)

    distance = float(np.linalg.norm(measured - repaired, 2))
    return Repair(repaired, iteration, smallest_eigenvalue(measured)[0], smallest_eigenvalue(repaired)[0],
                  distance, distance / float(np.linalg.norm(measured, 2)))
