# ============================================================================
# accuracy.py : the talk's extraction-accuracy study on own synthesis
# ============================================================================

import math

import numpy as np

from .models import Sites
from .split import bessel_family, split

GRID          = (18, 11, 100.0)
LAYOUTS       = {60: (10, 6), 50: (10, 5), 40: (8, 5)}
SIGMA_GLOBAL  = 1.0
SIGMA_SPATIAL = 1.0
SIGMA_RANDOM  = 0.5
LENGTH_UM     = 300.0
REPEATS       = 20
FIRST_SEED    = 7100
RATIO_LIMIT   = 2.0

# Robust Extraction of Spatial Correlation, Results on Extraction Accuracy:
# (dies, sites, noise) -> errors of sigma_g, sigma_s and rho(v) in %
TALK = {
    (2000, 60, 0.1): (0.40, -1.90, 2.00), (2000, 60, 0.5): (0.30, -2.80, 2.70), (2000, 60, 1.0): (0.30, -2.60, 3.70),
    (1000, 60, 0.1): (7.50, 1.20, 1.00),  (1000, 60, 0.5): (7.20, 1.00, 1.00),  (1000, 60, 1.0): (6.90, 1.40, 1.00),
    (1000, 50, 0.1): (6.50, 0.80, 2.80),  (1000, 50, 0.5): (5.70, -0.40, 3.00), (1000, 50, 1.0): (5.10, -3.00, 3.50),
    (1000, 40, 0.1): (8.60, -4.10, 6.50), (1000, 40, 0.5): (8.70, -3.90, 7.00), (1000, 40, 1.0): (8.90, -2.30, 8.40),
}
FIGURES = ("sigma_g", "sigma_s", "rho")


def layout(sites):
    """Sites spread evenly over the grid, as whole grid positions."""
    columns, rows = LAYOUTS[sites]
    grid_columns, grid_rows, pitch = GRID
    x, y = np.meshgrid(np.rint(np.linspace(0, grid_columns - 1, columns)),
                       np.rint(np.linspace(0, grid_rows - 1, rows)), indexing="ij")
    return x.ravel() * pitch, y.ravel() * pitch


def mean_pair_correlation(sites):
    x_um, y_um = layout(sites)
    first, second = np.triu_indices(len(x_um), k=1)
    return float(np.mean(np.exp(-np.hypot(x_um[first] - x_um[second], y_um[first] - y_um[second]) / LENGTH_UM)))


def total_sigma():
    return math.sqrt(SIGMA_GLOBAL ** 2 + SIGMA_SPATIAL ** 2 + SIGMA_RANDOM ** 2)


def draw_dies(x_um, y_um, dies, noise, seed):
    """Global, spatial, random and measurement noise parts, drawn in that order from one generator."""
    lower = np.linalg.cholesky(Sites.at(x_um, y_um).matrix("exponential", {"length_um": LENGTH_UM}))
    rng = np.random.default_rng(seed)
    sites = len(x_um)
    global_part = SIGMA_GLOBAL * rng.standard_normal((dies, 1))
    spatial = SIGMA_SPATIAL * rng.standard_normal((dies, sites)) @ lower.T
    random = SIGMA_RANDOM * rng.standard_normal((dies, sites))
    measurement = noise * total_sigma() * rng.standard_normal((dies, sites))
    return global_part + spatial + random + measurement


def errors(x_um, y_um, result):
    """Signed % errors of sigma_g and sigma_s, and the RMS of rho over the site pairs in % points."""
    first, second = np.triu_indices(len(x_um), k=1)
    v = np.hypot(x_um[first] - x_um[second], y_um[first] - y_um[second])
    fitted = bessel_family(v, result.rate_per_um, result.shape)
    return {"sigma_g": 100.0 * (math.sqrt(max(result.global_, 0.0)) / SIGMA_GLOBAL - 1.0),
            "sigma_s": 100.0 * (math.sqrt(result.spatial) / SIGMA_SPATIAL - 1.0),
            "rho": 100.0 * float(np.sqrt(np.mean((fitted - np.exp(-v / LENGTH_UM)) ** 2)))}


def study(repeats=REPEATS, first_seed=FIRST_SEED, progress=None):
    rows = []
    for (dies, sites, noise), talk in TALK.items():
        x_um, y_um = layout(sites)
        found = {name: [] for name in FIGURES}
        bounds = 0
        for repeat in range(repeats):
            result = split(x_um, y_um, draw_dies(x_um, y_um, dies, noise, first_seed + repeat))
            bounds += bool(result.on_bound)
            for name, value in errors(x_um, y_um, result).items():
                found[name].append(value)
        row = {"dies": dies, "sites": sites, "noise": noise, "repeats": repeats, "on_bound": bounds}
        for name, value in zip(FIGURES, talk):
            row[f"{name}_mean"] = float(np.mean(found[name]))
            row[f"{name}_spread"] = float(np.std(found[name], ddof=1))
            row[f"{name}_talk"] = value
        rows.append(row)
        if progress:
            progress(row)
    return rows


def beyond_talk(rows):
    """Figures whose mean error exceeds twice the talk's in magnitude."""
    return [(row, name) for row in rows for name in FIGURES
            if abs(row[f"{name}_mean"]) > RATIO_LIMIT * abs(row[f"{name}_talk"])]
