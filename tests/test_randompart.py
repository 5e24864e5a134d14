# ============================================================================
# test_randompart.py : mismatch steps, sigma_r and the Monte Carlo comparison
# ============================================================================

import contextlib
import math
import types

import numpy as np
import pytest

from derate.cells.kit import corner
from derate.cells.mismatch import read_mismatch
from derate.cells.nldm import TABLES, CellResult, sensitivity_axes
from derate.cells.randompart import (RATIO_LIMIT, RandomGrid, RandomPartError, Step, check_points, check_rows,
                               coarse_axis, compare, device_steps, monte_carlo_decks, random_grids, random_sigma,
                               silent_devices, slope_deck, step_changes, worst_check)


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
# Coarse grid and its check
# ----------------------------------------------------------------------------

def test_coarse_axis_counts_back_from_the_last_and_keeps_the_first():
    # seven points keep 1, 3, 5, 7 (counted from 1); eight keep 1, 2, 4, 6, 8
    assert coarse_axis([10, 11, 12, 13, 14, 15, 16]) == [10, 12, 14, 16]
    assert coarse_axis([10, 11, 12, 13, 14, 15, 16, 17]) == [10, 11, 13, 15, 17]
    assert coarse_axis([10, 11]) == [10, 11]
    assert coarse_axis([10, 11, 12]) == [10, 12]


def test_check_points_on_axes_of_seven_and_eight_points():
    # sg13g2_a221oi_1: 7 x 8 sensitivity points give 4 x 5 coarse points and 6 check points
    transitions = coarse_axis([0.02, 0.04, 0.08, 0.15, 0.3, 0.6, 1.2])
    loads = coarse_axis([0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.3])
    points = check_points(transitions, loads)
    assert len(transitions) * len(loads) == 20 and len(points) == 6
    assert transitions == [0.02, 0.08, 0.3, 1.2] and loads == [0.001, 0.002, 0.01, 0.05, 0.3]
    assert sorted(points) == [(0.05, 0.175), (0.19, 0.175), (0.75, 0.0015), (0.75, 0.006), (0.75, 0.03),
                              (0.75, 0.175)]


@pytest.mark.parametrize("simulated_ps, error_ps, passes", [
    (10.0, 0.4999, True), (10.0, 0.5001, False), (10.0, -0.4999, True), (10.0, -0.5001, False),
    (1.0, 0.0999, True), (1.0, 0.1001, False), (1.0, -0.0999, True), (1.0, -0.1001, False)])
def test_check_bound_is_five_percent_or_a_tenth_of_a_ps_in_both_signs(simulated_ps, error_ps, passes):
    grid = RandomGrid((0.0, 1.0), (0.0, 1.0), {name: np.full((2, 2), (simulated_ps + error_ps) * 1e-3)
                                               for name in TABLES}, [])
    rows = check_rows("arc", grid, {(0.5, 0.5): {name: simulated_ps * 1e-3 for name in TABLES}})
    worst = worst_check(rows)
    assert (worst["error_ps"] <= worst["allowed_ps"]) is passes


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_check_point_is_picked_in_either_order(first, second):
    rows = [{"arc": "a", "transition_ns": t, "load_pf": 0.1, "table": "cell_rise", "interpolated_ns": 1e-3,
             "simulated_ns": 1e-3, "error_ps": error, "allowed_ps": 0.1} for t, error in ((1.0, first), (2.0, second))]
    assert worst_check(rows)["error_ps"] == 0.3


def test_worst_check_refuses_no_rows_and_a_value_that_is_not_finite():
    with pytest.raises(RandomPartError, match="no rows"):
        worst_check([])
    row = {"arc": "a", "transition_ns": 1.0, "load_pf": 0.1, "table": "cell_rise", "interpolated_ns": math.nan,
           "simulated_ns": 1e-3, "error_ps": 0.0, "allowed_ps": 0.1}
    with pytest.raises(RandomPartError, match="not finite"):
        worst_check([row])


class SlopeRunner:
    """Stands in for ngspice: each step moves both delays of the deck by sigma(t, c), so sigma_r at a
    point is sigma(t, c) times the square root of the step count."""

    def __init__(self, sigma):
        self.sigma, self.decks, self.workers = sigma, [], 1

    @contextlib.contextmanager
    def stage(self, name):
        yield

    def run(self, decks):
        self.decks += decks
        results = []
        for deck in decks:
            change = self.sigma(deck.meta["transition"], deck.meta["load"])
            rows = []
            for k in range(deck.points):
                moved = change if k else 0.0
                rows.append({"k": k + 1, "dv": 0.0, "ls": 1.0, "delay_first": 1e-10 + moved,
                             "delay_second": 2e-10 + moved, "slew_first": 1e-10, "slew_second": 1e-10,
                             "settle_first": 0.0, "settle_second": 1.2})
            results.append(rows)
        return results


def slope_sweep(nand_arc):
    # 13 NLDM transitions and 15 loads give sensitivity axes of 7 and 8 points
    transitions = [0.02 * 1.3 ** i for i in range(13)]
    loads = [0.001 * 1.4 ** i for i in range(15)]
    cell = CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", transitions, loads, {}, {})
    return types.SimpleNamespace(arc=nand_arc, cell=cell, load_max=loads[-1], settling=None)


def test_coarse_grid_that_passes_keeps_its_twenty_points(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    runner = SlopeRunner(lambda t, c: 1e-13 * (1 + t + 10 * c))  # bilinear, so interpolation is exact
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert not grid.every_point and (len(grid.transitions), len(grid.loads)) == (4, 5)
    assert len(grid.check) == 6 * len(TABLES)
    assert len(runner.decks) == 1 + 20 + 6


def test_arc_whose_check_misses_falls_back_to_every_point(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    runner = SlopeRunner(lambda t, c: 1e-13 * (1 + 400 * c * c))  # curved in load, so the check misses
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    transitions, loads = sensitivity_axes(item.cell)
    assert grid.every_point and grid.transitions == tuple(transitions) and grid.loads == tuple(loads)
    assert len(runner.decks) == 1 + 20 + 6 + (56 - 20)
    steps = len(runner.decks[1].meta["steps"])
    for i, t in enumerate(transitions):
        for j, c in enumerate(loads):
            assert grid.sigma["cell_rise"][i, j] == pytest.approx(1e-13 * (1 + 400 * c * c) * math.sqrt(steps) * 1e9,
                                                                  rel=1e-9)
