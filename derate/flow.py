# ============================================================================
# flow.py : characterisation stages shared by the commands
# ============================================================================

import hashlib
import json
import os
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import __version__
from .cells.driver import driver_shape, table_in_use
from .cells.arcs import arcs_of, cell_map
from .cells.direct import DirectError
from .cells.fit import fit_arc, fitted_rows, write_slopes
from .cells.fitprobe import (PROBE_COLUMNS, SLOPE_COLUMNS, CubicFit, judge as judge_probe, probe_decks, probe_rows,
                             worst_places, worst_rows, write_rows)
from .cells.heldout import (SLOPE_LIMIT_PCT, SLOPE_STEP, crosscheck_decks, crosscheck_rows, failure_line, heldout_decks,
                            heldout_rows, length_decks, length_rows, length_summary, slope_decks, slope_rows,
                            slope_summary, summary)
from .cells.kit import corner
from .cells.nldm import (TABLES, ArcError, arc_tables, geometric_grid, lookup, middle_point, nominal_cell,
                         refine_grid, sensitivity_axes)
from .derates.aocv import write_aocv
from .derates.aocvcheck import check as aocv_check
from .derates.chain import ChainError, chain_load, points_below
from .derates.chaincheck import CHAIN_CELL, CHAIN_STAGES, SLEW_CELLS, chain_monte_carlo, chained_slew_check
from .derates.chainsta import timing_modes
from .derates.script import ScriptError, derate_script
from .derates.scriptcheck import check as script_check
from .derates.stareading import opensta_reading
from .derates.tables import DEPTHS, SIGMA_MULTIPLE, cell_derate, derate_tables
from .field import accuracy
from .field.analysis import analyse, fitted_card
from .field.card import DEFAULT_WIRE_LOAD_PF, default_card, read_card, write_card
from .field.maps import read_map
from .field.models import effective_range
from .field.split import aligned, measured_correlation, split
from .cells.liberty import write_liberty
from .cells.lvf import (LvfError, RandomPart, arc_sigma, cell_sigmas, hand_check, own_sigma, read_random,
                        sta_check, write_random)
from .cells.mismatch import PARAMETERS, read_mismatch
from .pathcheck.check import path_check, read_config as read_path_config
from .pathcheck.mapping import ABC_SCRIPT
from .cells.randompart import (CHECK_LIMIT_PCT, CHECK_LIMIT_PS, METHODS, check_rows, compare, device_steps,
                               every_entry, misses, monte_carlo_decks, monte_carlo_sigma, random_grids, random_sigma,
                               slope_deck, step_changes, worst_check)
from .plots import derate_plot, variogram_plot
from .report import (accuracy_markdown, field_markdown, path_markdown, probe_markdown, reduced_probe_markdown,
                     report_markdown, split_markdown, study_markdown)
from .cells.sensitivity import MODEL, SLOPES, lut_rows, sensitivity_decks, write_lut, write_table
from .cells.spread import corner_spread, write_spread
from .cells.stepstudy import study, write_study
from .cells.windows import judge as judge_windows, settlings, window_decks, window_rows, write_comparison
from .cells.sweep import DeckError, Runner

GENERATOR    = f"snowdrift-derate {__version__}"
DEFAULT_CARD = "cards/field_default_tt.toml"

PROBE_CORNERS = ("tt", "ss", "ff")
HELDOUT_COLUMNS   = ("arc", "kind", "place", "table", "transition_ns", "load_pf", "offset_mv", "length_scale",
                     "extrapolated", "direct_ns", "predicted_ns", "error_ps", "error_pct", "allowed_ps")
SLOPE_ROW_COLUMNS = ("arc", "table", "transition_ns", "load_pf", "step_mv", "direct_ns_per_v", "model_ns_per_v",
                     "pchip_ns_per_v", "error_pct", "pchip_error_pct")
SAMPLE_CELLS  = ("sg13g2_inv_8", "sg13g2_nand2_1")
MONTE_CARLO_SAMPLE = ("sg13g2_nand2_1",)
RELEASE_CELLS = ("sg13g2_inv_8", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
                 "sg13g2_a221oi_1")


@dataclass
class ArcSweep:
    arc: object
    cell: object
    kind: str
    rows: list
    load_max: float
    fit: object = None
    settling: object = None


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
# Chain steady state
# ----------------------------------------------------------------------------

ADDED_ROUNDS = 3


def steady_points(kit, condition, results, runner, liberty_text, wire_pf, grids):
    """Each cell's NLDM with the chain steady states that lie below its transition index, simulated.

    A point is placed where the tables carried on straight would put the steady state, and
    then simulated, so the steady state itself is always read inside simulated tables.
    """
    updated = []
    for result in results:
        mapping = cell_map(liberty_text, result.name)
        arcs = [arc for pin in result.pins.values() for arc in pin.arcs]
        for rounds in range(ADDED_ROUNDS + 1):
            added = sorted({value for arc in arcs for value in points_below(
                result.transitions, result.loads, arc_tables(result, arc), arc.sense,
                chain_load(result, arc, wire_pf), arc.key)})
            if not added:
                break
            if rounds == ADDED_ROUNDS:
                raise ChainError(f"{result.name}: chain steady state still below the transition axis after "
                                 f"{ADDED_ROUNDS} added points ({', '.join(f'{v:g}' for v in added)} ns)")
            below = sorted(set(result.below_index) | set(added))
            with runner.stage(f"chain steady state of {result.name}"):
                result = nominal_cell(kit, condition, mapping, runner, sorted(set(result.transitions) | set(added)),
                                      result.loads, below_index=below)
        grids[result.name]["below_index"] = list(result.below_index)
        updated.append(result)
    return updated


# ----------------------------------------------------------------------------
# Sensitivity sweep and fit
# ----------------------------------------------------------------------------

def window_stage(kit, condition, results, runner, liberty_text, folder, run_id):
    """Windows from each arc's own transition against the load rule at the corners and middle of its grid.

    An arc with an entry past the bound keeps the load rule in every later stage.
    """
    pairs = []
    for result in results:
        pairs += window_decks(kit, condition, result, cell_map(liberty_text, result.name).load_range[1])
    with runner.stage("window comparison"):
        raw = runner.run([deck for pair in pairs for deck in pair])
    rows = window_rows(pairs, raw, condition.vdd)
    verdict = judge_windows(rows)
    path = write_comparison(folder / "windows.csv", rows, run_id) if folder else None
    return settlings(results, verdict), {
        "file": str(path) if path else None, "entries": verdict["entries"], "decks": 2 * len(pairs),
        "worst": verdict["worst"], "misses": verdict["misses"], "load_rule_arcs": verdict["load_rule_arcs"]}


