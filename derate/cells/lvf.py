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
from .randompart import BETWEEN_CELLS, CHECK_LIMIT_PCT, CHECK_LIMIT_PS, FOUR, METHODS, misses
from .sensitivity import table_reader, write_table

RANDOM_COLUMNS = ("transition_ns", "load_pf", "method", *(f"{name}_ns" for name in TABLES))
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


def own_sigma(cell, random):
    """The LVF sigma of one arc on its sigma_r grid's own points where they go past the NLDM points
    (key "axes" gives them), otherwise at every NLDM point."""
    grid = random.grid
    if random.card.random_used == "nugget" or (list(grid.transitions), list(grid.loads)) == (
            list(cell.transitions), list(cell.loads)):
        return arc_sigma(cell, random)
    return {**{name: np.array(grid.sigma[name]) for name in TABLES}, "axes": (list(grid.transitions),
                                                                            list(grid.loads))}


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


def cell_sigmas(cell, own, on_grid=None):
    """Sigma tables of every timing group of a cell; own maps each arc to its sigma tables, or to None
    for an arc whose sigma_r check still misses, and on_grid, where an arc's tables have points of
    their own, maps it to its tables at the NLDM points.

    The group without when holds, at each entry, the sigma of the side state whose value it holds,
    and has no sigma tables where that side state has none at any entry. Where the pin has one arc,
    it is that arc's tables with any points of their own.
    """
    result = {}
    for pin_name, pin in cell.pins.items():
        groups = {arc: own[arc] for arc in pin.arcs}
        if len(pin.arcs) == 1:
            result[pin_name] = {None: own[pin.arcs[0]]}
            continue
        nldm = {arc: (on_grid or {}).get(arc, own[arc]) if own[arc] is not None else None for arc in pin.arcs}
        default = {}
        for name in TABLES:
            values = np.array([pin.when_tables[arc][name] for arc in pin.arcs])
            chosen = np.argmax(values, axis=0)
            if any(nldm[pin.arcs[number]] is None for number in np.unique(chosen)):
                default[name] = None
                continue
            sigmas = np.array([nldm[arc][name] if nldm[arc] is not None else np.full(chosen.shape, np.nan)
                               for arc in pin.arcs])
            default[name] = np.take_along_axis(sigmas, chosen[None], axis=0)[0]
        default = None if any(table is None for table in default.values()) else default
        result[pin_name] = {None: default, **(groups if len(pin.arcs) > 1 else {})}
    return result


# ----------------------------------------------------------------------------
# sigma_r files
# ----------------------------------------------------------------------------

def _axis_text(values):
    return ",".join(f"{value:.10g}" for value in values)


def _worst_text(row):
    return (f"worst {abs(row['error_ps']) / row['allowed_ps']:.4f} of its bound, {row['table']} at "
            f"{row['transition_ns']:.10g} ns, {row['load_pf']:.10g} pF ({row['reduced_ns'] * 1e3:.6f} ps reduced, "
            f"{row['four_ns'] * 1e3:.6f} ps four parameters)")


