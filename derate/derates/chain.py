# ============================================================================
# chain.py : steady state and shifts of a reference chain
# ============================================================================

from dataclasses import dataclass

import numpy as np

ITERATION_LIMIT = 200
SETTLED_NS      = 1e-7
EDGES           = ("rise", "fall")


class ChainError(ValueError):
    pass


class OutsideAxis(ChainError):
    def __init__(self, transition):
        super().__init__(f"transition {transition:.6g} ns lies outside the table's axis")
        self.transition = transition


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage_edges(sense, launch, stages):
    """Output edge of each stage for a launch edge at the chain's input."""
    if sense not in ("positive_unate", "negative_unate"):
        raise ChainError(f"a chain needs a unate arc, not {sense}")
    edges, edge = [], launch
    for _ in range(stages):
        if sense == "negative_unate":
            edge = other(edge)
        edges.append(edge)
    return edges


def chain_load(cell, arc, wire_pf):
    """The next stage's input capacitance and the wire, in pF."""
    return cell.capacitance[arc.pin]["mean"] + wire_pf


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

def _place(axis, value, label, extend=False):
    """Lower index of the interval and the share, beyond the ends only with extend."""
    if not axis[0] <= value <= axis[-1]:
        if not extend:
            if label == "transition":
                raise OutsideAxis(value)
            raise ChainError(f"{label} {value:.6g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def table_value(transitions, loads, table, transition, load, extend=False):
    i, u = _place(transitions, transition, "transition", extend)
    j, w = _place(loads, load, "load")
    return float((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


def table_slope(transitions, loads, table, transition, load):
    """Slope of the bilinear table against transition, in the interval that holds the point."""
    i, _ = _place(transitions, transition, "transition")
    j, w = _place(loads, load, "load")
    rise = (1 - w) * (table[i + 1, j] - table[i, j]) + w * (table[i + 1, j + 1] - table[i, j + 1])
    return float(rise / (transitions[i + 1] - transitions[i]))


# ----------------------------------------------------------------------------
# Steady state
# ----------------------------------------------------------------------------

def _fixed_point(step, start, label):
    value = start
    for _ in range(ITERATION_LIMIT):
        following = step(value)
        if abs(following - value) < SETTLED_NS:
            return following
        value = following
    raise ChainError(f"{label}: no steady state after {ITERATION_LIMIT} iterations "
                     f"(last two {value:.9g} and {following:.9g} ns)")


def steady_state(transitions, loads, tables, sense, load_pf, label, extend=False):
    """Transition of the rising and of the falling edges that the chain hands on, in ns.

    With extend the tables are carried on straight beyond the transition axis, which
    only serves to place a point that is then simulated.
    """
    def out(edge, transition):
        return table_value(transitions, loads, tables[f"{edge}_transition"], transition, load_pf, extend)

    start = transitions[len(transitions) // 2]
    if sense == "positive_unate":
        return {edge: _fixed_point(lambda s, e=edge: out(e, s), start, f"{label} ({edge})") for edge in EDGES}
    if sense == "negative_unate":
        rise = _fixed_point(lambda s: out("rise", out("fall", s)), start, f"{label} (two-stage map)")
        return {"rise": rise, "fall": out("fall", rise)}
    raise ChainError(f"{label}: a chain needs a unate arc, not {sense}")


def points_below(transitions, loads, tables, sense, load_pf, label):
    """Transitions to add below the axis so that the steady state can be read without extrapolation."""
    try:
        steady_state(transitions, loads, tables, sense, load_pf, label)
        return []
    except OutsideAxis:
        estimate = steady_state(transitions, loads, tables, sense, load_pf, label, extend=True)
    below = sorted({float(f"{value:.6g}") for value in estimate.values() if value < transitions[0]})
    if not below:
        raise ChainError(f"{label}: the steady state leaves the transition axis "
                         f"({', '.join(f'{v:.6g}' for v in estimate.values())} ns) but not below it")
    return below


# ----------------------------------------------------------------------------
# Chain delay and its change
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Operating:
    """A chain's operating point: its arc, launch edge, steady slews and stage load."""
    arc: object
    launch: str
    slews: dict
    load_pf: float


def stages_of(point, stages):
    """Input edge, input transition and output edge of each stage."""
    edges = stage_edges(point.arc.sense, point.launch, stages)
    inputs = [point.launch] + edges[:-1]
    return [(edge_in, point.slews[edge_in], edge_out) for edge_in, edge_out in zip(inputs, edges)]


def nominal_delay(point, stages, transitions, loads, tables):
    return sum(table_value(transitions, loads, tables[f"cell_{edge}"], slew, point.load_pf)
               for _, slew, edge in stages_of(point, stages))


def chain_change(point, stages, transitions, loads, tables, own):
    """Change of the chain's delay when every stage moves by own(table, transition, load).

    Each stage's change of output transition is handed to the next stage through the
    NLDM slopes against input transition.
    """
    total, handed = 0.0, 0.0
    for _, slew, edge in stages_of(point, stages):
        delay, transition = f"cell_{edge}", f"{edge}_transition"
        total += own(delay, slew, point.load_pf) + table_slope(
            transitions, loads, tables[delay], slew, point.load_pf) * handed
        handed = own(transition, slew, point.load_pf) + table_slope(
            transitions, loads, tables[transition], slew, point.load_pf) * handed
    return total


def field_change(point, stages, transitions, loads, tables, fit, field):
    """Change of chain delay per unit of one field (ns per V, or ns per unit length scale)."""
    return chain_change(point, stages, transitions, loads, tables,
                        lambda name, slew, load: fit.slope(name, slew, load, field))


def random_variance(point, stages, grid):
    """Sum of each stage's random variance, in ns^2."""
    return sum(grid.at(f"cell_{edge}", slew, point.load_pf) ** 2 for _, slew, edge in stages_of(point, stages))
