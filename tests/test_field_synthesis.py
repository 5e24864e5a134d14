# ============================================================================
# test_field_synthesis.py : synthesis, its check and the default card
# ============================================================================

import math

import numpy as np
import pytest

from derate.field.card import Field, default_card, read_card
from derate.field.check import (MEAN_LIMIT, PITCH_LIMIT, SITE_LIMIT, CheckError, check_card, draw_figures,
                                expected, judge)
from derate.field.maps import read_map
from derate.field.models import Sites
from derate.field.synthesis import SynthesisError, draw, synthesise_maps

RHO = math.exp(-1.0)
DEFAULT_CARD = "cards/field_default_tt.toml"
NUGGET_CARD = "tests/cases/field_card_nugget.toml"


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def test_two_site_draw_by_hand():
    # D = mu + sigma L W + tau E with L = [[1, 0], [rho, sqrt(1 - rho^2)]], W drawn before E.
    item = Field("threshold", "V", 0.5, 2.0, 0.25, "exponential", {"length_um": 100.0})
    values = draw(item, Sites.at([0.0, 100.0], [0.0, 0.0]), 1, seed=9)
    rng = np.random.default_rng(9)
    w = rng.standard_normal((1, 2))[0]
    e = rng.standard_normal((1, 2))[0]
    assert values[0] == pytest.approx([0.5 + 2.0 * w[0] + 0.25 * e[0],
                                       0.5 + 2.0 * (RHO * w[0] + math.sqrt(1 - RHO ** 2) * w[1]) + 0.25 * e[1]],
                                      rel=1e-12)


def test_same_seed_same_dies_other_seed_other_dies():
    item = read_card(NUGGET_CARD).fields["threshold"]
    sites = Sites.grid(4, 3, 100.0)
    assert np.array_equal(draw(item, sites, 3, 5), draw(item, sites, 3, 5))
    assert not np.allclose(draw(item, sites, 3, 5), draw(item, sites, 3, 6))


def test_matrix_without_a_cholesky_factor_is_an_error():
    item = Field("threshold", "V", 0.0, 1.0, 0.0, "matern", {"range_um": 1e6, "smoothness": 5.0})
    with pytest.raises(SynthesisError, match="not positive definite"):
        draw(item, Sites.grid(18, 11, 100.0), 1, 1)


def test_synthesised_maps_record_the_seed_and_read_back(tmp_path):
    card = read_card(NUGGET_CARD)
    path = synthesise_maps(card, "threshold", 3, 77, tmp_path / "maps.csv", "snowdrift-derate test")
    die_map = read_map(path)
    assert any("seed: 77" in line for line in die_map.comments)
    assert [die.name for die in die_map.dies] == ["d1", "d2", "d3"]
    assert die_map.unit == "V" and die_map.pitch_um == 100.0 and len(die_map.dies[0].value) == 198
    values = draw(card.fields["threshold"], Sites.grid(18, 11, 100.0), 3, 77)
    assert die_map.dies[2].value == pytest.approx(values[2], rel=1e-8)


def test_unknown_field_is_refused(tmp_path):
    with pytest.raises(SynthesisError, match="voltage"):
        synthesise_maps(read_card(NUGGET_CARD), "voltage", 1, 1, tmp_path / "maps.csv", "test")


# ----------------------------------------------------------------------------
# Synthesis check
# ----------------------------------------------------------------------------

def test_expected_figures_by_hand():
    # sigma^2 (1 - exp(-100/300)) + tau^2 for the nugget card's threshold field.
    _, want = expected(NUGGET_CARD)
    assert want["threshold"]["total"] == pytest.approx(0.0178 ** 2 + 0.0054 ** 2, rel=1e-12)
    assert want["threshold"]["pitch"] == pytest.approx(0.0178 ** 2 * 0.283469 + 0.0054 ** 2, rel=1e-5)
    z = 2 * 100 * math.sqrt(1.5) / 400
    assert want["length"]["pitch"] == pytest.approx(0.0063 ** 2 * (1 - (1 + z) * math.exp(-z)) + 0.002 ** 2,
                                                    rel=1e-9)


