# ============================================================================
# lvf.py : LVF sigma tables and their hand check
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import SLOPE_TERMS, read_slopes
from ..field.card import read_card
from .nldm import TABLES
from .randompart import CHECK_LIMIT_PCT, CHECK_LIMIT_PS, CHECK_ROUNDS
from .sensitivity import table_reader, write_table

RANDOM_COLUMNS = ("transition_ns", "load_pf", *(f"{name}_ns" for name in TABLES))
HAND_LIMIT     = 2e-5
A1             = SLOPE_TERMS.index("a1")


class LvfError(ValueError):
    pass


@dataclass(frozen=True)
class RandomPart:
    """sigma_r of one arc as the field card names it, in ns.

    The kit's mismatch, from the per-transistor slopes, by default. Where the card uses the
    nugget, the per-cell threshold sigma converted from it, times the arc's threshold slope.
    """
    card: object
    fit: object
    grid: object

    def at(self, name, transition, load):
        if self.card.random_used == "nugget":
            return abs(self.fit.slope(name, transition, load, "threshold")) * self.card.nugget_cell_sigma_v
        return self.grid.at(name, transition, load)


def _on_grid(cell, value_at):
    tables = {}
    for name in TABLES:
        values = np.zeros((len(cell.transitions), len(cell.loads)))
        for i, transition in enumerate(cell.transitions):
            for j, load in enumerate(cell.loads):
                values[i, j] = value_at(name, transition, load)
        tables[name] = values
    return tables


def arc_sigma(cell, random):
    """The LVF sigma of one arc at every NLDM point, sigma_r alone, in ns.

    LVF is variation that is independent from cell to cell, so the spatial field never enters it.
    """
    return _on_grid(cell, random.at)


def stage_sigma(cell, fit, random, card):
    """sqrt((a1 sigma_v)^2 + (b1 sigma_l)^2 + sigma_r^2) of one stage at every NLDM point, in ns.

    The whole single-stage sigma, spatial and random, which the derate script's operating-point
    ratio takes; it is never written as LVF.
    """
    sigma_v = card.fields["threshold"].sigma
    sigma_l = card.fields["length"].sigma

    def value_at(name, transition, load):
        return math.sqrt((fit.slope(name, transition, load, "threshold") * sigma_v) ** 2
                         + (fit.slope(name, transition, load, "length") * sigma_l) ** 2
                         + random.at(name, transition, load) ** 2)
    return _on_grid(cell, value_at)


def cell_sigmas(cell, own):
    """Sigma tables of every timing group of a cell; own maps each arc to its sigma tables, or to None
    for an arc whose sigma_r check still misses.

    The group without when holds, at each entry, the sigma of the side state whose value it holds,
    and has no sigma tables where that side state has none at any entry.
    """
    result = {}
    for pin_name, pin in cell.pins.items():
        groups = {arc: own[arc] for arc in pin.arcs}
        default = {}
        for name in TABLES:
            if len(pin.arcs) == 1:
                default[name] = own[pin.arcs[0]][name] if own[pin.arcs[0]] is not None else None
                continue
            values = np.array([pin.when_tables[arc][name] for arc in pin.arcs])
            chosen = np.argmax(values, axis=0)
            if any(own[pin.arcs[number]] is None for number in np.unique(chosen)):
                default[name] = None
                continue
            sigmas = np.array([own[arc][name] if own[arc] is not None else np.full(chosen.shape, np.nan)
                               for arc in pin.arcs])
            default[name] = np.take_along_axis(sigmas, chosen[None], axis=0)[0]
        default = None if any(table is None for table in default.values()) else default
        result[pin_name] = {None: default, **(groups if len(pin.arcs) > 1 else {})}
    return result


# ----------------------------------------------------------------------------
# sigma_r files
# ----------------------------------------------------------------------------

def _axis_text(values):
    return ",".join(f"{value:.10g}" for value in values) or "none"


def round_lines(grid):
    """The sigma_r file's account of its grid: the start, each round of the check and the verdict."""
    lines = [f"grid start: transitions {_axis_text(grid.start[0])}; loads {_axis_text(grid.start[1])}"]
    for entry in grid.rounds:
        worst = entry.get("worst")
        over = f"{abs(worst['error_ps']) / worst['allowed_ps']:.4f} of its bound" if worst else "none"
        lines.append(f"round {entry['round']}: {entry['entries']} entries checked, {entry['missed']} missed, worst "
                     f"{over}; added transitions {_axis_text(entry['added_transitions'])}; added loads "
                     f"{_axis_text(entry['added_loads'])}")
    lines.append("LVF: written, the last round holds" if grid.holds else
                 f"LVF: left out, round {grid.rounds[-1]['round']} still misses")
    return lines


