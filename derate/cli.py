# ============================================================================
# cli.py : derate command line
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

from . import flow
from .cells.direct import DirectError
from .cells import driver
from .field.card import CardError, read_card
from .field.check import CheckError, DRAWS, SEED, check_card
from .field.likelihood import FitError
from .field.maps import MapError
from .field.repair import MatrixError
from .field.split import SplitError
from .field.models import ModelError
from .field.synthesis import SynthesisError, synthesise_maps
from .derates.aocvcheck import main as aocv_main
from .derates.scriptcheck import main as script_main
from .cells.heldout import LIMIT_PCT, LIMIT_PS, SLOPE_LIMIT_PCT, HeldoutError
from .cells.kit import Kit, KitError, corner
from .cells.lvf import LvfError
from .cells.mismatch import MismatchError
from .cells.nldm import ArcError
from .cells.randompart import RandomPartError
from .report import (check_lines, driver_probe_markdown, heldout_line, kept_probe, print_summary, report_markdown,
                     slope_line, study_failure, study_line)
from .cells.spread import SpreadError, write_spread
from .cells.stepstudy import StudyError
from .cells.sweep import DeckError, Runner


def make_runner(kit, arguments):
    return Runner(kit, cache_dir=arguments.cache, workers=arguments.workers, scheduler=arguments.scheduler)


# ----------------------------------------------------------------------------
# derate spread
# ----------------------------------------------------------------------------

def command_spread(arguments):
    kit = Kit(arguments.kit)
    runner = make_runner(kit, arguments)
    spread = flow.spread_stage(kit, runner, arguments.corner_lib)
    write_spread(spread, arguments.out)
    print(f"threshold span {spread['threshold_span_v'] * 1e3:.2f} mV, length span "
          f"{spread['length_span']:.4f}, length axis "
          f"{', '.join(f'{value:.4f}' for value in spread['length_axis'])}; written to {arguments.out}")
    return 0


# ----------------------------------------------------------------------------
# derate run
# ----------------------------------------------------------------------------

