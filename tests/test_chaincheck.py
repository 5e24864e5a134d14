# ============================================================================
# test_chaincheck.py : chain Monte Carlo draws and verdicts
# ============================================================================

import math
import types

import numpy as np
import pytest

from derate.derates.chaincheck import (CHAIN_LIMIT, SLEW_LIMIT, ChainCheckError, chain_statistics, field_factor, margin_verdict,
                                       sample_points, slew_verdict)
from derate.derates.tables import TableError
from derate.field.card import default_card
from derate.cells.mismatch import read_mismatch
from fakerunner import FakeRunner

CARD = default_card({"threshold_span_v": 0.0756, "length_axis": [0.923, 1.0, 1.027]}, "run", "test")


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1 + CHAIN_LIMIT + 1e-9, 1 - CHAIN_LIMIT - 1e-9])
def test_margin_just_past_the_bound_fails_in_both_directions(ratio):
    assert "outside 20 %" in margin_verdict(0.05 * ratio, 0.05, "chain")


@pytest.mark.parametrize("ratio", [1 + CHAIN_LIMIT - 1e-9, 1 - CHAIN_LIMIT + 1e-9, 1.0])
def test_margin_just_inside_the_bound_passes(ratio):
    assert margin_verdict(0.05 * ratio, 0.05, "chain") is None


def test_margin_against_an_empty_table_value_fails():
    assert "cannot be compared" in margin_verdict(0.05, 0.0, "chain")
    assert "cannot be compared" in margin_verdict(float("nan"), 0.05, "chain")


@pytest.mark.parametrize("ratio", [1 + SLEW_LIMIT + 1e-9, 1 - SLEW_LIMIT - 1e-9])
def test_slew_prediction_just_past_the_bound_fails_in_both_directions(ratio):
    assert "outside 5 %" in slew_verdict(0.002 * ratio, 0.002, "chain")


def test_slew_prediction_inside_the_bound_and_an_empty_direct_run():
    assert slew_verdict(0.002 * (1 + SLEW_LIMIT - 1e-9), 0.002, "chain") is None
    assert "cannot be compared" in slew_verdict(0.002, 0.0, "chain")


def test_chain_statistics_by_hand():
    figures = chain_statistics([0.10, 0.12, 0.14], 3.0)
    assert figures["mean_ns"] == pytest.approx(0.12)
    assert figures["sigma_ns"] == pytest.approx(0.02)
    assert figures["margin"] == pytest.approx(0.5)
    assert figures["quantile_margin"] == pytest.approx((0.14 - 0.025 * 2 * 0.02) / 0.12 - 1.0)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_field_factor_reproduces_the_correlation_even_on_one_site():
    field = CARD.fields["threshold"]
    for distance in (0.0, 1972.308):
        factor = field_factor(field, 8, distance)
        x = np.arange(8) * distance / 7
        expected = np.exp(-np.abs(x[:, None] - x[None, :]) / field.params["length_um"])
        assert np.allclose(factor @ factor.T, expected, atol=1e-12)


def test_field_factor_refuses_a_matrix_below_its_floor(monkeypatch):
    import derate.derates.chaincheck as chaincheck
    monkeypatch.setattr(chaincheck, "correlation", lambda model, params, h: np.where(h > 0, 1.1, 1.0))
    with pytest.raises(TableError, match="eigenvalue"):
        field_factor(CARD.fields["threshold"], 3, 100.0)


def test_sample_points_share_the_field_on_one_site_and_draw_mismatch_per_transistor(kit):
    subckt = kit.subckt("sg13g2_nand2_1")
    laws = read_mismatch(kit.corner_library(), "mos_tt_mismatch")
    (point,) = sample_points(subckt, laws, CARD, 3, 0.0, 5099, 1)
    again = sample_points(subckt, laws, CARD, 3, 0.0, 5099, 1)

    assert again == [point]
    device = subckt.devices[0]
    thresholds = [stage[device.name]["delvto"] for stage in point]
    assert len(set(thresholds)) == 3
    # the field is shared on one site, so stage differences are mismatch only, a few kit sigmas at most
    sigma = laws[device.model].sigmas(device)["delvto"]
    assert max(thresholds) - min(thresholds) < 8 * sigma
    assert set(point[0]) == {item.name for item in subckt.devices}
    assert set(point[0][device.name]) == {"delvto", "factuo", "w", "l"}


