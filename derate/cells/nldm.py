# ============================================================================
# nldm.py : arc decks, NLDM grids and pin capacitance
# ============================================================================

from dataclasses import dataclass, field

import numpy as np

from .arcs import arcs_of, timing_sense
from .driver import driver_shape, pwl_text
from .sweep import Deck, compose_values, render

GRID_POINTS = 8
EDGE_START_PS = 50.0
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLE_TOLERANCE = 0.02
MIN_STEP_PS = 0.2
EDGE_CAP_LOW_PS = 2.0
EDGE_CAP_HIGH_PS = 10.0
OUTPUT_EDGE_PS = 1500.0
SETTLE_NO_LOAD_PS = 500.0
SETTLE_FULL_LOAD_PS = 16000.0
SETTLE_FLOOR_PS = SETTLE_NO_LOAD_PS
SETTLE_EDGES = 4.0
ARC_FIELDS = ("k", "dv", "ls", "delay_first", "delay_second", "slew_first", "slew_second",
              "settle_first", "settle_second")


class ArcError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def geometric_grid(low, high, points=GRID_POINTS):
    return [float(f"{value:.6g}") for value in np.geomspace(low, high, points)]


def middle_index(axis):
    logs = np.log(axis)
    centre = 0.5 * (logs[0] + logs[-1])
    return int(np.argmin(np.abs(logs - centre) - 1e-9 * np.arange(len(axis))))


def sensitivity_axis(axis):
    """Every other point of the refined NLDM axis, and its last."""
    points = list(axis[::2])
    if points[-1] != axis[-1]:
        points.append(axis[-1])
    return points


def kit_transitions(cell):
    """The cell's transition axis without the points added below the kit's index range."""
    return [value for value in cell.transitions if value not in cell.below_index]


def sensitivity_axes(cell):
    """Sensitivity transitions and loads of a characterised cell.

    Points added below the kit's index range join the sensitivity axis as they are, so
    every other point of the kit's own axis stays where it was.
    """
    return (sorted(sensitivity_axis(kit_transitions(cell)) + list(cell.below_index)),
            sensitivity_axis(cell.loads))


def middle_point(cell):
    """Middle sensitivity point of a cell, on the kit's own transition axis."""
    transitions, loads = sensitivity_axis(kit_transitions(cell)), sensitivity_axis(cell.loads)
    return transitions[middle_index(transitions)], loads[middle_index(loads)]


