# ============================================================================
# test_randompart.py : mismatch steps, sigma_r and the Monte Carlo comparison
# ============================================================================

import math
import types

import numpy as np
import pytest

from derate.cells.kit import corner
from fakerunner import FakeRunner
from derate.cells.mismatch import read_mismatch
from derate.cells.mismatch import PARAMETERS
from derate.cells.nldm import TABLES, CellResult
from derate.cells.randompart import (FOUR, RATIO_LIMIT, REDUCED, RandomGrid, RandomPartError, Step, between_cells,
                                     between_rows, centre, check_points, check_rows, compare, device_steps,
                                     direction_steps, directions, misses, monte_carlo_decks, predicted_errors,
                                     random_grids, random_sigma, second_direction_bound_ns, silent_devices,
                                     slope_deck, slope_matrix, step_changes, worst_between, worst_check)


@pytest.fixture(scope="module")
def laws(kit):
    return read_mismatch(kit.corner_lib)


def test_sigma_r_from_two_slopes_and_two_sigmas_by_hand():
    # 314 ps/V and 56 ps/V at 12.574 mV each: 3.948 ps and 0.704 ps, root sum of squares 4.011 ps
    sigma = 0.012574
    changes = {name: np.array([0.314 * sigma, 0.056 * sigma]) for name in TABLES}
    assert random_sigma(changes)["cell_fall"] == pytest.approx(math.hypot(0.314, 0.056) * sigma, rel=1e-12)
    assert random_sigma(changes)["cell_fall"] * 1e3 == pytest.approx(4.0106, abs=1e-3)


def test_steps_cover_every_parameter_of_every_transistor(kit, laws):
    steps = device_steps(kit.subckt("sg13g2_nand2_1"), laws)
    assert len(steps) == 16 and {step.parameter for step in steps} == {"delvto", "factuo", "w", "l"}
    xn0 = {step.parameter: step for step in steps if step.device == "XN0"}
    assert xn0["delvto"].nominal == 0.0 and xn0["delvto"].value == pytest.approx(0.012574, abs=1e-6)
    assert xn0["factuo"].nominal == 1.0 and xn0["w"].nominal == pytest.approx(0.74e-6)
    assert xn0["l"].value - xn0["l"].nominal == pytest.approx(2e-9)


def test_step_deck_undoes_each_step_before_the_next(kit, laws, nand_arc):
    steps = device_steps(kit.subckt("sg13g2_nand2_1"), laws, devices={"XN0"})
    deck = slope_deck(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, steps)
    text = deck.text
    assert deck.points == 5 and "let npoint = 5" in text
    second = text[text.index("  if k = 2"):text.index("  if k = 3")]
    assert "alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = 0\n" in second
    assert "alter @n.xdut.xn0.nsg13_lv_nmos[factuo] = 1.01" in second
    assert "mos_tt\n" in text


def fake_rows(deck, values):
    first, second = ("fall", "rise")
    rows = []
    for number, row in enumerate(values):
        rows.append({"k": number, "dv": 0.0, "ls": 1.0, "delay_first": row[0] * 1e-9, "delay_second": row[1] * 1e-9,
                     "slew_first": row[2] * 1e-9, "slew_second": row[3] * 1e-9, "settle_first": 0.0,
                     "settle_second": 1.2})
    return rows


def test_step_changes_and_silent_transistors(kit, laws, nand_arc):
    steps = [Step("XN0", "delvto", 0.0, 0.01, 0.01), Step("XP1", "delvto", 0.0, 0.01, 0.01)]
    deck = slope_deck(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, steps)
    rows = fake_rows(deck, [(0.1, 0.2, 0.05, 0.06), (0.104, 0.2, 0.051, 0.06), (0.1, 0.2, 0.05, 0.06)])
    changes = step_changes(deck, rows, 1.2)
    assert changes["cell_fall"] == pytest.approx([0.004, 0.0])
    assert silent_devices(steps, changes) == ["XP1"]
    swapped = [steps[1], steps[0]]
    changes = {name: values[::-1] for name, values in changes.items()}
    assert silent_devices(swapped, changes) == ["XP1"]


