# ============================================================================
# test_field_likelihood.py : profile likelihood, REML and the fit
# ============================================================================

import math

import numpy as np
import pytest

from derate.field import likelihood
from derate.field.card import read_card
from derate.field.likelihood import FitError, Group, fit, groups_of, profile_loglik
from derate.field.maps import read_map, write_map
from derate.field.models import Sites
from derate.field.synthesis import card_sites, draw

RHO = math.exp(-1.0)
NUGGET_CARD = "tests/cases/field_card_nugget.toml"


def two_sites(values):
    return [Group(Sites.at([0.0, 100.0], [0.0, 0.0]), np.atleast_2d(np.asarray(values, float)), ["d1"])]


# ----------------------------------------------------------------------------
# Two sites by hand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.0, 0.25])
def test_two_site_profile_loglik_by_hand(share):
    # R = [[1, r], [r, 1]], r = (1 - eta) rho, D = (2, 0):
    # mu = 1, e = (1, -1), Q = 2 / (1 - r), s2 = Q / 2 = 1 / (1 - r),
    # l = -1/2 log(1 - r^2) - log(s2) - 1.
    r = (1.0 - share) * RHO
    s2 = 1.0 / (1.0 - r)
    value, fitted_s2, means = profile_loglik(two_sites([2.0, 0.0]), "exponential", {"length_um": 100.0}, share)
    assert means == pytest.approx([1.0])
    assert fitted_s2 == pytest.approx(s2, rel=1e-12)
    assert value == pytest.approx(-0.5 * math.log(1 - r ** 2) - math.log(s2) - 1.0, rel=1e-12)
    if share == 0.0:
        assert value == pytest.approx(-1.385968, abs=1e-6)


def test_two_site_reml_by_hand():
    # 1' R^-1 1 = 2 / (1 + r); s2 = Q / (n - 1) = 2 / (1 - r);
    # l = -1/2 log(1 - r^2) - 1/2 log(2 / (1 + r)) - 1/2 log(s2) - 1/2.
    r = RHO
    s2 = 2.0 / (1.0 - r)
    value, fitted_s2, _ = profile_loglik(two_sites([2.0, 0.0]), "exponential", {"length_um": 100.0}, 0.0,
                                         reml=True)
    assert fitted_s2 == pytest.approx(s2, rel=1e-12)
    assert value == pytest.approx(-0.5 * math.log(1 - r ** 2) - 0.5 * math.log(2 / (1 + r))
                                  - 0.5 * math.log(s2) - 0.5, rel=1e-12)


def test_closed_form_mean_weighs_correlated_sites_less():
    # Sites 0 and 1 are close, site 2 far: mu lies nearer the lone site than the plain mean.
    groups = [Group(Sites.at([0.0, 10.0, 1000.0], [0.0, 0.0, 0.0]), np.array([[0.0, 0.0, 3.0]]), ["d1"])]
    _, _, means = profile_loglik(groups, "exponential", {"length_um": 100.0}, 0.0)
    assert means[0] > 1.0


def test_matrix_that_is_not_positive_definite_scores_minus_infinity():
    groups = [Group(Sites.at([0.0, 0.0, 100.0], [0.0, 0.0, 0.0]), np.array([[1.0, 2.0, 0.0]]), ["d1"])]
    value, _, _ = profile_loglik(groups, "exponential", {"length_um": 100.0}, 0.0)
    assert value == -math.inf
    assert math.isfinite(profile_loglik(groups, "exponential", {"length_um": 100.0}, 0.1)[0])


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn_groups():
    card = read_card(NUGGET_CARD)
    sites = card_sites(card)
    values = draw(card.fields["threshold"], sites, 8, seed=4)
    return [Group(sites, values, [f"d{number}" for number in range(8)])], card


def test_exponential_fit_with_nugget_recovers_the_drawn_card(drawn_groups):
    groups, card = drawn_groups
    result = fit(groups, "exponential", True, card.pitch_um)
    item = card.fields["threshold"]
    assert result.converged and not result.on_bound
    assert result.sigma == pytest.approx(item.sigma, rel=0.15)
    assert result.tau == pytest.approx(item.nugget, rel=0.2)
    assert result.params["length_um"] == pytest.approx(item.params["length_um"], rel=0.3)
    assert result.parameters == 8 + 1 + 2


def test_paper_model_has_no_nugget_and_a_lower_likelihood(drawn_groups):
    groups, card = drawn_groups
    paper = fit(groups, "exponential", False, card.pitch_um)
    nugget = fit(groups, "exponential", True, card.pitch_um)
    assert paper.tau == 0.0 and nugget.loglik > paper.loglik


def test_reml_reports_a_longer_range_than_ml(drawn_groups):
    groups, card = drawn_groups
    ml = fit(groups, "exponential", True, card.pitch_um)
    reml = fit(groups, "exponential", True, card.pitch_um, reml=True)
    assert reml.method == "REML" and reml.params["length_um"] > ml.params["length_um"]


def test_matern_smoothness_stays_inside_its_bounds(drawn_groups):
    groups, card = drawn_groups
    result = fit(groups, "matern", True, card.pitch_um)
    assert 0.005 <= result.params["smoothness"] <= 5.0


def test_white_data_end_on_the_length_bound():
    rng = np.random.default_rng(3)
    sites = Sites.grid(8, 6, 100.0)
    result = fit([Group(sites, rng.standard_normal((4, sites.count)), list("abcd"))], "exponential", False, 100.0)
    assert "length_um" in result.on_bound


def test_fit_that_runs_out_of_iterations_says_so(drawn_groups, monkeypatch):
    groups, card = drawn_groups
    monkeypatch.setattr(likelihood, "ITERATION_LIMIT", 3)
    result = fit(groups, "matern", True, card.pitch_um)
    assert not result.converged and result.iterations <= 3


def test_groups_of_a_map_sort_sites_and_refuse_a_small_die(tmp_path):
    path = write_map(tmp_path / "map.csv", [], "V", 100.0, 1.0, 1.0,
                     [("a", [1, 0, 0], [0, 1, 0], [3.0, 2.0, 1.0]), ("b", [0, 1], [0, 0], [1.0, 2.0])])
    with pytest.raises(FitError, match="die b has 2 sites"):
        groups_of(read_map(path))
    groups = groups_of(read_map(path), dies={"a"})
    assert list(groups[0].values[0]) == [1.0, 2.0, 3.0]
    assert list(groups[0].sites.x_um) == [0.0, 0.0, 100.0]
