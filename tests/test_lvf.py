# ============================================================================
# test_lvf.py : LVF sigma tables and their hand check
# ============================================================================

import math

import numpy as np
import pytest

from derate.cells.arcs import arcs_of
from derate.field.card import default_card, write_card
from derate.cells.fit import write_slopes
from derate.cells.kit import corner
from derate.cells.liberty import write_liberty
import dataclasses

from derate.cells.lvf import (LvfError, RandomPart, _bilinear, arc_sigma, cell_sigmas, hand_check, liberty_table,
                              read_random, read_rounds, stage_sigma, write_random)
from derate.cells.nldm import TABLES, CellResult, PinTiming
from derate.cells.randompart import RandomGrid
from checkedgrid import checked_grid
from linearfit import linear_fit

TRANSITIONS = (0.02, 0.2, 2.0)
LOADS = (0.001, 0.01, 0.1, 0.3)
SPREAD = {"threshold_span_v": 0.0755, "length_axis": [0.923, 1.0, 1.0268]}


def nand_cell():
    arcs = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))
    pins = {}
    for offset, pin in enumerate(("A", "B")):
        timing = PinTiming(pin, "negative_unate", [arc for arc in arcs if arc.pin == pin])
        for number, name in enumerate(TABLES):
            timing.tables[name] = (np.add.outer(np.arange(3) * 10.0, np.arange(4)) + 20 + 5 * number + offset) * 1e-3
        pins[pin] = timing
    capacitance = {pin: {"rise": 0.003, "fall": 0.003, "mean": 0.003} for pin in ("A", "B")}
    return CellResult("sg13g2_nand2_1", 7.2576, "Y", "!(A*B)", list(TRANSITIONS), list(LOADS), pins, capacitance)


def sensitivity(a1_corners, b1=0.05):
    """A fit on the corners of the grid whose a1 differs at every corner."""
    return linear_fit((0.02, 2.0), (0.001, 0.3), 0.05, a1_corners, b1)


def random_grid(value_corners):
    return checked_grid((0.02, 2.0), (0.001, 0.3), {name: np.array(value_corners, dtype=float) for name in TABLES})


def test_lvf_is_sigma_r_alone_and_the_stage_sigma_holds_the_fields_by_hand():
    card = default_card(SPREAD, "run", "test")
    cell = nand_cell()
    fit = sensitivity(np.full((2, 2), 0.3))
    random = RandomPart(card, fit, random_grid(np.full((2, 2), 0.002)))
    assert arc_sigma(cell, random)["cell_rise"][1, 2] == pytest.approx(0.002, rel=1e-12)
    stage = stage_sigma(cell, fit, random, card)
    sigma_v, sigma_l = 0.0755 / 3 / math.sqrt(2), 0.0268 / 3 / math.sqrt(2)
    assert stage["cell_rise"][1, 2] == pytest.approx(math.sqrt((0.3 * sigma_v) ** 2 + (0.05 * sigma_l) ** 2
                                                               + 0.002 ** 2), rel=1e-9)
    assert stage["cell_rise"][1, 2] * 1e3 == pytest.approx(5.7097, abs=1e-3)


def test_lvf_from_a_nugget_card_is_the_threshold_slope_times_the_cell_sigma():
    card = dataclasses.replace(default_card(SPREAD, "run", "test"), random_used="nugget", nugget_cell_sigma_v=0.0179)
    fit = sensitivity(np.array([[0.1, 0.2], [0.4, -0.8]]))
    random = RandomPart(card, fit, random_grid(np.full((2, 2), 0.002)))
    # at the grid's last corner a1 is -0.8 ns/V, so sigma is 0.8 x 17.9 mV
    assert random.at("cell_fall", 2.0, 0.3) == pytest.approx(0.8 * 0.0179, rel=1e-12)
    # off the grid in both axes, a1 interpolated bilinearly on linear axes
    u, w = (0.9 - 0.02) / 1.98, (0.2 - 0.001) / 0.299
    a1 = (1 - u) * (1 - w) * 0.1 + u * (1 - w) * 0.4 + (1 - u) * w * 0.2 + u * w * -0.8
    assert random.at("cell_rise", 0.9, 0.2) == pytest.approx(abs(a1) * 0.0179, rel=1e-12)