def sweep(kit, condition, results, runner, spread, liberty_text, settle=None):
    sweeps, batches = [], []
    settle = settle or {}
    for result in results:
        mapping = cell_map(liberty_text, result.name)
        for arc in arcs_of(mapping.name, mapping.output, mapping.function, mapping.inputs):
            sweeps.append(ArcSweep(arc, result, result.pins[arc.pin].sense, [], mapping.load_range[1],
                                   settling=settle.get(arc)))
            batches.append(sensitivity_decks(kit, condition, arc, result, spread, sweeps[-1].load_max,
                                             settling=sweeps[-1].settling))
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "sensitivity sweep")):
        item.rows = lut_rows(decks, raw, condition.vdd, spread)
        shape = tuple(len(axis) for axis in sensitivity_axes(item.cell))
        item.fit = fit_arc(item.rows, spread, shape)
    return sweeps


def tables_kept(sweeps, misses):
    """Sweeps of the arcs whose models meet the held-out and slope bounds, and the keys of the others.

    An arc whose model misses a held-out point or a slope stays out of every written sensitivity table.
    """
    missed = sorted({row["arc"] for row in misses})
    return [item for item in sweeps if item.arc.key not in missed], missed


def table_stem(arc, condition):
    return f"{arc.cell}_{arc.pin}_{arc.side_label.replace('&', '_').replace('!', 'n')}_{condition.name}"


def write_tables(sweeps, folder, condition, run_id, spread):
    files = []
    for item in sweeps:
        arc = item.arc
        stem = table_stem(arc, condition)
        files.append(str(write_lut(folder / "lut" / f"{stem}.csv", arc, condition, run_id,
                                   fitted_rows(item.fit, spread), spread)))
        files.append(str(write_slopes(folder / "fit" / f"{stem}.csv", arc, condition, run_id,
                                            item.fit)))
    return files


# ----------------------------------------------------------------------------
# Direct checks
# ----------------------------------------------------------------------------

def heldout(kit, condition, sweeps, runner, spread, keep_rows=False):
    batches = [heldout_decks(kit, condition, item.arc, item.cell, spread, settling=item.settling) for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "held-out check")):
        rows += heldout_rows(item.arc, item.kind, item.fit, decks, raw, condition.vdd,
                             spread["reference_length_um"])
    result = summary(rows)
    result["failure"] = failure_line(result)
    result["decks"] = sum(len(batch) for batch in batches)
    if keep_rows:
        result["rows"] = rows
    return result


def slope_check(kit, condition, sweeps, runner, spread):
    batches = [slope_decks(kit, condition, item.arc, item.cell, spread, settling=item.settling) for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "slope check")):
        rows += slope_rows(item.arc, item.fit, decks, raw, condition.vdd)
    result = slope_summary(rows)
    result["decks"] = sum(len(batch) for batch in batches)
    return result


def crosscheck(kit, condition, sweeps, runner, spread):
    batches = [crosscheck_decks(kit, condition, item.arc, item.cell, item.fit, spread, settling=item.settling)
               for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "gate-source cross-check")):
        rows += crosscheck_rows(item.arc, item.rows, decks, raw, condition.vdd)
    return {"points": len(rows),
            "worst_value": max(rows, key=lambda row: abs(row["value_difference_pct"])),
            "worst_slope": max(rows, key=lambda row: abs(row["slope_difference_pct"])),
            "rows": rows}


def length_check(kit, condition, sweeps, runner, spread):
    batches = [length_decks(kit, condition, item.arc, item.fit, spread, item.load_max, middle=middle_point(item.cell),
                            settling=item.settling)
               for item in sweeps]
    rows = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "length check")):
        rows += length_rows(item.arc, item.rows, decks, raw, condition.vdd)
    result = length_summary(rows)
    result["decks"] = sum(len(batch) for batch in batches)
    return result


# ----------------------------------------------------------------------------
# Random part and LVF
# ----------------------------------------------------------------------------

def random_part(kit, condition, sweeps, runner, folder, run_id):
    """sigma_r of every arc from the kit's mismatch library, with its files, transients and time."""
    started = time.time()
    before = runner.transients
    laws = read_mismatch(kit.corner_library(), f"{condition.section}_mismatch")
    grids = random_grids(kit, condition, sweeps, laws, runner)
    files = [str(write_random(folder / "random" / f"{table_stem(item.arc, condition)}.csv", item.arc,
                              condition, run_id, grid))
             for item, grid in zip(sweeps, grids)]
    skipped = {item.arc.key: grid.skipped for item, grid in zip(sweeps, grids) if grid.skipped}
    arcs = [random_check_summary(item, grid) for item, grid in zip(sweeps, grids)]
    lost = [arc for arc in arcs if not arc["lvf"]]
    check = {"arcs": arcs, "fell_back": [arc["arc"] for arc in arcs if arc["fell_back"] and not arc["fell_back_between"]],
             "fell_back_between": [arc["arc"] for arc in arcs if arc["fell_back_between"]],
             "own_points": [arc["arc"] for arc in arcs if arc["own_points"]],
             "without_lvf": [{"arc": arc["arc"], "worst": arc["between"]["worst"]} for arc in lost],
             "centres": sum(arc["between"]["centres"] for arc in arcs),
             "points": sum(len(grid.transitions) * len(grid.loads) for grid in grids),
             "transients": {method: sum(arc["transients"][method] for arc in arcs) for method in METHODS},
             "four_everywhere": sum(arc["four_everywhere"] for arc in arcs),
             "pairs": sum(len(grid.directions) for grid in grids),
             "second_directions": sum(len(entry["vectors"]) == 2 for grid in grids for entry in grid.directions)}
    failure = ("reading between entries failed: " + "; ".join(
        f"{arc['arc']} keeps no LVF, {arc['between']['worst']['table']} read {arc['between']['worst']['over']:.2f} "
        f"times its bound off four parameters at {arc['between']['worst']['transition_ns']:.6g} ns, "
        f"{arc['between']['worst']['load_pf']:.6g} pF" for arc in lost)) if lost else None
    return grids, {"files": files, "transients": runner.transients - before, "check": check, "failure": failure,
                   "wall_time_s": round(time.time() - started, 1), "skipped": skipped,
                   "skipped_count": sum(len(names) for names in skipped.values()),
                   "transistor_arcs": sum(len(kit.subckt(item.arc.cell).devices) for item in sweeps)}


def _check_row(row):
    return {key: row[key] for key in ("table", "transition_ns", "load_pf", "reduced_ns", "four_ns",
                                      "error_ps", "allowed_ps")} | {"over": abs(row["error_ps"]) / row["allowed_ps"]}


def _between_row(row):
    return {key: row[key] for key in ("table", "cell", "transition_ns", "load_pf", "predicted_ps", "reading_ns",
                                      "four_ns", "error_ps", "allowed_ps")} | {"over": abs(row["error_ps"]) / row["allowed_ps"]}


