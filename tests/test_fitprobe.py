# ============================================================================
# test_fitprobe.py : cubic fit, probe places, judgement, files and the committed probe
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from derate.cells.fitprobe import (PROBE_COLUMNS, SLOPE_COLUMNS, SLOPE_ESTIMATES, ProbeError, cubic_point, judge,
                                   read_rows, slope_estimates, worst_of, worst_places, worst_rows, write_rows)
from derate.cells.heldout import SLOPE_LIMIT_PCT, allowed_ps, slope_error_pct
from derate.cells.sensitivity import SLOPES, sweep_points

SPREAD = {"threshold_span_v": 0.0755, "length_span": 0.0268, "length_axis": [0.923077, 1.0, 1.0268]}
SPAN = SPREAD["threshold_span_v"]


# ----------------------------------------------------------------------------
# Cubic least squares
# ----------------------------------------------------------------------------

def cubic_of(value_at):
    points = sweep_points(SPREAD)
    return cubic_point([offset for offset, _ in points], [scale - 1.0 for _, scale in points],
                       [value_at(offset, scale) for offset, scale in points])


def test_worked_odd_step():
    # 10 ps at +span and -10 ps at -span, zero between: a1 s/2 + a3 s^3/8 = 0 and
    # a1 s + a3 s^3 = 0.01, so a1 = -0.01 / (3 s) and a3 = 0.04 / (3 s^3)
    d0, a1, a2, a3, b1, b2, c = cubic_of(lambda offset, scale: 0.01 * round(offset / SPAN))
    assert a1 == pytest.approx(-0.01 / (3 * SPAN), rel=1e-9)
    assert a1 == pytest.approx(-0.044150, rel=1e-4)
    assert a3 == pytest.approx(0.04 / (3 * SPAN ** 3), rel=1e-9)
    assert [d0, a2, b1, b2, c] == pytest.approx([0] * 5, abs=1e-12)


def test_worked_even_bump():
    # 2 ps at +/-span/2 and zero elsewhere: d0 + a2 v^2 over u = (v/s)^2 of 0, 1/4, 1/4, 1, 1
    # gives an intercept of 48/35 ps and a slope of -8/7 ps
    d0, a1, a2, a3, b1, b2, c = cubic_of(lambda offset, scale: 0.002 * (abs(round(2 * offset / SPAN)) == 1))
    assert d0 == pytest.approx(0.001 * 48 / 35, rel=1e-9)
    assert a2 == pytest.approx(-0.001 * 8 / 7 / SPAN ** 2, rel=1e-9)
    assert [a1, a3, b1, b2, c] == pytest.approx([0] * 5, abs=1e-9)


def test_cubic_with_too_few_points_is_singular():
    with pytest.raises(ValueError, match="singular"):
        cubic_point([0.0, 0.01, 0.02], [0.0, 0.0, 0.0], [0.1, 0.2, 0.3])


# ----------------------------------------------------------------------------
# Places
# ----------------------------------------------------------------------------

