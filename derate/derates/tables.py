# ============================================================================
# tables.py : relative chain sigma and derates by depth and distance
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from ..field.models import correlation
from ..cells.lvf import RandomPart, stage_sigma
from ..cells.nldm import arc_tables
from .aocv import TABLE_KINDS, DerateTable
from .chain import (EDGES, Operating, chain_load, field_change, nominal_delay, random_variance,
                    steady_state)

DEPTHS          = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32)
DISTANCES_UM    = (0.0, 100.0, 200.0, 400.0, 800.0, 1600.0)
SIGMA_MULTIPLE  = 3.0
EIGEN_FLOOR     = -1e-12
FIELDS          = ("threshold", "length")


class TableError(ValueError):
    pass


def distances(card):
    """The table's distances with the card grid's diagonal, in um."""
    diagonal = math.hypot((card.columns - 1) * card.pitch_um, (card.rows - 1) * card.pitch_um)
    return (*DISTANCES_UM, round(diagonal, 3))


# ----------------------------------------------------------------------------
# Correlation along a chain
# ----------------------------------------------------------------------------

def check_matrix(matrix, label):
    """No eigenvalue below EIGEN_FLOOR times the largest."""
    values = np.linalg.eigvalsh(matrix)
    if values[0] < EIGEN_FLOOR * values[-1]:
        raise TableError(f"{label}: correlation matrix has eigenvalue {values[0]:.3e} against a largest "
                         f"of {values[-1]:.3e}")
    return values


def positions(stages, distance_um):
    # One stage has no spacing, so it stands at the origin and its mean correlation is 1.
    if stages == 1:
        return np.zeros(1)
    return np.arange(stages) * distance_um / (stages - 1)


def mean_correlation(field, stages, distance_um):
    """(1/N^2) sum_i sum_j rho(|x_i - x_j|) of N stages evenly spaced over the distance."""
    x = positions(stages, distance_um)
    matrix = correlation(field.model, field.params, np.abs(x[:, None] - x[None, :]))
    check_matrix(matrix, f"{field.name} field over {stages} stages at {distance_um:g} um")
    return float(matrix.mean())


# ----------------------------------------------------------------------------
# Relative sigma of one chain
# ----------------------------------------------------------------------------

@dataclass
class ChainSigma:
    point: Operating
    relative: np.ndarray        # sigma_rel, shaped (distances, depths)
    field_relative: dict        # s_p of each field and depth, relative change per unit field
    random_relative: list       # sigma_r,rel of each depth
    delays: list                # nominal chain delay of each depth, ns
    lvf_relative: list          # sigma_r,rel / sqrt(N) of each depth, what LVF alone gives the chain


def chain_sigma(point, transitions, loads, tables, fit, grid, card, table_distances, depths=DEPTHS):
    """sigma_rel^2 = sum_p s_p^2 sigma_p^2 mean_rho_p + sigma_r,rel^2 / N at every depth and distance.

    grid is the arc's random part, anything with at(table, transition, load) in ns."""
    relative = np.zeros((len(table_distances), len(depths)))
    field_relative = {field: [] for field in FIELDS}
    random_relative, delays, lvf_relative = [], [], []
    for column, stages in enumerate(depths):
        delay = nominal_delay(point, stages, transitions, loads, tables)
        if delay <= 0:
            raise TableError(f"{point.arc.key}: chain of {stages} has delay {delay:.6g} ns")
        slopes = {field: field_change(point, stages, transitions, loads, tables, fit, field) / delay
                  for field in FIELDS}
        random = random_variance(point, stages, grid) / delay ** 2
        for field in FIELDS:
            field_relative[field].append(slopes[field])
        random_relative.append(math.sqrt(random * stages))
        lvf_relative.append(math.sqrt(random))
        delays.append(delay)
        for row, distance in enumerate(table_distances):
            spatial = sum((slopes[field] * card.fields[field].sigma) ** 2
                          * mean_correlation(card.fields[field], stages, distance) for field in FIELDS)
            relative[row, column] = math.sqrt(spatial + random)
    return ChainSigma(point, relative, field_relative, random_relative, delays, lvf_relative)


# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

def depth_rule(magnitude):
    """At each distance, the largest magnitude at that depth or any greater one."""
    magnitude = np.asarray(magnitude, dtype=float)
    return np.maximum.accumulate(magnitude[:, ::-1], axis=1)[:, ::-1]


def derates(relative, multiple=SIGMA_MULTIPLE):
    """Late and early derates, raw and after the depth rule."""
    late_raw = multiple * np.asarray(relative)
    early_raw = np.minimum(late_raw, 1.0)
    return {"late_raw": 1.0 + late_raw, "late": 1.0 + depth_rule(late_raw),
            "early_raw": 1.0 - early_raw, "early": 1.0 - depth_rule(early_raw)}


def lvf_share(chains):
    """sigma_r,rel / sqrt(N) of the launch edge whose sigma the full table kept, at every entry."""
    rise, fall = chains["rise"], chains["fall"]
    return np.where(rise.relative >= fall.relative, np.asarray(rise.lvf_relative)[None, :],
                    np.asarray(fall.lvf_relative)[None, :])


