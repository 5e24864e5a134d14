# ============================================================================
# test_fit.py : piecewise sensitivity model, interpolation and files
# ============================================================================

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from derate.cells.arcs import arcs_of
from derate.cells.fit import (SLOPE_TERMS, PointModel, SensitivityFit, SweepTableError, check_sweep, fit_arc,
                              fitted_rows, read_slopes, write_slopes)
from derate.cells.fitprobe import cubic_terms, place_models
from derate.cells.heldout import allowed_ps, heldout_shifts
from derate.cells.kit import corner
from derate.cells.nldm import TABLES, arc_deck, arc_values
from derate.cells.sensitivity import COLUMNS, MODEL, read_lut, sweep_points, write_lut

SPREAD = {"threshold_span_v": 0.0755, "length_span": 0.0268,
          "length_axis": [0.923077, 1.0, 1.0268], "reference_length_um": 0.13}
SPAN        = SPREAD["threshold_span_v"]
TRANSITIONS = (0.1, 0.5, 2.5)
LOADS       = (0.002, 0.02, 0.3)
SHAPE       = (len(TRANSITIONS), len(LOADS))
OFFSETS     = (-SPAN, -SPAN / 2, 0.0, SPAN / 2, SPAN)
LENGTHS     = (0.923077 - 1.0, 0.0, 0.0268)
ARC         = SimpleNamespace(cell="sg13g2_nand2_1", pin="A", output="Y", side_label="B=1",
                              sense="negative_unate")
CORNER      = SimpleNamespace(name="tt", section="mos_tt", vdd=1.2, temp=25.0)

# d = P(l) + Q(l) v with P and Q quadratic in l, which the model reproduces exactly;
# the six coefficients differ at every sensitivity point and in every table
BASE = np.array([0.05, 0.3, 1.5, 0.4, -2.0, 9.0])
KNOWN = {name: np.array([[BASE * (1 + 0.25 * i + 0.1 * j + 0.05 * k) for j in range(3)] for i in range(3)])
         for k, name in enumerate(TABLES)}


def exact(coefficients, offset_v, length_scale):
    p0, p1, p2, q0, q1, q2 = coefficients
    length = length_scale - 1.0
    return p0 + p1 * length + p2 * length ** 2 + (q0 + q1 * length + q2 * length ** 2) * offset_v


def sweep_rows(value_at):
    rows = []
    for i, transition in enumerate(TRANSITIONS):
        for j, load in enumerate(LOADS):
            for offset, scale in sweep_points(SPREAD):
                rows.append({"transition_ns": transition, "load_pf": load, "offset_mv": offset * 1e3,
                             "length_scale": scale, "length_um": 0.13 * scale, "extrapolated": int(scale < 1),
                             **{f"{name}_ns": value_at(name, i, j, offset, scale) for name in TABLES}})
    return rows


KNOWN_ROWS = sweep_rows(lambda name, i, j, offset, scale: exact(KNOWN[name][i, j], offset, scale))


def column_model(column, lengths=None):
    """Point model whose values are the column in v at every length, or the lengths' values at every v."""
    if lengths is None:
        return PointModel(OFFSETS, LENGTHS, np.repeat(np.asarray(column)[:, None], 3, axis=1))
    return PointModel(OFFSETS, LENGTHS, np.repeat(np.asarray(lengths)[None, :], 5, axis=0))


# ----------------------------------------------------------------------------
# Model at one point
# ----------------------------------------------------------------------------

def test_fitted_rows_pass_through_the_sweep():
    fitted = fitted_rows(fit_arc(KNOWN_ROWS, SPREAD, SHAPE), SPREAD)
    assert len(fitted) == 135 and all(tuple(row) == COLUMNS for row in fitted)
    assert sum(row["extrapolated"] for row in fitted) == 45
    for expected, row in zip(KNOWN_ROWS, fitted):
        assert row == pytest.approx(expected, rel=0, abs=1e-12)

    with pytest.raises(SweepTableError, match="reference_length_um"):
        fitted_rows(fit_arc(KNOWN_ROWS, SPREAD, SHAPE), {key: SPREAD[key] for key in ("threshold_span_v", "length_axis")})


