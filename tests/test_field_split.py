# ============================================================================
# test_field_split.py : variance split, its fit and the accuracy study
# ============================================================================

import csv
import math

import numpy as np
import pytest

from derate.cli import main
from derate.field import accuracy
from derate.field.maps import read_map, write_map
from derate.field.split import SplitError, aligned, bessel_family, fit_spatial, split, variances

PENDING = "signoff/pending"


def write_dies(path, dies):
    return write_map(path, [], "V", 100.0, 1.0, 1.0, dies)


# ----------------------------------------------------------------------------
# Dies on common sites
# ----------------------------------------------------------------------------

def test_dies_are_aligned_on_the_first_die_site_order(tmp_path):
    path = write_dies(tmp_path / "m.csv", [("a", [0, 1, 2], [0, 0, 0], [1.0, 2.0, 3.0]),
                                           ("b", [2, 0, 1], [0, 0, 0], [8.0, 3.0, 4.0])])
    x_um, _, values = aligned(read_map(path))
    assert list(x_um) == [0.0, 100.0, 200.0]
    assert values.tolist() == [[1.0, 2.0, 3.0], [3.0, 4.0, 8.0]]


def test_a_single_die_cannot_be_split(tmp_path):
    path = write_dies(tmp_path / "m.csv", [("a", [0, 1, 2], [0, 0, 0], [1.0, 2.0, 3.0])])
    with pytest.raises(SplitError, match="two dies or more"):
        aligned(read_map(path))


def test_a_site_missing_on_one_die_fails(tmp_path):
    path = write_dies(tmp_path / "m.csv", [("a", [0, 1, 2], [0, 0, 0], [1.0, 2.0, 3.0]),
                                           ("b", [0, 1], [0, 0], [3.0, 4.0])])
    with pytest.raises(SplitError, match=r"die b has no value at site \(2, 0\)"):
        aligned(read_map(path))


def test_a_site_only_on_a_later_die_fails(tmp_path):
    path = write_dies(tmp_path / "m.csv", [("a", [0, 1], [0, 0], [1.0, 2.0]),
                                           ("b", [0, 1, 2], [0, 0, 0], [3.0, 4.0, 8.0])])
    with pytest.raises(SplitError, match=r"die b has site \(2, 0\), which die a lacks"):
        aligned(read_map(path))


# ----------------------------------------------------------------------------
# Estimators
# ----------------------------------------------------------------------------

def test_variances_by_hand():
    # All six values 1 2 3 3 4 8: mean 3.5, squares 29.5, total 29.5 / 5 = 5.9.
    # Within: mean of var(1, 2, 3) = 1 and var(3, 4, 8) = 7, so 4; global 1.9.
    # Sites 1 and 2 over the dies: (1, 3) and (2, 4), covariance 2.
    total, within, global_, covariance = variances(np.array([[1.0, 2.0, 3.0], [3.0, 4.0, 8.0]]))
    assert (total, within, global_) == pytest.approx((5.9, 4.0, 1.9))
    assert covariance[0, 1] == pytest.approx(2.0) and covariance[1, 2] == pytest.approx(5.0)


def test_bessel_family_at_three_halves_and_five_halves():
    v = np.array([0.0, 150.0, 600.0])
    b = 1.0 / 300.0
    assert bessel_family(v, b, 1.5) == pytest.approx(np.exp(-b * v), rel=1e-12)
    assert bessel_family(v, b, 2.5) == pytest.approx((1 + b * v) * np.exp(-b * v), rel=1e-12)


def grid_sites():
    x, y = np.meshgrid(np.arange(6) * 100.0, np.arange(4) * 100.0, indexing="ij")
    return x.ravel(), y.ravel()


def exact_covariance(x_um, y_um, global_, spatial, random):
    h = np.hypot(x_um[:, None] - x_um[None, :], y_um[:, None] - y_um[None, :])
    return global_ + spatial * np.exp(-h / 300.0) + random * np.eye(len(x_um))


def test_fit_recovers_an_exact_covariance():
    x_um, y_um = grid_sites()
    spatial, rate, shape, on_bound, residual = fit_spatial(
        x_um, y_um, exact_covariance(x_um, y_um, 1.0, 0.8, 0.3), 1.0, 1.1)
    assert spatial == pytest.approx(0.8, rel=1e-4)
    assert rate == pytest.approx(1.0 / 300.0, rel=1e-3) and shape == pytest.approx(1.5, rel=1e-3)
    assert on_bound == [] and residual < 1e-10