def test_group_without_when_takes_the_sigma_of_the_slower_side_state_in_either_order():
    arcs = [arc for arc in arcs_of("sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", ("A1", "A2", "B1")) if arc.pin == "B1"]
    first, second = arcs[0], arcs[1]
    for slow_first in (True, False):
        pin = PinTiming("B1", "negative_unate", [first, second])
        high, low = np.array([[2.0, 1.0]]), np.array([[1.0, 2.0]])
        pin.when_tables = {first: {name: high if slow_first else low for name in TABLES},
                           second: {name: low if slow_first else high for name in TABLES}}
        cell = CellResult("sg13g2_a21oi_1", 1.0, "Y", "", [0.1], [0.01, 0.1], {"B1": pin}, {})
        own = {first: {name: np.array([[10.0, 11.0]]) for name in TABLES},
               second: {name: np.array([[20.0, 21.0]]) for name in TABLES}}
        default = cell_sigmas(cell, own)["B1"][None]["cell_fall"]
        assert default.tolist() == ([[10.0, 21.0]] if slow_first else [[20.0, 11.0]])


def test_bilinear_of_the_hand_check_off_the_grid_and_in_the_last_interval():
    corners = {(0.0, 0.0): 1.0, (0.1, 0.0): 2.0, (0.3, 0.0): 4.0, (0.0, 1.0): 8.0, (0.1, 1.0): 16.0,
               (0.3, 1.0): 32.0}
    value = _bilinear(lambda t, c: corners[(t, c)], (0.0, 0.1, 0.3), (0.0, 1.0), 0.25, 0.4)
    u, w = 0.75, 0.4
    assert value == pytest.approx((1 - u) * (1 - w) * 2 + u * (1 - w) * 4 + (1 - u) * w * 16 + u * w * 32)
    with pytest.raises(LvfError, match="outside"):
        _bilinear(lambda t, c: 0.0, (0.0, 0.1), (0.0, 1.0), 0.2, 0.5)


@pytest.fixture
def written(tmp_path):
    cell = nand_cell()
    arc = cell.pins["A"].arcs[0]
    card = default_card(SPREAD, "run", "test")
    card_path = write_card(tmp_path / "card.toml", card)
    fit = sensitivity(np.array([[0.1, 0.2], [0.4, 0.8]]))
    grid = random_grid([[0.001, 0.002], [0.003, 0.005]])
    slope_path = write_slopes(tmp_path / "fit.csv", arc, corner("tt"), "run", fit)
    random_path = write_random(tmp_path / "random.csv", arc, corner("tt"), "run", grid)
    own = {pin.arcs[0]: arc_sigma(cell, RandomPart(card, fit, grid)) for pin in cell.pins.values()}
    library = write_liberty(tmp_path / "lib.lib", "test_tt", corner("tt"), [cell], "run",
                            sigmas={cell.name: cell_sigmas(cell, own)})
    return library, arc, slope_path, random_path, card_path


def test_lvf_equals_sigma_r_at_an_ordinary_point_and_at_the_smallest_delay(written):
    library, arc, slope_path, random_path, card_path = written
    result = hand_check(library.read_text(), arc, slope_path, random_path, card_path, None)
    grid = random_grid([[0.001, 0.002], [0.003, 0.005]])
    for row in result["rows"]:
        assert row["written_ns"] == pytest.approx(grid.at(row["table"], row["transition_ns"], row["load_pf"]),
                                                  rel=5e-6)
    # the smallest delay is the grid's first corner, where sigma_r is 1 ps
    smallest = [row for row in result["rows"] if row["place"] == "smallest delay"]
    assert [row["written_ns"] for row in smallest] == pytest.approx([0.001, 0.001], rel=1e-6)
    # the ordinary point, 0.2 ns and 0.01 pF, by hand from the corners 1, 2, 3 and 5 ps
    u, w = (0.2 - 0.02) / 1.98, (0.01 - 0.001) / 0.299
    hand = (1 - u) * (1 - w) * 0.001 + u * (1 - w) * 0.003 + (1 - u) * w * 0.002 + u * w * 0.005
    ordinary = next(row for row in result["rows"] if row["place"] == "ordinary")
    assert (ordinary["transition_ns"], ordinary["load_pf"]) == (0.2, 0.01)
    assert ordinary["hand_ns"] == pytest.approx(hand, rel=1e-12)