def held(arc, transition, error_ps, table="cell_rise", allowed=2.0):
    return {"arc": arc, "transition_ns": transition, "load_pf": 0.01, "table": table, "error_ps": error_ps,
            "allowed_ps": allowed, "offset_mv": 56.65, "length_scale": 0.96, "place": "frame"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_places_take_each_cells_worst_distinct_places_in_either_order(order):
    rows = [held("inv/A->Y/none", 0.1, 1.0), held("inv/A->Y/none", 0.1, 1.9, table="cell_fall"),
            held("inv/A->Y/none", 0.2, 1.5), held("inv/A->Y/none", 0.3, 0.2), held("inv/A->Y/none", 0.4, 1.2),
            held("nand/A->Y/B", 0.1, 0.5), held("nand/B->Y/A", 0.1, 0.7)][::order]
    picked = worst_places(rows)

    assert [(row["arc"], row["transition_ns"]) for row in picked] == [
        ("inv/A->Y/none", 0.1), ("inv/A->Y/none", 0.2), ("inv/A->Y/none", 0.4),
        ("nand/B->Y/A", 0.1), ("nand/A->Y/B", 0.1)]
    assert picked[0]["ratio"] == pytest.approx(0.95) and picked[0]["table"] == "cell_fall"


def test_worst_places_without_rows_or_with_a_broken_row_fail():
    with pytest.raises(ProbeError, match="no held-out rows"):
        worst_places([])
    with pytest.raises(ProbeError, match="not finite"):
        worst_places([held("inv/A->Y/none", 0.1, math.nan)])


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def probe(cubic_ps, piecewise_ps, allowed=2.0, corner="ff", arc="a/A->Y/none"):
    return {"cell": "a", "arc": arc, "corner": corner, "transition_ns": 2.5, "load_pf": 0.001,
            "table": "cell_fall", "offset_mv": -45.3, "length_scale": 1.02, "direct_ns": 0.04,
            "cubic_ns": 0.04 + cubic_ps * 1e-3, "piecewise_ns": 0.04 + piecewise_ps * 1e-3,
            "cubic_error_ps": cubic_ps, "piecewise_error_ps": piecewise_ps, "allowed_ps": allowed}


@pytest.mark.parametrize("cubic, piecewise, cubic_misses, piecewise_misses, both", [
    (1.99, 2.01, 0, 1, 0), (2.01, 1.99, 1, 0, 0), (-2.01, -2.01, 1, 1, 1), (-1.99, -1.99, 0, 0, 0),
])
def test_misses_just_past_the_bound_in_both_signs(cubic, piecewise, cubic_misses, piecewise_misses, both):
    result = judge([probe(cubic, piecewise)], [])
    assert len(result["misses"]["cubic"]) == cubic_misses
    assert len(result["misses"]["piecewise"]) == piecewise_misses
    assert len(result["missed_by_both"]) == both


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_model_in_either_order(order):
    rows = [probe(0.5, -1.5), probe(-1.0, 0.2)][::order]
    assert worst_of(rows, "cubic")["cubic_error_ps"] == -1.0
    assert worst_of(rows, "piecewise")["piecewise_error_ps"] == -1.5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_keep_each_models_worst_once(order):
    shared, other = probe(-3.0, 1.9), probe(0.5, -0.2)
    ss = dict(probe(0.1, 0.4), corner="ss")
    kept = worst_rows([shared, other, ss][::order])
    assert sorted((row["corner"], row["cubic_error_ps"]) for row in kept) == [("ff", -3.0), ("ss", 0.1)]

    split = worst_rows([probe(-3.0, 0.1), probe(0.5, -1.9)][::order])
    assert sorted(row["cubic_error_ps"] for row in split) == [-3.0, 0.5]


def test_judging_a_broken_row_fails():
    with pytest.raises(ProbeError, match="not finite"):
        judge([probe(math.nan, 0.1)], [])
    with pytest.raises(ProbeError, match="no probe rows"):
        worst_of([], "cubic")


def test_slope_estimates_of_a_cubic_in_v():
    # d = v + 40 v^2 + 300 v^3 at every length: the quartic and PCHIP see it through five offsets,
    # the parabola through three, which leaves 300 (s/2)^2 = 0.4275 ns/V
    from derate.cells.fit import PointModel
    offsets = [-SPAN, -SPAN / 2, 0.0, SPAN / 2, SPAN]
    column = np.array([offset + 40 * offset ** 2 + 300 * offset ** 3 for offset in offsets])
    model = PointModel(offsets, [-0.076923, 0.0, 0.0268], np.repeat(column[:, None], 3, axis=1))
    estimates = slope_estimates(np.array([0.0, 1.0, 40.0, 300.0, 0.0, 0.0, 0.0]), model)
    assert set(estimates) == set(SLOPE_ESTIMATES)
    assert estimates["quartic"] == pytest.approx(1.0, rel=1e-9)
    assert estimates["cubic"] == pytest.approx(1.0, rel=1e-12)
    assert estimates["parabola"] == pytest.approx(1.0 + 300 * (SPAN / 2) ** 2, rel=1e-9)
    assert estimates["parabola"] == pytest.approx(1.4275, rel=1e-3)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_probe_file_round_trips(tmp_path):
    rows = [probe(0.5, -1.5), probe(-1.0, 0.2, corner="ss")]
    path = write_rows(tmp_path / "probe.csv", PROBE_COLUMNS, rows, ["probe"])
    back = read_rows(path, PROBE_COLUMNS)
    assert len(back) == 2
    for written, read in zip(rows, back):
        text = ("cell", "arc", "corner", "table")
        assert {key: read[key] for key in text} == {key: written[key] for key in text}
        assert {key: read[key] for key in PROBE_COLUMNS if key not in text} == \
            pytest.approx({key: written[key] for key in PROBE_COLUMNS if key not in text}, rel=1e-7)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("allowed_ps", "allowed"), "has columns"),
    (lambda text: text.rstrip("\n").rsplit(",", 1)[0] + "\n", "row 3 has fewer fields"),
    (lambda text: text.rstrip("\n") + ",1\n", "row 3 has more fields"),
    (lambda text: text.replace("-1.5", "nan"), "not finite"),
    (lambda text: text.replace("-1.5", "fast"), "holds piecewise_error_ps 'fast'"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "has no rows"),
    (lambda text: "", "has columns None"),
])
def test_bad_probe_file_fails(tmp_path, edit, message):
    good = write_rows(tmp_path / "good.csv", PROBE_COLUMNS, [probe(0.5, -1.5), probe(-1.0, 0.2)], ["probe"])
    bad = tmp_path / "bad.csv"
    bad.write_text(edit(good.read_text()))
    with pytest.raises(ProbeError, match=re.escape(message)):
        read_rows(bad, PROBE_COLUMNS)
    with pytest.raises(ProbeError, match="not found"):
        read_rows(tmp_path / "absent.csv", PROBE_COLUMNS)


