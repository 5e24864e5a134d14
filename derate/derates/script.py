# ============================================================================
# script.py : set_timing_derate script for a placed netlist
# ============================================================================

import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells.lvf import LvfError, liberty_table
from ..cells.nldm import lookup
from .aocv import kind_line, read_aocv, table_kind
from .aocvcheck import read_tables
from .netlist import enumerate_paths, read_netlist, read_placement, timing_graph
from .tables import FIELDS, check_matrix, mean_correlation
from ..field.models import correlation
from ..sta import EDGE_OF_MARK, design_lines, run_sta

PATH_LIMIT      = 2000
RATIO_DIGITS    = 6
DERATE_DIGITS   = 10
CORRELATION_TOL = 1e-12


class ScriptError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tables and chains
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    """A cell's reference chain as its table file names it."""
    cell: str
    pin: str
    output: str
    side_label: str
    sense: str
    load_pf: float
    slews: dict
    stage: dict          # whole single-stage sigma of cell_rise and cell_fall: (transitions, loads, values)


CHAIN_NOTE = re.compile(r"^# (\S+): chain through (\S+) -> (\S+), side state (\S+), (\w+),")
POINT_NOTE = re.compile(r"^# (\S+): stage load (\S+) pF \(wire \S+ pF\), steady transitions (\S+) ns rising "
                        r"and (\S+) ns falling$")
STAGE_START = re.compile(r"^# \S+: stage sigma\b")
STAGE_NOTE = re.compile(r"^# (\S+): stage sigma of (cell_rise|cell_fall) \(ns\) at transitions (\S+) ns and loads "
                        r"(\S+) pF: (\S+)$")


def _stage_table(match, path):
    try:
        transitions = [float(value) for value in match.group(3).split(",")]
        loads = [float(value) for value in match.group(4).split(",")]
        values = np.array([[float(value) for value in row.split(",")] for row in match.group(5).split(";")])
    except ValueError:
        raise ScriptError(f"{path}: stage sigma of {match.group(1)} {match.group(2)} cannot be read") from None
    if values.shape != (len(transitions), len(loads)) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ScriptError(f"{path}: stage sigma of {match.group(1)} {match.group(2)} is not a "
                          f"{len(transitions)} x {len(loads)} table of sigmas")
    return transitions, loads, values


def read_chains(path):
    """Each cell's chain arc and operating point from the notes of an AOCV table file."""
    arcs, points, stages = {}, {}, {}
    for line in Path(path).read_text().splitlines():
        if match := CHAIN_NOTE.match(line):
            arcs[match.group(1)] = match.groups()[1:]
        elif match := POINT_NOTE.match(line):
            points[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
        elif match := STAGE_NOTE.match(line):
            table = _stage_table(match, path)
            known = stages.setdefault(match.group(1), {}).setdefault(match.group(2), table)
            if known[:2] != table[:2] or not np.array_equal(known[2], table[2]):
                raise ScriptError(f"{path}: two different stage sigmas of {match.group(1)} {match.group(2)}")
        elif STAGE_START.match(line):
            raise ScriptError(f"{path}: stage sigma note cannot be read: {line[:80]}")
    chains = {}
    for cell, (pin, output, side, sense) in arcs.items():
        if cell not in points:
            raise ScriptError(f"{path}: {cell} names its chain arc but not its operating point")
        if set(stages.get(cell, {})) != {"cell_rise", "cell_fall"}:
            raise ScriptError(f"{path}: {cell} names its chain arc but not the stage sigma of both edges")
        load, rise, fall = points[cell]
        chains[cell] = Chain(cell, pin, output, side, sense, load, {"rise": rise, "fall": fall}, stages[cell])
    return chains


def table_set(path):
    """Late and early tables of each cell, in the writer's own reading of the text."""
    tables = read_aocv(path)
    for cell, kinds in tables.items():
        if set(kinds) != {"early", "late"}:
            raise ScriptError(f"{path}: {cell} has {sorted(kinds)} tables, both early and late needed")
    return tables


def table_depth(depths, depth):
    """The deepest table depth not deeper than the path, since magnitude never grows with depth."""
    return max(value for value in depths if value <= depth) if depth >= depths[0] else depths[0]


# ----------------------------------------------------------------------------
# Depth and distance of each instance
# ----------------------------------------------------------------------------

def path_correlation(field, positions):
    """(1/N^2) sum_i sum_j rho(|x_i - x_j|) over a path's own cell positions."""
    x = np.array([point[0] for point in positions])
    y = np.array([point[1] for point in positions])
    matrix = correlation(field.model, field.params, np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :]))
    check_matrix(matrix, f"{field.name} field over a path of {len(positions)} cells")
    return float(matrix.mean())