def test_step_changes_refuse_a_short_deck(kit, nand_arc):
    steps = [Step("XN0", "delvto", 0.0, 0.01, 0.01)]
    deck = slope_deck(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, steps)
    with pytest.raises(RandomPartError, match="1 points for 1 steps"):
        step_changes(deck, fake_rows(deck, [(0.1, 0.2, 0.05, 0.06)]), 1.2)


# ----------------------------------------------------------------------------
# Monte Carlo comparison
# ----------------------------------------------------------------------------

def sigmas(rise, fall):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": 1.0, "fall_transition": 1.0}


@pytest.mark.parametrize("ratio, passes", [(1 + RATIO_LIMIT + 1e-4, False), (1 + RATIO_LIMIT - 1e-4, True),
                                           (1 - RATIO_LIMIT - 1e-4, False), (1 - RATIO_LIMIT + 1e-4, True)])
@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_ratio_just_past_ten_percent_on_either_edge(ratio, passes, edge):
    sigma_r = sigmas(1.0, 1.0)
    sigma_r[edge] = ratio
    verdict = compare(sigma_r, sigmas(1.0, 1.0))
    assert (verdict["failure"] is None) is passes
    assert passes or edge in verdict["failure"]


@pytest.mark.parametrize("rise, fall, worst", [(1.05, 0.92, "cell_fall"), (0.92, 1.05, "cell_rise")])
def test_worse_edge_is_picked_in_either_order(rise, fall, worst):
    assert compare(sigmas(rise, fall), sigmas(1.0, 1.0))["worst"] == worst


def test_transitions_are_reported_but_not_gated():
    sigma_r = sigmas(1.0, 1.0)
    sigma_r["rise_transition"] = 1.5
    verdict = compare(sigma_r, sigmas(1.0, 1.0))
    assert verdict["failure"] is None and verdict["tables"]["rise_transition"]["ratio"] == 1.5


def test_monte_carlo_decks_use_the_mismatch_section_with_a_seed_a_chunk(kit, nand_arc):
    decks = monte_carlo_decks(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, samples=300, chunk=100, seed=7)
    assert [deck.meta["seed"] for deck in decks] == [7, 8, 9]
    assert all("mos_tt_mismatch\n" in deck.text and "setseed" in deck.text and "mc_source" in deck.text
               for deck in decks)
    assert "while k < 100" in decks[0].text and "meas tran delay_first" in decks[0].text
    with pytest.raises(RandomPartError, match="chunks"):
        monte_carlo_decks(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, samples=250, chunk=100)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_random_grid_interpolates_off_the_grid_and_in_the_last_interval():
    # corners 1, 2, 4, 8 on a 3 x 2 grid; (0.15, 0.075) in the last transition interval
    transitions, loads = (0.0, 0.1, 0.2), (0.0, 0.1)
    table = np.array([[0.5, 0.7], [1.0, 2.0], [4.0, 8.0]])
    grid = RandomGrid(transitions, loads, {name: table for name in TABLES}, [])
    u, w = 0.5, 0.75
    expected = (1 - u) * (1 - w) * 1.0 + u * (1 - w) * 4.0 + (1 - u) * w * 2.0 + u * w * 8.0
    assert grid.at("cell_rise", 0.15, 0.075) == pytest.approx(expected)
    assert grid.at("cell_rise", 0.2, 0.1) == pytest.approx(8.0)


# ----------------------------------------------------------------------------
# Directions
# ----------------------------------------------------------------------------

def test_known_singular_values_worked_by_hand():
    # rows (3, 0, 0, 4) and (0, 2, 0, 0): M^T M has eigenvalues 25, 4, 0, 0, so the singular values are
    # 5, 2, 0, 0 and the directions (0.6, 0, 0, 0.8) and (0, 1, 0, 0)
    matrix = np.array([[3.0, 0, 0, 4.0], [0, 2.0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]]) * 1e-3
    values, kept = directions(matrix, 1e-4)
    assert values * 1e3 == pytest.approx([5.0, 2.0, 0.0, 0.0], abs=1e-12)
    assert kept[0] == pytest.approx([0.6, 0.0, 0.0, 0.8]) and kept[1] == pytest.approx([0.0, 1.0, 0.0, 0.0])


