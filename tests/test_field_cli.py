# ============================================================================
# test_field_cli.py : derate field commands and plots
# ============================================================================

import json
import tomllib

import pytest

from derate.cli import main
from derate.field.card import read_card
from derate.field.maps import read_map, write_map
from derate.plots import error_histogram, variogram_plot

NUGGET_CARD = "tests/cases/field_card_nugget.toml"
DEFAULT_CARD = "cards/field_default_tt.toml"
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def small_map(tmp_path_factory):
    folder = tmp_path_factory.mktemp("field")
    card = folder / "card.toml"
    card.write_text(open(NUGGET_CARD).read().replace("columns               = 18", "columns               = 6")
                    .replace("rows                  = 11", "rows                  = 4"))
    maps = folder / "maps.csv"
    assert main(["field", "synth", str(card), "--dies", "3", "--seed", "12", "--out", str(maps)]) == 0
    return maps, card


def test_synth_writes_the_seed_and_the_dies(small_map):
    maps, _ = small_map
    die_map = read_map(maps)
    assert len(die_map.dies) == 3 and len(die_map.dies[0].value) == 24
    assert any("seed: 12, dies: 3" in line for line in die_map.comments)


def test_fit_writes_card_report_and_plot(small_map, tmp_path, capsys):
    maps, card = small_map
    assert main(["field", "fit", str(maps), "--base", DEFAULT_CARD, "--truth", str(card),
                 "--out", str(tmp_path)]) == 0
    folder = next(tmp_path.iterdir())
    assert folder.name.startswith("run-") and "field-fit" in folder.name
    fitted = read_card(folder / "card.toml")
    assert fitted.kind == "fitted" and fitted.run == folder.name
    assert (fitted.columns, fitted.rows) == (6, 4)
    assert fitted.fields["length"] == read_card(DEFAULT_CARD).fields["length"]
    report = (folder / "report.md").read_text()
    assert folder.name in report and "judges only the shape" in report and "conservative" in report
    assert (folder / "variogram.png").read_bytes()[:8] == PNG
    analysis = json.loads((folder / "report.json").read_text())
    assert len(analysis["joint"]) == 8 and len(analysis["per_die"]) == 12
    assert "chosen" in capsys.readouterr().out


def test_fitted_card_converts_the_nugget_by_the_tile(tmp_path):
    # A ring of 11 stages with -2,000 MHz/V: tau in V is tau / 2000, one cell's sigma is that times sqrt(11).
    values = [100.0, 103.0, 98.5, 101.0, 97.0, 104.0, 99.0, 102.5, 100.5]
    maps = write_map(tmp_path / "ring.csv", [], "MHz", 100.0, 11.0, -2000.0,
                     [("w1", [0, 1, 2, 0, 1, 2, 0, 1, 2], [0, 0, 0, 1, 1, 1, 2, 2, 2], values)])
    assert main(["field", "fit", str(maps), "--base", DEFAULT_CARD, "--out", str(tmp_path / "out")]) == 0
    folder = next((tmp_path / "out").iterdir())
    card = read_card(folder / "card.toml")
    analysis = json.loads((folder / "report.json").read_text())
    chosen = next(row for row in analysis["joint"] if row["nugget"] and row["method"] == "ML"
                  and row["model"] == analysis["chosen"]["model"])
    assert card.fields["threshold"].sigma == pytest.approx(chosen["sigma"] / 2000.0, rel=1e-8)
    assert card.fields["threshold"].nugget == pytest.approx(chosen["tau"] / 2000.0, rel=1e-8)
    assert card.nugget_cell_sigma_v == pytest.approx(chosen["tau"] / 2000.0 * 11 ** 0.5, rel=1e-8)
    assert card.random_used == "kit_mismatch"


def test_check_passes_on_the_committed_cards(capsys):
    assert main(["field", "check", DEFAULT_CARD, NUGGET_CARD]) == 0
    assert "synthesis check passed on 2 card(s)" in capsys.readouterr().out


def test_check_with_too_few_draws_fails(capsys):
    assert main(["field", "check", NUGGET_CARD, "--draws", "20"]) == 1
    assert "synthesis check failed" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["field", "check", "none.toml"], ["field", "fit", "none.csv"],
                                       ["field", "synth", "none.toml", "--dies", "1", "--seed", "1"]])
def test_field_commands_fail_on_a_missing_input(arguments, capsys):
    assert main(arguments) == 1
    assert "none." in capsys.readouterr().err


def test_default_card_names_its_run():
    with open(DEFAULT_CARD, "rb") as stream:
        data = tomllib.load(stream)
    assert data["card"]["kind"] == "default" and data["card"]["run"].startswith("run-")
    assert data["card"]["run"] in open(DEFAULT_CARD).read().splitlines()[1]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_error_histogram_writes_a_png(tmp_path):
    path = error_histogram(tmp_path / "errors.png", [0.1, -0.2, 0.05, 0.3], "length error", "%", "test")
    assert path.read_bytes()[:8] == PNG


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")]])
def test_error_histogram_refuses_empty_or_non_finite_errors(tmp_path, errors):
    with pytest.raises(ValueError, match="length error"):
        error_histogram(tmp_path / "errors.png", errors, "length error", "%", "test")


def test_variogram_plot_without_a_sample_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample variogram"):
        variogram_plot(tmp_path / "v.png", {"map": "m.csv", "sample_variogram": {"gamma": []}}, "test")


def test_fit_sets_the_kit_sigma_of_the_tile_cell_beside_the_nugget(tmp_path):
    # sg13g2_inv_1: NMOS 0.74 um and PMOS 1.12 um at 0.13 um, so 0.0039 / sqrt(0.74 * 0.13) = 12.574 mV
    # and 0.0022 / sqrt(1.12 * 0.13) = 5.7655 mV from the kit's mismatch library.
    values = [100.0, 103.0, 98.5, 101.0, 97.0, 104.0, 99.0, 102.5, 100.5]
    maps = write_map(tmp_path / "ring.csv", [], "MHz", 100.0, 11.0, -2000.0,
                     [("w1", [0, 1, 2, 0, 1, 2, 0, 1, 2], [0, 0, 0, 1, 1, 1, 2, 2, 2], values)])
    assert main(["field", "fit", str(maps), "--base", DEFAULT_CARD, "--cell", "sg13g2_inv_1",
                 "--out", str(tmp_path / "out")]) == 0
    folder = next((tmp_path / "out").iterdir())
    analysis = json.loads((folder / "report.json").read_text())
    sigmas = {row["model"]: row["delvto_sigma_v"] for row in analysis["kit_sigmas"]}
    assert sigmas["sg13_lv_nmos"] * 1e3 == pytest.approx(12.574, abs=1e-3)
    assert sigmas["sg13_lv_pmos"] * 1e3 == pytest.approx(5.7655, abs=1e-3)
    converted = read_card(folder / "card.toml").nugget_cell_sigma_v * 1e3
    report = (folder / "report.md").read_text()
    assert f"| {converted / (sigmas['sg13_lv_nmos'] * 1e3):.3f} |" in report
    assert "sg13g2_inv_1" in report


def test_fit_without_a_cell_says_the_kit_sigma_is_not_set(small_map, tmp_path):
    maps, _ = small_map
    assert main(["field", "fit", str(maps), "--base", DEFAULT_CARD, "--out", str(tmp_path)]) == 0
    report = (next(tmp_path.iterdir()) / "report.md").read_text()
    assert "No cell of the tile was named" in report