def test_pchip_worked_value_between_nodes():
    # 1 ps from +span/2 on, flat on either side: PCHIP sets zero slope at the nodes 0 and
    # +span/2, so a quarter of the way along the interval the Hermite cubic gives
    # 3 (1/4)^2 - 2 (1/4)^3 = 0.15625 of the step
    model = column_model([0.0, 0.0, 0.0, 0.001, 0.001])
    assert model.value(SPAN / 8, 0.0) == pytest.approx(0.00015625, rel=1e-12)
    assert model.value(SPAN / 8, 0.015) == pytest.approx(0.00015625, rel=1e-12)
    assert model.value(0.75 * SPAN, 0.0) == pytest.approx(0.001, rel=1e-12)


def test_quadratic_in_length_worked_value():
    # values 0.10, 0.12 and 0.13 ns at l = -1/13, 0 and 0.0268; at l = 0.01 the Lagrange weights
    # are -0.021056, 0.708360 and 0.312697, so 0.1235482 ns
    model = column_model(None, lengths=[0.10, 0.12, 0.13])
    x, y = np.array(LENGTHS), np.array([0.10, 0.12, 0.13])
    expected = np.polyval(np.polyfit(x, y, 2), 0.01)
    assert model.value(0.3 * SPAN, 0.01) == pytest.approx(expected, rel=1e-12)
    assert model.value(0.3 * SPAN, 0.01) == pytest.approx(0.1235482, rel=1e-6)


def test_model_follows_scipy_pchip_in_the_last_interval():
    column = np.array([-0.040, -0.012, 0.000, 0.019, 0.061])
    values = np.stack([column * 0.9, column, column * 1.2 + 0.003], axis=1)
    model = PointModel(OFFSETS, LENGTHS, values)
    offset, length = 0.8 * SPAN, 0.02
    pchips = [float(PchipInterpolator(OFFSETS, values[:, k])(offset)) for k in range(3)]
    expected = np.polyval(np.polyfit(LENGTHS, pchips, 2), length)
    assert model.value(offset, length) == pytest.approx(expected, rel=1e-12)
    assert model.shift(offset, length) == pytest.approx(expected - 0.0, rel=1e-12)


@pytest.mark.parametrize("offset, length, message", [
    (SPAN * (1 + 1e-6), 0.0, "threshold offset"), (-SPAN * (1 + 1e-6), 0.0, "threshold offset"),
    (0.0, 0.0268 + 1e-6, "length scale minus 1"), (0.0, -0.08, "length scale minus 1"),
])
def test_point_outside_the_swept_axes_raises(offset, length, message):
    with pytest.raises(ValueError, match=f"{message} .* lies outside the swept"):
        column_model([0.0, 0.1, 0.2, 0.3, 0.4]).value(offset, length)


def test_end_points_a_hair_outside_are_read_at_the_end():
    model = column_model([0.0, 0.1, 0.2, 0.3, 0.4])
    assert model.value(SPAN * (1 + 1e-13), 0.0268 + 1e-14) == pytest.approx(0.4, rel=1e-12)
    assert model.value(-SPAN * (1 + 1e-13), 0.0) == pytest.approx(0.0, abs=1e-15)


def test_model_without_a_zero_offset_node_raises():
    with pytest.raises(SweepTableError, match="offset 0 V is no swept point"):
        PointModel((-0.04, -0.02, 0.01, 0.02, 0.04), LENGTHS, np.zeros((5, 3)))


# ----------------------------------------------------------------------------
# Slopes at v = 0 and l = 0
# ----------------------------------------------------------------------------

def test_slope_at_a_local_extreme_comes_from_the_data():
    # d = (v - span/10)^2 has its least swept value at v = 0 and a slope there of -span/5
    # (-15.1 ps/V here); PCHIP gives zero, because the secants on its two sides differ in sign
    model = column_model([(offset - SPAN / 10) ** 2 for offset in OFFSETS])
    assert model.threshold_slope() == pytest.approx(-SPAN / 5, rel=1e-9)
    assert model.pchip_slope() == 0.0


def test_threshold_slope_of_a_quartic_in_v():
    # d = v + 40 v^2 + 300 v^3 - 2000 v^4: the quartic through five offsets gives 1 ns/V at zero,
    # where PCHIP's harmonic mean of the secants either side gives less
    model = column_model([offset + 40 * offset ** 2 + 300 * offset ** 3 - 2000 * offset ** 4 for offset in OFFSETS])
    assert model.threshold_slope() == pytest.approx(1.0, rel=1e-9)
    assert model.pchip_slope() < 0.99