def test_sample_spread_matches_the_card_and_the_kit(kit):
    subckt = kit.subckt("sg13g2_nand2_1")
    laws = read_mismatch(kit.corner_library(), "mos_tt_mismatch")
    device = subckt.devices[0]
    points = sample_points(subckt, laws, CARD, 2, 0.0, 77, 2000)
    first = np.array([point[0][device.name]["delvto"] for point in points])
    second = np.array([point[1][device.name]["delvto"] for point in points])
    kit_sigma = laws[device.model].sigmas(device)["delvto"]
    field_sigma = CARD.fields["threshold"].sigma

    # both stages see one field value and their own mismatch
    assert np.std(first) == pytest.approx(np.hypot(field_sigma, kit_sigma), rel=0.05)
    assert np.std(first - second) == pytest.approx(np.sqrt(2) * kit_sigma, rel=0.05)


def test_a_nugget_card_draws_one_threshold_shift_a_stage_of_its_cell_sigma(kit):
    import dataclasses

    subckt = kit.subckt("sg13g2_nand2_1")
    laws = read_mismatch(kit.corner_library(), "mos_tt_mismatch")
    card = dataclasses.replace(CARD, random_used="nugget", nugget_cell_sigma_v=0.0179)
    points = sample_points(subckt, laws, card, 2, 0.0, 77, 2000)
    first, last = subckt.devices[0], subckt.devices[-1]
    for point in points[:5]:
        for stage in point:
            assert stage[first.name]["delvto"] == stage[last.name]["delvto"]
            assert stage[first.name]["w"] == laws[first.model].nominal_value(first, "w")
    # one field value for both stages on one site, and each stage's own cell draw
    difference = np.array([point[0][first.name]["delvto"] - point[1][first.name]["delvto"] for point in points])
    assert np.std(difference, ddof=1) == pytest.approx(0.0179 * math.sqrt(2), rel=0.05)
    # the kit's branch draws as before
    assert sample_points(subckt, laws, CARD, 2, 0.0, 77, 3) == sample_points(subckt, laws, CARD, 2, 0.0, 77, 3)


# ----------------------------------------------------------------------------
# Chain Monte Carlo in chunks
# ----------------------------------------------------------------------------

class ChainRunner(FakeRunner):
    """Stands in for ngspice: each point settles where its edge went, and its chain delay is
    0.4 ns plus 1 ps times its sample number at its distance, read from the deck's label."""

    def __init__(self, vdd):
        super().__init__()
        self.vdd = vdd

    def rows(self, deck):
        from derate.derates.chaindeck import _edge_list
        first = int(deck.meta["label"].rsplit("-s", 1)[1].split("-")[0])
        (launch,) = deck.meta["launches"]
        edges = _edge_list(deck.meta["arc"], deck.meta["stages"], launch)
        rows = []
        for k in range(deck.points):
            row = {"k": float(k), f"{launch}_chain": 0.4e-9 + (first + k) * 1e-12}
            for stage in range(1, deck.meta["stages"] + 1):
                row[f"{launch}_delay_{stage}"] = 0.05e-9
                row[f"{launch}_slew_{stage}"] = 0.03e-9
                row[f"{launch}_settle_{stage}"] = self.vdd if edges[stage] == "rise" else 0.0
            rows.append(row)
        return rows


def test_chain_monte_carlo_runs_its_samples_in_chunks_and_takes_each_once(kit, nand_arc):
    from derate.cells.kit import corner
    from derate.derates.chaincheck import chain_monte_carlo
    condition = corner("tt")
    point = types.SimpleNamespace(slews={"rise": 0.0452, "fall": 0.0452}, load_pf=0.0038)
    chain = types.SimpleNamespace(point=point, relative=np.ones((2, 10)))
    derate = types.SimpleNamespace(arc=nand_arc, chains={"rise": chain, "fall": chain}, distances=(0.0, 1972.31),
                                   derates={"late": np.full((2, 10), 1.1), "late_raw": np.full((2, 10), 1.1)})
    laws = read_mismatch(kit.corner_library(), "mos_tt_mismatch")
    runner = ChainRunner(condition.vdd)
    result = chain_monte_carlo(kit, condition, derate, laws, CARD, runner, 3.0, samples=200, stages=8, chunk=25)
    assert len(runner.decks) == 16 and {deck.points for deck in runner.decks} == {25}
    delays = 0.4 + np.arange(200) * 1e-3
    for row in result["rows"]:
        assert row["samples"] == 200
        assert row["mean_ns"] == pytest.approx(delays.mean(), rel=1e-12)
        assert row["sigma_ns"] == pytest.approx(delays.std(ddof=1), rel=1e-12)
    with pytest.raises(ChainCheckError, match="do not split into chunks"):
        chain_monte_carlo(kit, condition, derate, laws, CARD, runner, 3.0, samples=210, stages=8, chunk=25)