def interval(axis, value, label):
    """Lower index of the interval that holds value, the last one at the top end, and the share."""
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{label} {value:.12g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def lookup(transitions, loads, table, transition, load):
    """Bilinear lookup on linear axes, as a timer reads an NLDM table; deeper tables give vectors."""
    i, u = interval(transitions, transition, "transition (ns)")
    j, w = interval(loads, load, "load (pF)")
    table = np.asarray(table, dtype=float)
    return ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
            + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    edge_ps: float
    half_ps: float
    step_ps: float

    @property
    def stop_ps(self):
        return EDGE_START_PS + 2 * self.half_ps

    def points(self, vdd):
        """The rising driver edge and, half a period later, its mirror."""
        shape = driver_shape()
        return ([(0.0, 0.0)] + shape.edge(EDGE_START_PS, self.edge_ps, 0.0, vdd)
                + shape.edge(EDGE_START_PS + self.half_ps, self.edge_ps, vdd, 0.0))

    def pwl(self, vdd):
        return pwl_text(self.points(vdd))


def window(transition_ns, load_pf, load_max_pf, step_ps=None, settle_ps=None):
    # The largest step is a hundredth of the slower of the input's driver edge, taken whole,
    # and a rough output edge, held at least 0.2 ps. It is also held to a hundredth of the
    # output edge, kept between 2 ps and 10 ps, because a slow input into a light load would
    # otherwise set a 10 ps step for an output edge of about 60 ps and move its slew by 0.5 ps.
    # Without settle_ps the output settles in 0.5 ns plus 16 ns at the largest load, the
    # rule of the NLDM decks, which measure the transition that settle_ps comes from. 8 ns
    # left the series pull-up of sg13g2_a221oi_1 at 97.9 % of the supply at 0.3 pF.
    edge = driver_shape().edge_ps(transition_ns)
    share = load_pf / load_max_pf
    settle = SETTLE_NO_LOAD_PS + SETTLE_FULL_LOAD_PS * share if settle_ps is None else settle_ps
    if step_ps is None:
        step_ps = step_rule(edge, OUTPUT_EDGE_PS * share)
    return Window(edge, edge + settle, step_ps)


def arc_tables(cell, arc):
    """The NLDM tables of one arc of a characterised cell."""
    pin = cell.pins.get(arc.pin)
    if pin is None or arc not in pin.arcs:
        raise ArcError(f"{cell.name} has no characterised arc {arc.key}")
    return pin.when_tables[arc] if len(pin.arcs) > 1 else pin.tables


def own_settle_ps(cell, arc, transition_ns, load_pf):
    """Settling time of a deck at one point from the arc's own nominal NLDM, in ps.

    The larger delay of the two edges plus four times the larger output transition, both read
    bilinearly from the tables that the NLDM stage measured, and never below 0.5 ns, the load
    rule's time at no load.
    """
    tables = arc_tables(cell, arc)
    missing = [name for name in TABLES if name not in tables]
    if missing:
        raise ArcError(f"{arc.key}: no nominal {', '.join(missing)} to set a window from")
    try:
        delay = max(float(lookup(cell.transitions, cell.loads, tables[name], transition_ns, load_pf))
                    for name in ("cell_rise", "cell_fall"))
        edge = max(float(lookup(cell.transitions, cell.loads, tables[name], transition_ns, load_pf))
                   for name in ("rise_transition", "fall_transition"))
    except ValueError as error:
        raise ArcError(f"{arc.key}: no window at this point: {error}") from None
    if not (np.isfinite(delay) and np.isfinite(edge) and edge > 0):
        raise ArcError(f"{arc.key}: nominal delay {delay} ns and transition {edge} ns give no window at "
                       f"{transition_ns:g} ns, {load_pf:g} pF")
    return max(SETTLE_FLOOR_PS, (delay + SETTLE_EDGES * edge) * 1000.0)


@dataclass(frozen=True)
class Settling:
    """How the decks of one arc settle after NLDM: from the arc's own nominal transition, or by
    the load rule where the window comparison missed on that arc."""
    cell: object
    arc: object
    own: bool = True

    def ps(self, transition_ns, load_pf):
        return own_settle_ps(self.cell, self.arc, transition_ns, load_pf) if self.own else None


def step_rule(input_ps, output_ps):
    """Largest transient step for a whole input edge and a rough output edge, both in ps."""
    step = max(MIN_STEP_PS, max(input_ps, output_ps) / 100.0)
    cap = min(EDGE_CAP_HIGH_PS, max(EDGE_CAP_LOW_PS, output_ps / 100.0))
    return min(step, cap)


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------

def _port_nodes(subckt):
    # VSS is tied straight to ground, because a 0 V source there stopped long
    # transients with "timestep too small" on its branch at a corner of the former input ramp.
    return " ".join("0" if port.upper() == "VSS" else port.lower() for port in subckt.ports)


def _side_sources(arc, vdd):
    return "\n".join(f"vside_{name.lower()} {name.lower()} 0 {vdd * level:.6g}"
                     for name, level in arc.side)


def _instance_path(name, model):
    return f"@n.xdut.{name.lower()}.n{model.lower()}"


def _alters(subckt):
    lines = []
    for device in subckt.devices:
        path = _instance_path(device.name, device.model)
        variable = f"l_{device.name.lower()}"
        lines += [f"  alter {path}[delvto] = $&dv",
                  f"  let {variable} = {device.l_um:.6g}e-6 * ls",
                  f"  alter {path}[l] = $&{variable}"]
    return "\n".join(lines)


def _step_alters(subckt, steps):
    """Point k (from 1) makes step k's moves after undoing point k - 1's."""
    models = {device.name: device.model for device in subckt.devices}
    path = lambda name: _instance_path(name, models[name])
    lines = []
    for number, step in enumerate(steps, start=1):
        lines.append(f"  if k = {number}")
        if number > 1:
            before = steps[number - 2]
            lines += [f"    alter {path(before.device)}[{parameter}] = {nominal:.10g}"
                      for parameter, nominal, _ in before.moves]
        lines += [f"    alter {path(step.device)}[{parameter}] = {value:.10g}" for parameter, _, value in step.moves]
        lines.append("  end")
    return "\n".join(lines)


def _point_lines(offsets, scales):
    # ngspice cannot index a vector of one value, so a single point is set directly
    if len(offsets) != len(scales):
        raise ArcError("offsets and length scales differ in count")
    if len(offsets) == 1:
        return {"point_values": "", "npoint": 1,
                "pick": f"  let dv = {offsets[0]:.10g}\n  let ls = {scales[0]:.10g}"}
    return {"point_values": f"compose offsets values {compose_values(offsets)}\n"
                            f"compose scales values {compose_values(scales)}",
            "npoint": len(offsets), "pick": "  let dv = offsets[k]\n  let ls = scales[k]"}


def _shifted(offsets, scales):
    # A nominal deck runs the kit's netlist as it is, so its text, and its cache
    # entry, never depend on the shift code.
    return any(offset != 0.0 or scale != 1.0 for offset, scale in zip(offsets, scales))


def _edges(sense):
    if sense == "negative_unate":
        return "fall", "rise"
    return "rise", "fall"


def arc_deck(kit, corner, arc, transition_ns, load_pf, load_max_pf, offsets, scales, corner_lib=None,
             netlist=None, step_ps=None, steps=None, settling=None):
    """One arc deck; netlist, where given, stands in the deck for the include of the kit's cells,
    step_ps, where given, for the step rule, steps, where given, for the offsets and scales:
    the nominal point and then one point for each transistor parameter step, and settling,
    where given, for the load rule's settling time."""
    subckt = kit.subckt(arc.cell)
    if steps is not None:
        offsets, scales = [0.0] * (len(steps) + 1), [1.0] * (len(steps) + 1)
    timing = window(transition_ns, load_pf, load_max_pf, step_ps,
                    settling.ps(transition_ns, load_pf) if settling else None)
    first, second = _edges(arc.sense)
    vdd = corner.vdd

    def span(edge):
        if edge == "rise":
            return f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
        return f"{SLEW_HIGH * vdd:.6g}", f"{SLEW_LOW * vdd:.6g}"

    first_start, first_stop = span(first)
    second_start, second_stop = span(second)
    text = render(
        "arc.sp", cell=arc.cell, pin=arc.pin, side_label=arc.side_label, corner=corner.name,
        transition=f"{transition_ns:.6g}", load=f"{load_pf:.6g}",
        corner_lib=kit.corner_library(corner_lib), section=corner.section,
        netlist=netlist if netlist is not None else f".include '{kit.cell_netlist}'",
        temp=corner.temp, vdd=vdd, pin_node=arc.pin.lower(), pwl=timing.pwl(vdd),
        side_sources=_side_sources(arc, vdd), ports=_port_nodes(subckt),
        out_node=arc.output.lower(), **_point_lines(offsets, scales),
        alters=(_step_alters(subckt, steps) if steps else _alters(subckt) if _shifted(offsets, scales) else ""),
        tstep=f"{timing.step_ps:.6g}",
        tstop=f"{timing.stop_ps:.6g}", half=f"{vdd / 2:.6g}", first_edge=first,
        second_edge=second, first_start=first_start, first_stop=first_stop,
        second_start=second_start, second_stop=second_stop,
        first_end=f"{EDGE_START_PS + timing.half_ps:.6g}",
        second_end=f"{timing.stop_ps - timing.step_ps:.6g}")
    name = (f"{arc.cell}-{arc.pin}-{arc.side_label}-{corner.name}"
            f"-t{transition_ns:.6g}-c{load_pf:.6g}-{'m' if steps else 'n'}{len(offsets)}")
    return Deck(name, text, ARC_FIELDS, len(offsets),
                {"arc": arc, "transition": transition_ns, "load": load_pf,
                 "offsets": list(offsets), "scales": list(scales), "step_ps": timing.step_ps,
                 "settle_ps": timing.half_ps - timing.edge_ps, "steps": list(steps or [])})


def arc_values(deck, rows, vdd):
    arc = deck.meta["arc"]
    first, second = _edges(arc.sense)
    values = []
    for row, offset, scale in zip(rows, deck.meta["offsets"], deck.meta["scales"]):
        if abs(row["dv"] - offset) > 1e-9 or abs(row["ls"] - scale) > 1e-9:
            raise ArcError(f"deck {deck.name}: simulated point ({row['dv']:.6g} V, {row['ls']:.6g}) "
                           f"is not the requested ({offset:.6g} V, {scale:.6g})")
        settled_first = 0.0 if first == "fall" else vdd
        settled_second = vdd if second == "rise" else 0.0
        for level, target in ((row["settle_first"], settled_first), (row["settle_second"], settled_second)):
            if abs(level - target) > SETTLE_TOLERANCE * vdd:
                raise ArcError(f"deck {deck.name}: output at {level:.4g} V, not settled to {target:.4g} V")
        for key in ("delay_first", "delay_second", "slew_first", "slew_second"):
            if not np.isfinite(row[key]):
                raise ArcError(f"deck {deck.name}: {key} is not finite")
        if min(row["slew_first"], row["slew_second"]) <= 0:
            raise ArcError(f"deck {deck.name}: a transition is not positive")
        values.append({
            "offset_v": row["dv"], "length_scale": row["ls"],
            f"cell_{first}": row["delay_first"] * 1e9, f"cell_{second}": row["delay_second"] * 1e9,
            f"{first}_transition": row["slew_first"] * 1e9,
            f"{second}_transition": row["slew_second"] * 1e9})
    return values


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

def pin_cap_deck(kit, corner, arc, transition_ns, load_pf, load_max_pf, corner_lib=None):
    subckt = kit.subckt(arc.cell)
    timing = window(transition_ns, load_pf, load_max_pf)
    text = render(
        "pin_cap.sp", cell=arc.cell, pin=arc.pin, side_label=arc.side_label, corner=corner.name,
        transition=f"{transition_ns:.6g}", corner_lib=kit.corner_library(corner_lib),
        section=corner.section, cells=kit.cell_netlist, temp=corner.temp, vdd=corner.vdd,
        pin_node=arc.pin.lower(), pwl=timing.pwl(corner.vdd), side_sources=_side_sources(arc, corner.vdd),
        ports=_port_nodes(subckt), out_node=arc.output.lower(), load=f"{load_pf:.6g}",
        tstep=f"{timing.step_ps:.6g}", tstop=f"{timing.stop_ps:.6g}",
        first_from=f"{EDGE_START_PS:.6g}", first_end=f"{EDGE_START_PS + timing.half_ps:.6g}",
        second_from=f"{EDGE_START_PS + timing.half_ps:.6g}", second_end=f"{timing.stop_ps:.6g}")
    name = f"{arc.cell}-{arc.pin}-{arc.side_label}-{corner.name}-pincap"
    return Deck(name, text, ("charge_rise", "charge_fall"), 1, {"arc": arc})


# ----------------------------------------------------------------------------
# Cell characterisation
# ----------------------------------------------------------------------------

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class PinTiming:
    pin: str
    sense: str
    arcs: list
    tables: dict = field(default_factory=dict)
    when_tables: dict = field(default_factory=dict)


@dataclass
class CellResult:
    name: str
    area: float
    output: str
    function: str
    transitions: list
    loads: list
    pins: dict
    capacitance: dict
    transients: int = 0
    below_index: list = field(default_factory=list)


def nominal_cell(kit, corner, cellmap, runner, transitions, loads, corner_lib=None, below_index=()):
    """NLDM tables and pin capacitance; below_index names transitions added below the kit's range."""
    arcs = arcs_of(cellmap.name, cellmap.output, cellmap.function, cellmap.inputs)
    load_max = cellmap.load_range[1]
    decks = [arc_deck(kit, corner, arc, t, c, load_max, [0.0], [1.0], corner_lib)
             for arc in arcs for t in transitions for c in loads]
    own = [t for t in transitions if t not in below_index]
    middle_t, middle_c = own[middle_index(own)], loads[middle_index(loads)]
    first_arc = {}
    for arc in arcs:
        first_arc.setdefault(arc.pin, arc)
    cap_decks = [pin_cap_deck(kit, corner, arc, middle_t, middle_c, load_max, corner_lib)
                 for arc in first_arc.values()]
    results = runner.run(decks + cap_decks)

    per_arc = {arc: {name: np.zeros((len(transitions), len(loads))) for name in TABLES} for arc in arcs}
    for deck, rows in zip(decks, results):
        values = arc_values(deck, rows, corner.vdd)[0]
        i, j = transitions.index(deck.meta["transition"]), loads.index(deck.meta["load"])
        for name in TABLES:
            per_arc[deck.meta["arc"]][name][i, j] = values[name]

    pins = {}
    for pin in cellmap.inputs:
        pin_arcs = [arc for arc in arcs if arc.pin == pin]
        if not pin_arcs:
            continue
        timing = PinTiming(pin, timing_sense(pin_arcs), pin_arcs)
        for name in TABLES:
            timing.tables[name] = np.max([per_arc[arc][name] for arc in pin_arcs], axis=0)
        if len(pin_arcs) > 1:
            timing.when_tables = {arc: per_arc[arc] for arc in pin_arcs}
        pins[pin] = timing

    capacitance = {}
    for deck, rows in zip(cap_decks, results[len(decks):]):
        rise = abs(rows[0]["charge_rise"]) / corner.vdd * 1e12
        fall = abs(rows[0]["charge_fall"]) / corner.vdd * 1e12
        capacitance[deck.meta["arc"].pin] = {"rise": rise, "fall": fall, "mean": 0.5 * (rise + fall)}

    transients = sum(deck.points for deck in decks) + len(cap_decks)
    return CellResult(cellmap.name, kit.area(cellmap.name), cellmap.output, cellmap.function,
                      list(transitions), list(loads), pins, capacitance, transients, sorted(below_index))


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

REFINE_ROUNDS = 3
REFINE_PCT = 2.5
REFINE_PS = 1.0


def _midpoint(axis, index):
    return float(f"{0.5 * (axis[index] + axis[index + 1]):.6g}")


def _curvature(values, axis, index):
    # second divided difference over the interval and its nearer neighbour
    if len(axis) < 3:
        return None
    lower = max(0, min(index - 1, len(axis) - 3))
    x, y = axis[lower:lower + 3], values[lower:lower + 3]
    first = (y[1] - y[0]) / (x[1] - x[0])
    second = (y[2] - y[1]) / (x[2] - x[1])
    return abs(2.0 * (second - first) / (x[2] - x[0]))


def _bent_axis(at, transitions, loads, i, j):
    """Splits the axis whose curvature explains the midpoint error, or both when neither dominates."""
    bends_t = [_curvature([at(a, b) for a in range(len(transitions))], transitions, i) for b in (j, j + 1)]
    bends_c = [_curvature([at(a, b) for b in range(len(loads))], loads, j) for a in (i, i + 1)]
    if None in bends_t or None in bends_c:
        return "both"
    along_t = max(bends_t) * (transitions[i + 1] - transitions[i]) ** 2
    along_c = max(bends_c) * (loads[j + 1] - loads[j]) ** 2
    if along_t > 3 * along_c:
        return "transition"
    if along_c > 3 * along_t:
        return "load"
    return "both"


def interpolation_misses(kit, corner, cellmap, runner, transitions, loads, corner_lib=None,
                         limit_pct=REFINE_PCT, limit_ps=REFINE_PS):
    """Bilinear error at the linear middle of every grid cell, for every arc and table."""
    arcs = arcs_of(cellmap.name, cellmap.output, cellmap.function, cellmap.inputs)
    load_max = cellmap.load_range[1]
    corners = [arc_deck(kit, corner, arc, t, c, load_max, [0.0], [1.0], corner_lib)
               for arc in arcs for t in transitions for c in loads]
    middles = [arc_deck(kit, corner, arc, _midpoint(transitions, i), _midpoint(loads, j),
                        load_max, [0.0], [1.0], corner_lib)
               for arc in arcs for i in range(len(transitions) - 1) for j in range(len(loads) - 1)]
    results = runner.run(corners + middles)

    grid = {}
    for deck, rows in zip(corners, results):
        grid[(deck.meta["arc"], deck.meta["transition"], deck.meta["load"])] = arc_values(deck, rows, corner.vdd)[0]

    misses = []
    for deck, rows in zip(middles, results[len(corners):]):
        arc = deck.meta["arc"]
        i = max(index for index, value in enumerate(transitions) if value < deck.meta["transition"])
        j = max(index for index, value in enumerate(loads) if value < deck.meta["load"])
        simulated = arc_values(deck, rows, corner.vdd)[0]
        for name in TABLES:
            def at(a, b):
                return grid[(arc, transitions[a], loads[b])][name]
            interpolated = 0.25 * sum(at(a, b) for a in (i, i + 1) for b in (j, j + 1))
            error_ps = abs(interpolated - simulated[name]) * 1e3
            allowed_ps = max(limit_pct / 100.0 * simulated[name] * 1e3, limit_ps)
            if error_ps > allowed_ps:
                misses.append({"arc": arc.key, "table": name, "transition_interval": i,
                               "load_interval": j, "error_ps": error_ps,
                               "error_pct": 100.0 * error_ps / (simulated[name] * 1e3),
                               "axis": _bent_axis(at, transitions, loads, i, j)})
    return misses


def refine_grid(kit, corner, cellmap, runner, transitions, loads, corner_lib=None, rounds=REFINE_ROUNDS):
    transitions, loads = list(transitions), list(loads)
    history = []
    for _ in range(rounds):
        misses = interpolation_misses(kit, corner, cellmap, runner, transitions, loads, corner_lib)
        history.append({"transitions": len(transitions), "loads": len(loads), "misses": len(misses),
                        "worst_pct": max((m["error_pct"] for m in misses), default=0.0)})
        if not misses:
            return transitions, loads, history, []
        split_t = sorted({m["transition_interval"] for m in misses if m["axis"] in ("transition", "both")})
        split_c = sorted({m["load_interval"] for m in misses if m["axis"] in ("load", "both")})
        transitions = sorted(set(transitions) | {_midpoint(transitions, i) for i in split_t})
        loads = sorted(set(loads) | {_midpoint(loads, j) for j in split_c})
    misses = interpolation_misses(kit, corner, cellmap, runner, transitions, loads, corner_lib)
    history.append({"transitions": len(transitions), "loads": len(loads), "misses": len(misses),
                    "worst_pct": max((m["error_pct"] for m in misses), default=0.0)})
    return transitions, loads, history, misses