def random_check_summary(item, grid):
    """One arc's reduced steps: directions kept, transients by method, the check's worst entry and
    whether the arc fell back to four parameters at every point.

    four_everywhere counts the transients that four parameters at every point would take with the
    same transistors left out, one nominal point and four steps of each kept transistor a deck.
    """
    points = len(grid.transitions) * len(grid.loads)
    kept = len(grid.directions)
    return {"arc": item.arc.key, "cell": item.arc.cell, "points": points, "kept_transistors": kept,
            "second_directions": sum(len(entry["vectors"]) == 2 for entry in grid.directions),
            "bound_ps": grid.bound_ns * 1e3, "transients": dict(grid.transients),
            "four_everywhere": points * (1 + len(PARAMETERS) * kept),
            "check_points": len(grid.rows) // len(TABLES),
            "missed": sum(1 for row in grid.rows if misses(row)), "worst": _check_row(grid.worst),
            "fell_back": grid.fell_back, "fell_back_between": grid.fell_back_between, "lvf": grid.lvf,
            "own_points": grid.own_points,
            "between": {"rounds": [{"round": result["round"], "method": result["method"], "rows": result["rows"],
                                    "missed": result["missed"], "points": result["points"],
                                    "worst": _between_row(result["worst"])}
                                   for result in grid.rounds],
                        "centres": len({(row["transition_ns"], row["load_pf"]) for row in grid.between}),
                        "worst": _between_row(grid.worst_between)}}


def monte_carlo_check(kit, condition, sweeps, grids, runner, cells):
    """The kit's own mismatch Monte Carlo at the middle point of each named cell's first arc."""
    rows, failures = [], []
    for cell in cells:
        number = next(index for index, item in enumerate(sweeps) if item.arc.cell == cell)
        item, grid = sweeps[number], grids[number]
        transition, load = middle_point(item.cell)
        decks = monte_carlo_decks(kit, condition, item.arc, transition, load, item.load_max, settling=item.settling)
        with runner.stage(f"Monte Carlo of {cell}"):
            results = runner.run(decks)
        sigma_mc, samples = monte_carlo_sigma(decks, results, condition.vdd)
        sigma_r = {name: grid.at(name, transition, load) for name in TABLES}
        verdict = compare(sigma_r, sigma_mc)
        rows.append({"arc": item.arc.key, "transition_ns": transition, "load_pf": load, "samples": samples,
                     "seeds": [deck.meta["seed"] for deck in decks], **verdict})
        if verdict["failure"]:
            failures.append(f"{item.arc.key}: {verdict['failure']}")
    return {"rows": rows, "failure": "; ".join(failures) or None}


def lvf_tables(sweeps, grids, card):
    """LVF tables of every timing group; an arc whose reading between entries still misses has none, and
    an arc whose sigma_r grid gained points of its own has tables on them."""
    own, on_grid = {}, {}
    for item, grid in zip(sweeps, grids):
        random = RandomPart(card, item.fit, grid)
        own.setdefault(item.cell.name, {})[item.arc] = own_sigma(item.cell, random) if grid.lvf else None
        if grid.lvf and grid.own_points:
            # only tables with points of their own need their values at the NLDM points as well
            on_grid.setdefault(item.cell.name, {})[item.arc] = arc_sigma(item.cell, random)
    return {item.cell.name: cell_sigmas(item.cell, own[item.cell.name], on_grid.get(item.cell.name))
            for item in sweeps}


def lvf_notes(card, given, library):
    """The Liberty header's account of its LVF sigma."""
    random = ("sigma_r from per-transistor slopes against the kit's mismatch library" if card.random_used ==
              "kit_mismatch" else f"the per-cell threshold sigma {card.nugget_cell_sigma_v * 1e3:.3f} mV converted "
              "from the card's nugget, times each arc's threshold slope")
    return (f"LVF sigma (ocv_sigma_*): the random part alone, {random}, with {card_label(given)}.",
            "It is independent from cell to cell, as OpenSTA's POCV mode takes it. The spatial field",
            f"(sigma_v {card.fields['threshold'].sigma * 1e3:.3f} mV, sigma_l {card.fields['length'].sigma:.5f}) "
            f"is never in LVF: in POCV mode it is carried by the POCV derate script",
            f"(derate derates --mode pocv, tables {library}_pocv.aocv); without LVF use the full script.")


def lvf_hand_check(liberty_path, sweeps, folder, condition, card_path):
    """The hand check on the first arc."""
    if not sweeps:
        return {"rows": [], "arc": None, "failure": "LVF hand check failed: no arc has LVF to check"}
    item = sweeps[0]
    pin = item.cell.pins[item.arc.pin]
    when = item.arc.when if len(pin.arcs) > 1 else None
    stem = table_stem(item.arc, condition)
    result = hand_check(liberty_path.read_text(), item.arc, folder / "fit" / f"{stem}.csv",
                        folder / "random" / f"{stem}.csv", card_path, when)
    result["arc"] = item.arc.key
    return result


def lvf_sta_check(liberty_path, sweeps, grids, folder):
    """OpenSTA's POCV sigma against the project's reading at the worst centre between entries of the first
    arc with LVF whose pin has one timing group."""
    chosen = next(((item, grid) for item, grid in zip(sweeps, grids)
                   if grid.lvf and len(item.cell.pins[item.arc.pin].arcs) == 1), None)
    if chosen is None:
        return {"rows": [], "failure": "POCV reading check failed: no arc with LVF has a pin of one timing group"}
    item, grid = chosen
    worst = grid.worst_between
    try:
        result = sta_check(liberty_path, item.arc.cell, item.arc.pin, item.arc.output, sorted(item.cell.pins),
                           worst["transition_ns"], worst["load_pf"], folder / "pocv_reading")
    except LvfError as error:
        return {"rows": [], "failure": f"POCV reading check failed: {error}"}
    return {**result, "arc": item.arc.key}


# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

def chain_checks(kit, condition, derates, sweeps, card, runner, liberty_path, aocv, folder):
    """The chain Monte Carlo on its cell with OpenSTA's timing of the chain in both modes, and the
    chained-slew checks on theirs, where characterised."""
    by_cell = {derate.cell: derate for derate in derates}
    laws = read_mismatch(kit.corner_library(), f"{condition.section}_mismatch")
    monte_carlo = (chain_monte_carlo(kit, condition, by_cell[CHAIN_CELL], laws, card, runner, SIGMA_MULTIPLE)
                   if CHAIN_CELL in by_cell else None)
    modes = None
    if monte_carlo:
        derate = by_cell[CHAIN_CELL]
        with runner.stage(f"chain of {CHAIN_CELL} in OpenSTA, both timing modes"):
            try:
                modes = timing_modes(folder / "chain_sta", derate.arc, derate.chains["rise"].point, card,
                                     CHAIN_STAGES, liberty_path, aocv["path"], aocv["pocv_path"], monte_carlo,
                                     SIGMA_MULTIPLE)
            except (ScriptError, LvfError) as error:
                # an arc without LVF cannot be timed in POCV mode: the check fails and says why
                modes = {"rows": [], "not_run": str(error),
                         "failure": f"chain timing in both modes could not run: {error}"}
    slews = []
    for cell in SLEW_CELLS:
        if cell in by_cell:
            item = next(item for item in sweeps if item.arc == by_cell[cell].arc)
            slews.append(chained_slew_check(kit, condition, item.cell, by_cell[cell], item.fit, card, runner))
    failures = [check["failure"] for check in [monte_carlo, modes, *slews] if check and check["failure"]]
    return {"monte_carlo": monte_carlo, "timing_modes": modes, "slew": slews,
            "not_run": [name for name in (CHAIN_CELL, *SLEW_CELLS) if name not in by_cell],
            "failure": "; ".join(failures) or None}


