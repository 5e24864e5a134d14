# ============================================================================
# test_report.py : report text of runs and studies
# ============================================================================

from types import SimpleNamespace

import pytest

from derate.flow import tables_kept
from derate.cells.heldout import CENTRE_PLACE, FRAME_PLACE, failure_line, summary
from derate.report import gear_sentence, report_markdown


def test_report_names_every_deck_run_with_gear():
    assert gear_sentence([]) == "Every deck ran under the trapezoidal rule."
    sentence = gear_sentence(["deck-a", "deck-b"])
    assert sentence.startswith("2 deck(s) stopped with 'Timestep too small'")
    assert sentence.endswith("under Gear: deck-a, deck-b.")


# ----------------------------------------------------------------------------
# Held-out section and withheld tables
# ----------------------------------------------------------------------------

def heldout_row(arc, place, error_ps):
    return {"arc": arc, "kind": "negative_unate", "place": place, "table": "cell_fall", "transition_ns": 2.5,
            "load_pf": 0.001, "offset_mv": -56.65, "length_scale": 1.0134, "extrapolated": 0,
            "direct_ns": 0.114, "predicted_ns": 0.114 + error_ps * 1e-3, "error_ps": error_ps,
            "error_pct": 100 * error_ps / 114, "allowed_ps": 5.7}


def run_report(rows):
    result = summary(rows)
    result.update(failure=failure_line(result), decks=3)
    return {"run": "run-x", "generator": "snowdrift-derate test", "cells": ["sg13g2_a221oi_1"], "arcs": 2,
            "corner": "tt", "transients_simulated": 10, "decks_simulated": 4, "decks_from_cache": 0,
            "wall_time_s": 1.0, "workers": 2, "cores": 2, "threshold_span_mv": 75.5, "length_span": 0.0268,
            "lut_rows": {"rows": 30, "extrapolated": 10}, "decks_gear": [], "grids": {},
            "stages": [{"stage": "held-out check", "decks": 3, "cached": 0, "transients": 5, "seconds": 1.5}],
            "heldout": result, "tables_withheld": sorted({row["arc"] for row in result["misses"]}),
            "crosscheck": {"points": 0, "worst_value": GATE, "worst_slope": GATE}, "length_check": LENGTH,
            "not_built": "nothing"}


GATE = {"arc": "a", "table": "cell_rise", "transition_ns": 1.0, "load_pf": 0.01, "sweep_ns_per_v": 0.3,
        "gate_source_ns_per_v": 0.3, "slope_difference_pct": 0.0, "value_difference_pct": 0.0}


LENGTH = {"decks": 1, "points": 4, "failure": None,
          "worst": {"arc": "a", "table": "cell_rise", "transition_ns": 1.0, "load_pf": 0.01, "length_scale": 0.923,
                    "sweep_ns": 0.1, "rewritten_ns": 0.1, "difference_pct": 0.0}}


def test_report_of_a_run_before_the_places_of_two_kinds_is_refused():
    report = run_report([heldout_row("a1", FRAME_PLACE, 1.0)])
    del report["heldout"]["worst_by_place"]
    with pytest.raises(ValueError, match="run-x predates the held-out places"):
        report_markdown(report)


def test_heldout_section_names_the_kind_of_place_and_the_withheld_arcs():
    text = report_markdown(run_report([heldout_row("c1", CENTRE_PLACE, 6.1), heldout_row("a1", FRAME_PLACE, 1.0)]))
    assert "| negative_unate | cell_fall | 6.100 |" in text and f"| c1 | {CENTRE_PLACE} | 2.5 |" in text
    assert f"| {FRAME_PLACE} | 1 | 1.000 |" in text and f"| {CENTRE_PLACE} | 1 | 6.100 |" in text
    assert "The LUT and slope files of c1 are not written" in text
    assert "| held-out check | 3 | 0 | 5 | 1.5 |" in text
    assert "with 2 ngspice workers on 2 cores" in text

    passed = report_markdown(run_report([heldout_row("a1", FRAME_PLACE, 1.0)]))
    assert "every held-out point lies within its bound" in passed and "are not written" not in passed


def test_tables_are_kept_only_for_arcs_within_the_bound():
    sweeps = [SimpleNamespace(arc=SimpleNamespace(key=key)) for key in ("a", "b", "c")]
    misses = [{"arc": "c"}, {"arc": "a"}, {"arc": "c"}]
    kept, missed = tables_kept(sweeps, misses)
    assert [item.arc.key for item in kept] == ["b"] and missed == ["a", "c"]
    assert tables_kept(sweeps, []) == (sweeps, [])


# ----------------------------------------------------------------------------
# Model and slope check
# ----------------------------------------------------------------------------