def test_hand_check_of_a_nugget_card_works_from_the_threshold_slope(written, tmp_path):
    _, arc, slope_path, random_path, _ = written
    card = dataclasses.replace(default_card(SPREAD, "run", "test"), random_used="nugget", nugget_cell_sigma_v=0.0179)
    card_path = write_card(tmp_path / "nugget.toml", card)
    cell = nand_cell()
    fit = sensitivity(np.array([[0.1, 0.2], [0.4, 0.8]]))
    own = {pin.arcs[0]: arc_sigma(cell, RandomPart(card, fit, random_grid(np.full((2, 2), 0.002))))
           for pin in cell.pins.values()}
    library = write_liberty(tmp_path / "nugget.lib", "test_tt", corner("tt"), [cell], "run",
                            sigmas={cell.name: cell_sigmas(cell, own)})
    result = hand_check(library.read_text(), arc, slope_path, random_path, card_path, None)
    assert result["failure"] is None
    smallest = next(row for row in result["rows"] if row["place"] == "smallest delay")
    assert smallest["hand_ns"] == pytest.approx(0.1 * 0.0179, rel=1e-12)
    assert {row["random_used"] for row in result["rows"]} == {"nugget"}


def test_hand_check_holds_the_written_library(written):
    library, arc, slope_path, random_path, card_path = written
    result = hand_check(library.read_text(), arc, slope_path, random_path, card_path, None)
    assert result["failure"] is None
    places = {(row["table"], row["place"]) for row in result["rows"]}
    assert places == {(name, place) for name in ("cell_rise", "cell_fall") for place in ("ordinary", "smallest delay")}
    smallest = next(row for row in result["rows"] if row["place"] == "smallest delay")
    assert (smallest["transition_ns"], smallest["load_pf"]) == (0.02, 0.001)


def test_hand_check_catches_a_sigma_written_wrong(written):
    library, arc, slope_path, random_path, card_path = written
    text = library.read_text()
    _, _, sigmas = liberty_table(text, "sg13g2_nand2_1", "A", None, "ocv_sigma_cell_fall")
    wrong = f"{sigmas[1, 1]:.6g}"
    block_start = text.index("ocv_sigma_cell_fall", text.index('related_pin : "A"'))
    doctored = text[:block_start] + text[block_start:].replace(wrong, f"{2 * sigmas[1, 1]:.6g}", 1)
    result = hand_check(doctored, arc, slope_path, random_path, card_path, None)
    assert result["failure"] and "cell_fall at ordinary" in result["failure"]


def test_hand_check_of_a_library_without_sigma_fails(written, tmp_path):
    _, arc, slope_path, random_path, card_path = written
    plain = write_liberty(tmp_path / "plain.lib", "test_tt", corner("tt"), [nand_cell()], "run")
    with pytest.raises(LvfError, match="has no ocv_sigma_cell_rise"):
        hand_check(plain.read_text(), arc, slope_path, random_path, card_path, None)


def doctor(text, name, factor):
    """The library with the ordinary-point sigma of one table of pin A scaled by factor."""
    _, _, sigmas = liberty_table(text, "sg13g2_nand2_1", "A", None, name)
    start = text.index(f"{name} (", text.index('related_pin : "A"'))
    return text[:start] + text[start:].replace(f"{sigmas[1, 1]:.6g}", f"{sigmas[1, 1] * factor:.6g}", 1)