def derate_summary(derates, shown=(1, 8, 32)):
    """Chain, operating point and raw and written derates at a few depths, for the report."""
    rows = []
    for derate in derates:
        point = derate.chains["rise"].point
        columns = [DEPTHS.index(depth) for depth in shown]
        rows.append({
            "cell": derate.cell, "arc": derate.arc.key, "sense": derate.arc.sense,
            "load_pf": point.load_pf, "slews_ns": point.slews, "compared": derate.compared,
            "distances_um": list(derate.distances), "depths": list(shown),
            "field_relative": {launch: {field: [chain.field_relative[field][c] for c in columns]
                                        for field in chain.field_relative}
                               for launch, chain in derate.chains.items()},
            "random_relative": {launch: [chain.random_relative[c] for c in columns]
                                for launch, chain in derate.chains.items()},
            **{kind: [[float(row[c]) for c in columns] for row in derate.derates[kind]]
               for kind in ("late_raw", "late", "early_raw", "early")},
            "lvf_relative": [[float(row[c]) for c in columns] for row in derate.lvf],
            "pocv": {kind: [[float(row[c]) for c in columns] for row in derate.pocv[kind]]
                     for kind in ("late_raw", "late", "early_raw", "early")}})
    return rows


def card_label(given):
    """How the outputs name the field card that they used."""
    if given is None:
        return "the default field card, from this run's corner spread"
    return f"the {given.kind} field card {given.path}"


def derate_stage(kept, grids, card, library, condition, run_id, library_dir, label):
    """AOCV tables of every cell from its kept arcs, written and read back for the invariants."""
    started = time.time()
    random = {item.arc: grid for item, grid in grids}
    cells = {}
    for item in kept:
        cells.setdefault(item.cell.name, (item.cell, []))[1].append((item.arc, item.fit, random[item.arc]))
    derates = [cell_derate(cell, items, card) for cell, items in cells.values()]
    random_text = ("the kit's mismatch, sigma_r of each stage" if card.random_used == "kit_mismatch" else
              f"the card's nugget, {card.nugget_cell_sigma_v * 1e3:.3f} mV a cell times each stage's threshold slope")
    paths = {}
    for kind, name in (("full", f"{library}.aocv"), ("pocv", f"{library}_pocv.aocv")):
        use = ("each entry is the raw full entry over 1 + k sigma_r,rel / sqrt(N) late and 1 - k sigma_r,rel / "
               "sqrt(N) early, what this library's LVF alone gives the reference chain, then the depth rule"
               if kind == "pocv" else
               "each entry is 1 + k sigma_rel late and 1 - k sigma_rel early, spatial and random parts together")
        paths[kind] = write_aocv(library_dir / name, library, condition, run_id, GENERATOR,
                                 [table for derate in derates for table in derate_tables(derate, card, kind=kind)],
                                 notes=(f"field card: {label}", f"random part: {random_text}", use),
                                 kind=kind, multiple=SIGMA_MULTIPLE)
    for derate in derates:
        derate_plot(paths["full"].parent / f"{library}_{derate.cell}_aocv.png", derate, DEPTHS,
                    f"{derate.cell} at {condition.name}, run {run_id}")
    message, ok = aocv_check([paths["full"], paths["pocv"]])
    print(f"derate: full and POCV AOCV tables of {len(derates)} cells written to {paths['full']} and "
          f"{paths['pocv']}, {time.time() - started:.1f} s", file=sys.stderr, flush=True)
    return derates, {"path": str(paths["full"]), "pocv_path": str(paths["pocv"]), "invariants": message,
                     "failure": None if ok else message, "multiple": SIGMA_MULTIPLE,
                     "wire_load_pf": card.wire_load_pf}


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def run_identifier(cells, corner_name, kind=""):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256(f"{corner_name}:{','.join(cells)}".encode()).hexdigest()[:6]
    return f"run-{stamp}-{corner_name}-{kind}{digest}"


def library_name(cells, corner_name):
    if tuple(cells) == SAMPLE_CELLS:
        return f"sg13g2_derate_sample_{corner_name}"
    return f"sg13g2_derate_{corner_name}"


def spread_stage(kit, runner, corner_lib=None):
    with runner.stage("corner spread"):
        return corner_spread(kit, runner, corner_lib)


def characterisation_run(kit, condition, cells, runner, out, library_dir, card_path=None):
    """Spread, NLDM, Liberty, sweep and fit, the direct checks, tables, derates and report of one run.

    Without a card the run's own default card, from its corner spread, is used.
    """
    started = time.time()
    run_id = run_identifier(cells, condition.name)
    folder = out / run_id
    liberty_text = kit.liberty(condition.name).read_text()

    spread = spread_stage(kit, runner)
    write_spread(spread, folder / "spread.json")

    given = read_card(card_path) if card_path else None
    card_path = write_card(folder / "card.toml", given or default_card(spread, run_id, GENERATOR))
    card = read_card(card_path)

    results, grids = characterise(kit, condition, cells, runner, liberty_text)
    results = steady_points(kit, condition, results, runner, liberty_text, card.wire_load_pf, grids)
    settle, windows = window_stage(kit, condition, results, runner, liberty_text, folder, run_id)
    sweeps = sweep(kit, condition, results, runner, spread, liberty_text, settle)
    held = heldout(kit, condition, sweeps, runner, spread)
    slopes = slope_check(kit, condition, sweeps, runner, spread)
    crosschecked = crosscheck(kit, condition, sweeps, runner, spread)
    lengths = length_check(kit, condition, sweeps, runner, spread)

    kept, missed = tables_kept(sweeps, held["misses"] + slopes["misses"])
    table_files = write_tables(kept, folder, condition, run_id, spread)

    random_grids_, random = random_part(kit, condition, sweeps, runner, folder, run_id)
    checked = MONTE_CARLO_SAMPLE if tuple(cells) == SAMPLE_CELLS else tuple(cells)
    monte_carlo = monte_carlo_check(kit, condition, sweeps, random_grids_, runner, checked)
    library = library_name(cells, condition.name)
    liberty_path = write_liberty(
        library_dir / f"{library}.lib", library, condition, results, run_id,
        notes=lvf_notes(card, given, library),
        sigmas=lvf_tables(sweeps, random_grids_, card))
    with_lvf = [item for item, grid in zip(sweeps, random_grids_) if grid.lvf]
    hand = lvf_hand_check(liberty_path, [item for item in kept if item in with_lvf] or with_lvf, folder, condition,
                          card_path)
    sta_reading = lvf_sta_check(liberty_path, sweeps, random_grids_, folder)
    derates, aocv = derate_stage(kept, list(zip(sweeps, random_grids_)), card, library, condition, run_id,
                                 library_dir, card_label(given))
    chains = chain_checks(kit, condition, derates, kept, card, runner, liberty_path, aocv, folder)

    report = {
        "run": run_id, "generator": GENERATOR, "corner": condition.name,
        "cells": list(cells), "liberty": str(liberty_path), "tables": table_files, "tables_withheld": missed,
        "grids": grids, "arcs": len(sweeps),
        "lut_rows": {"rows": sum(len(item.rows) for item in sweeps),
                     "extrapolated": sum(row["extrapolated"] for item in sweeps for row in item.rows)},
        "fit_model": MODEL, "fit_slopes": SLOPES,
        "windows": windows, "heldout": held, "slope_check": slopes, "crosscheck": crosschecked, "length_check": lengths,
        "random": random, "monte_carlo": monte_carlo, "lvf_hand_check": hand,
        "lvf_sta_reading": sta_reading, "card": str(card_path),
        "card_given": str(given.path) if given else None, "card_label": card_label(given),
        "aocv": {**aocv, "cells": derate_summary(derates)},
        "chain_checks": chains,
        "transients_simulated": runner.transients, "decks_simulated": runner.simulated,
        "decks_from_cache": runner.cached, "decks_gear": runner.gear, "stages": runner.progress.finished,
        "workers": runner.workers, "cores": len(os.sched_getaffinity(0)),
        "wall_time_s": round(time.time() - started, 1),
        "threshold_span_mv": spread["threshold_span_v"] * 1e3, "length_span": spread["length_span"],
        "not_built": "the path Monte Carlo and the later steps are listed in signoff/pending",
    }
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "report.md").write_text(report_markdown(report))
    return report


