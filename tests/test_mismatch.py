# ============================================================================
# test_mismatch.py : per-transistor sigmas from the kit's mismatch library
# ============================================================================

import math
import shutil

import pytest

from derate.cells.kit import Device
from derate.cells.mismatch import MismatchError, read_mismatch, section_files

FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")


def device(model, w_um, l_um=0.13, multiplier=1.0):
    return Device("XN0", "Y", "A", "VSS", "VSS", model, w_um, l_um, multiplier)


@pytest.fixture(scope="module")
def laws(kit):
    return read_mismatch(kit.corner_lib)


def test_nand2_transistor_sigmas_by_hand(laws):
    # 0.0039 / sqrt(0.74 * 0.13) and 0.0022 / sqrt(1.12 * 0.13), as the library's expressions give them
    nmos = laws["sg13_lv_nmos"].sigmas(device("sg13_lv_nmos", 0.74))
    pmos = laws["sg13_lv_pmos"].sigmas(device("sg13_lv_pmos", 1.12))
    assert nmos["delvto"] == pytest.approx(0.0039 / math.sqrt(0.74 * 0.13), rel=1e-12)
    assert nmos["delvto"] == pytest.approx(0.012574, abs=1e-6)
    assert pmos["delvto"] == pytest.approx(0.0057655, abs=1e-6)
    assert nmos["factuo"] == pytest.approx(0.005 / math.sqrt(0.74 * 0.13), rel=1e-12)
    assert pmos["factuo"] == pytest.approx(0.0033 / math.sqrt(1.12 * 0.13), rel=1e-12)
    assert (nmos["w"], nmos["l"], pmos["w"], pmos["l"]) == pytest.approx((4e-9, 2e-9, 4e-9, 2e-9))


def test_multiplier_and_area_scale_the_threshold_sigma(laws):
    law = laws["sg13_lv_nmos"]
    one = law.sigmas(device("sg13_lv_nmos", 0.74))["delvto"]
    assert law.sigmas(device("sg13_lv_nmos", 0.74, multiplier=4.0))["delvto"] == pytest.approx(one / 2)
    assert law.sigmas(device("sg13_lv_nmos", 2.96))["delvto"] == pytest.approx(one / 2)
    assert law.sigmas(device("sg13_lv_nmos", 2.96))["w"] == pytest.approx(4e-9)


def test_section_includes_the_two_mismatch_files(kit):
    assert [path.name for path in section_files(kit.corner_lib, "mos_tt_mismatch")] == list(FILES)


def copied_kit(kit, tmp_path, change=None):
    """A corner library whose mismatch section includes copies of the kit's files, one of them changed."""
    folder = tmp_path / "models"
    folder.mkdir()
    for name in FILES:
        shutil.copy(kit.corner_lib.parent / name, folder / name)
    (folder / "cornerMOSlv.lib").write_text(
        ".LIB mos_tt_mismatch\n" + "".join(f"  .include {name}\n" for name in FILES) + ".ENDL mos_tt_mismatch\n")
    if change:
        name, old, new = change
        text = (folder / name).read_text()
        assert old in text
        (folder / name).write_text(text.replace(old, new))
    return folder / "cornerMOSlv.lib"


def test_copied_library_reads_as_the_kit(kit, tmp_path, laws):
    copied = read_mismatch(copied_kit(kit, tmp_path))
    assert copied["sg13_lv_pmos"].sigmas(device("sg13_lv_pmos", 1.12)) == laws["sg13_lv_pmos"].sigmas(
        device("sg13_lv_pmos", 1.12))


def test_library_without_one_parameter_fails_naming_the_file(kit, tmp_path):
    path = copied_kit(kit, tmp_path, (FILES[0], ".param sg13g2_lv_pmos_factuo_mm  = 0.0033", ""))
    with pytest.raises(MismatchError, match=r"sg13g2_moslv_mod_mismatch.lib: sg13_lv_pmos factuo sigma names "
                                            r"sg13g2_lv_pmos_factuo_mm"):
        read_mismatch(path)


def test_garbled_parameter_fails(kit, tmp_path):
    path = copied_kit(kit, tmp_path, (FILES[0], "sg13g2_lv_nmos_dl_mm      = 2e-9", "sg13g2_lv_nmos_dl_mm = 2e-9x"))
    with pytest.raises(MismatchError, match="sg13g2_lv_nmos_dl_mm"):
        read_mismatch(path)


def test_expression_that_cannot_be_read_fails(kit, tmp_path):
    path = copied_kit(kit, tmp_path, (FILES[1], "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                      "sg13g2_lv_nmos_delvto_mm/exp(m*l*w*1e12)"))
    with pytest.raises(MismatchError, match="sigma names exp"):
        read_mismatch(path)


def test_missing_section_or_included_file_fails(kit, tmp_path):
    path = copied_kit(kit, tmp_path)
    with pytest.raises(MismatchError, match="no section mos_ss_mismatch"):
        read_mismatch(path, "mos_ss_mismatch")
    (path.parent / FILES[0]).unlink()
    with pytest.raises(MismatchError, match="which is missing"):
        read_mismatch(path)
