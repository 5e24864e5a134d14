# ============================================================================
# test_kit.py : kit name, kit root and corner library sections
# ============================================================================

from pathlib import Path

import pytest

from derate.cells.kit import Kit, KitError
from derate.cells.spread import corner_spread

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_unknown_kit_name_raises():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_empty_pdk_root_raises(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit(pdk_root=tmp_path)


# ----------------------------------------------------------------------------
# Corner library
# ----------------------------------------------------------------------------

def test_missing_section_raises(kit, runner):
    with pytest.raises(KitError, match="mos_sf"):
        corner_spread(kit, runner, corner_lib=CASES / "cornerMOSlv_no_sf.lib")

    assert runner.simulated == 0
    assert not runner.cache_dir.exists()


def test_missing_corner_library_raises(kit):
    with pytest.raises(KitError, match="no_such.lib"):
        corner_spread(kit, corner_lib="tests/cases/no_such.lib")
