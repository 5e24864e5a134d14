# ============================================================================
# cli.py : derate command line
# ============================================================================

import argparse
import hashlib
import json
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from . import __version__
from .arcs import arcs_of, cell_map
from .kit import Kit, KitError, corner
from .liberty import write_liberty
from .nldm import ArcError, geometric_grid, nominal_cell, refine_grid, sensitivity_axis
from .sensitivity import lut_rows, sensitivity_decks, slope_crosscheck, write_lut
from .spread import SpreadError, corner_spread, write_spread
from .sweep import DeckError, Runner

SAMPLE_CELLS = ("sg13g2_inv_8", "sg13g2_nand2_1")
CROSSCHECK_CELL = "sg13g2_nand2_1"


def run_identifier(cells, corner_name):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256(f"{corner_name}:{','.join(cells)}".encode()).hexdigest()[:6]
    return f"run-{stamp}-{corner_name}-{digest}"


def library_name(cells, corner_name):
    kind = "sample" if tuple(cells) == SAMPLE_CELLS else "lib"
    return f"sg13g2_derate_{kind}_{corner_name}"


# ----------------------------------------------------------------------------
# derate spread
# ----------------------------------------------------------------------------

def command_spread(arguments):
    kit = Kit(arguments.kit)
    runner = Runner(kit, cache_dir=arguments.cache, workers=arguments.workers)
    spread = corner_spread(kit, runner, arguments.corner_lib)
    write_spread(spread, arguments.out)
    print(f"threshold span {spread['threshold_span_v'] * 1e3:.2f} mV, length span "
          f"{spread['length_span']:.4f}, length axis "
          f"{', '.join(f'{value:.4f}' for value in spread['length_axis'])}; written to {arguments.out}")
    return 0


# ----------------------------------------------------------------------------
# derate run
# ----------------------------------------------------------------------------

def command_run(arguments):
    started = time.time()
    kit = Kit(arguments.kit)
    condition = corner(arguments.corner)
    cells = tuple(arguments.cells)
    run_id = run_identifier(cells, condition.name)
    folder = Path(arguments.out) / run_id
    runner = Runner(kit, cache_dir=arguments.cache, workers=arguments.workers)
    liberty_text = kit.liberty(condition.name).read_text()

    # corner spread
    spread = corner_spread(kit, runner)
    write_spread(spread, folder / "spread.json")

    # NLDM with grid refinement
    results, grids, lut_files = [], {}, []
    for cell in cells:
        mapping = cell_map(liberty_text, cell)
        transitions, loads, history, misses = refine_grid(
            kit, condition, mapping, runner,
            geometric_grid(*mapping.transition_range), geometric_grid(*mapping.load_range))
        grids[cell] = {"transitions": len(transitions), "loads": len(loads),
                       "rounds": history, "misses_left": misses}
        results.append(nominal_cell(kit, condition, mapping, runner, transitions, loads))

    # sensitivity LUT
    batches = []
    for cell, result in zip(cells, results):
        mapping = cell_map(liberty_text, cell)
        for arc in arcs_of(mapping.name, mapping.output, mapping.function, mapping.inputs):
            batches.append((arc, result, sensitivity_decks(kit, condition, arc, result, spread,
                                                           mapping.load_range[1])))
    outcomes = iter(runner.run([deck for _, _, decks in batches for deck in decks]))

    crosscheck = None
    lut_count = {"rows": 0, "extrapolated": 0}
    for arc, result, decks in batches:
        rows = lut_rows(decks, [next(outcomes) for _ in decks], condition.vdd, spread)
        lut_count["rows"] += len(rows)
        lut_count["extrapolated"] += sum(row["extrapolated"] for row in rows)
        side = arc.side_label.replace("&", "_").replace("!", "n")
        path = folder / "lut" / f"{arc.cell}_{arc.pin}_{side}_{condition.name}.csv"
        lut_files.append(str(write_lut(path, arc, condition, run_id, rows, spread)))
        if crosscheck is None and arc.cell == CROSSCHECK_CELL:
            transition = sensitivity_axis(result.transitions)[1]
            load = sensitivity_axis(result.loads)[1]
            table, step = slope_crosscheck(kit, condition, arc, rows, transition, load, spread,
                                           folder / "gate_source")
            crosscheck = {"arc": arc.key, "transition_ns": transition, "load_pf": load,
                          "offset_mv": step, "tables": table}
    if crosscheck is None:
        print(f"derate: no {CROSSCHECK_CELL} arc in this run, so the slope cross-check was not run")

    # Liberty
    library = library_name(cells, condition.name)
    liberty_path = write_liberty(Path(arguments.library_dir) / f"{library}.lib", library,
                                 condition, results, run_id)

    elapsed = time.time() - started
    report = {
        "run": run_id, "generator": f"snowdrift-derate {__version__}", "corner": condition.name,
        "cells": list(cells), "liberty": str(liberty_path), "luts": lut_files,
        "grids": grids, "slope_crosscheck": crosscheck, "lut_rows": lut_count,
        "transients_simulated": runner.transients, "decks_simulated": runner.simulated,
        "decks_from_cache": runner.cached, "wall_time_s": round(elapsed, 1),
        "threshold_span_mv": spread["threshold_span_v"] * 1e3, "length_span": spread["length_span"],
        "not_built": "stages 5 to 7 (field fit, synthesis, derates) are listed in signoff/pending",
    }
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "report.md").write_text(report_markdown(report))
    print_summary(report)
    return 0