def path_distance(card, positions, distances):
    """The largest table distance whose even chain is at least as correlated as the path, for every field."""
    stages = len(positions)
    chosen = []
    for name in FIELDS:
        field = card.fields[name]
        own = path_correlation(field, positions)
        fitting = [distance for distance in distances
                   if mean_correlation(field, stages, distance) >= own - CORRELATION_TOL]
        chosen.append(max(fitting) if fitting else distances[0])
    return min(chosen)


@dataclass
class Place:
    instance: str
    cell: str
    depth: int
    distance: float
    paths: int
    enumerated: int
    forced: bool


def instance_places(netlist, placement, card, distances, limit=PATH_LIMIT):
    """Smallest depth and smallest path distance of each instance over the paths through it."""
    graph = timing_graph(netlist)
    paths, _ = enumerate_paths(graph, limit)
    smallest, counted = {}, Counter()
    for path in paths:
        distance = path_distance(card, [placement[name] for name in path], distances)
        for name in path:
            counted[name] += 1
            smallest[name] = min(smallest.get(name, math.inf), distance)
    places = {}
    for name in graph.order:
        # An instance with paths left out takes D = 0, because a dropped short local path
        # through it can need the largest derate.
        forced = counted[name] < graph.paths[name]
        places[name] = Place(name, netlist.instances[name].cell, graph.depth[name],
                             distances[0] if forced else smallest[name], graph.paths[name], counted[name], forced)
    return places, graph


# ----------------------------------------------------------------------------
# Operating point of each instance
# ----------------------------------------------------------------------------

def _timing_pin(instance, chain, netlist):
    """The chain's pin where it is driven, otherwise the first driven input."""
    inputs = [pin for pin, item in sorted(instance.pins.items()) if item.direction == "input"
              and item.net is not None and not item.net.startswith("1'b")]
    if not inputs:
        raise ScriptError(f"{netlist.path}: instance {instance.name} has no driven input")
    return chain.pin if chain.pin in inputs else inputs[0]


def sta_points(netlist, liberty, sdc, chains, sta="sta"):
    """Input transition and load of each instance's arc and output edge, from OpenSTA report_dcalc."""
    pins = {}
    lines = design_lines(liberty, netlist.path, netlist.top, sdc)
    for name, instance in sorted(netlist.instances.items()):
        chain = chains[instance.cell]
        pin = _timing_pin(instance, chain, netlist)
        pins[name] = pin
        lines += [f'puts "@@instance {name}"',
                  f"report_dcalc -from [get_pins {{{name}/{pin}}}] -to [get_pins {{{name}/{chain.output}}}] "
                  f"-max -digits 6"]
    text = run_sta(lines, f"report_dcalc on {netlist.path}", ScriptError, sta)
    return parse_dcalc(text, pins)


