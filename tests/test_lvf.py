# ============================================================================
# test_lvf.py : LVF sigma tables and their hand check
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from derate.cells.arcs import arcs_of
from derate.field.card import default_card, write_card
from derate.cells.fit import write_slopes
from derate.cells.kit import corner
from derate.cells.liberty import write_liberty
import dataclasses

from derate.cells.lvf import (LvfError, RandomPart, _bilinear, arc_sigma, cell_sigmas, hand_check, liberty_table,
                              read_grid, read_random, stage_sigma, write_random)
from derate.cells.nldm import TABLES, CellResult, PinTiming
from derate.cells.randompart import FOUR, REDUCED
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
# Methods of the sigma_r file
# ----------------------------------------------------------------------------

GRID_T = (0.02, 0.2, 1.1, 2.0)
GRID_C = (0.001, 0.01, 0.155, 0.3)


def full_grid(fell_back=False):
    """A 4 x 4 grid with sigma different at every point, four parameters at its corners."""
    table = np.array([[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 7.0, 11.0], [13.0, 17.0, 19.0, 23.0],
                      [29.0, 31.0, 37.0, 41.0]]) * 1e-3
    return checked_grid(GRID_T, GRID_C, {name: table * (1 + number) for number, name in enumerate(TABLES)},
                        fell_back=fell_back)


def test_sigma_r_file_gives_each_entry_its_method_and_the_directions_and_check(tmp_path):
    arc = nand_cell().pins["A"].arcs[0]
    path = write_random(tmp_path / "random.csv", arc, corner("tt"), "run", full_grid())
    entries = read_random(path)
    assert len(entries) == 16 and entries[(0.02, 0.001)]["method"] == FOUR
    assert entries[(0.2, 0.01)]["method"] == REDUCED
    assert entries[(1.1, 0.155)]["cell_fall_ns"] == pytest.approx(19.0e-3 * 2, rel=1e-9)
    assert read_grid(path) == (list(GRID_T), list(GRID_C), False)
    text = path.read_text()
    assert "# directions XN0: singular values 2.000000, 0.500000, 0.010000, 0.000000 ps; kept 2" in text
    assert "(+0.800000, +0.000000, +0.000000, +0.600000) (+0.000000, +1.000000, +0.000000, +0.000000)" in text
    assert "0 of 4 entries missed, worst 0.1000 of its bound" in text
    assert "# method: four parameters at the middle and check points, reduced steps elsewhere" in text
    fell = write_random(tmp_path / "fell.csv", arc, corner("tt"), "run", full_grid(fell_back=True))
    assert read_grid(fell)[2] and {entry["method"] for entry in read_random(fell).values()} == {FOUR}


def edited(path, tmp_path, name, change):
    lines = path.read_text().splitlines()
    target = tmp_path / f"{name}.csv"
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def row_edit(point, change):
    """Applies change to the data row of one point."""
    def apply(lines):
        return [change(line) if line.startswith(f"{point[0]},{point[1]},") else line for line in lines]
    return apply


@pytest.mark.parametrize("name, change, message", [
    ("entry-missing", lambda lines: [line for line in lines if not line.startswith("0.2,0.01,")], "lacks the row"),
    ("entry-repeated", lambda lines: lines + [next(line for line in lines if line.startswith("0.2,0.01,"))],
     "repeats"),
    ("entry-garbled", row_edit((0.2, 0.01), lambda line: line.replace("0.2,0.01,", "0.2,0.01x,")), "unreadable"),
    ("entry-short", row_edit((0.2, 0.01), lambda line: line.rsplit(",", 1)[0]), "garbled"),
    ("entry-off-grid", lambda lines: lines + ["0.5,0.01,reduced,1e-3,1e-3,1e-3,1e-3"], "off the grid"),
    ("method-missing", row_edit((0.2, 0.01), lambda line: line.replace(",reduced,", ",,")), "method ''"),
    ("method-unknown", row_edit((0.2, 0.01), lambda line: line.replace(",reduced,", ",bilinear,")), "bilinear"),
    ("no-grid-line", lambda lines: [line for line in lines if not line.startswith("# grid:")], "grid lines"),
    ("grid-garbled", lambda lines: [line.replace("# grid: transitions 0.02,", "# grid: transitions 0.02x,")
                                    for line in lines], "garbled"),
    ("no-method-line", lambda lines: [line for line in lines if not line.startswith("# method:")], "method lines"),
    ("fell-back-with-reduced", lambda lines: [line.replace(
        "# method: four parameters at the middle and check points, reduced steps elsewhere",
        "# method: four parameters at every point, because the reduced steps missed a check point")
        for line in lines], "not every row"),
])
def test_sigma_r_file_whose_entries_or_methods_are_missing_repeated_or_garbled_fails(tmp_path, name, change,
                                                                                     message):
    arc = nand_cell().pins["A"].arcs[0]
    path = write_random(tmp_path / "random.csv", arc, corner("tt"), "run", full_grid())
    read_random(path)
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


