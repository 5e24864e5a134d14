# ============================================================================
# maps.py : die-map CSV files
# ============================================================================

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

COLUMNS     = ("die", "x", "y", "value")
HEADER_KEYS = ("unit", "pitch_um", "averaging_factor", "threshold_sensitivity_per_v")


class MapError(ValueError):
    pass


@dataclass
class Die:
    name: str
    column: np.ndarray
    row: np.ndarray
    value: np.ndarray


@dataclass
class DieMap:
    """Dies measured on a lattice of sites; x and y are site indices, positions are index times pitch."""
    path: Path
    unit: str
    pitch_um: float
    averaging_factor: float
    sensitivity_per_v: float
    dies: list
    comments: list = field(default_factory=list)

    def positions(self, die):
        return die.column * self.pitch_um, die.row * self.pitch_um


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _header_value(key, text, where):
    if key == "unit":
        if not text:
            raise MapError(f"{where}: the unit is empty")
        return text
    try:
        value = float(text)
    except ValueError:
        raise MapError(f"{where}: {key} {text!r} is not a number") from None
    if not math.isfinite(value) or value == 0 or (key != "threshold_sensitivity_per_v" and value < 0):
        raise MapError(f"{where}: {key} {text!r} must be finite and "
                       f"{'non-zero' if key == 'threshold_sensitivity_per_v' else 'positive'}")
    return value


def _site_index(text, name, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MapError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or value != round(value):
        raise MapError(f"{where}: {name} {text!r} must be a site index (a whole number from 0)")
    return int(value)


def read_map(path):
    """Reads a whole die map, or raises MapError naming the file and line; nothing half-read is kept."""
    path = Path(path)
    if not path.is_file():
        raise MapError(f"die map not found: {path}")
    lines = path.read_text().splitlines()

    # header comments
    header, comments, first = {}, [], None
    for number, line in enumerate(lines, start=1):
        if not line.startswith("#"):
            first = number
            break
        text = line[1:].strip()
        key, colon, value = text.partition(":")
        if colon and key.strip() in HEADER_KEYS:
            if key.strip() in header:
                raise MapError(f"{path}:{number}: {key.strip()} is given twice")
            header[key.strip()] = _header_value(key.strip(), value.strip(), f"{path}:{number}")
        else:
            comments.append(text)
    for key in HEADER_KEYS:
        if key not in header:
            raise MapError(f"{path}: the header lacks '# {key}: ...'")
    if first is None:
        raise MapError(f"{path}: no column line after the header")

    # column line
    reader = csv.reader(lines[first - 1:])
    columns = next(reader)
    if tuple(name.strip() for name in columns) != COLUMNS:
        missing = [name for name in COLUMNS if name not in [c.strip() for c in columns]]
        raise MapError(f"{path}:{first}: columns {columns}, expected {', '.join(COLUMNS)}"
                       + (f" (missing {', '.join(missing)})" if missing else ""))

    # site rows
    sites, order = {}, []
    for offset, record in enumerate(reader, start=1):
        number = first + offset
        where = f"{path}:{number}"
        if not record or all(not cell.strip() for cell in record):
            continue
        if len(record) != len(COLUMNS):
            raise MapError(f"{where}: {len(record)} fields, expected {len(COLUMNS)}")
        name, x_text, y_text, value_text = (cell.strip() for cell in record)
        if not name:
            raise MapError(f"{where}: the die name is empty")
        column = _site_index(x_text, "x", where)
        row = _site_index(y_text, "y", where)
        try:
            value = float(value_text)
        except ValueError:
            raise MapError(f"{where}: value {value_text!r} is not a number") from None
        if not math.isfinite(value):
            raise MapError(f"{where}: value {value_text!r} is not finite")
        if name not in sites:
            sites[name] = {}
            order.append(name)
        if (column, row) in sites[name]:
            raise MapError(f"{where}: die {name} has site ({column}, {row}) twice "
                           f"(first on line {sites[name][(column, row)][1]})")
        sites[name][(column, row)] = (value, number)
    if not order:
        raise MapError(f"{path}: no site rows")

    dies = []
    for name in order:
        keys = list(sites[name])
        dies.append(Die(name,
                        np.array([key[0] for key in keys]),
                        np.array([key[1] for key in keys]),
                        np.array([sites[name][key][0] for key in keys])))
    return DieMap(path, header["unit"], header["pitch_um"], header["averaging_factor"],
                  header["threshold_sensitivity_per_v"], dies, comments)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write_map(path, comments, unit, pitch_um, averaging_factor, sensitivity_per_v, dies):
    """dies: (name, columns, rows, values) for each die."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        stream.write(f"# unit: {unit}\n# pitch_um: {pitch_um:.9g}\n# averaging_factor: {averaging_factor:.9g}\n"
                     f"# threshold_sensitivity_per_v: {sensitivity_per_v:.9g}\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for name, columns, rows, values in dies:
            for column, row, value in zip(columns, rows, values):
                writer.writerow((name, int(column), int(row), f"{value:.9g}"))
    return path
