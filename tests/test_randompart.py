# ============================================================================
# test_randompart.py : mismatch steps, sigma_r and the Monte Carlo comparison
# ============================================================================

import math

import numpy as np
import pytest

from derate.kit import corner
from derate.mismatch import read_mismatch
from derate.nldm import TABLES
from derate.randompart import (RATIO_LIMIT, RandomGrid, RandomPartError, Step, compare, device_steps,
                               monte_carlo_decks, random_sigma, silent_devices, slope_deck, step_changes)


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