def parse_dcalc(text, pins):
    """{instance: {output edge: (input transition ns, load pF)}} from report_dcalc listings."""
    points, current, edge = {}, None, None
    for line in text.splitlines():
        if line.startswith("@@instance "):
            current = line.split(maxsplit=1)[1]
            points[current] = {}
        elif current and (match := re.match(r"^\S+ ([\^v]) -> \S+ ([\^v])$", line)):
            edge = EDGE_OF_MARK[match.group(2)]
        elif current and edge and (match := re.match(r"^-+ input_net_transition = (\S+)$", line)):
            slew = float(match.group(1))
        elif current and edge and (match := re.match(r"^\|\s+total_output_net_capacitance = (\S+)$", line)):
            points[current].setdefault(edge, (slew, float(match.group(1))))
    missing = sorted(name for name in pins if set(points.get(name, {})) != {"rise", "fall"})
    if missing:
        raise ScriptError(f"report_dcalc gave no rise and fall point for {', '.join(missing)}")
    return points


def _value(index_1, index_2, table, transition, load, label):
    # A transition below the table is read at its first row, which is the larger relative
    # sigma, so the ratio errs high. A point beyond the table is refused.
    if transition > index_1[-1] or not index_2[0] <= load <= index_2[-1]:
        raise ScriptError(f"{label}: point {transition:g} ns, {load:g} pF lies beyond the table")
    return float(lookup(index_1, index_2, table, max(transition, index_1[0]), load))


def _delay_tables(liberty_text, chain, edge):
    """Index, delay and LVF sigma of the chain's arc for one output edge, from the library."""
    for when in (chain.side_label, None):
        try:
            index_1, index_2, delays = liberty_table(liberty_text, chain.cell, chain.pin, when, f"cell_{edge}")
            sigmas = liberty_table(liberty_text, chain.cell, chain.pin, when, f"ocv_sigma_cell_{edge}")
            return index_1, index_2, delays, sigmas
        except LvfError:
            continue
    raise ScriptError(f"the library has no LVF group of {chain.cell} {chain.pin} ({chain.side_label})")


def _delay(index_1, index_2, delays, transition, load, label):
    delay = _value(index_1, index_2, delays, transition, load, label)
    if delay <= 0:
        raise ScriptError(f"{label}: delay {delay:g} ns at {transition:g} ns, {load:g} pF is not positive")
    return delay


def relative_sigma(liberty_text, chain, edge, transition, load):
    """The whole single-stage sigma over delay of the chain's arc at one point, for one output edge.

    The sigma comes from the stage sigma of the table file, the delay from the library."""
    index_1, index_2, delays, _ = _delay_tables(liberty_text, chain, edge)
    label = f"{chain.cell} {chain.pin} cell_{edge}"
    stage_1, stage_2, stage = chain.stage[f"cell_{edge}"]
    if list(stage_1) != list(index_1) or list(stage_2) != list(index_2):
        raise ScriptError(f"{label}: the stage sigma's axes differ from the library's")
    return (_value(stage_1, stage_2, stage, transition, load, label)
            / _delay(index_1, index_2, delays, transition, load, label))


def lvf_relative(liberty_text, chain, edge, transition, load):
    """The library's LVF sigma over delay of the chain's arc at one point, for one output edge."""
    index_1, index_2, delays, (sigma_1, sigma_2, sigmas) = _delay_tables(liberty_text, chain, edge)
    label = f"{chain.cell} {chain.pin} ocv_sigma_cell_{edge}"
    # a sigma table may carry points of its own, so it is read on its own index
    return (_value(sigma_1, sigma_2, sigmas, transition, load, label)
            / _delay(index_1, index_2, delays, transition, load, label))


def chain_input(chain, edge):
    """Transition at a chain stage's input for an output edge."""
    if chain.sense == "negative_unate":
        return chain.slews["fall" if edge == "rise" else "rise"]
    return chain.slews[edge]


def slew_ratio(liberty_text, chain, point):
    """Largest over both edges of the instance's relative sigma over the chain's, floored at 1."""
    ratios = [relative_sigma(liberty_text, chain, edge, *point[edge])
              / relative_sigma(liberty_text, chain, edge, chain_input(chain, edge), chain.load_pf)
              for edge in ("rise", "fall")]
    return max(1.0, *ratios)


