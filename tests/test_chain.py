# ============================================================================
# test_chain.py : chain steady state, slew hand-on and chain derates
# ============================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from derate.derates.chain import (ChainError, Operating, OutsideAxis, chain_change, nominal_delay,
                                  points_below, stage_edges, steady_state, table_slope, table_value)
from derate.derates.tables import (TableError, arc_sigma, check_matrix, depth_rule, derates, distances,
                                   largest, mean_correlation)
from derate.field.card import Field
from linearfit import linear_fit

TRANSITIONS = [0.02, 0.06, 0.2]
LOADS = [0.001, 0.01]


def linear_table(at_zero, per_transition, per_load):
    return np.array([[at_zero + per_transition * t + per_load * c for c in LOADS] for t in TRANSITIONS])


def tables(rise=(0.010, 0.5, 4.0), fall=(0.004, 0.3, 2.0)):
    return {"rise_transition": linear_table(*rise), "fall_transition": linear_table(*fall),
            "cell_rise": linear_table(0.02, 0.2, 3.0), "cell_fall": linear_table(0.015, 0.1, 2.5)}


def arc(sense):
    return SimpleNamespace(key="cell/A->Y/none", sense=sense)


# ----------------------------------------------------------------------------
# Edges and table reading
# ----------------------------------------------------------------------------

def test_stage_edges_alternate_only_on_an_inverting_arc():
    assert stage_edges("negative_unate", "rise", 3) == ["fall", "rise", "fall"]
    assert stage_edges("positive_unate", "fall", 2) == ["fall", "fall"]
    with pytest.raises(ChainError, match="non_unate"):
        stage_edges("non_unate", "rise", 2)


def test_table_value_and_slope_off_the_grid_and_in_the_last_interval():
    # corners all differ, so a swapped axis or index shows
    table = np.array([[1.0, 2.0], [3.0, 7.0], [4.0, 11.0]])
    value = table_value(TRANSITIONS, LOADS, table, 0.13, 0.004)
    u, w = (0.13 - 0.06) / 0.14, (0.004 - 0.001) / 0.009
    expected = (1 - u) * (1 - w) * 3.0 + u * (1 - w) * 4.0 + (1 - u) * w * 7.0 + u * w * 11.0
    assert value == pytest.approx(expected, rel=1e-12)
    assert table_slope(TRANSITIONS, LOADS, table, 0.13, 0.004) == pytest.approx(
        ((1 - w) * 1.0 + w * 4.0) / 0.14, rel=1e-12)


def test_table_value_below_the_axis_is_refused_unless_extended():
    table = linear_table(0.01, 0.5, 4.0)
    with pytest.raises(OutsideAxis):
        table_value(TRANSITIONS, LOADS, table, 0.019, 0.005)
    assert table_value(TRANSITIONS, LOADS, table, 0.01, 0.005, extend=True) == pytest.approx(
        0.01 + 0.5 * 0.01 + 4.0 * 0.005)


# ----------------------------------------------------------------------------
# Steady state
# ----------------------------------------------------------------------------

def test_inverting_chain_takes_the_two_stage_fixed_point_not_either_table_alone():
    found = steady_state(TRANSITIONS, LOADS, tables(), "negative_unate", 0.005, "two-stage")

    # by hand: rise = 0.03 + 0.5 fall and fall = 0.014 + 0.3 rise at 5 fF
    rise = (0.030 + 0.5 * 0.014) / (1 - 0.5 * 0.3)
    assert found["rise"] == pytest.approx(rise, abs=1e-6)
    assert found["fall"] == pytest.approx(0.014 + 0.3 * rise, abs=1e-6)
    alone = {"rise": 0.030 / 0.5, "fall": 0.014 / 0.7}
    assert abs(found["rise"] - alone["rise"]) > 0.01
    assert abs(found["fall"] - alone["fall"]) > 0.005


def test_buffering_chain_takes_each_table_fixed_point():
    found = steady_state(TRANSITIONS, LOADS, tables(), "positive_unate", 0.005, "buffer")
    assert found["rise"] == pytest.approx(0.030 / 0.5, abs=1e-6)
    assert found["fall"] == pytest.approx(0.014 / 0.7, abs=1e-6)


