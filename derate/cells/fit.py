# ============================================================================
# fit.py : piecewise sensitivity model and slope files
# ============================================================================

import csv
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .nldm import TABLES, interval
from .sensitivity import COLUMNS, MODEL, SLOPES, sweep_points, table_reader

SLOPE_TERMS         = ("d0", "a1", "b1")
LENGTH_POINTS       = 3
OFFSET_TOLERANCE_MV = 1e-6
LENGTH_TOLERANCE    = 1e-9
COEFFICIENT_COLUMNS = ("transition_ns", "load_pf", "table", "d0_ns", "a1_ns_per_v", "b1_ns")


class SweepTableError(ValueError):
    pass


def point_text(transition, load, offset_mv=None, length_scale=None):
    def number(value, unit=""):
        text = f"{value:g}" if isinstance(value, numbers.Real) else repr(value)
        return f"{text} {unit}".rstrip()

    text = f"transition {number(transition, 'ns')}, load {number(load, 'pF')}"
    if offset_mv is not None:
        text += f", offset {number(offset_mv, 'mV')}, length scale {number(length_scale)}"
    return text


# ----------------------------------------------------------------------------
# Sweep checks
# ----------------------------------------------------------------------------

def check_spread(spread):
    span = spread.get("threshold_span_v")
    if not isinstance(span, numbers.Real) or not math.isfinite(span) or span <= 0:
        raise SweepTableError(f"spread threshold span {span!r} V must be a positive number")
    axis = spread.get("length_axis")
    if (not isinstance(axis, (list, tuple)) or len(axis) != LENGTH_POINTS
            or not all(isinstance(scale, numbers.Real) and math.isfinite(scale) for scale in axis)
            or len({round(scale, 9) for scale in axis}) != LENGTH_POINTS):
        raise SweepTableError(f"spread length axis {axis!r} must hold {LENGTH_POINTS} distinct scales")


def check_row(number, row):
    keys = set(row) if isinstance(row, dict) else set()
    if keys != set(COLUMNS):
        missing = [key for key in COLUMNS if key not in keys]
        extra = sorted(keys - set(COLUMNS), key=str)
        raise SweepTableError(f"row {number} is garbled: lacks {missing or 'nothing'}, "
                              f"has extra keys {extra or 'none'}")

    where = point_text(row["transition_ns"], row["load_pf"], row["offset_mv"], row["length_scale"])
    for key in COLUMNS:
        value = row[key]
        if not isinstance(value, numbers.Real):
            raise SweepTableError(f"row {number} ({where}): {key} {value!r} is not a number")
        if not math.isfinite(value):
            raise SweepTableError(f"row {number} ({where}): {key} is not finite")
    if row["transition_ns"] <= 0:
        raise SweepTableError(f"row {number} ({where}): transition must be positive")


def match_point(offset_mv, length_scale, points):
    for index, (offset, scale) in enumerate(points):
        if abs(offset_mv - offset) <= OFFSET_TOLERANCE_MV and abs(length_scale - scale) <= LENGTH_TOLERANCE:
            return index
    return None


def check_sweep(rows, spread, shape):
    """Return the rows grouped by (transition, load), each group in sweep point order."""
    check_spread(spread)
    if not rows:
        raise SweepTableError("sensitivity sweep has no rows")
    points = [(offset * 1e3, scale) for offset, scale in sweep_points(spread)]

    # rows against the spread
    found = {}
    for number, row in enumerate(rows):
        check_row(number, row)
        where = point_text(row["transition_ns"], row["load_pf"], row["offset_mv"], row["length_scale"])
        index = match_point(row["offset_mv"], row["length_scale"], points)
        if index is None:
            offsets = ", ".join(f"{offset:g}" for offset in sorted({offset for offset, _ in points}))
            raise SweepTableError(f"row {number} ({where}) is no sweep point of the spread "
                                  f"(offsets {offsets} mV, length scales {spread['length_axis']})")
        group = found.setdefault((row["transition_ns"], row["load_pf"]), {})
        if index in group:
            raise SweepTableError(f"{where} is repeated in rows {group[index][0]} and {number}")
        group[index] = (number, row)

    # grid shape
    transitions = sorted({transition for transition, _ in found})
    loads = sorted({load for _, load in found})
    if (len(transitions), len(loads)) != tuple(shape):
        raise SweepTableError(
            f"sweep forms a {len(transitions)} x {len(loads)} grid, expected {shape[0]} x {shape[1]} "
            f"(transitions {', '.join(f'{value:g}' for value in transitions)} ns, "
            f"loads {', '.join(f'{value:g}' for value in loads)} pF)")

    # every point present
    grouped = {}
    for transition in transitions:
        for load in loads:
            group = found.get((transition, load), {})
            for index, (offset, scale) in enumerate(points):
                if index not in group:
                    raise SweepTableError(f"sweep misses {point_text(transition, load, offset, scale)}")
            grouped[(transition, load)] = [group[index][1] for index in range(len(points))]
    return grouped


