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
from . import flow
from .direct import DirectError
from .heldout import LENGTH_LIMIT_PCT, LIMIT_PCT, LIMIT_PS, HeldoutError
from .kit import Kit, KitError, corner
from .liberty import write_liberty
from .nldm import ArcError
from .spread import SpreadError, corner_spread, write_spread
from .sweep import DeckError, Runner

SAMPLE_CELLS = ("sg13g2_inv_8", "sg13g2_nand2_1")


def run_identifier(cells, corner_name):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256(f"{corner_name}:{','.join(cells)}".encode()).hexdigest()[:6]
    return f"run-{stamp}-{corner_name}-{digest}"


def library_name(cells, corner_name):
    if tuple(cells) == SAMPLE_CELLS:
        return f"sg13g2_derate_sample_{corner_name}"
    return f"sg13g2_derate_{corner_name}"


def make_runner(kit, arguments):
    return Runner(kit, cache_dir=arguments.cache, workers=arguments.workers, scheduler=arguments.scheduler)


def spread_stage(kit, runner, corner_lib=None):
    with runner.stage("corner spread"):
        return corner_spread(kit, runner, corner_lib)


# ----------------------------------------------------------------------------
# derate spread
# ----------------------------------------------------------------------------

def command_spread(arguments):
    kit = Kit(arguments.kit)
    runner = make_runner(kit, arguments)
    spread = spread_stage(kit, runner, arguments.corner_lib)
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
    runner = make_runner(kit, arguments)
    liberty_text = kit.liberty(condition.name).read_text()

    spread = spread_stage(kit, runner)
    write_spread(spread, folder / "spread.json")

    results, grids = flow.characterise(kit, condition, cells, runner, liberty_text)
    library = library_name(cells, condition.name)
    liberty_path = write_liberty(Path(arguments.library_dir) / f"{library}.lib", library,
                                 condition, results, run_id)
    print(f"derate: {liberty_path} written, sensitivity sweep of {len(cells)} cells follows", flush=True)

    sweeps = flow.sweep(kit, condition, results, runner, spread, liberty_text)
    table_files = flow.write_tables(sweeps, folder, condition, run_id, spread)
    heldout = flow.heldout(kit, condition, sweeps, runner, spread)
    crosscheck = flow.crosscheck(kit, condition, sweeps, runner, spread)
    length_check = flow.length_check(kit, condition, sweeps, runner, spread)

    report = {
        "run": run_id, "generator": f"snowdrift-derate {__version__}", "corner": condition.name,
        "cells": list(cells), "liberty": str(liberty_path), "tables": table_files,
        "grids": grids, "arcs": len(sweeps),
        "lut_rows": {"rows": sum(len(item.rows) for item in sweeps),
                     "extrapolated": sum(row["extrapolated"] for item in sweeps for row in item.rows)},
        "fit_rms_ps": max(float(item.fit.rms[name].max()) for item in sweeps for name in item.fit.rms) * 1e3,
        "heldout": heldout, "crosscheck": crosscheck, "length_check": length_check,
        "transients_simulated": runner.transients, "decks_simulated": runner.simulated,
        "decks_from_cache": runner.cached, "decks_gear": runner.gear,
        "wall_time_s": round(time.time() - started, 1),
        "threshold_span_mv": spread["threshold_span_v"] * 1e3, "length_span": spread["length_span"],
        "not_built": "LVF and stages 5 to 7 (field fit, synthesis, derates) are listed in signoff/pending",
    }
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "report.md").write_text(report_markdown(report))
    print_summary(report)
    failures = [check["failure"] for check in (heldout, length_check) if check["failure"]]
    for failure in failures:
        print(f"derate: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# derate heldout
# ----------------------------------------------------------------------------

def command_heldout(arguments):
    kit = Kit(arguments.kit)
    condition = corner(arguments.corner)
    runner = make_runner(kit, arguments)
    liberty_text = kit.liberty(condition.name).read_text()

    spread = spread_stage(kit, runner)
    results, _ = flow.characterise(kit, condition, tuple(arguments.cells), runner, liberty_text)
    sweeps = flow.sweep(kit, condition, results, runner, spread, liberty_text)
    heldout = flow.heldout(kit, condition, sweeps, runner, spread)
    for row in heldout["worst"]:
        print(heldout_line(row))
    if heldout["failure"]:
        print(f"derate: {heldout['failure']}", file=sys.stderr)
        return 1
    print(f"held-out check passed: {heldout['points']} points within {LIMIT_PCT:g} % or {LIMIT_PS:g} ps")
    return 0


# ----------------------------------------------------------------------------
# derate report
# ----------------------------------------------------------------------------

def command_report(arguments):
    folder = Path(arguments.folder)
    source = folder / "report.json"
    if not source.is_file():
        raise ValueError(f"no report.json in {folder}")
    (folder / "report.md").write_text(report_markdown(json.loads(source.read_text())))
    print(f"{folder / 'report.md'} written from {source}")
    return 0


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def heldout_line(row):
    return (f"  {row['kind']:<15} {row['table']:<16} worst {row['error_ps']:7.3f} ps "
            f"({row['error_pct']:6.3f} %, allowed {row['allowed_ps']:.2f} ps) at {row['arc']}, "
            f"{row['transition_ns']:g} ns, {row['load_pf']:g} pF, {row['offset_mv']:+.2f} mV, "
            f"length {row['length_scale']:.4f}")


def gear_sentence(names):
    if not names:
        return "Every deck ran under the trapezoidal rule."
    return (f"{len(names)} deck(s) stopped with 'Timestep too small' under the trapezoidal rule, and "
            f"their rows come from a run of the whole deck with Gear integration: {', '.join(names)}.")


def report_markdown(report):
    lines = [
        f"# Characterisation, run {report['run']}",
        "",
        f"Generated by {report['generator']} (derate.cli) from the run's report.json. Regenerate, never edit.",
        "",
        "## 1 Run",
        "",
        f"The run characterised {', '.join(report['cells'])} ({report['arcs']} arcs) at "
        f"{report['corner']} and simulated {report['transients_simulated']} transients in "
        f"{report['decks_simulated']} decks ({report['decks_from_cache']} decks came from the cache) "
        f"in {report['wall_time_s']} s. The threshold span was {report['threshold_span_mv']:.2f} mV and "
        f"the length span {report['length_span']:.4f}. Of the {report['lut_rows']['rows']} sweep rows, "
        f"{report['lut_rows']['extrapolated']} lie below L = 0.13 um and are flagged as model extrapolation. "
        + gear_sentence(report["decks_gear"]),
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

    heldout = report["heldout"]
    lines += [
        "",
        "## 3 Held-out check",
        "",
        f"The fitted shift, added to a direct nominal run at the same place, was compared with "
        f"{heldout['points']} direct ngspice values from {heldout['decks']} decks, whose netlists "
        f"have every L scaled and the kit's device wrapper copied with delvto as a parameter. "
        f"The points lie at offsets of +/-0.75 of the span and length scales of 0.96 and 1 + span/2, "
        f"at the low, middle and high points of each NLDM axis and at the geometric centres of the "
        f"four quadrants that they span. {heldout['extrapolated']} of them lie below L = 0.13 um. The bound is "
        f"{LIMIT_PCT:g} % or {LIMIT_PS:g} ps, whichever is larger. The table below gives the worst "
        f"point of each arc kind and table, by error over its bound.",
        "",
        "| Arc kind | Table | Worst (ps) | Worst (%) | Bound (ps) | Arc | Transition (ns) | Load (pF) "
        "| Offset (mV) | Length scale |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in heldout["worst"]:
        lines.append(f"| {row['kind']} | {row['table']} | {row['error_ps']:.3f} | {row['error_pct']:.3f} | "
                     f"{row['allowed_ps']:.2f} | {row['arc']} | {row['transition_ns']:g} | "
                     f"{row['load_pf']:g} | {row['offset_mv']:+.2f} | {row['length_scale']:.4f} |")
    lines += ["", f"Result: {heldout['failure'] or 'every held-out point lies within its bound'}."]

    check = report["crosscheck"]
    lines += [
        "",
        "## 4 Gate-source cross-check",
        "",
        f"At the low, middle and high sensitivity points of each axis of every arc "
        f"({check['points']} table entries), the delvto "
        "sweep at +/-0.5 of the span is compared with direct runs that apply the offset by a DC "
        "source in series with every gate. This is a different physical model of a threshold "
        "shift, so the figure is reported and gates nothing.",
        "",
        "| Worst of | Arc | Table | Transition (ns) | Load (pF) | Sweep (ps/V) | Gate source (ps/V) "
        "| Slope difference (%) | Value difference (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for label, row in (("value", check["worst_value"]), ("slope", check["worst_slope"])):
        lines.append(f"| {label} | {row['arc']} | {row['table']} | {row['transition_ns']:g} | "
                     f"{row['load_pf']:g} | {row['sweep_ns_per_v'] * 1e3:.3f} | "
                     f"{row['gate_source_ns_per_v'] * 1e3:.3f} | {row['slope_difference_pct']:+.3f} | "
                     f"{row['value_difference_pct']:+.3f} |")
    if "length_check" in report:
        lines += length_section(report["length_check"])
    else:
        lines += ["", "## 5 Length check", "", "This run predates the length check, which it did not run."]
    lines += ["", f"Not built in this run: {report['not_built']}.", ""]
    return "\n".join(lines)


def length_section(check):
    worst = check["worst"]
    lines = [
        "",
        "## 5 Length check",
        "",
        f"At the middle sensitivity point of every arc, the sweep row at zero offset and length "
        f"scale {worst['length_scale']:.6f} (L = 0.12 um), which comes from `alter` of `l`, is compared "
        f"with a run of the same deck in which the cell netlist is a copy with every L rewritten in "
        f"its text and no `alter` stands ({check['decks']} decks, {check['points']} table entries). "
        f"The bound is {LENGTH_LIMIT_PCT:g} % on every entry.",
        "",
        "| Worst of | Arc | Table | Transition (ns) | Load (pF) | Sweep (ns) | Rewritten netlist (ns) "
        "| Difference (%) |",
        "|---|---|---|---|---|---|---|---|",
        f"| all | {worst['arc']} | {worst['table']} | {worst['transition_ns']:g} | {worst['load_pf']:g} | "
        f"{worst['sweep_ns']:.7g} | {worst['rewritten_ns']:.7g} | {worst['difference_pct']:+.2e} |",
        "",
        f"Result: {check['failure'] or f'every entry lies within {LENGTH_LIMIT_PCT:g} %'}.",
    ]
    return lines


def print_summary(report):
    print(f"run {report['run']}: {', '.join(report['cells'])} at {report['corner']}")
    for cell, grid in report["grids"].items():
        print(f"  {cell}: grid {grid['transitions']} x {grid['loads']}, "
              f"{len(grid['misses_left'])} interpolation misses left")
    print(f"  held-out check, {report['heldout']['points']} points:")
    for row in report["heldout"]["worst"]:
        print(heldout_line(row))
    worst = report["crosscheck"]["worst_value"]
    print(f"  gate-source cross-check: worst value difference {worst['value_difference_pct']:+.3f} % "
          f"at {worst['arc']} {worst['table']}, {worst['transition_ns']:g} ns, {worst['load_pf']:g} pF")
    length = report["length_check"]["worst"]
    print(f"  length check: worst difference {length['difference_pct']:+.2e} % at {length['arc']} "
          f"{length['table']}, {length['transition_ns']:g} ns, {length['load_pf']:g} pF")
    print(f"  liberty {report['liberty']}")
    print(f"  {report['transients_simulated']} transients in {report['decks_simulated']} decks, "
          f"{report['decks_from_cache']} decks from cache, {report['wall_time_s']} s")
    print(f"  {gear_sentence(report['decks_gear'])}")
    print(f"  {report['not_built']}")


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def run_options(defaults):
    """Options of every command that runs decks, before or after the command's name."""
    options = argparse.ArgumentParser(add_help=False)
    value = (lambda default: default) if defaults else (lambda default: argparse.SUPPRESS)
    options.add_argument("--kit", default=value("ihp-sg13g2"))
    options.add_argument("--cache", default=value(None), help="deck cache folder (default build/cache)")
    options.add_argument("--workers", type=int, default=value(None),
                         help="ngspice processes (default: cores)")
    options.add_argument("--scheduler", default=value(None), metavar="ADDRESS",
                         help="send decks to the Dask scheduler at ADDRESS, such as tcp://host:8786")
    return options


def parser():
    top = argparse.ArgumentParser(prog="derate", description="distance-aware derates for ihp-sg13g2",
                                  parents=[run_options(defaults=True)])
    commands = top.add_subparsers(dest="command", required=True)
    shared = [run_options(defaults=False)]

    spread = commands.add_parser("spread", parents=shared, help="threshold and length spans from cornerMOSlv")
    spread.add_argument("--corner-lib", default=None)
    spread.add_argument("--out", default="build/spread.json")
    spread.set_defaults(handler=command_spread)

    run = commands.add_parser("run", parents=shared, help="spread, NLDM, sensitivity LUT and Liberty")
    run.add_argument("--cells", nargs="+", default=list(SAMPLE_CELLS))
    run.add_argument("--corner", default="tt")
    run.add_argument("--out", default="build/derate")
    run.add_argument("--library-dir", default="build/lib")
    run.set_defaults(handler=command_run)

    heldout = commands.add_parser("heldout", parents=shared, help="held-out check of the sensitivity fit")
    heldout.add_argument("--cells", nargs="+", default=list(SAMPLE_CELLS))
    heldout.add_argument("--corner", default="tt")
    heldout.set_defaults(handler=command_heldout)

    report = commands.add_parser("report", help="write report.md of a run again from its report.json")
    report.add_argument("folder")
    report.set_defaults(handler=command_report)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, SpreadError, DeckError, ArcError, DirectError, HeldoutError, ValueError) as error:
        print(f"derate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
