# ============================================================================
# fit.py : cubic sensitivity fit and coefficient files
# ============================================================================

import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import lstsq

from .nldm import TABLES, lookup
from .sensitivity import COLUMNS, MODEL, sweep_points, table_reader

TERMS = ("d0", "a1", "a2", "a3", "b1", "b2", "c")
LENGTH_POINTS = 3
OFFSET_TOLERANCE_MV = 1e-6
LENGTH_TOLERANCE = 1e-9
COEFFICIENT_COLUMNS = ("transition_ns", "load_pf", "table", "d0_ns", "a1_ns_per_v", "a2_ns_per_v2",
                       "a3_ns_per_v3", "b1_ns", "b2_ns", "c_ns_per_v", "rms_ns")


class SweepTableError(ValueError):
    pass


def model_terms(offset_v, length):
    return np.array([1.0, offset_v, offset_v ** 2, offset_v ** 3, length, length ** 2, offset_v * length])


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
# Least-squares fit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PointFit:
    d0: float
    a1: float
    a2: float
    a3: float
    b1: float
    b2: float
    c: float
    rms: float

    @property
    def terms(self):
        return np.array([getattr(self, term) for term in TERMS])


def fit_point(points, name):
    offsets = np.array([point["offset_mv"] for point in points], dtype=float) * 1e-3
    lengths = np.array([point["length_scale"] for point in points], dtype=float) - 1.0
    values = np.array([point[f"{name}_ns"] for point in points], dtype=float)
    design = np.array([model_terms(offset, length) for offset, length in zip(offsets, lengths)])

    solution, _, rank, _ = lstsq(design, values)
    if rank < len(TERMS):
        raise SweepTableError(f"{name}: {len(points)} sweep points leave the cubic fit singular")
    residual = values - design @ solution
    return PointFit(*(float(value) for value in solution), rms=float(np.sqrt(np.mean(residual ** 2))))


@dataclass(frozen=True, eq=False)
class SensitivityFit:
    """Coefficients per table, shaped (transition, load, term) with terms in TERMS order."""
    transitions: tuple
    loads: tuple
    coefficients: dict
    rms: dict

    def __post_init__(self):
        for label, axis in (("transition", self.transitions), ("load", self.loads)):
            if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
                raise SweepTableError(f"{label} axis {list(axis)} must hold at least 2 rising values")
        for name in TABLES:
            if np.shape(self.coefficients[name]) != (len(self.transitions), len(self.loads), len(TERMS)):
                raise SweepTableError(f"{name} coefficients have shape {np.shape(self.coefficients[name])}")

    def coefficients_at(self, name, transition, load):
        # Linear axes, because on log axes the geometric midpoint of two corners
        # takes their arithmetic mean, far from the linear value on the wide load axis.
        if name not in TABLES:
            raise ValueError(f"unknown table {name!r}, expected one of {TABLES}")
        return lookup(self.transitions, self.loads, self.coefficients[name], transition, load)

    def shift(self, name, transition, load, offset_v, length_scale):
        terms = model_terms(offset_v, length_scale - 1.0)
        return float(self.coefficients_at(name, transition, load)[1:] @ terms[1:])

    def value(self, name, transition, load, offset_v, length_scale):
        terms = model_terms(offset_v, length_scale - 1.0)
        return float(self.coefficients_at(name, transition, load) @ terms)


def fit_arc(rows, spread, shape):
    grouped = check_sweep(rows, spread, shape)
    transitions = tuple(sorted({transition for transition, _ in grouped}))
    loads = tuple(sorted({load for _, load in grouped}))

    return _grid_fit(transitions, loads,
                     lambda transition, load, name: fit_point(grouped[(transition, load)], name))


def _grid_fit(transitions, loads, entry):
    """SensitivityFit from entry(transition, load, table), which gives a PointFit."""
    coefficients, rms = {}, {}
    for name in TABLES:
        coefficients[name] = np.zeros((len(transitions), len(loads), len(TERMS)))
        rms[name] = np.zeros((len(transitions), len(loads)))
        for i, transition in enumerate(transitions):
            for j, load in enumerate(loads):
                result = entry(transition, load, name)
                coefficients[name][i, j] = result.terms
                rms[name][i, j] = result.rms
    return SensitivityFit(transitions, loads, coefficients, rms)