def slope_check(errors):
    from derate.cells.heldout import slope_summary
    rows = [{"arc": f"a{number}", "table": table, "transition_ns": 0.2, "load_pf": 0.01, "step_mv": 7.55,
             "direct_ns_per_v": 1.0, "model_ns_per_v": 1.0 + error / 100, "pchip_ns_per_v": 0.99,
             "error_pct": error, "pchip_error_pct": -1.0}
            for number, error in enumerate(errors) for table in ("cell_rise", "cell_fall")]
    result = slope_summary(rows)
    result["decks"] = len(errors)
    return result


def test_heldout_section_names_the_model_and_the_slope_check():
    from derate.cells.sensitivity import MODEL, SLOPES
    report = run_report([heldout_row("a1", FRAME_PLACE, 1.0)])
    report.update(fit_model=MODEL, fit_slopes=SLOPES, slope_check=slope_check([0.5, -2.5]))
    text = report_markdown(report)
    assert f"The model is a {MODEL}." in text
    assert "### Slope at v = 0" in text and SLOPES in text
    assert "| cell_rise | a1 | 0.2 | 0.01 | 1000.00 | 975.00 | -2.500 | 990.00 | -1.000 |" in text
    assert "Result: slope check failed: 2 of 4 slopes" in text

    older = report_markdown(run_report([heldout_row("a1", FRAME_PLACE, 1.0)]))
    assert "The model is a cubic least-squares fit (a release before the piecewise model)." in older
    assert "### Slope at v = 0" not in older


# ----------------------------------------------------------------------------
# Probe report
# ----------------------------------------------------------------------------

def test_probe_report_names_the_best_estimate_and_the_rule_of_its_run():
    from derate.cells.fitprobe import judge
    from derate.report import probe_markdown
    row = {"cell": "c", "arc": "c/A->Y/none", "transition_ns": 2.5, "load_pf": 0.001, "table": "cell_fall",
           "offset_mv": -45.3, "length_scale": 1.02, "direct_ns": 0.04, "cubic_ns": 0.0454,
           "piecewise_ns": 0.0405, "cubic_error_ps": 5.4, "piecewise_error_ps": 0.5, "allowed_ps": 2.0}
    slopes = [{"arc": "c/A->Y/none", "corner": corner, "table": "cell_fall", "direct_ns_per_v": 1.0,
               "parabola_ns_per_v": 1.03, "pchip_ns_per_v": 0.0, "quartic_ns_per_v": 1.01, "cubic_ns_per_v": 0.97}
              for corner in ("tt", "ff")]
    result = {"run": "run-p", "generator": "snowdrift-derate test", "cells": ["c"], "corners": ["tt", "ff"],
              "threshold_span_mv": 75.53, "length_axis": [0.9231, 1.0, 1.0268], "slopes_rule": "the rule of run-p",
              "places": [{"arc": "c/A->Y/none", "transition_ns": 2.5, "load_pf": 0.001, "ratio": 0.675}],
              "failed": [], "stages": [], "workers": 2, "cores": 2, "transients_simulated": 9,
              "decks_simulated": 3, "decks_from_cache": 0, "wall_time_s": 1.0,
              **judge([dict(row, corner="tt"), dict(row, corner="ff")], slopes)}
    text = probe_markdown(result)
    assert "The cubic model missed the bound at 2 of 2 probe values; its worst error is 2.700 of the bound" in text
    assert "The piecewise model missed the bound at 0 of 2 probe values" in text
    assert "Slopes beyond the bound, of 2: parabola 2, pchip 2, quartic 0, cubic a1 2." in text
    assert "is the quartic. The kit takes the rule of run-p." in text


# ----------------------------------------------------------------------------
# Reduced steps
# ----------------------------------------------------------------------------

def check_entry(table, over, transition=1.0, load=0.1):
    return {"table": table, "transition_ns": transition, "load_pf": load, "reduced_ns": 0.011,
            "four_ns": 0.009, "error_ps": 2.0, "allowed_ps": 2.0 / over, "over": over}


def test_random_check_names_each_arc_its_transients_worst_entry_and_fallback():
    from derate.report import random_check_lines
    fell = {"arc": "sg13g2_inv_8/A/rise", "points": 64, "kept_transistors": 2, "second_directions": 2,
            "transients": {"four": 64 * 9, "reduced": 64 * 5}, "four_everywhere": 64 * 9, "check_points": 9,
            "missed": 3, "worst": check_entry("rise_transition", 1.4), "fell_back": True}
    kept = {"arc": "sg13g2_nand2_1/A/fall", "points": 64, "kept_transistors": 4, "second_directions": 1,
            "transients": {"four": 10 * 17, "reduced": 64 * 6}, "four_everywhere": 64 * 17, "check_points": 9,
            "missed": 0, "worst": check_entry("cell_fall", 0.4, 0.2, 0.01), "fell_back": False}
    text = "\n".join(random_check_lines({"arcs": [fell, kept], "fell_back": [fell["arc"]], "points": 128,
                                         "transients": {"four": 746, "reduced": 704}, "four_everywhere": 1664,
                                         "pairs": 6, "second_directions": 3}))
    assert "(3 of 6 arc-transistor pairs kept it)" in text
    assert "1 arcs fell back: sg13g2_inv_8/A/rise." in text
    assert "The 128 NLDM points took 746 four-parameter and 704 reduced-step transients, 1450 in all." in text
    assert "Four parameters at every point would take 1664" in text
    assert ("| sg13g2_inv_8/A/rise | 64 | 2 | 2 | 576 | 320 | 576 | rise_transition at 1 ns, 0.1 pF: 11.0000 "
            "reduced, 9.0000 four parameters | 1.400 | yes |") in text
    assert "| sg13g2_nand2_1/A/fall | 64 | 4 | 1 | 170 | 384 | 1088 | cell_fall at 0.2 ns, 0.01 pF" in text
    assert text.rstrip().endswith("| 0.400 | no |")


