# ============================================================================
# chaindeck.py : reference chain decks of one cell arc
# ============================================================================

import math
from numbers import Real

from ..cells.driver import driver_shape, pwl_text
from ..cells.mismatch import PARAMETERS, nominal_values
from ..cells.nldm import (EDGE_START_PS, OUTPUT_EDGE_PS, SETTLE_TOLERANCE, SLEW_HIGH, SLEW_LOW, Window,
                          _side_sources, step_rule)
from ..cells.sweep import Deck, render

LAUNCHES          = ("rise", "fall")
LOAD_MAX_PF       = 0.3
EDGE_PS_PER_PF    = OUTPUT_EDGE_PS / LOAD_MAX_PF
STAGE_PS          = 40.0
SETTLE_PS         = 250.0
SETTLE_PS_PER_PF  = 16000.0 / LOAD_MAX_PF


class ChainError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def _resolved(subckt, stages, points):
    """Every parameter of every device of every stage, given or nominal, for each point."""
    devices = {device.name: device for device in subckt.devices}
    if not isinstance(points, (list, tuple)) or not points:
        raise ChainError("a chain deck needs at least one point")
    resolved = []
    for index, point in enumerate(points):
        if not isinstance(point, (list, tuple)) or len(point) != stages:
            count = len(point) if isinstance(point, (list, tuple)) else "no list of"
            raise ChainError(f"point {index} gives {count} stage values for a chain of {stages} stages")
        values = []
        for stage, given in enumerate(point, start=1):
            if not isinstance(given, dict) or not all(isinstance(value, dict) for value in given.values()):
                raise ChainError(f"point {index} stage {stage} is not a mapping of devices to parameter values")
            unknown = sorted(set(given) - set(devices))
            if unknown:
                raise ChainError(f"point {index} stage {stage} names devices {', '.join(unknown)}, "
                                 f"which {subckt.name} does not hold")
            stage_values = {}
            for name, device in devices.items():
                parameters = given.get(name, {})
                unknown = sorted(set(parameters) - set(PARAMETERS))
                if unknown:
                    raise ChainError(f"point {index} stage {stage} device {name}: unknown parameters "
                                     f"{', '.join(unknown)}, known are {', '.join(PARAMETERS)}")
                merged = {**nominal_values(device), **parameters}
                for parameter, value in merged.items():
                    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                        raise ChainError(f"point {index} stage {stage} device {name}: {parameter} is {value!r}, "
                                         f"not a finite number")
                    if parameter in ("w", "l") and value <= 0:
                        raise ChainError(f"point {index} stage {stage} device {name}: {parameter} must be positive")
                stage_values[name] = merged
            values.append(stage_values)
        resolved.append(values)
    return resolved


def _instance_path(stage, device):
    return f"@n.xs{stage}.{device.name.lower()}.n{device.model.lower()}"


def _alters(subckt, resolved):
    lines = []
    for index, point in enumerate(resolved):
        lines.append(f"  if k = {index}")
        for stage, values in enumerate(point, start=1):
            for device in subckt.devices:
                path = _instance_path(stage, device)
                lines += [f"    alter {path}[{parameter}] = {values[device.name][parameter]:.10g}"
                          for parameter in PARAMETERS]
        lines.append("  end")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _ports(subckt, arc, input_node, output_node):
    nodes = []
    for port in subckt.ports:
        if port == arc.pin:
            nodes.append(input_node)
        elif port == arc.output:
            nodes.append(output_node)
        elif port.upper() == "VSS":
            nodes.append("0")
        else:
            nodes.append(port.lower())
    return " ".join(nodes)