def swept(kit, condition, cells, runner):
    """Spread, NLDM, windows and sweep of the cells, as a characterisation run without a card has them.

    The NLDM stage takes the chain steady states of the default card's wire load, so the
    windows and decks are that run's.
    """
    liberty_text = kit.liberty(condition.name).read_text()
    spread = spread_stage(kit, runner)
    results, grids = characterise(kit, condition, cells, runner, liberty_text)
    results = steady_points(kit, condition, results, runner, liberty_text, DEFAULT_WIRE_LOAD_PF, grids)
    settle, _ = window_stage(kit, condition, results, runner, liberty_text, None, None)
    return spread, sweep(kit, condition, results, runner, spread, liberty_text, settle)


def heldout_run(kit, condition, cells, runner, out):
    """The held-out and slope checks alone, with the stages that they need, and their rows."""
    run_id = run_identifier(cells, condition.name, kind="heldout-")
    folder = out / run_id
    spread, sweeps = swept(kit, condition, cells, runner)
    held = heldout(kit, condition, sweeps, runner, spread, keep_rows=True)
    slopes = slope_check(kit, condition, sweeps, runner, spread)
    comments = [f"{{}} of the sensitivity model, generated by snowdrift-derate (derate.flow), run {run_id}",
                f"model: {MODEL}", f"slopes: {SLOPES}"]
    write_table(folder / "heldout.csv", [comments[0].format("held-out check"), *comments[1:]], HELDOUT_COLUMNS,
                held.pop("rows"), digits=8)
    write_table(folder / "slopes.csv", [comments[0].format("slope check"), *comments[1:]], SLOPE_ROW_COLUMNS,
                slopes["rows"], digits=8)
    return run_id, folder, held, slopes


PROBE_ARCS = ("sg13g2_a221oi_1/C1->Y/A1&!A2&B1&!B2", "sg13g2_xor2_1/A->X/!B")


def reduced_probe_run(kit, condition, arc_keys, runner, out):
    """Reduced steps against four parameters at every NLDM entry of the named arcs.

    The cells' NLDM grids, chain steady states and windows are those of a characterisation run
    with the default card's wire load, and each arc's directions come from random_grids.
    """
    started = time.time()
    cells = tuple(dict.fromkeys(key.split("/")[0] for key in arc_keys))
    run_id = run_identifier(arc_keys, condition.name, kind="reduced-probe-")
    folder = out / run_id
    liberty_text = kit.liberty(condition.name).read_text()
    results, grids = characterise(kit, condition, cells, runner, liberty_text)
    results = steady_points(kit, condition, results, runner, liberty_text, DEFAULT_WIRE_LOAD_PF, grids)
    settle, _ = window_stage(kit, condition, results, runner, liberty_text, None, None)
    items = []
    for key in arc_keys:
        result = next(cell for cell in results if cell.name == key.split("/")[0])
        arc = next((arc for pin in result.pins.values() for arc in pin.arcs if arc.key == key), None)
        if arc is None:
            raise ValueError(f"{result.name} has no arc {key}")
        load_max = cell_map(liberty_text, result.name).load_range[1]
        items.append(ArcSweep(arc, result, result.pins[arc.pin].sense, [], load_max, settling=settle[arc]))
    laws = read_mismatch(kit.corner_library(), f"{condition.section}_mismatch")
    random = random_grids(kit, condition, items, laws, runner)

    arcs = []
    for item, grid in zip(items, random):
        both = every_entry(kit, condition, item, laws, grid, runner)
        rows = check_rows(item.arc.key, both["four"], both["reduced"])
        overs = [abs(row["error_ps"]) / row["allowed_ps"] for row in rows]
        arcs.append({"arc": item.arc.key, "points": len(both["four"]), "entries": len(rows),
                     "transitions": list(grid.transitions), "loads": list(grid.loads),
                     "kept_transistors": len(grid.directions), "skipped": grid.skipped,
                     "second_directions": sum(len(entry["vectors"]) == 2 for entry in grid.directions),
                     "bound_ps": grid.bound_ns * 1e3, "worst": _check_row(worst_check(rows)),
                     "past_half": sum(over > 0.5 for over in overs), "past_one": sum(over > 1.0 for over in overs),
                     "four_transients": both["four_transients"], "reduced_transients": both["reduced_transients"],
                     "run_transients": dict(grid.transients), "nine_point_worst": _check_row(grid.worst),
                     "fell_back": grid.fell_back,
                     "by_table": {name: max(over for row, over in zip(rows, overs) if row["table"] == name)
                                  for name in TABLES}})
    result = {"run": run_id, "generator": GENERATOR, "corner": condition.name, "arcs": arcs,
              "transients_simulated": runner.transients, "decks_simulated": runner.simulated,
              "decks_from_cache": runner.cached, "stages": runner.progress.finished, "workers": runner.workers,
              "cores": len(os.sched_getaffinity(0)), "wall_time_s": round(time.time() - started, 1)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(result, indent=2) + "\n")
    (folder / "report.md").write_text(reduced_probe_markdown(result))
    return result


BEND_CELLS = (("sg13g2_inv_8/A->Y/none", "rise_transition", 0.500978, 0.3259),
              ("sg13g2_nand2_1/A->Y/B", "fall_transition", 1.16611, 0.0680513),
              ("sg13g2_nand2_1/B->Y/A", "rise_transition", 1.40233, 0.105059))
