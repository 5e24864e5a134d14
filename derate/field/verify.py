# ============================================================================
# verify.py : sample variogram, whitened residuals and the KS test
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import solve_triangular
from scipy.stats import kstest

from .models import correlation

SIGNIFICANCE = 0.01


@dataclass
class Variogram:
    """Matheron estimate in bins (k - 1) p < h <= k p, with each bin's pair count and mean distance."""
    upper_um: np.ndarray
    distance_um: np.ndarray
    gamma: np.ndarray
    pairs: np.ndarray


def _binned(groups, pitch_um, per_pair):
    """Sums of the columns of per_pair(group, first, second, h) and pair counts, in bins (k - 1) p < h <= k p."""
    sums, counts = {}, {}
    for group in groups:
        first, second = np.triu_indices(group.sites.count, k=1)
        h = np.hypot(group.sites.x_um[first] - group.sites.x_um[second],
                     group.sites.y_um[first] - group.sites.y_um[second])
        bins = np.maximum(np.ceil(h / pitch_um - 1e-9), 1).astype(int)
        values = per_pair(group, first, second, h)
        dies = len(group.values)
        for number in np.unique(bins):
            inside = bins == number
            sums[number] = sums.get(number, 0.0) + np.sum(values[inside], axis=0)
            counts[number] = counts.get(number, 0) + dies * int(np.sum(inside))
    numbers = sorted(sums)
    return np.array(numbers), np.array([sums[n] for n in numbers]), np.array([counts[n] for n in numbers])


def sample_variogram(groups, pitch_um):
    """Half the mean squared difference over the pairs of every die in each bin of one pitch."""
    def squares_and_distances(group, first, second, h):
        squares = np.sum((group.values[:, first] - group.values[:, second]) ** 2, axis=0)
        return np.column_stack((squares, len(group.values) * h))

    numbers, sums, pairs = _binned(groups, pitch_um, squares_and_distances)
    return Variogram(numbers * pitch_um, sums[:, 1] / pairs, sums[:, 0] / (2.0 * pairs), pairs)


def model_variogram(groups, pitch_um, model, params, sigma, tau):
    """sigma^2 (1 - rho(h)) + tau^2 averaged over the same pairs as the sample variogram."""
    gamma = lambda group, first, second, h: len(group.values) * (
        sigma ** 2 * (1.0 - correlation(model, params, h)) + tau ** 2)
    _, sums, pairs = _binned(groups, pitch_um, gamma)
    return sums / pairs


def variogram_sse(sample, modelled):
    return float(np.sum((sample.gamma - modelled) ** 2))


# ----------------------------------------------------------------------------
# Whitening and the Kolmogorov-Smirnov test
# ----------------------------------------------------------------------------

def whiten(group, model, params, sigma, tau, means):
    """W = L^-1 (D - mu) / s with L L' = (1 - eta) Omega + eta I and s^2 = sigma^2 + tau^2."""
    total = sigma ** 2 + tau ** 2
    share = tau ** 2 / total
    matrix = (1.0 - share) * group.sites.matrix(model, params) + share * np.eye(group.sites.count)
    lower = np.linalg.cholesky(matrix)
    centred = group.values - np.asarray(means)[:, None]
    return solve_triangular(lower, centred.T, lower=True).T / math.sqrt(total)


def ks_rejects(p_value):
    return p_value < SIGNIFICANCE


def ks_test(residuals):
    """Statistic, p-value and decision at 1 % significance against N(0, 1)."""
    residuals = np.ravel(residuals)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise ValueError("KS test needs finite residuals")
    result = kstest(residuals, "norm")
    return float(result.statistic), float(result.pvalue), ks_rejects(float(result.pvalue))
