# ============================================================================
# test_field_models.py : correlation models and distinct-offset geometry
# ============================================================================

import math

import numpy as np
import pytest

from derate.field import models
from derate.field.models import ModelError, Sites, correlation, effective_range, exponential, matern


def test_exponential_is_a_length_form():
    assert exponential(300.0, 300.0) == pytest.approx(math.exp(-1.0))
    assert exponential(0.0, 300.0) == 1.0


def test_matern_at_half_is_exponential_with_length_theta1_over_root_two():
    h = np.array([0.0, 50.0, 100.0, 400.0])
    assert matern(h, 300.0, 0.5) == pytest.approx(np.exp(-math.sqrt(2.0) * h / 300.0), rel=1e-12)


def test_matern_at_three_halves_matches_its_closed_form():
    h = np.array([25.0, 100.0, 700.0])
    z = 2.0 * h * math.sqrt(1.5) / 400.0
    assert matern(h, 400.0, 1.5) == pytest.approx((1.0 + z) * np.exp(-z), rel=1e-12)


def test_matern_with_a_large_range_decays_slower():
    # The within-die paper's Section IV.B says the opposite; theta1 is a range.
    assert matern(200.0, 900.0, 0.1)[()] > matern(200.0, 90.0, 0.1)[()]


def test_matern_stays_finite_at_long_range_and_small_smoothness():
    values = matern(np.array([1e-3, 1.0, 1e4, 1e6]), 30.0, 0.005)
    assert np.all(np.isfinite(values)) and np.all(values >= 0) and np.all(values <= 1)


def test_unknown_model_is_refused():
    with pytest.raises(ModelError, match="spherical"):
        correlation("spherical", {}, np.array([1.0]))


def test_effective_range_is_where_correlation_is_five_percent():
    assert effective_range("exponential", {"length_um": 300.0}) == pytest.approx(300.0 * math.log(20.0))
    assert effective_range("matern", {"range_um": 300.0, "smoothness": 0.5}) == pytest.approx(
        300.0 / math.sqrt(2.0) * math.log(20.0), rel=1e-7)
    for params in ({"range_um": 90.0, "smoothness": 0.08}, {"range_um": 400.0, "smoothness": 2.5}):
        assert matern(effective_range("matern", params), **params)[()] == pytest.approx(0.05, rel=1e-6)


def test_grid_order_runs_down_each_column():
    sites = Sites.grid(3, 2, 100.0)
    assert list(sites.x_um) == [0, 0, 100, 100, 200, 200]
    assert list(sites.y_um) == [0, 100, 0, 100, 0, 100]


def test_matern_is_evaluated_once_for_each_distinct_distance(monkeypatch):
    sites = Sites.grid(18, 11, 100.0)
    calls = []
    original = models.matern

    def counted(h, range_um, smoothness):
        calls.append(np.size(h))
        return original(h, range_um, smoothness)

    monkeypatch.setattr(models, "matern", counted)
    matrix = sites.matrix("matern", {"range_um": 300.0, "smoothness": 0.3})
    assert calls == [len(sites.distances)] and len(sites.distances) <= 198

    h = np.hypot(sites.x_um[:, None] - sites.x_um[None, :], sites.y_um[:, None] - sites.y_um[None, :])
    assert matrix == pytest.approx(original(h, 300.0, 0.3), rel=1e-12, abs=1e-15)
