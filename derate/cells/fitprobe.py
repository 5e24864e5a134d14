# ============================================================================
# fitprobe.py : cubic and piecewise sensitivity models against direct runs
# ============================================================================

import math

import numpy as np
from scipy.linalg import lstsq

from .direct import direct_deck, direct_values
from .fit import LENGTH_POINTS, PointModel, SweepTableError, check_sweep, parabola_slope, polynomial_slope
from .heldout import SLOPE_STEP, allowed_ps, slope_error_pct
from .nldm import TABLES, arc_deck, arc_values, lookup
from .sensitivity import sweep_points, table_reader, write_table

CUBIC_TERMS    = ("d0", "a1", "a2", "a3", "b1", "b2", "c")
PROBE_FACTORS  = (-0.6, -0.25, 0.25, 0.6)
PROBE_LENGTHS  = (0.94, 1.02)
PLACES_PER_CELL = 3
PROBE_COLUMNS  = ("cell", "arc", "corner", "transition_ns", "load_pf", "table", "offset_mv", "length_scale",
                  "direct_ns", "cubic_ns", "piecewise_ns", "cubic_error_ps", "piecewise_error_ps", "allowed_ps")
SLOPE_ESTIMATES = ("parabola", "pchip", "quartic", "cubic")
SLOPE_COLUMNS  = ("cell", "arc", "corner", "transition_ns", "load_pf", "table", "direct_ns_per_v",
                  *(f"{estimate}_ns_per_v" for estimate in SLOPE_ESTIMATES))


class ProbeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cubic least squares
# ----------------------------------------------------------------------------

def cubic_terms(offset_v, length):
    return np.array([1.0, offset_v, offset_v ** 2, offset_v ** 3, length, length ** 2, offset_v * length])


def cubic_point(offsets_v, lengths, values):
    """d = d0 + a1 v + a2 v^2 + a3 v^3 + b1 l + b2 l^2 + c v l by least squares; the terms in CUBIC_TERMS order."""
    design = np.array([cubic_terms(offset, length) for offset, length in zip(offsets_v, lengths)])
    solution, _, rank, _ = lstsq(design, np.asarray(values, dtype=float))
    if rank < len(CUBIC_TERMS):
        raise SweepTableError(f"{len(values)} sweep points leave the cubic fit singular")
    return solution


class CubicFit:
    """The cubic of each sensitivity point, its terms read bilinearly between points."""

    def __init__(self, rows, spread, shape):
        grouped = check_sweep(rows, spread, shape)
        self.transitions = tuple(sorted({transition for transition, _ in grouped}))
        self.loads = tuple(sorted({load for _, load in grouped}))
        points = sweep_points(spread)
        offsets = [offset for offset, _ in points]
        lengths = [scale - 1.0 for _, scale in points]
        self.terms = {name: np.array([[cubic_point(offsets, lengths, [row[f"{name}_ns"] for row in grouped[(t, c)]])
                                       for c in self.loads] for t in self.transitions]) for name in TABLES}

    def shift(self, name, transition, load, offset_v, length_scale):
        terms = lookup(self.transitions, self.loads, self.terms[name], transition, load)
        return float(terms[1:] @ cubic_terms(offset_v, length_scale - 1.0)[1:])


# ----------------------------------------------------------------------------
# Probe places
# ----------------------------------------------------------------------------

def worst_places(rows, per_cell=PLACES_PER_CELL):
    """Each cell's places (arc, transition, load) of the worst held-out rows, by error over bound."""
    if not rows:
        raise ProbeError("no held-out rows to pick probe places from")
    ratios = {}
    for row in rows:
        ratio = row["error_ps"] / row["allowed_ps"]
        if not math.isfinite(ratio):
            raise ProbeError(f"held-out row of {row['arc']} {row['table']} is not finite")
        place = (row["arc"], row["transition_ns"], row["load_pf"])
        if ratio > ratios.get(place, (-1.0, None))[0]:
            ratios[place] = (ratio, row)
    cells = {}
    for place, (ratio, row) in ratios.items():
        cells.setdefault(row["arc"].split("/")[0], []).append((ratio, place, row))
    picked = []
    for cell in sorted(cells):
        ranked = sorted(cells[cell], key=lambda entry: (-entry[0], entry[1]))
        picked += [dict(row, ratio=ratio) for ratio, _, row in ranked[:per_cell]]
    return picked