@pytest.mark.parametrize("factor, passes", [(1 + 3e-5, False), (1 + 1e-5, True), (1 - 3e-5, False)])
def test_hand_check_limit_just_past_and_just_inside(written, factor, passes):
    library, arc, slope_path, random_path, card_path = written
    doctored = doctor(library.read_text(), "ocv_sigma_cell_rise", factor)
    result = hand_check(doctored, arc, slope_path, random_path, card_path, None)
    assert (result["failure"] is None) is passes


@pytest.mark.parametrize("rise, fall, worst", [(1 + 1e-4, 1 + 3e-4, "cell_fall"), (1 + 3e-4, 1 + 1e-4, "cell_rise")])
def test_hand_check_names_the_worse_table_in_either_order(written, rise, fall, worst):
    library, arc, slope_path, random_path, card_path = written
    doctored = doctor(doctor(library.read_text(), "ocv_sigma_cell_rise", rise), "ocv_sigma_cell_fall", fall)
    result = hand_check(doctored, arc, slope_path, random_path, card_path, None)
    assert result["failure"].startswith(f"LVF hand check failed: {worst} at ordinary")


def test_hand_check_without_its_sigma_r_file_fails(written, tmp_path):
    library, arc, slope_path, _, card_path = written
    with pytest.raises(ValueError, match="not found"):
        hand_check(library.read_text(), arc, slope_path, tmp_path / "none.csv", card_path, None)


def test_sigma_r_file_with_a_missing_or_garbled_row_fails(written, tmp_path):
    _, _, _, random_path, _ = written
    assert len(read_random(random_path)) == 4
    lines = random_path.read_text().splitlines()
    body = [number for number, line in enumerate(lines) if not line.startswith("#")][1:]
    missing = tmp_path / "missing.csv"
    missing.write_text("\n".join(line for number, line in enumerate(lines) if number != body[1]) + "\n")
    with pytest.raises(LvfError, match="lacks the row at"):
        read_random(missing)
    for name, text in (("short", lines[body[2]].rsplit(",", 1)[0]), ("word", lines[body[2]] + "x"),
                       ("long", lines[body[2]] + ",1"), ("nan", lines[body[2]].rsplit(",", 1)[0] + ",nan")):
        garbled = tmp_path / f"{name}.csv"
        garbled.write_text("\n".join(text if number == body[2] else line for number, line in enumerate(lines)) + "\n")
        with pytest.raises(LvfError, match="unreadable|garbled"):
            read_random(garbled)
    repeated = tmp_path / "repeated.csv"
    repeated.write_text("\n".join(lines + [lines[body[0]]]) + "\n")
    with pytest.raises(LvfError, match="repeats"):
        read_random(repeated)


# ----------------------------------------------------------------------------
# Refined grids and their rounds
# ----------------------------------------------------------------------------

REFINED_T = (0.02, 0.2, 1.1, 2.0)
REFINED_C = (0.001, 0.01, 0.155, 0.3)


def refined_grid(holds=True):
    """A grid that started on 0.02, 2.0 by 0.001, 0.01, 0.3 and gained 0.2 and 0.155 in round 1 and 1.1
    in round 2, with sigma different at every point."""
    table = np.array([[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 7.0, 11.0], [13.0, 17.0, 19.0, 23.0],
                      [29.0, 31.0, 37.0, 41.0]]) * 1e-3
    worst = {"error_ps": 0.3, "allowed_ps": 0.1}
    rounds = [{"round": 1, "entries": 2, "rows": [], "worst": worst, "missed": 1,
               "added_transitions": (0.2,), "added_loads": (0.155,)},
              {"round": 2, "entries": 6, "rows": [], "worst": worst, "missed": 1,
               "added_transitions": (1.1,), "added_loads": ()},
              {"round": 3, "entries": 3, "rows": [], "worst": worst if not holds else {"error_ps": 0.05,
                                                                                    "allowed_ps": 0.1},
               "missed": 0 if holds else 2, "added_transitions": (), "added_loads": ()}]
    return checked_grid(REFINED_T, REFINED_C, {name: table * (1 + number) for number, name in enumerate(TABLES)},
                        start=((0.02, 2.0), (0.001, 0.01, 0.3)), rounds=rounds)


