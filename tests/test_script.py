# ============================================================================
# test_script.py : derate script of a placed netlist
# ============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from derate.cli import main
from derate.derates.netlist import read_netlist, read_placement
from derate.derates.script import (ScriptError, derate_script, instance_places, parse_dcalc, path_correlation,
                                   path_distance, read_chains, slew_ratio, sta_points, table_depth, table_set)
from derate.derates.scriptcheck import check
from derate.derates.stareading import opensta_reading
from derate.derates.tables import DEPTHS, mean_correlation
from derate.field.card import read_card

CASES     = Path(__file__).parent / "cases"
LIBERTY   = "lib/sg13g2_derate_tt.lib"
TABLES    = "lib/sg13g2_derate_tt.aocv"
CARD      = read_card("cards/field_default_tt.toml")
DIE       = (1700.0, 1000.0)
DISTANCES = table_set(TABLES)["sg13g2_nand2_1"]["late"].distances_um


def placed(name):
    netlist = read_netlist(CASES / f"{name}.v", LIBERTY)
    return netlist, read_placement(CASES / f"{name}.csv", netlist, DIE)


# ----------------------------------------------------------------------------
# Depth and distance (rows 3, 13 and 26 of the design review)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, shared, spread", [("derates_two_paths", ("u1", "u2"), "s1"),
                                                   ("derates_two_paths_local_first", ("a1", "a2"), "z1")])
def test_instance_on_a_local_and_a_spread_path_takes_the_local_one(name, shared, spread):
    # The spread path is listed first in one netlist and last in the other.
    netlist, placement = placed(name)
    places, _ = instance_places(netlist, placement, CARD, DISTANCES)

    # the shared pair sits on one site on the two-stage path from a, and the six-stage
    # path from b spreads over the die
    for instance in shared:
        assert (places[instance].depth, places[instance].distance) == (2, 0.0)
    assert places[spread].depth == 6 and places[spread].distance > 0.0


def test_clustered_path_gets_a_distance_no_less_correlated_than_itself():
    # seven cells on one site and the eighth at the far corner
    positions = [(0.0, 0.0)] * 7 + [DIE]
    field = CARD.fields["threshold"]
    own = path_correlation(field, positions)
    distance = path_distance(CARD, positions, DISTANCES)

    assert own == pytest.approx((49 + 14 * math.exp(-math.hypot(*DIE) / 300.0) + 1) / 64, rel=1e-12)
    assert mean_correlation(field, 8, distance) >= own
    following = DISTANCES[DISTANCES.index(distance) + 1]
    assert mean_correlation(field, 8, following) < own
    assert distance < math.hypot(*DIE)


def test_path_distance_takes_the_smaller_of_the_two_fields_in_either_order():
    long_length = dataclasses.replace(CARD.fields["length"], params={"length_um": 3000.0})
    positions = [(0.0, 0.0), (400.0, 0.0), (800.0, 0.0), (1200.0, 0.0)]
    mixed = dataclasses.replace(CARD, fields={"threshold": CARD.fields["threshold"], "length": long_length})
    swapped = dataclasses.replace(CARD, fields={"threshold": dataclasses.replace(long_length, name="threshold"),
                                                "length": dataclasses.replace(CARD.fields["threshold"], name="length")})
    alone = path_distance(CARD, positions, DISTANCES)

    assert path_distance(mixed, positions, DISTANCES) == alone
    assert path_distance(swapped, positions, DISTANCES) == alone


def test_instance_takes_the_smallest_distance_over_its_paths():
    netlist, placement = placed("derates_two_paths")
    near = dict(placement, s1=(0.0, 0.0), s2=(0.0, 0.0), s3=(0.0, 0.0), s4=(0.0, 0.0))
    places, _ = instance_places(netlist, near, CARD, DISTANCES)
    assert places["s1"].distance == 0.0 and places["u1"].distance == 0.0


