# ============================================================================
# test_windows.py : windows from the arc's own transition and their comparison
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from derate.cells import direct
from derate.cells.arcs import arcs_of
from derate.cells.driver import driver_shape
from derate.cells.nldm import (SETTLE_EDGES, SETTLE_FLOOR_PS, ArcError, CellResult, PinTiming, Settling, arc_deck,
                         own_settle_ps, window)
from derate.cells.kit import corner
from derate.cells.windows import (WINDOW_COLUMNS, WindowError, allowed_ps, judge, read_comparison, settlings,
                            write_comparison)

TT = corner("tt")
TRANSITIONS = [0.02, 0.2, 2.0]
LOADS = [0.001, 0.1, 0.3]


def nand_cell(tables=None):
    arcs = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))
    pins = {}
    for pin in ("A", "B"):
        pin_arcs = [arc for arc in arcs if arc.pin == pin]
        # corners all differ: delay 1 + t + 10 c + t c (ns), transition 0.1 + 0.5 t + 8 c
        default = {"cell_rise": np.array([[1 + t + 10 * c + t * c for c in LOADS] for t in TRANSITIONS]),
                   "cell_fall": np.array([[0.5 + t + 5 * c for c in LOADS] for t in TRANSITIONS]),
                   "rise_transition": np.array([[0.1 + 0.5 * t + 8 * c for c in LOADS] for t in TRANSITIONS]),
                   "fall_transition": np.array([[0.05 + 0.2 * t + 4 * c for c in LOADS] for t in TRANSITIONS])}
        pins[pin] = PinTiming(pin, "negative_unate", pin_arcs, tables if tables is not None else default)
    return CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", list(TRANSITIONS), list(LOADS), pins, {})


def test_own_settle_off_the_grid_in_both_axes_and_in_the_last_interval():
    cell = nand_cell()
    arc = cell.pins["A"].arcs[0]
    t, c = 1.1, 0.2  # last interval of both axes, off the grid
    u, w = (t - 0.2) / 1.8, (c - 0.1) / 0.2

    def bilinear(f):
        return ((1 - u) * (1 - w) * f(0.2, 0.1) + u * (1 - w) * f(2.0, 0.1)
                + (1 - u) * w * f(0.2, 0.3) + u * w * f(2.0, 0.3))
    delay = bilinear(lambda t, c: 1 + t + 10 * c + t * c)
    edge = bilinear(lambda t, c: 0.1 + 0.5 * t + 8 * c)
    assert own_settle_ps(cell, arc, t, c) == pytest.approx((delay + SETTLE_EDGES * edge) * 1e3, rel=1e-12)
    # by hand: delay 3.4 + 0.2 c t term 0.22, edge 2.25
    assert own_settle_ps(cell, arc, t, c) == pytest.approx((1 + 1.1 + 2.0 + 0.22 + 4 * (0.1 + 0.55 + 1.6)) * 1e3,
                                                           rel=1e-12)


