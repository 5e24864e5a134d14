# ============================================================================
# test_heldout.py : held-out bound, slopes, worst pick and gate-source arithmetic
# ============================================================================

import math
import re
from types import SimpleNamespace

import pytest

from derate.cells import heldout
from derate.cells.arcs import arcs_of
from derate.cells.heldout import (CENTRE_PLACE, FRAME_PLACE, SLOPE_MAX_STEP_PS, HeldoutError, allowed_ps,
                            crosscheck_rows, failure_line, heldout_grid, heldout_places, heldout_rows,
                            heldout_shifts, last_interval_centres, slope_error_pct, slope_rows, slope_summary,
                            summary, worst)
from derate.cells.driver import driver_shape
from derate.cells.kit import corner
from derate.cells.nldm import OUTPUT_EDGE_PS, TABLES, step_rule

ARC = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
SPREAD = {"threshold_span_v": 0.08, "length_span": 0.03, "reference_length_um": 0.13}


def row(direct_ns, error_ps, kind="negative_unate", table="cell_rise", arc="x", place=FRAME_PLACE):
    return {"arc": arc, "kind": kind, "place": place, "table": table, "transition_ns": 0.2, "load_pf": 0.01,
            "offset_mv": 60.0, "length_scale": 0.96, "extrapolated": 1, "direct_ns": direct_ns,
            "predicted_ns": direct_ns + error_ps * 1e-3, "error_ps": error_ps,
            "error_pct": 100 * error_ps / (direct_ns * 1e3), "allowed_ps": allowed_ps(direct_ns)}


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("direct_ns, error_ps, misses", [
    (0.100, 4.99, 0),     # 5 % of 100 ps is the bound
    (0.100, 5.01, 1),
    (0.020, 1.99, 0),     # 5 % of 20 ps is 1 ps, so 2 ps is the bound
    (0.020, 2.01, 1),
])
def test_bound_is_five_percent_or_two_picoseconds(direct_ns, error_ps, misses):
    result = summary([row(direct_ns, error_ps)])
    assert len(result["misses"]) == misses
    assert (failure_line(result) is None) == (misses == 0)


def test_failure_line_names_the_worst_miss():
    result = summary([row(0.020, 2.5, arc="small"), row(0.100, 9.0, arc="large")])
    line = failure_line(result)
    assert line.startswith("held-out check failed: 2 of 2 points miss 5 % or 2 ps")
    assert "worst large cell_rise" in line and "9.00 ps" in line


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

def test_worst_is_nearest_its_bound_in_either_order():
    # 3 ps on 20 ps is 1.5 bounds; 6 ps on 200 ps is 0.6 bounds though larger in ps
    near, far = row(0.020, 3.0, arc="near"), row(0.200, 6.0, arc="far")
    assert worst([near, far])["arc"] == "near"
    assert worst([far, near])["arc"] == "near"


def test_summary_keeps_each_kind_and_table():
    rows = [row(0.1, 1.0, "negative_unate", "cell_rise"), row(0.1, 2.0, "negative_unate", "cell_rise"),
            row(0.1, 3.0, "non_unate", "cell_rise"), row(0.1, 0.5, "negative_unate", "cell_fall")]
    result = summary(rows)
    picked = {(item["kind"], item["table"]): item["error_ps"] for item in result["worst"]}
    assert picked == {("negative_unate", "cell_fall"): 0.5, ("negative_unate", "cell_rise"): 2.0,
                      ("non_unate", "cell_rise"): 3.0}
    assert result["points"] == 4 and result["extrapolated"] == 4


def test_summary_names_the_worst_of_each_kind_of_place_in_either_order():
    frame_row = row(0.020, 1.5, arc="frame", place=FRAME_PLACE)
    centre_low = row(0.200, 6.0, arc="centre-low", place=CENTRE_PLACE)
    centre_high = row(0.020, 1.9, arc="centre-high", place=CENTRE_PLACE)
    for rows in ([frame_row, centre_low, centre_high], [centre_high, centre_low, frame_row]):
        picked = {item["place"]: (item["arc"], item["points"]) for item in summary(rows)["worst_by_place"]}
        assert picked == {FRAME_PLACE: ("frame", 1), CENTRE_PLACE: ("centre-high", 2)}