# ----------------------------------------------------------------------------
# Piecewise model
# ----------------------------------------------------------------------------

def parabola_slope(x, y, at):
    """Slope at `at` of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    return (y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def polynomial_slope(x, y, at):
    """Slope at `at` of the polynomial through all the points, from the Lagrange basis."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    slope = 0.0
    for k in range(len(x)):
        others = np.delete(x, k)
        scale = np.prod(x[k] - others)
        slope += y[k] * sum(np.prod(np.delete(at - others, j)) for j in range(len(others))) / scale
    return float(slope)


def parabola_value(x, y, at):
    """Value at `at` of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    return (y0 * (at - x1) * (at - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (at - x0) * (at - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (at - x0) * (at - x1) / ((x2 - x0) * (x2 - x1)))


class PointModel:
    """Delay or transition against (v, l) at one sensitivity point, through its swept values.

    In v a PCHIP through the offsets at each swept length, in l the parabola through the
    three lengths. The slope at v = 0 is that of the quartic through the five offsets at
    l = 0, because PCHIP sets its node slope to zero wherever the data turn, and the slope
    at l = 0 is the parabola's.
    """

    def __init__(self, offsets, lengths, values):
        self.offsets = np.asarray(offsets, dtype=float)
        self.lengths = np.asarray(lengths, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.values.shape != (len(self.offsets), LENGTH_POINTS):
            raise SweepTableError(f"point values have shape {self.values.shape}, expected "
                                  f"({len(self.offsets)}, {LENGTH_POINTS})")
        self.zero = _node(self.offsets, 0.0, "offset 0 V")
        self.unit = _node(self.lengths, 0.0, "length scale 1")
        if not 0 < self.zero < len(self.offsets) - 1:
            raise SweepTableError("offset 0 V must lie between swept offsets")
        self.columns = [PchipInterpolator(self.offsets, self.values[:, k], extrapolate=False)
                        for k in range(LENGTH_POINTS)]

    def value(self, offset_v, length):
        offset_v = _inside(self.offsets, offset_v, "threshold offset (V)")
        length = _inside(self.lengths, length, "length scale minus 1")
        column = [float(pchip(offset_v)) for pchip in self.columns]
        return parabola_value(self.lengths, column, length)

    def shift(self, offset_v, length):
        return self.value(offset_v, length) - float(self.values[self.zero, self.unit])

    def threshold_slope(self):
        return polynomial_slope(self.offsets, self.values[:, self.unit], 0.0)

    def length_slope(self):
        return parabola_slope(self.lengths, self.values[self.zero], 0.0)

    def pchip_slope(self):
        return float(self.columns[self.unit].derivative()(0.0))


def _node(axis, value, label):
    found = np.flatnonzero(np.abs(axis - value) < 1e-12)
    if len(found) != 1:
        raise SweepTableError(f"{label} is no swept point of the axis {list(axis)}")
    return int(found[0])


def _inside(axis, value, label):
    # Rounding can put an end point a hair outside, where PCHIP without extrapolation gives NaN.
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise ValueError(f"{label} {value:.12g} lies outside the swept {axis[0]:.6g} to {axis[-1]:.6g}")
    return min(max(value, axis[0]), axis[-1])


@dataclass(frozen=True, eq=False)
class SensitivityFit:
    """Swept values per table, shaped (transition, load, offset, length), with their models.

    Between sensitivity points the model values and slopes are read bilinearly on linear
    transition and load axes, because on log axes the geometric midpoint of two corners takes
    their arithmetic mean, far from the linear value on the wide load axis.
    """
    transitions: tuple
    loads: tuple
    offsets: tuple
    lengths: tuple
    nodes: dict
    models: dict = field(default_factory=dict, init=False, repr=False)

    def __post_init__(self):
        for label, axis in (("transition", self.transitions), ("load", self.loads)):
            if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
                raise SweepTableError(f"{label} axis {list(axis)} must hold at least 2 rising values")
        for label, axis in (("offset", self.offsets), ("length", self.lengths)):
            if any(high <= low for low, high in zip(axis, axis[1:])):
                raise SweepTableError(f"{label} axis {list(axis)} must rise")
        shape = (len(self.transitions), len(self.loads), len(self.offsets), len(self.lengths))
        for name in TABLES:
            if np.shape(self.nodes[name]) != shape:
                raise SweepTableError(f"{name} values have shape {np.shape(self.nodes[name])}, expected {shape}")
            for i in range(shape[0]):
                for j in range(shape[1]):
                    self.models[(name, i, j)] = PointModel(self.offsets, self.lengths, self.nodes[name][i, j])

    def _blend(self, name, transition, load, of):
        if name not in TABLES:
            raise ValueError(f"unknown table {name!r}, expected one of {TABLES}")
        i, u = interval(self.transitions, transition, "transition (ns)")
        j, w = interval(self.loads, load, "load (pF)")
        corners = (((i, j), (1 - u) * (1 - w)), ((i + 1, j), u * (1 - w)),
                   ((i, j + 1), (1 - u) * w), ((i + 1, j + 1), u * w))
        return sum(weight * of(self.models[(name, *index)]) for index, weight in corners if weight)

    def value(self, name, transition, load, offset_v, length_scale):
        return float(self._blend(name, transition, load, lambda model: model.value(offset_v, length_scale - 1.0)))

    def shift(self, name, transition, load, offset_v, length_scale):
        return float(self._blend(name, transition, load, lambda model: model.shift(offset_v, length_scale - 1.0)))

    def slope(self, name, transition, load, field_name):
        """ns/V of the threshold field or ns per unit length scale of the length field, at v = 0, l = 0."""
        take = {"threshold": PointModel.threshold_slope, "length": PointModel.length_slope}.get(field_name)
        if take is None:
            raise ValueError(f"unknown field {field_name!r}, expected threshold or length")
        return float(self._blend(name, transition, load, take))

    def pchip_slope(self, name, transition, load):
        return float(self._blend(name, transition, load, PointModel.pchip_slope))

    def slopes(self, name, i, j):
        """d0, a1 and b1 at one sensitivity point."""
        model = self.models[(name, i, j)]
        return (float(model.values[model.zero, model.unit]), model.threshold_slope(), model.length_slope())


def fit_arc(rows, spread, shape):
    grouped = check_sweep(rows, spread, shape)
    transitions = tuple(sorted({transition for transition, _ in grouped}))
    loads = tuple(sorted({load for _, load in grouped}))
    points = sweep_points(spread)
    offsets = sorted({offset for offset, _ in points})
    lengths = sorted({scale for _, scale in points})

    nodes = {}
    for name in TABLES:
        nodes[name] = np.zeros((len(transitions), len(loads), len(offsets), len(lengths)))
        for i, transition in enumerate(transitions):
            for j, load in enumerate(loads):
                for (offset, scale), row in zip(points, grouped[(transition, load)]):
                    nodes[name][i, j, offsets.index(offset), lengths.index(scale)] = row[f"{name}_ns"]
    return SensitivityFit(transitions, loads, tuple(offsets), tuple(scale - 1.0 for scale in lengths), nodes)


def fitted_rows(fit, spread):
    if "reference_length_um" not in spread:
        raise SweepTableError("spread lacks reference_length_um, the length that scale 1 stands for")
    reference = spread["reference_length_um"]

    rows = []
    for transition in fit.transitions:
        for load in fit.loads:
            for offset, scale in sweep_points(spread):
                length = reference * scale
                rows.append({
                    "transition_ns": float(transition), "load_pf": float(load),
                    "offset_mv": offset * 1e3, "length_scale": float(scale),
                    "length_um": length, "extrapolated": int(length < reference - 1e-9),
                    **{f"{name}_ns": fit.value(name, transition, load, offset, scale) for name in TABLES}})
    return rows


# ----------------------------------------------------------------------------
# Slope files
# ----------------------------------------------------------------------------

def write_slopes(path, arc, corner, run_id, fit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# sensitivity slopes, generated by snowdrift-derate (derate.cells.fit)\n")
        stream.write(f"# cell: {arc.cell}\n")
        stream.write(f"# arc: {arc.pin} -> {arc.output}, side state {arc.side_label}, {arc.sense}\n")
        stream.write(f"# corner: {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C)\n")
        stream.write(f"# run: {run_id}\n")
        stream.write(f"# model: {MODEL}, v threshold offset V, l length scale minus 1; "
                     f"its swept values are the LUT's rows\n")
        stream.write(f"# slopes: {SLOPES}\n")
        stream.write("# units: transition ns, load pF, d0 ns, a1 ns/V, b1 ns per unit length scale\n")
        stream.write("# interpolation: bilinear on linear transition and load axes, no extrapolation\n")
        writer = csv.writer(stream)
        writer.writerow(COEFFICIENT_COLUMNS)
        for name in TABLES:
            for i, transition in enumerate(fit.transitions):
                for j, load in enumerate(fit.loads):
                    writer.writerow([f"{transition:.10g}", f"{load:.10g}", name,
                                     *(f"{value:.10g}" for value in fit.slopes(name, i, j))])
    return path


@dataclass(frozen=True, eq=False)
class SlopeTable:
    """d0, a1 and b1 per table, shaped (transition, load, term) with terms in SLOPE_TERMS order."""
    transitions: tuple
    loads: tuple
    values: dict


def read_slopes(path):
    reader = table_reader(path, COEFFICIENT_COLUMNS, "slope file")

    # rows
    entries = {}
    for number, row in enumerate(reader, start=2):
        if None in row:
            raise ValueError(f"slope file {path}: row {number} has more fields than columns")
        name = row.pop("table")
        if name not in TABLES:
            raise ValueError(f"slope file {path}: row {number} names unknown table {name!r}")
        try:
            values = [float(row[key]) for key in COEFFICIENT_COLUMNS if key != "table"]
        except (TypeError, ValueError):
            raise ValueError(f"slope file {path}: unreadable row {number}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"slope file {path}: row {number} holds a value that is not finite")
        key = (values[0], values[1], name)
        if key in entries:
            raise ValueError(f"slope file {path}: row {number} repeats "
                             f"{name} at {point_text(values[0], values[1])}")
        entries[key] = values[2:]
    if not entries:
        raise ValueError(f"slope file {path} has no rows")

    # grid
    transitions = tuple(sorted({transition for transition, _, _ in entries}))
    loads = tuple(sorted({load for _, load, _ in entries}))
    if len(transitions) < 2 or len(loads) < 2:
        raise ValueError(f"slope file {path} holds a {len(transitions)} x {len(loads)} grid, "
                         f"too small to interpolate")
    slopes = {}
    for name in TABLES:
        slopes[name] = np.zeros((len(transitions), len(loads), len(SLOPE_TERMS)))
        for i, transition in enumerate(transitions):
            for j, load in enumerate(loads):
                values = entries.get((transition, load, name))
                if values is None:
                    raise ValueError(f"slope file {path} lacks {name} at {point_text(transition, load)}")
                slopes[name][i, j] = values
    return SlopeTable(transitions, loads, slopes)