def test_own_settle_is_never_below_the_floor():
    tables = {name: np.full((3, 3), 1e-4) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    cell = nand_cell(tables)
    assert own_settle_ps(cell, cell.pins["A"].arcs[0], 0.02, 0.001) == SETTLE_FLOOR_PS


def test_window_for_a_cell_whose_transition_is_missing_fails(kit):
    cell = nand_cell()
    arc = cell.pins["A"].arcs[0]
    del cell.pins["A"].tables["rise_transition"]
    with pytest.raises(ArcError, match="no nominal rise_transition"):
        own_settle_ps(cell, arc, 0.2, 0.1)
    with pytest.raises(ArcError, match="no nominal rise_transition"):
        arc_deck(kit, TT, arc, 0.2, 0.1, 0.3, [0.0], [1.0], settling=Settling(cell, arc))


def test_window_outside_the_grid_or_for_an_arc_not_characterised_fails():
    cell = nand_cell()
    with pytest.raises(ArcError, match="no window"):
        own_settle_ps(cell, cell.pins["A"].arcs[0], 2.5, 0.1)
    other = arcs_of("sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", ("A1", "A2", "B1"))[0]
    with pytest.raises(ArcError, match="no characterised arc"):
        own_settle_ps(cell, other, 0.2, 0.1)


def test_arc_and_direct_decks_take_the_own_window_and_the_load_rule_without_it(kit):
    cell = nand_cell()
    arc = cell.pins["A"].arcs[0]
    own = Settling(cell, arc)
    settle = own_settle_ps(cell, arc, 0.2, 0.1)
    deck = arc_deck(kit, TT, arc, 0.2, 0.1, 0.3, [0.0], [1.0], settling=own)
    assert deck.meta["settle_ps"] == pytest.approx(settle)
    rule = arc_deck(kit, TT, arc, 0.2, 0.1, 0.3, [0.0], [1.0], settling=Settling(cell, arc, own=False))
    assert rule.meta["settle_ps"] == pytest.approx(500.0 + 16000.0 / 3) == window(0.2, 0.1, 0.3).half_ps - \
        window(0.2, 0.1, 0.3).edge_ps
    times = direct.timing(0.2, 0.1, 0.3, own.ps(0.2, 0.1))
    assert times.half_ns - times.edge_ns == pytest.approx(settle / 1e3)
    assert times.step_ns * 1e3 == pytest.approx(window(0.2, 0.1, 0.3).step_ps)


def test_window_and_step_take_the_whole_driver_edge():
    # 0.04 ns is a driver edge of 40 ps times the shape's duration: 66.7 ps for the straight ramp,
    # 184.6 ps for the fan-out-of-four edge of sg13g2_inv_1 (4.6141). At 0.3 fF the rough output
    # edge is 1.5 ps, so the step is a hundredth of the driver edge, under the cap of 2 ps.
    duration = driver_shape().duration
    timing = window(0.04, 0.0003, 0.3)
    assert timing.edge_ps == pytest.approx(40.0 * duration)
    assert timing.step_ps == pytest.approx(0.4 * duration) and timing.step_ps < 2.0
    assert timing.half_ps == pytest.approx(40.0 * duration + 500.0 + 16.0)
    assert timing.stop_ps == pytest.approx(50.0 + 2 * timing.half_ps)
    times = direct.timing(0.04, 0.0003, 0.3)
    assert (times.edge_ns, times.step_ns) == (pytest.approx(0.04 * duration), pytest.approx(0.4e-3 * duration))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def rows_at(arc, values):
    """Four tables at one point, each with its (load rule, own) pair in ns."""
    return [{"arc": arc, "place": "corner", "transition_ns": 0.02, "load_pf": 0.001, "table": name,
             "load_rule_settle_ps": 553.0, "own_settle_ps": 500.0, "load_rule_ns": rule, "own_ns": own}
            for name, (rule, own) in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), values)]


@pytest.mark.parametrize("rule, own, passes", [
    (0.05, 0.05 + 0.0999e-3, True), (0.05, 0.05 + 0.1001e-3, False),
    (0.05, 0.05 - 0.0999e-3, True), (0.05, 0.05 - 0.1001e-3, False),
    (2.0, 2.0 + 1.999e-3, True), (2.0, 2.0 + 2.001e-3, False),
    (2.0, 2.0 - 1.999e-3, True), (2.0, 2.0 - 2.001e-3, False)])
def test_bound_is_a_tenth_of_a_ps_or_a_tenth_of_a_percent_in_both_signs(rule, own, passes):
    verdict = judge(rows_at("sg13g2_nand2_1/A->Y/B", [(rule, own), (0.05, 0.05), (0.05, 0.05), (0.05, 0.05)]))
    assert (not verdict["misses"]) is passes
    assert verdict["load_rule_arcs"] == ([] if passes else ["sg13g2_nand2_1/A->Y/B"])


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.05e-3), (0.05e-3, 0.3e-3)])
def test_worst_of_a_cell_is_picked_in_either_order(first, second):
    rows = rows_at("sg13g2_nand2_1/A->Y/B", [(0.05, 0.05 + first)] + [(0.05, 0.05)] * 3)
    rows += rows_at("sg13g2_nand2_1/B->Y/A", [(0.05, 0.05 + second)] + [(0.05, 0.05)] * 3)
    verdict = judge(rows)
    assert verdict["worst"]["sg13g2_nand2_1"]["change_ps"] == pytest.approx(0.3)
    assert verdict["worst"]["sg13g2_nand2_1"]["arc"] == ("sg13g2_nand2_1/A->Y/B" if first > second
                                                         else "sg13g2_nand2_1/B->Y/A")


def test_arcs_that_miss_keep_the_load_rule():
    cell = nand_cell()
    a, b = cell.pins["A"].arcs[0], cell.pins["B"].arcs[0]
    rows = rows_at(a.key, [(0.05, 0.0505)] + [(0.05, 0.05)] * 3) + rows_at(b.key, [(0.05, 0.05)] * 4)
    chosen = settlings([cell], judge(rows))
    assert chosen[a].own is False and chosen[a].ps(0.2, 0.1) is None
    assert chosen[b].own is True and chosen[b].ps(0.2, 0.1) == own_settle_ps(cell, b, 0.2, 0.1)