def test_length_slope_is_the_quadratic_through_the_lengths():
    # d = 0.2 l + 3 l^2 has slope 0.2 ns per unit length scale at l = 0
    model = column_model(None, lengths=[0.2 * length + 3 * length ** 2 for length in LENGTHS])
    assert model.length_slope() == pytest.approx(0.2, rel=1e-9)


def test_slopes_are_read_bilinearly():
    fit = fit_arc(KNOWN_ROWS, SPREAD, SHAPE)
    for name in TABLES:
        expected_a1 = RegularGridInterpolator((TRANSITIONS, LOADS), KNOWN[name][..., 3])([1.5, 0.09])[0]
        expected_b1 = RegularGridInterpolator((TRANSITIONS, LOADS), KNOWN[name][..., 1])([1.5, 0.09])[0]
        assert fit.slope(name, 1.5, 0.09, "threshold") == pytest.approx(expected_a1, rel=1e-9)
        assert fit.slope(name, 1.5, 0.09, "length") == pytest.approx(expected_b1, rel=1e-9)
    with pytest.raises(ValueError, match="unknown field 'width'"):
        fit.slope("cell_rise", 1.5, 0.09, "width")


# ----------------------------------------------------------------------------
# Interpolation between sensitivity points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transition, load, offset, length_scale", [
    (0.3, 0.011, 0.01, 0.99), (1.5, 0.011, -0.05, 1.01), (0.3, 0.09, 0.06, 0.95),
    (1.5, 0.09, 0.05, 1.015), (2.5, 0.3, SPAN, 1.0268), (0.1, 0.002, -SPAN, 0.923077), (0.5, 0.02, 0.0, 1.0),
])
def test_interpolation_is_bilinear_on_linear_axes(transition, load, offset, length_scale):
    fit = fit_arc(KNOWN_ROWS, SPREAD, SHAPE)
    for name in TABLES:
        corners = np.array([[exact(KNOWN[name][i, j], offset, length_scale) for j in range(3)] for i in range(3)])
        expected = RegularGridInterpolator((TRANSITIONS, LOADS), corners)([transition, load])[0]
        assert fit.value(name, transition, load, offset, length_scale) == pytest.approx(expected, rel=1e-12)


def test_interpolation_worked_shift_in_the_last_intervals():
    # cell_fall at 1.5 ns (half way) and 0.09 pF (a quarter of the way along the last load
    # interval), v = 0.05 V and l = 0.01, each corner's shift q(l) v + p1 l + p2 l^2; at the
    # corner (0.5 ns, 0.02 pF) that is 0.53326 x 0.05 + 0.0042 + 0.00021 = 0.031073 ns
    fit = fit_arc(KNOWN_ROWS, SPREAD, SHAPE)
    shift = lambda i, j: exact(KNOWN["cell_fall"][i, j], 0.05, 1.01) - exact(KNOWN["cell_fall"][i, j], 0.0, 1.0)
    expected = 0.375 * shift(1, 1) + 0.375 * shift(2, 1) + 0.125 * shift(1, 2) + 0.125 * shift(2, 2)
    assert fit.shift("cell_fall", 1.5, 0.09, 0.05, 1.01) == pytest.approx(expected, rel=1e-12)
    assert shift(1, 1) == pytest.approx(0.031073, rel=1e-9)
    assert expected == pytest.approx(0.03440225, rel=1e-6)


def test_shift_across_sign_change_of_d0():
    # relative slopes of +4/V and -4/V would average to zero
    rows = sweep_rows(lambda name, i, j, offset, scale: (0.05 if i == 0 else -0.05) + 0.2 * offset)
    fit = fit_arc(rows, SPREAD, SHAPE)
    assert fit.shift("cell_rise", 0.3, 0.02, 0.025, 1.0) == pytest.approx(0.005, rel=1e-12)
    assert fit.value("cell_rise", 0.3, 0.02, 0.025, 1.0) == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("transition, load", [
    (0.1 * (1 - 1e-9), 0.02), (2.5 * (1 + 1e-9), 0.02), (0.5, 0.002 * (1 - 1e-9)), (0.5, 0.3 * (1 + 1e-9)),
])
def test_point_outside_axes_raises(transition, load):
    with pytest.raises(ValueError, match="lies outside the axis"):
        fit_arc(KNOWN_ROWS, SPREAD, SHAPE).shift("cell_rise", transition, load, 0.0, 1.0)


# ----------------------------------------------------------------------------
# Sweep checks
# ----------------------------------------------------------------------------