def test_paths_past_the_limit_set_d_zero_and_the_local_instance_keeps_its_derate():
    netlist, placement = placed("derates_test")
    full, graph = instance_places(netlist, placement, CARD, DISTANCES)
    cut, _ = instance_places(netlist, placement, CARD, DISTANCES, limit=5)

    forced = [name for name, place in cut.items() if place.forced]
    assert forced and all(cut[name].distance == 0.0 for name in forced)
    assert all(cut[name].enumerated < graph.paths[name] for name in forced)
    # u1 and u2 sit on the local path a -> u1 -> u2 -> u7 at D = 0 in the full listing too
    for name in ("u1", "u2", "u7"):
        assert (cut[name].depth, cut[name].distance) == (full[name].depth, full[name].distance)


@pytest.mark.parametrize("depth, expected", [(1, 1), (5, 4), (7, 6), (31, 24), (40, 32)])
def test_table_depth_is_the_deepest_not_deeper_than_the_path(depth, expected):
    assert table_depth(DEPTHS, depth) == expected
    assert table_depth(tuple(DEPTHS), depth) == expected


# ----------------------------------------------------------------------------
# Operating points (row 23)
# ----------------------------------------------------------------------------

def test_slow_edge_instance_gets_more_than_its_table():
    netlist, _ = placed("derates_slow")
    chains = read_chains(TABLES)
    points = sta_points(netlist, LIBERTY, CASES / "derates_slow.sdc", chains)
    text = Path(LIBERTY).read_text()

    assert points["u1"]["rise"][0] > 1.0
    assert slew_ratio(text, chains["sg13g2_nand2_1"], points["u1"]) > 1.5


def test_ratio_is_floored_at_one_at_the_chain_point():
    chain = read_chains(TABLES)["sg13g2_nand2_1"]
    at_chain = {"rise": (chain.slews["fall"], chain.load_pf), "fall": (chain.slews["rise"], chain.load_pf)}
    assert slew_ratio(Path(LIBERTY).read_text(), chain, at_chain) == pytest.approx(1.0, abs=1e-12)


def test_report_dcalc_without_an_instance_point_fails():
    text = "@@instance u1\nA ^ -> Y v\n------- input_net_transition = 0.05\n"
    with pytest.raises(ScriptError, match="no rise and fall point for u1"):
        parse_dcalc(text, {"u1": "A"})


def test_chains_read_from_the_table_notes():
    chains = read_chains(TABLES)
    assert set(chains) == set(table_set(TABLES))
    assert (chains["sg13g2_a221oi_1"].pin, chains["sg13g2_a221oi_1"].side_label) == ("C1", "A1&!A2&B1&!B2")
    assert chains["sg13g2_a221oi_1"].slews == {"rise": 0.141299, "fall": 0.0606733}


# ----------------------------------------------------------------------------
# Script, its check and OpenSTA's reading
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("script")
    return derate_script(CASES / "derates_test.v", CASES / "derates_test.csv", LIBERTY, TABLES, CARD,
                         CASES / "derates_test.sdc", folder / "derates.tcl", ["test script"])


def test_script_holds_its_invariants_and_one_line_pair_per_instance(written):
    message, ok = check(written["script"], [TABLES])
    assert ok, message
    text = written["script"].read_text()
    assert text.count("set_timing_derate -early") == text.count("set_timing_derate -late") == 7
    assert written["compared"] == 7


def test_opensta_applies_the_late_and_early_derates(written):
    entry = max(written["entries"], key=lambda item: item.late)
    reading = opensta_reading(written["netlist"], LIBERTY, CASES / "derates_test.sdc", written["script"],
                              entry.place.instance, "Y", entry.late, entry.early)
    assert reading["failure"] is None
    assert all(row["error"] < 1e-3 for row in reading["rows"])
    assert reading["rows"][0]["derated_ns"] > reading["rows"][0]["plain_ns"]
    assert reading["rows"][1]["derated_ns"] < reading["rows"][1]["plain_ns"]


