# ============================================================================
# test_spread.py : corner spread read from the corner library
# ============================================================================

from pathlib import Path

import pytest

from derate.cells.spread import SpreadError, corner_spread, first_root, threshold_span
from derate.cells.sweep import DeckError, Runner

CASES = Path(__file__).parent / "cases"
WIDE_LIB = CASES / "cornerMOSlv_wide.lib"


# ----------------------------------------------------------------------------
# Spread from the library
# ----------------------------------------------------------------------------

def test_wider_library_gives_wider_span(kit, kit_spread, tmp_path):
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=2)
    wide = corner_spread(kit, runner, corner_lib=WIDE_LIB)

    # mos_tt is the kit's own section, so only the span may move
    for polarity in ("nmos", "pmos"):
        assert wide["threshold_v"]["mos_tt"][polarity] == pytest.approx(
            kit_spread["threshold_v"]["mos_tt"][polarity], abs=1e-6)

    widening_mv = (wide["threshold_span_v"] - kit_spread["threshold_span_v"]) * 1e3
    assert widening_mv > 5.0, (wide["threshold_span_v"], kit_spread["threshold_span_v"])


def test_missing_model_file_raises(kit, runner):
    with pytest.raises(DeckError, match="spread-threshold-mos_tt") as error:
        corner_spread(kit, runner, corner_lib=CASES / "cornerMOSlv_bad_include.lib")

    assert "sg13g2_moslv_mdo.lib" in str(error.value)


def test_relative_corner_library_path(kit, runner, monkeypatch):
    monkeypatch.chdir(CASES)
    spread = corner_spread(kit, runner, corner_lib="cornerMOSlv_wide.lib")

    assert spread["threshold_span_v"] > 0


# ----------------------------------------------------------------------------
# Length root
# ----------------------------------------------------------------------------

def test_first_root_interpolates_crossing():
    scales = [1.0, 1.1, 1.2, 1.3]
    currents = [4.0, 3.0, 2.0, 1.0]

    assert first_root(scales, currents, 2.5) == pytest.approx(0.15)
    assert first_root(scales, currents, 3.0) == pytest.approx(0.1)


def test_first_root_without_crossing():
    scales = [1.0, 1.1, 1.2]

    assert first_root(scales, [4.0, 3.0, 2.0], 1.0) is None
    assert first_root(scales, [4.0, 3.0, 2.0], 5.0) is None
    assert first_root(scales, [1.0, 2.0, 3.0], 1.5) is None


def test_no_length_root_fails_with_both_currents(kit, runner):
    with pytest.raises(SpreadError) as error:
        corner_spread(kit, runner, corner_lib=CASES / "cornerMOSlv_flat.lib")

    message = str(error.value)
    assert "no length root in (0, 0.3]" in message
    assert message.count("uA") == 4 and "NMOS" in message and "PMOS" in message


@pytest.mark.parametrize("shifts, span", [
    ({"mos_ss": {"nmos": 0.060, "pmos": 0.075}, "mos_ff": {"nmos": -0.062, "pmos": -0.071}}, 0.075),
    ({"mos_ss": {"nmos": 0.060, "pmos": 0.071}, "mos_ff": {"nmos": -0.062, "pmos": -0.075}}, 0.075),
    ({"mos_ss": {"nmos": 0.080, "pmos": 0.071}, "mos_ff": {"nmos": -0.062, "pmos": -0.075}}, 0.080),
])
def test_threshold_span_takes_largest_magnitude(shifts, span):
    assert threshold_span(shifts) == pytest.approx(span)


def test_threshold_span_needs_shifts():
    with pytest.raises(SpreadError):
        threshold_span({})
