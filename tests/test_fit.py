# ============================================================================
# test_fit.py : cubic sensitivity fit, interpolation and files
# ============================================================================

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from derate.cells.arcs import arcs_of
from derate.cells.fit import (SensitivityFit, SweepTableError, check_sweep, fit_arc, fit_point, fitted_rows,
                        model_terms, read_coefficients, write_coefficients)
from derate.cells.heldout import allowed_ps, heldout_shifts
from derate.cells.kit import corner
from derate.cells.nldm import TABLES, arc_deck, arc_values
from derate.cells.sensitivity import COLUMNS, read_lut, sweep_points, write_lut

SPREAD = {"threshold_span_v": 0.0755, "length_span": 0.0268,
          "length_axis": [0.923077, 1.0, 1.0268], "reference_length_um": 0.13}
TRANSITIONS = (0.1, 0.5, 2.5)
LOADS       = (0.002, 0.02, 0.3)
SHAPE       = (len(TRANSITIONS), len(LOADS))
BASE        = np.array([0.05, 0.4, -2.0, 30.0, 0.3, 1.5, -0.8])
ARC         = SimpleNamespace(cell="sg13g2_nand2_1", pin="A", output="Y", side_label="B=1",
                              sense="negative_unate")
CORNER      = SimpleNamespace(name="tt", section="mos_tt", vdd=1.2, temp=25.0)

# coefficients that differ at every sensitivity point and in every table
KNOWN = {name: np.array([[BASE * (1 + 0.25 * i + 0.1 * j + 0.05 * k) for j in range(3)] for i in range(3)])
         for k, name in enumerate(TABLES)}

D0 = np.array([[0.020, 0.050, 0.400],
               [0.060, 0.090, 0.470],
               [0.300, 0.345, 0.800]])
CORNERS = np.stack([D0 * (1 + term) - 0.01 * term * np.arange(9).reshape(3, 3) for term in range(7)], axis=-1)


def model(coefficients, offset_v, length_scale):
    d0, a1, a2, a3, b1, b2, c = coefficients
    length = length_scale - 1
    return (d0 + a1 * offset_v + a2 * offset_v ** 2 + a3 * offset_v ** 3 + b1 * length + b2 * length ** 2
            + c * offset_v * length)


def sweep_rows(coefficients):
    rows = []
    for i, transition in enumerate(TRANSITIONS):
        for j, load in enumerate(LOADS):
            for offset, scale in sweep_points(SPREAD):
                values = {f"{name}_ns": model(coefficients[name][i, j], offset, scale) for name in TABLES}
                rows.append({"transition_ns": transition, "load_pf": load, "offset_mv": offset * 1e3,
                             "length_scale": scale, "length_um": 0.13 * scale, "extrapolated": int(scale < 1),
                             **values})
    return rows


def grid_fit(table):
    return SensitivityFit(TRANSITIONS, LOADS, {name: table for name in TABLES},
                          {name: np.zeros((3, 3)) for name in TABLES})


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_known_coefficients():
    fit = fit_arc(sweep_rows(KNOWN), SPREAD, SHAPE)
    assert fit.transitions == TRANSITIONS and fit.loads == LOADS

    for name in TABLES:
        np.testing.assert_allclose(fit.coefficients[name], KNOWN[name], rtol=0, atol=1e-9)
        assert fit.rms[name].max() < 1e-9


def test_fitted_rows_reproduce_sweep():
    rows = sweep_rows(KNOWN)
    fitted = fitted_rows(fit_arc(rows, SPREAD, SHAPE), SPREAD)
    assert len(fitted) == 135 and all(tuple(row) == COLUMNS for row in fitted)
    assert sum(row["extrapolated"] for row in fitted) == 45

    for expected, row in zip(rows, fitted):
        assert row == pytest.approx(expected, rel=0, abs=1e-9)

    with pytest.raises(SweepTableError, match="reference_length_um"):
        fitted_rows(fit_arc(rows, SPREAD, SHAPE), {key: SPREAD[key] for key in ("threshold_span_v", "length_axis")})


def test_worked_odd_step():
    # 10 ps at +span and -10 ps at -span, zero between, the same at every length
    span = SPREAD["threshold_span_v"]
    points = [{"offset_mv": offset * 1e3, "length_scale": scale, "cell_rise_ns": 0.01 * round(offset / span)}
              for offset, scale in sweep_points(SPREAD)]
    result = fit_point(points, "cell_rise")

    # a1 s/2 + a3 s^3/8 = 0 and a1 s + a3 s^3 = 0.01, so a1 = -0.01 / (3 s) and a3 = 0.04 / (3 s^3)
    assert result.a1 == pytest.approx(-0.01 / (3 * span), rel=1e-9)
    assert result.a1 == pytest.approx(-0.044150, rel=1e-4)
    assert result.a3 == pytest.approx(0.04 / (3 * span ** 3), rel=1e-9)
    assert result.rms == pytest.approx(0.0, abs=1e-12)
    assert [result.d0, result.a2, result.b1, result.b2, result.c] == pytest.approx([0] * 5, abs=1e-12)


