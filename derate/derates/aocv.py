# ============================================================================
# aocv.py : AOCV derate tables in the timing-tool side-file format
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

DERATE_TYPES = ("early", "late")
DIGITS       = 10
TABLE_KINDS  = {
    "full": "plain graph-based timing without LVF",
    "pocv": "OpenSTA's POCV mode with this library's LVF, never with the full tables",
}
KIND_LINE    = re.compile(r"^# table kind: (\S+), k = (\S+), for ")


@dataclass(frozen=True)
class DerateTable:
    """Derates of one cell, values[d][n] at distance d (um) and logic depth n."""

    cell: str
    derate_type: str
    depths: tuple
    distances_um: tuple
    values: tuple
    notes: tuple = ()


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def _rising(numbers):
    return all(low < high for low, high in zip(numbers, numbers[1:]))


def _validate(table):
    cell = table.cell
    if not cell or len(cell.split()) != 1 or "/" in cell:
        raise ValueError(f"AOCV table: cell name {cell!r} must be one word without a slash")
    if table.derate_type not in DERATE_TYPES:
        raise ValueError(f"AOCV table of {cell}: derate type {table.derate_type!r} is neither early nor late")

    label = f"AOCV table of {cell} ({table.derate_type})"

    # depth axis
    depths = list(table.depths)
    if not depths:
        raise ValueError(f"{label} has no depths")
    for depth in depths:
        if isinstance(depth, bool) or not float(depth).is_integer() or depth < 1:
            raise ValueError(f"{label}: depth {depth!r} is not a whole number from 1")
    if not _rising(depths):
        raise ValueError(f"{label}: depths {depths} do not rise")

    # distance axis
    distances = [float(distance) for distance in table.distances_um]
    if not distances:
        raise ValueError(f"{label} has no distances")
    if not all(math.isfinite(distance) and distance >= 0 for distance in distances):
        raise ValueError(f"{label}: distances {distances} must be finite and not negative")
    if not _rising(distances):
        raise ValueError(f"{label}: distances {distances} do not rise")

    # values
    rows = [list(row) for row in table.values]
    if len(rows) != len(distances) or any(len(row) != len(depths) for row in rows):
        shape = [len(row) for row in rows]
        raise ValueError(f"{label}: row lengths {shape} do not match "
                         f"{len(distances)} distances by {len(depths)} depths")
    values = [[float(value) for value in row] for row in rows]
    if not all(math.isfinite(value) for row in values for value in row):
        raise ValueError(f"{label} holds a value that is not finite")
    return [int(depth) for depth in depths], distances, values


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _comments(lines):
    return [f"# {part}".rstrip() for line in lines for part in str(line).splitlines() or [""]]


def kind_line(kind, multiple):
    """The header line that names the kind of a table file or script and its k."""
    if kind not in TABLE_KINDS:
        raise ValueError(f"table kind {kind!r} is neither full nor pocv")
    if not math.isfinite(multiple) or multiple <= 0:
        raise ValueError(f"k = {multiple!r} must be a positive number")
    return f"table kind: {kind}, k = {multiple:g}, for {TABLE_KINDS[kind]}"


def table_kind(path):
    """(kind, k) from the header of a table file that write_aocv wrote."""
    found = [KIND_LINE.match(line) for line in Path(path).read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1 or found[0].group(1) not in TABLE_KINDS:
        raise ValueError(f"AOCV file {path}: {len(found)} table kind lines, one of full or pocv needed")
    return found[0].group(1), float(found[0].group(2))


def write_aocv(path, library, corner, run_id, generator, tables, notes=(), *, kind, multiple):
    """Every derate table of one corner in one file, as object_spec library/cell."""
    corner_name = getattr(corner, "name", corner)
    if not library or len(str(library).split()) != 1 or "/" in str(library):
        raise ValueError(f"AOCV file for corner {corner_name}: library name {library!r} "
                         "must be one word without a slash")
    if not tables:
        raise ValueError(f"AOCV file for corner {corner_name} has no tables")

    seen = set()
    checked = []
    for table in tables:
        key = (table.cell, table.derate_type)
        if key in seen:
            raise ValueError(f"AOCV table of {table.cell} ({table.derate_type}) is given twice")
        seen.add(key)
        checked.append((table, *_validate(table)))

    lines = _comments([
        f"AOCV derate tables, generated by {generator} (derate.derates.aocv)",
        f"library: {library}",
        f"corner: {corner_name}",
        f"run: {run_id}",
        kind_line(kind, multiple),
        "rows are distances in um, columns are logic depths",
        *notes,
    ])
    lines += ["", "version: 1.0"]

    for table, depths, distances, values in checked:
        lines.append("")
        lines += _comments(table.notes)
        lines += [
            "object_type: lib_cell",
            "rf_type: rise fall",
            "delay_type: cell",
            f"derate_type: {table.derate_type}",
            "path_type: clock data",
            f"object_spec: {library}/{table.cell}",
            "depth: " + " ".join(str(depth) for depth in depths),
            "distance: " + " ".join(f"{distance:.10g}" for distance in distances),
        ]
        rows = [" ".join(f"{value:.{DIGITS}f}" for value in row) for row in values]
        for number, row in enumerate(rows):
            lead = "table: " if number == 0 else "       "
            tail = " \\" if number < len(rows) - 1 else ""
            lines.append(lead + row + tail)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Reader of the writer's own layout
# ----------------------------------------------------------------------------

def read_aocv(path):
    """{cell: {derate type: DerateTable}} from a file in the layout that write_aocv gives.

    The derate script takes its table values from here, and the independent reader of
    aocvcheck reads the same text again for the entry-by-entry comparison.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"AOCV file {path} not found")
    tables, keys, rows = {}, {}, None

    def finish():
        cell = keys["object_spec"].split("/")[-1]
        table = DerateTable(cell, keys["derate_type"], tuple(int(value) for value in keys["depth"].split()),
                            tuple(float(value) for value in keys["distance"].split()),
                            tuple(tuple(float(value) for value in row) for row in rows))
        _validate(table)
        tables.setdefault(cell, {})[table.derate_type] = table

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if rows is None:
            if not line.strip() or line.startswith("#"):
                continue
            keyword, _, value = line.partition(":")
            if keyword not in ("version", "object_type", "rf_type", "delay_type", "derate_type", "path_type",
                               "object_spec", "depth", "distance", "table"):
                raise ValueError(f"AOCV file {path} line {number}: unknown keyword {keyword!r}")
            if keyword != "table":
                keys[keyword] = value.strip()
                continue
            rows, line = [], value
        rows.append(line.rstrip().rstrip("\\").split())
        if not line.rstrip().endswith("\\"):
            try:
                finish()
            except (KeyError, ValueError) as error:
                raise ValueError(f"AOCV file {path} line {number}: unreadable table ({error})") from None
            keys, rows = {}, None
    if rows is not None or not tables:
        raise ValueError(f"AOCV file {path} ends inside a table or holds none")
    return tables
