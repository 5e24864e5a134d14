# ============================================================================
# test_stepstudy.py : step rule, study places, bound, worst pick and study files
# ============================================================================

import copy
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from derate.cells.arcs import cell_map
from derate.cells.driver import driver_shape
from derate.cells.kit import corner
from derate.cells.nldm import TABLES, step_rule, window
from derate.cells.sweep import Runner
from derate.report import study_failure, study_markdown
from derate.cells import stepstudy
from derate.cells.stepstudy import (FINE_STEP_PS, STUDY_COLUMNS, StudyError, check_driver, judge, read_study,
                                    study_decks, study_places, write_study)

TODAY = "0123456789ab"


def rows_at(place_values, arc="x", place="corner", transition=0.2, load=0.01, step=2.0, driver=TODAY):
    return [{"arc": arc, "place": place, "transition_ns": transition, "load_pf": load, "table": name,
             "step_ps": step, "rule_ns": rule, "fine_ns": fine, "driver": driver}
            for name, (rule, fine) in zip(TABLES, place_values)]


@pytest.fixture
def today(monkeypatch):
    monkeypatch.setattr(stepstudy, "driver_shape", lambda: SimpleNamespace(digest=TODAY, run="run-driver"))


def steady(fine_ns=0.05):
    return [(fine_ns, fine_ns)] * 4


# ----------------------------------------------------------------------------
# Step rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("input_ps, output_ps, step_ps", [
    (31.0, 0.5, 0.31),       # fast and light: the input edge's hundredth
    (10.0, 0.5, 0.2),        # below the floor
    (4179.0, 5.0, 2.0),      # slow and light: the edge cap's lower hold
    (4179.0, 450.0, 4.5),    # the edge's hundredth
    (4179.0, 1500.0, 10.0),  # slow and heavy: the edge cap's upper hold
    (31.0, 1500.0, 10.0),    # fast into the largest load
    (31.0, 600.0, 6.0),
])
def test_step_rule(input_ps, output_ps, step_ps):
    assert step_rule(input_ps, output_ps) == pytest.approx(step_ps)


def test_window_takes_the_edge_from_the_load_share():
    # 2.5074 ns is a driver edge of 2.5074 ns times the shape's duration, 4,179 ps for the ramp;
    # 0.1 of the largest load is a 150 ps output edge, whose 2 ps cap holds the step
    assert window(2.5074, 0.03, 0.3).edge_ps == pytest.approx(2507.4 * driver_shape().duration)
    assert window(2.5074, 0.03, 0.3).step_ps == pytest.approx(2.0)
    assert window(2.5074, 0.3, 0.3).step_ps == pytest.approx(10.0)
    assert window(2.5074, 0.3, 0.3, step_ps=FINE_STEP_PS).step_ps == FINE_STEP_PS


# ----------------------------------------------------------------------------
# Places and decks
# ----------------------------------------------------------------------------

def test_places_are_the_corners_the_middle_and_the_slow_light_edges():
    places = study_places((0.01, 1.28), (0.001, 0.128))
    # 8 geometric points by a factor of 2: 0.01 ... 0.64, 1.28 and 0.001 ... 0.064, 0.128;
    # the middle is the upper of the two points nearest the geometric centre
    assert places == [("corner", 0.01, 0.001), ("corner", 0.01, 0.128), ("corner", 1.28, 0.001),
                      ("corner", 1.28, 0.128), ("middle", 0.16, 0.016),
                      ("slow light edge", 1.28, 0.0015), ("slow light edge", 0.96, 0.001)]


def test_decks_pair_the_rule_with_the_fine_step(kit):
    tt = corner("tt")
    pairs = study_decks(kit, tt, kit.liberty("tt").read_text(), ["sg13g2_nand2_1"])
    # nand2_1 has two arcs, each at seven places
    assert len(pairs) == 14
    rule, fine = pairs[3]
    assert rule.meta["place"] == fine.meta["place"] == "corner"
    assert fine.meta["step_ps"] == FINE_STEP_PS and rule.meta["step_ps"] == pytest.approx(10.0)
    assert f"tran {FINE_STEP_PS:g}p" in fine.text and "tran 10p" in rule.text
    assert fine.name == rule.name + f"-step{FINE_STEP_PS:g}"


def test_study_of_one_place_runs_and_times_both_decks(kit, runner, monkeypatch, today):
    tt = corner("tt")
    liberty = kit.liberty("tt").read_text()
    # the fast, light corner of inv_8: 18.6 ps, a driver edge of 31 ps for the straight ramp and so
    # a 0.31 ps step, against 0.1 ps
    first = stepstudy.study_decks(kit, tt, liberty, ["sg13g2_inv_8"])[:1]
    monkeypatch.setattr(stepstudy, "study_decks", lambda *args: [tuple(copy.deepcopy(deck) for deck in first[0])])
    result = stepstudy.study(kit, tt, liberty, ["sg13g2_inv_8"], runner)

    assert [row["table"] for row in result["rows"]] == list(TABLES)
    assert result["decks"] == 2 and result["rule_s"] > 0 and result["fine_s"] > 0
    assert result["misses"] == [] and result["worst_slew"]["change_ps"] < 0.1
    assert {row["driver"] for row in result["rows"]} == {TODAY}

    # a deck served from the cache has no time of its own
    with pytest.raises(StudyError, match="2 came from the cache"):
        stepstudy.study(kit, tt, liberty, ["sg13g2_inv_8"],
                        Runner(kit, cache_dir=runner.cache_dir, run_root=runner.run_root, workers=1))


