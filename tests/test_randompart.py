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
from derate.cells.nldm import TABLES, CellResult, sensitivity_axes
from derate.cells.randompart import (RATIO_LIMIT, RandomGrid, RandomPartError, Step, check_rows, compare,
                                     device_steps, interval_points, misses, monte_carlo_decks, random_grids,
                                     random_sigma, refine, silent_devices, slope_deck, step_changes,
                                     unseen_entries, worst_check)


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
# The check between grid points and its refinement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated_ps, error_ps, passes", [
    (10.0, 0.4999, True), (10.0, 0.5001, False), (10.0, -0.4999, True), (10.0, -0.5001, False),
    (1.0, 0.0999, True), (1.0, 0.1001, False), (1.0, -0.0999, True), (1.0, -0.1001, False)])
def test_check_bound_is_five_percent_or_a_tenth_of_a_ps_in_both_signs(simulated_ps, error_ps, passes):
    grid = RandomGrid((0.0, 1.0), (0.0, 1.0), {name: np.full((2, 2), (simulated_ps + error_ps) * 1e-3)
                                               for name in TABLES}, [])
    rows = check_rows("arc", grid, {(0.3, 0.6): {name: simulated_ps * 1e-3 for name in TABLES}})
    worst = worst_check(rows)
    assert (abs(worst["error_ps"]) <= worst["allowed_ps"]) is passes
    assert all(misses(row) is not passes for row in rows)
    assert (worst["transition_ns"], worst["load_pf"]) == (0.3, 0.6)
    assert worst["error_ps"] == pytest.approx(error_ps, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_check_point_is_picked_in_either_order_and_sign(first, second):
    rows = [{"arc": "a", "transition_ns": t, "load_pf": 0.1, "table": "cell_rise", "interpolated_ns": 1e-3,
             "simulated_ns": 1e-3, "error_ps": error, "allowed_ps": 0.1} for t, error in ((1.0, first), (2.0, second))]
    assert abs(worst_check(rows)["error_ps"]) == 0.3


def test_worst_check_refuses_no_rows_and_a_value_that_is_not_finite():
    with pytest.raises(RandomPartError, match="no rows"):
        worst_check([])
    row = {"arc": "a", "transition_ns": 1.0, "load_pf": 0.1, "table": "cell_rise", "interpolated_ns": math.nan,
           "simulated_ns": 1e-3, "error_ps": 0.0, "allowed_ps": 0.1}
    with pytest.raises(RandomPartError, match="not finite"):
        worst_check([row])


def test_unseen_entries_are_the_nldm_points_off_the_grid():
    entries = unseen_entries((0.1, 0.4), (0.01, 0.03), (0.1, 0.2, 0.4), (0.01, 0.02, 0.03))
    assert sorted(entries) == [(0.1, 0.02), (0.2, 0.01), (0.2, 0.02), (0.2, 0.03), (0.4, 0.02)]
    assert unseen_entries((0.1, 0.4), (0.01, 0.03), (0.1, 0.4), (0.01, 0.03)) == []


def test_interval_of_an_off_grid_entry_gains_every_nldm_point_inside_it():
    axis = [0.05, 0.1, 0.2, 0.3, 0.4, 0.8]
    assert interval_points(0.2, axis, (0.05, 0.1, 0.4, 0.8)) == [0.2, 0.3]
    assert interval_points(0.3, axis, (0.05, 0.2, 0.8)) == [0.3, 0.4]
    assert interval_points(0.1, axis, (0.05, 0.2, 0.8)) == [0.1]


def check_row(point, error_ps):
    return {"arc": "a", "transition_ns": point[0], "load_pf": point[1], "table": "cell_rise",
            "interpolated_ns": 1e-3, "simulated_ns": 1e-3, "error_ps": error_ps, "allowed_ps": 0.1}


def test_refinement_splits_the_intervals_of_missed_entries_alone():
    transitions, loads = (0.02, 0.1, 0.4, 1.6), (0.001, 0.01, 0.02)
    nldm_t, nldm_c = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.8, 1.6), (0.001, 0.005, 0.01, 0.015, 0.02)
    rows = [check_row((0.2, 0.015), 0.2),    # missed, off the grid in both axes: 0.2, 0.3 and 0.015
            check_row((0.05, 0.005), -0.05),  # held
            check_row((0.8, 0.01), 0.1)]      # on the bound, held
    new_t, new_c, added_t, added_c = refine(transitions, loads, rows, nldm_t, nldm_c)
    assert added_t == (0.2, 0.3) and added_c == (0.015,)
    assert new_t == (0.02, 0.1, 0.2, 0.3, 0.4, 1.6) and new_c == (0.001, 0.01, 0.015, 0.02)
    # a miss of the other sign splits its intervals too; one on a load grid line splits its transition alone
    rows[1]["error_ps"] = -0.11
    rows[2]["error_ps"] = 0.11
    _, _, added_t, added_c = refine(transitions, loads, rows, nldm_t, nldm_c)
    assert added_t == (0.05, 0.2, 0.3, 0.8) and added_c == (0.005, 0.015)


class SlopeRunner(FakeRunner):
    """Stands in for ngspice: each step moves both delays of the deck by sigma(t, c), so sigma_r at a
    point is sigma(t, c) times the square root of the step count."""

    def __init__(self, sigma):
        super().__init__()
        self.sigma = sigma

    def rows(self, deck):
        change = self.sigma(deck.meta["transition"], deck.meta["load"])
        return [{"k": k + 1, "dv": 0.0, "ls": 1.0, "delay_first": 1e-10 + (change if k else 0.0),
                 "delay_second": 2e-10 + (change if k else 0.0), "slew_first": 1e-10, "slew_second": 1e-10,
                 "settle_first": 0.0, "settle_second": 1.2} for k in range(deck.points)]