def _stage_lines(subckt, arc, stages, wire_pf):
    lines = []
    for stage in range(1, stages + 1):
        lines += [f"xs{stage} {_ports(subckt, arc, f'n{stage - 1}', f'n{stage}')} {arc.cell}",
                  f"cwire{stage} n{stage} 0 {wire_pf:.6g}p"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def chain_window(stages, transition_ns, wire_pf, end_pf):
    # A stage drives its wire and one input, taken as end_pf, and its rough edge is the
    # arc rule's 1500 ps at 0.3 pF scaled to that load. Each half holds the whole driver
    # edge, 40 ps plus two rough edges for every stage, and 250 ps with the arc rule's
    # settle per pF. The step rule holds the step near a hundredth of the driver edge over
    # the whole window, so a window much longer than the chain's edges costs time for nothing.
    edge = driver_shape().edge_ps(transition_ns)
    load = wire_pf + end_pf
    output = EDGE_PS_PER_PF * load
    half = edge + stages * (STAGE_PS + 2.0 * output) + SETTLE_PS + SETTLE_PS_PER_PF * load
    return Window(edge, half, step_rule(edge, output))


def _edge_list(arc, stages, launch):
    """Edge at n0 .. nN for an input edge at n0."""
    flip = {"rise": "fall", "fall": "rise"}
    edges = [launch]
    for _ in range(stages):
        edges.append(flip[edges[-1]] if arc.sense == "negative_unate" else edges[-1])
    return edges


def _fields(stages, launches=LAUNCHES):
    fields = ["k"]
    for launch in launches:
        fields += [f"{launch}_delay_{stage}" for stage in range(1, stages + 1)]
        fields += [f"{launch}_slew_{stage}" for stage in range(1, stages + 1)]
        fields += [f"{launch}_settle_{stage}" for stage in range(1, stages + 1)]
        fields.append(f"{launch}_chain")
    return tuple(fields)


def _measures(arc, stages, vdd, ends, launches):
    half = f"{vdd / 2:.6g}"
    low, high = f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
    lines = []
    for launch in launches:
        edges = _edge_list(arc, stages, launch)
        for stage in range(1, stages + 1):
            before, after = edges[stage - 1], edges[stage]
            start, stop = (low, high) if after == "rise" else (high, low)
            lines += [
                f"  meas tran {launch}_delay_{stage} trig v(n{stage - 1}) val={half} {before}=1 "
                f"targ v(n{stage}) val={half} {after}=1",
                f"  meas tran {launch}_slew_{stage} trig v(n{stage}) val={start} {after}=1 "
                f"targ v(n{stage}) val={stop} {after}=1",
                f"  meas tran {launch}_settle_{stage} find v(n{stage}) at={ends[launch]}"]
        lines.append(f"  meas tran {launch}_chain trig v(n0) val={half} {launch}=1 "
                     f"targ v(n{stages}) val={half} {edges[-1]}=1")
    return "\n".join(lines)


def _prints(fields, launches):
    # one print line per launch keeps the control lines short
    groups = [["k"]] + [[name for name in fields if name.startswith(launch)] for launch in launches]
    return "\n".join(f"  print {' '.join(group)}" for group in groups)


# ----------------------------------------------------------------------------
# Deck and values
# ----------------------------------------------------------------------------

def _stimulus(timing, vdd, launches):
    """Input PWL, stop time and the time at which each launch's nodes must have settled.

    Both launches share one transient, a rising driver edge and then its mirror. A single
    launch runs its own edge alone, in half the time.
    """
    if tuple(launches) == LAUNCHES:
        return (timing.pwl(vdd), timing.stop_ps,
                {"rise": EDGE_START_PS + timing.half_ps, "fall": timing.stop_ps - timing.step_ps})
    if len(launches) != 1 or launches[0] not in LAUNCHES:
        raise ChainError(f"launches {launches!r} must be rise, fall or both in that order")
    first, settled = (0.0, vdd) if launches[0] == "rise" else (vdd, 0.0)
    points = [(0.0, first)] + driver_shape().edge(EDGE_START_PS, timing.edge_ps, first, settled)
    stop = EDGE_START_PS + timing.half_ps
    return pwl_text(points), stop, {launches[0]: stop - timing.step_ps}


def chain_deck(kit, corner, arc, stages, transition_ns, wire_pf, end_pf, points, label, launches=LAUNCHES):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ChainError(f"a chain needs one stage or more, not {stages!r}")
    launches = tuple(launches)
    for name, value in (("transition", transition_ns), ("wire load", wire_pf), ("end load", end_pf)):
        if not math.isfinite(value) or value < 0 or (name == "transition" and value == 0):
            raise ChainError(f"chain {arc.cell} {arc.pin}: {name} {value!r} is out of range")
    subckt = kit.subckt(arc.cell)
    resolved = _resolved(subckt, stages, points)
    timing = chain_window(stages, transition_ns, wire_pf, end_pf)
    fields = _fields(stages, launches)
    vdd = corner.vdd
    pwl, stop, ends = _stimulus(timing, vdd, launches)

    text = render(
        "chain.sp", stages=stages, cell=arc.cell, pin=arc.pin, side_label=arc.side_label, corner=corner.name,
        transition=f"{transition_ns:.6g}", wire=f"{wire_pf:.6g}", end=f"{end_pf:.6g}", label=label,
        corner_lib=kit.corner_library(), section=corner.section, cells=kit.cell_netlist, temp=corner.temp,
        vdd=vdd, pwl=pwl, side_sources=_side_sources(arc, vdd),
        stage_lines=_stage_lines(subckt, arc, stages, wire_pf),
        load_ports=_ports(subckt, arc, f"n{stages}", "nload"), npoint=len(resolved),
        alters=_alters(subckt, resolved), tstep=f"{timing.step_ps:.6g}", tstop=f"{stop:.6g}",
        measures=_measures(arc, stages, vdd, {launch: f"{time:.6g}p" for launch, time in ends.items()}, launches),
        prints=_prints(fields, launches))
    name = (f"{arc.cell}-{arc.pin}-{arc.side_label}-{corner.name}-s{stages}-t{transition_ns:.6g}"
            f"-w{wire_pf:.6g}-e{end_pf:.6g}-{'-'.join(launches)}-{label}")
    return Deck(name, text, fields, len(resolved),
                {"arc": arc, "stages": stages, "transition": transition_ns, "wire_load": wire_pf,
                 "end_load": end_pf, "points": [[dict(stage) for stage in point] for point in points],
                 "label": label, "step_ps": timing.step_ps, "half_ps": timing.half_ps, "launches": launches})


def chain_values(deck, rows, vdd):
    arc, stages, launches = deck.meta["arc"], deck.meta["stages"], deck.meta["launches"]
    if len(rows) != len(deck.meta["points"]):
        raise ChainError(f"deck {deck.name}: {len(rows)} rows for {len(deck.meta['points'])} points")
    values = []
    for index, row in enumerate(rows):
        missing = [name for name in _fields(stages, launches) if name not in row]
        if missing:
            raise ChainError(f"deck {deck.name}: point {index} lacks {', '.join(missing)}")
        bad = [name for name in _fields(stages, launches) if not math.isfinite(row[name])]
        if bad:
            raise ChainError(f"deck {deck.name}: point {index} has {', '.join(bad)} not finite")
        if row["k"] != index:
            raise ChainError(f"deck {deck.name}: row {index} carries point {row['k']:.6g}")

        point = {}
        for launch in launches:
            edges = _edge_list(arc, stages, launch)
            for stage in range(1, stages + 1):
                # after its launch a node rests at the level its edge went to
                target = vdd if edges[stage] == "rise" else 0.0
                level = row[f"{launch}_settle_{stage}"]
                if abs(level - target) > SETTLE_TOLERANCE * vdd:
                    raise ChainError(f"deck {deck.name}: point {index} node n{stage} at {level:.4g} V after "
                                     f"the {launch} launch, not settled to {target:.4g} V")
            slews = [row[f"{launch}_slew_{stage}"] * 1e9 for stage in range(1, stages + 1)]
            if min(slews) <= 0:
                raise ChainError(f"deck {deck.name}: point {index} has a transition that is not positive "
                                 f"on the {launch} launch")
            point[launch] = {
                "stage_delays": [row[f"{launch}_delay_{stage}"] * 1e9 for stage in range(1, stages + 1)],
                "stage_transitions": slews,
                "chain_delay": row[f"{launch}_chain"] * 1e9}
        values.append(point)
    return values
