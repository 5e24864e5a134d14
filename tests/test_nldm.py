# ============================================================================
# test_nldm.py : arc decks, table reduction and grid interpolation check
# ============================================================================

import math

import numpy as np
import pytest

from derate.cells import nldm
from derate.cells.arcs import CellMap, arcs_of
from derate.cells.driver import pwl_text
from derate.cells.kit import corner
from derate.cells.nldm import ArcError, arc_deck, arc_values, interpolation_misses, nominal_cell
from derate.cells.sensitivity import lut_rows
from derate.cells.sweep import Deck

TT = corner("tt")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_RANGES = dict(transition_range=(0.0186, 2.5074), load_range=(0.001, 0.3))


@pytest.fixture(scope="module")
def nand_arc():
    arcs = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))
    return next(arc for arc in arcs if arc.pin == "A")


# ----------------------------------------------------------------------------
# Fake runner
# ----------------------------------------------------------------------------

class FakeRunner:
    """Returns rows built from value(arc, table, transition, load) in ns, without ngspice."""

    def __init__(self, value):
        self.value = value
        self.calls = 0

    def run(self, decks):
        self.calls += 1
        return [self.rows(deck) for deck in decks]

    def rows(self, deck):
        if "charge_rise" in deck.expect:
            return [{"charge_rise": 1.2e-15, "charge_fall": -1.2e-15}]
        arc = deck.meta["arc"]
        first, second = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
        table = {name: self.value(arc, name, deck.meta["transition"], deck.meta["load"]) * 1e-9
                 for name in TABLES}
        return [{"k": 0.0, "dv": deck.meta["offsets"][0], "ls": deck.meta["scales"][0],
                 "delay_first": table[f"cell_{first}"], "delay_second": table[f"cell_{second}"],
                 "slew_first": table[f"{first}_transition"],
                 "slew_second": table[f"{second}_transition"],
                 "settle_first": 0.0 if first == "fall" else TT.vdd,
                 "settle_second": TT.vdd if second == "rise" else 0.0}]


# ----------------------------------------------------------------------------
# Input driver edges
# ----------------------------------------------------------------------------

def crossing_time(points, level):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if min(value_a, value_b) <= level <= max(value_a, value_b) and value_a != value_b:
            return time_a + (level - value_a) * (time_b - time_a) / (value_b - value_a)
    raise AssertionError(f"input never crosses {level} V")


def test_driver_edges_are_the_transition(kit, nand_arc):
    deck = arc_deck(kit, TT, nand_arc, 0.3, 0.01, 0.3, [0.0], [1.0])
    # the deck carries the window's points to six significant digits
    drive = nldm.window(0.3, 0.01, 0.3).points(TT.vdd)
    assert f"vin a 0 pwl({pwl_text(drive)})" in deck.text
    times = [time * 1e-12 for time, _ in drive]
    levels = [level for _, level in drive]
    points = list(zip(times, levels))
    peak = levels.index(max(levels))

    rise = points[:peak + 1]
    fall = points[peak:]
    low, high = 0.2 * TT.vdd, 0.8 * TT.vdd

    assert (crossing_time(rise, high) - crossing_time(rise, low)) * 1e9 == pytest.approx(0.3, abs=1e-9)
    assert (crossing_time(fall, low) - crossing_time(fall, high)) * 1e9 == pytest.approx(0.3, abs=1e-9)


# ----------------------------------------------------------------------------
# Simulated arc points
# ----------------------------------------------------------------------------

def test_every_length_point_measures(kit, runner, kit_spread, nand_arc):
    scales = kit_spread["length_axis"]
    deck = arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [0.0] * len(scales), scales)
    rows = runner.run([deck])[0]

    values = arc_values(deck, rows, TT.vdd)
    assert [value["length_scale"] for value in values] == pytest.approx(scales)
    for value in values:
        for name in TABLES:
            assert math.isfinite(value[name]) and value[name] > 0, (value["length_scale"], name)

    flags = [row["extrapolated"] for row in lut_rows([deck], [rows], TT.vdd, kit_spread)]
    assert flags == [1, 0, 0]