def test_empty_or_non_finite_rows_fail():
    with pytest.raises(HeldoutError, match="no held-out rows"):
        worst([])
    broken = row(0.1, 1.0)
    broken["direct_ns"] = math.nan
    with pytest.raises(HeldoutError, match="not finite"):
        summary([broken])


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_grid_is_the_frame_and_its_quadrant_centres():
    transitions = [0.02, 0.05, 0.2, 0.6, 2.0]
    loads = [0.001, 0.003, 0.01, 0.1]
    points = heldout_grid(transitions, loads)

    assert len(points) == 13
    assert points[:9] == [(t, c) for t in (0.02, 0.2, 2.0) for c in (0.001, 0.01, 0.1)]
    assert points[9:] == [(0.0632456, 0.00316228), (0.0632456, 0.0316228),
                          (0.632456, 0.00316228), (0.632456, 0.0316228)]


def test_last_interval_centres_are_linear_and_counted_once():
    transitions = [0.02, 0.2, 0.6, 2.0]
    loads = [0.001, 0.01, 0.1]
    centres = last_interval_centres(transitions, loads)

    # last transition interval (0.6 to 2.0) in both load intervals, then the last load
    # interval (0.01 to 0.1) in the other two transition intervals
    assert centres == [(1.3, 0.0055), (1.3, 0.055), (0.11, 0.055), (0.4, 0.055)]


def test_places_join_the_frame_and_the_last_interval_centres():
    # NLDM axes of 5 and 4 points give sensitivity axes (0.02, 0.2, 2.0) and (0.001, 0.01, 0.1)
    cell = SimpleNamespace(transitions=[0.02, 0.05, 0.2, 0.6, 2.0], loads=[0.001, 0.003, 0.01, 0.1], below_index=[])
    places = heldout_places(cell)

    assert [place for place, _, _ in places] == [FRAME_PLACE] * 13 + [CENTRE_PLACE] * 3
    assert [(t, c) for _, t, c in places[13:]] == [(1.1, 0.0055), (1.1, 0.055), (0.11, 0.055)]
    assert len({(t, c) for _, t, c in places}) == len(places)


def test_points_below_the_index_keep_the_frame_and_add_last_load_centres():
    # two chain points below the kit's 0.02 ns index join the sensitivity axis as they are
    cell = SimpleNamespace(transitions=[0.013, 0.017, 0.02, 0.05, 0.2, 0.6, 2.0],
                           loads=[0.001, 0.003, 0.01, 0.1], below_index=[0.013, 0.017])
    places = heldout_places(cell)
    plain = heldout_places(SimpleNamespace(transitions=cell.transitions[2:], loads=cell.loads, below_index=[]))

    assert places[:13] == plain[:13]
    assert [(t, c) for _, t, c in places[13:]] == [(1.1, 0.0055), (1.1, 0.055), (0.015, 0.055),
                                                   (0.0185, 0.055), (0.11, 0.055)]


def test_shifts_lie_between_the_swept_points():
    offsets, lengths = heldout_shifts(SPREAD)
    assert offsets == pytest.approx([-0.06, 0.06])
    assert lengths == pytest.approx([0.96, 1.015])


# ----------------------------------------------------------------------------
# Model against direct values
# ----------------------------------------------------------------------------

class LinearFit:
    # 200 ps/V on every table and 100 ps per unit length scale
    def shift(self, name, transition, load, offset_v, length_scale):
        return 0.2 * offset_v + 0.1 * (length_scale - 1.0)


def direct_runs(nominal_ns, shifted_ns):
    meta = {"transition": 0.15, "load": 0.025, "place": CENTRE_PLACE}
    nominal = SimpleNamespace(meta=meta, name="nominal")
    shifted = SimpleNamespace(meta=meta, name="shifted")
    values = {"nominal": [{"offset_v": 0.0, "length_scale": 1.0, **{name: nominal_ns for name in TABLES}}],
              "shifted": [{"offset_v": 0.06, "length_scale": 0.96, **{name: shifted_ns for name in TABLES}}]}
    return [nominal, shifted], lambda deck, raw, vdd: values[deck.name]


