# ============================================================================
# test_pathcheck.py : path report reader, side states, loads, decks and gates
# ============================================================================

import dataclasses
import json
from pathlib import Path

import pytest

from derate.cells.arcs import Arc
from derate.cells.driver import driver_shape, pwl_text
from derate.derates.netlist import liberty_cells
from derate.pathcheck.check import (PathCheckError, increment_failure, libraries_of, nominal_error,
                                    nominal_failure, read_config)
from derate.cells.lvf import liberty_table
from derate.pathcheck.deck import (Library, PathDeckError, library_corner, load_split, path_deck, path_values,
                                   side_state, slowest, state_delay)
from derate.pathcheck.second import second_failure
from derate.pathcheck.timing import TimingError, edge_lists, parse_dcalc, path_to, read_paths, worst_paths
from derate.report import _path_rows

CASES   = Path(__file__).parent / "cases"
SIX     = "lib/sg13g2_derate_tt.lib"
CELLS   = liberty_cells(SIX)
JSON    = (CASES / "path_report.json").read_text()
FULL    = (CASES / "path_report.txt").read_text()


@pytest.fixture(scope="module")
def paths():
    return read_paths(JSON, FULL, CELLS)


@pytest.fixture(scope="module")
def library():
    return Library.read(SIX)


def stage_of(path, instance):
    return next(stage for stage in path.stages if stage.instance == instance)


# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------

def test_committed_report_gives_stages_edges_slews_loads_and_arrivals(paths):
    path = path_to(paths, "sum[3]")
    assert (path.startpoint, path.start_edge, len(path.stages)) == ("a[0]", "fall", 8)
    first = path.stages[0]
    assert (first.instance, first.cell, first.input_pin, first.output_pin) == ("_227_", "sg13g2_xor2_1", "A", "X")
    assert (first.input_edge, first.output_edge, first.net) == ("fall", "fall", "_039_")
    assert first.input_slew_ns == pytest.approx(0.05)
    assert first.load_pf == pytest.approx(8.654e-3)
    assert first.arrival_ns == pytest.approx(0.1216)
    assert path.stages[1].input_slew_ns == pytest.approx(first.output_slew_ns)
    assert path.delay_ns == pytest.approx(0.7121)
    assert [stage.output_edge for stage in path.stages] == ["fall", "rise", "fall", "rise", "fall", "rise", "fall",
                                                            "rise"]


def test_every_stage_takes_the_edge_that_the_stage_before_it_gave(paths):
    for path in paths:
        edges = [path.start_edge] + [stage.output_edge for stage in path.stages]
        assert [stage.input_edge for stage in path.stages] == edges[:-1]


@pytest.mark.parametrize("index, name", [(3, "pin"), (3, "cell"), (3, "slew"), (3, "arrival"), (4, "cell"),
                                         (4, "capacitance"), (4, "net"), (0, "instance")])
def test_a_missing_field_fails(index, name):
    data = json.loads(JSON)
    del data["checks"][1]["source_path"][index][name]
    with pytest.raises(TimingError, match=f"gives no {name}"):
        read_paths(json.dumps(data), FULL, CELLS)


def test_a_garbled_json_report_fails():
    with pytest.raises(TimingError, match="cannot be read"):
        read_paths(JSON[:-400], FULL, CELLS)


def test_a_number_given_as_text_fails():
    data = json.loads(JSON)
    data["checks"][0]["source_path"][2]["arrival"] = "1.65e-10"
    with pytest.raises(TimingError, match="is not a number"):
        read_paths(json.dumps(data), FULL, CELLS)


def test_an_unknown_cell_fails():
    data = json.loads(JSON)
    for element in data["checks"][0]["source_path"][1:3]:
        element["cell"] = "sg13g2_nor2_1"
    with pytest.raises(TimingError, match="sg13g2_nor2_1 .* is not in the library"):
        read_paths(json.dumps(data), FULL, CELLS)


def test_a_full_report_of_other_pins_or_another_count_fails():
    with pytest.raises(TimingError, match="other pins"):
        read_paths(JSON, FULL.replace("_152_/Y (sg13g2_nand2_1)", "_153_/Y (sg13g2_nand2_1)", 1), CELLS)
    with pytest.raises(TimingError, match="holds 2 paths"):
        read_paths(JSON, FULL.rsplit("Startpoint:", 1)[0], CELLS)
    with pytest.raises(TimingError, match="no data arrival time"):
        edge_lists(FULL.replace("data arrival time", "data arrival"))


