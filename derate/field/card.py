# ============================================================================
# card.py : field card in TOML
# ============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .models import MODELS, SMOOTHNESS_BOUNDS

LENGTH_UNITS   = {"nm": 1e-3, "um": 1.0, "mm": 1e3}
FIELDS         = {"threshold": "V", "length": "1"}
RANDOM_SOURCES = ("kit_mismatch", "nugget")
DEFAULT_GRID   = (18, 11, 100.0)
DEFAULT_PITCHES_PER_LENGTH = 3.0
DEFAULT_WIRE_LOAD_PF = 0.002


class CardError(ValueError):
    pass


@dataclass
class Field:
    name: str
    unit: str
    mean: float
    sigma: float
    nugget: float
    model: str
    params: dict


@dataclass
class Card:
    kind: str
    run: str
    columns: int
    rows: int
    pitch_um: float
    fields: dict
    random_used: str = "kit_mismatch"
    nugget_cell_sigma_v: float = None
    comments: list = field(default_factory=list)
    path: Path = None
    wire_load_pf: float = DEFAULT_WIRE_LOAD_PF


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _number(table, key, where, positive=False, allow_zero=True):
    if key not in table:
        raise CardError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CardError(f"{where}: {key} = {value!r} is not a finite number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise CardError(f"{where}: {key} = {value!r} must be {'non-negative' if allow_zero else 'positive'}")
    return float(value)


def _length(table, stem, where):
    """A length whose key ends in its unit (stem_nm, stem_um or stem_mm), in um."""
    if stem in table:
        raise CardError(f"{where}: {stem} carries no unit; write {stem}_um")
    keys = [key for key in table if key.rpartition("_")[0] == stem]
    if not keys:
        raise CardError(f"{where}: {stem}_um is missing")
    if len(keys) > 1:
        raise CardError(f"{where}: {stem} is given twice ({', '.join(keys)})")
    unit = keys[0].rpartition("_")[2]
    if unit not in LENGTH_UNITS:
        raise CardError(f"{where}: {keys[0]} has the unknown length unit {unit!r} "
                        f"(use {', '.join(LENGTH_UNITS)})")
    return _number(table, keys[0], where, positive=True, allow_zero=False) * LENGTH_UNITS[unit]


def _known(table, keys, where, lengths=()):
    """Plain keys as named, and lengths as a stem with its unit suffix."""
    for key in table:
        stem, _, unit = key.rpartition("_")
        if key in keys or (stem in lengths and unit in LENGTH_UNITS):
            continue
        if key in lengths:
            raise CardError(f"{where}: {key} carries no unit; write {key}_um")
        if stem in lengths:
            raise CardError(f"{where}: {key} has the unknown length unit {unit!r} (use {', '.join(LENGTH_UNITS)})")
        raise CardError(f"{where}: unknown key {key}")


def _correlation(table, where):
    model = table.get("model")
    if model == "exponential":
        return model, {"length_um": _length(table, "correlation_length", where)}
    if model == "matern":
        smoothness = _number(table, "smoothness", where)
        low, high = SMOOTHNESS_BOUNDS
        if not low <= smoothness <= high:
            raise CardError(f"{where}: smoothness {smoothness:g} lies outside [{low:g}, {high:g}]")
        return model, {"range_um": _length(table, "range", where), "smoothness": smoothness}
    raise CardError(f"{where}: model = {model!r}, expected one of {', '.join(MODELS)}")


def _field(name, table, where):
    _known(table, ("unit", "mean", "sigma", "nugget", "model", "smoothness"), where,
           lengths=("correlation_length", "range"))
    if table.get("unit") != FIELDS[name]:
        raise CardError(f"{where}: unit = {table.get('unit')!r}, the {name} field is in {FIELDS[name]!r}")
    model, params = _correlation(table, where)
    return Field(name, FIELDS[name], _number(table, "mean", where),
                 _number(table, "sigma", where, positive=True, allow_zero=False),
                 _number(table, "nugget", where, positive=True), model, params)


def read_card(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"field card not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CardError(f"{path}: not TOML ({error})") from None
    _known(data, ("card", "grid", "random", "chain", *FIELDS), str(path))
    for section in ("card", "grid", "random", *FIELDS):
        if not isinstance(data.get(section), dict):
            raise CardError(f"{path}: section [{section}] is missing")

    head = data["card"]
    _known(head, ("kind", "run"), f"{path} [card]")
    grid = data["grid"]
    _known(grid, ("columns", "rows"), f"{path} [grid]", lengths=("pitch",))
    counts = []
    for key in ("columns", "rows"):
        value = grid.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CardError(f"{path} [grid]: {key} = {value!r} must be a whole number from 1")
        counts.append(value)
    random = data["random"]
    _known(random, ("used", "nugget_cell_sigma_v"), f"{path} [random]")
    if random.get("used") not in RANDOM_SOURCES:
        raise CardError(f"{path} [random]: used = {random.get('used')!r}, expected one of "
                        f"{', '.join(RANDOM_SOURCES)}")
    cell_sigma = (_number(random, "nugget_cell_sigma_v", f"{path} [random]", positive=True)
                  if "nugget_cell_sigma_v" in random else None)
    if random["used"] == "nugget" and cell_sigma is None:
        raise CardError(f"{path} [random]: used = 'nugget' needs nugget_cell_sigma_v")

    # The reference chain's wire load is optional, so cards written before it still read.
    chain = data.get("chain", {})
    if not isinstance(chain, dict):
        raise CardError(f"{path}: chain is not a section")
    _known(chain, ("wire_load_pf",), f"{path} [chain]")
    wire = (_number(chain, "wire_load_pf", f"{path} [chain]", positive=True)
            if "wire_load_pf" in chain else DEFAULT_WIRE_LOAD_PF)

    comments = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    return Card(str(head.get("kind", "")), str(head.get("run", "")), counts[0], counts[1],
                _length(grid, "pitch", f"{path} [grid]"),
                {name: _field(name, data[name], f"{path} [{name}]") for name in FIELDS},
                random["used"], cell_sigma, comments, path, wire)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _line(key, value):
    text = f'"{value}"' if isinstance(value, str) else (str(value) if isinstance(value, int) else f"{value:.9g}")
    if isinstance(value, float) and "." not in text and "e" not in text and "inf" not in text:
        text += ".0"
    return f"{key:<21} = {text}"


def card_text(card):
    lines = [f"# {line}" for line in card.comments]
    lines += ["", "[card]", _line("kind", card.kind), _line("run", card.run),
              "", "[grid]", _line("columns", card.columns), _line("rows", card.rows),
              _line("pitch_um", float(card.pitch_um))]
    for name in FIELDS:
        item = card.fields[name]
        lines += ["", f"[{name}]", _line("unit", item.unit), _line("mean", float(item.mean)),
                  _line("sigma", float(item.sigma)), _line("nugget", float(item.nugget)),
                  _line("model", item.model)]
        if item.model == "exponential":
            lines.append(_line("correlation_length_um", float(item.params["length_um"])))
        else:
            lines += [_line("range_um", float(item.params["range_um"])),
                      _line("smoothness", float(item.params["smoothness"]))]
    lines += ["", "[random]", _line("used", card.random_used)]
    if card.nugget_cell_sigma_v is not None:
        lines.append(_line("nugget_cell_sigma_v", float(card.nugget_cell_sigma_v)))
    lines += ["", "[chain]", _line("wire_load_pf", float(card.wire_load_pf))]
    return "\n".join(lines) + "\n"


def write_card(path, card):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(card_text(card))
    return path


# ----------------------------------------------------------------------------
# Default card
# ----------------------------------------------------------------------------

def default_card(spread, run_id, generator):
    """Half of each corner span's variance taken as spatial, three sigma to the span's edge."""
    columns, rows, pitch = DEFAULT_GRID
    axis = spread["length_axis"]
    threshold_sigma = spread["threshold_span_v"] / 3.0 / math.sqrt(2.0)
    length_sigma = min(1.0 - axis[0], axis[-1] - 1.0) / 3.0 / math.sqrt(2.0)
    correlation = {"length_um": DEFAULT_PITCHES_PER_LENGTH * pitch}
    comments = [
        f"field card, the default card, generated by {generator} (derate.field.card) from the corner spread",
        f"run: {run_id}",
        f"threshold span {spread['threshold_span_v'] * 1e3:.3f} mV, length axis "
        f"{', '.join(f'{value:.5f}' for value in axis)}",
        "spatial sigma: a third of the span over sqrt(2) (threshold), a third of the axis's shorter side "
        "over sqrt(2) (length scale)",
        "random part: the kit's own mismatch, drawn for each transistor",
        "every length is in um",
    ]
    return Card("default", run_id, columns, rows, pitch,
                {"threshold": Field("threshold", "V", 0.0, threshold_sigma, 0.0, "exponential", dict(correlation)),
                 "length": Field("length", "1", 0.0, length_sigma, 0.0, "exponential", dict(correlation))},
                "kit_mismatch", None, comments)