def test_prediction_is_direct_nominal_plus_fitted_shift(monkeypatch):
    decks, values = direct_runs(0.1575, 0.170)
    monkeypatch.setattr(heldout, "direct_values", values)

    rows = heldout_rows(ARC, "negative_unate", LinearFit(), decks, [None, None], 1.2, 0.13)

    # shift 0.2 * 0.06 - 0.1 * 0.04 = 0.008 ns, so 0.1655 ns against 0.170 ns direct
    assert len(rows) == 4
    assert rows[0]["predicted_ns"] == pytest.approx(0.1655)
    assert rows[0]["error_ps"] == pytest.approx(4.5)
    assert rows[0]["allowed_ps"] == pytest.approx(8.5)
    assert rows[0]["extrapolated"] == 1
    assert rows[0]["place"] == CENTRE_PLACE


def test_shifted_run_without_its_nominal_raises(monkeypatch):
    decks, values = direct_runs(0.1575, 0.170)
    monkeypatch.setattr(heldout, "direct_values", values)
    with pytest.raises(HeldoutError, match="no nominal"):
        heldout_rows(ARC, "negative_unate", LinearFit(), decks[1:], [None], 1.2, 0.13)


def test_crosscheck_slope_and_value_arithmetic(monkeypatch):
    sweep = [{"transition_ns": 0.2, "load_pf": 0.02, "offset_mv": offset, "length_scale": 1.0,
              **{f"{name}_ns": 0.150 + 0.300 * offset * 1e-3 for name in TABLES}}
             for offset in (-40.0, 40.0)]
    gate = [{"offset_v": offset, **{name: 0.150 + 0.297 * offset for name in TABLES}}
            for offset in (-0.04, 0.04)]
    deck = SimpleNamespace(meta={"transition": 0.2, "load": 0.02})
    monkeypatch.setattr(heldout, "direct_values", lambda deck, raw, vdd: gate)

    rows = crosscheck_rows(ARC, sweep, [deck], [None], 1.2)

    assert rows[0]["sweep_ns_per_v"] == pytest.approx(0.300)
    assert rows[0]["gate_source_ns_per_v"] == pytest.approx(0.297)
    assert rows[0]["slope_difference_pct"] == pytest.approx(100 * 0.003 / 0.297)
    # the low side differs more: (0.138 - 0.13812) / 0.13812 against (0.162 - 0.16188) / 0.16188
    assert rows[0]["value_difference_pct"] == pytest.approx(100 * (0.138 - 0.13812) / 0.13812)


def test_crosscheck_without_both_sweep_points_raises(monkeypatch):
    sweep = [{"transition_ns": 0.2, "load_pf": 0.02, "offset_mv": 40.0, "length_scale": 1.0,
              **{f"{name}_ns": 0.15 for name in TABLES}}]
    gate = [{"offset_v": offset, **{name: 0.15 for name in TABLES}} for offset in (-0.04, 0.04)]
    monkeypatch.setattr(heldout, "direct_values", lambda deck, raw, vdd: gate)
    deck = SimpleNamespace(meta={"transition": 0.2, "load": 0.02})
    with pytest.raises(HeldoutError, match="no points"):
        crosscheck_rows(ARC, sweep, [deck], [None], 1.2)


def test_crosscheck_runs_at_the_frame_of_the_sensitivity_axes(kit):
    fit = SimpleNamespace(transitions=(0.02, 0.06, 0.2, 0.6, 2.0), loads=(0.001, 0.01, 0.03, 0.1))
    cell = SimpleNamespace(transitions=[0.02, 0.04, 0.06, 0.1, 0.2, 0.4, 0.6, 1.0, 2.0], loads=[0.001, 0.1], below_index=[])
    decks = heldout.crosscheck_decks(kit, corner("tt"), ARC, cell, fit, SPREAD)

    assert [(deck.meta["transition"], deck.meta["load"]) for deck in decks] == \
        [(t, c) for t in (0.02, 0.2, 2.0) for c in (0.001, 0.01, 0.1)]
    assert {tuple(deck.meta["offsets"]) for deck in decks} == {(-0.04, 0.04)}