SLOPE_PROBE_ARCS = "sg13g2_a21oi_1/B1->"


def bend_rows(kit, condition, runner, random_dir, sample_cells=SAMPLE_CELLS):
    """sigma_r with four parameters at the three points where the former ramp's end bent a transition,
    against the bilinear reading of the sigma_r files in random_dir, in units of max(5 %, 0.1 ps)."""
    liberty_text = kit.liberty(condition.name).read_text()
    laws = read_mismatch(kit.corner_library(), f"{condition.section}_mismatch")
    decks, wanted = [], []
    for key, name, transition, load in BEND_CELLS:
        cell = key.split("/")[0]
        mapping = cell_map(liberty_text, cell)
        arc = next(arc for arc in arcs_of(mapping.name, mapping.output, mapping.function, mapping.inputs)
                   if arc.key == key)
        steps = device_steps(kit.subckt(cell), laws)
        decks.append(slope_deck(kit, condition, arc, transition, load, mapping.load_range[1], steps))
        wanted.append((arc, name, transition, load))
    with runner.stage("sigma_r with four parameters at the three former bend points"):
        results = runner.run(decks)
    rows = []
    for (arc, name, transition, load), deck, raw in zip(wanted, decks, results):
        truth = random_sigma(step_changes(deck, raw, condition.vdd))[name]
        entries = read_random(Path(random_dir) / f"{table_stem(arc, condition)}.csv")
        transitions = sorted({point[0] for point in entries})
        loads = sorted({point[1] for point in entries})
        table = np.array([[entries[(t, c)][f"{name}_ns"] for c in loads] for t in transitions])
        reading = float(lookup(transitions, loads, table, transition, load))
        allowed = max(CHECK_LIMIT_PS, CHECK_LIMIT_PCT / 100.0 * truth * 1e3)
        rows.append({"arc": arc.key, "table": name, "transition_ns": transition, "load_pf": load,
                     "four_ns": truth, "reading_ns": reading, "error_ps": (reading - truth) * 1e3,
                     "allowed_ps": allowed, "over": abs(reading - truth) * 1e3 / allowed,
                     "random_dir": str(random_dir)})
    return rows


def driver_probe_run(kit, condition, runner, out, grids_from=None):
    """The check between entries on every sample arc (the sample's NLDM, windows, sweep and sigma_r, as a
    characterisation run has them), the held-out and slope checks of sg13g2_a21oi_1 and the three former
    bend points, under the driver table in use.

    With grids_from (a former run folder) only the bend points run, read against that run's files.
    """
    started = time.time()
    shape = driver_shape()
    run_id = run_identifier(("driver-probe", shape.digest), condition.name, kind="driver-probe-")
    folder = out / run_id
    result = {"run": run_id, "generator": GENERATOR, "corner": condition.name,
              "driver": {"digest": shape.digest, "run": shape.run, "points": len(shape.times),
                         "duration": shape.duration, "table": str(table_in_use())}}
    if grids_from is None:
        _, sweeps = swept(kit, condition, SAMPLE_CELLS, runner)
        _, random = random_part(kit, condition, sweeps, runner, folder, run_id)
        result["sample_run"] = run_id
        result["between"] = [{"arc": arc["arc"], "rounds": arc["between"]["rounds"], "lvf": arc["lvf"],
                              "fell_back": arc["fell_back"], "nine_point_worst": arc["worst"]["over"]}
                             for arc in random["check"]["arcs"]]
        try:
            _, _, held, slopes = heldout_run(kit, condition, ("sg13g2_a21oi_1",), runner, out)
        except DeckError as error:
            # a deck that no integration runs is the probe's finding at this count, not a crash
            result["slopes"] = {"failure": str(error), "limit_pct": SLOPE_LIMIT_PCT}
        else:
            result["slopes"] = {"rows": [row for row in slopes["rows"] if row["arc"].startswith(SLOPE_PROBE_ARCS)],
                                "worst_pct": max(abs(row["error_pct"]) for row in slopes["rows"]),
                                "limit_pct": SLOPE_LIMIT_PCT}
            result["heldout_worst"] = held.get("worst")
        grids_from = folder / "random"
    else:
        result["grids_run"] = Path(grids_from).name
        grids_from = Path(grids_from) / "random"
    result["bends"] = bend_rows(kit, condition, runner, grids_from)
    result.update(transients_simulated=runner.transients, decks_simulated=runner.simulated,
                  decks_from_cache=runner.cached, workers=runner.workers, cores=len(os.sched_getaffinity(0)),
                  wall_time_s=round(time.time() - started, 1))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.json").write_text(json.dumps(result, indent=2, default=float) + "\n")
    return result


def fit_probe_run(kit, cells, runner, out, corners=PROBE_CORNERS):
    """The cubic and the piecewise model against direct runs at each cell's worst tt held-out places.

    The places come from the held-out check of the cubic at tt. At each place and corner the
    sweep runs at the place itself, so no interpolation between sensitivity points enters, and the
    direct runs lie at offsets and lengths that the held-out check never uses.
    """
    started = time.time()
    run_id = run_identifier(cells, "-".join(corners), kind="probe-")
    folder = out / run_id
    tt = corner("tt")
    spread, sweeps = swept(kit, tt, cells, runner)

    # places of the cubic's worst tt held-out points
    batches = [heldout_decks(kit, tt, item.arc, item.cell, spread, settling=item.settling) for item in sweeps]
    held = []
    for item, decks, raw in zip(sweeps, batches, _batched(runner, batches, "held-out check of the cubic at tt")):
        cubic = CubicFit(item.rows, spread, tuple(len(axis) for axis in sensitivity_axes(item.cell)))
        held += heldout_rows(item.arc, item.kind, cubic, decks, raw, tt.vdd, spread["reference_length_um"])
    by_key = {item.arc.key: item for item in sweeps}
    places = [dict(row, arc=by_key[row["arc"]].arc, load_max=by_key[row["arc"]].load_max,
                   tt_heldout={key: row[key] for key in ("table", "offset_mv", "length_scale", "error_ps",
                                                         "allowed_ps", "place")})
              for row in worst_places(held)]

    # every place at every corner
    rows, slopes, failed = [], [], []
    for name in corners:
        condition = corner(name)
        batches = [probe_decks(kit, condition, place["arc"], place["transition_ns"], place["load_pf"],
                               place["load_max"], spread) for place in places]
        flat = [list(batch.values()) for batch in batches]
        for place, batch, raw in zip(places, batches, _batched(runner, flat, f"probe decks at {name}")):
            try:
                found, found_slopes = probe_rows(place, name, batch, raw, condition.vdd, spread)
            except (ArcError, DirectError) as error:
                failed.append({"arc": place["arc"].key, "corner": name, "transition_ns": place["transition_ns"],
                               "load_pf": place["load_pf"], "error": str(error)})
                continue
            rows += found
            slopes += found_slopes
    verdict = judge_probe(rows, slopes)
    comments = [f"probe of the sensitivity models, generated by snowdrift-derate (derate.cells.fitprobe), run {run_id}",
                "errors are model minus direct, in ps; allowed is 5 % of the direct value or 2 ps, whichever is larger"]
    rows_path = write_rows(folder / "probe.csv", PROBE_COLUMNS, rows, comments)
    write_rows(folder / "probe_worst.csv", PROBE_COLUMNS, worst_rows(rows),
               [comments[0], "the worst value of each model at every place, corner and table", comments[1]])
    slopes_path = write_rows(folder / "probe_slopes.csv", SLOPE_COLUMNS, slopes,
                             [comments[0], "slopes at v = 0 in ns/V; direct is the central difference of runs at "
                                           f"+/-{SLOPE_STEP:g} of the span"])
    result = {"run": run_id, "generator": GENERATOR, "cells": list(cells), "corners": list(corners),
              "threshold_span_mv": spread["threshold_span_v"] * 1e3, "length_axis": spread["length_axis"],
              "slopes_rule": SLOPES, "places": [{key: value for key, value in place.items() if key not in ("arc",)} | {"arc": place["arc"].key}
                         for place in places],
              "failed": failed, "rows_file": str(rows_path), "slopes_file": str(slopes_path),
              "stages": runner.progress.finished, "workers": runner.workers,
              "cores": len(os.sched_getaffinity(0)), "transients_simulated": runner.transients,
              "decks_simulated": runner.simulated, "decks_from_cache": runner.cached,
              "wall_time_s": round(time.time() - started, 1), **verdict}
    (folder / "probe.json").write_text(json.dumps(result, indent=2, default=str) + "\n")
    (folder / "probe.md").write_text(probe_markdown(result))
    return result


