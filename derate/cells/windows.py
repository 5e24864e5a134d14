# ============================================================================
# windows.py : deck windows from the arc's own transition, against the load rule
# ============================================================================

import math

from .nldm import TABLES, Settling, arc_deck, arc_values, kit_transitions, middle_index
from .sensitivity import table_reader, write_table

LIMIT_PS      = 0.1
LIMIT_PCT     = 0.1
WINDOW_COLUMNS = ("arc", "place", "transition_ns", "load_pf", "table", "load_rule_settle_ps", "own_settle_ps",
                  "load_rule_ns", "own_ns")


class WindowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Places and decks
# ----------------------------------------------------------------------------

def window_places(cell):
    """The four corners and the middle of a characterised cell's NLDM grid."""
    transitions, loads = cell.transitions, cell.loads
    own = kit_transitions(cell)
    return [("corner", transitions[0], loads[0]), ("corner", transitions[0], loads[-1]),
            ("corner", transitions[-1], loads[0]), ("corner", transitions[-1], loads[-1]),
            ("middle", own[middle_index(own)], loads[middle_index(loads)])]


def window_decks(kit, condition, cell, load_max):
    """Pairs of nominal decks of every arc of one cell: the load rule's, which is the NLDM deck
    itself, and the one whose window comes from the arc's own transition."""
    pairs = []
    for pin in cell.pins.values():
        for arc in pin.arcs:
            for place, t, c in window_places(cell):
                rule = arc_deck(kit, condition, arc, t, c, load_max, [0.0], [1.0])
                own = arc_deck(kit, condition, arc, t, c, load_max, [0.0], [1.0], settling=Settling(cell, arc))
                rule.meta["place"] = own.meta["place"] = place
                pairs.append((rule, own))
    return pairs


def window_rows(pairs, results, vdd):
    rows = []
    for (rule, own), (rule_raw, own_raw) in zip(pairs, zip(results[0::2], results[1::2])):
        (rule_values,), (own_values,) = arc_values(rule, rule_raw, vdd), arc_values(own, own_raw, vdd)
        for name in TABLES:
            rows.append({"arc": rule.meta["arc"].key, "place": rule.meta["place"],
                         "transition_ns": rule.meta["transition"], "load_pf": rule.meta["load"], "table": name,
                         "load_rule_settle_ps": rule.meta["settle_ps"], "own_settle_ps": own.meta["settle_ps"],
                         "load_rule_ns": rule_values[name], "own_ns": own_values[name]})
    return rows


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def allowed_ps(value_ns):
    return max(LIMIT_PS, LIMIT_PCT / 100.0 * abs(value_ns) * 1e3)


def check_rows(rows):
    """Refuses an empty comparison, a garbled row and a place without all four tables."""
    if not rows:
        raise WindowError("window comparison has no rows")
    seen = {}
    for number, row in enumerate(rows, start=1):
        if not isinstance(row, dict) or set(row) != set(WINDOW_COLUMNS):
            raise WindowError(f"window comparison row {number} is garbled: {row!r}")
        for key in WINDOW_COLUMNS[2:4] + WINDOW_COLUMNS[5:]:
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WindowError(f"window comparison row {number}: {key} {value!r} is not a finite number")
        if row["table"] not in TABLES:
            raise WindowError(f"window comparison row {number}: unknown table {row['table']!r}")
        tables = seen.setdefault((row["arc"], row["transition_ns"], row["load_pf"]), set())
        if row["table"] in tables:
            raise WindowError(f"window comparison row {number} repeats {row['table']} of {row['arc']}")
        tables.add(row["table"])
    for (arc, transition, load), tables in seen.items():
        if tables != set(TABLES):
            raise WindowError(f"window comparison lacks {', '.join(sorted(set(TABLES) - tables))} of {arc} "
                              f"at {transition:g} ns, {load:g} pF")


def judge(rows):
    """Every entry's change against its bound, the worst of each cell, the misses and the arcs that
    keep the load rule because one of their entries missed."""
    check_rows(rows)
    judged = [dict(row, change_ps=abs(row["own_ns"] - row["load_rule_ns"]) * 1e3,
                   allowed_ps=allowed_ps(row["load_rule_ns"])) for row in rows]
    worst = {}
    for row in judged:
        cell = row["arc"].split("/", 1)[0]
        if cell not in worst or row["change_ps"] / row["allowed_ps"] > worst[cell]["change_ps"] / worst[cell]["allowed_ps"]:
            worst[cell] = row
    misses = [row for row in judged if row["change_ps"] > row["allowed_ps"]]
    return {"entries": len(judged), "worst": worst, "misses": misses,
            "load_rule_arcs": sorted({row["arc"] for row in misses})}


def settlings(cells, verdict):
    """The Settling of every arc of the cells: its own, or the load rule's where it missed."""
    kept = set(verdict["load_rule_arcs"])
    return {arc: Settling(cell, arc, own=arc.key not in kept)
            for cell in cells for pin in cell.pins.values() for arc in pin.arcs}


# ----------------------------------------------------------------------------
# Comparison file
# ----------------------------------------------------------------------------

def write_comparison(path, rows, run_id):
    comments = ["deck windows from the arc's own transition against the load rule, generated by snowdrift-derate "
                "(derate.cells.windows)", f"run: {run_id}",
                "units: ns, pF, ps; load_rule_ns from 0.5 ns + 16 ns times the load's share of the largest, "
                "own_ns from the larger delay plus four larger transitions, at least 0.5 ns"]
    return write_table(path, comments, WINDOW_COLUMNS, rows, digits=10)


def read_comparison(path):
    try:
        reader = table_reader(path, WINDOW_COLUMNS, "window comparison")
    except ValueError as error:
        raise WindowError(str(error)) from None
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise WindowError(f"window comparison {path}: row {number} does not have {len(WINDOW_COLUMNS)} fields")
        try:
            for key in WINDOW_COLUMNS[2:4] + WINDOW_COLUMNS[5:]:
                row[key] = float(row[key])
        except ValueError:
            raise WindowError(f"window comparison {path}: unreadable row {number}") from None
        rows.append(row)
    return rows