def test_steady_state_below_the_axis_adds_a_point_and_never_clamps():
    low = tables(rise=(0.004, 0.2, 1.0), fall=(0.003, 0.2, 1.0))
    with pytest.raises(OutsideAxis):
        steady_state(TRANSITIONS, LOADS, low, "negative_unate", 0.005, "low")

    added = points_below(TRANSITIONS, LOADS, low, "negative_unate", 0.005, "low")
    rise = (0.009 + 0.2 * 0.008) / (1 - 0.04)
    fall = 0.008 + 0.2 * rise
    assert added == pytest.approx(sorted([rise, fall]), rel=1e-5)
    assert all(value < TRANSITIONS[0] for value in added)

    # with the points simulated, the steady state reads the tables without extending them
    extended = sorted(TRANSITIONS + added)
    again = {name: np.array([[t * 0 + table_value(TRANSITIONS, LOADS, values, t, c, extend=True) for c in LOADS]
                             for t in extended]) for name, values in low.items()}
    assert points_below(extended, LOADS, again, "negative_unate", 0.005, "low") == []


def test_steady_state_within_the_axis_adds_nothing():
    assert points_below(TRANSITIONS, LOADS, tables(), "negative_unate", 0.005, "inside") == []


def test_steady_state_that_never_settles_fails_by_count():
    swinging = tables(rise=(0.26, -1.0, 0.0), fall=(0.26, -1.0, 0.0))
    with pytest.raises(ChainError, match="no steady state after"):
        steady_state(TRANSITIONS, LOADS, swinging, "positive_unate", 0.005, "swing")


# ----------------------------------------------------------------------------
# Chain delay and its change
# ----------------------------------------------------------------------------

def test_chain_change_hands_the_slew_change_on_by_hand():
    data = tables()
    slews = steady_state(TRANSITIONS, LOADS, data, "negative_unate", 0.005, "two-stage")
    point = Operating(arc("negative_unate"), "rise", slews, 0.005)
    own = {"cell_fall": 0.002, "fall_transition": 0.004, "cell_rise": 0.003, "rise_transition": 0.005}

    change = chain_change(point, 2, TRANSITIONS, LOADS, data, lambda name, slew, load: own[name])

    # stage 1 falls with nothing handed; stage 2 rises with 4 ps more input slew (cell_rise slope 0.2)
    assert change == pytest.approx(0.002 + 0.003 + 0.2 * 0.004, rel=1e-9)
    delay = nominal_delay(point, 2, TRANSITIONS, LOADS, data)
    expected = (0.015 + 0.1 * slews["rise"] + 2.5 * 0.005) + (0.02 + 0.2 * slews["fall"] + 3.0 * 0.005)
    assert delay == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Correlation and derates
# ----------------------------------------------------------------------------

FIELD = Field("threshold", "V", 0.0, 0.0178, 0.0, "exponential", {"length_um": 300.0})


def test_depth_one_has_mean_correlation_one_at_every_distance():
    for distance in (0.0, 100.0, 1972.308):
        assert mean_correlation(FIELD, 1, distance) == 1.0


def test_mean_correlation_of_two_and_three_stages_by_hand():
    assert mean_correlation(FIELD, 2, 300.0) == pytest.approx(0.5 + 0.5 * math.exp(-1.0), rel=1e-12)
    rho = math.exp(-0.5)
    assert mean_correlation(FIELD, 3, 300.0) == pytest.approx((3 + 4 * rho + 2 * rho ** 2) / 9, rel=1e-12)
    assert mean_correlation(FIELD, 8, 0.0) == pytest.approx(1.0, rel=1e-12)


def test_matrix_check_just_past_its_floor():
    vectors = np.linalg.qr(np.array([[1.0, 2.0], [3.0, -1.0]]))[0]
    passing = vectors @ np.diag([-0.9e-12, 1.0]) @ vectors.T
    failing = vectors @ np.diag([-1.1e-12, 1.0]) @ vectors.T
    check_matrix(passing, "passing")
    with pytest.raises(TableError, match="eigenvalue"):
        check_matrix(failing, "failing")


def test_depth_rule_keeps_the_largest_at_that_depth_or_deeper():
    raw = np.array([[0.10, 0.12, 0.08, 0.09], [0.20, 0.15, 0.16, 0.05]])
    assert depth_rule(raw).tolist() == [[0.12, 0.12, 0.09, 0.09], [0.20, 0.16, 0.16, 0.05]]
    assert depth_rule(raw[:, ::-1]).tolist() == [[0.12, 0.12, 0.12, 0.10], [0.20, 0.20, 0.20, 0.20]]


def test_derates_late_early_and_the_zero_floor():
    result = derates(np.array([[0.01, 0.40], [0.02, 0.01]]))
    assert result["late"][0].tolist() == pytest.approx([2.2, 2.2])
    assert result["early"][0].tolist() == pytest.approx([0.0, 0.0])
    assert result["early_raw"][0].tolist() == pytest.approx([0.97, 0.0])
    assert result["late"][1].tolist() == pytest.approx([1.06, 1.03])