def test_lvf_of_a_refined_grid_off_the_grid_in_both_axes_and_in_the_last_interval():
    grid = refined_grid()
    card = default_card(SPREAD, "run", "test")
    cell = nand_cell()   # NLDM points 0.02, 0.2, 2.0 by 0.001, 0.01, 0.1, 0.3
    sigma = arc_sigma(cell, RandomPart(card, sensitivity(np.full((2, 2), 0.3)), grid))["cell_fall"]
    factor = 1 + TABLES.index("cell_fall")
    # 2.0 ns, 0.1 pF: on the transition grid, off the load grid, in the last transition interval
    w = (0.1 - 0.01) / (0.155 - 0.01)
    assert sigma[2, 2] == pytest.approx(((1 - w) * 31.0 + w * 37.0) * 1e-3 * factor, rel=1e-12)
    # 0.2 ns and 0.3 pF lie on the refined grid
    assert sigma[1, 3] == pytest.approx(11.0e-3 * factor, rel=1e-12)
    # off the grid in both axes and in the last interval of each: 1.55 ns, 0.2275 pF
    u, w = (1.55 - 1.1) / 0.9, (0.2275 - 0.155) / 0.145
    expected = (1 - u) * (1 - w) * 19.0 + u * (1 - w) * 37.0 + (1 - u) * w * 23.0 + u * w * 41.0
    assert grid.at("cell_rise", 1.55, 0.2275) == pytest.approx(expected * 1e-3, rel=1e-12)


def test_sigma_r_file_lists_its_rounds_and_the_points_each_added(tmp_path):
    arc = nand_cell().pins["A"].arcs[0]
    path = write_random(tmp_path / "random.csv", arc, corner("tt"), "run", refined_grid())
    rounds = read_rounds(path)
    assert rounds["start"] == ([0.02, 2.0], [0.001, 0.01, 0.3])
    assert [(entry["added_transitions"], entry["added_loads"]) for entry in rounds["rounds"]] == [
        ([0.2], [0.155]), ([1.1], []), ([], [])]
    assert rounds["axes"] == (list(REFINED_T), list(REFINED_C)) and rounds["holds"]
    assert len(read_random(path)) == 16
    left = write_random(tmp_path / "left.csv", arc, corner("tt"), "run", refined_grid(holds=False))
    assert not read_rounds(left)["holds"] and "# LVF: left out, round 3 still misses" in left.read_text()


def edited(path, tmp_path, name, change):
    lines = path.read_text().splitlines()
    target = tmp_path / f"{name}.csv"
    target.write_text("\n".join(change(lines)) + "\n")
    return target


@pytest.mark.parametrize("name, change, message", [
    ("no-rounds", lambda lines: [line for line in lines if not line.startswith("# round")], "rounds"),
    ("no-round-2", lambda lines: [line for line in lines if not line.startswith("# round 2")], "rounds"),
    ("round-repeated", lambda lines: lines[:1] + [next(l for l in lines if l.startswith("# round 1"))] + lines[1:],
     "rounds"),
    ("round-garbled", lambda lines: [line.replace("entries checked", "entries seen") for line in lines], "garbled"),
    ("point-garbled", lambda lines: [line.replace("added transitions 1.1;", "added transitions 1.1x;")
                                     for line in lines], "garbled"),
    ("point-missing", lambda lines: [line.replace("added loads 0.155", "added loads none")
                                     for line in lines], "do not lie on the grid"),
    ("round-adds-nothing", lambda lines: [line.replace("added transitions 1.1;", "added transitions none;")
                                          for line in lines], "added no point"),
    ("point-repeated", lambda lines: [line.replace("added transitions 1.1;", "added transitions 0.2;")
                                      for line in lines], "adds a point the grid had"),
    ("no-start", lambda lines: [line for line in lines if not line.startswith("# grid start")], "grid start"),
    ("verdict-wrong", lambda lines: [line.replace("LVF: written, the last round holds",
                                                  "LVF: left out, round 3 still misses") for line in lines],
     "does not agree"),
])
def test_sigma_r_file_whose_rounds_or_points_are_missing_repeated_or_garbled_fails(tmp_path, name, change, message):
    arc = nand_cell().pins["A"].arcs[0]
    path = write_random(tmp_path / "random.csv", arc, corner("tt"), "run", refined_grid())
    with pytest.raises(LvfError, match=message):
        read_random(edited(path, tmp_path, name, change))


