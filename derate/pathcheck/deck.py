# ============================================================================
# deck.py : path decks from OpenSTA's stages, and the handed-on arc decks
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells.arcs import arcs_of, cell_map, pin_capacitance
from ..cells.kit import CORNERS, KitError
from ..cells.lvf import LvfError, liberty_table
from ..cells.driver import driver_shape, pwl_text
from ..cells.nldm import EDGE_START_PS, OUTPUT_EDGE_PS, SETTLE_TOLERANCE, SLEW_HIGH, SLEW_LOW, lookup, step_rule
from ..cells.sweep import Deck, render
from .timing import REPORT_ROUNDING

SETTLE_PS       = 250.0
SWINGS          = 3.0


class PathDeckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

@dataclass
class Library:
    """A project Liberty as the path decks read it: cells, arcs, pin loads and its corner."""

    path: Path
    text: str
    corner: object

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise PathDeckError(f"{path}: cannot read the Liberty ({error.strerror})") from None
        return cls(path, text, library_corner(text, path))

    def cell(self, name):
        try:
            return cell_map(self.text, name)
        except KitError as error:
            raise PathDeckError(f"{self.path}: {error}") from None

    def load_max(self, name):
        return self.cell(name).load_range[1]

    def pin_capacitance(self, cell, pin, edge):
        try:
            return pin_capacitance(self.text, cell, pin, edge)
        except KitError as error:
            raise PathDeckError(f"{self.path}: {error}") from None


def library_corner(text, path):
    """The kit corner of a written library, from its name, held to its nominal voltage and temperature."""
    name = re.search(r"^library\s*\(\s*(\S+?)\s*\)", text, re.MULTILINE)
    if not name:
        raise PathDeckError(f"{path}: no library group")
    corner = CORNERS.get(name.group(1).rsplit("_", 1)[-1])
    if corner is None:
        raise PathDeckError(f"{path}: library {name.group(1)} names no corner of {', '.join(CORNERS)}")
    for key, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.MULTILINE)
        if not found or abs(float(found.group(1)) - expected) > 1e-9:
            raise PathDeckError(f"{path}: {key} is {found.group(1) if found else 'missing'}, "
                                f"not {expected:g} of corner {corner.name}")
    return corner


# ----------------------------------------------------------------------------
# Side states and loads
# ----------------------------------------------------------------------------

def sense_of(stage):
    return "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"


def state_delay(library, arc, stage):
    """The arc's own delay in the library at the stage's slew and load, read at the table's edge beyond it."""
    try:
        transitions, loads, table = liberty_table(library.text, arc.cell, arc.pin, arc.when,
                                                  f"cell_{stage.output_edge}")
    except LvfError as error:
        raise PathDeckError(f"{library.path}: {error}") from None
    transition = min(max(stage.input_slew_ns, transitions[0]), transitions[-1])
    load = min(max(stage.load_pf, loads[0]), loads[-1])
    return float(lookup(transitions, loads, table, transition, load))


def side_state(library, stage):
    """The side state of the arc that OpenSTA timed: the slowest one that gives the stage's senses."""
    mapping = library.cell(stage.cell)
    if stage.output_pin != mapping.output:
        raise PathDeckError(f"{stage.instance}: {stage.output_pin} is not the output of {stage.cell}")
    sense = sense_of(stage)
    candidates = [arc for arc in arcs_of(stage.cell, mapping.output, mapping.function, mapping.inputs)
                  if arc.pin == stage.input_pin and arc.sense == sense]
    if not candidates:
        raise PathDeckError(f"{stage.instance}: no side state of {stage.cell} {stage.input_pin} takes a "
                            f"{stage.input_edge} input to a {stage.output_edge} output")
    if len(candidates) == 1:
        return candidates[0]
    return slowest(candidates, lambda arc: state_delay(library, arc, stage))


def slowest(candidates, delay_of):
    """The candidate of largest delay, the later side label where two are equal."""
    return max(candidates, key=lambda arc: (delay_of(arc), arc.side_label))


def load_split(library, path):
    """The capacitor on each stage's output beside the next stage's input, in pF."""
    rests = []
    for stage, following in zip(path.stages, path.stages[1:]):
        pin = library.pin_capacitance(following.cell, following.input_pin, following.input_edge)
        # a net may read up to the report's rounding below the pin that it drives
        rest = stage.load_pf - pin
        if rest < -REPORT_ROUNDING * stage.load_pf:
            raise PathDeckError(f"net {stage.net} carries {stage.load_pf:.6g} pF, less than the "
                                f"{pin:.6g} pF of {following.instance}/{following.input_pin} that it drives")
        rests.append(max(rest, 0.0))
    rests.append(path.stages[-1].load_pf)
    return rests


# ----------------------------------------------------------------------------
# Path deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PathTiming:
    edge_ps: float
    stop_ps: float
    step_ps: float


def path_timing(library, path):
    # Each stage takes the step rule at the driver edge of its input slew, taken whole, and its
    # rough output edge, and the deck takes the smallest. The window holds twice OpenSTA's path
    # delay and three whole driver edges at the slowest output's slew, so every node has settled
    # before the end.
    shape = driver_shape()
    edge = shape.edge_ps(path.start_slew_ns)
    step = min(step_rule(shape.edge_ps(stage.input_slew_ns),
                         OUTPUT_EDGE_PS * stage.load_pf / library.load_max(stage.cell))
               for stage in path.stages)
    slowest = shape.edge_ps(max(stage.output_slew_ns for stage in path.stages))
    stop = EDGE_START_PS + edge + 2000.0 * path.delay_ns + SWINGS * slowest + SETTLE_PS
    return PathTiming(edge, stop, step)