def step_study_run(kit, condition, cells, out, workers=None, scheduler=None, decks="arc", cache=None):
    """The step study of every arc of the cells on the arc decks or the direct decks, with its rows,
    report and judgement.

    The study's runner has a cache of its own in the run folder, so every deck is simulated and timed.
    The direct decks take each arc's window, so their study first runs the NLDM stage and the window
    comparison, from the cache where given.
    """
    started = time.time()
    run_id = run_identifier(cells, condition.name, kind="step-" if decks == "arc" else "direct-step-")
    folder = out / run_id
    liberty_text = kit.liberty(condition.name).read_text()
    settle, windows = None, None
    if decks == "direct":
        main = Runner(kit, cache_dir=cache, run_root=folder / "run", workers=workers, scheduler=scheduler)
        results, grids = characterise(kit, condition, cells, main, liberty_text)
        results = steady_points(kit, condition, results, main, liberty_text, DEFAULT_WIRE_LOAD_PF, grids)
        settle, windows = window_stage(kit, condition, results, main, liberty_text, folder, run_id)
    elif decks != "arc":
        raise ValueError(f"deck kind {decks!r} is neither arc nor direct")
    runner = Runner(kit, cache_dir=folder / "cache", run_root=folder / "run", workers=workers,
                    scheduler=scheduler)
    result = study(kit, condition, liberty_text, cells, runner, settle)
    result.update(run=run_id, generator=GENERATOR, corner=condition.name, windows=windows,
                  cells=list(cells), folder=str(folder), wall_time_s=round(time.time() - started, 1))
    write_study(folder / "step_study.csv", result["rows"], run_id, decks)
    (folder / "step_study.md").write_text(study_markdown(result))
    return result


# ----------------------------------------------------------------------------
# Field
# ----------------------------------------------------------------------------

def default_card_run(kit, runner, out):
    """The default card from the corner spread of this kit."""
    spread = spread_stage(kit, runner)
    run_id = run_identifier(("default-card",), "tt", kind="card-")
    return write_card(out, default_card(spread, run_id, GENERATOR)), run_id


def _truth(card_path, die_map):
    card = read_card(card_path)
    item = card.fields["threshold"]
    scale = abs(die_map.sensitivity_per_v)
    text = (f"length {item.params['length_um']:g} um" if item.model == "exponential" else
            f"range {item.params['range_um']:g} um, smoothness {item.params['smoothness']:g}")
    return {"path": str(card_path), "model": item.model, "correlation": text, "sigma": item.sigma * scale,
            "tau": item.nugget * scale, "effective_range_um": effective_range(item.model, item.params)}


def kit_random_sigmas(kit, cell, section="mos_tt_mismatch"):
    """Each transistor's threshold sigma in the kit's mismatch library, for a cell of the kit."""
    laws = read_mismatch(kit.corner_library(), section)
    return [{"device": device.name, "model": device.model, "w_um": device.w_um, "l_um": device.l_um,
             "delvto_sigma_v": laws[device.model].sigmas(device)["delvto"]}
            for device in kit.subckt(cell).devices]


def field_fit_run(map_path, out, base_path, truth_path=None, kit=None, cell=None):
    """Fits of one die map, its card, report and variogram plot in a run folder of their own.

    With a kit and the tile's cell, the kit's threshold sigma of each of the cell's transistors
    is reported beside the random sigma converted from the nugget.
    """
    started = time.time()
    die_map = read_map(map_path)
    base = read_card(base_path)
    kit_sigmas = kit_random_sigmas(kit, cell) if cell else None
    run_id = run_identifier((str(map_path),), "field", kind="fit-")
    folder = out / run_id
    analysis = analyse(die_map)
    card_path = write_card(folder / "card.toml", fitted_card(analysis, base, run_id, GENERATOR))
    plot_path = variogram_plot(folder / "variogram.png", analysis, f"{map_path}, run {run_id}")
    truth = _truth(truth_path, die_map) if truth_path else None
    analysis.update(run=run_id, generator=GENERATOR, wall_time_s=round(time.time() - started, 1), truth=truth,
                    cell=cell, kit_sigmas=kit_sigmas,
                    nugget_cell_sigma_v=read_card(card_path).nugget_cell_sigma_v)
    (folder / "report.json").write_text(json.dumps(analysis, indent=2, default=float) + "\n")
    (folder / "report.md").write_text(field_markdown(analysis, run_id, GENERATOR, card_path, plot_path, truth))
    return analysis, folder


def split_run(map_path, out):
    """The talk's variance split of a multi-die map, with the repaired site correlation."""
    die_map = read_map(map_path)
    x_um, y_um, values = aligned(die_map)
    run_id = run_identifier((str(map_path),), "field", kind="split-")
    folder = out / run_id
    fitted = split(x_um, y_um, values)
    measured, repair = measured_correlation(values, f"site correlation of {map_path}")
    names = [f"x{int(round(x / die_map.pitch_um))}y{int(round(y / die_map.pitch_um))}" for x, y in zip(x_um, y_um)]
    matrix_path = write_table(folder / "correlation.csv",
                              [f"site correlation of {map_path}, repaired to the nearest correlation matrix, "
                               f"generated by {GENERATOR} (derate.field.repair)", f"run: {run_id}"],
                              ["site", *names],
                              [{"site": name, **dict(zip(names, (float(v) for v in row)))}
                               for name, row in zip(names, repair.matrix)], digits=9)
    result = {"run": run_id, "generator": GENERATOR, "map": str(map_path), "unit": die_map.unit,
              "matrix": str(matrix_path), "split": dict(vars(fitted)),
              "repair": {key: value for key, value in vars(repair).items() if key != "matrix"}}
    (folder / "split.json").write_text(json.dumps(result, indent=2) + "\n")
    (folder / "report.md").write_text(split_markdown(result))
    return result, folder