def test_comparison_file_round_trips_and_refuses_garbled_and_missing_input(tmp_path):
    rows = rows_at("sg13g2_nand2_1/A->Y/B", [(0.05, 0.0501), (0.04, 0.04), (0.03, 0.03), (0.02, 0.02)])
    path = write_comparison(tmp_path / "windows.csv", rows, "run-x")
    assert judge(read_comparison(path))["entries"] == 4
    with pytest.raises(WindowError, match="not found"):
        read_comparison(tmp_path / "absent.csv")
    lines = path.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(WindowError, match="fields"):
        read_comparison(tmp_path / "short.csv")
    (tmp_path / "word.csv").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0] + ",fast"]) + "\n")
    with pytest.raises(WindowError, match="unreadable"):
        read_comparison(tmp_path / "word.csv")
    with pytest.raises(WindowError, match="lacks fall_transition"):
        judge(read_comparison(path)[:3])
    with pytest.raises(WindowError, match="no rows"):
        judge([])
    assert allowed_ps(0.05) == 0.1 and allowed_ps(-2.0) == pytest.approx(2.0)
    assert tuple(read_comparison(path)[0]) == WINDOW_COLUMNS


# ----------------------------------------------------------------------------
# The committed comparison
# ----------------------------------------------------------------------------

COMPARISON = Path(__file__).parent.parent / "reports" / "windows_tt.csv"
LIBRARY = Path(__file__).parent.parent / "lib" / "sg13g2_derate_tt.lib"

# Arcs whose own window moved an entry past 0.1 ps or 0.1 % in the committed comparison, so that they keep
# the load rule: listed misses, labelled by reading each row of the comparison.
LOAD_RULE_ARCS = [
    "sg13g2_a21oi_1/A1->Y/A2&!B1",
    "sg13g2_a21oi_1/A2->Y/A1&!B1",
    "sg13g2_a221oi_1/A1->Y/A2&!B1&!B2&!C1",
    "sg13g2_a221oi_1/A1->Y/A2&!B1&B2&!C1",
    "sg13g2_a221oi_1/A1->Y/A2&B1&!B2&!C1",
    "sg13g2_a221oi_1/A2->Y/A1&!B1&!B2&!C1",
    "sg13g2_a221oi_1/A2->Y/A1&!B1&B2&!C1",
    "sg13g2_a221oi_1/A2->Y/A1&B1&!B2&!C1",
    "sg13g2_a221oi_1/B1->Y/!A1&A2&B2&!C1",
    "sg13g2_a221oi_1/B1->Y/A1&!A2&B2&!C1",
    "sg13g2_a221oi_1/B2->Y/!A1&A2&B1&!C1",
    "sg13g2_a221oi_1/B2->Y/A1&!A2&B1&!C1",
    "sg13g2_mux2_1/A0->X/!A1&!S",
    "sg13g2_mux2_1/A1->X/!A0&S",
    "sg13g2_mux2_1/S->X/!A0&A1",
    "sg13g2_mux2_1/S->X/A0&!A1",
    "sg13g2_xor2_1/A->X/!B",
    "sg13g2_xor2_1/A->X/B",
    "sg13g2_xor2_1/B->X/A",
]


def test_committed_comparison_is_of_the_windows_of_today_and_lists_its_misses(kit):
    from derate.cells.arcs import cell_map
    from derate.cells.lvf import liberty_table
    rows = read_comparison(COMPARISON)
    verdict = judge(rows)
    assert verdict["load_rule_arcs"] == LOAD_RULE_ARCS
    assert len({row["arc"] for row in rows}) == 39 and verdict["entries"] == 39 * 5 * 4
    liberty, text = kit.liberty("tt").read_text(), LIBRARY.read_text()
    arcs = {}
    for row in rows:
        cell = row["arc"].split("/")[0]
        if cell not in arcs:
            mapping = cell_map(liberty, cell)
            arcs[cell] = ({arc.key: arc for arc in arcs_of(cell, mapping.output, mapping.function, mapping.inputs)},
                          mapping.load_range[1])
        arc, load_max = arcs[cell][0][row["arc"]], arcs[cell][1]
        share = row["load_pf"] / load_max
        assert row["load_rule_settle_ps"] == pytest.approx(500.0 + 16000.0 * share, rel=1e-9)
        when = arc.when if sum(1 for other in arcs[cell][0].values() if other.pin == arc.pin) > 1 else None
        figures = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            index_1, index_2, values = liberty_table(text, cell, arc.pin, when, name)
            figures[name] = values[index_1.index(row["transition_ns"]), index_2.index(row["load_pf"])]
        own = max(SETTLE_FLOOR_PS, 1e3 * (max(figures["cell_rise"], figures["cell_fall"]) + SETTLE_EDGES
                                          * max(figures["rise_transition"], figures["fall_transition"])))
        assert row["own_settle_ps"] == pytest.approx(own, rel=1e-5), row
