# ============================================================================
# stepstudy.py : transient step rule against a 0.1 ps step
# ============================================================================

import math
import re

from .arcs import arcs_of, cell_map
from .direct import direct_deck, direct_values
from .driver import driver_shape
from .nldm import TABLES, arc_deck, arc_values, geometric_grid, middle_index
from .sensitivity import table_reader, write_table

FINE_STEP_PS    = 0.1
DECK_KINDS      = ("arc", "direct")
STUDY_LIMIT_PS  = 0.1
STUDY_LIMIT_PCT = 0.1
DELAY_TABLES    = ("cell_rise", "cell_fall")
SLEW_TABLES     = ("rise_transition", "fall_transition")
STUDY_COLUMNS   = ("arc", "place", "transition_ns", "load_pf", "table", "step_ps", "rule_ns", "fine_ns",
                   "driver")
DRIVER_DIGEST   = re.compile(r"[0-9a-f]{12}")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Places
# ----------------------------------------------------------------------------

def study_places(transition_range, load_range):
    """Four grid corners, the middle, and the midpoints of the two grid edges at the slow, light corner."""
    transitions, loads = geometric_grid(*transition_range), geometric_grid(*load_range)
    low_t, high_t, low_c, high_c = transitions[0], transitions[-1], loads[0], loads[-1]

    def midpoint(low, high):
        return float(f"{0.5 * (low + high):.6g}")

    return [
        ("corner", low_t, low_c), ("corner", low_t, high_c),
        ("corner", high_t, low_c), ("corner", high_t, high_c),
        ("middle", transitions[middle_index(transitions)], loads[middle_index(loads)]),
        ("slow light edge", high_t, midpoint(loads[0], loads[1])),
        ("slow light edge", midpoint(transitions[-2], transitions[-1]), low_c),
    ]


def _pairs(liberty_text, cells, make):
    """Pairs of decks from make(arc, transition, load, load_max, step_ps), the step rule's (step_ps None)
    and the fine step's, at every place of every arc."""
    pairs = []
    for cell in cells:
        mapping = cell_map(liberty_text, cell)
        load_max = mapping.load_range[1]
        for arc in arcs_of(mapping.name, mapping.output, mapping.function, mapping.inputs):
            for place, t, c in study_places(mapping.transition_range, mapping.load_range):
                rule, fine = (make(arc, t, c, load_max, step) for step in (None, FINE_STEP_PS))
                fine.name += f"-step{FINE_STEP_PS:g}"
                for deck in (rule, fine):
                    deck.meta.update(place=place, arc=arc)
                pairs.append((rule, fine))
    return pairs


def study_decks(kit, condition, liberty_text, cells):
    """Pairs of nominal arc decks, the step rule's and the fine step's, at every place of every arc."""
    return _pairs(liberty_text, cells, lambda arc, t, c, load_max, step: arc_deck(
        kit, condition, arc, t, c, load_max, [0.0], [1.0], step_ps=step))


def direct_study_decks(kit, condition, liberty_text, cells, settle):
    """Pairs of nominal direct decks (the held-out check's kind), the step rule's and the fine step's,
    at the same places, each with its arc's window (settle maps each arc to its Settling)."""
    return _pairs(liberty_text, cells, lambda arc, t, c, load_max, step: direct_deck(
        kit, condition, arc.cell, arc.pin, dict(arc.side), t, c, load_max, [0.0], "device",
        settling=settle[arc], step_ps=step))


# ----------------------------------------------------------------------------
# Rows and judgement
# ----------------------------------------------------------------------------

def _values(deck, raw, vdd):
    if "steps" in deck.meta:
        return arc_values(deck, raw, vdd)
    return direct_values(deck, raw, vdd)


def study_rows(pairs, results, vdd, driver):
    rows = []
    for (rule, fine), (rule_raw, fine_raw) in zip(pairs, zip(results[0::2], results[1::2])):
        (rule_values,), (fine_values,) = _values(rule, rule_raw, vdd), _values(fine, fine_raw, vdd)
        for name in TABLES:
            rows.append({"arc": rule.meta["arc"].key, "place": rule.meta["place"],
                         "transition_ns": rule.meta["transition"], "load_pf": rule.meta["load"],
                         "table": name, "step_ps": rule.meta["step_ps"],
                         "rule_ns": rule_values[name], "fine_ns": fine_values[name], "driver": driver})
    return rows


def allowed_ps(fine_ns):
    return max(STUDY_LIMIT_PS, STUDY_LIMIT_PCT / 100.0 * abs(fine_ns) * 1e3)


def _is_digest(value):
    return isinstance(value, str) and DRIVER_DIGEST.fullmatch(value) is not None


