# ============================================================================
# flow.py : characterisation stages shared by the commands
# ============================================================================

from dataclasses import dataclass

from .arcs import arcs_of, cell_map
from .fit import fit_arc, fitted_rows, write_coefficients
from .heldout import (crosscheck_decks, crosscheck_rows, failure_line, heldout_decks,
                      heldout_rows, length_decks, length_rows, length_summary, summary)
from .nldm import geometric_grid, nominal_cell, refine_grid, sensitivity_axis
from .sensitivity import lut_rows, sensitivity_decks, write_lut


@dataclass
class ArcSweep:
    arc: object
    cell: object
    kind: str
    rows: list
    load_max: float
    fit: object = None


def _batched(runner, batches, stage):
    """Runs every deck of every batch in one pool call, and hands back each batch's results."""
    with runner.stage(stage):
        results = iter(runner.run([deck for batch in batches for deck in batch]))
    return [[next(results) for _ in batch] for batch in batches]


# ----------------------------------------------------------------------------
# NLDM
# ----------------------------------------------------------------------------

def characterise(kit, condition, cells, runner, liberty_text):
    results, grids = [], {}
    for cell in cells:
        mapping = cell_map(liberty_text, cell)
        with runner.stage(f"NLDM grid and tables of {cell}"):
            transitions, loads, history, misses = refine_grid(
                kit, condition, mapping, runner,
                geometric_grid(*mapping.transition_range), geometric_grid(*mapping.load_range))
            grids[cell] = {"transitions": len(transitions), "loads": len(loads),
                           "rounds": history, "misses_left": misses}
            results.append(nominal_cell(kit, condition, mapping, runner, transitions, loads))
    return results, grids


# ----------------------------------------------------------------------------
# Sensitivity sweep and fit
# ----------------------------------------------------------------------------

def sweep(kit, condition, results, runner, spread, liberty_text):
    sweeps, batches = [], []
    for result in results:
        mapping = cell_map(liberty_text, result.name)
        for arc in arcs_of(mapping.name, mapping.output, mapping.function, mapping.inputs):
            sweeps.append(ArcSweep(arc, result, result.pins[arc.pin].sense, [], mapping.load_range[1]))
            batches.append(sensitivity_decks(kit, condition, arc, result, spread, sweeps[-1].load_max))
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "sensitivity sweep")):
        item.rows = lut_rows(decks, raw, condition.vdd, spread)
        shape = (len(sensitivity_axis(item.cell.transitions)), len(sensitivity_axis(item.cell.loads)))
        item.fit = fit_arc(item.rows, spread, shape)
    return sweeps


def write_tables(sweeps, folder, condition, run_id, spread):
    files = []
    for item in sweeps:
        arc = item.arc
        stem = f"{arc.cell}_{arc.pin}_{arc.side_label.replace('&', '_').replace('!', 'n')}_{condition.name}"
        files.append(str(write_lut(folder / "lut" / f"{stem}.csv", arc, condition, run_id,
                                   fitted_rows(item.fit, spread), spread)))
        files.append(str(write_coefficients(folder / "fit" / f"{stem}.csv", arc, condition, run_id,
                                            item.fit)))
    return files


# ----------------------------------------------------------------------------
# Direct checks
# ----------------------------------------------------------------------------

def heldout(kit, condition, sweeps, runner, spread):
    batches = [heldout_decks(kit, condition, item.arc, item.cell, spread) for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "held-out check")):
        rows += heldout_rows(item.arc, item.kind, item.fit, decks, raw, condition.vdd,
                             spread["reference_length_um"])
    result = summary(rows)
    result["failure"] = failure_line(result)
    result["decks"] = sum(len(batch) for batch in batches)
    return result


def crosscheck(kit, condition, sweeps, runner, spread):
    batches = [crosscheck_decks(kit, condition, item.arc, item.cell, item.fit, spread) for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "gate-source cross-check")):
        rows += crosscheck_rows(item.arc, item.rows, decks, raw, condition.vdd)
    return {"points": len(rows),
            "worst_value": max(rows, key=lambda row: abs(row["value_difference_pct"])),
            "worst_slope": max(rows, key=lambda row: abs(row["slope_difference_pct"])),
            "rows": rows}


def length_check(kit, condition, sweeps, runner, spread):
    batches = [length_decks(kit, condition, item.arc, item.fit, spread, item.load_max) for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "length check")):
        rows += length_rows(item.arc, item.rows, decks, raw, condition.vdd)
    result = length_summary(rows)
    result["decks"] = sum(len(batch) for batch in batches)
    return result