def test_simulated_point_must_echo_request(kit, runner, nand_arc):
    deck = arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [0.0, 0.0], [1.0, 1.0])
    text = deck.text.replace("compose offsets values (0) (0)", "compose offsets values (0) (0.02)")
    assert text != deck.text
    tampered = Deck(deck.name, text, deck.expect, deck.points, dict(deck.meta))

    rows = runner.run([tampered])[0]
    assert rows[1]["dv"] == pytest.approx(0.02)

    with pytest.raises(ArcError, match="not the requested"):
        arc_values(tampered, rows, TT.vdd)


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

def test_pin_table_is_worst_side_state(kit):
    transitions, loads = [0.1, 0.2], [0.01, 0.02]
    # each side state is the slower one at two of the four grid points
    pattern = {0: np.array([[1.0, 4.0], [2.0, 3.0]]), 1: np.array([[3.0, 2.0], [1.0, 5.0]])}
    offset = {"cell_rise": 0.0, "cell_fall": 0.5, "rise_transition": 1.0, "fall_transition": 1.5}

    def value(arc, name, transition, load):
        level = dict(arc.side)["B" if arc.pin == "A" else "A"]
        return 0.1 * pattern[level][transitions.index(transition), loads.index(load)] + offset[name]

    cellmap = CellMap("sg13g2_xor2_1", ("A", "B"), "X", "(A^B)", **KIT_RANGES)
    result = nominal_cell(kit, TT, cellmap, FakeRunner(value), transitions, loads)

    worst = 0.1 * np.maximum(pattern[0], pattern[1])
    for pin in ("A", "B"):
        timing = result.pins[pin]
        assert timing.sense == "non_unate"
        assert len(timing.when_tables) == 2
        for name in TABLES:
            np.testing.assert_allclose(timing.tables[name], worst + offset[name], rtol=1e-12)


# ----------------------------------------------------------------------------
# Curvature and bent axis
# ----------------------------------------------------------------------------

def test_curvature_of_quadratic_and_line():
    axis = [0.1, 0.3, 0.7, 1.5, 3.1]
    quadratic = [3.0 * x * x - 2.0 * x + 1.0 for x in axis]
    line = [-4.0 * x + 0.5 for x in axis]

    for index in range(len(axis) - 1):
        assert nldm._curvature(quadratic, axis, index) == pytest.approx(6.0, rel=1e-12)
        assert nldm._curvature(line, axis, index) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("surface, axis", [
    (lambda t, c: t * t, "transition"),
    (lambda t, c: c * c, "load"),
    (lambda t, c: t * t + c * c, "both"),
])
def test_bent_axis_names_curved_direction(surface, axis):
    transitions = loads = [0.1, 0.2, 0.4]

    def at(a, b):
        return surface(transitions[a], loads[b])

    assert nldm._bent_axis(at, transitions, loads, 1, 1) == axis


# ----------------------------------------------------------------------------
# Interpolation bound
# ----------------------------------------------------------------------------

SCALE = {"cell_rise": 1.0, "cell_fall": 1.1, "rise_transition": 0.7, "fall_transition": 0.8}
GRIDS = {
    "2x2": ([0.1, 0.4], [0.01, 0.05]),
    "3x3": ([0.1, 0.2, 0.4], [0.01, 0.02, 0.04]),
}
BASE_NS = {"percent": 0.5, "floor": 0.02}


def corner_value(base, name, transition, load):
    return base * SCALE[name] * (1.0 + 0.8 * transition ** 2 + 1.5 * load + 2.0 * transition * load)


def boundary_ns(interpolated):
    # error equal to max(2.5 % of the simulated value, 1 ps), simulated = interpolated + error
    return max(0.025 * interpolated / 0.975, 0.001)