def changed(key, value, index=20):
    def edit(rows):
        rows = [dict(row) for row in rows]
        rows[index][key] = value
        return rows
    return edit


def dropped_key(key, index=20):
    return lambda rows: [{name: value for name, value in row.items() if number != index or name != key}
                         for number, row in enumerate(rows)]


# row 20 sits at 0.1 ns, 0.02 pF, offset -0.5 span, length scale 1.0268
POINT = "transition 0.1 ns, load 0.02 pF, offset -37.75 mV, length scale 1.0268"


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:20] + rows[21:], f"sweep misses {POINT}"),
    (lambda rows: rows + [dict(rows[20])], f"{POINT} is repeated in rows 20 and 135"),
    (changed("cell_fall_ns", math.nan), f"row 20 ({POINT}): cell_fall_ns is not finite"),
    (changed("cell_rise_ns", "0.05 ns"), f"row 20 ({POINT}): cell_rise_ns '0.05 ns' is not a number"),
    (changed("offset_mv", 0.6 * 75.5), "row 20 (transition 0.1 ns, load 0.02 pF, offset 45.3 mV, "
                                       "length scale 1.0268) is no sweep point"),
    (changed("transition_ns", -0.1), "transition must be positive"),
    (dropped_key("length_um"), "row 20 is garbled: lacks ['length_um']"),
    (lambda rows: [], "sweep has no rows"),
    (lambda rows: [row for row in rows if row["transition_ns"] != 2.5],
     "sweep forms a 2 x 3 grid, expected 3 x 3 (transitions 0.1, 0.5 ns"),
])
def test_bad_sweep_raises(edit, message):
    with pytest.raises(SweepTableError, match=re.escape(message)):
        check_sweep(edit(KNOWN_ROWS), SPREAD, SHAPE)


def test_sweep_with_a_missing_offset_fails():
    rows = [row for row in KNOWN_ROWS if abs(row["offset_mv"] - SPAN * 500) > 1e-6]
    with pytest.raises(SweepTableError, match=re.escape("sweep misses transition 0.1 ns, load 0.002 pF, "
                                                        "offset 37.75 mV, length scale 0.923077")):
        fit_arc(rows, SPREAD, SHAPE)


def test_sweep_with_a_repeated_offset_fails():
    # the +0.5 span rows written a second time in place of the +span rows
    rows = [dict(row, offset_mv=SPAN * 500) if abs(row["offset_mv"] - SPAN * 1e3) < 1e-6 else row
            for row in KNOWN_ROWS]
    with pytest.raises(SweepTableError, match="offset 37.75 mV, length scale 0.923077 is repeated"):
        fit_arc(rows, SPREAD, SHAPE)


# ----------------------------------------------------------------------------
# Slope and LUT files
# ----------------------------------------------------------------------------

def with_first_d0(value):
    def edit(text):
        lines = text.splitlines(keepends=True)
        first = next(number for number, line in enumerate(lines) if not line.startswith("#")) + 1
        fields = lines[first].split(",")
        fields[3] = value
        lines[first] = ",".join(fields)
        return "".join(lines)
    return edit


def test_slope_file_round_trip(tmp_path):
    fit = fit_arc(KNOWN_ROWS, SPREAD, SHAPE)
    path = write_slopes(tmp_path / "slopes.csv", ARC, CORNER, "run-1", fit)
    text = path.read_text()
    assert "# cell: sg13g2_nand2_1" in text and f"# model: {MODEL}" in text

    back = read_slopes(path)
    assert back.transitions == TRANSITIONS and back.loads == LOADS
    for name in TABLES:
        expected = KNOWN[name][..., [0, 3, 1]]
        np.testing.assert_allclose(back.values[name], expected, rtol=1e-9, atol=1e-15)
    assert SLOPE_TERMS == ("d0", "a1", "b1")


def test_lut_file_names_the_model(tmp_path):
    rows = fitted_rows(fit_arc(KNOWN_ROWS, SPREAD, SHAPE), SPREAD)
    path = write_lut(tmp_path / "lut.csv", ARC, CORNER, "run-1", rows, SPREAD)
    assert f"# model: {MODEL}" in path.read_text()
    assert "PCHIP" in MODEL

    back = read_lut(path)
    assert len(back) == 135
    for written, read in zip(rows, back):
        assert read == pytest.approx(written, rel=1e-7, abs=1e-12)


