# ============================================================================
# aocvcheck.py : AOCV table reader and derate invariant check
# ============================================================================

import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# This reader is written apart from aocv.py and takes nothing from it, so a
# fault in the writer is not repeated here.
KEYWORDS = ("version", "object_type", "rf_type", "delay_type", "derate_type",
            "path_type", "object_spec", "depth", "distance", "table")
KEYWORD_LINE = re.compile(r"^([A-Za-z_]+)\s*:\s*(.*)$")
KIND_COMMENT = re.compile(r"^#\s*table kind:\s*(\S+?),\s*k\s*=\s*(\S+?),")
KINDS = ("full", "pocv")


class AocvReadError(ValueError):
    pass


@dataclass(frozen=True)
class ReadTable:
    cell: str
    library: str
    derate_type: str
    depths: tuple
    distances: tuple
    values: tuple        # values[d][n] at distance d and depth n
    source: str
    line: int
    kind: str = None     # full or pocv, from the file's header
    multiple: float = None


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _number(text, source, line):
    try:
        value = float(text) if "_" not in text else None
    except ValueError:
        value = None
    if value is None:
        raise AocvReadError(f"{source} line {line}: {text!r} is not a number")
    if not math.isfinite(value):
        raise AocvReadError(f"{source} line {line}: {text} is not a finite number")
    return value


def _axis(text, source, line, name, whole):
    if not text.split():
        raise AocvReadError(f"{source} line {line}: {name} holds no values")
    values = [_number(word, source, line) for word in text.split()]
    if whole and not all(value.is_integer() and value >= 1 for value in values):
        raise AocvReadError(f"{source} line {line}: {name} {text} is not a list of whole numbers from 1")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise AocvReadError(f"{source} line {line}: {name} {text} does not rise")
    return tuple(int(value) for value in values) if whole else tuple(values)


def _table(block, numbers, source, line):
    for keyword in ("object_spec", "derate_type", "depth", "distance"):
        if keyword not in block:
            raise AocvReadError(f"{source} line {line}: table without {keyword}")

    spec, _ = block["object_spec"]
    library, _, cell = spec.rpartition("/")
    if not cell or len(spec.split()) != 1:
        raise AocvReadError(f"{source} line {block['object_spec'][1]}: object_spec {spec!r} is not library/cell")
    derate_type, derate_line = block["derate_type"]
    if derate_type not in ("early", "late"):
        raise AocvReadError(f"{source} line {derate_line}: derate_type {derate_type!r} is neither early nor late")

    depths = _axis(block["depth"][0], source, block["depth"][1], "depth", True)
    distances = _axis(block["distance"][0], source, block["distance"][1], "distance", False)
    if len(numbers) != len(depths) * len(distances):
        raise AocvReadError(f"{source} line {line}: table holds {len(numbers)} values, "
                            f"{len(distances)} distances by {len(depths)} depths need {len(depths) * len(distances)}")
    width = len(depths)
    values = tuple(tuple(numbers[row * width:(row + 1) * width]) for row in range(len(distances)))
    return ReadTable(cell, library, derate_type, depths, distances, values, source, line)