def test_draw_figures_by_hand():
    # Three sites in a row at 100 um, two draws. Site variances (ddof 1): 2, 0, 8.
    # One-pitch pairs 1-2 and 2-3: squares (1, 4) and (1, 4), mean 2.5, half 1.25.
    values = np.array([[0.0, 1.0, 3.0], [2.0, 1.0, -1.0]])
    figures = draw_figures(values, np.array([0.0, 100.0, 200.0]), np.zeros(3), 100.0)
    assert list(figures["site"]) == pytest.approx([2.0, 0.0, 8.0])
    assert figures["mean"] == pytest.approx(10.0 / 3.0)
    assert figures["pitch"] == pytest.approx(1.25)


def figures(mean, sites, pitch):
    return {"mean": mean, "site": np.asarray(sites, float), "pitch": pitch}


XS, YS = np.array([0.0, 100.0]), np.array([0.0, 0.0])
WANT = {"total": 1.0, "pitch": 1.0}


@pytest.mark.parametrize("mean, passes", [(1 + MEAN_LIMIT - 1e-4, True), (1 + MEAN_LIMIT + 1e-4, False),
                                          (1 - MEAN_LIMIT - 1e-4, False)])
def test_mean_site_variance_limit(mean, passes):
    result = judge(figures(mean, [1.0, 1.0], 1.0), WANT, XS, YS)
    assert (not result["failures"]) is passes
    assert passes or "mean site variance" in result["failures"][0]


@pytest.mark.parametrize("site, passes", [(1 + SITE_LIMIT - 1e-4, True), (1 + SITE_LIMIT + 1e-4, False),
                                          (1 - SITE_LIMIT - 1e-4, False)])
def test_single_site_limit(site, passes):
    result = judge(figures(1.0, [1.0, site], 1.0), WANT, XS, YS)
    assert (not result["failures"]) is passes
    assert passes or "site variance at (100, 0) um" in result["failures"][0]


@pytest.mark.parametrize("pitch, passes", [(1 + PITCH_LIMIT - 1e-4, True), (1 + PITCH_LIMIT + 1e-4, False),
                                           (1 - PITCH_LIMIT - 1e-4, False)])
def test_variogram_at_one_pitch_limit(pitch, passes):
    result = judge(figures(1.0, [1.0, 1.0], pitch), WANT, XS, YS)
    assert (not result["failures"]) is passes
    assert passes or "variogram at one pitch" in result["failures"][0]


@pytest.mark.parametrize("sites, worst", [([1.1, 0.85], 1), ([0.85, 1.1], 0), ([1.15, 0.9], 0)])
def test_worst_site_is_furthest_from_one_in_either_order(sites, worst):
    result = judge(figures(1.0, sites, 1.0), WANT, XS, YS)
    assert result["worst_site"][0] == XS[worst]
    assert result["site_low"] == min(sites) and result["site_high"] == max(sites)


@pytest.mark.parametrize("card", [DEFAULT_CARD, NUGGET_CARD])
def test_committed_cards_pass_the_check(card):
    results = check_card(card)
    assert set(results) == {"threshold", "length"}
    assert all(not result["failures"] and result["draws"] == 2000 for result in results.values())


def test_too_few_draws_fail_the_check():
    assert any(result["failures"] for result in check_card(NUGGET_CARD, draws=20).values())


def test_check_of_a_missing_or_garbled_card_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check_card(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(open(NUGGET_CARD).read().replace("sigma                 = 0.0178", "sigma = [0.0178"))
    with pytest.raises(CheckError, match="cannot read"):
        check_card(garbled)
    unitless = tmp_path / "unitless.toml"
    unitless.write_text(open(NUGGET_CARD).read().replace("correlation_length_um", "correlation_length"))
    with pytest.raises(CheckError, match="correlation_length_um"):
        check_card(unitless)


def test_grid_without_a_one_pitch_pair_cannot_be_checked():
    with pytest.raises(CheckError, match="one pitch"):
        draw_figures(np.zeros((3, 2)), np.array([0.0, 300.0]), np.zeros(2), 100.0)


# ----------------------------------------------------------------------------
# Default card
# ----------------------------------------------------------------------------

def test_committed_default_card_follows_the_kit_spread(kit_spread):
    built = default_card(kit_spread, "run", "test")
    committed = read_card(DEFAULT_CARD)
    for name in ("threshold", "length"):
        assert committed.fields[name].sigma == pytest.approx(built.fields[name].sigma, rel=1e-6)
        assert committed.fields[name].params == built.fields[name].params
    assert committed.kind == "default" and committed.random_used == "kit_mismatch"
    assert (committed.columns, committed.rows, committed.pitch_um) == (18, 11, 100.0)