def grid_value(transitions, loads, base, error_ns):
    """Corner values, or at a cell middle the corner average plus error_ns on cell_rise of the last cell."""
    def value(arc, name, transition, load):
        if transition in transitions and load in loads:
            return corner_value(base, name, transition, load)
        i = max(index for index, edge in enumerate(transitions) if edge < transition)
        j = max(index for index, edge in enumerate(loads) if edge < load)
        average = 0.25 * sum(corner_value(base, name, transitions[a], loads[b])
                             for a in (i, i + 1) for b in (j, j + 1))
        last = (i, j) == (len(transitions) - 2, len(loads) - 2)
        return average + (error_ns if last and name == "cell_rise" else 0.0)
    return value


def last_cell_average(transitions, loads, base):
    return 0.25 * sum(corner_value(base, "cell_rise", t, c)
                      for t in transitions[-2:] for c in loads[-2:])


def misses_for(kit, grid, regime, margin):
    transitions, loads = GRIDS[grid]
    base = BASE_NS[regime]
    average = last_cell_average(transitions, loads, base)
    percent_rules = 0.025 * average / 0.975 > 0.001
    assert percent_rules == (regime == "percent")

    error = boundary_ns(average) * (1.0 + margin)
    cellmap = CellMap("sg13g2_inv_1", ("A",), "Y", "!(A)", **KIT_RANGES)
    runner = FakeRunner(grid_value(transitions, loads, base, error))
    return interpolation_misses(kit, TT, cellmap, runner, transitions, loads), error


def test_grid_corners_all_differ():
    for transitions, loads in GRIDS.values():
        corners = {corner_value(1.0, "cell_rise", t, c) for t in transitions for c in loads}
        assert len(corners) == len(transitions) * len(loads)


@pytest.mark.parametrize("grid", ["2x2", "3x3"])
@pytest.mark.parametrize("regime", ["percent", "floor"])
def test_error_just_under_bound_passes(kit, grid, regime):
    misses, _ = misses_for(kit, grid, regime, -1e-4)

    assert misses == []


@pytest.mark.parametrize("grid, interval, axis", [("3x3", 1, "transition"), ("2x2", 0, "both")])
@pytest.mark.parametrize("regime", ["percent", "floor"])
def test_error_just_over_bound_fails(kit, grid, interval, axis, regime):
    misses, error = misses_for(kit, grid, regime, 1e-4)

    assert len(misses) == 1
    miss = misses[0]
    assert (miss["table"], miss["transition_interval"], miss["load_interval"]) == ("cell_rise", interval, interval)
    assert miss["error_ps"] == pytest.approx(error * 1e3, rel=1e-9)
    assert miss["axis"] == axis


# ----------------------------------------------------------------------------
# Settled output and measured values
# ----------------------------------------------------------------------------

def crafted_rows(**changes):
    row = {"k": 0.0, "dv": 0.0, "ls": 1.0, "delay_first": 50e-12, "delay_second": 60e-12,
           "slew_first": 40e-12, "slew_second": 45e-12, "settle_first": 0.0, "settle_second": TT.vdd}
    row.update(changes)
    return [row]


@pytest.fixture
def nominal_nand_deck(kit, nand_arc):
    return arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [0.0], [1.0])


@pytest.mark.parametrize("changes", [
    {"settle_first": 0.0199 * TT.vdd},
    {"settle_second": TT.vdd * (1 - 0.0199)},
])
def test_output_just_inside_settle_tolerance(nominal_nand_deck, changes):
    values = arc_values(nominal_nand_deck, crafted_rows(**changes), TT.vdd)
    assert values[0]["cell_fall"] == pytest.approx(0.050)
    assert values[0]["cell_rise"] == pytest.approx(0.060)
    assert values[0]["fall_transition"] == pytest.approx(0.040)
    assert values[0]["rise_transition"] == pytest.approx(0.045)


@pytest.mark.parametrize("changes", [
    {"settle_first": 0.0201 * TT.vdd},
    {"settle_second": TT.vdd * (1 - 0.0201)},
    {"slew_first": 0.0},
    {"slew_second": -1e-12},
    {"delay_first": math.nan},
])
def test_unsettled_or_garbled_row_raises(nominal_nand_deck, changes):
    with pytest.raises(ArcError):
        arc_values(nominal_nand_deck, crafted_rows(**changes), TT.vdd)
