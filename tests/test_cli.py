# ============================================================================
# test_cli.py : command line failures
# ============================================================================

from derate.cli import main


def test_report_without_its_json_fails(tmp_path, capsys):
    assert main(["report", str(tmp_path)]) == 1
    assert "no report.json" in capsys.readouterr().err


def test_heldout_of_an_unknown_cell_fails(tmp_path, capsys):
    assert main(["--cache", str(tmp_path), "heldout", "--cells", "sg13g2_nocell_1"]) == 1
    assert "sg13g2_nocell_1" in capsys.readouterr().err


def test_aocv_check_of_a_short_table_fails(capsys):
    assert main(["aocv-check", "tests/cases/aocv_short.txt"]) == 1
    assert "AOCV invariant check failed on tests/cases/aocv_short.txt line" in capsys.readouterr().out


def test_aocv_check_of_a_missing_file_fails(tmp_path, capsys):
    assert main(["aocv-check", str(tmp_path / "absent.aocv")]) == 1
    assert "no such file" in capsys.readouterr().out
