# ============================================================================
# test_field_card.py : field card reader, writer and default card
# ============================================================================

import dataclasses
import math
import re
from pathlib import Path

import pytest

from derate.field.card import CardError, card_text, default_card, read_card, write_card

CASES  = Path(__file__).parent / "cases"
NUGGET = CASES / "field_card_nugget.toml"
SPREAD = {"threshold_span_v": 0.0756, "length_axis": [0.923, 1.0, 1.027]}


def variant(tmp_path, old, new):
    # One change to the good card, so each fault is the only one in its file.
    text = NUGGET.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "card.toml"
    path.write_text(text.replace(old, new))
    return path


def card_fault(path, match=None):
    with pytest.raises(CardError, match=match) as error:
        read_card(path)
    assert str(path) in str(error.value)
    return str(error.value)


def assert_same_card(read, written, rel=0.0):
    assert (read.kind, read.run) == (written.kind, written.run)
    assert (read.columns, read.rows) == (written.columns, written.rows)
    assert read.pitch_um == pytest.approx(written.pitch_um, rel=rel)
    assert (read.random_used, read.nugget_cell_sigma_v) == (written.random_used, written.nugget_cell_sigma_v)
    assert read.wire_load_pf == pytest.approx(written.wire_load_pf, rel=rel)
    assert read.comments == written.comments
    assert read.fields.keys() == written.fields.keys()
    for name, item in written.fields.items():
        got = read.fields[name]
        assert (got.name, got.unit, got.model) == (item.name, item.unit, item.model)
        assert (got.mean, got.sigma, got.nugget) == pytest.approx((item.mean, item.sigma, item.nugget), rel=rel)
        assert got.params == pytest.approx(item.params, rel=rel)


# ----------------------------------------------------------------------------
# Good card
# ----------------------------------------------------------------------------

def test_nugget_card_reads():
    card = read_card(NUGGET)

    assert (card.columns, card.rows, card.pitch_um) == (18, 11, 100.0)
    assert card.random_used == "kit_mismatch"
    assert card.nugget_cell_sigma_v is None

    threshold = card.fields["threshold"]
    assert (threshold.unit, threshold.sigma, threshold.nugget) == ("V", 0.0178, 0.0054)
    assert threshold.model == "exponential"
    assert threshold.params == {"length_um": 300.0}

    length = card.fields["length"]
    assert (length.unit, length.sigma, length.nugget) == ("1", 0.0063, 0.002)
    assert length.model == "matern"
    assert length.params == {"range_um": 400.0, "smoothness": 1.5}


def test_length_in_nm_reads_as_um(tmp_path):
    path = variant(tmp_path, "correlation_length_um = 300.0", "correlation_length_nm = 300000")
    assert read_card(path).fields["threshold"].params["length_um"] == pytest.approx(300.0)


def test_pitch_in_mm_reads_as_um(tmp_path):
    path = variant(tmp_path, "pitch_um              = 100.0", "pitch_mm = 0.1")
    assert read_card(path).pitch_um == pytest.approx(100.0)


@pytest.mark.parametrize("smoothness", ["0.005", "5.0"])
def test_smoothness_on_bound_reads(tmp_path, smoothness):
    path = variant(tmp_path, "smoothness            = 1.5", f"smoothness = {smoothness}")
    assert read_card(path).fields["length"].params["smoothness"] == float(smoothness)


def test_nugget_cell_sigma_reads(tmp_path):
    path = variant(tmp_path, 'used                  = "kit_mismatch"',
                   'used = "nugget"\nnugget_cell_sigma_v = 0.0054')
    card = read_card(path)
    assert (card.random_used, card.nugget_cell_sigma_v) == ("nugget", 0.0054)


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_written_card_reads_back(tmp_path):
    card = read_card(NUGGET)
    path = write_card(tmp_path / "cards" / "card.toml", card)

    assert path.read_text() == card_text(card)
    assert_same_card(read_card(path), card)


def test_card_text_with_nugget_source_reads_back(tmp_path):
    card = dataclasses.replace(read_card(NUGGET), random_used="nugget", nugget_cell_sigma_v=0.0054)
    path = tmp_path / "card.toml"
    path.write_text(card_text(card))

    assert_same_card(read_card(path), card)


def test_wire_load_reads_back_and_defaults_to_two_femtofarads(tmp_path):
    card = dataclasses.replace(read_card(NUGGET), wire_load_pf=0.0035)
    path = write_card(tmp_path / "card.toml", card)
    assert "[chain]" in path.read_text()
    assert read_card(path).wire_load_pf == 0.0035
    assert "[chain]" not in NUGGET.read_text()
    assert read_card(NUGGET).wire_load_pf == 0.002


@pytest.mark.parametrize("value, match", [("-0.001", "non-negative"), ('"2f"', "not a finite number")])
def test_bad_wire_load_raises(tmp_path, value, match):
    path = tmp_path / "card.toml"
    path.write_text(NUGGET.read_text() + f"\n[chain]\nwire_load_pf = {value}\n")
    card_fault(path, match=match)


def test_wire_load_without_its_unit_raises(tmp_path):
    path = tmp_path / "card.toml"
    path.write_text(NUGGET.read_text() + "\n[chain]\nwire_load = 0.002\n")
    card_fault(path, match="unknown key wire_load")