def test_each_direction_turns_its_largest_weight_positive():
    matrix = -np.array([[3.0, 0, 0, 4.0], [0, 2.0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]]) * 1e-3
    _, kept = directions(matrix, 1e-4)
    assert kept[0] == pytest.approx([0.6, 0.0, 0.0, 0.8]) and kept[1] == pytest.approx([0.0, 1.0, 0.0, 0.0])


@pytest.mark.parametrize("second_ps, kept", [(0.0999, 1), (0.1001, 2)])
def test_second_direction_just_below_and_just_above_its_rule(second_ps, kept):
    # smallest sigma_r of the four tables 1 ps, so the rule is max(5 % of 1 ps, 0.1 ps) = 0.1 ps
    middle = {"cell_rise": 1e-3, "cell_fall": 3e-3, "rise_transition": 2e-3, "fall_transition": 4e-3}
    bound = second_direction_bound_ns(middle)
    assert bound == pytest.approx(1e-4)
    matrix = np.diag([2.0, second_ps, 0.0, 0.0]) * 1e-3
    assert len(directions(matrix, bound)[1]) == kept


@pytest.mark.parametrize("smallest_ps, second_ps, kept", [(4.0, 0.1999, 1), (4.0, 0.2001, 2)])
def test_second_direction_rule_is_five_percent_of_a_large_sigma(smallest_ps, second_ps, kept):
    middle = {name: (smallest_ps + number) * 1e-3 for number, name in enumerate(TABLES)}
    bound = second_direction_bound_ns(middle)
    assert bound == pytest.approx(0.2e-3)
    assert len(directions(np.diag([3.0, second_ps, 0.0, 0.0]) * 1e-3, bound)[1]) == kept


def step_set(device="XN0"):
    sigmas = {"delvto": 0.0125, "factuo": 0.01, "w": 1e-8, "l": 2e-9}
    nominals = {"delvto": 0.0, "factuo": 1.0, "w": 7.4e-7, "l": 1.3e-7}
    return [Step(device, parameter, nominals[parameter], nominals[parameter] + sigmas[parameter], sigmas[parameter])
            for parameter in PARAMETERS]


def linear_changes(steps, matrix):
    """Changes of a response linear in each parameter: a step moves the tables by the matrix times its
    weights in kit sigmas."""
    sigmas = {step.parameter: step.sigma for step in step_set()}
    columns = []
    for step in steps:
        weights = np.zeros(len(PARAMETERS))
        for parameter, nominal, value in step.moves:
            weights[PARAMETERS.index(parameter)] = (value - nominal) / sigmas[parameter]
        columns.append(matrix @ weights)
    return {name: np.array([column[number] for column in columns]) for number, name in enumerate(TABLES)}


def test_rank_one_matrix_gives_the_four_parameter_sigma_with_one_direction():
    steps = step_set()
    matrix = np.outer([1.0, -0.5, 0.25, 2.0], [0.8, -0.3, 0.1, 0.5]) * 1e-3
    changes = linear_changes(steps, matrix)
    four = random_sigma(changes)
    values, kept = directions(slope_matrix(steps, changes, "XN0"), 1e-4)
    assert len(kept) == 1 and values[1] == pytest.approx(0.0, abs=1e-15)
    reduced = random_sigma(linear_changes(direction_steps(steps, "XN0", kept), matrix))
    for name in TABLES:
        assert reduced[name] == pytest.approx(four[name], rel=1e-12)


def test_direction_step_moves_every_parameter_by_its_weight_in_kit_sigmas():
    steps = step_set()
    (step,) = direction_steps(steps, "XN0", [np.array([0.6, 0.0, 0.0, -0.8])])
    moves = {parameter: (nominal, value) for parameter, nominal, value in step.moves}
    assert moves["delvto"][1] == pytest.approx(0.6 * 0.0125) and moves["factuo"][1] == 1.0
    assert moves["l"][1] - moves["l"][0] == pytest.approx(-0.8 * 2e-9)