def test_reduced_probe_report_gives_each_arc_both_methods_and_its_counts():
    from derate.report import reduced_probe_markdown
    arc = {"arc": "sg13g2_xor2_1/A->X/!B", "points": 156, "entries": 624, "kept_transistors": 10,
           "second_directions": 3, "worst": check_entry("cell_fall", 0.582, 1.87593, 0.001), "past_half": 25,
           "past_one": 0, "four_transients": 6396, "reduced_transients": 2184,
           "run_transients": {"four": 410, "reduced": 2184}, "nine_point_worst": check_entry("cell_fall", 0.57),
           "fell_back": False, "by_table": {"cell_rise": 0.33, "cell_fall": 0.582, "rise_transition": 0.299,
                                            "fall_transition": 0.325}}
    result = {"run": "run-p", "generator": "snowdrift-derate", "corner": "tt", "arcs": [arc],
              "transients_simulated": 27239, "decks_simulated": 2202, "decks_from_cache": 7305, "stages": [],
              "workers": 4, "cores": 4, "wall_time_s": 2239.0}
    text = reduced_probe_markdown(result)
    assert text.startswith("# Reduced steps against four parameters, run run-p")
    assert ("| sg13g2_xor2_1/A->X/!B | 156 | 10 | 3 | cell_fall at 1.87593 ns, 0.001 pF: 11.0000 reduced, "
            "9.0000 four parameters | 0.582 | 25 of 624 | 0 | 6396 | 2184 | 2594 | 0.570 | no |") in text
    assert "| sg13g2_xor2_1/A->X/!B | 0.330 | 0.582 | 0.299 | 0.325 |" in text


# ----------------------------------------------------------------------------
# The driver probe's report
# ----------------------------------------------------------------------------

def probe_at(points, between, slope_pct, failure=None):
    worst = {"over": between, "table": "fall_transition"}
    bend = {"arc": "a", "table": "rise_transition", "transition_ns": 0.5, "load_pf": 0.3, "over": between / 2}
    slopes = ({"failure": failure, "limit_pct": 2.0} if failure else
              {"rows": [{"arc": "sg13g2_a21oi_1/B1->Y/A1&!A2", "table": "fall_transition", "transition_ns": 0.229341,
                         "load_pf": 0.018778, "error_pct": slope_pct}], "worst_pct": abs(slope_pct), "limit_pct": 2.0})
    return {"run": f"run-{points}", "generator": "g", "corner": "tt", "sample_run": f"run-{points}",
            "driver": {"points": points, "digest": f"d{points}", "run": f"w{points}"},
            "between": [{"arc": "a", "rounds": [{"worst": worst, "missed": int(between > 1)}], "lvf": between <= 1}],
            "slopes": slopes, "bends": [bend], "transients_simulated": 1, "decks_simulated": 1, "workers": 1,
            "wall_time_s": 1.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_probe_keeps_the_smaller_count_that_holds_within_half_in_either_order(order):
    from derate.report import kept_probe
    probes = [probe_at(21, 0.49, 0.9), probe_at(41, 0.2, 0.5)]
    assert kept_probe([probes[index] for index in order])["driver"]["points"] == 21
    probes = [probe_at(21, 0.51, 0.9), probe_at(41, 0.2, 0.5)]
    assert kept_probe([probes[index] for index in order])["driver"]["points"] == 41
    probes = [probe_at(21, 0.2, 1.01), probe_at(41, 0.2, 0.99)]
    assert kept_probe([probes[index] for index in order])["driver"]["points"] == 41


def test_probe_that_holds_nowhere_keeps_none_and_a_stopped_check_never_holds():
    from derate.report import driver_probe_markdown, kept_probe
    probes = [probe_at(21, 0.3, 0.5, failure="deck x stalls"), probe_at(41, 1.07, 0.4)]
    assert kept_probe(probes) is None
    text = driver_probe_markdown(probes, dict(probe_at(3, 3.0, 0.0), grids_run="run-ramp"), 41, "fewer stalls.")
    assert "the rule keeps none. The 41-point table is committed by choice, on these grounds: fewer stalls." in text
    assert "stopped: deck x stalls" in text and "not reached" in text