def test_an_empty_report_fails():
    with pytest.raises(TimingError, match="holds no paths"):
        read_paths('{"checks": []}', "", CELLS)


def test_worst_paths_are_taken_by_delay_whatever_the_order(paths):
    slow, fast = path_to(paths, "product[6]"), path_to(paths, "sum[3]")
    assert slow.delay_ns > fast.delay_ns
    for order in ([slow, fast], [fast, slow]):
        assert worst_paths(order, 1) == [slow]
        assert worst_paths(order, 2) == [slow, fast]
    with pytest.raises(TimingError, match="3 paths were asked for"):
        worst_paths([slow, fast], 3)


def test_two_paths_to_one_endpoint_give_the_slower(paths):
    path = path_to(paths, "sum[3]")
    slower = dataclasses.replace(path, arrival_ns=path.arrival_ns + 0.001)
    for order in ([path, slower], [slower, path]):
        assert path_to(order, "sum[3]") is slower
    with pytest.raises(TimingError, match="no timed path ends at cout"):
        path_to([path], "cout")


def test_dcalc_takes_the_largest_delay_of_the_stage_edges(paths):
    path = dataclasses.replace(path_to(paths, "sum[3]"), stages=path_to(paths, "sum[3]").stages[:1])
    listing = "\n".join(["@@stage 0", "A ^ -> X ^", "Delay = 0.2", "Slew = 0.1", "A v -> X v", "Delay = 0.1216",
                         "A v -> X v", "Delay = 0.1100", "A v -> X ^", "Delay = 0.3"])
    assert parse_dcalc(listing, path.stages) == [0.1216]
    with pytest.raises(TimingError, match="lists no fall to fall arc"):
        parse_dcalc(listing.replace("A v -> X v", "A v -> X ^"), path.stages)


def test_dcalc_against_the_path_increment_within_the_rounding(paths):
    path = path_to(paths, "sum[3]")
    delays = [stage.delay_ns for stage in path.stages]
    assert increment_failure(path, delays) is None
    # the last stage runs from 0.5988 ns to 0.7121 ns, rounded to 0.05 ps and 0.5 ps at most
    allowed = 5e-4 * (path.stages[-1].input_arrival_ns + path.stages[-1].arrival_ns)
    for sign in (1, -1):
        assert increment_failure(path, delays[:-1] + [delays[-1] + sign * 0.99 * allowed]) is None
        assert "_264_" in increment_failure(path, delays[:-1] + [delays[-1] + sign * 1.01 * allowed])


# ----------------------------------------------------------------------------
# Side states and loads
# ----------------------------------------------------------------------------

def test_a_non_unate_stage_takes_the_state_of_its_sense(paths, library):
    stage = stage_of(path_to(paths, "product[6]"), "_153_")
    assert (stage.cell, stage.input_pin, stage.input_edge, stage.output_edge) == ("sg13g2_xor2_1", "B", "fall", "rise")
    assert side_state(library, stage).side_label == "A"
    positive = dataclasses.replace(stage, input_edge="rise")
    assert side_state(library, positive).side_label == "!A"


def test_the_slowest_state_is_picked_in_either_order():
    first = Arc("sg13g2_a21oi_1", "B1", "Y", (("A1", 0), ("A2", 0)), "negative_unate")
    second = Arc("sg13g2_a21oi_1", "B1", "Y", (("A1", 1), ("A2", 0)), "negative_unate")
    for delays, expected in (({first: 0.2, second: 0.1}, first), ({first: 0.1, second: 0.2}, second)):
        for order in ([first, second], [second, first]):
            assert slowest(order, delays.get) is expected


def test_a_stage_with_several_states_takes_the_slowest_in_the_library(library, paths):
    stage = dataclasses.replace(stage_of(path_to(paths, "sum[3]"), "_230_"), input_pin="B1")
    assert side_state(library, stage).side_label == "A1&!A2"


def test_a_slew_below_the_table_ranks_the_states_at_its_first_row(library, paths):
    stage = dataclasses.replace(stage_of(path_to(paths, "sum[3]"), "_230_"), input_pin="B1")
    arc = side_state(library, stage)
    first_row = liberty_table(library.text, arc.cell, arc.pin, arc.when, "cell_rise")[0][0]
    below, at = (dataclasses.replace(stage, input_slew_ns=slew) for slew in (first_row / 2, first_row))
    assert state_delay(library, arc, below) == state_delay(library, arc, at)
    assert state_delay(library, arc, at) != state_delay(library, arc, stage)