def test_missing_slope_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_slopes(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("b1_ns", "b1_ps"), "b1_ps"),
    (with_first_d0("inf"), "bad.csv: row 2 holds a value that is not finite"),
    (with_first_d0("nan"), "bad.csv: row 2 holds a value that is not finite"),
    (with_first_d0("fast"), "bad.csv: unreadable row 2"),
    (lambda text: text.rstrip("\n").rsplit("\n", 1)[0] + "\n", "bad.csv lacks fall_transition at transition 2.5 ns"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#") or "_ns" in line) + "\n",
     "bad.csv has no rows"),
])
def test_bad_slope_file_raises(tmp_path, edit, message):
    good = write_slopes(tmp_path / "good.csv", ARC, CORNER, "run-1", fit_arc(KNOWN_ROWS, SPREAD, SHAPE))
    bad = tmp_path / "bad.csv"
    bad.write_text(edit(good.read_text()))

    with pytest.raises(ValueError, match=re.escape(message)):
        read_slopes(bad)


# ----------------------------------------------------------------------------
# The arc whose delay has a knee at ff
# ----------------------------------------------------------------------------

def a221oi_c1():
    return next(arc for arc in arcs_of("sg13g2_a221oi_1", "Y", "!(A1*A2+B1*B2+C1)", ("A1", "A2", "B1", "B2", "C1"))
                if arc.pin == "C1" and arc.side_label == "A1&!A2&B1&!B2")


@pytest.mark.parametrize("corner_name", ["tt", "ff"])
def test_a221oi_c1_slow_light_point(kit, runner, kit_spread, corner_name):
    # At ff the output trips far below half supply and cell_fall has a knee between 0 and
    # +0.5 span. The cubic left 5.3 ps here against a 2 ps bound under the former ramp, and
    # still leaves more than its bound under the driver waveform.
    condition = corner(corner_name)
    arc = a221oi_c1()
    offsets, lengths = heldout_shifts(kit_spread)
    points = sweep_points(kit_spread)
    sweep = arc_deck(kit, condition, arc, 2.5074, 0.001, 0.3, [v for v, _ in points], [l for _, l in points])
    held = arc_deck(kit, condition, arc, 2.5074, 0.001, 0.3, [0.0, offsets[0]], [1.0, lengths[1]])
    raw = runner.run([sweep, held])
    swept = arc_values(sweep, raw[0], condition.vdd)
    nominal, shifted = (row["cell_fall"] for row in arc_values(held, raw[1], condition.vdd))

    cubic, model = place_models(swept, kit_spread)["cell_fall"]
    piecewise = nominal + model.shift(offsets[0], lengths[1] - 1.0)
    fitted = nominal + float(cubic[1:] @ cubic_terms(offsets[0], lengths[1] - 1.0)[1:])

    assert abs(piecewise - shifted) * 1e3 <= allowed_ps(shifted)
    if corner_name == "ff":
        assert abs(fitted - shifted) * 1e3 > allowed_ps(shifted)


# A listed miss under the straight ramp, where the output's 20 % crossing passed the ramp's end:
# 11.80 ps/V against 9.66 ps/V direct (+22.2 %). The committed rounded ramp has no end corner, and
# the slope holds within 2 %.
def test_small_transition_slope_of_a21oi_b1_within_two_percent(kit, runner, kit_spread):
    from derate.cells.direct import direct_deck, direct_values
    from derate.cells.heldout import SLOPE_LIMIT_PCT, SLOPE_STEP, slope_error_pct
    tt = corner("tt")
    arc = next(arc for arc in arcs_of("sg13g2_a21oi_1", "Y", "!(A1*A2+B1)", ("A1", "A2", "B1"))
               if arc.pin == "B1" and arc.side_label == "A1&!A2")
    points = sweep_points(kit_spread)
    step = SLOPE_STEP * kit_spread["threshold_span_v"]
    sweep = arc_deck(kit, tt, arc, 0.229341, 0.018778, 0.3, [v for v, _ in points], [l for _, l in points])
    pair = direct_deck(kit, tt, arc.cell, arc.pin, dict(arc.side), 0.229341, 0.018778, 0.3, [-step, step], "device")
    raw = runner.run([sweep, pair])
    _, model = place_models(arc_values(sweep, raw[0], tt.vdd), kit_spread)["fall_transition"]
    low, high = direct_values(pair, raw[1], tt.vdd)
    direct = (high["fall_transition"] - low["fall_transition"]) / (2 * step)

    assert abs(slope_error_pct(model.threshold_slope(), direct)) <= SLOPE_LIMIT_PCT
