# ============================================================================
# test_field_verify.py : variogram, whitening and KS test against hand figures
# ============================================================================

import math

import numpy as np
import pytest

from derate.field.likelihood import Group
from derate.field.models import Sites
from derate.field.verify import (SIGNIFICANCE, ks_rejects, ks_test, model_variogram, sample_variogram,
                                 variogram_sse, whiten)

RHO = math.exp(-1.0)


def group(x, y, values):
    return Group(Sites.at(np.asarray(x, float), np.asarray(y, float)), np.atleast_2d(values).astype(float),
                 [f"d{number}" for number in range(np.atleast_2d(values).shape[0])])


# ----------------------------------------------------------------------------
# Variogram
# ----------------------------------------------------------------------------

def test_three_site_die_variogram_by_hand():
    # Sites (0, 0), (100, 0), (0, 100) um with values 1, 3, 7.
    # One pitch: pairs 1-3 and 1-7, (4 + 36) / (2 * 2) = 10.
    # Second bin: pair 3-7 at 141.4 um, 16 / 2 = 8.
    # The plain mean of squares would give 20 and 16.
    sample = sample_variogram([group([0, 100, 0], [0, 0, 100], [1, 3, 7])], 100.0)
    assert list(sample.upper_um) == [100.0, 200.0]
    assert list(sample.pairs) == [2, 1]
    assert sample.gamma == pytest.approx([10.0, 8.0])
    assert sample.distance_um == pytest.approx([100.0, 100.0 * math.sqrt(2.0)])


def test_variogram_pools_dies_by_pair_count():
    one = sample_variogram([group([0, 100], [0, 0], [[0, 2], [0, 4]])], 100.0)
    assert one.gamma == pytest.approx([(4 + 16) / 4])
    assert list(one.pairs) == [2]


def test_model_variogram_carries_the_nugget_at_every_separation():
    # With tau, a map whose sample variogram equals sigma^2 (1 - rho) + tau^2 has zero SSE;
    # the same fit without tau^2 would be off by tau^2 in each bin.
    sites = group([0, 100, 0], [0, 0, 100], [0, 0, 0])
    sigma, tau, params = 2.0, 0.5, {"length_um": 100.0}
    modelled = model_variogram([sites], 100.0, "exponential", params, sigma, tau)
    assert modelled == pytest.approx([sigma ** 2 * (1 - RHO) + tau ** 2,
                                      sigma ** 2 * (1 - math.exp(-math.sqrt(2.0))) + tau ** 2])
    sample = sample_variogram([sites], 100.0)
    sample.gamma = modelled.copy()
    assert variogram_sse(sample, modelled) == 0.0
    without = model_variogram([sites], 100.0, "exponential", params, sigma, 0.0)
    assert variogram_sse(sample, without) == pytest.approx(2 * tau ** 4)


def test_known_nugget_map_prefers_the_fit_with_its_nugget():
    # 4,000 draws of two sites with tau = 0.5: the nugget model's SSE is far below the one without it.
    rng = np.random.default_rng(11)
    sigma, tau = 1.0, 0.5
    lower = np.linalg.cholesky(np.array([[1.0, RHO], [RHO, 1.0]]))
    values = sigma * rng.standard_normal((4000, 2)) @ lower.T + tau * rng.standard_normal((4000, 2))
    dies = group([0, 100], [0, 0], values)
    sample = sample_variogram([dies], 100.0)
    with_nugget = variogram_sse(sample, model_variogram([dies], 100.0, "exponential", {"length_um": 100.0},
                                                        sigma, tau))
    without = variogram_sse(sample, model_variogram([dies], 100.0, "exponential", {"length_um": 100.0},
                                                    math.sqrt(sigma ** 2 + tau ** 2), 0.0))
    assert with_nugget < 0.1 * without


# ----------------------------------------------------------------------------
# Whitening
# ----------------------------------------------------------------------------

def test_two_site_whitening_by_hand():
    # mu 1, sigma 2, rho = e^-1, D = (3, 0): e = (2, -1).
    # w1 = 2 / 2 = 1, w2 = (-1 - 2 rho) / (2 sqrt(1 - rho^2)) = -0.933331.
    # The upper factor would give (1.197810, -0.537708).
    white = whiten(group([0, 100], [0, 0], [3, 0]), "exponential", {"length_um": 100.0}, 2.0, 0.0, [1.0])
    assert white[0] == pytest.approx([1.0, (-1 - 2 * RHO) / (2 * math.sqrt(1 - RHO ** 2))], rel=1e-12)
    assert white[0][1] == pytest.approx(-0.933331, abs=1e-6)


def test_whitening_with_a_nugget_uses_the_total_variance():
    # sigma^2 = tau^2 = 2: s = 2, eta = 1/2, off-diagonal r = rho / 2.
    white = whiten(group([0, 100], [0, 0], [3, 0]), "exponential", {"length_um": 100.0},
                   math.sqrt(2.0), math.sqrt(2.0), [1.0])
    r = RHO / 2
    assert white[0] == pytest.approx([1.0, (-1 - 2 * r) / (2 * math.sqrt(1 - r ** 2))], rel=1e-12)


# ----------------------------------------------------------------------------
# Kolmogorov-Smirnov
# ----------------------------------------------------------------------------

def test_ks_statistic_of_three_residuals_by_hand():
    # Phi(-1) = 0.158655, Phi(0.2) = 0.579260, Phi(0.9) = 0.815940.
    # D+ = max(1/3 - 0.158655, 2/3 - 0.579260, 1 - 0.815940) = 0.184060
    # D- = max(0.158655, 0.579260 - 1/3, 0.815940 - 2/3) = 0.245927
    statistic, p_value, rejected = ks_test([0.9, -1.0, 0.2])
    assert statistic == pytest.approx(0.245927, abs=1e-6)
    assert 0.0 < p_value <= 1.0 and not rejected


def test_ks_decision_at_one_percent_significance():
    assert SIGNIFICANCE == 0.01
    assert ks_rejects(0.0099) and not ks_rejects(0.0101) and not ks_rejects(0.01)


def test_ks_rejects_residuals_of_the_wrong_scale():
    residuals = 3.0 * np.random.default_rng(2).standard_normal(400)
    assert ks_test(residuals)[2]


@pytest.mark.parametrize("residuals", [[], [0.1, math.nan], [math.inf]])
def test_ks_refuses_empty_or_non_finite_residuals(residuals):
    with pytest.raises(ValueError):
        ks_test(residuals)