def read_tables(path):
    """Every table of an AOCV file; AocvReadError names the file and line of any fault."""
    source = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise AocvReadError(f"{source}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AocvReadError(f"{source}: cannot be read ({error})") from None
    if not text.strip():
        raise AocvReadError(f"{source}: empty file")

    tables = []
    block = {}
    numbers = None
    table_line = 0
    kinds = []
    for line, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if match := KIND_COMMENT.match(stripped):
            if match.group(1) not in KINDS:
                raise AocvReadError(f"{source} line {line}: table kind {match.group(1)!r} is neither full nor pocv")
            kinds.append((match.group(1), _number(match.group(2), source, line), line))

        # continuation rows of a table
        if numbers is not None:
            if not stripped or stripped.startswith("#"):
                raise AocvReadError(f"{source} line {line}: table row expected after a continuation")
            more = stripped.endswith("\\")
            numbers += [_number(word, source, line) for word in stripped.rstrip("\\").split()]
            if not more:
                tables.append(_table(block, numbers, source, table_line))
                block, numbers = {}, None
            continue

        if not stripped or stripped.startswith("#"):
            continue
        match = KEYWORD_LINE.match(stripped)
        if not match:
            raise AocvReadError(f"{source} line {line}: cannot parse {stripped!r}")
        keyword, value = match.group(1), match.group(2).strip()
        if keyword not in KEYWORDS:
            raise AocvReadError(f"{source} line {line}: unknown keyword {keyword!r}")
        if keyword == "version":
            if not value:
                raise AocvReadError(f"{source} line {line}: version without a number")
            _number(value, source, line)
            continue
        if keyword != "table":
            if keyword in block:
                raise AocvReadError(f"{source} line {line}: {keyword} given twice for one table")
            block[keyword] = (value, line)
            continue

        # first row of a table
        table_line = line
        more = value.endswith("\\")
        numbers = [_number(word, source, line) for word in value.rstrip("\\").split()]
        if not more:
            tables.append(_table(block, numbers, source, table_line))
            block, numbers = {}, None

    if numbers is not None:
        raise AocvReadError(f"{source} line {table_line}: table runs past the end of the file")
    if block:
        first = min(line for _, line in block.values())
        raise AocvReadError(f"{source} line {first}: keywords without a table")
    if not tables:
        raise AocvReadError(f"{source}: no tables")
    if len(kinds) != 1:
        raise AocvReadError(f"{source}: {len(kinds)} table kind lines, one needed")
    kind, multiple, line = kinds[0]
    if multiple <= 0:
        raise AocvReadError(f"{source} line {line}: k = {multiple:g} is not positive")
    return [dataclasses.replace(table, kind=kind, multiple=multiple) for table in tables]


# ----------------------------------------------------------------------------
# Invariants
# ----------------------------------------------------------------------------

def invariant_failures(tables):
    """One line per broken invariant; growth is compared exactly because the writer rounds."""
    failures = []
    for table in tables:
        name = f"{table.cell} {table.derate_type}"
        where = f"({table.source} line {table.line})"
        late = table.derate_type == "late"
        for distance, row in zip(table.distances, table.values):

            # bound of each entry
            for depth, value in zip(table.depths, row):
                at = f"{name} at depth {depth}, distance {distance:g} um"
                if late and value < 1:
                    failures.append(f"{at}: late derate {value:.10f} is below 1 {where}")
                if not late and value > 1:
                    failures.append(f"{at}: early derate {value:.10f} is above 1 {where}")
                if not late and value < 0:
                    failures.append(f"{at}: early derate {value:.10f} is negative {where}")

            # magnitude never grows with depth
            pairs = zip(table.depths, table.depths[1:], row, row[1:])
            for shallow, deep, near, far in pairs:
                grows = far > near if late else far < near
                if grows:
                    before, after = (near - 1, far - 1) if late else (1 - near, 1 - far)
                    failures.append(
                        f"{name} at depths {shallow} to {deep}, distance {distance:g} um: magnitude grows "
                        f"from {before:.10f} to {after:.10f} (derates {near:.10f} and {far:.10f}) {where}")
    return failures


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def check(paths):
    """(message, ok) over every file; a file that cannot be read fails the check."""
    paths = list(paths)
    if not paths:
        return "AOCV invariant check failed on an empty list of files", False

    tables = []
    failures = []
    for path in paths:
        try:
            tables += read_tables(path)
        except AocvReadError as error:
            failures.append(str(error))
    failures += invariant_failures(tables)

    if failures:
        more = f" ({len(failures) - 1} more failures)" if len(failures) > 1 else ""
        return f"AOCV invariant check failed on {failures[0]}{more}", False
    kinds = ", ".join(sorted({f"{table.kind} (k = {table.multiple:g})" for table in tables}))
    return f"AOCV invariant check: {_count(len(tables), 'table')} in {_count(len(paths), 'file')} of kind {kinds} hold", True


def main(argv=None):
    message, ok = check(sys.argv[1:] if argv is None else argv)
    print(message)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