def report_markdown(report):
    lines = [
        f"# Sample characterisation, run {report['run']}",
        "",
        f"Generated by {report['generator']} (derate.cli, `derate run`). Regenerate, never edit.",
        "",
        "## 1 Run",
        "",
        f"The run characterised {', '.join(report['cells'])} at {report['corner']} and simulated "
        f"{report['transients_simulated']} transients in {report['decks_simulated']} decks "
        f"({report['decks_from_cache']} decks came from the cache) in {report['wall_time_s']} s. "
        f"The threshold span was {report['threshold_span_mv']:.2f} mV and the length span "
        f"{report['length_span']:.4f}. Of the {report['lut_rows']['rows']} LUT rows, "
        f"{report['lut_rows']['extrapolated']} lie below L = 0.13 um and are flagged as model extrapolation.",
        "",
        "## 2 NLDM grids",
        "",
        "Each round below simulated the linear middle of every grid cell and counted the "
        "table entries whose bilinear interpolation missed 2.5 % or 1 ps.",
        "",
        "| Cell | Round | Transitions | Loads | Misses | Worst (%) |",
        "|---|---|---|---|---|---|",
    ]
    for cell, grid in report["grids"].items():
        for number, round_ in enumerate(grid["rounds"], start=1):
            lines.append(f"| {cell} | {number} | {round_['transitions']} | {round_['loads']} | "
                         f"{round_['misses']} | {round_['worst_pct']:.2f} |")
    check = report["slope_crosscheck"]
    if check:
        lines += [
            "",
            "## 3 Threshold slope against gate sources",
            "",
            f"The LUT's threshold slope of {check['arc']} at {check['transition_ns']:g} ns and "
            f"{check['load_pf']:g} pF, taken between offsets of -{check['offset_mv']:.2f} mV and "
            f"+{check['offset_mv']:.2f} mV, is compared below with direct runs that apply the offset "
            "by a DC source in series with every gate.",
            "",
            "| Table | LUT (ps/V) | Gate source (ps/V) | Slope difference (%) | Value difference (%) |",
            "|---|---|---|---|---|",
        ]
        for row in check["tables"]:
            lines.append(f"| {row['table']} | {row['lut_ns_per_v'] * 1e3:.3f} | "
                         f"{row['gate_source_ns_per_v'] * 1e3:.3f} | {row['difference_pct']:+.3f} | "
                         f"{row['value_difference_pct']:+.3f} |")
    lines += ["", f"Not built in this run: {report['not_built']}.", ""]
    return "\n".join(lines)


def print_summary(report):
    print(f"run {report['run']}: {', '.join(report['cells'])} at {report['corner']}")
    for cell, grid in report["grids"].items():
        print(f"  {cell}: grid {grid['transitions']} x {grid['loads']}, "
              f"{len(grid['misses_left'])} interpolation misses left")
    check = report["slope_crosscheck"] or {"tables": []}
    for row in check["tables"]:
        print(f"  threshold slope {row['table']:<16} LUT {row['lut_ns_per_v'] * 1e3:9.3f} ps/V, "
              f"gate source {row['gate_source_ns_per_v'] * 1e3:9.3f} ps/V, "
              f"slope difference {row['difference_pct']:+.3f} %, "
              f"value difference {row['value_difference_pct']:+.3f} %")
    print(f"  liberty {report['liberty']}")
    print(f"  {report['transients_simulated']} transients in {report['decks_simulated']} decks, "
          f"{report['decks_from_cache']} decks from cache, {report['wall_time_s']} s")
    print(f"  {report['not_built']}")


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="derate", description="distance-aware derates for ihp-sg13g2")
    top.add_argument("--kit", default="ihp-sg13g2")
    top.add_argument("--cache", default=None, help="deck cache folder (default build/cache)")
    top.add_argument("--workers", type=int, default=None, help="ngspice processes (default: cores)")
    commands = top.add_subparsers(dest="command", required=True)

    spread = commands.add_parser("spread", help="threshold and length spans from cornerMOSlv")
    spread.add_argument("--corner-lib", default=None)
    spread.add_argument("--out", default="build/spread.json")
    spread.set_defaults(handler=command_spread)

    run = commands.add_parser("run", help="spread, NLDM, sensitivity LUT and Liberty")
    run.add_argument("--cells", nargs="+", default=list(SAMPLE_CELLS))
    run.add_argument("--corner", default="tt")
    run.add_argument("--out", default="build/derate")
    run.add_argument("--library-dir", default="build/lib")
    run.set_defaults(handler=command_run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, SpreadError, DeckError, ArcError, ValueError) as error:
        print(f"derate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