@pytest.mark.parametrize("within, clipped", [(0.81, False), (0.79, True)])
def test_spatial_variance_is_held_to_the_within_die_variance(within, clipped):
    x_um, y_um = grid_sites()
    spatial, _, _, on_bound, _ = fit_spatial(x_um, y_um, exact_covariance(x_um, y_um, 1.0, 0.8, 0.3), 1.0, within)
    assert spatial <= within
    assert ("spatial variance at the within-die variance" in on_bound) is clipped
    assert spatial == pytest.approx(within if clipped else 0.8, rel=1e-3)


def test_split_parts_add_up_to_the_total():
    x_um, y_um = accuracy.layout(40)
    result = split(x_um, y_um, accuracy.draw_dies(x_um, y_um, 200, 0.1, 3))
    assert result.global_ + result.spatial + result.random == pytest.approx(result.total)


# ----------------------------------------------------------------------------
# Command and accuracy study
# ----------------------------------------------------------------------------

def test_split_command_writes_the_report_and_the_repaired_matrix(tmp_path, capsys):
    x_um, y_um = accuracy.layout(40)
    values = accuracy.draw_dies(x_um, y_um, 30, 0.1, 5)
    columns, rows = np.rint(x_um / 100).astype(int), np.rint(y_um / 100).astype(int)
    path = write_dies(tmp_path / "m.csv", [(f"d{n}", columns, rows, values[n]) for n in range(30)])
    assert main(["field", "split", str(path), "--out", str(tmp_path / "out")]) == 0
    folder = next((tmp_path / "out").iterdir())
    report = (folder / "report.md").read_text()
    assert "nearest correlation matrix" in report and folder.name in report
    lines = [line for line in (folder / "correlation.csv").read_text().splitlines() if not line.startswith("#")]
    matrix = np.array([[float(value) for value in row[1:]] for row in csv.reader(lines[1:])])
    assert matrix.shape == (40, 40) and np.allclose(np.diag(matrix), 1.0)
    assert np.linalg.eigvalsh(matrix)[0] > 0
    assert "variance split" in capsys.readouterr().out


def test_split_command_fails_on_one_die(tmp_path, capsys):
    path = write_dies(tmp_path / "m.csv", [("a", [0, 1, 2], [0, 0, 0], [1.0, 2.0, 3.0])])
    assert main(["field", "split", str(path), "--out", str(tmp_path)]) == 1
    assert "two dies or more" in capsys.readouterr().err


def test_layouts_hold_their_site_counts_on_the_grid():
    for count in accuracy.LAYOUTS:
        x_um, y_um = accuracy.layout(count)
        assert len(set(zip(x_um, y_um))) == count
        assert x_um.max() == 1700.0 and y_um.max() == 1000.0


def row_with(sigma_g, talk):
    return {"sigma_g_mean": sigma_g, "sigma_g_talk": talk, "sigma_s_mean": 0.0, "sigma_s_talk": 1.0,
            "rho_mean": 0.0, "rho_talk": 1.0}


@pytest.mark.parametrize("mean, talk, beyond", [(2.01, 1.0, True), (1.99, 1.0, False), (-2.01, 1.0, True),
                                                (2.01, -1.0, True), (-1.99, -1.0, False)])
def test_beyond_twice_the_talk_in_magnitude(mean, talk, beyond):
    found = accuracy.beyond_talk([row_with(mean, talk)])
    assert (found == [(row_with(mean, talk), "sigma_g")]) is beyond


def test_committed_study_rows_beyond_the_talk_stand_in_pending():
    lines = [line for line in open("reports/split_accuracy.csv").read().splitlines() if not line.startswith("#")]
    rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]
    assert len(rows) == len(accuracy.TALK)
    pending = open(PENDING).read()
    for row, name in accuracy.beyond_talk(rows):
        key = f"study:split-accuracy:{int(row['dies'])}-dies-{int(row['sites'])}-sites-{row['noise']:.0%}"
        assert key in pending, key
        assert f"{name} {row[f'{name}_mean']:+.2f}" in pending.split(key)[1].splitlines()[0]