def write_random(path, arc, corner, run_id, grid):
    comments = [
        "random sigma from per-transistor mismatch slopes, generated by snowdrift-derate (derate.cells.randompart)",
        f"cell: {arc.cell}",
        f"arc: {arc.pin} -> {arc.output}, side state {arc.side_label}, {arc.sense}",
        f"corner: {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C)",
        f"run: {run_id}",
        "sigma_r: root sum of squares over every transistor and parameter of the change at plus one kit sigma",
        f"skipped transistors, silent at the middle point: {', '.join(grid.skipped) or 'none'}",
        f"check: sigma_r simulated at every LVF entry (NLDM point) off the grid against the grid's bilinear "
        f"reading in each round, within {CHECK_LIMIT_PCT:g} % or {CHECK_LIMIT_PS:g} ps; an interval that holds a "
        f"miss gains its NLDM points, for at most {CHECK_ROUNDS} rounds",
        *round_lines(grid),
        "read bilinearly between the rows on linear axes",
        "units: transition ns, load pF, sigma ns",
    ]
    rows = [{"transition_ns": float(t), "load_pf": float(c),
             **{f"{name}_ns": float(grid.sigma[name][i, j]) for name in TABLES}}
            for i, t in enumerate(grid.transitions) for j, c in enumerate(grid.loads)]
    return write_table(path, comments, RANDOM_COLUMNS, rows, digits=10)


ROUND_LINE = re.compile(r"round (\d+): (\d+) entries checked, (\d+) missed, worst ([0-9.]+ of its bound|none); "
                        r"added transitions ([^;]+); added loads (.+)")


def _axis_values(text, path, what):
    if text == "none":
        return []
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise LvfError(f"random sigma file {path}: {what} {text!r} is garbled") from None
    if not all(math.isfinite(value) for value in values) or values != sorted(set(values)):
        raise LvfError(f"random sigma file {path}: {what} {text!r} is not an increasing list of numbers")
    return values


def read_rounds(path):
    """The grid start, the rounds and the LVF verdict of a sigma_r file, each checked against the others."""
    comments = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]
    starts = [line for line in comments if line.startswith("grid start:")]
    if len(starts) != 1:
        raise LvfError(f"random sigma file {path} has {len(starts)} grid start lines, not one")
    match = re.fullmatch(r"grid start: transitions ([^;]+); loads (.+)", starts[0])
    if not match:
        raise LvfError(f"random sigma file {path}: grid start line is garbled")
    start = (_axis_values(match.group(1), path, "start transitions"), _axis_values(match.group(2), path, "start loads"))
    rounds = []
    for line in (line for line in comments if line.startswith("round")):
        found = ROUND_LINE.fullmatch(line)
        if not found:
            raise LvfError(f"random sigma file {path}: round line {line!r} is garbled")
        worst = None if found.group(4) == "none" else float(found.group(4).split()[0])
        if (worst is None) != (found.group(2) == "0"):
            raise LvfError(f"random sigma file {path}: round line {line!r} gives a worst entry without entries "
                           f"or entries without one")
        rounds.append({"round": int(found.group(1)), "entries": int(found.group(2)), "missed": int(found.group(3)),
                       "worst": worst,
                       "added_transitions": _axis_values(found.group(5), path, "added transitions"),
                       "added_loads": _axis_values(found.group(6), path, "added loads")})
    if [entry["round"] for entry in rounds] != list(range(1, len(rounds) + 1)) or not rounds:
        raise LvfError(f"random sigma file {path}: rounds {[entry['round'] for entry in rounds]} are not 1 to "
                       f"at most {CHECK_ROUNDS}, each once")
    if len(rounds) > CHECK_ROUNDS:
        raise LvfError(f"random sigma file {path}: {len(rounds)} rounds, more than {CHECK_ROUNDS}")
    for entry in rounds[:-1]:
        if not entry["missed"] or not (entry["added_transitions"] or entry["added_loads"]):
            raise LvfError(f"random sigma file {path}: round {entry['round']} is followed by another but "
                           f"missed nowhere or added no point")
    if rounds[-1]["added_transitions"] or rounds[-1]["added_loads"]:
        raise LvfError(f"random sigma file {path}: the last round adds points that no round checked")
    axes = []
    for number, key in ((0, "added_transitions"), (1, "added_loads")):
        values = list(start[number])
        for entry in rounds:
            if set(entry[key]) & set(values):
                raise LvfError(f"random sigma file {path}: round {entry['round']} adds a point the grid had")
            values += entry[key]
        axes.append(sorted(values))
    verdicts = [line for line in comments if line.startswith("LVF:")]
    holds = not rounds[-1]["missed"]
    expected = "LVF: written, the last round holds" if holds else \
        f"LVF: left out, round {rounds[-1]['round']} still misses"
    if verdicts != [expected]:
        raise LvfError(f"random sigma file {path}: LVF line {verdicts} does not agree with the last round")
    return {"start": start, "rounds": rounds, "axes": tuple(axes), "holds": holds}