def test_direction_deck_moves_four_parameters_and_undoes_them(kit, laws, nand_arc):
    steps = device_steps(kit.subckt("sg13g2_nand2_1"), laws, devices={"XN0", "XN1"})
    reduced = (direction_steps(steps, "XN0", [np.array([0.6, 0.0, 0.0, 0.8])])
               + direction_steps(steps, "XN1", [np.array([1.0, 0.0, 0.0, 0.0])]))
    text = slope_deck(kit, corner("tt"), nand_arc, 0.229, 0.0188, 0.3, reduced).text
    first = text[text.index("  if k = 1"):text.index("  if k = 2")]
    second = text[text.index("  if k = 2"):text.index("  end", text.index("  if k = 2"))]
    assert first.count("alter @n.xdut.xn0.nsg13_lv_nmos[") == 4
    assert "alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = 0\n" in second
    assert "alter @n.xdut.xn0.nsg13_lv_nmos[factuo] = 1\n" in second
    assert "alter @n.xdut.xn1.nsg13_lv_nmos[delvto] = 0.0125" in second


def test_slope_matrix_refuses_a_transistor_without_its_four_steps():
    steps = step_set()[:3]
    changes = {name: np.zeros(3) for name in TABLES}
    with pytest.raises(RandomPartError, match="not of delvto"):
        slope_matrix(steps, changes, "XN0")


def test_check_points_are_the_first_middle_and_last_index_of_each_axis():
    cell = CellResult("c", 1.0, "Y", "!A", [0.01, 0.02, 0.04, 0.08, 0.16], [0.001, 0.003, 0.009], {}, {})
    assert check_points(cell) == [(t, c) for t in (0.01, 0.04, 0.16) for c in (0.001, 0.003, 0.009)]


# ----------------------------------------------------------------------------
# The check of the reduced steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("four_ps, error_ps, passes", [
    (10.0, 0.4999, True), (10.0, 0.5001, False), (10.0, -0.4999, True), (10.0, -0.5001, False),
    (1.0, 0.0999, True), (1.0, 0.1001, False), (1.0, -0.0999, True), (1.0, -0.1001, False)])