def probe_shifts(spread):
    span = spread["threshold_span_v"]
    return [factor * span for factor in PROBE_FACTORS], list(PROBE_LENGTHS)


def probe_decks(kit, condition, arc, transition, load, load_max, spread):
    """The sweep at the place, a direct nominal, the direct probe points and the slope pair.

    Every deck takes the load rule's window, because the other corners have no NLDM of their own.
    """
    points = sweep_points(spread)
    offsets, lengths = probe_shifts(spread)
    step = SLOPE_STEP * spread["threshold_span_v"]
    direct = lambda offsets_v, scale: direct_deck(kit, condition, arc.cell, arc.pin, dict(arc.side), transition,
                                                  load, load_max, offsets_v, "device", scale)
    decks = {"sweep": arc_deck(kit, condition, arc, transition, load, load_max,
                               [offset for offset, _ in points], [scale for _, scale in points]),
             "nominal": direct([0.0], 1.0),
             "slope": direct([-step, step], 1.0)}
    decks.update({f"length {scale:g}": direct(offsets, scale) for scale in lengths})
    return decks


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def place_models(sweep_values, spread):
    """Cubic terms and piecewise model of each table from the 15 sweep values at one place."""
    points = sweep_points(spread)
    offsets = sorted({offset for offset, _ in points})
    lengths = sorted({scale for _, scale in points})
    if len(sweep_values) != len(points) or len(lengths) != LENGTH_POINTS:
        raise ProbeError(f"{len(sweep_values)} sweep values for {len(points)} sweep points")
    models = {}
    for name in TABLES:
        grid = np.full((len(offsets), len(lengths)), np.nan)
        for (offset, scale), values in zip(points, sweep_values):
            grid[offsets.index(offset), lengths.index(scale)] = values[name]
        if np.isnan(grid).any():
            raise ProbeError(f"{name}: sweep leaves a point of the grid empty")
        cubic = cubic_point([offset for offset, _ in points], [scale - 1.0 for _, scale in points],
                            [values[name] for values in sweep_values])
        models[name] = (cubic, PointModel(offsets, [scale - 1.0 for scale in lengths], grid))
    return models


def probe_rows(place, corner_name, decks, results, vdd, spread):
    """Probe rows and slope rows of one place at one corner."""
    arc = place["arc"]
    found = dict(zip(decks, results))
    sweep = arc_values(decks["sweep"], found["sweep"], vdd)
    models = place_models(sweep, spread)
    (nominal,) = direct_values(decks["nominal"], found["nominal"], vdd)
    label = {"cell": arc.cell, "arc": arc.key, "corner": corner_name,
             "transition_ns": place["transition_ns"], "load_pf": place["load_pf"]}

    rows = []
    for key in decks:
        if not key.startswith("length "):
            continue
        for values in direct_values(decks[key], found[key], vdd):
            offset, scale = values["offset_v"], values["length_scale"]
            for name in TABLES:
                cubic, piecewise = models[name]
                cubic_value = nominal[name] + float(cubic[1:] @ cubic_terms(offset, scale - 1.0)[1:])
                piecewise_value = nominal[name] + piecewise.shift(offset, scale - 1.0)
                direct = values[name]
                rows.append({**label, "table": name, "offset_mv": offset * 1e3, "length_scale": scale,
                             "direct_ns": direct, "cubic_ns": cubic_value, "piecewise_ns": piecewise_value,
                             "cubic_error_ps": (cubic_value - direct) * 1e3,
                             "piecewise_error_ps": (piecewise_value - direct) * 1e3,
                             "allowed_ps": allowed_ps(direct)})

    low, high = direct_values(decks["slope"], found["slope"], vdd)
    step = high["offset_v"] - low["offset_v"]
    slopes = []
    for name in TABLES:
        cubic, piecewise = models[name]
        slopes.append({**label, "table": name, "direct_ns_per_v": (high[name] - low[name]) / step,
                       **{f"{estimate}_ns_per_v": value for estimate, value in slope_estimates(cubic, piecewise).items()}})
    return rows, slopes