def read_random(path):
    """Rows of a sigma_r file by point, refused unless they fill the grid that its rounds name."""
    reader = table_reader(path, RANDOM_COLUMNS, "random sigma file")
    entries = {}
    for number, row in enumerate(reader, start=2):
        try:
            values = {key: float(value) for key, value in row.items()}
        except (TypeError, ValueError):
            raise LvfError(f"random sigma file {path}: unreadable row {number}") from None
        if None in row or not all(math.isfinite(value) for value in values.values()):
            raise LvfError(f"random sigma file {path}: row {number} is garbled")
        key = (values["transition_ns"], values["load_pf"])
        if key in entries:
            raise LvfError(f"random sigma file {path}: row {number} repeats {key[0]:g} ns, {key[1]:g} pF")
        entries[key] = values
    if not entries:
        raise LvfError(f"random sigma file {path} has no rows")
    transitions, loads = sorted({key[0] for key in entries}), sorted({key[1] for key in entries})
    for transition in transitions:
        for load in loads:
            if (transition, load) not in entries:
                raise LvfError(f"random sigma file {path} lacks the row at {transition:g} ns, {load:g} pF")
    rounds = read_rounds(path)
    if (transitions, loads) != (rounds["axes"][0], rounds["axes"][1]):
        raise LvfError(f"random sigma file {path}: its rows do not lie on the grid that its start and rounds name")
    return entries


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------

def _corners(axis, value):
    """The two axis points around value and the weight of the upper one, written out without lookup."""
    axis = sorted(axis)
    for low, high in zip(axis, axis[1:]):
        if low <= value <= high:
            return low, high, (value - low) / (high - low)
    raise LvfError(f"{value} lies outside the axis {axis[0]} to {axis[-1]}")


def _bilinear(value_at, transitions, loads, transition, load):
    t0, t1, u = _corners(transitions, transition)
    c0, c1, w = _corners(loads, load)
    return ((1 - u) * (1 - w) * value_at(t0, c0) + u * (1 - w) * value_at(t1, c0)
            + (1 - u) * w * value_at(t0, c1) + u * w * value_at(t1, c1))


def liberty_table(text, cell, pin, when, name):
    """index_1, index_2 and values of one table of one timing group of a written library."""
    body = text.split(f"cell ({cell})", 1)
    if len(body) < 2:
        raise LvfError(f"the library has no cell {cell}")
    for group in re.split(r"\btiming \(\) \{", body[1].split("\n  cell (", 1)[0])[1:]:
        if f'related_pin : "{pin}";' not in group:
            continue
        has_when = re.search(r'when : "([^"]*)";', group)
        if (has_when.group(1) if has_when else None) != when:
            continue
        match = re.search(rf"\b{name} \([^)]*\) \{{(.*?)\n\s*\}}", group, re.DOTALL)
        if not match:
            raise LvfError(f"{cell} {pin} ({when or 'no when'}) has no {name}")
        numbers = lambda key: [float(v) for v in re.search(rf'{key} \("([^"]*)"\)', match.group(1)).group(1).split(",")]
        rows = re.findall(r'"([^"]*)"', match.group(1).split("values", 1)[1])
        return numbers("index_1"), numbers("index_2"), np.array([[float(v) for v in row.split(",")] for row in rows])
    raise LvfError(f"{cell} {pin} ({when or 'no when'}) has no timing group")


def hand_check(liberty_text, arc, slope_path, random_path, card_path, when):
    """The LVF sigma at an ordinary point and at the smallest delay, recomputed from the sigma_r file."""
    fit = read_slopes(slope_path)
    random = read_random(random_path)
    card = read_card(card_path)
    transitions = sorted({key[0] for key in random})
    loads = sorted({key[1] for key in random})
    rows = []
    for name in ("cell_rise", "cell_fall"):
        index_1, index_2, delays = liberty_table(liberty_text, arc.cell, arc.pin, when, name)
        _, _, sigmas = liberty_table(liberty_text, arc.cell, arc.pin, when, f"ocv_sigma_{name}")
        smallest = np.unravel_index(np.argmin(delays), delays.shape)
        ordinary = (min(1, len(index_1) - 1), min(1, len(index_2) - 1))
        for place, (i, j) in (("ordinary", ordinary), ("smallest delay", smallest)):
            transition, load = index_1[i], index_2[j]
            if card.random_used == "nugget":
                a1 = _bilinear(lambda t, c: fit.values[name][fit.transitions.index(t), fit.loads.index(c)][A1],
                               fit.transitions, fit.loads, transition, load)
                hand = abs(a1) * card.nugget_cell_sigma_v
            else:
                hand = _bilinear(lambda t, c: random[(t, c)][f"{name}_ns"], transitions, loads, transition, load)
            written = float(sigmas[i, j])
            rows.append({"table": name, "place": place, "transition_ns": transition, "load_pf": load,
                         "delay_ns": float(delays[i, j]), "random_used": card.random_used,
                         "hand_ns": hand, "written_ns": written,
                         "error": abs(written - hand) / hand if hand > 0 else math.inf})
    worst = max(rows, key=lambda row: row["error"])
    failure = (f"LVF hand check failed: {worst['table']} at {worst['place']} is {worst['written_ns']:.6g} ns "
               f"written against {worst['hand_ns']:.6g} ns recomputed from the files" if worst["error"] > HAND_LIMIT else None)
    return {"rows": rows, "failure": failure}