# ----------------------------------------------------------------------------
# Slope at v = 0
# ----------------------------------------------------------------------------

def slope_row(model, direct, arc="x", table="cell_rise"):
    return {"arc": arc, "table": table, "transition_ns": 0.2, "load_pf": 0.01, "step_mv": 8.0,
            "direct_ns_per_v": direct, "model_ns_per_v": model, "pchip_ns_per_v": model,
            "error_pct": slope_error_pct(model, direct)}


@pytest.mark.parametrize("model, direct, misses", [
    (1.0199, 1.0, 0), (1.0201, 1.0, 1),       # 2 % above
    (0.9801, 1.0, 0), (0.9799, 1.0, 1),       # 2 % below
    (-1.0199, -1.0, 0), (-1.0201, -1.0, 1),   # a falling slope, 2 % steeper
    (-0.9801, -1.0, 0), (-0.9799, -1.0, 1),
])
def test_slope_bound_is_two_percent_in_both_signs(model, direct, misses):
    result = slope_summary([slope_row(model, direct)])
    assert len(result["misses"]) == misses
    assert (result["failure"] is not None) == bool(misses)


def test_slope_error_is_signed_against_the_direct_magnitude():
    assert slope_error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert slope_error_pct(-1.05, -1.0) == pytest.approx(-5.0)
    assert slope_error_pct(0.0, 0.0) == 0.0
    assert slope_error_pct(0.001, 0.0) == math.inf
    with pytest.raises(HeldoutError, match="cannot be compared"):
        slope_error_pct(math.nan, 1.0)


@pytest.mark.parametrize("first, second", [(1.01, 1.03), (1.03, 1.01)])
def test_slope_summary_names_the_worst_in_either_order(first, second):
    rows = [slope_row(first, 1.0, arc=f"{first}"), slope_row(second, 1.0, arc=f"{second}")]
    result = slope_summary(rows)
    assert result["worst"]["arc"] == "1.03"
    assert "1 of 2 slopes" in result["failure"] and "1030.00 ps/V against 1000.00 ps/V" in result["failure"]


def test_slope_summary_without_rows_fails():
    with pytest.raises(HeldoutError, match="no slope check rows"):
        slope_summary([])


class SlopeFit:
    def slope(self, name, transition, load, field_name):
        assert field_name == "threshold"
        return 0.500

    def pchip_slope(self, name, transition, load):
        return 0.480