def test_worked_even_bump_and_rms():
    # 2 ps at +/-span/2 and zero elsewhere, the same at every length
    span = SPREAD["threshold_span_v"]
    points = [{"offset_mv": offset * 1e3, "length_scale": scale,
               "cell_fall_ns": 0.002 * (abs(round(2 * offset / span)) == 1)}
              for offset, scale in sweep_points(SPREAD)]
    result = fit_point(points, "cell_fall")

    # d0 + a2 v^2 over u = (v/s)^2 of 0, 1/4, 1/4, 1, 1: intercept 48/35 ps, slope -8/7 ps,
    # residuals -48/35, 32/35 (twice) and -8/35 (twice) ps, mean square 128/175 ps^2
    assert result.d0 == pytest.approx(0.001 * 48 / 35, rel=1e-9)
    assert result.a2 == pytest.approx(-0.001 * 8 / 7 / span ** 2, rel=1e-9)
    assert result.rms == pytest.approx(0.001 * math.sqrt(128 / 175), rel=1e-9)
    assert [result.a1, result.a3, result.b1, result.b2, result.c] == pytest.approx([0] * 5, abs=1e-9)


def test_pure_cubic_is_followed_where_a_quadratic_is_not():
    span = SPREAD["threshold_span_v"]
    a3 = 25.0
    points = [{"offset_mv": offset * 1e3, "length_scale": scale, "cell_rise_ns": a3 * offset ** 3}
              for offset, scale in sweep_points(SPREAD)]
    result = fit_point(points, "cell_rise")
    assert result.a3 == pytest.approx(a3, rel=1e-9)
    assert result.rms == pytest.approx(0.0, abs=1e-12)

    # the quadratic's own least squares on the same points, without the cubic column
    offsets = np.array([offset for offset, _ in sweep_points(SPREAD)])
    lengths = np.array([scale for _, scale in sweep_points(SPREAD)]) - 1.0
    design = np.column_stack([offsets ** 0, offsets, offsets ** 2, lengths, lengths ** 2, offsets * lengths])
    values = a3 * offsets ** 3
    quadratic = np.linalg.lstsq(design, values, rcond=None)[0]
    residual = values - design @ quadratic
    # the slope takes the odd part: a1 = a3 sum(v^4) / sum(v^2) = a3 s^2 (17/8) / (5/2) = 0.85 a3 s^2
    assert quadratic[1] == pytest.approx(0.85 * a3 * span ** 2, rel=1e-9)
    assert np.sqrt(np.mean(residual ** 2)) > 1e-6


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transition, load", [
    (0.3, 0.011), (1.5, 0.011), (0.3, 0.09), (1.5, 0.09), (2.5, 0.3), (0.1, 0.002), (0.5, 0.02),
])
def test_interpolation_is_bilinear_on_linear_axes(transition, load):
    expected = RegularGridInterpolator((TRANSITIONS, LOADS), CORNERS)([transition, load])[0]
    np.testing.assert_allclose(grid_fit(CORNERS).coefficients_at("cell_fall", transition, load),
                               expected, rtol=1e-12)


def test_interpolation_worked_value():
    # 1.5 ns is half way and 0.09 pF a quarter of the way along the last intervals
    # 0.09 + 0.25 (0.47 - 0.09) = 0.185, 0.345 + 0.25 (0.8 - 0.345) = 0.45875
    value = grid_fit(CORNERS).coefficients_at("cell_rise", 1.5, 0.09)[0]
    assert value == pytest.approx((0.185 + 0.45875) / 2, rel=1e-12)
    assert value == pytest.approx(0.321875, rel=1e-12)