def slope_estimates(cubic, piecewise):
    """Candidate slopes at v = 0 from one place's sweep, in ns/V."""
    offsets, column = piecewise.offsets, piecewise.values[:, piecewise.unit]
    near = slice(piecewise.zero - 1, piecewise.zero + 2)
    return {"parabola": parabola_slope(offsets[near], column[near], 0.0), "pchip": piecewise.pchip_slope(),
            "quartic": polynomial_slope(offsets, column, 0.0), "cubic": float(cubic[1])}


def worst_of(rows, model):
    """The row of the largest error over bound of one model."""
    if not rows:
        raise ProbeError("no probe rows to judge")
    key = f"{model}_error_ps"
    for row in rows:
        if not all(math.isfinite(row[name]) for name in ("direct_ns", key, "allowed_ps")):
            raise ProbeError(f"probe row of {row['arc']} {row['table']} at {row['corner']} is not finite")
    return max(rows, key=lambda row: abs(row[key]) / row["allowed_ps"])


def worst_rows(rows):
    """The worst row of each model at every place, corner and table, each row once."""
    groups = {}
    for row in rows:
        groups.setdefault((row["arc"], row["transition_ns"], row["load_pf"], row["corner"], row["table"]), []).append(row)
    kept = []
    for group in groups.values():
        cubic, piecewise = worst_of(group, "cubic"), worst_of(group, "piecewise")
        kept += [cubic] if cubic is piecewise else [cubic, piecewise]
    return kept


def judge(rows, slopes):
    """Worst of each model at each place and corner, the misses of each, and the slope errors."""
    groups = {}
    for row in rows:
        groups.setdefault((row["arc"], row["transition_ns"], row["load_pf"], row["corner"]), []).append(row)
    judged = []
    for key, group in groups.items():
        cubic, piecewise = worst_of(group, "cubic"), worst_of(group, "piecewise")
        judged.append({"arc": key[0], "transition_ns": key[1], "load_pf": key[2], "corner": key[3],
                       "points": len(group), "cubic": cubic, "piecewise": piecewise})
    misses = {model: [row for row in rows if abs(row[f"{model}_error_ps"]) > row["allowed_ps"]]
              for model in ("cubic", "piecewise")}
    for row in slopes:
        for estimate in SLOPE_ESTIMATES:
            row[f"{estimate}_error_pct"] = slope_error_pct(row[f"{estimate}_ns_per_v"], row["direct_ns_per_v"])
    both = [row for row in misses["piecewise"] if abs(row["cubic_error_ps"]) > row["allowed_ps"]]
    return {"points": len(rows), "places_judged": judged, "misses": misses, "missed_by_both": both, "slopes": slopes}


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_rows(path, columns, rows, comments):
    return write_table(path, comments, columns, [{key: row[key] for key in columns} for row in rows], digits=8)


def read_rows(path, columns):
    """Rows of a probe file, refused where short, garbled or not finite."""
    try:
        reader = table_reader(path, columns, "probe file")
    except ValueError as error:
        raise ProbeError(str(error)) from None
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise ProbeError(f"probe file {path}: row {number} has {'more' if None in row else 'fewer'} "
                             f"fields than columns")
        parsed = {}
        for key, value in row.items():
            if key in ("cell", "arc", "corner", "table"):
                parsed[key] = value
                continue
            try:
                parsed[key] = float(value)
            except ValueError:
                raise ProbeError(f"probe file {path}: row {number} holds {key} {value!r}") from None
            if not math.isfinite(parsed[key]):
                raise ProbeError(f"probe file {path}: row {number} holds {key} that is not finite")
        rows.append(parsed)
    if not rows:
        raise ProbeError(f"probe file {path} has no rows")
    return rows