def _edges(path):
    edges = [path.start_edge]
    for number, stage in enumerate(path.stages, start=1):
        if stage.input_edge != edges[-1]:
            raise PathDeckError(f"path to {path.endpoint}: stage {number} ({stage.instance}) takes a "
                                f"{stage.input_edge} input after a {edges[-1]} edge")
        edges.append(stage.output_edge)
    return edges


def _stage_line(kit, stage, arc, number):
    side = dict(arc.side)
    nodes = []
    for port in kit.subckt(stage.cell).ports:
        if port == stage.input_pin:
            nodes.append(f"n{number - 1}")
        elif port == stage.output_pin:
            nodes.append(f"n{number}")
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        elif port in side:
            nodes.append("vdd" if side[port] else "0")
        else:
            raise PathDeckError(f"{stage.instance}: port {port} of {stage.cell} has no level in side state "
                                f"{arc.side_label}")
    return f"xs{number} {' '.join(nodes)} {stage.cell}"


def _measures(edges, vdd, settle_at):
    half = f"{vdd / 2:.6g}"
    low, high = f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
    lines = []
    for number in range(1, len(edges)):
        before, after = edges[number - 1], edges[number]
        start, stop = (low, high) if after == "rise" else (high, low)
        lines += [f"meas tran delay_{number} trig v(n{number - 1}) val={half} {before}=1 "
                  f"targ v(n{number}) val={half} {after}=1",
                  f"meas tran slew_{number} trig v(n{number}) val={start} {after}=1 "
                  f"targ v(n{number}) val={stop} {after}=1",
                  f"meas tran settle_{number} find v(n{number}) at={settle_at:.6g}p"]
    lines.append(f"meas tran path_delay trig v(n0) val={half} {edges[0]}=1 "
                 f"targ v(n{len(edges) - 1}) val={half} {edges[-1]}=1")
    return "\n".join(lines)


def path_fields(count):
    fields = []
    for number in range(1, count + 1):
        fields += [f"delay_{number}", f"slew_{number}", f"settle_{number}"]
    return tuple(fields + ["path_delay"])


def path_deck(kit, library, path, top, label):
    corner = library.corner
    states = [side_state(library, stage) for stage in path.stages]
    rests = load_split(library, path)
    edges = _edges(path)
    timing = path_timing(library, path)
    vdd = corner.vdd

    stage_lines = []
    for number, (stage, arc, rest) in enumerate(zip(path.stages, states, rests), start=1):
        stage_lines += [f"* {stage.instance} {stage.cell} {stage.input_pin} to {stage.output_pin}, "
                        f"side {arc.side_label}, net {stage.net} {stage.load_pf:.6g} pF",
                        _stage_line(kit, stage, arc, number)]
        if rest > 0:
            stage_lines.append(f"cnet{number} n{number} 0 {rest:.6g}p")
    first, settled = (0.0, vdd) if path.start_edge == "rise" else (vdd, 0.0)
    points = [(0.0, first)] + driver_shape().edge(EDGE_START_PS, timing.edge_ps, first, settled)
    fields = path_fields(len(path.stages))
    prints = [f"print {' '.join(fields[index:index + 3])}" for index in range(0, len(fields) - 1, 3)]

    text = render(
        "path.sp", endpoint=path.endpoint, top=top, library=library.path.name, stages=len(path.stages),
        corner=corner.name, edge=path.start_edge, transition=f"{path.start_slew_ns:.6g}",
        corner_lib=kit.corner_library(), section=corner.section, cells=kit.cell_netlist, temp=corner.temp,
        vdd=vdd, pwl=pwl_text(points),
        stage_lines="\n".join(stage_lines), tstep=f"{timing.step_ps:.6g}", tstop=f"{timing.stop_ps:.6g}",
        measures=_measures(edges, vdd, timing.stop_ps - timing.step_ps),
        prints="\n".join(prints + ["print path_delay"]))
    name = f"path-{top}-{library.path.stem}-{path.endpoint}-{label}"
    return Deck(name, text, fields, 1,
                {"path": path, "states": states, "rests": rests, "edges": edges, "step_ps": timing.step_ps,
                 "stop_ps": timing.stop_ps})


def path_values(deck, rows, vdd):
    """Stage delays and transitions and the path delay of a path deck, in ns."""
    if len(rows) != 1:
        raise PathDeckError(f"deck {deck.name}: {len(rows)} rows for one path")
    row, edges = rows[0], deck.meta["edges"]
    bad = [name for name in deck.expect if not math.isfinite(row.get(name, math.nan))]
    if bad:
        raise PathDeckError(f"deck {deck.name}: {', '.join(bad)} missing or not finite")
    for number in range(1, len(edges)):
        target = vdd if edges[number] == "rise" else 0.0
        level = row[f"settle_{number}"]
        if abs(level - target) > SETTLE_TOLERANCE * vdd:
            raise PathDeckError(f"deck {deck.name}: node n{number} at {level:.4g} V, not settled to {target:.4g} V")
    delays = [row[f"delay_{number}"] * 1e9 for number in range(1, len(edges))]
    slews = [row[f"slew_{number}"] * 1e9 for number in range(1, len(edges))]
    if min(slews) <= 0:
        raise PathDeckError(f"deck {deck.name}: a stage transition is not positive")
    return {"stage_delays_ns": delays, "stage_slews_ns": slews, "path_ns": row["path_delay"] * 1e9}