def test_shift_across_sign_change_of_d0():
    # relative slopes of +4/V and -4/V would average to zero
    table = np.zeros((3, 3, 7))
    table[0, :, 0] = 0.05
    table[1:, :, 0] = -0.05
    table[..., 1] = 0.2
    fit = grid_fit(table)

    assert fit.shift("cell_rise", 0.3, 0.02, 0.025, 1.0) == pytest.approx(0.005, rel=1e-12)
    assert fit.value("cell_rise", 0.3, 0.02, 0.025, 1.0) == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("transition, load", [
    (0.1 * (1 - 1e-9), 0.02), (2.5 * (1 + 1e-9), 0.02), (0.5, 0.002 * (1 - 1e-9)), (0.5, 0.3 * (1 + 1e-9)),
])
def test_point_outside_axes_raises(transition, load):
    with pytest.raises(ValueError, match="lies outside the axis"):
        grid_fit(CORNERS).coefficients_at("cell_rise", transition, load)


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
        check_sweep(edit(sweep_rows(KNOWN)), SPREAD, SHAPE)


# ----------------------------------------------------------------------------
# Coefficient files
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


def test_coefficient_file_round_trip(tmp_path):
    fit = fit_arc(sweep_rows(KNOWN), SPREAD, SHAPE)
    path = write_coefficients(tmp_path / "coefficients.csv", ARC, CORNER, "run-1", fit)
    text = path.read_text()
    assert "# cell: sg13g2_nand2_1" in text and "# model: d = d0 + a1 v + a2 v^2 + a3 v^3" in text

    back = read_coefficients(path)
    assert back.transitions == TRANSITIONS and back.loads == LOADS
    for name in TABLES:
        np.testing.assert_allclose(back.coefficients[name], fit.coefficients[name], rtol=1e-9, atol=1e-15)
        np.testing.assert_allclose(back.rms[name], fit.rms[name], rtol=1e-9, atol=1e-15)


def test_lut_file_carries_the_cubic_model(tmp_path):
    rows = fitted_rows(fit_arc(sweep_rows(KNOWN), SPREAD, SHAPE), SPREAD)
    path = write_lut(tmp_path / "lut.csv", ARC, CORNER, "run-1", rows, SPREAD)
    assert "# model: d = d0 + a1 v + a2 v^2 + a3 v^3 + b1 l + b2 l^2 + c v l" in path.read_text()

    back = read_lut(path)
    assert len(back) == 135
    for written, read in zip(rows, back):
        assert read == pytest.approx(written, rel=1e-7, abs=1e-12)


def test_missing_coefficient_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_coefficients(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rms_ns", "rms_ps"), "rms_ps"),
    (with_first_d0("inf"), "bad.csv: row 2 holds a value that is not finite"),
    (with_first_d0("nan"), "bad.csv: row 2 holds a value that is not finite"),
    (with_first_d0("fast"), "bad.csv: unreadable row 2"),
])
def test_bad_coefficient_file_raises(tmp_path, edit, message):
    good = write_coefficients(tmp_path / "good.csv", ARC, CORNER, "run-1", grid_fit(CORNERS))
    bad = tmp_path / "bad.csv"
    bad.write_text(edit(good.read_text()))

    with pytest.raises(ValueError, match=re.escape(message)):
        read_coefficients(bad)


# ----------------------------------------------------------------------------
# The arc whose curvature changes sign
# ----------------------------------------------------------------------------

def test_a221oi_c1_cubic_follows_its_own_sweep(kit, runner, kit_spread):
    # cell_fall bends the other way below -38 mV at the slowest ramp into 1 fF, where the
    # quadratic missed the held-out bound by 6.09 ps against 5.70 ps from these two decks and
    # the cubic leaves 3.84 ps, with a slope at zero of 1,012 ps/V
    tt = corner("tt")
    arc = next(arc for arc in arcs_of("sg13g2_a221oi_1", "Y", "!(A1*A2+B1*B2+C1)",
                                      ("A1", "A2", "B1", "B2", "C1"))
               if arc.pin == "C1" and arc.side_label == "A1&!A2&B1&!B2")
    offsets, lengths = heldout_shifts(kit_spread)
    points = sweep_points(kit_spread)
    sweep = arc_deck(kit, tt, arc, 2.5074, 0.001, 0.3, [v for v, _ in points], [l for _, l in points])
    held = arc_deck(kit, tt, arc, 2.5074, 0.001, 0.3, [0.0, offsets[0]], [1.0, lengths[1]])
    raw = runner.run([sweep, held])
    fit = fit_point([{"offset_mv": row["offset_v"] * 1e3, "length_scale": row["length_scale"],
                      "cell_fall_ns": row["cell_fall"]} for row in arc_values(sweep, raw[0], tt.vdd)],
                    "cell_fall")
    nominal, shifted = (row["cell_fall"] for row in arc_values(held, raw[1], tt.vdd))
    shift = float(fit.terms[1:] @ model_terms(offsets[0], lengths[1] - 1.0)[1:])

    assert abs(nominal + shift - shifted) * 1e3 <= allowed_ps(shifted)