def method_lines(grid):
    """The sigma_r file's account of its methods: the directions, their check and what the rows hold."""
    t, c = grid.middle
    lines = [f"reduced steps: at the middle point {t:.10g} ns, {c:.10g} pF the slope matrix of each kept "
             f"transistor over the four tables, in units of its kit sigmas, gives its two leading right singular "
             f"vectors; the second is kept where its singular value is at least max({CHECK_LIMIT_PCT:g} %, "
             f"{CHECK_LIMIT_PS:g} ps) of the smallest sigma_r of that point's four tables, here "
             f"{grid.bound_ns * 1e3:.6f} ps"]
    for entry in grid.directions:
        vectors = " ".join("(" + ", ".join(f"{weight:+.6f}" for weight in vector) + ")"
                           for vector in entry["vectors"])
        lines.append(f"directions {entry['device']}: singular values "
                     f"{', '.join(f'{value * 1e3:.6f}' for value in entry['singular_ns'])} ps; kept "
                     f"{len(entry['vectors'])}, in kit sigmas of delvto, factuo, w, l: {vectors}")
    missed = sum(1 for row in grid.rows if misses(row))
    lines.append(f"check: reduced steps against four parameters at the {len(grid.rows) // len(TABLES)} points of "
                 f"the first, middle and last index of each NLDM axis, within {CHECK_LIMIT_PCT:g} % or "
                 f"{CHECK_LIMIT_PS:g} ps: {missed} of {len(grid.rows)} entries missed, {_worst_text(grid.worst)}")
    if grid.own_points:
        lines.append("method: four parameters at every point, and sigma points of its own beyond the NLDM points, "
                     "because the reading between entries still missed with four parameters at every NLDM point")
    elif grid.fell_back_between:
        lines.append("method: four parameters at every point, because the reading between entries missed")
    elif grid.fell_back:
        lines.append("method: four parameters at every point, because the reduced steps missed a check point")
    else:
        lines.append("method: four parameters at the middle and check points, reduced steps elsewhere")
    for result in grid.rounds:
        worst = result["worst"]
        lines.append(f"between, round {result['round']} ({result['method']}): the bilinear reading of the written "
                     f"tables at the centres "
                     f"of the {BETWEEN_CELLS} cells of each table with the largest predicted error and of the last "
                     f"cell, against four parameters, within {CHECK_LIMIT_PCT:g} % or {CHECK_LIMIT_PS:g} ps: "
                     f"{result['missed']} of {result['rows']} missed, worst "
                     f"{abs(worst['error_ps']) / worst['allowed_ps']:.4f} of its bound, {worst['table']} at "
                     f"{worst['transition_ns']:.10g} ns, {worst['load_pf']:.10g} pF ({worst['reading_ns'] * 1e3:.6f} ps "
                     f"read, {worst['four_ns'] * 1e3:.6f} ps four parameters)")
    if grid.rounds:
        lines.append(("lvf: written, on the grid line's points" if grid.own_points else "lvf: written") if grid.lvf
                     else "lvf: left out of the library, because the reading between entries still misses with "
                     "four parameters at every point and at points of its own")
    return lines


def write_random(path, arc, corner, run_id, grid):
    comments = [
        "random sigma from per-transistor mismatch slopes, generated by snowdrift-derate (derate.cells.randompart)",
        f"cell: {arc.cell}",
        f"arc: {arc.pin} -> {arc.output}, side state {arc.side_label}, {arc.sense}",
        f"corner: {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C)",
        f"run: {run_id}",
        "sigma_r: root sum of squares of the change at every step of every kept transistor; four parameters "
        "step each of delvto, factuo, w and l by plus one kit sigma, reduced steps move one kit sigma along "
        "each kept direction",
        f"skipped transistors, silent at the middle point: {', '.join(grid.skipped) or 'none'}",
        *method_lines(grid),
        f"grid: transitions {_axis_text(grid.transitions)}; loads {_axis_text(grid.loads)}",
        "every row simulated at its own point; a timer reads bilinearly between the rows on linear axes",
        "units: transition ns, load pF, sigma ns",
    ]
    rows = [{"transition_ns": float(t), "load_pf": float(c), "method": grid.methods[(t, c)],
             **{f"{name}_ns": float(grid.sigma[name][i, j]) for name in TABLES}}
            for i, t in enumerate(grid.transitions) for j, c in enumerate(grid.loads)]
    return write_table(path, comments, RANDOM_COLUMNS, rows, digits=10)


def _axis_values(text, path, what):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise LvfError(f"random sigma file {path}: {what} {text!r} is garbled") from None
    if not all(math.isfinite(value) for value in values) or values != sorted(set(values)):
        raise LvfError(f"random sigma file {path}: {what} {text!r} is not an increasing list of numbers")
    return values