def check_rows(rows):
    """Refuses an empty study, a garbled row, a repeated entry and a place without all four tables."""
    if not rows:
        raise StudyError("step study has no rows")
    tables = {}
    for number, row in enumerate(rows, start=1):
        if not isinstance(row, dict) or set(row) != set(STUDY_COLUMNS):
            raise StudyError(f"step study row {number} is garbled: {row!r}")
        for key in ("transition_ns", "load_pf", "step_ps", "rule_ns", "fine_ns"):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"step study row {number}: {key} {value!r} is not a finite number")
        if row["table"] not in TABLES:
            raise StudyError(f"step study row {number}: unknown table {row['table']!r}")
        if not _is_digest(row["driver"]):
            raise StudyError(f"step study row {number}: driver {row['driver']!r} is not a driver table digest")
        place = (row["arc"], row["place"], row["transition_ns"], row["load_pf"])
        seen = tables.setdefault(place, set())
        if row["table"] in seen:
            raise StudyError(f"step study row {number} repeats {row['table']} of {row['arc']} "
                             f"at {row['transition_ns']:g} ns, {row['load_pf']:g} pF")
        seen.add(row["table"])
    for (arc, _, transition, load), seen in tables.items():
        missing = [name for name in TABLES if name not in seen]
        if missing:
            raise StudyError(f"step study lacks {', '.join(missing)} of {arc} at {transition:g} ns, {load:g} pF")


def check_driver(rows):
    """Refuses a study whose rows ran under a driver table other than today's."""
    today = driver_shape().digest
    for number, row in enumerate(rows, start=1):
        if row["driver"] != today:
            raise StudyError(f"step study row {number} ran under driver table {row['driver']}, not today's {today}")


def judge(rows):
    """Worst delay and slew change, by change over its bound, and every miss."""
    check_rows(rows)
    judged = [dict(row, change_ps=abs(row["rule_ns"] - row["fine_ns"]) * 1e3,
                   allowed_ps=allowed_ps(row["fine_ns"])) for row in rows]

    def worst(names):
        group = [row for row in judged if row["table"] in names]
        return max(group, key=lambda row: row["change_ps"] / row["allowed_ps"]) if group else None

    misses = [row for row in judged if row["change_ps"] > row["allowed_ps"]]
    return {"points": len(judged), "worst_delay": worst(DELAY_TABLES), "worst_slew": worst(SLEW_TABLES),
            "misses": misses}


# ----------------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------------

def write_study(path, rows, run_id, kind="arc"):
    check_driver(rows)
    shape = driver_shape()
    comments = [f"transient step study of the {kind} decks, generated by snowdrift-derate (derate.cells.stepstudy)",
                f"run: {run_id}",
                f"driver table: {shape.digest} of run {shape.run}",
                f"units: ns, pF, ps; rule_ns from the step rule, fine_ns from a {FINE_STEP_PS:g} ps step"]
    return write_table(path, comments, STUDY_COLUMNS, rows, digits=10)


def read_study(path):
    try:
        reader = table_reader(path, STUDY_COLUMNS, "step study")
    except ValueError as error:
        raise StudyError(str(error)) from None
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise StudyError(f"step study {path}: row {number} does not have {len(STUDY_COLUMNS)} fields")
        try:
            for key in ("transition_ns", "load_pf", "step_ps", "rule_ns", "fine_ns"):
                row[key] = float(row[key])
        except ValueError:
            raise StudyError(f"step study {path}: unreadable row {number}") from None
        if not _is_digest(row["driver"]):
            raise StudyError(f"step study {path}: row {number} has driver {row['driver']!r}, "
                             f"not a driver table digest")
        rows.append(row)
    return rows


def study(kit, condition, liberty_text, cells, runner, settle=None):
    """Rows, judgement and summed single-thread wall times of the step rule and the fine step.

    With settle (each arc's Settling) the decks are the direct decks, else the arc decks. The
    runner must simulate every deck, because a deck from its cache has no time.
    """
    pairs = (study_decks(kit, condition, liberty_text, cells) if settle is None else
             direct_study_decks(kit, condition, liberty_text, cells, settle))
    decks = [deck for pair in pairs for deck in pair]
    with runner.stage(f"step study of the {'arc' if settle is None else 'direct'} decks"):
        results = runner.run(decks)
    untimed = [deck.name for deck in decks if "seconds" not in deck.meta]
    if untimed:
        raise StudyError(f"step study needs every deck simulated afresh to time it; "
                         f"{len(untimed)} came from the cache, first {untimed[0]}")
    shape = driver_shape()
    rows = study_rows(pairs, results, condition.vdd, shape.digest)
    result = judge(rows)
    result["rows"] = rows
    result["driver"] = {"digest": shape.digest, "run": shape.run}
    result["rule_s"] = sum(rule.meta["seconds"] for rule, _ in pairs)
    result["fine_s"] = sum(fine.meta["seconds"] for _, fine in pairs)
    result["decks"] = len(decks)
    result["workers"] = runner.workers
    result["kind"] = "arc" if settle is None else "direct"
    return result