def test_larger_launch_edge_kept_in_both_orders():
    first = SimpleNamespace(relative=np.array([[0.02, 0.01]]))
    second = SimpleNamespace(relative=np.array([[0.01, 0.03]]))
    assert arc_sigma({"rise": first, "fall": second}).tolist() == [[0.02, 0.03]]
    assert arc_sigma({"rise": second, "fall": first}).tolist() == [[0.02, 0.03]]
    with pytest.raises(TableError, match="both rise and fall"):
        arc_sigma({"rise": first})


def test_largest_arc_picked_in_both_orders():
    sizes = {"A": 0.05, "B": 0.07}
    assert largest(["A", "B"], sizes.get, "cell") == "B"
    assert largest(["B", "A"], sizes.get, "cell") == "B"
    with pytest.raises(TableError):
        largest([], sizes.get, "cell")


def test_distances_end_at_the_grid_diagonal():
    card = SimpleNamespace(columns=18, rows=11, pitch_um=100.0)
    assert distances(card)[-1] == pytest.approx(math.hypot(1700.0, 1000.0), abs=1e-3)


# ----------------------------------------------------------------------------
# Tables of one cell
# ----------------------------------------------------------------------------

def synthetic_cell(slopes):
    """A two-input inverting cell whose arcs differ only in their threshold slope (ns/V)."""
    from derate.cells.arcs import Arc
    from derate.cells.nldm import TABLES, CellResult, PinTiming
    from derate.cells.randompart import RandomGrid

    items, pins = [], {}
    for pin, slope in slopes.items():
        arc = Arc("cell", pin, "Y", (), "negative_unate")
        data = tables()
        pins[pin] = PinTiming(pin, "negative_unate", [arc], data)
        fit = linear_fit(TRANSITIONS, LOADS, 0.0, slope, 0.01)
        grid = RandomGrid(tuple(TRANSITIONS), tuple(LOADS), {name: np.full((3, 2), 0.0005) for name in TABLES}, [])
        items.append((arc, fit, grid))
    capacitance = {pin: {"rise": 0.003, "fall": 0.003, "mean": 0.003} for pin in slopes}
    cell = CellResult("cell", 1.0, "Y", "!(A*B)", TRANSITIONS, LOADS, pins, capacitance)
    return cell, items


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_cell_derate_takes_the_arc_of_largest_magnitude_in_both_orders(order):
    from derate.derates.tables import cell_derate
    from derate.field.card import default_card

    card = default_card({"threshold_span_v": 0.0756, "length_axis": [0.923, 1.0, 1.027]}, "run", "test")
    slopes = {"A": 0.4, "B": 0.9}
    cell, items = synthetic_cell({pin: slopes[pin] for pin in order})
    derate = cell_derate(cell, items, card)

    assert derate.arc.pin == "B"
    assert [row["arc"].split("/")[1].split("-")[0] for row in derate.compared] == list(order)
    late, early = derate.derates["late"], derate.derates["early"]
    assert np.all(late >= 1.0) and np.all(early <= 1.0)
    assert np.all(np.diff(late - 1.0, axis=1) <= 0) and np.all(np.diff(1.0 - early, axis=1) <= 0)
    # at depth one every distance gives the same chain, a single stage
    assert np.allclose(derate.sigma[:, 0], derate.sigma[0, 0], rtol=1e-12)


def test_cell_derate_at_depth_one_by_hand():
    from derate.derates.chain import steady_state
    from derate.derates.tables import cell_derate
    from derate.field.card import default_card

    card = default_card({"threshold_span_v": 0.0756, "length_axis": [0.923, 1.0, 1.027]}, "run", "test")
    cell, items = synthetic_cell({"A": 0.5})
    derate = cell_derate(cell, items, card)

    # one stage launched on a rising input: a falling output at the rising steady slew
    slews = steady_state(TRANSITIONS, LOADS, tables(), "negative_unate", 0.005, "hand")
    delay = 0.015 + 0.1 * slews["rise"] + 2.5 * 0.005
    spatial = (0.5 * card.fields["threshold"].sigma) ** 2 + (0.01 * card.fields["length"].sigma) ** 2
    expected = math.sqrt(spatial + 0.0005 ** 2) / delay
    assert derate.chains["rise"].relative[0, 0] == pytest.approx(expected, rel=1e-9)
    assert derate.derates["late_raw"][0, 0] == pytest.approx(1 + 3 * max(
        expected, derate.chains["fall"].relative[0, 0]), rel=1e-9)


def test_outputs_name_the_default_card_or_the_given_one():
    from derate.field.card import read_card
    from derate.flow import card_label

    assert card_label(None) == "the default field card, from this run's corner spread"
    given = read_card("tests/cases/field_card_nugget.toml")
    assert card_label(given) == f"the {given.kind} field card tests/cases/field_card_nugget.toml"