# ----------------------------------------------------------------------------
# The reading against OpenSTA's, in POCV mode
# ----------------------------------------------------------------------------

SAMPLE = Path(__file__).parent.parent / "lib" / "sg13g2_derate_sample_tt.lib"


def test_opensta_reads_the_lvf_as_the_project_does_off_the_grid_in_the_last_interval(tmp_path):
    # sg13g2_inv_8 of the committed sample, at shares 0.3 and 0.7 of the last interval of both axes
    from derate.cells.lvf import sta_check
    index_1, index_2, sigmas = liberty_table(SAMPLE.read_text(), "sg13g2_inv_8", "A", None, "ocv_sigma_cell_rise")
    transition = index_1[-2] + 0.3 * (index_1[-1] - index_1[-2])
    load = index_2[-2] + 0.7 * (index_2[-1] - index_2[-2])
    check = sta_check(SAMPLE, "sg13g2_inv_8", "A", "Y", ["A"], transition, load, tmp_path)
    assert check["failure"] is None and len(check["rows"]) == 4
    hand = (0.7 * 0.3 * sigmas[-2, -2] + 0.3 * 0.3 * sigmas[-1, -2] + 0.7 * 0.7 * sigmas[-2, -1]
            + 0.3 * 0.7 * sigmas[-1, -1])
    rise = next(row for row in check["rows"] if row["table"] == "cell_rise")
    assert rise["reading_ns"] == pytest.approx(hand, rel=1e-12)
    assert abs(rise["sta_ns"] - hand) * 1e3 <= 0.001


LISTING = """A ^ -> Y v
------- input_net_transition = 0.200000
|       total_output_net_capacitance = 0.050000
Delay sigma(late) = {fall}
Slew sigma(late) = 0.000157
A v -> Y ^
------- input_net_transition = 0.200000
|       total_output_net_capacitance = 0.050000
Delay sigma(late) = {rise}
Slew sigma(late) = 0.000454
"""


@pytest.mark.parametrize("shift_ps, passes", [(0.0009, True), (0.0011, False), (-0.0009, True), (-0.0011, False)])
def test_opensta_sigma_just_inside_and_just_past_a_thousandth_of_a_ps(monkeypatch, tmp_path, shift_ps, passes):
    from derate import sta
    from derate.cells.lvf import sta_check
    index_1, index_2, rise = liberty_table(SAMPLE.read_text(), "sg13g2_inv_8", "A", None, "ocv_sigma_cell_rise")
    _, _, fall = liberty_table(SAMPLE.read_text(), "sg13g2_inv_8", "A", None, "ocv_sigma_cell_fall")
    _, _, fall_slew = liberty_table(SAMPLE.read_text(), "sg13g2_inv_8", "A", None, "ocv_sigma_fall_transition")
    _, _, rise_slew = liberty_table(SAMPLE.read_text(), "sg13g2_inv_8", "A", None, "ocv_sigma_rise_transition")
    read = lambda table: _bilinear(lambda t, c: table[index_1.index(t), index_2.index(c)], index_1, index_2, 0.2, 0.05)
    listing = (LISTING.format(fall=f"{read(fall):.9f}", rise=f"{read(rise) + shift_ps * 1e-3:.9f}")
               .replace("0.000157", f"{read(fall_slew):.9f}").replace("0.000454", f"{read(rise_slew):.9f}"))
    monkeypatch.setattr(sta, "run_sta", lambda *args, **kwargs: listing)
    check = sta_check(SAMPLE, "sg13g2_inv_8", "A", "Y", ["A"], 0.2, 0.05, tmp_path)
    assert (check["failure"] is None) is passes
    if not passes:
        assert "cell_rise" in check["failure"]