def command_run(arguments):
    kit = Kit(arguments.kit)
    report = flow.characterisation_run(kit, corner(arguments.corner), tuple(arguments.cells),
                                       make_runner(kit, arguments), Path(arguments.out),
                                       Path(arguments.library_dir), arguments.card)
    print_summary(report)
    failures = [report[check]["failure"] for check in ("heldout", "slope_check", "length_check", "random",
                                                       "monte_carlo", "lvf_hand_check", "lvf_sta_reading", "aocv",
                                                       "chain_checks")
                if report[check]["failure"]]
    for failure in failures:
        print(f"derate: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# derate aocv-check
# ----------------------------------------------------------------------------

def command_aocv_check(arguments):
    return aocv_main(arguments.tables)


# ----------------------------------------------------------------------------
# derate derates
# ----------------------------------------------------------------------------

def command_derates(arguments):
    report = flow.derate_script_run(arguments.netlist, arguments.placement, Path(arguments.out), arguments.card,
                                    arguments.sdc, arguments.liberty, arguments.tables, arguments.mode,
                                    arguments.pocv_tables)
    print(f"run {report['run']}: {report['mode']} script {report['script']}")
    for row in report["rows"]:
        print(f"  {row['instance']} {row['cell']}: depth {row['depth']} (table {row['table_depth']}), distance "
              f"{row['distance_um']:g} um, ratio {row['ratio']:.6f}, late {row['late']:.6f}, early {row['early']:.6f}")
    print(f"  {report['invariants']}")
    failures = [report["failure"]] if report["failure"] else []
    if report["reading"]:
        for row in report["reading"]["rows"]:
            print(f"  OpenSTA {row['path_delay']} at {report['reading']['instance']}: {row['derated_ns']:.6f} ns with "
                  f"the script, {row['plain_ns']:.6f} ns times {row['derate']:.6f} without it")
        if report["reading"]["failure"]:
            failures.append(f"OpenSTA reading failed: {report['reading']['failure']}")
    for failure in failures:
        print(f"derate: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# derate path-check
# ----------------------------------------------------------------------------

def command_path_check(arguments):
    if (arguments.worst is None) != (arguments.library is None):
        raise ValueError("--worst and --library go together")
    kit = Kit(arguments.kit)
    report, folder = flow.path_check_run(kit, arguments.config, make_runner(kit, arguments), Path(arguments.out),
                                         arguments.worst, arguments.library)
    print(f"path check {report['run']}: {len(report['mapping'])} libraries mapped, {len(report['paths'])} paths; "
          f"report in {folder}")
    for row in report["paths"]:
        second = row["second"]
        print(f"  {row['endpoint']} on {row['library']}: {len(row['stages'])} stages, OpenSTA {row['opensta_ns']:.4f} ns, "
              f"ngspice {row['ngspice_ns']:.4f} ns ({row['error'] * 100:+.2f} %)"
              + (f"; arc decks {second['path_ns']:.4f} ns ({second['difference'] * 100:+.2f} %)" if second else ""))
    for failure in report["failures"]:
        print(f"derate: {failure}", file=sys.stderr)
    return 1 if report["failures"] else 0


# ----------------------------------------------------------------------------
# derate heldout
# ----------------------------------------------------------------------------

def command_heldout(arguments):
    kit = Kit(arguments.kit)
    run_id, folder, heldout, slopes = flow.heldout_run(kit, corner(arguments.corner), tuple(arguments.cells),
                                                       make_runner(kit, arguments), Path(arguments.out))
    print(f"run {run_id}: rows in {folder / 'heldout.csv'} and {folder / 'slopes.csv'}")
    for row in heldout["worst"]:
        print(heldout_line(row))
    for row in slopes["rows"]:
        print(slope_line(row))
    failures = [check["failure"] for check in (heldout, slopes) if check["failure"]]
    for failure in failures:
        print(f"derate: {failure}", file=sys.stderr)
    if not heldout["failure"]:
        print(f"held-out check passed: {heldout['points']} points within {LIMIT_PCT:g} % or {LIMIT_PS:g} ps")
    if not slopes["failure"]:
        print(f"slope check passed: {slopes['points']} slopes at v = 0 within {SLOPE_LIMIT_PCT:g} %")
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# derate reduced-probe
# ----------------------------------------------------------------------------

def command_reduced_probe(arguments):
    kit = Kit(arguments.kit)
    result = flow.reduced_probe_run(kit, corner(arguments.corner), tuple(arguments.arcs), make_runner(kit, arguments),
                                    Path(arguments.out))
    print(f"run {result['run']}: report in {Path(arguments.out) / result['run'] / 'report.md'}")
    for arc in result["arcs"]:
        print(f"  {arc['arc']}: worst {arc['worst']['over']:.3f} of the bound ({arc['worst']['table']} at "
              f"{arc['worst']['transition_ns']:g} ns, {arc['worst']['load_pf']:g} pF), {arc['past_half']} past 0.5 "
              f"and {arc['past_one']} past 1.0 of {arc['entries']} entries; {arc['four_transients']} transients "
              f"with four parameters, {arc['reduced_transients']} with reduced steps")
    return 0


# ----------------------------------------------------------------------------
# derate fit-probe
# ----------------------------------------------------------------------------

def command_fit_probe(arguments):
    kit = Kit(arguments.kit)
    result = flow.fit_probe_run(kit, tuple(arguments.cells), make_runner(kit, arguments), Path(arguments.out),
                                tuple(arguments.corners))
    for model in ("cubic", "piecewise"):
        print(f"{model}: {len(result['misses'][model])} of {result['points']} probe values miss the bound")
    print(f"probe {result['run']}: {Path(result['rows_file']).parent / 'probe.md'}")
    for row in result["failed"]:
        print(f"derate: {row['arc']} at {row['corner']} did not run: {row['error']}", file=sys.stderr)
    if result["missed_by_both"] or result["failed"]:
        return 1
    return 0


# ----------------------------------------------------------------------------
# derate step-study
# ----------------------------------------------------------------------------

def command_step_study(arguments):
    kit = Kit(arguments.kit)
    study = flow.step_study_run(kit, corner(arguments.corner), tuple(arguments.cells), Path(arguments.out),
                                arguments.workers, arguments.scheduler, arguments.decks, arguments.cache)
    print(study_line(study))
    failure = study_failure(study)
    if failure:
        print(f"derate: {failure}", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------
# derate waveform
# ----------------------------------------------------------------------------

def command_driver_probe(arguments):
    kit = Kit(arguments.kit)
    result = flow.driver_probe_run(kit, corner("tt"), make_runner(kit, arguments), Path(arguments.out),
                                   arguments.grids_from)
    print(f"derate: driver probe {result['run']} under table {result['driver']['digest']} "
          f"({result['driver']['points']} points), {result['wall_time_s']} s", file=sys.stderr)
    for row in result["bends"]:
        print(f"  {row['arc']} {row['table']} at {row['transition_ns']:g} ns, {row['load_pf']:g} pF: "
              f"{row['over']:.3f} of the bound")
    return 0


def command_driver_probe_report(arguments):
    import json
    probes = [json.loads(Path(path).read_text()) for path in arguments.probes]
    ramp = json.loads(Path(arguments.ramp).read_text())
    kept = kept_probe(probes)
    if kept is None and (arguments.chosen is None or not arguments.why):
        print("derate: no count holds every check within half its bound; name the committed count with "
              "--chosen and its grounds with --why", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(driver_probe_markdown(probes, ramp, arguments.chosen, arguments.why))
    print(f"derate: {arguments.out} written; " + (f"kept by the rule: {kept['driver']['points']} points" if kept else
          f"no count kept by the rule, {arguments.chosen} points committed by choice"), file=sys.stderr)
    return 0


def command_waveform(arguments):
    if arguments.rounded_ramp is not None:
        shape, path = driver.write_rounded(arguments.out, arguments.signoff, arguments.points, arguments.rounded_ramp)
        print(f"{arguments.out} (digest {shape.digest}, {len(shape.times)} points, whole edge {shape.duration:.6g}) "
              f"and {path} written")
        return 0
    if arguments.signoff_only:
        shape = driver.read_shape(arguments.out)
        path = driver.write_signoff(shape, arguments.signoff, arguments.out)
        print(f"{path} written from {arguments.out}, digest {shape.digest} of run {shape.run}")
        return 0
    kit = Kit(arguments.kit)
    result = driver.waveform_run(kit, corner(driver.CORNER), make_runner(kit, arguments), arguments.out,
                                 arguments.signoff, arguments.points, arguments.ramp, arguments.runs)
    print(f"run {result['run']}: {result['points']} points, 20 % to 80 % time {result['unit_ps']:.4f} ps, "
          f"whole edge {result['duration']:.6g} of it; table {result['table']} (digest {result['digest']}), "
          f"{result['signoff']}, {result['wall_time_s']:.1f} s")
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
# derate field
# ----------------------------------------------------------------------------

def command_field_default(arguments):
    kit = Kit(arguments.kit)
    path, run_id = flow.default_card_run(kit, make_runner(kit, arguments), Path(arguments.out))
    print(f"default field card {path} written, run {run_id}")
    return 0


def command_field_fit(arguments):
    analysis, folder = flow.field_fit_run(Path(arguments.maps), Path(arguments.out), Path(arguments.base),
                                          Path(arguments.truth) if arguments.truth else None,
                                          Kit(arguments.kit) if arguments.cell else None, arguments.cell)
    chosen = next(row for row in analysis["joint"]
                  if row["nugget"] and row["method"] == "ML" and row["model"] == analysis["chosen"]["model"])
    print(f"field fit {analysis['run']}: {len(analysis['dies'])} dies, {chosen['model']} chosen, sigma "
          f"{chosen['sigma']:.5g}, tau {chosen['tau']:.5g} {analysis['unit']}, effective range "
          f"{chosen['effective_range_um']:.1f} um; card and report in {folder}")
    return 0


def command_field_synth(arguments):
    card = read_card(arguments.card)
    path = synthesise_maps(card, arguments.field, arguments.dies, arguments.seed, Path(arguments.out),
                           flow.GENERATOR)
    print(f"{arguments.dies} dies of the {arguments.field} field, seed {arguments.seed}, written to {path}")
    return 0


def command_field_check(arguments):
    failed = False
    for path in arguments.cards:
        results = check_card(path, arguments.draws, arguments.seed)
        for line in check_lines(path, results):
            print(line, file=sys.stderr if line.startswith("synthesis check failed") else sys.stdout)
        failed = failed or any(result["failures"] for result in results.values())
    if failed:
        return 1
    print(f"synthesis check passed on {len(arguments.cards)} card(s)")
    return 0


def command_field_split(arguments):
    result, folder = flow.split_run(Path(arguments.maps), Path(arguments.out))
    fitted, repair = result["split"], result["repair"]
    print(f"variance split {result['run']}: global {fitted['global_']:.5g}, spatial {fitted['spatial']:.5g}, "
          f"random {fitted['random']:.5g} {result['unit']}^2; repaired correlation at "
          f"{repair['relative']:.4g} of the measured one; report in {folder}")
    return 0


def command_field_accuracy(arguments):
    study, folder = flow.accuracy_run(Path(arguments.out), arguments.repeats)
    print(f"accuracy study {study['run']}: {len(study['beyond'])} figures beyond twice the talk's; "
          f"report in {folder}")
    return 0


def field_parser(commands, shared):
    field = commands.add_parser("field", help="within-die field: default card, fit, synthesis, check")
    actions = field.add_subparsers(dest="action", required=True)

    default = actions.add_parser("default", parents=shared, help="default card from the corner spread")
    default.add_argument("--out", default=flow.DEFAULT_CARD)
    default.set_defaults(handler=command_field_default)

    fit = actions.add_parser("fit", help="ML and REML fits of a die map, its card and report")
    fit.add_argument("maps")
    fit.add_argument("--base", default=flow.DEFAULT_CARD, help="card whose length field the new card keeps")
    fit.add_argument("--truth", default=None, help="card that the map was drawn from, for the report")
    fit.add_argument("--cell", default=None, help="the tile's cell, whose kit mismatch sigma is reported")
    fit.add_argument("--kit", default="ihp-sg13g2")
    fit.add_argument("--out", default="build/field")
    fit.set_defaults(handler=command_field_fit)

    synth = actions.add_parser("synth", help="synthetic die maps from a card")
    synth.add_argument("card")
    synth.add_argument("--dies", type=int, required=True)
    synth.add_argument("--seed", type=int, required=True)
    synth.add_argument("--field", default="threshold")
    synth.add_argument("--out", default="build/field/maps.csv")
    synth.set_defaults(handler=command_field_synth)

    split = actions.add_parser("split", help="global, spatial and random variance of a multi-die map")
    split.add_argument("maps")
    split.add_argument("--out", default="build/field")
    split.set_defaults(handler=command_field_split)

    study = actions.add_parser("accuracy", help="the talk's extraction-accuracy study on own synthesis")
    study.add_argument("--repeats", type=int, default=flow.accuracy.REPEATS)
    study.add_argument("--out", default="build/field")
    study.set_defaults(handler=command_field_accuracy)

    check = actions.add_parser("check", help=f"synthesis check on {DRAWS} draws of each card's grid")
    check.add_argument("cards", nargs="+")
    check.add_argument("--draws", type=int, default=DRAWS)
    check.add_argument("--seed", type=int, default=SEED)
    check.set_defaults(handler=command_field_check)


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
    options.add_argument("--driver", default=value(None), metavar="TABLE",
                         help="drive every deck with this driver table (default cards/driver_waveform.csv)")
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

    run = commands.add_parser("run", parents=shared,
                              help="spread, NLDM, sensitivity LUT, Liberty with LVF and AOCV tables")
    run.add_argument("--cells", nargs="+", default=list(flow.SAMPLE_CELLS))
    run.add_argument("--corner", default="tt")
    run.add_argument("--out", default="build/derate")
    run.add_argument("--library-dir", default="build/lib")
    run.add_argument("--card", help="field card for the LVF sigma and the derates (default: the run's own "
                                    "default card from its corner spread)")
    run.set_defaults(handler=command_run)

    derates = commands.add_parser("derates", help="set_timing_derate script of a placed netlist")
    derates.add_argument("--netlist", required=True, help="gate-level Verilog of the six-cell library")
    derates.add_argument("--placement", required=True, help="CSV of instance,x_um,y_um")
    derates.add_argument("--card", help=f"field card (default {flow.DEFAULT_CARD})")
    derates.add_argument("--sdc", help="constraints for OpenSTA's transitions and loads, and for its reading")
    derates.add_argument("--liberty", default=flow.SIX_CELL_LIBRARY)
    derates.add_argument("--tables", default=flow.SIX_CELL_TABLES, help="the full tables")
    derates.add_argument("--mode", choices=flow.SCRIPT_MODES, default="full",
                         help="full: plain timing without LVF (default); pocv: OpenSTA's POCV mode with the LVF")
    derates.add_argument("--pocv-tables", help="the POCV tables (default: the full tables' name with _pocv)")
    derates.add_argument("--out", default="build/derates")
    derates.set_defaults(handler=command_derates)

    aocv = commands.add_parser("aocv-check", help="early, late and depth invariants of written AOCV tables")
    aocv.add_argument("tables", nargs="+")
    aocv.set_defaults(handler=command_aocv_check)

    script = commands.add_parser("script-check", help="early, late and table invariants of a written script")
    script.add_argument("script")
    script.add_argument("tables", nargs="+")
    script.set_defaults(handler=lambda arguments: script_main([arguments.script, *arguments.tables]))

    paths = commands.add_parser("path-check", parents=shared,
                                help="the design mapped onto every library, path decks against OpenSTA")
    paths.add_argument("--config", default=flow.PATH_CONFIG)
    paths.add_argument("--worst", type=int, help="the worst paths of --library in place of the fixed ones")
    paths.add_argument("--library", help="the library whose worst paths are run")
    paths.add_argument("--out", default="build/pathcheck")
    paths.set_defaults(handler=command_path_check)

    heldout = commands.add_parser("heldout", parents=shared, help="held-out and slope checks of the sensitivity model")
    heldout.add_argument("--cells", nargs="+", default=list(flow.SAMPLE_CELLS))
    heldout.add_argument("--corner", default="tt")
    heldout.add_argument("--out", default="build/heldout")
    heldout.set_defaults(handler=command_heldout)

    reduced = commands.add_parser("reduced-probe", parents=shared,
                                  help="reduced steps against four parameters at every NLDM entry of some arcs")
    reduced.add_argument("--arcs", nargs="+", default=list(flow.PROBE_ARCS))
    reduced.add_argument("--corner", default="tt")
    reduced.add_argument("--out", default="build/probe")
    reduced.set_defaults(handler=command_reduced_probe)

    probe = commands.add_parser("fit-probe", parents=shared,
                                help="cubic and piecewise sensitivity models against direct runs at the corners")
    probe.add_argument("--cells", nargs="+", default=list(flow.RELEASE_CELLS))
    probe.add_argument("--corners", nargs="+", default=list(flow.PROBE_CORNERS))
    probe.add_argument("--out", default="build/probe")
    probe.set_defaults(handler=command_fit_probe)

    study = commands.add_parser("step-study", parents=shared,
                                help="transient step rule against a 0.1 ps step on every arc")
    study.add_argument("--cells", nargs="+", default=list(flow.RELEASE_CELLS))
    study.add_argument("--corner", default="tt")
    study.add_argument("--out", default="build/derate")
    study.add_argument("--decks", choices=("arc", "direct"), default="arc",
                       help="the arc decks, or the direct decks of the held-out check with each arc's window")
    study.set_defaults(handler=command_step_study)

    probe = commands.add_parser("driver-probe", parents=shared,
                                help="checks between entries, a21oi_1 slopes and the former bend points under "
                                     "the driver table in use (--driver)")
    probe.add_argument("--out", default="build/derate")
    probe.add_argument("--grids-from", default=None, metavar="RUN",
                       help="only the bend points, read against this former run folder's sigma_r files")
    probe.set_defaults(handler=command_driver_probe)
    probe_report = commands.add_parser("driver-probe-report", help="the driver probe's report from its runs")
    probe_report.add_argument("probes", nargs="+", help="probe.json of each point count")
    probe_report.add_argument("--ramp", required=True, help="probe.json of the ramp's bend points")
    probe_report.add_argument("--out", default="reports/driver_probe_tt.md")
    probe_report.add_argument("--chosen", type=int, default=None,
                              help="the point count committed where no count holds every check within half")
    probe_report.add_argument("--why", default=None, help="the grounds of that choice, written into the report")
    probe_report.set_defaults(handler=command_driver_probe_report)

    waveform = commands.add_parser("waveform", parents=shared,
                                   help="the driver waveform from an inverter's edge, its table and signoff file")
    waveform.add_argument("--points", type=int, default=driver.POINTS,
                          help="levels, evenly spaced from 0 to 1; the count less one a multiple of 10")
    waveform.add_argument("--ramp", type=float, default=driver.RAMP_NS,
                          help="20 %% to 80 %% time of the ramp into the first inverter, in ns")
    waveform.add_argument("--out", default=str(driver.DRIVER_TABLE), help="the table")
    waveform.add_argument("--signoff", default=str(driver.SIGNOFF_FILE), help="the signoff file")
    waveform.add_argument("--rounded-ramp", type=float, default=None, metavar="BLEND",
                          help="draw a straight ramp with its ends rounded over BLEND of the swing instead")
    waveform.add_argument("--signoff-only", action="store_true",
                          help="write only the signoff file, from the table at --out")
    waveform.add_argument("--runs", default="build/waveform", help="folder of the run folders")
    waveform.set_defaults(handler=command_waveform)

    field_parser(commands, shared)

    report = commands.add_parser("report", help="write report.md of a run again from its report.json")
    report.add_argument("folder")
    report.set_defaults(handler=command_report)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.driver:
            driver.use_table(arguments.driver)
        return arguments.handler(arguments)
    except (KitError, SpreadError, DeckError, ArcError, DirectError, HeldoutError, StudyError, CardError,
            CheckError, FitError, LvfError, MapError, MatrixError, MismatchError, ModelError, RandomPartError,
            SplitError, SynthesisError, ValueError) as error:
        print(f"derate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