def fitted_rows(fit, spread):
    if "reference_length_um" not in spread:
        raise SweepTableError("spread lacks reference_length_um, the length that scale 1 stands for")
    reference = spread["reference_length_um"]

    rows = []
    for i, transition in enumerate(fit.transitions):
        for j, load in enumerate(fit.loads):
            for offset, scale in sweep_points(spread):
                terms = model_terms(offset, scale - 1.0)
                length = reference * scale
                rows.append({
                    "transition_ns": float(transition), "load_pf": float(load),
                    "offset_mv": offset * 1e3, "length_scale": float(scale),
                    "length_um": length, "extrapolated": int(length < reference - 1e-9),
                    **{f"{name}_ns": float(fit.coefficients[name][i, j] @ terms) for name in TABLES}})
    return rows


# ----------------------------------------------------------------------------
# Coefficient files
# ----------------------------------------------------------------------------

def write_coefficients(path, arc, corner, run_id, fit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# sensitivity coefficients, generated by snowdrift-derate (derate.cells.fit)\n")
        stream.write(f"# cell: {arc.cell}\n")
        stream.write(f"# arc: {arc.pin} -> {arc.output}, side state {arc.side_label}, {arc.sense}\n")
        stream.write(f"# corner: {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C)\n")
        stream.write(f"# run: {run_id}\n")
        stream.write(f"# model: {MODEL}, v threshold offset V, l length scale minus 1\n")
        stream.write("# units: transition ns, load pF, d0 ns, a1 ns/V, a2 ns/V^2, a3 ns/V^3, b1 ns, "
                     "b2 ns, c ns/V, rms ns\n")
        stream.write("# rms: residual of each least-squares fit over its 15 sweep points\n")
        stream.write("# interpolation: bilinear on linear transition and load axes, no extrapolation\n")
        writer = csv.writer(stream)
        writer.writerow(COEFFICIENT_COLUMNS)
        for name in TABLES:
            for i, transition in enumerate(fit.transitions):
                for j, load in enumerate(fit.loads):
                    entry = [*fit.coefficients[name][i, j], fit.rms[name][i, j]]
                    writer.writerow([f"{transition:.10g}", f"{load:.10g}", name,
                                     *(f"{value:.10g}" for value in entry)])
    return path


def read_coefficients(path):
    reader = table_reader(path, COEFFICIENT_COLUMNS, "coefficient file")

    # rows
    entries = {}
    for number, row in enumerate(reader, start=2):
        if None in row:
            raise ValueError(f"coefficient file {path}: row {number} has more fields than columns")
        name = row.pop("table")
        if name not in TABLES:
            raise ValueError(f"coefficient file {path}: row {number} names unknown table {name!r}")
        try:
            values = [float(row[key]) for key in COEFFICIENT_COLUMNS if key != "table"]
        except (TypeError, ValueError):
            raise ValueError(f"coefficient file {path}: unreadable row {number}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"coefficient file {path}: row {number} holds a value that is not finite")
        key = (values[0], values[1], name)
        if key in entries:
            raise ValueError(f"coefficient file {path}: row {number} repeats "
                             f"{name} at {point_text(values[0], values[1])}")
        entries[key] = values[2:]
    if not entries:
        raise ValueError(f"coefficient file {path} has no rows")

    # grid
    transitions = tuple(sorted({transition for transition, _, _ in entries}))
    loads = tuple(sorted({load for _, load, _ in entries}))
    if len(transitions) < 2 or len(loads) < 2:
        raise ValueError(f"coefficient file {path} holds a {len(transitions)} x {len(loads)} grid, "
                         f"too small to interpolate")
    def entry(transition, load, name):
        values = entries.get((transition, load, name))
        if values is None:
            raise ValueError(f"coefficient file {path} lacks {name} at {point_text(transition, load)}")
        return PointFit(*values)

    return _grid_fit(transitions, loads, entry)