# ----------------------------------------------------------------------------
# Bound and worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fine_ns, change_ps, misses", [
    (0.050, 0.099, 0),    # 0.1 % of 50 ps is 0.05 ps, so 0.1 ps is the bound
    (0.050, 0.101, 1),
    (0.500, 0.499, 0),    # 0.1 % of 500 ps is 0.5 ps
    (0.500, 0.501, 1),
    (0.500, -0.501, 1),
])
def test_bound_is_a_tenth_of_a_picosecond_or_a_tenth_of_a_percent(fine_ns, change_ps, misses):
    values = [(fine_ns + change_ps * 1e-3, fine_ns)] + [(fine_ns, fine_ns)] * 3
    result = judge(rows_at(values))
    assert len(result["misses"]) == misses
    assert (study_failure(dict(result, points=4)) is None) == (misses == 0)


def test_worst_is_nearest_its_bound_in_either_order():
    # 0.09 ps on 50 ps is 0.9 bounds; 0.3 ps on 500 ps is 0.6 bounds though larger in ps
    near = rows_at([(0.05009, 0.05), (0.05, 0.05), (0.05, 0.05), (0.06009, 0.06)], arc="near")
    far = rows_at([(0.5003, 0.5), (0.5, 0.5), (0.5, 0.5), (0.6003, 0.6)], arc="far")
    for rows in (near + far, far + near):
        result = judge(rows)
        assert result["worst_delay"]["arc"] == "near" and result["worst_delay"]["table"] == "cell_rise"
        assert result["worst_slew"]["arc"] == "near" and result["worst_slew"]["table"] == "fall_transition"


# ----------------------------------------------------------------------------
# Missing and garbled rows
# ----------------------------------------------------------------------------

def edited(key, value):
    rows = rows_at(steady())
    rows[1][key] = value
    return rows