# ----------------------------------------------------------------------------
# File faults
# ----------------------------------------------------------------------------

def test_missing_card_raises(tmp_path):
    card_fault(tmp_path / "absent.toml", match="not found")


def test_garbled_card_raises(tmp_path):
    card_fault(variant(tmp_path, "[grid]", "[grid"), match="not TOML")


@pytest.mark.parametrize("section", ["card", "grid", "threshold", "length", "random"])
def test_missing_section_raises(tmp_path, section):
    path = tmp_path / "card.toml"
    text = re.sub(rf"^\[{section}\]\n(.+\n)*", "", NUGGET.read_text(), flags=re.MULTILINE)
    assert f"[{section}]" not in text
    path.write_text(text)

    card_fault(path, match=re.escape(f"[{section}] is missing"))


@pytest.mark.parametrize("old, new", [
    pytest.param('model                 = "exponential"', 'model = "exponential"\ncolour = "blue"', id="colour"),
    pytest.param("[card]", "random_seed = 7\n\n[card]", id="random_seed"),
    pytest.param("sigma                 = 0.0178", "sigma = 0.0178\nsigma_mv = 17.8", id="sigma_mv"),
])
def test_unknown_key_raises(tmp_path, old, new):
    card_fault(variant(tmp_path, old, new), match="unknown key")


# ----------------------------------------------------------------------------
# Length units
# ----------------------------------------------------------------------------

def test_length_without_unit_raises(tmp_path):
    path = variant(tmp_path, "correlation_length_um = 300.0", "correlation_length = 300")
    card_fault(path, match="write correlation_length_um")


def test_unknown_length_unit_raises(tmp_path):
    path = variant(tmp_path, "correlation_length_um = 300.0", "correlation_length_ft = 300")
    card_fault(path, match="unknown length unit 'ft'")


def test_length_twice_raises(tmp_path):
    path = variant(tmp_path, "correlation_length_um = 300.0",
                   "correlation_length_um = 300.0\ncorrelation_length_nm = 300000")
    card_fault(path, match="given twice")


# ----------------------------------------------------------------------------
# Value faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ('unit                  = "V"', 'unit = "mV"', "unit = 'mV'"),
    ("sigma                 = 0.0178", "sigma = 0.0", "sigma = 0.0 must be positive"),
    ("nugget                = 0.0054", "nugget = -0.0054", "nugget = -0.0054 must be non-negative"),
    ("sigma                 = 0.0178", 'sigma = "0.0178"', "not a finite number"),
    ('model                 = "exponential"', 'model = "gaussian"', "gaussian"),
])
def test_bad_threshold_value_raises(tmp_path, old, new, match):
    message = card_fault(variant(tmp_path, old, new), match=match)
    assert "[threshold]" in message


@pytest.mark.parametrize("smoothness", ["0.0049", "5.01"])
def test_smoothness_past_bound_raises(tmp_path, smoothness):
    path = variant(tmp_path, "smoothness            = 1.5", f"smoothness = {smoothness}")
    card_fault(path, match="outside")


@pytest.mark.parametrize("columns", ["0", "18.0"])
def test_bad_column_count_raises(tmp_path, columns):
    path = variant(tmp_path, "columns               = 18", f"columns = {columns}")
    card_fault(path, match="columns = .* must be a whole number")


def test_unknown_random_source_raises(tmp_path):
    path = variant(tmp_path, 'used                  = "kit_mismatch"', 'used = "foundry"')
    card_fault(path, match="used = 'foundry'")


def test_nugget_source_without_cell_sigma_raises(tmp_path):
    path = variant(tmp_path, 'used                  = "kit_mismatch"', 'used = "nugget"')
    card_fault(path, match="nugget_cell_sigma_v")


# ----------------------------------------------------------------------------
# Default card
# ----------------------------------------------------------------------------

def test_default_card_sigma_from_spread():
    card = default_card(SPREAD, "run-test", "test")

    threshold, length = card.fields["threshold"], card.fields["length"]
    assert threshold.sigma == pytest.approx(0.0756 / 3 / math.sqrt(2), rel=1e-12)
    assert threshold.sigma == pytest.approx(0.017819091, rel=1e-8)

    # the shorter side of the axis is 1.027 - 1, not 1 - 0.923
    assert length.sigma == pytest.approx(0.027 / 3 / math.sqrt(2), rel=1e-12)
    assert length.sigma == pytest.approx(0.0063639610, rel=1e-8)


def test_default_card_geometry():
    card = default_card(SPREAD, "run-test", "test")

    assert (card.columns, card.rows, card.pitch_um) == (18, 11, 100.0)
    assert card.random_used == "kit_mismatch"
    assert card.nugget_cell_sigma_v is None
    for item in card.fields.values():
        assert (item.mean, item.nugget, item.model) == (0.0, 0.0, "exponential")
        assert item.params == {"length_um": 300.0}


def test_default_card_reads_back(tmp_path):
    card = default_card(SPREAD, "run-test", "test")
    path = write_card(tmp_path / "default.toml", card)

    # the writer keeps nine significant digits
    assert_same_card(read_card(path), card, rel=1e-8)