def slope_sweep(nand_arc):
    # 13 NLDM transitions and 15 loads give sensitivity axes of 7 and 8 points
    transitions = [0.02 * 1.3 ** i for i in range(13)]
    loads = [0.001 * 1.4 ** i for i in range(15)]
    cell = CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", transitions, loads, {}, {})
    return types.SimpleNamespace(arc=nand_arc, cell=cell, load_max=loads[-1], settling=None)


def test_bilinear_sigma_holds_in_the_first_round_at_every_entry(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    runner = SlopeRunner(lambda t, c: 1e-13 * (1 + t + 10 * c))  # bilinear, so the reading is exact
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert grid.holds and len(grid.rounds) == 1 and grid.rounds[0]["entries"] == 13 * 15 - 56
    assert (grid.transitions, grid.loads) == grid.start == tuple(map(tuple, sensitivity_axes(item.cell)))
    assert len(runner.decks) == 1 + 13 * 15


def test_curved_sigma_gains_the_nldm_points_of_missed_intervals_at_no_extra_decks(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    runner = SlopeRunner(lambda t, c: 1e-13 * (1 + 4000 * c * c))  # curved in load alone
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    first = grid.rounds[0]
    assert first["missed"] > 0 and first["added_loads"]
    missed = {(row["transition_ns"], row["load_pf"]) for row in first["rows"] if misses(row)}
    for value in first["added_loads"]:
        assert value in item.cell.loads
        assert any(max(c for c in grid.start[1] if c < load) < value < min(c for c in grid.start[1] if c > load)
                   for _, load in missed if load not in grid.start[1])
    # every point the refinement adds is an NLDM point that the first round simulated
    assert len(runner.decks) == 1 + 13 * 15
    steps = len(runner.decks[1].meta["steps"])
    for i, t in enumerate(grid.transitions):
        for j, c in enumerate(grid.loads):
            assert grid.sigma["cell_rise"][i, j] == pytest.approx(1e-13 * (1 + 4000 * c * c) * math.sqrt(steps) * 1e9,
                                                                  rel=1e-9)
    assert grid.holds and grid.rounds[-1]["missed"] == 0


def wavy(t, c):
    """A sigma that bends at every NLDM point, so no reading between grid points holds."""
    return 1e-13 * (2 + math.sin(40000 * c) + math.sin(300 * t))


# sigma_r in ps on a 5 x 5 NLDM grid whose sensitivity points are the indices 0, 2 and 4. (1, 1) and
# (1, 4) miss in the first round, which adds transition 1 and load 1; (1, 3) then reads between 10 and
# 30 and misses in the second, which adds load 3; (3, 3) then reads 10.45 against 9.6 and misses in the
# third, while it read 10 against 9.6 (4.2 %) before.
CHAINED = {(1, 1): 20.0, (1, 4): 30.0, (2, 3): 10.45, (4, 3): 10.45, (3, 3): 9.6}


def chained_sweep(nand_arc):
    transitions = [0.02 * 2.0 ** i for i in range(5)]
    loads = [0.001 * 3.0 ** i for i in range(5)]
    cell = CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", transitions, loads, {}, {})
    item = types.SimpleNamespace(arc=nand_arc, cell=cell, load_max=loads[-1], settling=None)
    # each step moves both delays by sigma, so sigma_r is 4 sigma over the 16 steps
    value = lambda t, c: CHAINED.get((transitions.index(t), loads.index(c)), 10.0) * 0.25e-12
    return item, value


def test_a_miss_in_the_third_round_leaves_the_arc_without_lvf(kit, laws, nand_arc, tmp_path):
    from derate.cells.lvf import read_rounds, write_random
    item, value = chained_sweep(nand_arc)
    runner = SlopeRunner(value)
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    transitions, loads = item.cell.transitions, item.cell.loads
    assert [entry["round"] for entry in grid.rounds] == [1, 2, 3] and not grid.holds
    assert [entry["missed"] for entry in grid.rounds] == [2, 1, 1]
    assert [(entry["added_transitions"], entry["added_loads"]) for entry in grid.rounds] == [
        ((transitions[1],), (loads[1],)), ((), (loads[3],)), ((), ())]
    third = grid.rounds[2]["worst"]
    assert (third["transition_ns"], third["load_pf"]) == (transitions[3], loads[3])
    assert third["interpolated_ns"] * 1e3 == pytest.approx(10.45) and third["simulated_ns"] * 1e3 == pytest.approx(9.6)
    # every entry was simulated once, in the first round
    assert len(runner.decks) == 1 + 25
    path = write_random(tmp_path / "random.csv", nand_arc, corner("tt"), "run", grid)
    assert not read_rounds(path)["holds"] and "# LVF: left out, round 3 still misses" in path.read_text()
    assert "# round 3: " in path.read_text()


def test_a_sigma_that_bends_everywhere_is_simulated_at_every_entry_and_holds(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    runner = SlopeRunner(wavy)
    (grid,) = random_grids(kit, corner("tt"), [item], laws, runner)
    assert grid.holds and grid.rounds[0]["missed"] > 0
    assert (list(grid.transitions), list(grid.loads)) == (item.cell.transitions, item.cell.loads)


def test_rounds_are_a_limit_by_count(kit, laws, nand_arc):
    item = slope_sweep(nand_arc)
    (grid,) = random_grids(kit, corner("tt"), [item], laws, SlopeRunner(wavy), rounds=1)
    assert len(grid.rounds) == 1 and not grid.holds and grid.transitions == grid.start[0]