def pocv_entry(full, lvf, multiple, derate_type):
    """A full derate over the factor that LVF alone gives the reference chain in OpenSTA's POCV mode.

    OpenSTA adds the stage sigmas in quadrature and multiplies a derated stage's mean and sigma
    alike, so LVF gives the chain 1 + k sigma_r,rel / sqrt(N) late and 1 - k sigma_r,rel / sqrt(N)
    early, where lvf is sigma_r,rel / sqrt(N). LVF with the POCV entry then gives the full margin.
    """
    share = multiple * np.asarray(lvf, dtype=float)
    if derate_type == "late":
        return np.asarray(full, dtype=float) / (1.0 + share)
    if derate_type != "early":
        raise TableError(f"derate type {derate_type!r} is neither early nor late")
    if np.any(share >= 1.0):
        raise TableError(f"k sigma_r,rel / sqrt(N) reaches {float(np.max(share)):.6g}, so LVF alone "
                         "leaves no early delay to divide by")
    return np.asarray(full, dtype=float) / (1.0 - share)


def pocv_derates(full, lvf, multiple=SIGMA_MULTIPLE):
    """POCV derates, raw and after the depth rule, from the raw full derates and LVF's share."""
    late_raw = pocv_entry(full["late_raw"], lvf, multiple, "late")
    early_raw = pocv_entry(full["early_raw"], lvf, multiple, "early")
    return {"late_raw": late_raw, "late": 1.0 + depth_rule(late_raw - 1.0),
            "early_raw": early_raw, "early": 1.0 - depth_rule(np.minimum(1.0 - early_raw, 1.0))}


def largest(candidates, magnitude, label):
    """The candidate of largest magnitude, the first of equals."""
    if not candidates:
        raise TableError(f"{label}: nothing to choose from")
    sizes = [magnitude(candidate) for candidate in candidates]
    return candidates[int(np.argmax(sizes))]


def arc_sigma(chains):
    """Both launch edges of one arc, the larger sigma kept at every entry."""
    if set(chains) != set(EDGES):
        raise TableError(f"launch edges {sorted(chains)} given, both rise and fall needed")
    return np.maximum(chains["rise"].relative, chains["fall"].relative)


# ----------------------------------------------------------------------------
# Tables of one cell
# ----------------------------------------------------------------------------

@dataclass
class CellDerate:
    cell: str
    arc: object
    chains: dict
    distances: tuple
    sigma: np.ndarray
    derates: dict
    compared: list
    lvf: np.ndarray          # sigma_r,rel / sqrt(N) of the kept launch edge at every entry
    pocv: dict               # POCV derates, raw and after the depth rule
    stage: dict              # whole single-stage sigma of the chain arc's delay tables, ns
    axes: tuple              # the cell's transition and load axes of stage



def cell_derate(cell, items, card, multiple=SIGMA_MULTIPLE, depths=DEPTHS):
    """The chain of the arc whose derate magnitude is largest, from (arc, fit, grid) items of one cell."""
    table_distances = distances(card)
    candidates = []
    for arc, fit, grid in items:
        grid = RandomPart(card, fit, grid)
        tables = arc_tables(cell, arc)
        load = chain_load(cell, arc, card.wire_load_pf)
        slews = steady_state(cell.transitions, cell.loads, tables, arc.sense, load, arc.key)
        chains = {launch: chain_sigma(Operating(arc, launch, slews, load), cell.transitions, cell.loads,
                                      tables, fit, grid, card, table_distances, depths)
                  for launch in EDGES}
        candidates.append((arc, chains, arc_sigma(chains), fit, grid))
    arc, chains, sigma, fit, grid = largest(candidates, lambda candidate: float(candidate[2].max()), cell.name)
    compared = [{"arc": candidate[0].key, "largest_sigma": float(candidate[2].max())} for candidate in candidates]
    full = derates(sigma, multiple)
    lvf = lvf_share(chains)
    stage = stage_sigma(cell, fit, grid, card)
    return CellDerate(cell.name, arc, chains, table_distances, sigma, full, compared, lvf,
                      pocv_derates(full, lvf, multiple), {name: stage[name] for name in ("cell_rise", "cell_fall")},
                      (tuple(cell.transitions), tuple(cell.loads)))


def table_notes(derate, card, multiple=SIGMA_MULTIPLE):
    point = derate.chains["rise"].point
    return (f"{derate.cell}: chain through {derate.arc.pin} -> {derate.arc.output}, side state "
            f"{derate.arc.side_label}, {derate.arc.sense}, the largest of {len(derate.compared)} arcs",
            f"{derate.cell}: stage load {point.load_pf:.6g} pF (wire {card.wire_load_pf:g} pF), steady "
            f"transitions {point.slews['rise']:.6g} ns rising and {point.slews['fall']:.6g} ns falling",
            f"{derate.cell}: k = {multiple:g}, both launch edges with the larger kept, depth rule applied",
            *stage_notes(derate))


def _numbers(values):
    return ",".join(f"{float(value):.10g}" for value in values)


def stage_notes(derate):
    """The chain arc's whole single-stage sigma on the cell's grid, which the derate script reads."""
    transitions, loads = derate.axes
    return tuple(f"{derate.cell}: stage sigma of {name} (ns) at transitions {_numbers(transitions)} ns and loads "
                 f"{_numbers(loads)} pF: {';'.join(_numbers(row) for row in derate.stage[name])}"
                 for name in ("cell_rise", "cell_fall"))


def derate_tables(derate, card, multiple=SIGMA_MULTIPLE, depths=DEPTHS, kind="full"):
    notes = table_notes(derate, card, multiple)
    if kind not in TABLE_KINDS:
        raise TableError(f"table kind {kind!r} is neither full nor pocv")
    values = derate.derates if kind == "full" else derate.pocv
    return [DerateTable(derate.cell, derate_type, tuple(depths), tuple(derate.distances),
                        tuple(tuple(float(value) for value in row) for row in values[derate_type]), notes)
            for derate_type in ("early", "late")]
