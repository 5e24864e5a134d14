# ============================================================================
# test_field_maps.py : die-map reader and writer
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from derate.field.maps import HEADER_KEYS, MapError, read_map, write_map

CASES = Path(__file__).parent / "cases"
RING  = CASES / "field_map_ring.csv"


def variant(tmp_path, old, new):
    # One change to the good map, so each fault is the only one in its file.
    text = RING.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "map.csv"
    path.write_text(text.replace(old, new))
    return path


def map_fault(path, line=None):
    with pytest.raises(MapError) as error:
        read_map(path)
    message = str(error.value)
    assert str(path) in message
    if line is not None:
        assert f"{path}:{line}:" in message
    return message


# ----------------------------------------------------------------------------
# Good map
# ----------------------------------------------------------------------------

def test_good_map_reads():
    die_map = read_map(RING)

    assert die_map.unit == "MHz"
    assert die_map.pitch_um == 100.0
    assert die_map.averaging_factor == 11.0
    assert die_map.sensitivity_per_v == -2350.0
    assert die_map.comments == ["ring oscillator frequencies of two dies, one ring of 11 stages at each site"]

    assert [die.name for die in die_map.dies] == ["w07", "w03"]
    first, second = die_map.dies
    assert first.column.tolist() == [0, 1, 0]
    assert first.row.tolist() == [0, 0, 1]
    assert first.value.tolist() == [501.24, 499.87, 502.06]
    assert second.value.tolist() == [498.51, 497.93, 500.12]


def test_negative_sensitivity_is_allowed():
    # A ring's frequency falls as the threshold rises.
    assert read_map(RING).sensitivity_per_v < 0


def test_same_site_on_two_dies_reads():
    first, second = read_map(RING).dies
    assert (first.column[0], first.row[0]) == (second.column[0], second.row[0]) == (0, 0)


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def assert_same_map(read, written):
    assert read.unit == written.unit
    assert read.pitch_um == written.pitch_um
    assert read.averaging_factor == written.averaging_factor
    assert read.sensitivity_per_v == written.sensitivity_per_v
    assert read.comments == written.comments
    assert [die.name for die in read.dies] == [die.name for die in written.dies]
    for got, expected in zip(read.dies, written.dies):
        np.testing.assert_array_equal(got.column, expected.column)
        np.testing.assert_array_equal(got.row, expected.row)
        np.testing.assert_array_equal(got.value, expected.value)


def test_written_map_reads_back(tmp_path):
    original = read_map(RING)
    path = write_map(tmp_path / "maps" / "ring.csv", original.comments, original.unit, original.pitch_um,
                     original.averaging_factor, original.sensitivity_per_v,
                     [(die.name, die.column, die.row, die.value) for die in original.dies])

    assert_same_map(read_map(path), original)


def test_written_map_values_read_back(tmp_path):
    values = np.array([0.0123456789, -0.00417, 1.5e-5])
    path = write_map(tmp_path / "threshold.csv", ["synthesised"], "V", 100.0, 1.0, 1.0,
                     [("d1", [0, 1, 2], [0, 0, 0], values)])

    die_map = read_map(path)
    np.testing.assert_array_equal(die_map.dies[0].value, values)
    assert die_map.comments == ["synthesised"]


def test_written_header_reads_back_at_full_precision(tmp_path):
    path = write_map(tmp_path / "ring.csv", [], "MHz", 123.4567, 11.0, -2345.6789,
                     [("d1", [0, 1], [0, 0], [501.24, 499.87])])

    die_map = read_map(path)
    assert die_map.pitch_um == 123.4567
    assert die_map.sensitivity_per_v == -2345.6789


# ----------------------------------------------------------------------------
# Header faults
# ----------------------------------------------------------------------------

def test_missing_map_raises(tmp_path):
    path = tmp_path / "absent.csv"
    message = map_fault(path)
    assert "not found" in message


@pytest.mark.parametrize("key", HEADER_KEYS)
def test_missing_header_key_raises(tmp_path, key):
    line = next(line for line in RING.read_text().splitlines() if line.startswith(f"# {key}:"))
    path = variant(tmp_path, line + "\n", "")
    message = map_fault(path)
    assert key in message


def test_header_key_twice_raises(tmp_path):
    path = variant(tmp_path, "# pitch_um: 100\n", "# pitch_um: 100\n# pitch_um: 100\n")
    message = map_fault(path, line=4)
    assert "twice" in message


@pytest.mark.parametrize("pitch", ["0", "-100", "wide"])
def test_bad_pitch_raises(tmp_path, pitch):
    path = variant(tmp_path, "# pitch_um: 100", f"# pitch_um: {pitch}")
    message = map_fault(path, line=3)
    assert "pitch_um" in message


def test_zero_sensitivity_raises(tmp_path):
    path = variant(tmp_path, "# threshold_sensitivity_per_v: -2350", "# threshold_sensitivity_per_v: 0")
    message = map_fault(path, line=5)
    assert "threshold_sensitivity_per_v" in message


# ----------------------------------------------------------------------------
# Column faults
# ----------------------------------------------------------------------------

def test_missing_column_raises(tmp_path):
    path = variant(tmp_path, "die,x,y,value\n", "die,x,y\n")
    message = map_fault(path, line=6)
    assert "missing value" in message


def test_extra_column_raises(tmp_path):
    path = variant(tmp_path, "die,x,y,value\n", "die,x,y,value,stage\n")
    map_fault(path, line=6)


def test_no_column_line_raises(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text(RING.read_text().partition("die,x,y,value")[0])
    message = map_fault(path)
    assert "column" in message


def test_rows_without_column_line_raise(tmp_path):
    path = variant(tmp_path, "die,x,y,value\n", "")
    map_fault(path, line=6)


def test_no_rows_raises(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text(RING.read_text().partition("w07")[0])
    message = map_fault(path)
    assert "no site rows" in message


# ----------------------------------------------------------------------------
# Row faults
# ----------------------------------------------------------------------------

def test_short_row_raises(tmp_path):
    path = variant(tmp_path, "w07,1,0,499.87", "w07,1,0")
    message = map_fault(path, line=8)
    assert "3 fields" in message


def test_duplicate_site_raises(tmp_path):
    path = variant(tmp_path, "w07,0,1,502.06", "w07,1,0,502.06")
    message = map_fault(path, line=9)
    assert re.search(r"\bline 8\b", message)


def test_non_numeric_value_raises(tmp_path):
    path = variant(tmp_path, "w07,1,0,499.87", "w07,1,0,fast")
    message = map_fault(path, line=8)
    assert "fast" in message


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value_raises(tmp_path, value):
    path = variant(tmp_path, "w03,1,0,497.93", f"w03,1,0,{value}")
    map_fault(path, line=11)


def test_empty_die_name_raises(tmp_path):
    path = variant(tmp_path, "w07,1,0,499.87", " ,1,0,499.87")
    message = map_fault(path, line=8)
    assert "die name" in message


@pytest.mark.parametrize("column", ["1.5", "-1"])
def test_bad_site_index_raises(tmp_path, column):
    path = variant(tmp_path, "w07,1,0,499.87", f"w07,{column},0,499.87")
    message = map_fault(path, line=8)
    assert "site index" in message