# ----------------------------------------------------------------------------
# Committed probe
# ----------------------------------------------------------------------------

REPORTS = Path(__file__).resolve().parent.parent / "reports"


def test_committed_probe_holds_the_piecewise_model_and_shows_the_cubic_miss():
    rows = read_rows(REPORTS / "fit_probe_worst.csv", PROBE_COLUMNS)
    assert {row["corner"] for row in rows} == {"tt", "ss", "ff"}
    assert len({(row["arc"], row["transition_ns"], row["load_pf"]) for row in rows}) == 18
    for row in rows:
        assert row["allowed_ps"] == pytest.approx(allowed_ps(row["direct_ns"]), rel=1e-6)
        for model in ("cubic", "piecewise"):
            assert row[f"{model}_error_ps"] == pytest.approx((row[f"{model}_ns"] - row["direct_ns"]) * 1e3, abs=1e-4)

    assert all(abs(row["piecewise_error_ps"]) <= row["allowed_ps"] for row in rows)
    (miss,) = [row for row in rows if abs(row["cubic_error_ps"]) > row["allowed_ps"]]
    assert (miss["arc"], miss["corner"], miss["table"]) == ("sg13g2_a221oi_1/C1->Y/A1&!A2&B1&!B2", "ff", "cell_fall")
    assert abs(miss["cubic_error_ps"]) > 2 * miss["allowed_ps"]


def test_committed_probe_slopes_choose_the_kits_rule():
    rows = read_rows(REPORTS / "fit_probe_slopes.csv", SLOPE_COLUMNS)
    assert len(rows) == 216
    beyond = {estimate: sum(abs(slope_error_pct(row[f"{estimate}_ns_per_v"], row["direct_ns_per_v"])) > SLOPE_LIMIT_PCT
                            for row in rows)
              for estimate in ("parabola", "pchip", "quartic")}
    assert min(beyond, key=beyond.get) == "quartic"
    assert beyond == {"parabola": 50, "pchip": 64, "quartic": 9}
    assert SLOPES.startswith("a1 at v = 0 from the quartic")
