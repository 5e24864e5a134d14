# ============================================================================
# split.py : global, spatial and random parts of a multi-die map
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from .models import SMOOTHNESS_BOUNDS, matern
from .repair import nearest_correlation, require_semidefinite

GRID_POINTS = 24


class SplitError(ValueError):
    pass


@dataclass
class Split:
    dies: int
    sites: int
    total: float
    within: float
    global_: float
    spatial: float
    random: float
    rate_per_um: float
    shape: float
    on_bound: list
    residual: float


# ----------------------------------------------------------------------------
# Dies on common sites
# ----------------------------------------------------------------------------

def aligned(die_map):
    """Values as dies x sites, in the first die's site order; every die must have exactly the same sites."""
    if len(die_map.dies) < 2:
        raise SplitError(f"{die_map.path}: the split needs two dies or more, the map has {len(die_map.dies)}")
    first = die_map.dies[0]
    sites = list(zip(first.column.tolist(), first.row.tolist()))
    values = []
    for die in die_map.dies:
        own = dict(zip(zip(die.column.tolist(), die.row.tolist()), die.value.tolist()))
        for site in sites:
            if site not in own:
                raise SplitError(f"{die_map.path}: die {die.name} has no value at site {site}, "
                                 f"which die {first.name} has")
        for site in own:
            if site not in set(sites):
                raise SplitError(f"{die_map.path}: die {die.name} has site {site}, which die {first.name} lacks")
        values.append([own[site] for site in sites])
    columns = np.array([site[0] for site in sites], dtype=float)
    rows = np.array([site[1] for site in sites], dtype=float)
    return columns * die_map.pitch_um, rows * die_map.pitch_um, np.array(values)


# ----------------------------------------------------------------------------
# Estimators of Robust Extraction of Spatial Correlation
# ----------------------------------------------------------------------------

def bessel_family(v, rate, shape):
    """rho(v) = 2 (b v / 2)^(s - 1) K_(s - 1)(b v) / Gamma(s - 1), the within-die paper's Matern with
    smoothness s - 1 and range 2 sqrt(s - 1) / b."""
    smoothness = shape - 1.0
    return matern(v, 2.0 * math.sqrt(smoothness) / rate, smoothness)


def variances(values):
    """Total, within-die and global variance, and the covariance of every site pair over the dies.

    The talk's within-chip variance carries a die index without saying which die, so the mean over
    the dies of each die's own variance (divisor M - 1) is taken. The site covariance sums over the
    dies, so its count N is the number of dies.
    """
    dies, sites = values.shape
    total = float(np.var(values, ddof=1))
    within = float(np.mean(np.var(values, axis=1, ddof=1)))
    covariance = np.cov(values, rowvar=False, ddof=1)
    return total, within, total - within, covariance


def fit_spatial(x_um, y_um, covariance, global_, within):
    """Constrained least squares of sigma_s^2 rho(v) against cov(v) - sigma_g^2 over every site pair."""
    first, second = np.triu_indices(len(x_um), k=1)
    v = np.hypot(x_um[first] - x_um[second], y_um[first] - y_um[second])
    target = covariance[first, second] - global_
    distances, index = np.unique(np.round(v, 3), return_inverse=True)
    upper = max(within, 0.0)

    def solve(point):
        rate, shape = math.exp(point[0]), 1.0 + math.exp(point[1])
        rho = bessel_family(distances, rate, shape)[index]
        weight = float(rho @ rho)
        spatial = min(max(float(rho @ target) / weight, 0.0), upper) if weight > 0 else 0.0
        return float(np.sum((spatial * rho - target) ** 2)), spatial

    positive = distances[distances > 0]
    rate_bounds = (math.log(0.02 / positive.max()), math.log(50.0 / positive.min()))
    shape_bounds = tuple(math.log(bound) for bound in SMOOTHNESS_BOUNDS)
    grid = [(a, b) for a in np.linspace(*rate_bounds, GRID_POINTS) for b in np.linspace(*shape_bounds, GRID_POINTS)]
    start = min(grid, key=lambda point: solve(point)[0])
    result = minimize(lambda point: solve(point)[0], start, method="Nelder-Mead",
                      bounds=[rate_bounds, shape_bounds], options={"xatol": 1e-6, "fatol": 1e-14, "maxiter": 2000})
    residual, spatial = solve(result.x)
    margin = 1e-3
    on_bound = [name for name, x, (low, high) in zip(("rate", "shape"), result.x, (rate_bounds, shape_bounds))
                if x - low < margin * (high - low) or high - x < margin * (high - low)]
    if spatial >= upper:
        on_bound.append("spatial variance at the within-die variance")
    return spatial, math.exp(result.x[0]), 1.0 + math.exp(result.x[1]), on_bound, residual


def split(x_um, y_um, values):
    total, within, global_, covariance = variances(values)
    spatial, rate, shape, on_bound, residual = fit_spatial(x_um, y_um, covariance, global_, within)
    return Split(values.shape[0], values.shape[1], total, within, global_, spatial, within - spatial,
                 rate, shape, on_bound, residual)


def measured_correlation(values, name):
    """The site correlation over the dies, repaired to the nearest correlation matrix."""
    covariance = np.cov(values, rowvar=False, ddof=1)
    scale = np.sqrt(np.diag(covariance))
    if np.any(scale <= 0):
        raise SplitError(f"{name}: a site has no variance over the dies, so its correlation is undefined")
    measured = covariance / scale[:, None] / scale[None, :]
    repair = nearest_correlation(measured, name)
    require_semidefinite(repair.matrix, f"{name}, repaired")
    return measured, repair
