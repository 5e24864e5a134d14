# ============================================================================
# test_pocv.py : POCV derate tables from the full ones and the LVF's share
# ============================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from derate.derates.tables import (SIGMA_MULTIPLE, TableError, cell_derate, derate_tables, derates, lvf_share,
                                   pocv_derates, pocv_entry, stage_notes)
from derate.field.card import default_card
from test_chain import TRANSITIONS, synthetic_cell

CARD = default_card({"threshold_span_v": 0.0756, "length_axis": [0.923, 1.0, 1.027]}, "run", "test")


# ----------------------------------------------------------------------------
# One entry by hand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stages, late, early", [
    # full late 1.12 and early 0.88, sigma_r,rel 0.02 and k = 3
    (1, 1.12 / 1.06, 0.88 / 0.94),
    (8, 1.12 / (1 + 0.06 / math.sqrt(8)), 0.88 / (1 - 0.06 / math.sqrt(8))),
])
def test_pocv_entry_by_hand_at_one_and_eight_stages(stages, late, early):
    share = 0.02 / math.sqrt(stages)
    assert pocv_entry(1.12, share, 3.0, "late") == pytest.approx(late, rel=1e-12)
    assert pocv_entry(0.88, share, 3.0, "early") == pytest.approx(early, rel=1e-12)
    # written out: 1.12 / 1.0212132 and 0.88 / 0.9787868 at eight stages
    if stages == 8:
        assert pocv_entry(1.12, share, 3.0, "late") == pytest.approx(1.0967347, abs=1e-7)
        assert pocv_entry(0.88, share, 3.0, "early") == pytest.approx(0.8990722, abs=1e-7)


def test_pocv_entry_with_the_lvf_factor_gives_the_full_margin_back():
    share = 0.013
    full = 1.2
    assert pocv_entry(full, share, 3.0, "late") * (1 + 3.0 * share) == pytest.approx(full, rel=1e-14)


def test_pocv_entry_refuses_an_early_share_of_one_and_an_unknown_type():
    with pytest.raises(TableError, match="leaves no early delay"):
        pocv_entry(0.9, 1 / 3.0, 3.0, "early")
    assert pocv_entry(0.9, 1 / 3.0 - 1e-9, 3.0, "early") > 0
    with pytest.raises(TableError, match="neither early nor late"):
        pocv_entry(1.1, 0.01, 3.0, "worst")


# ----------------------------------------------------------------------------
# Whole tables
# ----------------------------------------------------------------------------

def test_pocv_depth_rule_lifts_a_magnitude_that_grows_with_depth():
    # the full raw magnitudes fall with depth, but the LVF share falls faster at depth 2
    full = derates(np.array([[0.04, 0.035, 0.02]]), 3.0)
    lvf = np.array([[0.03, 0.005, 0.004]])
    result = pocv_derates(full, lvf, 3.0)
    raw = [1.12 / 1.09, 1.105 / 1.015, 1.06 / 1.012]
    assert result["late_raw"][0].tolist() == pytest.approx(raw, rel=1e-12)
    assert raw[0] < raw[1]
    assert result["late"][0].tolist() == pytest.approx([raw[1], raw[1], raw[2]], rel=1e-12)
    early_raw = [0.88 / 0.91, 0.895 / 0.985, 0.94 / 0.988]
    assert result["early_raw"][0].tolist() == pytest.approx(early_raw, rel=1e-12)
    assert result["early"][0].tolist() == pytest.approx([early_raw[1], early_raw[1], early_raw[2]], rel=1e-12)


def test_pocv_early_floor_at_zero_stays_zero():
    full = derates(np.array([[0.5]]), 3.0)
    result = pocv_derates(full, np.array([[0.01]]), 3.0)
    assert result["early"][0, 0] == 0.0 and result["late"][0, 0] == pytest.approx(2.5 / 1.03)


@pytest.mark.parametrize("rise_first", [True, False])
def test_lvf_share_follows_the_kept_launch_edge_in_both_orders(rise_first):
    larger = SimpleNamespace(relative=np.array([[0.03, 0.01]]), lvf_relative=[0.004, 0.002])
    smaller = SimpleNamespace(relative=np.array([[0.02, 0.02]]), lvf_relative=[0.005, 0.001])
    chains = {"rise": larger, "fall": smaller} if rise_first else {"rise": smaller, "fall": larger}
    assert lvf_share(chains).tolist() == [[0.004, 0.001]]


def test_cell_pocv_tables_from_a_synthetic_cell():
    cell, items = synthetic_cell({"A": 0.5})
    derate = cell_derate(cell, items, CARD)
    chain = derate.chains["rise"]
    # sigma_r,rel / sqrt(N): each stage's random sigma is 0.5 ps, so the chain's LVF share is
    # sqrt(N) 0.5 ps over the chain's delay
    for column, stages in enumerate((1, 2, 3)):
        assert chain.lvf_relative[column] == pytest.approx(
            chain.random_relative[column] / math.sqrt(stages), rel=1e-12)
        assert chain.lvf_relative[column] == pytest.approx(
            math.sqrt(stages) * 0.0005 / chain.delays[column], rel=1e-9)

    late, early = derate.pocv["late"], derate.pocv["early"]
    assert np.all(late >= 1.0) and np.all(early <= 1.0)
    assert np.all(np.diff(late - 1.0, axis=1) <= 0) and np.all(np.diff(1.0 - early, axis=1) <= 0)
    assert np.all(late < derate.derates["late"])
    # before the depth rule, the POCV entry times the LVF factor is the full raw entry
    np.testing.assert_allclose(derate.pocv["late_raw"] * (1 + SIGMA_MULTIPLE * derate.lvf),
                               derate.derates["late_raw"], rtol=1e-12)

    kinds = {kind: derate_tables(derate, CARD, kind=kind) for kind in ("full", "pocv")}
    assert kinds["pocv"][1].values[0][0] == pytest.approx(float(late[0, 0]))
    assert kinds["full"][1].values[0][0] == pytest.approx(float(derate.derates["late"][0, 0]))
    with pytest.raises(TableError, match="neither full nor pocv"):
        derate_tables(derate, CARD, kind="ocv")


def test_stage_notes_carry_the_whole_stage_sigma_on_the_cell_grid():
    cell, items = synthetic_cell({"A": 0.5})
    derate = cell_derate(cell, items, CARD)
    notes = stage_notes(derate)
    assert notes[0].startswith(f"cell: stage sigma of cell_rise (ns) at transitions "
                               f"{','.join(f'{value:.10g}' for value in TRANSITIONS)} ns and loads")
    # a1 = 0.5 ns/V, b1 = 0.01 and 0.5 ps of random part at every point
    sigma = math.sqrt((0.5 * CARD.fields["threshold"].sigma) ** 2 + (0.01 * CARD.fields["length"].sigma) ** 2
                      + 0.0005 ** 2)
    first = float(notes[0].split(": ")[-1].split(";")[0].split(",")[0])
    assert first == pytest.approx(sigma, rel=1e-9)
