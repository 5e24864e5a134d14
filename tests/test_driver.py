# ============================================================================
# test_driver.py : driver table, edges, generator and signoff file
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from derate.cells.driver import (DRIVER_TABLE, SIGNOFF_FILE, DriverError, driver_deck, driver_points, driver_shape,
                                 pwl_text, read_shape, shares, unit_time)
from derate.cells.kit import corner
from derate.cells.sweep import Deck
from derate.cli import main

CASES = Path(__file__).parent / "cases"
TT = corner("tt")


def crossing(points, level):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if min(value_a, value_b) <= level <= max(value_a, value_b) and value_a != value_b:
            return time_a + (level - value_a) * (time_b - time_a) / (value_b - value_a)
    raise AssertionError(f"edge never crosses {level} V")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edge_at_fifty_picoseconds_of_the_hand_shape():
    shape = read_shape(CASES / "driver_hand.csv")
    assert (shape.times, shape.levels, shape.run) == ((0, 0.6, 1.2, 1.8), (0, 0.3, 0.7, 1), "run-hand")
    assert shape.edge_ps(0.05) == pytest.approx(90.0)

    # 50 ps for each unit of the shape, from 100 ps: points at 100, 130, 160 and 190 ps and
    # 0, 0.36, 0.84 and 1.2 V. 20 % (0.24 V) lies two thirds into 100 to 130 ps, at 120 ps,
    # and 80 % (0.96 V) a third into 160 to 190 ps, at 170 ps, so 50 ps apart.
    rising = shape.edge(100.0, shape.edge_ps(0.05), 0.0, 1.2)
    assert pwl_text(rising) == "100p 0 130p 0.36 160p 0.84 190p 1.2"
    assert crossing(rising, 0.24) == pytest.approx(120.0)
    assert crossing(rising, 0.96) == pytest.approx(170.0)


def test_falling_edge_is_the_mirror():
    shape = read_shape(CASES / "driver_hand.csv")
    rising = shape.edge(100.0, 90.0, 0.0, 1.2)
    falling = shape.edge(100.0, 90.0, 1.2, 0.0)
    assert [time for time, _ in falling] == [time for time, _ in rising]
    assert [level for _, level in falling] == pytest.approx([1.2 - level for _, level in rising], abs=1e-15)
    assert pwl_text(falling) == "100p 1.2 130p 0.84 160p 0.36 190p 0"
    assert crossing(falling, 0.24) - crossing(falling, 0.96) == pytest.approx(50.0)


def test_committed_table_is_a_whole_edge_of_unit_slew():
    shape = driver_shape()
    assert shape.times[0] == 0 and shape.levels[0] == 0 and shape.levels[-1] == 1
    assert unit_time(shape.times, shape.levels) == pytest.approx(1.0, abs=1e-12)
    assert shape.duration == shape.times[-1] > 1.0
    # the committed table is a drawn edge, which no run made, or a simulated edge with its run
    assert re.fullmatch(r"[0-9a-f]{12}", shape.digest)
    assert shape.run.startswith("run-") or shape.run.startswith("none (drawn")
    assert read_shape(DRIVER_TABLE) == shape