def test_group_without_when_has_no_lvf_where_a_side_state_it_takes_has_none():
    arcs = [arc for arc in arcs_of("sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", ("A1", "A2", "B1")) if arc.pin == "B1"]
    first, second = arcs[0], arcs[1]
    pin = PinTiming("B1", "negative_unate", [first, second])
    pin.when_tables = {first: {name: np.array([[2.0, 2.0]]) for name in TABLES},
                       second: {name: np.array([[1.0, 1.0]]) for name in TABLES}}
    cell = CellResult("sg13g2_a21oi_1", 1.0, "Y", "", [0.1], [0.01, 0.1], {"B1": pin}, {})
    sigma = {name: np.array([[10.0, 11.0]]) for name in TABLES}
    # the slower side state has LVF and is taken at every entry: the default group keeps it
    groups = cell_sigmas(cell, {first: sigma, second: None})["B1"]
    assert groups[None]["cell_rise"].tolist() == [[10.0, 11.0]] and groups[second] is None
    # the slower side state has none: neither has the default group
    groups = cell_sigmas(cell, {first: None, second: sigma})["B1"]
    assert groups[None] is None and groups[first] is None and groups[second] is sigma


def test_library_writes_no_sigma_tables_for_an_arc_left_without_lvf(tmp_path):
    cell = nand_cell()
    card = default_card(SPREAD, "run", "test")
    grid = random_grid([[0.001, 0.002], [0.003, 0.005]])
    sigma = arc_sigma(cell, RandomPart(card, sensitivity(np.full((2, 2), 0.3)), grid))
    own = {cell.pins["A"].arcs[0]: sigma, cell.pins["B"].arcs[0]: None}
    text = write_liberty(tmp_path / "lib.lib", "test_tt", corner("tt"), [cell], "run",
                         sigmas={cell.name: cell_sigmas(cell, own)}).read_text()
    a_group = text.split('related_pin : "A";')[1].split("timing ()")[0]
    b_group = text.split('related_pin : "B";')[1]
    assert a_group.count("ocv_sigma_") == 4 and "ocv_sigma_" not in b_group
    assert b_group.count("cell_rise (") == 1


def test_run_leaves_out_the_lvf_of_an_arc_whose_last_round_misses_unless_the_card_uses_the_nugget():
    import types
    from derate.flow import lvf_tables
    cell = nand_cell()
    fit = sensitivity(np.full((2, 2), 0.3))
    held = random_grid([[0.001, 0.002], [0.003, 0.005]])
    missed = refined_grid(holds=False)
    sweeps = [types.SimpleNamespace(cell=cell, arc=cell.pins[pin].arcs[0], fit=fit) for pin in ("A", "B")]
    card = default_card(SPREAD, "run", "test")
    groups = lvf_tables(sweeps, [held, missed], card)["sg13g2_nand2_1"]
    assert groups["A"][None] is not None and groups["B"][None] is None
    nugget = dataclasses.replace(card, random_used="nugget", nugget_cell_sigma_v=0.0179)
    assert lvf_tables(sweeps, [held, missed], nugget)["sg13g2_nand2_1"]["B"][None] is not None