def test_a_stage_whose_edges_no_state_gives_fails(library, paths):
    stage = dataclasses.replace(stage_of(path_to(paths, "sum[3]"), "_230_"), output_edge="fall")
    with pytest.raises(PathDeckError, match="no side state"):
        side_state(library, stage)


def test_each_net_keeps_its_capacitance_less_the_next_pin(library, paths):
    path = path_to(paths, "product[6]")
    rests = load_split(library, path)
    first, second = path.stages[0], path.stages[1]
    assert (first.net, second.input_pin, second.input_edge) == ("_095_", "B", "fall")
    assert rests[0] == pytest.approx(29.60e-3 - 0.00505797)
    assert rests[-1] == pytest.approx(path.stages[-1].load_pf)
    assert len(rests) == len(path.stages)


def test_a_net_smaller_than_its_next_pin_fails(library, paths):
    path = path_to(paths, "product[6]")
    short = dataclasses.replace(path.stages[0], load_pf=0.004)
    with pytest.raises(PathDeckError, match="net _095_ carries 0.004 pF, less than"):
        load_split(library, dataclasses.replace(path, stages=(short,) + path.stages[1:]))


def test_a_net_within_the_report_rounding_of_its_pin_gets_no_capacitor(library, paths):
    path = path_to(paths, "product[6]")
    pin = library.pin_capacitance("sg13g2_xor2_1", "B", "fall")
    for load, fails in ((pin * (1 - 4.9e-4), False), (pin * (1 - 5.1e-4), True)):
        short = dataclasses.replace(path.stages[0], load_pf=load)
        changed = dataclasses.replace(path, stages=(short,) + path.stages[1:])
        if fails:
            with pytest.raises(PathDeckError):
                load_split(library, changed)
        else:
            assert load_split(library, changed)[0] == 0.0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_the_deck_holds_every_stage_its_side_levels_loads_and_measures(kit, library, paths):
    path = path_to(paths, "sum[3]")
    deck = path_deck(kit, library, path, "adder_multiplier", "test")
    text = deck.text
    assert "xs2 n2 n1 vdd 0 vdd 0 sg13g2_a21oi_1" in text
    assert "xs1 n1 n0 0 vdd 0 sg13g2_xor2_1" in text
    assert "cnet2" not in text and "cnet1 n1 0 0.00505" in text
    assert "cnet8 n8 0 0.005p" in text
    assert "meas tran delay_1 trig v(n0) val=0.6 fall=1 targ v(n1) val=0.6 fall=1" in text
    assert "meas tran delay_2 trig v(n1) val=0.6 fall=1 targ v(n2) val=0.6 rise=1" in text
    assert "meas tran path_delay trig v(n0) val=0.6 fall=1 targ v(n8) val=0.6 rise=1" in text
    # the falling driver edge at 0.05 ns from 50 ps: 50 ps of time to each unit of the shape,
    # so a point at 50 ps plus 50 ps times each of its times, at 1.2 V less 1.2 V times its level
    shape = driver_shape()
    edge = [(50.0 + 50.0 * time, 1.2 - 1.2 * level) for time, level in zip(shape.times, shape.levels)]
    assert f"pwl({pwl_text([(0.0, 1.2)] + edge)})" in text
    assert edge[-1] == (pytest.approx(50.0 + 50.0 * shape.duration), 0.0)


def test_a_stage_that_takes_another_edge_than_the_one_before_fails(kit, library, paths):
    path = path_to(paths, "sum[3]")
    broken = dataclasses.replace(path.stages[3], input_edge="rise", output_edge="fall")
    with pytest.raises(PathDeckError, match=r"stage 4 \(_233_\) takes a rise input after a fall edge"):
        path_deck(kit, library, dataclasses.replace(path, stages=path.stages[:3] + (broken,) + path.stages[4:]),
                  "adder_multiplier", "test")