# ----------------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("driver_absent.csv", "driver_absent.csv not found"),
    ("driver_no_header.csv", "driver_no_header.csv, line 2: '0,0' where the header time,level belongs"),
    ("driver_garbled.csv", "driver_garbled.csv, line 4: garbled row '0.6;0.3'"),
    ("driver_time_backwards.csv", "driver_time_backwards.csv, line 5: time 0.5 does not follow 0.6"),
    ("driver_level_dips.csv", "driver_level_dips.csv, line 5: level 0.25 does not rise above 0.3, so the shape "
                              "is not monotonic"),
    ("driver_wrong_unit.csv", "driver_wrong_unit.csv, lines 3 to 6: the 20 % to 80 % time is 1.2, not 1"),
    ("driver_first_point.csv", "driver_first_point.csv, line 3: the first point is (0, 0.1), not (0, 0)"),
    ("driver_last_level.csv", "driver_last_level.csv, line 6: the last level is 0.95, not 1"),
    ("driver_two_points.csv", "driver_two_points.csv: 2 points, at least 3 are needed"),
    ("driver_no_run.csv", "driver_no_run.csv: no '# run:' line"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(DriverError, match=re.escape(message)):
        read_shape(CASES / name)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("points", [20, 10, 1, 31.0, True])
def test_a_count_without_0_2_and_0_8_fails(points):
    with pytest.raises(DriverError, match="multiple of 10"):
        shares(points)


def test_deck_measures_every_level_of_the_second_inverter(kit):
    deck = driver_deck(kit, TT, 11, 0.1)
    assert shares(11)[2] == 0.2 and shares(11)[8] == 0.8
    text = deck.text
    assert f".include '{kit.cell_netlist}'" in text and ".subckt" not in text
    assert "vin in 0 pwl(0p 0 50p 0 216.667p 1.2)" in text
    assert "xdriver mid in vdd 0 sg13g2_inv_1" in text and "xdut out mid vdd 0 sg13g2_inv_1" in text
    assert [line for line in text.splitlines() if line.startswith("xload")] == [
        f"xload{number} load{number} out vdd 0 sg13g2_inv_1" for number in range(1, 5)]
    # the ends at 0.2 % and 99.8 % of 1.2 V, the rest at their own share
    assert "meas tran level_0 when v(out)=0.0024 rise=1" in text
    assert "meas tran level_2 when v(out)=0.24 rise=1" in text
    assert "meas tran level_10 when v(out)=1.1976 rise=1" in text
    assert "wrdata" not in text and "write" not in text


def edge_row(seconds, **changes):
    row = {"start_level": 1e-7, "end_level": 1.1999, "input_start": 0.5e-10}
    row.update({f"level_{index}": value for index, value in enumerate(seconds)})
    return {**row, **changes}


def test_crossings_are_shifted_and_scaled_to_the_unit_slew(kit):
    deck = Deck("edge", "", (), 1, {"levels": shares(11), "vdd": 1.2})
    # crossings 10 ps apart from 100 ps, so 20 % to 80 % is 60 ps and each step a sixth
    seconds = [1e-10 + index * 1e-11 for index in range(11)]
    times, unit_ps = driver_points(deck, [edge_row(seconds)])
    assert unit_ps == pytest.approx(60.0)
    assert times == pytest.approx([index / 6 for index in range(11)])

    with pytest.raises(DriverError, match="crossing 4 at 1.3e-10 s does not follow 1.3e-10 s"):
        driver_points(deck, [edge_row(seconds[:4] + seconds[3:10])])
    with pytest.raises(DriverError, match="comes before the input has fallen by 10 %"):
        driver_points(deck, [edge_row(seconds, input_start=1e-10)])
    with pytest.raises(DriverError, match="output at 0.01 V before the edge"):
        driver_points(deck, [edge_row(seconds, start_level=0.01)])


def test_waveform_command_writes_a_table_that_reads_back(kit, tmp_path):
    table, signoff = tmp_path / "driver.csv", tmp_path / "waveform.toml"
    assert main(["waveform", "--points", "11", "--out", str(table), "--signoff", str(signoff),
                 "--runs", str(tmp_path / "runs"), "--cache", str(tmp_path / "cache"), "--workers", "1"]) == 0
    shape = read_shape(table)
    assert shape.levels == tuple(index / 10 for index in range(11))
    assert shape.run.endswith("-tt-waveform-fc08f7")
    assert unit_time(shape.times, shape.levels) == pytest.approx(1.0, abs=1e-12)
    assert f"digest {shape.digest}" in signoff.read_text()
    assert (tmp_path / "runs" / shape.run / "driver.sp").is_file()
    assert main(["waveform", "--points", "20", "--out", str(table)]) == 1


# ----------------------------------------------------------------------------
# Signoff file
# ----------------------------------------------------------------------------

def test_committed_signoff_file_is_the_generator_output_of_the_committed_table(tmp_path):
    written = tmp_path / "derate.waveform.toml"
    assert main(["waveform", "--signoff-only", "--signoff", str(written)]) == 0
    assert written.read_text() == SIGNOFF_FILE.read_text()
    shape = driver_shape()
    assert f"digest {shape.digest}" in written.read_text() and shape.run in written.read_text()


def test_signoff_file_holds_every_point_and_is_included():
    import tomllib
    shape = driver_shape()
    waveform = tomllib.loads(SIGNOFF_FILE.read_text())["models"]["waveform"]
    assert waveform == [[time, level] for time, level in zip(shape.times, shape.levels)]
    configuration = tomllib.loads((SIGNOFF_FILE.parent / "derate.toml").read_text())
    assert configuration["include"] == ["signoff/derate.limits.toml", "signoff/derate.waveform.toml"]


# ----------------------------------------------------------------------------
# The rounded ramp
# ----------------------------------------------------------------------------

def test_rounded_ramp_is_straight_between_its_blends_and_its_slope_has_no_step():
    # blend 0.2: the speed rises as a raised cosine to 0.6 of the swing a unit over 2 * 0.2 / 0.6 = 2/3
    # unit, the straight ramp runs from 2/3 to 5/3, and the mirror to 7/3. At t = 1/3, half the rise,
    # the level is 0.3 * (1/3 - (2/3) / pi), 0.0363380, and level 0.1 lies where the speed is at its
    # steepest change, past half the rise.
    from derate.cells.driver import rounded_ramp
    times, levels = rounded_ramp(41, 0.2)
    assert times[-1] == pytest.approx(7 / 3) and unit_time(times, levels) == pytest.approx(1.0, abs=1e-9)
    # 0.0363380 lies between the levels 0.025 and 0.05, so half the rise lies between their times
    assert times[levels.index(0.025)] < 1 / 3 < times[levels.index(0.05)]
    assert 1 / 3 < times[levels.index(0.1)] < 2 / 3 and rounded_ramp(11, 0.2)[0][-1] == pytest.approx(7 / 3)
    assert times[levels.index(0.5)] == pytest.approx(7 / 6)
    slopes = [(b - a) / (t - s) for s, t, a, b in zip(times, times[1:], levels, levels[1:])]
    # the slope rises to 0.6 of the swing a unit, holds it from 20 % to 80 %, and falls back, the
    # mirror of its rise
    low, high = levels.index(0.2), levels.index(0.8)
    assert slopes[low:high] == pytest.approx([0.6] * (high - low))
    assert all(a < b for a, b in zip(slopes[:low], slopes[1:low + 1]))
    assert slopes == pytest.approx(slopes[::-1])


@pytest.mark.parametrize("blend", [0.0, 0.2001, -0.1])
def test_rounded_ramp_refuses_a_blend_past_its_range(blend):
    from derate.cells.driver import rounded_ramp
    with pytest.raises(DriverError, match="blend"):
        rounded_ramp(41, blend)


def test_committed_table_is_the_drawn_rounded_ramp_when_it_says_so():
    from derate.cells.driver import rounded_table_text
    text = DRIVER_TABLE.read_text()
    if "--rounded-ramp" in text.splitlines()[0]:
        assert text == rounded_table_text(len(driver_shape().times), 0.2)