def read_grid(path):
    """The NLDM axes that a sigma_r file's rows must fill, from its grid line, and whether it fell back."""
    comments = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]
    grids = [line for line in comments if line.startswith("grid:")]
    if len(grids) != 1:
        raise LvfError(f"random sigma file {path} has {len(grids)} grid lines, not one")
    match = re.fullmatch(r"grid: transitions ([^;]+); loads (.+)", grids[0])
    if not match:
        raise LvfError(f"random sigma file {path}: grid line is garbled")
    methods = [line for line in comments if line.startswith("method:")]
    if len(methods) != 1:
        raise LvfError(f"random sigma file {path} has {len(methods)} method lines, not one")
    return (_axis_values(match.group(1), path, "transitions"), _axis_values(match.group(2), path, "loads"),
            methods[0].startswith("method: four parameters at every point"))


def read_random(path):
    """Rows of a sigma_r file by point, refused unless each point of its grid has one row with a known method."""
    reader = table_reader(path, RANDOM_COLUMNS, "random sigma file")
    numbers = [column for column in RANDOM_COLUMNS if column != "method"]
    entries = {}
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise LvfError(f"random sigma file {path}: row {number} is garbled")
        try:
            values = {key: float(row[key]) for key in numbers}
        except ValueError:
            raise LvfError(f"random sigma file {path}: unreadable row {number}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise LvfError(f"random sigma file {path}: row {number} is garbled")
        if row["method"] not in METHODS:
            raise LvfError(f"random sigma file {path}: row {number} gives the method {row['method']!r}, "
                           f"not one of {', '.join(METHODS)}")
        key = (values["transition_ns"], values["load_pf"])
        if key in entries:
            raise LvfError(f"random sigma file {path}: row {number} repeats {key[0]:g} ns, {key[1]:g} pF")
        entries[key] = {**values, "method": row["method"]}
    if not entries:
        raise LvfError(f"random sigma file {path} has no rows")
    transitions, loads, fell_back = read_grid(path)
    for transition in transitions:
        for load in loads:
            if (transition, load) not in entries:
                raise LvfError(f"random sigma file {path} lacks the row at {transition:g} ns, {load:g} pF")
    if len(entries) != len(transitions) * len(loads):
        raise LvfError(f"random sigma file {path}: rows lie off the grid that its grid line names")
    if fell_back and any(entry["method"] != FOUR for entry in entries.values()):
        raise LvfError(f"random sigma file {path}: the method line gives four parameters at every point, "
                       f"but not every row has them")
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
        sigma_1, sigma_2, sigmas = liberty_table(liberty_text, arc.cell, arc.pin, when, f"ocv_sigma_{name}")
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
            # a sigma table with points of its own holds every NLDM point among them
            if transition not in sigma_1 or load not in sigma_2:
                raise LvfError(f"{arc.cell} {arc.pin}: ocv_sigma_{name} lacks the NLDM point {transition:g} ns, "
                               f"{load:g} pF")
            written = float(sigmas[sigma_1.index(transition), sigma_2.index(load)])
            rows.append({"table": name, "place": place, "transition_ns": transition, "load_pf": load,
                         "delay_ns": float(delays[i, j]), "random_used": card.random_used,
                         "hand_ns": hand, "written_ns": written,
                         "error": abs(written - hand) / hand if hand > 0 else math.inf})
    worst = max(rows, key=lambda row: row["error"])
    failure = (f"LVF hand check failed: {worst['table']} at {worst['place']} is {worst['written_ns']:.6g} ns "
               f"written against {worst['hand_ns']:.6g} ns recomputed from the files" if worst["error"] > HAND_LIMIT else None)
    return {"rows": rows, "failure": failure}


# ----------------------------------------------------------------------------
# The reading against OpenSTA's
# ----------------------------------------------------------------------------

STA_LIMIT_PS = 0.001
STA_DIGITS   = 6
STA_EDGES    = {"^": "rise", "v": "fall"}


def sta_lines(liberty_path, cell, pin, output, inputs, transition_ns, load_pf):
    """An OpenSTA session that times the cell alone, every input a port, in POCV mode, and prints
    report_dcalc of one arc at the given input transition and load."""
    ports = [*inputs, output]
    netlist = (f"module top ({', '.join(name.lower() for name in ports)});\n"
               + "".join(f"  input {name.lower()};\n" for name in inputs) + f"  output {output.lower()};\n"
               + f"  {cell} u ({', '.join(f'.{name}({name.lower()})' for name in ports)});\nendmodule\n")
    return netlist, [
        f"read_liberty {{{Path(liberty_path).resolve()}}}", "read_verilog {netlist.v}", "link_design top",
        "sta::set_pocv_mode normal",
        f"set_input_transition {transition_ns:.10g} [get_ports {pin.lower()}]",
        f"set_load {load_pf:.10g} [get_ports {output.lower()}]",
        f"report_dcalc -from [get_pins u/{pin}] -to [get_pins u/{output}] -max -digits {STA_DIGITS}"]


def parse_sigmas(text):
    """Late delay and slew sigma by output edge, and the point, from a report_dcalc listing in POCV mode."""
    found, edge = {}, None
    for line in text.splitlines():
        if match := re.fullmatch(r"\S+ ([\^v]) -> \S+ ([\^v])", line.strip()):
            edge = STA_EDGES[match.group(2)]
            found[edge] = {}
        elif edge and (match := re.fullmatch(r"-+ input_net_transition = (\S+)", line.strip())):
            found[edge].setdefault("transition_ns", float(match.group(1)))
        elif edge and (match := re.fullmatch(r"\|\s+total_output_net_capacitance = (\S+)", line.strip())):
            found[edge].setdefault("load_pf", float(match.group(1)))
        elif edge and (match := re.fullmatch(r"(Delay|Slew) sigma\(late\) = (\S+)", line.strip())):
            name = f"cell_{edge}" if match.group(1) == "Delay" else f"{edge}_transition"
            found[edge][name] = float(match.group(2))
    for edge in ("rise", "fall"):
        wanted = {"transition_ns", "load_pf", f"cell_{edge}", f"{edge}_transition"}
        if edge not in found or not wanted <= set(found[edge]):
            raise LvfError(f"report_dcalc gave no late delay and slew sigma of the {edge} edge in POCV mode")
    return found


def sta_check(liberty_path, cell, pin, output, inputs, transition_ns, load_pf, folder, sta="sta"):
    """The project's bilinear reading of one single-arc pin's LVF tables at one point against the sigma
    that OpenSTA prints in POCV mode, within 0.001 ps."""
    from ..sta import run_sta
    text = Path(liberty_path).read_text()
    # OpenSTA runs in the folder, so the folder is named by its whole path
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, lines = sta_lines(liberty_path, cell, pin, output, inputs, transition_ns, load_pf)
    (folder / "netlist.v").write_text(netlist)
    printed = run_sta(lines, f"POCV reading of {cell} {pin}", LvfError, sta, folder)
    (folder / "report_dcalc.txt").write_text(printed)
    found = parse_sigmas(printed)
    rows = []
    for edge, values in found.items():
        if abs(values["transition_ns"] - transition_ns) > 1e-6 or abs(values["load_pf"] - load_pf) > 1e-6:
            raise LvfError(f"OpenSTA timed the {edge} edge at {values['transition_ns']:g} ns, "
                           f"{values['load_pf']:g} pF, not at {transition_ns:g} ns, {load_pf:g} pF")
        for name in (f"cell_{edge}", f"{edge}_transition"):
            index_1, index_2, sigmas = liberty_table(text, cell, pin, None, f"ocv_sigma_{name}")
            reading = _bilinear(lambda t, c: sigmas[index_1.index(t), index_2.index(c)], index_1, index_2,
                                transition_ns, load_pf)
            rows.append({"table": name, "reading_ns": reading, "sta_ns": values[name],
                         "difference_ps": (values[name] - reading) * 1e3})
    worst = max(rows, key=lambda row: abs(row["difference_ps"]))
    failure = (f"POCV reading check failed: OpenSTA's sigma of {worst['table']} differs from the project's "
               f"reading by {worst['difference_ps']:+.4f} ps" if abs(worst["difference_ps"]) > STA_LIMIT_PS else None)
    return {"cell": cell, "pin": pin, "transition_ns": transition_ns, "load_pf": load_pf, "rows": rows,
            "failure": failure}