def lvf_factors(relatives, depth, multiple, label):
    """What an instance's own LVF gives a path of its depth in POCV mode, late and early, from its
    relative LVF sigma on each edge.

    The smaller relative sigma of the edges is taken, which gives the larger derate."""
    share = multiple * min(relatives.values()) / math.sqrt(depth)
    if share >= 1.0:
        raise ScriptError(f"{label}: k sigma_r,rel / sqrt({depth}) is {share:.6g}, so LVF leaves no early delay")
    return 1.0 + share, 1.0 - share


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

@dataclass
class Entry:
    place: Place
    depth: int
    ratio: float
    table_late: float        # the kind's own table
    table_early: float
    late: float
    early: float
    full_late: float = None  # POCV only: the full table and the instance's LVF factors
    full_early: float = None
    lvf_late: float = None
    lvf_early: float = None


def _table_entry(tables, place):
    late_table, early_table = tables[place.cell]["late"], tables[place.cell]["early"]
    depth = table_depth(late_table.depths, place.depth)
    row, column = list(late_table.distances_um).index(place.distance), list(late_table.depths).index(depth)
    return depth, late_table.values[row][column], early_table.values[row][column]


def entries_of(places, tables, liberty_text, chains, points, pocv=None, multiple=None):
    """The full script's entries, or with pocv (the POCV tables) and k the POCV script's.

    A POCV entry is the full margin scaled by the ratio and divided by the factor of the
    instance's own LVF at its point, so that LVF with it gives the full margin there; it is
    floored at the POCV table, as the ratio is at 1."""
    entries = []
    for name in sorted(places):
        place = places[name]
        if place.cell not in tables or place.cell not in chains or (pocv is not None and place.cell not in pocv):
            raise ScriptError(f"instance {name}: cell {place.cell} has no AOCV table")
        depth, table_late, table_early = _table_entry(tables, place)
        ratio = round(slew_ratio(liberty_text, chains[place.cell], points[name]), RATIO_DIGITS)
        late, early = 1.0 + ratio * (table_late - 1.0), max(0.0, 1.0 - ratio * (1.0 - table_early))
        if pocv is None:
            entries.append(Entry(place, depth, ratio, table_late, table_early, late, early))
            continue
        _, pocv_late, pocv_early = _table_entry(pocv, place)
        chain = chains[place.cell]
        relatives = {edge: lvf_relative(liberty_text, chain, edge, *points[name][edge]) for edge in ("rise", "fall")}
        lvf_late, lvf_early = lvf_factors(relatives, place.depth, multiple, f"instance {name}")
        entries.append(Entry(place, depth, ratio, pocv_late, pocv_early, max(pocv_late, late / lvf_late),
                             min(pocv_early, early / lvf_early), table_late, table_early, lvf_late, lvf_early))
    return entries