def test_an_unsettled_node_or_a_missing_value_fails(kit, library, paths):
    path = path_to(paths, "sum[3]")
    deck = path_deck(kit, library, path, "adder_multiplier", "test")
    row = {name: 1e-10 for name in deck.expect}
    for number, edge in enumerate(deck.meta["edges"][1:], start=1):
        row[f"settle_{number}"] = 1.2 if edge == "rise" else 0.0
    values = path_values(deck, [row], 1.2)
    assert values["path_ns"] == pytest.approx(0.1)
    # node n3 falls, and must end within 2 % of the supply (24 mV) of ground
    assert path_values(deck, [{**row, "settle_3": 0.0239}], 1.2)["path_ns"] == pytest.approx(0.1)
    with pytest.raises(PathDeckError, match="node n3 at 0.0241 V"):
        path_values(deck, [{**row, "settle_3": 0.0241}], 1.2)
    with pytest.raises(PathDeckError, match="delay_5 missing"):
        path_values(deck, [{key: value for key, value in row.items() if key != "delay_5"}], 1.2)


def test_a_library_names_its_corner_and_holds_its_voltage(tmp_path):
    text = Path(SIX).read_text()
    assert library_corner(text, SIX).name == "tt"
    with pytest.raises(PathDeckError, match="names no corner"):
        library_corner(text.replace("library (sg13g2_derate_tt)", "library (sg13g2_derate_nokit)"), SIX)
    with pytest.raises(PathDeckError, match="nom_voltage is 1.08"):
        library_corner(text.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;"), SIX)


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def row_at(error):
    return {"library": SIX, "endpoint": "sum[3]", "opensta_ns": 1.0, "ngspice_ns": 1.0 + error, "error": error}


@pytest.mark.parametrize("sign", [1, -1])
def test_the_nominal_gate_just_inside_and_just_past(sign):
    assert nominal_failure(row_at(sign * 0.0999)) is None
    assert "path check failed on sum[3]" in nominal_failure(row_at(sign * 0.1001))


def test_the_nominal_error_is_against_opensta():
    assert nominal_error(0.9, 1.0) == pytest.approx(-0.1)
    assert nominal_error(1.1, 1.0) == pytest.approx(0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_second_simulation_bound_just_inside_and_just_past(sign):
    assert second_failure(1.0, 1.0 + sign * 0.0199, "sum[3]") is None
    assert "second simulation failed on the path to sum[3]" in second_failure(1.0, 1.0 + sign * 0.0201, "sum[3]")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_the_committed_configuration_names_its_paths():
    config = read_config("designs/path_check.toml")
    assert [(entry.library, entry.endpoint, entry.second) for entry in config.paths] == [
        ("build/lib/sg13g2_derate_sample_tt.lib", "sum[1]", False), (SIX, "sum[3]", True)]
    assert "lib/*.lib" in config.libraries


def test_a_missing_garbled_or_incomplete_configuration_fails(tmp_path):
    with pytest.raises(PathCheckError, match="cannot read"):
        read_config(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[design\nverilog = 1\n")
    with pytest.raises(PathCheckError):
        read_config(tmp_path / "garbled.toml")
    text = Path("designs/path_check.toml").read_text()
    (tmp_path / "short.toml").write_text(text.replace('top     = "adder_multiplier"', ""))
    with pytest.raises(PathCheckError, match="'top'"):
        read_config(tmp_path / "short.toml")


def test_a_library_pattern_that_matches_nothing_fails():
    assert libraries_of(["lib/sg13g2_derate_tt.lib", "lib/*.lib"])[0] == SIX
    with pytest.raises(PathCheckError, match="no library matches"):
        libraries_of(["lib/sg13g2_derate_nokit.lib"])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(PathDeckError, match="cannot read the Liberty"):
        Library.read(tmp_path / "none.lib")


def test_the_stage_table_has_as_many_cells_in_every_row():
    stage = {"instance": "_227_", "cell": "sg13g2_xor2_1", "input": "A", "output": "X", "edges": "fall/fall",
             "side": "!B", "input_slew_ns": 0.05, "load_pf": 0.008654, "rest_pf": 0.005058, "dcalc_ns": 0.1216,
             "ngspice_ns": 0.1211, "difference": -0.004}
    for second in (None, {"stages": [{"delay_ns": 0.1218}]}):
        rows = _path_rows({"stages": [stage], "second": second})
        assert len({row.count("|") for row in rows}) == 1
        assert rows[2].startswith("| 1 | _227_ | sg13g2_xor2_1 | A to X | fall/fall | !B | 50.0 | 8.654 | 5.058 | 121.60")
        assert rows[2].endswith("| -0.4 | 121.80 |" if second else "| -0.4 |")