def test_slope_rows_take_the_central_difference(monkeypatch):
    # 0.1500 ns and 0.1580 ns at -/+ 8 mV give 0.5 ns/V
    direct = [{"offset_v": -0.008, **{name: 0.150 for name in TABLES}},
              {"offset_v": 0.008, **{name: 0.158 for name in TABLES}}]
    monkeypatch.setattr(heldout, "direct_values", lambda deck, raw, vdd: direct)
    deck = SimpleNamespace(meta={"transition": 0.2, "load": 0.02}, name="slope")

    rows = slope_rows(ARC, SlopeFit(), [deck], [None], 1.2)

    assert len(rows) == 4
    assert rows[0]["direct_ns_per_v"] == pytest.approx(0.5)
    assert rows[0]["step_mv"] == pytest.approx(8.0)
    assert rows[0]["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows[0]["pchip_error_pct"] == pytest.approx(-4.0)


def test_slope_rows_with_reversed_offsets_fail(monkeypatch):
    direct = [{"offset_v": 0.008, **{name: 0.158 for name in TABLES}},
              {"offset_v": -0.008, **{name: 0.150 for name in TABLES}}]
    monkeypatch.setattr(heldout, "direct_values", lambda deck, raw, vdd: direct)
    deck = SimpleNamespace(meta={"transition": 0.2, "load": 0.02}, name="slope")
    with pytest.raises(HeldoutError, match="give no central difference"):
        slope_rows(ARC, SlopeFit(), [deck], [None], 1.2)


def test_slope_decks_run_at_the_middle_point(kit):
    cell = SimpleNamespace(transitions=[0.02, 0.04, 0.06, 0.1, 0.2, 0.4, 0.6, 1.0, 2.0],
                           loads=[0.001, 0.003, 0.01, 0.03, 0.1], below_index=[])
    (deck,) = heldout.slope_decks(kit, corner("tt"), ARC, cell, SPREAD)
    assert (deck.meta["transition"], deck.meta["load"]) == (0.2, 0.01)
    assert deck.meta["offsets"] == pytest.approx([-0.008, 0.008])
    assert deck.meta["mechanism"] == "device" and deck.meta["length_scale"] == 1.0


def tran_steps(deck):
    """Print step and largest step of each transient of a direct deck, in ps."""
    lines = re.findall(r"^tran (\S+) \S+ 0 (\S+)$", deck.text, re.MULTILINE)
    return [(float(shown) * 1e12, float(largest) * 1e12) for shown, largest in lines]


def test_slope_decks_hold_a_coarse_rule_step_to_half_a_picosecond(kit):
    # a driver edge of 0.2 ns times the shape's duration (333 ps for the straight ramp) and a
    # 150 ps rough edge, whose 2 ps cap holds the rule
    cell = SimpleNamespace(transitions=[0.02, 0.04, 0.06, 0.1, 0.2, 0.4, 0.6, 1.0, 2.0],
                           loads=[0.001, 0.003, 0.01, 0.03, 0.1], below_index=[])
    edge_ns = 0.2 * driver_shape().duration
    assert step_rule(edge_ns * 1e3, OUTPUT_EDGE_PS * 0.01 / 0.1) == pytest.approx(2.0)

    (deck,) = heldout.slope_decks(kit, corner("tt"), ARC, cell, SPREAD)
    assert SLOPE_MAX_STEP_PS == 0.5 and deck.meta["step_ps"] == pytest.approx(0.5)
    assert tran_steps(deck) == [(pytest.approx(0.5), pytest.approx(0.5))] * 2

    # an own settling time changes the window, not the step: a 0.1 ns lead and two halves,
    # each the driver edge and 0.9 ns, 2.5667 ns for the straight ramp
    settling = SimpleNamespace(ps=lambda t, c: 900.0)
    (settled,) = heldout.slope_decks(kit, corner("tt"), ARC, cell, SPREAD, settling=settling)
    assert settled.meta["step_ps"] == pytest.approx(0.5)
    stop = float(re.search(r"^tran 5e-13 (\S+) 0 5e-13$", settled.text, re.MULTILINE).group(1))
    assert stop == pytest.approx((0.1 + 2 * (edge_ns + 0.9)) * 1e-9, rel=1e-11)


def test_slope_decks_keep_a_finer_rule_step(kit):
    # the middle transition is set to a 30 ps driver edge whatever the committed shape's duration,
    # and the load gives a 6 ps rough edge, so the rule gives a hundredth of the driver edge, 0.3 ps,
    # under the slope decks' 0.5 ps
    middle = float(f"{0.03 / driver_shape().duration:.6g}")
    cell = SimpleNamespace(transitions=[middle / 2, middle * 0.75, middle, middle * 1.5, middle * 2],
                           loads=[0.001, 0.002, 0.004, 0.1, 1.0], below_index=[])
    rule_ps = step_rule(middle * 1000.0 * driver_shape().duration, OUTPUT_EDGE_PS * 0.004 / 1.0)
    assert rule_ps == pytest.approx(0.3, rel=1e-5) and rule_ps < SLOPE_MAX_STEP_PS

    (deck,) = heldout.slope_decks(kit, corner("tt"), ARC, cell, SPREAD)
    assert (deck.meta["transition"], deck.meta["load"]) == (middle, 0.004)
    assert deck.meta["step_ps"] == pytest.approx(rule_ps)
    assert tran_steps(deck) == [(pytest.approx(rule_ps, rel=1e-9), pytest.approx(rule_ps, rel=1e-9))] * 2