def write_script(path, entries, header):
    lines = [f"# {line}" for line in header] + [""]
    for entry in entries:
        place = entry.place
        pocv = (f", full late {entry.full_late:.{DERATE_DIGITS}f} early {entry.full_early:.{DERATE_DIGITS}f}, "
                f"lvf late {entry.lvf_late:.{DERATE_DIGITS}f} early {entry.lvf_early:.{DERATE_DIGITS}f}"
                if entry.full_late is not None else "")
        lines += [f"# {place.instance} {place.cell}: depth {entry.depth}, distance {place.distance:g} um, "
                  f"ratio {entry.ratio:.{RATIO_DIGITS}f}, table late {entry.table_late:.{DERATE_DIGITS}f} "
                  f"early {entry.table_early:.{DERATE_DIGITS}f}{pocv}",
                  f"set_timing_derate -early -cell_delay {entry.early:.{DERATE_DIGITS}f} [get_cells {{{place.instance}}}]",
                  f"set_timing_derate -late -cell_delay {entry.late:.{DERATE_DIGITS}f} [get_cells {{{place.instance}}}]"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def compare_with_tables(entries, path, full=False):
    """Every table value that the script used against the text read again by the independent reader.

    With full, the full table values of POCV entries."""
    text = {(table.cell, table.derate_type): table for table in read_tables(path)}
    for entry in entries:
        cell = entry.place.cell
        used_values = ((("late", entry.full_late), ("early", entry.full_early)) if full
                       else (("late", entry.table_late), ("early", entry.table_early)))
        for kind, used in used_values:
            table = text.get((cell, kind))
            if table is None:
                raise ScriptError(f"{path}: no {kind} table of {cell} on reading the text again")
            written = table.values[list(table.distances).index(entry.place.distance)][list(table.depths).index(entry.depth)]
            if used != written:
                raise ScriptError(f"{entry.place.instance}: {kind} {used!r} differs from the table text's {written!r}")
    return len(entries)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def progress(text):
    print(f"derate: {text}", file=sys.stderr, flush=True)


def derate_script(netlist_path, placement_path, liberty_path, aocv_path, card, sdc_path, out_path, header,
                  limit=PATH_LIMIT, pocv_path=None):
    """Netlist, placement, depths and distances, operating points, script and its comparison with the tables.

    aocv_path names the full tables; with pocv_path, the POCV tables, the script is the POCV one."""
    netlist = read_netlist(netlist_path, liberty_path)
    die = ((card.columns - 1) * card.pitch_um, (card.rows - 1) * card.pitch_um)
    placement = read_placement(placement_path, netlist, die)
    progress(f"netlist {netlist.top}: {len(netlist.instances)} instances placed on a {die[0]:g} x {die[1]:g} um die")

    tables, chains = table_set(aocv_path), read_chains(aocv_path)
    kind, multiple = table_kind(aocv_path)
    if kind != "full":
        raise ScriptError(f"{aocv_path}: table kind {kind}, the full tables are needed")
    pocv = None
    if pocv_path is not None:
        pocv_kind, pocv_multiple = table_kind(pocv_path)
        if pocv_kind != "pocv" or pocv_multiple != multiple:
            raise ScriptError(f"{pocv_path}: table kind {pocv_kind} with k = {pocv_multiple:g}, POCV tables "
                              f"with the full tables' k = {multiple:g} are needed")
        pocv = table_set(pocv_path)
    distances = sorted({table.distances_um for kinds in tables.values() for table in kinds.values()})
    if len(distances) != 1:
        raise ScriptError(f"{aocv_path}: the tables do not share one distance axis")
    diagonal = math.hypot(*die)
    if abs(distances[0][-1] - diagonal) > 1e-3:
        raise ScriptError(f"{aocv_path}: last distance {distances[0][-1]:g} um is not the card's grid diagonal "
                          f"{diagonal:.3f} um")
    places, graph = instance_places(netlist, placement, card, distances[0], limit)
    forced = sorted(name for name, place in places.items() if place.forced)
    progress(f"depths from one pass, {sum(place.enumerated for place in places.values())} instance paths "
             f"enumerated up to {limit} paths, {len(forced)} instances with more paths set to D = 0")

    points = sta_points(netlist, liberty_path, sdc_path, chains)
    progress(f"operating points of {len(points)} instances from OpenSTA report_dcalc")
    entries = entries_of(places, tables, Path(liberty_path).read_text(), chains, points, pocv, multiple)
    if pocv is None:
        compared = compare_with_tables(entries, aocv_path)
    else:
        compared = compare_with_tables(entries, pocv_path) + compare_with_tables(entries, aocv_path, full=True)
    path = write_script(out_path, entries, [kind_line("pocv" if pocv else "full", multiple), *header])
    progress(f"script of {len(entries)} instances written to {path}, {compared} table entries read back alike")
    return {"netlist": netlist, "graph": graph, "entries": entries, "forced": forced, "points": points,
            "script": path, "compared": compared}
