# ============================================================================
# scriptcheck.py : set_timing_derate script reader and bound check
# ============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .aocvcheck import KIND_COMMENT, KINDS, AocvReadError, read_tables

# The script writer is not imported here, and none of its code is copied, so a
# fault in the writer is not repeated by its check. The tables are read with
# aocvcheck because the writer never uses that reader.
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WHOLE = re.compile(r"^\d+$")
DERATE_LINE = re.compile(r"^set_timing_derate\s+-(early|late)\s+-cell_delay\s+(\S+)\s+\[get_cells\s+\{([^{}\s]+)\}\]$")
INSTANCE_START = re.compile(r"^#[^:]*:\s*depth\b")
INSTANCE_LINE = re.compile(r"^#\s*(\S+)\s+(\S+):\s*depth\s+(\S+),\s*distance\s+(\S+)\s+um,\s*ratio\s+(\S+),"
                           r"\s*table\s+late\s+(\S+?)\s+early\s+(\S+?)"
                           r"(?:,\s*full\s+late\s+\S+\s+early\s+\S+,\s*lvf\s+late\s+\S+\s+early\s+\S+)?$")
TABLE_TOLERANCE = 1e-9


class ScriptReadError(ValueError):
    pass


@dataclass(frozen=True)
class ScriptEntry:
    instance: str
    cell: str
    depth: int
    distance: float
    ratio: float
    table_late: float    # table values as the comment gives them
    table_early: float
    early: float
    late: float
    source: str
    line: int            # line of the instance comment


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _number(text, source, line, name):
    if not NUMBER.match(text):
        raise ScriptReadError(f"{source} line {line}: {name} {text!r} is not a number")
    return float(text)


def _instance(match, source, line):
    instance, cell, depth, distance, ratio, table_late, table_early = match.groups()
    if not WHOLE.match(depth) or int(depth) < 1:
        raise ScriptReadError(f"{source} line {line}: depth {depth!r} of {instance} is not a whole number from 1")
    return {
        "instance":    instance,
        "cell":        cell,
        "depth":       int(depth),
        "distance":    _number(distance, source, line, f"distance of {instance}"),
        "ratio":       _number(ratio, source, line, f"ratio of {instance}"),
        "table_late":  _number(table_late, source, line, f"table late derate of {instance}"),
        "table_early": _number(table_early, source, line, f"table early derate of {instance}"),
        "line":        line,
    }


def _classify(stripped, source, line):
    """('comment',), ('instance', fields) or ('derate', kind, value, instance)."""
    if stripped.startswith("#"):
        match = INSTANCE_LINE.match(stripped)
        if match:
            return ("instance", _instance(match, source, line))
        if INSTANCE_START.match(stripped):
            raise ScriptReadError(f"{source} line {line}: instance comment cannot be read ({stripped!r})")
        return ("comment",)

    match = DERATE_LINE.match(stripped)
    if not match:
        raise ScriptReadError(f"{source} line {line}: cannot parse {stripped!r}")
    kind, value, instance = match.groups()
    return ("derate", kind, _number(value, source, line, f"{kind} derate of {instance}"), instance)


def _unfinished(pending, early, source):
    name = pending["instance"]
    if early is None:
        return ScriptReadError(f"{source} line {pending['line']}: instance comment of {name} "
                               f"is not followed by its early derate")
    return ScriptReadError(f"{source} line {early[1]}: early derate of {name} is not followed by its late derate")


def script_kind(path):
    """(kind, k) from the one table kind line of a script's header."""
    source = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ScriptReadError(f"{source}: cannot be read ({error})") from None
    found = [(number, KIND_COMMENT.match(line.strip())) for number, line in enumerate(lines, start=1)]
    found = [(number, match) for number, match in found if match]
    if len(found) != 1:
        raise ScriptReadError(f"{source}: {len(found)} table kind lines, one needed")
    number, match = found[0]
    if match.group(1) not in KINDS:
        raise ScriptReadError(f"{source} line {number}: table kind {match.group(1)!r} is neither full nor pocv")
    return match.group(1), _number(match.group(2), source, number, "k")


