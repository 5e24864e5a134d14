# ============================================================================
# check.py : mapping on every library and the nominal path-delay gate
# ============================================================================

import glob
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .deck import Library, path_deck, path_values
from .mapping import map_design
from .second import SECOND_LIMIT, handed_on, second_failure
from .timing import REPORT_ROUNDING, path_to, stage_delays, timed_paths, worst_paths

NOMINAL_LIMIT  = 0.10
CI_STAGES      = 8


class PathCheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FixedPath:
    library: str
    endpoint: str
    second: bool


@dataclass(frozen=True)
class Config:
    verilog: Path
    top: str
    sdc: Path
    libraries: tuple
    paths: tuple


def read_config(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise PathCheckError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PathCheckError(f"{path}: {error}") from None
    try:
        design, mapping = data["design"], data["mapping"]
        paths = tuple(FixedPath(entry["library"], entry["endpoint"], bool(entry.get("second", False)))
                      for entry in data["path"])
        config = Config(Path(design["verilog"]), design["top"], Path(design["sdc"]),
                        tuple(mapping["libraries"]), paths)
    except (KeyError, TypeError) as error:
        raise PathCheckError(f"{path}: missing or malformed entry {error}") from None
    unknown = sorted(set(data) - {"design", "mapping", "path"})
    if unknown:
        raise PathCheckError(f"{path}: unknown sections {', '.join(unknown)}")
    if not config.paths:
        raise PathCheckError(f"{path}: names no path")
    return config


def libraries_of(patterns):
    """Every library that the patterns name, each once, in the order given; a pattern that names none fails."""
    found = []
    for pattern in patterns:
        matches = sorted(glob.glob(pattern))
        if not matches:
            raise PathCheckError(f"no library matches {pattern}")
        found += [match for match in matches if match not in found]
    return found


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

def nominal_error(ngspice_ns, opensta_ns):
    return (ngspice_ns - opensta_ns) / opensta_ns


def nominal_failure(row, limit=NOMINAL_LIMIT):
    if abs(row["error"]) > limit:
        return (f"path check failed on {row['endpoint']} of {row['library']}: ngspice {row['ngspice_ns']:.6g} ns "
                f"against OpenSTA {row['opensta_ns']:.6g} ns ({row['error'] * 100:+.2f} %, bound {limit * 100:g} %)")
    return None


def increment_failure(path, delays):
    """report_dcalc at the stage's own edges must give the increment that the path report holds,
    within the rounding of the two arrivals."""
    for stage, delay in zip(path.stages, delays):
        if abs(delay - stage.delay_ns) > REPORT_ROUNDING * (stage.input_arrival_ns + stage.arrival_ns) + 1e-9:
            return (f"report_dcalc gives {stage.instance} {delay:.6g} ns for {stage.input_edge} to "
                    f"{stage.output_edge}, the path report {stage.delay_ns:.6g} ns")
    return None


# ----------------------------------------------------------------------------
# One path
# ----------------------------------------------------------------------------

def check_path(kit, library, mapped, sdc, path, deck, rows, runner, second):
    values = path_values(deck, rows, library.corner.vdd)
    dcalc = stage_delays(library.path, mapped.verilog, mapped.top, sdc, path)
    mismatch = increment_failure(path, dcalc)
    if mismatch:
        raise PathCheckError(f"path to {path.endpoint} on {library.path}: {mismatch}")

    stages = []
    for index, stage in enumerate(path.stages):
        arc, ngspice = deck.meta["states"][index], values["stage_delays_ns"][index]
        stages.append({
            "instance": stage.instance, "cell": stage.cell, "input": stage.input_pin, "output": stage.output_pin,
            "edges": f"{stage.input_edge}/{stage.output_edge}", "side": arc.side_label,
            "input_slew_ns": stage.input_slew_ns, "load_pf": stage.load_pf, "rest_pf": deck.meta["rests"][index],
            "dcalc_ns": dcalc[index], "ngspice_ns": ngspice, "ngspice_slew_ns": values["stage_slews_ns"][index],
            "difference": (ngspice - dcalc[index]) / dcalc[index]})
    row = {"library": str(library.path), "endpoint": path.endpoint, "startpoint": path.startpoint,
           "start_edge": path.start_edge, "stages": stages, "opensta_ns": path.delay_ns,
           "ngspice_ns": values["path_ns"], "error": nominal_error(values["path_ns"], path.delay_ns),
           "step_ps": deck.meta["step_ps"], "stop_ps": deck.meta["stop_ps"],
           "deck_seconds": deck.meta.get("seconds"), "second": None}
    row["failure"] = nominal_failure(row)

    if second:
        handed = handed_on(kit, library, path, deck.meta["states"], runner)
        row["second"] = {"stages": handed["stages"], "path_ns": handed["path_ns"], "limit": SECOND_LIMIT,
                         "difference": (handed["path_ns"] - values["path_ns"]) / values["path_ns"],
                         "failure": second_failure(values["path_ns"], handed["path_ns"], path.endpoint)}
    return row


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def _mapped(config, library, folder, cache):
    if library not in cache:
        cache[library] = map_design(config.verilog, config.top, library, folder / Path(library).stem)
    return cache[library]


def path_check(kit, config, runner, folder, worst=None, library=None, progress=print):
    """Mapping onto every library and the nominal gate on the fixed paths, or on the worst
    paths of one library where worst is given."""
    started = time.time()
    folder.mkdir(parents=True, exist_ok=True)
    mapped = {}
    for name in ([library] if worst else libraries_of(config.libraries)):
        result = _mapped(config, name, folder, mapped)
        progress(f"mapped onto {name}: {result.count} cells ({result.route}), "
                 + ", ".join(f"{count} {cell}" for cell, count in result.cells.items()))

    if worst:
        targets = [(library, None, False)]
    else:
        targets = [(entry.library, entry.endpoint, entry.second) for entry in config.paths]
    rows = []
    for name, endpoint, second in targets:
        result = _mapped(config, name, folder, mapped)
        liberty = Library.read(name)
        timed = timed_paths(name, result.verilog, config.top, config.sdc, set(result.cells))
        if endpoint is None:
            chosen = worst_paths(timed, worst)
        else:
            chosen = [path_to(timed, endpoint)]
            if len(chosen[0].stages) > CI_STAGES:
                raise PathCheckError(f"the fixed path to {endpoint} on {name} has {len(chosen[0].stages)} stages, "
                                     f"more than {CI_STAGES}")
        decks = [path_deck(kit, liberty, path, result.top, "nominal") for path in chosen]
        with runner.stage(f"paths of {name}"):
            simulated = runner.run(decks)
            for path, deck, raw in zip(chosen, decks, simulated):
                row = check_path(kit, liberty, result, config.sdc, path, deck, raw, runner, second)
                rows.append(row)
                progress(f"path to {path.endpoint} on {name}: {len(path.stages)} stages, OpenSTA "
                         f"{row['opensta_ns']:.4f} ns, ngspice {row['ngspice_ns']:.4f} ns, {row['error'] * 100:+.2f} %")

    failures = [row["failure"] for row in rows if row["failure"]]
    failures += [row["second"]["failure"] for row in rows if row["second"] and row["second"]["failure"]]
    return {"mapping": [{"library": str(item.library), "route": item.route, "cells": item.cells,
                         "count": item.count} for item in mapped.values()],
            "paths": rows, "limit": NOMINAL_LIMIT, "failures": failures,
            "transients": runner.transients, "decks_simulated": runner.simulated, "decks_from_cache": runner.cached,
            "workers": runner.workers, "cores": len(os.sched_getaffinity(0)),
            "wall_time_s": round(time.time() - started, 1)}