@pytest.mark.parametrize("rows, message", [
    ([], "step study has no rows"),
    (rows_at(steady())[:3], "step study lacks fall_transition of x at 0.2 ns, 0.01 pF"),
    (rows_at(steady()) + rows_at(steady())[:1], "step study row 5 repeats cell_rise of x"),
    (edited("fine_ns", math.nan), "step study row 2: fine_ns nan is not a finite number"),
    (edited("rule_ns", "0.05 ns"), "step study row 2: rule_ns '0.05 ns' is not a finite number"),
    (edited("table", "cell_rize"), "step study row 2: unknown table 'cell_rize'"),
    (edited("driver", "ramp"), "step study row 2: driver 'ramp' is not a driver table digest"),
    ([{key: value for key, value in row.items() if key != "step_ps"} for row in rows_at(steady())],
     "step study row 1 is garbled"),
])
def test_bad_study_rows_fail(rows, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        judge(rows)


def test_study_file_round_trip_and_garbled_lines(tmp_path, today):
    path = write_study(tmp_path / "study.csv", rows_at(steady(0.0123456789)), "run-1")
    assert f"# driver table: {TODAY} of run run-driver" in path.read_text()
    back = read_study(path)
    assert back == rows_at(steady(0.0123456789))
    assert judge(back)["misses"] == []
    check_driver(back)

    lines = path.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:header + 2] + [lines[header + 2].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(StudyError, match=f"row 3 does not have {len(STUDY_COLUMNS)} fields"):
        read_study(short)
    for driver in ("", "0123456789aq"):
        garbled = tmp_path / "driver.csv"
        garbled.write_text("\n".join(lines[:header + 1] + [lines[header + 1].replace(TODAY, driver)]) + "\n")
        with pytest.raises(StudyError, match=f"row 2 has driver '{driver}', not a driver table digest"):
            read_study(garbled)
    words = tmp_path / "words.csv"
    words.write_text("\n".join(lines[:header + 1] + [lines[header + 1].replace("2,", "two,", 1)]) + "\n")
    with pytest.raises(StudyError, match="unreadable row 2"):
        read_study(words)
    with pytest.raises(StudyError, match="not found"):
        read_study(tmp_path / "absent.csv")


def test_study_under_another_driver_table_fails(tmp_path, today):
    rows = rows_at(steady()) + rows_at(steady(), arc="y", driver="ba9876543210")
    with pytest.raises(StudyError, match="step study row 5 ran under driver table ba9876543210, not today's "
                                         f"{TODAY}"):
        check_driver(rows)
    with pytest.raises(StudyError, match="row 5 ran under driver table"):
        write_study(tmp_path / "study.csv", rows, "run-1")


def test_report_gives_both_worst_entries_and_the_time_ratio():
    result = judge(rows_at([(0.05005, 0.05), (0.05, 0.05), (0.05, 0.05), (0.05002, 0.05)]))
    result.update(run="run-x", generator="snowdrift-derate test", corner="tt", cells=["sg13g2_inv_8"],
                  decks=2, workers=1, rule_s=2.0, fine_s=30.0, wall_time_s=33.0)
    text = study_markdown(result)
    assert text.startswith("# Transient step study, run run-x")
    assert "| delay | x | corner | 0.2 | 0.01 | cell_rise |" in text
    assert "| slew | x | corner | 0.2 | 0.01 | fall_transition |" in text
    assert "a ratio of 15.0" in text
    assert "Result: every entry lies within its bound." in text


# ----------------------------------------------------------------------------
# The committed study
# ----------------------------------------------------------------------------

STUDY = Path(__file__).parent.parent / "reports" / "step_study_tt.csv"


def test_committed_study_holds_the_bound_at_the_rule_of_today(kit):
    rows = read_study(STUDY)
    check_driver(rows)
    result = judge(rows)
    assert result["misses"] == []

    # a changed rule cannot ride on the study of an earlier one
    liberty = kit.liberty("tt").read_text()
    load_max = {}
    for row in rows:
        cell = row["arc"].split("/")[0]
        if cell not in load_max:
            load_max[cell] = cell_map(liberty, cell).load_range[1]
        assert row["step_ps"] == pytest.approx(window(row["transition_ns"], row["load_pf"],
                                                      load_max[cell]).step_ps, rel=1e-9), row
    assert len({row["arc"] for row in rows}) == 39
    assert {row["place"] for row in rows} == {"corner", "middle", "slow light edge"}


DIRECT_STUDY = Path(__file__).parent.parent / "reports" / "direct_step_study_tt.csv"


def test_committed_direct_study_holds_the_bound_at_the_rule_of_today(kit):
    from derate.cells import direct
    rows = read_study(DIRECT_STUDY)
    check_driver(rows)
    assert judge(rows)["misses"] == []
    assert "direct decks" in DIRECT_STUDY.read_text().splitlines()[0]
    liberty = kit.liberty("tt").read_text()
    for row in rows:
        load_max = cell_map(liberty, row["arc"].split("/")[0]).load_range[1]
        step = direct.timing(row["transition_ns"], row["load_pf"], load_max).step_ns * 1e3
        assert row["step_ps"] == pytest.approx(step, rel=1e-9), row
    assert len({row["arc"] for row in rows}) == 39
    assert {row["place"] for row in rows} == {"corner", "middle", "slow light edge"}


# ----------------------------------------------------------------------------
# Direct decks
# ----------------------------------------------------------------------------

def test_direct_study_pairs_share_the_window_and_differ_only_in_the_step(kit):
    import numpy as np
    from derate.cells.arcs import arcs_of
    from derate.cells.nldm import CellResult, PinTiming, Settling
    transitions, loads = [0.0186, 0.2, 2.5074], [0.001, 0.1, 0.3]
    arcs = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))
    tables = {name: np.array([[0.05 + t + c for c in loads] for t in transitions]) for name in TABLES}
    pins = {pin: PinTiming(pin, "negative_unate", [arc for arc in arcs if arc.pin == pin], tables) for pin in "AB"}
    cell = CellResult("sg13g2_nand2_1", 1.0, "Y", "!(A*B)", transitions, loads, pins, {})
    settle = {arc: Settling(cell, arc, own=arc.pin == "A") for arc in arcs}
    pairs = stepstudy.direct_study_decks(kit, corner("tt"), kit.liberty("tt").read_text(), ["sg13g2_nand2_1"], settle)
    assert len(pairs) == len(arcs) * len(study_places((0.0186, 2.5074), (0.001, 0.3)))
    for rule, fine in pairs:
        steps = [re.search(r"^tran (\S+) (\S+)", deck.text, re.MULTILINE).groups() for deck in (rule, fine)]
        assert steps[0][1] == steps[1][1]  # one window
        assert float(steps[1][0]) == pytest.approx(FINE_STEP_PS * 1e-12)
        t, c = rule.meta["transition"], rule.meta["load"]
        assert float(steps[0][0]) == pytest.approx(window(t, c, 0.3).step_ps * 1e-12)
        edge = t * driver_shape().duration
        stop = (0.1 + 2 * (edge + (settle[rule.meta["arc"]].ps(t, c) or 500.0 + 16000.0 * c / 0.3) / 1e3)) * 1e-9
        assert float(steps[0][1]) == pytest.approx(stop, rel=1e-9)