@pytest.mark.parametrize("listing, message", [
    ("", "no late delay and slew sigma of the rise edge"),
    (LISTING.format(fall="0.001", rise="0.001").split("A v -> Y ^")[0], "of the rise edge"),
    (LISTING.format(fall="0.001", rise="0.001").replace("Slew sigma(late) = 0.000454", "Slew sigma = x"),
     "of the rise edge")])
def test_a_listing_without_both_edges_sigmas_fails(listing, message):
    from derate.cells.lvf import parse_sigmas
    with pytest.raises(LvfError, match=message):
        parse_sigmas(listing)


def test_opensta_timing_another_point_fails(monkeypatch, tmp_path):
    from derate import sta
    from derate.cells.lvf import sta_check
    monkeypatch.setattr(sta, "run_sta", lambda *args, **kwargs: LISTING.format(fall="0.001", rise="0.001"))
    with pytest.raises(LvfError, match="not at 0.3 ns"):
        sta_check(SAMPLE, "sg13g2_inv_8", "A", "Y", ["A"], 0.3, 0.05, tmp_path)


# ----------------------------------------------------------------------------
# Sigma points of an arc's own
# ----------------------------------------------------------------------------

def test_sigma_tables_with_points_of_their_own_are_read_on_them_by_the_project_and_opensta(tmp_path):
    # arc A's sigma_r grid holds the NLDM points and 1.1 ns and 0.2 pF of its own; every entry differs
    from derate.cells.lvf import own_sigma, sta_check
    from derate.cells.randompart import RandomGrid
    cell = nand_cell()
    card = default_card(SPREAD, "run", "test")
    fit = sensitivity(np.array([[0.1, 0.2], [0.4, 0.8]]))
    transitions, loads = (0.02, 0.2, 1.1, 2.0), (0.001, 0.01, 0.1, 0.2, 0.3)
    table = (np.add.outer(np.arange(4) * 1.0, np.arange(5) * 0.1) + 1.0) * 1e-3 + np.eye(4, 5) * 3e-4
    grid = RandomGrid(transitions, loads, {name: table for name in TABLES}, [])
    flat = RandomGrid(TRANSITIONS, LOADS, {name: np.full((3, 4), 0.001) for name in TABLES}, [])
    arc_a, arc_b = cell.pins["A"].arcs[0], cell.pins["B"].arcs[0]
    own = {arc_a: own_sigma(cell, RandomPart(card, fit, grid)), arc_b: own_sigma(cell, RandomPart(card, fit, flat))}
    assert own[arc_a]["axes"] == (list(transitions), list(loads)) and "axes" not in own[arc_b]
    library = write_liberty(tmp_path / "lib.lib", "test_tt", corner("tt"), [cell], "run",
                            sigmas={cell.name: cell_sigmas(cell, own)})
    index_1, index_2, written = liberty_table(library.read_text(), cell.name, "A", None, "ocv_sigma_cell_rise")
    assert (index_1, index_2) == (list(transitions), list(loads)) and written == pytest.approx(table, rel=1e-5)
    assert liberty_table(library.read_text(), cell.name, "B", None, "ocv_sigma_cell_rise")[0] == list(TRANSITIONS)
    # 1.5 ns and 0.25 pF lie in the last cell of the own grid: u = 0.4 / 0.9, w = 0.5
    u, w = 0.4 / 0.9, 0.5
    hand = ((1 - u) * (1 - w) * table[2, 3] + u * (1 - w) * table[3, 3] + (1 - u) * w * table[2, 4]
            + u * w * table[3, 4])
    check = sta_check(library, cell.name, "A", "Y", ["A", "B"], 1.5, 0.25, tmp_path / "sta")
    rise = next(row for row in check["rows"] if row["table"] == "cell_rise")
    assert rise["reading_ns"] == pytest.approx(hand, rel=1e-5) and check["failure"] is None