def test_derates_command_writes_and_checks_the_script(tmp_path, capsys):
    assert main(["derates", "--netlist", str(CASES / "derates_test.v"), "--placement",
                 str(CASES / "derates_test.csv"), "--sdc", str(CASES / "derates_test.sdc"),
                 "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "derate script check: 7 instances" in out and "OpenSTA max at" in out


def test_derates_command_on_a_missing_placement_fails(tmp_path, capsys):
    assert main(["derates", "--netlist", str(CASES / "derates_test.v"), "--placement",
                 str(tmp_path / "absent.csv"), "--out", str(tmp_path)]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_liberty_reading_below_the_index_takes_the_first_row_and_refuses_beyond():
    from derate.derates.script import _value

    index_1, index_2 = [0.02, 0.2, 2.0], [0.001, 0.01]
    table = np.array([[1.0, 2.0], [3.0, 7.0], [4.0, 11.0]])
    # off the grid in both axes, in the last interval
    u, w = (1.1 - 0.2) / 1.8, (0.004 - 0.001) / 0.009
    expected = (1 - u) * (1 - w) * 3.0 + u * (1 - w) * 4.0 + (1 - u) * w * 7.0 + u * w * 11.0
    assert _value(index_1, index_2, table, 1.1, 0.004, "t") == pytest.approx(expected, rel=1e-12)
    assert _value(index_1, index_2, table, 0.005, 0.004, "t") == pytest.approx(1.0 + w * 1.0, rel=1e-12)
    for transition, load in ((2.0 + 1e-9, 0.004), (0.1, 0.01 + 1e-9), (0.1, 0.001 - 1e-9)):
        with pytest.raises(ScriptError, match="beyond the table"):
            _value(index_1, index_2, table, transition, load, "t")


# ----------------------------------------------------------------------------
# POCV mode
# ----------------------------------------------------------------------------

POCV_TABLES = "lib/sg13g2_derate_tt_pocv.aocv"


@pytest.fixture(scope="module")
def written_pocv(tmp_path_factory):
    folder = tmp_path_factory.mktemp("script_pocv")
    return derate_script(CASES / "derates_test.v", CASES / "derates_test.csv", LIBERTY, TABLES, CARD,
                         CASES / "derates_test.sdc", folder / "derates_pocv.tcl", ["test script"],
                         pocv_path=POCV_TABLES)


def test_pocv_entry_by_hand_from_the_full_table_and_the_instance_lvf(written_pocv):
    from derate.derates.script import lvf_relative

    text = Path(LIBERTY).read_text()
    chains = read_chains(TABLES)
    pocv = table_set(POCV_TABLES)
    for entry in written_pocv["entries"]:
        place = entry.place
        chain = chains[place.cell]
        point = written_pocv["points"][place.instance]
        share = 3.0 * min(lvf_relative(text, chain, edge, *point[edge]) for edge in ("rise", "fall"))
        late_factor = 1 + share / math.sqrt(place.depth)
        assert entry.lvf_late == pytest.approx(late_factor, rel=1e-12)
        assert entry.lvf_early == pytest.approx(1 - share / math.sqrt(place.depth), rel=1e-12)
        table = pocv[place.cell]["late"]
        floor = table.values[list(table.distances_um).index(place.distance)][list(table.depths).index(entry.depth)]
        assert entry.table_late == floor
        assert entry.late == pytest.approx(max(floor, (1 + entry.ratio * (entry.full_late - 1)) / late_factor),
                                           rel=1e-12)
        assert entry.late >= floor and entry.early <= entry.table_early
    # the full table entry is the same one that the full script takes
    assert written_pocv["compared"] == 14


def test_pocv_script_holds_against_the_pocv_tables_and_not_the_full_ones(written_pocv, written):
    text = written_pocv["script"].read_text()
    assert text.startswith("# table kind: pocv, k = 3, for OpenSTA's POCV mode")
    assert check(written_pocv["script"], [POCV_TABLES])[1]
    message, ok = check(written_pocv["script"], [TABLES])
    assert not ok and "a pocv script with k = 3 against full tables" in message
    message, ok = check(written["script"], [POCV_TABLES])
    assert not ok and "a full script with k = 3 against pocv tables" in message


def test_pocv_script_takes_less_than_the_full_one_at_the_chain_point(written_pocv, written):
    full = {entry.place.instance: entry for entry in written["entries"]}
    for entry in written_pocv["entries"]:
        assert 1.0 <= entry.late < full[entry.place.instance].late
        assert entry.full_late == full[entry.place.instance].table_late


def test_derate_script_refuses_tables_of_the_wrong_kind(tmp_path):
    with pytest.raises(ScriptError, match="the full tables are needed"):
        derate_script(CASES / "derates_test.v", CASES / "derates_test.csv", LIBERTY, POCV_TABLES, CARD,
                      CASES / "derates_test.sdc", tmp_path / "a.tcl", ["test"])
    with pytest.raises(ScriptError, match="POCV tables with the full tables' k = 3 are needed"):
        derate_script(CASES / "derates_test.v", CASES / "derates_test.csv", LIBERTY, TABLES, CARD,
                      CASES / "derates_test.sdc", tmp_path / "b.tcl", ["test"], pocv_path=TABLES)


def test_tables_without_the_stage_sigma_are_refused(tmp_path):
    path = tmp_path / "tables.aocv"
    path.write_text("\n".join(line for line in Path(TABLES).read_text().splitlines()
                              if "sg13g2_xor2_1: stage sigma of cell_fall" not in line) + "\n")
    with pytest.raises(ScriptError, match="sg13g2_xor2_1 names its chain arc but not the stage sigma of both edges"):
        read_chains(path)
    for number, (old, new) in enumerate((("ns and loads", "ns and loads x, "), ("ns and loads", "ns and loads x,"))):
        garbled = tmp_path / f"garbled{number}.aocv"
        garbled.write_text(Path(TABLES).read_text().replace(old, new, 1))
        with pytest.raises(ScriptError, match="cannot be read"):
            read_chains(garbled)
    # the notes stand before the early and the late table; two that differ are refused
    text = Path(TABLES).read_text()
    first = next(line for line in text.splitlines() if "stage sigma of cell_rise" in line)
    changed = first[:-1] + ("1" if first[-1] != "1" else "2")  # the last digit of the last value
    differing = tmp_path / "differing.aocv"
    differing.write_text(text.replace(first, changed, 1))
    with pytest.raises(ScriptError, match="two different stage sigmas of sg13g2_inv_8 cell_rise"):
        read_chains(differing)


def test_derates_command_in_pocv_mode(tmp_path, capsys):
    assert main(["derates", "--mode", "pocv", "--netlist", str(CASES / "derates_test.v"), "--placement",
                 str(CASES / "derates_test.csv"), "--sdc", str(CASES / "derates_test.sdc"),
                 "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pocv script" in out and "derate script check: 7 instances of a pocv script (k = 3)" in out


@pytest.mark.parametrize("relatives", [{"rise": 0.02, "fall": 0.03}, {"rise": 0.03, "fall": 0.02}])
def test_lvf_factors_take_the_smaller_edge_in_either_order(relatives):
    from derate.derates.script import lvf_factors

    late, early = lvf_factors(relatives, 4, 3.0, "u1")
    assert (late, early) == pytest.approx((1 + 0.03, 1 - 0.03), rel=1e-12)


def test_lvf_factors_refuse_a_share_of_one_and_pass_just_below():
    from derate.derates.script import lvf_factors

    with pytest.raises(ScriptError, match="u1: k sigma_r,rel / sqrt\\(4\\) is 1, so LVF leaves no early delay"):
        lvf_factors({"rise": 2 / 3, "fall": 0.7}, 4, 3.0, "u1")
    assert lvf_factors({"rise": 2 / 3 - 1e-9, "fall": 0.7}, 4, 3.0, "u1")[1] > 0
