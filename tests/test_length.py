# ============================================================================
# test_length.py : length axis against a netlist with every L rewritten
# ============================================================================

import math
import re
from types import SimpleNamespace

import pytest

from derate.cells import heldout
from derate.cells.arcs import arcs_of
from derate.cells.heldout import LENGTH_LIMIT_PCT, HeldoutError, length_decks, length_rows, length_summary
from derate.cells.direct import device_subckt
from derate.cells.kit import corner
from derate.cells.nldm import TABLES, arc_deck, arc_values
from derate.cells.sensitivity import lut_rows, sweep_points

TT = corner("tt")
ARC = next(arc for arc in arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B")) if arc.pin == "A")
SCALE = 0.12 / 0.13


def sweep(value_ns=0.15, scale=SCALE, offset_mv=0.0):
    return [{"transition_ns": 0.2, "load_pf": 0.02, "offset_mv": offset_mv, "length_scale": scale,
             **{f"{name}_ns": value_ns for name in TABLES}}]


def rewritten_run(values_ns):
    deck = SimpleNamespace(name="rewritten", meta={"transition": 0.2, "load": 0.02, "length_scale": SCALE})
    values = [{"offset_v": 0.0, "length_scale": 1.0, **{name: values_ns for name in TABLES}}]
    return deck, (lambda deck, raw, vdd: values)


def row(difference_pct, arc="x", table="cell_rise"):
    return {"arc": arc, "table": table, "transition_ns": 0.2, "load_pf": 0.02, "length_scale": SCALE,
            "sweep_ns": 0.15 * (1 + difference_pct / 100), "rewritten_ns": 0.15,
            "difference_pct": difference_pct}


# ----------------------------------------------------------------------------
# Bound and worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("difference_pct, misses", [
    (0.0999, 0), (0.1001, 1), (-0.0999, 0), (-0.1001, 1),
])
def test_bound_is_a_tenth_of_a_percent_either_way(difference_pct, misses):
    result = length_summary([row(0.0), row(difference_pct, arc="edge")])
    assert len(result["misses"]) == misses
    assert (result["failure"] is None) == (misses == 0)
    if misses:
        assert result["failure"].startswith("length check failed: 1 of 2 values")
        assert "worst edge cell_rise" in result["failure"]


def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = row(0.02, arc="small"), row(-0.05, arc="large")
    assert length_summary([small, large])["worst"]["arc"] == "large"
    assert length_summary([large, small])["worst"]["arc"] == "large"


def test_empty_or_nan_rows_fail():
    with pytest.raises(HeldoutError, match="no length check rows"):
        length_summary([])
    with pytest.raises(HeldoutError, match="not a number"):
        length_summary([row(0.0), row(math.nan)])


# ----------------------------------------------------------------------------
# Rows against the sweep
# ----------------------------------------------------------------------------

def test_difference_is_relative_to_the_rewritten_netlist(monkeypatch):
    deck, values = rewritten_run(0.2000)
    monkeypatch.setattr(heldout, "arc_values", values)
    rows = length_rows(ARC, sweep(0.2003), [deck], [None], 1.2)
    assert len(rows) == len(TABLES)
    assert rows[0]["difference_pct"] == pytest.approx(0.15)
    assert length_summary(rows)["misses"] == rows


def test_missing_sweep_row_raises(monkeypatch):
    deck, values = rewritten_run(0.2)
    monkeypatch.setattr(heldout, "arc_values", values)
    with pytest.raises(HeldoutError, match="no row at zero offset and length scale 0.923077"):
        length_rows(ARC, sweep(scale=1.0), [deck], [None], 1.2)
    with pytest.raises(HeldoutError, match="no row at zero offset"):
        length_rows(ARC, sweep(offset_mv=37.77), [deck], [None], 1.2)


def test_zero_rewritten_value_is_a_miss(monkeypatch):
    deck, values = rewritten_run(0.0)
    monkeypatch.setattr(heldout, "arc_values", values)
    rows = length_rows(ARC, sweep(0.0), [deck], [None], 1.2)
    assert len(length_summary(rows)["misses"]) == len(TABLES)


# ----------------------------------------------------------------------------
# The deck
# ----------------------------------------------------------------------------

def test_length_deck_is_the_nominal_deck_with_the_cell_rewritten(kit):
    fit = SimpleNamespace(transitions=(0.02, 0.2, 2.0), loads=(0.001, 0.02, 0.3))
    spread = {"length_axis": [SCALE, 1.0, 1.03]}
    (deck,) = length_decks(kit, TT, ARC, fit, spread, 0.3)
    nominal = arc_deck(kit, TT, ARC, 0.2, 0.02, 0.3, [0.0], [1.0])

    assert "alter" not in deck.text
    assert str(kit.cell_netlist) not in deck.text
    lengths = re.findall(r"\bl=(\S+)", deck.text)
    assert len(lengths) == len(kit.subckt(ARC.cell).devices)
    assert all(float(value) == pytest.approx(0.12e-6, rel=1e-9) for value in lengths)
    # Apart from the netlist, the text is the sweep's nominal deck to the byte.
    netlist = device_subckt(kit.subckt(ARC.cell), ARC.cell, SCALE, suffix="")
    assert deck.text.replace(netlist, f".include '{kit.cell_netlist}'") == nominal.text
    assert deck.meta["length_scale"] == SCALE
    assert deck.name.endswith("-rewritten")


def test_rewritten_netlist_matches_alter_of_l(kit, runner, kit_spread):
    # A second simulation of one sweep row: the same point from the rewritten netlist.
    fit = SimpleNamespace(transitions=(0.0541, 0.229341, 2.5074), loads=(0.001, 0.018778, 0.3))
    (deck,) = length_decks(kit, TT, ARC, fit, kit_spread, 0.3)
    points = sweep_points(kit_spread)
    swept = arc_deck(kit, TT, ARC, 0.229341, 0.018778, 0.3, [p for p, _ in points], [s for _, s in points])
    raw_sweep, raw_length = runner.run([swept, deck])

    rows = length_rows(ARC, lut_rows([swept], [raw_sweep], TT.vdd, kit_spread), [deck], [raw_length], TT.vdd)
    assert max(abs(item["difference_pct"]) for item in rows) < LENGTH_LIMIT_PCT / 100
    # 0.1862 ns under the straight ramp, the committed driver table (0.2065 ns under the edge of
    # sg13g2_inv_1 of waveform run run-20261222T044638Z-tt-waveform-fc08f7)
    assert arc_values(deck, raw_length, TT.vdd)[0]["cell_fall"] == pytest.approx(0.1862, rel=0.01)