def test_check_bound_is_five_percent_or_a_tenth_of_a_ps_in_both_signs(four_ps, error_ps, passes):
    point = (0.3, 0.6)
    rows = check_rows("arc", {point: {name: four_ps * 1e-3 for name in TABLES}},
                      {point: {name: (four_ps + error_ps) * 1e-3 for name in TABLES}})
    worst = worst_check(rows)
    assert (abs(worst["error_ps"]) <= worst["allowed_ps"]) is passes
    assert all(misses(row) is not passes for row in rows)
    assert (worst["transition_ns"], worst["load_pf"]) == point
    assert worst["error_ps"] == pytest.approx(error_ps, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_check_point_is_picked_in_either_order_and_sign(first, second):
    four = {(1.0, 0.1): {name: 1e-3 for name in TABLES}, (2.0, 0.1): {name: 1e-3 for name in TABLES}}
    reduced = {(1.0, 0.1): {name: 1e-3 + first * 1e-3 for name in TABLES},
               (2.0, 0.1): {name: 1e-3 + second * 1e-3 for name in TABLES}}
    worst = worst_check(check_rows("a", four, reduced))
    assert abs(worst["error_ps"]) == pytest.approx(0.3)
    assert worst["transition_ns"] == (1.0 if abs(first) > abs(second) else 2.0)


def test_worst_check_refuses_no_rows_and_a_value_that_is_not_finite():
    with pytest.raises(RandomPartError, match="no rows"):
        worst_check([])
    row = {"arc": "a", "transition_ns": 1.0, "load_pf": 0.1, "table": "cell_rise", "reduced_ns": math.nan,
           "four_ns": 1e-3, "error_ps": 0.0, "allowed_ps": 0.1}
    with pytest.raises(RandomPartError, match="not finite"):
        worst_check([row])


# ----------------------------------------------------------------------------
# The reading between entries
# ----------------------------------------------------------------------------

def test_predicted_error_of_a_quadratic_is_the_bilinear_error_at_the_centre():
    # f = 3 t^2 + 2 c^2 on uneven axes: along t the second difference is 6 everywhere, so the reading
    # at the centre of a cell of width h errs by 6 h^2 / 8; along c by 4 k^2 / 8. For the cell
    # t 0.1 to 0.3, c 1 to 4: 6 * 0.04 / 8 + 4 * 9 / 8 = 0.03 + 4.5 = 4.53, and the bilinear reading
    # there, the mean of the four corners, is f(0.2, 2.5) + 4.53 exactly for a quadratic.
    transitions, loads = [0.0, 0.1, 0.3, 0.7], [0.0, 1.0, 4.0]
    table = np.array([[3 * t * t + 2 * c * c for c in loads] for t in transitions])
    errors = predicted_errors(transitions, loads, table)
    assert errors[1, 1] == pytest.approx(4.53)
    reading = np.mean([table[1, 1], table[2, 1], table[1, 2], table[2, 2]])
    assert reading - (3 * 0.2 ** 2 + 2 * 2.5 ** 2) == pytest.approx(errors[1, 1])


def test_predicted_errors_refuse_a_table_that_is_not_finite_or_of_another_shape():
    with pytest.raises(RandomPartError, match="finite"):
        predicted_errors([0.1, 0.2, 0.3], [1.0, 2.0], np.array([[1.0, 2.0], [3.0, math.nan], [4.0, 5.0]]))
    with pytest.raises(RandomPartError, match="finite"):
        predicted_errors([0.1, 0.2, 0.3], [1.0, 2.0], np.ones((2, 2)))


def bent(bend_row):
    """A 5 x 4 table, flat but for a bend at one inner transition index."""
    table = np.full((5, 4), 2e-3) + np.arange(4) * 1e-4
    table[bend_row] += 1e-3
    return table


@pytest.mark.parametrize("bend_row, first, second", [(1, 2e-3, 1e-3), (3, 1e-3, 2e-3)])
def test_cells_with_the_larger_second_difference_are_chosen_in_either_order(bend_row, first, second):
    transitions, loads = [0.1, 0.2, 0.3, 0.4, 0.5], [1.0, 2.0, 3.0, 4.0]
    table = np.full((5, 4), 2e-3) + np.arange(4) * 1e-4
    table[1] += first
    table[3] += second
    chosen = between_cells(transitions, loads, table)
    # the larger bend's neighbouring cells (rows bend_row - 1 and bend_row) come first; the last cell
    # (3, 2) is always added
    larger = 1 if first > second else 3
    assert {cell[0] for cell in chosen[:3]} <= {larger - 1, larger}
    assert chosen[-1] == (3, 2) and len(chosen) == 4


def test_reading_at_the_centre_of_the_last_cell_is_the_mean_of_four_different_corners():
    # corners 1, 2, 4, 8 ps of the last cell; the centre (0.15, 0.075) reads their mean, 3.75 ps
    transitions, loads = (0.0, 0.1, 0.2), (0.05, 0.1)
    table = np.array([[0.5, 0.7], [1.0, 2.0], [4.0, 8.0]]) * 1e-3
    sigma = {name: table for name in TABLES}
    point = centre(transitions, loads, (1, 0))
    assert point == (0.15, 0.075)
    rows = between_rows("a", sigma, transitions, loads, {point: {name: 3.75e-3 for name in TABLES}},
                        {name: [(1, 0)] for name in TABLES})
    assert rows[0]["reading_ns"] == pytest.approx(3.75e-3) and rows[0]["error_ps"] == pytest.approx(0, abs=1e-12)
    # off the centre in both axes, in the last interval: u = 0.3, w = 0.2
    u, w = 0.3, 0.2
    expected = (1 - u) * (1 - w) * 1.0 + u * (1 - w) * 4.0 + (1 - u) * w * 2.0 + u * w * 8.0
    assert RandomGrid(transitions, loads, sigma, []).at("cell_rise", 0.13, 0.06) * 1e3 == pytest.approx(expected)


@pytest.mark.parametrize("truth_ps, error_ps, passes", [
    (10.0, 0.4999, True), (10.0, 0.5001, False), (10.0, -0.4999, True), (10.0, -0.5001, False),
    (1.0, 0.0999, True), (1.0, 0.1001, False), (1.0, -0.0999, True), (1.0, -0.1001, False)])
def test_reading_between_entries_is_held_to_five_percent_or_a_tenth_of_a_ps_in_both_signs(truth_ps, error_ps,
                                                                                           passes):
    transitions, loads = (0.1, 0.2), (0.01, 0.02)
    sigma = {name: np.full((2, 2), (truth_ps + error_ps) * 1e-3) for name in TABLES}
    point = centre(transitions, loads, (0, 0))
    rows = between_rows("a", sigma, transitions, loads, {point: {name: truth_ps * 1e-3 for name in TABLES}},
                        {name: [(0, 0)] for name in TABLES})
    assert all(misses(row) is not passes for row in rows)
    assert worst_between(rows)["error_ps"] == pytest.approx(error_ps, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_reading_is_picked_in_either_order_and_sign(first, second):
    transitions, loads = (0.1, 0.2, 0.3), (0.01, 0.02)
    sigma = {name: np.full((3, 2), 1e-3) for name in TABLES}
    left, right = centre(transitions, loads, (0, 0)), centre(transitions, loads, (1, 0))
    simulated = {left: {name: 1e-3 - first * 1e-3 for name in TABLES},
                 right: {name: 1e-3 - second * 1e-3 for name in TABLES}}
    worst = worst_between(between_rows("a", sigma, transitions, loads, simulated,
                                       {name: [(0, 0), (1, 0)] for name in TABLES}))
    assert abs(worst["error_ps"]) == pytest.approx(0.3)
    assert worst["cell"] == ([0, 0] if abs(first) > abs(second) else [1, 0])


def test_reading_refuses_a_centre_never_simulated_and_no_rows():
    sigma = {name: np.full((2, 2), 1e-3) for name in TABLES}
    with pytest.raises(RandomPartError, match="never simulated"):
        between_rows("a", sigma, (0.1, 0.2), (0.01, 0.02), {}, {name: [(0, 0)] for name in TABLES})
    with pytest.raises(RandomPartError, match="no rows"):
        worst_between([])


# ----------------------------------------------------------------------------
# sigma_r of whole arcs with a linear stand-in for ngspice
# ----------------------------------------------------------------------------

class LinearRunner(FakeRunner):
    """Stands in for ngspice with a response linear in every parameter: at (t, c) each transistor's
    steps move the four tables by matrix(device, t, c) times the step's weights in kit sigmas."""

    def __init__(self, matrix, sigmas):
        super().__init__()
        self.matrix = matrix
        self.sigmas = sigmas

    def rows(self, deck):
        t, c = deck.meta["transition"], deck.meta["load"]
        base = {"cell_fall": 0.1, "cell_rise": 0.2, "fall_transition": 0.05, "rise_transition": 0.06}
        rows = [base]
        for step in deck.meta["steps"]:
            weights = np.zeros(len(PARAMETERS))
            for parameter, nominal, value in step.moves:
                weights[PARAMETERS.index(parameter)] = (value - nominal) / self.sigmas[(step.device, parameter)]
            change = self.matrix(step.device, t, c) @ weights
            rows.append({name: base[name] + change[number] for number, name in enumerate(TABLES)})
        return [{"k": k, "dv": 0.0, "ls": 1.0, "delay_first": row["cell_fall"] * 1e-9,
                 "delay_second": row["cell_rise"] * 1e-9, "slew_first": row["fall_transition"] * 1e-9,
                 "slew_second": row["rise_transition"] * 1e-9, "settle_first": 0.0, "settle_second": 1.2}
                for k, row in enumerate(rows)]


def linear_sweep(nand_arc):
    transitions = [0.02 * 1.6 ** i for i in range(7)]
    loads = [0.001 * 2.0 ** i for i in range(6)]
    cell = CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", transitions, loads, {}, {})
    return types.SimpleNamespace(arc=nand_arc, cell=cell, load_max=loads[-1], settling=None)


def kit_sigmas(kit, laws):
    return {(step.device, step.parameter): step.sigma for step in device_steps(kit.subckt("sg13g2_nand2_1"), laws)}


BASIS = {"XN0": np.array([[1.0, 0.2, 0.0, -0.5], [0.3, 0.0, 0.1, 0.9]]),
         "XN1": np.array([[0.4, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.2]]),
         "XP0": np.array([[0.0, 0.5, 0.0, 0.5], [0.2, -0.2, 0.0, 0.0]])}


def rank_two(device, t, c, bend=None):
    """Each transistor's tables move in the span of its two fixed parameter combinations, with
    weights that change from point to point; XP1 never moves."""
    if device == "XP1":
        return np.zeros((len(TABLES), len(PARAMETERS)))
    mix = np.array([[1.0 + t, 0.5 * c * 100], [0.2, 1.0 + 10 * c], [t, 0.7], [0.4, 0.3 + t]]) * 1e-3
    return mix @ BASIS[device]


def test_reduced_steps_hold_where_every_transistor_moves_in_two_directions(kit, laws, nand_arc):
    item = linear_sweep(nand_arc)
    runner = LinearRunner(rank_two, kit_sigmas(kit, laws))
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert grid.skipped == ["XP1"] and not grid.fell_back and grid.worst["error_ps"] == pytest.approx(0, abs=1e-9)
    assert [len(entry["vectors"]) for entry in grid.directions] == [2, 2, 2]
    nine = set(check_points(item.cell)) | {grid.middle}
    assert {point for point, method in grid.methods.items() if method == FOUR} == nine
    assert sum(method == REDUCED for method in grid.methods.values()) == 42 - len(nine)
    for i, t in enumerate(item.cell.transitions):
        for j, c in enumerate(item.cell.loads):
            exact = np.sqrt(sum(np.sum(rank_two(device, t, c) ** 2, axis=1) for device in BASIS))
            assert [grid.sigma[name][i, j] for name in TABLES] == pytest.approx(exact, rel=1e-6)
    # the middle deck with all four transistors, then 13 transients at each other check point and 7 at
    # each of the 42 points, one nominal and two directions of each of three kept transistors
    others = len([point for point in check_points(item.cell) if point != grid.middle])
    # the check between entries: four cells of each of the four tables, 10 different centres, 13
    # transients each, and every reading within its bound
    centres = {(row["transition_ns"], row["load_pf"]) for row in grid.between}
    assert len(grid.between) == 16 and len(centres) == 10 and not any(misses(row) for row in grid.between)
    assert grid.lvf and not grid.fell_back_between and [result["round"] for result in grid.rounds] == [1]
    assert grid.transients == {FOUR: 17 + others * 13 + 10 * 13, REDUCED: 42 * 7}
    assert len(runner.decks) == 1 + others + 42 + 10


def turning(device, t, c):
    """XN0's second combination turns into width, which its middle point never saw, at the largest
    transition; the other transistors stay in two directions."""
    matrix = rank_two(device, t, c)
    if device == "XN0" and t > 0.3:
        matrix = matrix + np.outer([0.0, 0.0, 2.0, 0.0], [0.0, 0.0, 1.0, 0.0]) * 1e-3
    return matrix


def test_an_arc_whose_reduced_steps_miss_a_check_point_falls_back_to_four_parameters(kit, laws, nand_arc):
    item = linear_sweep(nand_arc)
    runner = LinearRunner(turning, kit_sigmas(kit, laws))
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert grid.fell_back and grid.worst["transition_ns"] == item.cell.transitions[-1]
    assert grid.worst["table"] == "rise_transition" and grid.worst["error_ps"] < 0
    assert set(grid.methods.values()) == {FOUR}
    others = len([point for point in check_points(item.cell) if point != grid.middle])
    # four parameters everywhere already, so a miss between entries goes straight to points of its own;
    # the step at the largest transitions is read within the bound after two rounds of them
    assert [(result["round"], result["method"], bool(result["missed"])) for result in grid.rounds] == [
        (1, "four", True), (2, "four, own points", True), (3, "four, own points", False)]
    assert grid.lvf and grid.own_points and len(grid.transitions) > len(item.cell.transitions)
    for i, t in enumerate(grid.transitions):
        for j, c in enumerate(grid.loads):
            exact = np.sqrt(sum(np.sum(turning(device, t, c) ** 2, axis=1) for device in BASIS))
            assert [grid.sigma[name][i, j] for name in TABLES] == pytest.approx(exact, rel=1e-6)


def between(device, t, c):
    """XN0 turns into width at the two transitions between the check points alone."""
    matrix = rank_two(device, t, c)
    if device == "XN0" and t in (0.02 * 1.6, 0.02 * 1.6 ** 5):
        matrix = matrix + np.outer([0.0, 0.0, 2.0, 0.0], [0.0, 0.0, 1.0, 0.0]) * 1e-3
    return matrix


def test_a_turn_between_the_check_points_is_caught_between_entries(kit, laws, nand_arc):
    # the nine check points pass, the centres beside the turns miss, four parameters at every point
    # hold the turns as bends that still miss at their centres, on three rounds of points of its own
    # too, since the stand-in turns only at the NLDM transitions themselves, so the arc keeps no LVF
    item = linear_sweep(nand_arc)
    runner = LinearRunner(between, kit_sigmas(kit, laws))
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert not any(misses(row) for row in grid.rows)
    assert grid.fell_back and grid.fell_back_between and set(grid.methods.values()) == {FOUR}
    assert [(result["round"], result["method"]) for result in grid.rounds] == [
        (1, "reduced"), (2, "four")] + [(round_, "four, own points") for round_ in (3, 4, 5)]
    assert all(result["missed"] for result in grid.rounds) and not grid.lvf and grid.own_points
    worst = grid.worst_between
    assert worst is grid.rounds[-1]["worst"] or worst == grid.rounds[-1]["worst"]


def test_an_arc_that_bends_between_entries_holds_on_points_of_its_own(kit, laws, nand_arc):
    # every transistor's slopes grow as 1 + 20 t^2, which the NLDM points read bilinearly with a
    # miss in the last transition intervals whatever the method; the transitions and loads of the
    # missed centres join the arc's axes and the reading then holds
    item = linear_sweep(nand_arc)
    curved = lambda device, t, c: rank_two(device, t, c) * (1.0 + 20.0 * t * t)
    (grid,) = random_grids(kit, corner("tt"), [item], laws, LinearRunner(curved, kit_sigmas(kit, laws)))
    assert [(result["round"], result["method"], bool(result["missed"])) for result in grid.rounds] == [
        (1, "reduced", True), (2, "four", True), (3, "four, own points", False)]
    assert grid.lvf and grid.own_points and set(grid.methods.values()) == {FOUR}
    assert set(item.cell.transitions) < set(grid.transitions) and set(item.cell.loads) < set(grid.loads)
    # each added transition is the linear middle of an NLDM interval
    middles = {centre(item.cell.transitions, item.cell.loads, (i, 0))[0] for i in range(len(item.cell.transitions) - 1)}
    assert set(grid.transitions) - set(item.cell.transitions) <= middles
    for i, t in enumerate(grid.transitions):
        for j, c in enumerate(grid.loads):
            exact = np.sqrt(sum(np.sum(curved(device, t, c) ** 2, axis=1) for device in BASIS))
            assert [grid.sigma[name][i, j] for name in TABLES] == pytest.approx(exact, rel=1e-6)


def test_probe_takes_both_methods_at_every_entry_from_the_runs_own_decks(kit, laws, nand_arc):
    from derate.cells.randompart import every_entry
    item = linear_sweep(nand_arc)
    runner = LinearRunner(between, kit_sigmas(kit, laws))
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    run_texts = {deck.text for deck in runner.decks}
    both = every_entry(kit, corner("tt"), item, laws, grid, runner)
    assert len(both[FOUR]) == len(both[REDUCED]) == 42
    # the run fell back between entries, so the reduced decks and every four-parameter deck, the middle
    # deck among them, are the run's own, and a cache serves them all
    probe = runner.decks[len(run_texts):]
    assert grid.fell_back_between and sum(deck.text in run_texts for deck in probe) == 42 + 41 + 1
    rows = check_rows("a", both[FOUR], both[REDUCED])
    worst = worst_check(rows)
    assert misses(worst) and worst["transition_ns"] in (0.02 * 1.6, 0.02 * 1.6 ** 5)
    assert both[f"{FOUR}_transients"] == 17 + 41 * 13 and both[f"{REDUCED}_transients"] == 42 * 7
