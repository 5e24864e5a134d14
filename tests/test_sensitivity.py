# ============================================================================
# test_sensitivity.py : length floor of the sweep and the LUT reader
# ============================================================================

import re
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from derate.cells.arcs import arcs_of
from derate.cells.kit import corner
from derate.cells.nldm import sensitivity_axis
from derate.cells.sensitivity import read_lut, sensitivity_decks

CASES = Path(__file__).parent / "cases"
TT = corner("tt")
REFERENCE_UM = Fraction("0.13")
FLOOR_UM     = Fraction("0.12")
SLACK_UM     = Fraction(1, 10 ** 12)
MICRON       = Fraction(1, 10 ** 6)


# ----------------------------------------------------------------------------
# Length floor
# ----------------------------------------------------------------------------

def test_length_axis_stays_above_floor(kit_spread):
    # the slack only admits binary rounding of 0.12 / 0.13, far finer than 0.11999
    for scale in kit_spread["length_axis"]:
        assert Fraction(scale) * REFERENCE_UM >= FLOOR_UM - SLACK_UM, scale

    assert min(kit_spread["length_axis"]) * 0.13 == pytest.approx(0.12, abs=1e-12)


def test_deck_alters_no_length_below_floor(kit, kit_spread):
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    cell = SimpleNamespace(transitions=[0.0186, 0.1, 2.5074], loads=[0.001, 0.01, 0.3], below_index=[])
    decks = sensitivity_decks(kit, TT, arc, cell, kit_spread, 0.3)
    assert len(decks) == 4

    for deck in decks:
        line = re.search(r"^compose scales values (.*)$", deck.text, re.MULTILINE).group(1)
        scales = [Fraction(value) for value in re.findall(r"\(([^)]*)\)", line)]
        factors = {Fraction(value) for value in re.findall(r"^\s*let l_\w+ = (\S+) \* ls$",
                                                             deck.text, re.MULTILINE)}
        assert len(scales) == deck.points
        assert factors == {REFERENCE_UM * MICRON}
        lengths = [REFERENCE_UM * MICRON * scale for scale in scales]
        assert min(lengths) >= (FLOOR_UM - SLACK_UM) * MICRON, min(lengths)


@pytest.mark.parametrize("axis, expected", [
    ([1, 2, 3, 4, 5, 6, 7, 8], [1, 3, 5, 7, 8]),
    ([1, 2, 3, 4, 5, 6, 7], [1, 3, 5, 7]),
    ([1, 2], [1, 2]),
])
def test_sensitivity_axis_takes_every_other_point_and_the_last(axis, expected):
    assert sensitivity_axis(axis) == expected


# ----------------------------------------------------------------------------
# LUT reader
# ----------------------------------------------------------------------------

def test_missing_lut_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_lut(tmp_path / "absent.csv")


def test_wrong_column_raises():
    with pytest.raises(ValueError, match="length_nm"):
        read_lut(CASES / "lut_wrong_column.csv")


def test_non_numeric_value_raises():
    with pytest.raises(ValueError, match="row 3"):
        read_lut(CASES / "lut_bad_value.csv")


def test_nan_value_raises():
    with pytest.raises(ValueError):
        read_lut(CASES / "lut_nan_value.csv")