def accuracy_run(out, repeats=accuracy.REPEATS):
    """The talk's extraction-accuracy experiment on the project's own synthesis."""
    started = time.time()
    run_id = run_identifier(("accuracy",), "field", kind="accuracy-")
    folder = out / run_id
    rows = accuracy.study(repeats, progress=lambda row: print(
        f"derate: accuracy study, {row['dies']} dies, {row['sites']} sites, noise {row['noise']:.0%} done",
        file=sys.stderr, flush=True))
    study = {
        "run": run_id, "generator": GENERATOR, "rows": rows, "repeats": repeats,
        "seeds": f"{accuracy.FIRST_SEED} to {accuracy.FIRST_SEED + repeats - 1}, the same in every row",
        "layouts": ", ".join(f"{count} ({columns} x {rows_} evenly over the 18 x 11 grid at 100 um)"
                             for count, (columns, rows_) in accuracy.LAYOUTS.items()),
        "sigmas": f"{accuracy.SIGMA_GLOBAL:g}, {accuracy.SIGMA_SPATIAL:g} and {accuracy.SIGMA_RANDOM:g}",
        "correlation": f"exp(-v / {accuracy.LENGTH_UM:g} um), the Bessel family at s = 1.5; mean over the "
                       "site pairs " + ", ".join(f"{accuracy.mean_pair_correlation(count):.3f} ({count} sites)"
                                                for count in accuracy.LAYOUTS),
        "noise": "white, with a sigma of the noise level times the total sigma of one site "
                 f"({accuracy.total_sigma():.4g})",
        "beyond": accuracy.beyond_talk(rows), "wall_time_s": round(time.time() - started, 1)}
    write_table(folder / "accuracy.csv", [f"extraction accuracy study, generated by {GENERATOR} "
                                          f"(derate.field.accuracy)", f"run: {run_id}"],
                list(rows[0]), rows, digits=6)
    (folder / "accuracy.md").write_text(accuracy_markdown(study))
    return study, folder


# ----------------------------------------------------------------------------
# Derate script
# ----------------------------------------------------------------------------

SIX_CELL_LIBRARY = "lib/sg13g2_derate_tt.lib"
SIX_CELL_TABLES  = "lib/sg13g2_derate_tt.aocv"
SCRIPT_MODES     = ("full", "pocv")


def pocv_tables_of(tables):
    """The POCV table file that the library writes beside its full one."""
    path = Path(tables)
    return path.with_name(f"{path.stem}_pocv{path.suffix}")


def derate_script_run(netlist, placement, out, card_path=None, sdc=None, liberty=SIX_CELL_LIBRARY,
                      tables=SIX_CELL_TABLES, mode="full", pocv_tables=None):
    """The script of one placed netlist in one timing mode, its invariant check and OpenSTA's reading
    at one instance. tables names the full tables; the POCV mode also reads the POCV tables."""
    if mode not in SCRIPT_MODES:
        raise ValueError(f"mode {mode!r} is neither full nor pocv")
    started = time.time()
    card = read_card(card_path or DEFAULT_CARD)
    run_id = run_identifier((str(netlist), str(placement), mode), "tt", kind="derates-")
    folder = Path(out) / run_id
    pocv = Path(pocv_tables or pocv_tables_of(tables)) if mode == "pocv" else None
    use = (["for plain graph-based timing without LVF: use these derates or LVF with POCV on a path, never both"]
           if mode == "full" else
           [f"for OpenSTA's POCV mode (sta::set_pocv_mode normal) with the LVF of {liberty} only,",
            "never with the full script: LVF carries the random part and these derates the rest,",
            "each the full margin scaled by the ratio over the factor that the instance's own LVF gives",
            "a path of its depth at its point, floored at the POCV table"])
    header = [f"set_timing_derate script, generated by {GENERATOR} (derate.derates.script)",
              f"run: {run_id}", f"netlist: {netlist}", f"placement: {placement}",
              f"library: {liberty}", f"tables: {tables}" + (f" and {pocv}" if pocv else ""),
              f"field card: {card_label(card) if card_path else 'the default field card ' + DEFAULT_CARD}",
              "each instance: the smallest depth and path distance of the paths through it, and the ratio of its",
              "whole relative sigma at its own transition and load from OpenSTA to the chain's, floored at 1",
              *use]
    result = derate_script(netlist, placement, liberty, tables, card, sdc, folder / f"derates_{mode}.tcl", header,
                           pocv_path=pocv)
    message, ok = script_check(result["script"], [pocv or tables])
    reading = None
    if sdc:
        chosen = max(result["entries"], key=lambda entry: (entry.late, entry.place.instance))
        output = next(pin for pin, item in result["netlist"].instances[chosen.place.instance].pins.items()
                      if item.direction == "output")
        reading = opensta_reading(result["netlist"], liberty, sdc, result["script"], chosen.place.instance, output,
                                  chosen.late, chosen.early)
    rows = [{"instance": entry.place.instance, "cell": entry.place.cell, "depth": entry.place.depth,
             "table_depth": entry.depth, "distance_um": entry.place.distance, "paths": entry.place.paths,
             "enumerated": entry.place.enumerated, "forced": entry.place.forced, "ratio": entry.ratio,
             "table_late": entry.table_late, "table_early": entry.table_early, "late": entry.late,
             "early": entry.early, "full_late": entry.full_late, "full_early": entry.full_early,
             "lvf_late": entry.lvf_late, "lvf_early": entry.lvf_early} for entry in result["entries"]]
    report = {"run": run_id, "generator": GENERATOR, "mode": mode, "script": str(result["script"]), "rows": rows,
              "forced": result["forced"], "compared": result["compared"], "invariants": message,
              "failure": None if ok else message, "reading": reading,
              "wall_time_s": round(time.time() - started, 1)}
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


# ----------------------------------------------------------------------------
# Path check
# ----------------------------------------------------------------------------

PATH_CONFIG = "designs/path_check.toml"


def path_check_run(kit, config_path, runner, out, worst=None, library=None):
    """Mapping and the nominal path gate, with report.json and report.md in the run's folder."""
    config = read_path_config(config_path)
    run_id = run_identifier((str(config_path), str(worst), str(library)), "tt", kind="path-")
    folder = Path(out) / run_id
    report = path_check(kit, config, runner, folder, worst, library,
                        progress=lambda text: print(f"derate: {text}", file=sys.stderr, flush=True))
    report = {"run": run_id, "generator": GENERATOR, "design": str(config.verilog), "abc_script": ABC_SCRIPT,
              "config": str(config_path), **report}
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "report.md").write_text(path_markdown(report))
    return report, folder