def read_script(path):
    """Every instance of a set_timing_derate script; ScriptReadError names the file and line of any fault."""
    source = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ScriptReadError(f"{source}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ScriptReadError(f"{source}: cannot be read ({error})") from None
    if not text.strip():
        raise ScriptReadError(f"{source}: empty file")

    entries = []
    seen = {}
    pending = None       # instance comment waiting for its derate lines
    early = None         # early derate and its line, waiting for the late line
    for line, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped:
            continue
        item = _classify(stripped, source, line)

        # comment, early line, late line
        if pending is not None:
            name = pending["instance"]
            expected = "early" if early is None else "late"
            if item[0] != "derate" or item[1] != expected or item[3] != name:
                raise _unfinished(pending, early, source)
            if early is None:
                early = (item[2], line)
                continue
            entries.append(ScriptEntry(early=early[0], late=item[2], source=source, **pending))
            pending, early = None, None
            continue

        if item[0] == "comment":
            continue
        if item[0] == "derate":
            raise ScriptReadError(f"{source} line {line}: {item[1]} derate of {item[3]} without its instance comment")

        name = item[1]["instance"]
        if name in seen:
            raise ScriptReadError(f"{source} line {line}: instance {name} given twice (first at line {seen[name]})")
        seen[name] = line
        pending = item[1]

    if pending is not None:
        raise _unfinished(pending, early, source)
    if not entries:
        raise ScriptReadError(f"{source}: no instances")
    return entries


# ----------------------------------------------------------------------------
# Bounds against the tables
# ----------------------------------------------------------------------------

def _index(tables):
    found = {}
    for table in tables:
        found.setdefault((table.cell, table.derate_type), []).append(table)
    return found


def _table_failures(entry, table, at, where):
    failures = []
    if entry.depth not in table.depths:
        failures.append(f"{at}: depth {entry.depth} is not a depth of the {table.derate_type} table "
                        f"({table.source} line {table.line}) {where}")
    if entry.distance not in table.distances:
        failures.append(f"{at}: distance {entry.distance:.10g} um is not a distance of the {table.derate_type} "
                        f"table ({table.source} line {table.line}) {where}")
    if failures:
        return failures

    value = table.values[table.distances.index(entry.distance)][table.depths.index(entry.depth)]
    late = table.derate_type == "late"
    given = entry.table_late if late else entry.table_early
    if abs(given - value) > TABLE_TOLERANCE:
        failures.append(f"{at}: comment gives table {table.derate_type} derate {given:.10f}, "
                        f"the table holds {value:.10f} ({table.source} line {table.line}) {where}")

    # written magnitude against the table
    magnitude, floor = (entry.late - 1, value - 1) if late else (1 - entry.early, 1 - value)
    if magnitude < floor:
        derate = entry.late if late else entry.early
        failures.append(f"{at}: {table.derate_type} magnitude {magnitude:.10f} (derate {derate:.10f}) is below "
                        f"the table's {floor:.10f} (derate {value:.10f}) {where}")
    return failures


def script_failures(entries, tables):
    """One line per broken bound; magnitudes are compared exactly because both files are rounded alike."""
    failures = []
    index = _index(tables)
    for (cell, derate_type), found in index.items():
        if len(found) > 1:
            places = ", ".join(f"{table.source} line {table.line}" for table in found)
            failures.append(f"{cell}: {len(found)} {derate_type} tables ({places})")

    for entry in entries:
        at = f"{entry.instance} {entry.cell} at depth {entry.depth}, distance {entry.distance:.10g} um"
        where = f"({entry.source} line {entry.line})"

        # bounds of the written derates
        if entry.early > 1:
            failures.append(f"{at}: early derate {entry.early:.10f} is above 1 {where}")
        if entry.early < 0:
            failures.append(f"{at}: early derate {entry.early:.10f} is negative {where}")
        if entry.late < 1:
            failures.append(f"{at}: late derate {entry.late:.10f} is below 1 {where}")
        if entry.ratio < 1:
            failures.append(f"{at}: ratio {entry.ratio:.10g} is below 1 {where}")

        # against each table of the cell
        for derate_type in ("late", "early"):
            found = index.get((entry.cell, derate_type))
            if not found:
                failures.append(f"{at}: cell has no {derate_type} table {where}")
                continue
            failures += _table_failures(entry, found[0], at, where)
    return failures


# ----------------------------------------------------------------------------
# Check and command line
# ----------------------------------------------------------------------------

def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def check(script_path, table_paths):
    """(message, ok); a script or table file that cannot be read fails the check."""
    table_paths = list(table_paths)
    failures = []
    entries = []
    kind = None
    try:
        entries = read_script(script_path)
        kind = script_kind(script_path)
    except ScriptReadError as error:
        failures.append(str(error))

    tables = []
    if not table_paths:
        failures.append(f"{script_path}: no table files given")
    for path in table_paths:
        try:
            tables += read_tables(path)
        except AocvReadError as error:
            failures.append(str(error))

    # A script is checked only against tables of its own kind and k.
    if not failures:
        for table in tables:
            if (table.kind, table.multiple) != kind:
                failures.append(f"{script_path}: a {kind[0]} script with k = {kind[1]:g} against {table.kind} "
                                f"tables with k = {table.multiple:g} ({table.source})")
                break

    # Judge the bounds only when every file was read, because a missing table
    # file would otherwise show up as a long list of cells without tables.
    if not failures:
        failures = script_failures(entries, tables)

    if failures:
        more = f" ({len(failures) - 1} more failures)" if len(failures) > 1 else ""
        return f"derate script check failed on {failures[0]}{more}", False
    return (f"derate script check: {_count(len(entries), 'instance')} of a {kind[0]} script (k = {kind[1]:g}) and "
            f"{_count(len(tables), 'table')} in {_count(len(table_paths), 'file')} hold"), True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        print("derate script check failed on an empty command line "
              "(usage: python -m derate.derates.scriptcheck SCRIPT TABLES...)")
        return 1
    message, ok = check(argv[0], argv[1:])
    print(message)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
