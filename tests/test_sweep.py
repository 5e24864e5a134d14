# ============================================================================
# test_sweep.py : deck runs, failures and the deck cache
# ============================================================================

import copy
import hashlib
import json
import re
from pathlib import Path

import pytest

from derate.cells import nldm, sweep
from derate.cells.arcs import arcs_of
from derate.cells.direct import DirectError, direct_deck, direct_values
from derate.cells.driver import Shape
from derate.cells.kit import corner
from derate.cells.nldm import ArcError, arc_deck, arc_values
from derate.cells.spread import threshold_deck
from derate.cells.sweep import (DECKS, Deck, DeckError, Runner, cache_key, gear_text, included_files,
                                ngspice_version, parse_output)

TT = corner("tt")


def cache_entries(runner):
    return [path for path in runner.cache_dir.rglob("*") if path.is_file()]


# ----------------------------------------------------------------------------
# Failing decks
# ----------------------------------------------------------------------------

def test_missing_measurement_raises(runner, nominal_deck):
    lines = nominal_deck.text.splitlines()
    kept = [line for line in lines if not line.strip().startswith("meas tran slew_second")]
    assert len(kept) == len(lines) - 1
    deck = Deck("nand2-without-slew-second", "\n".join(kept) + "\n",
                nominal_deck.expect, nominal_deck.points, dict(nominal_deck.meta))

    with pytest.raises(DeckError, match="nand2-without-slew-second") as error:
        runner.run([deck])

    assert "slew_second" in str(error.value)
    assert cache_entries(runner) == []


def test_ngspice_error_raises(runner, nominal_deck):
    text = nominal_deck.text.replace(" sg13g2_nand2_1\n", " sg13g2_nand2_0\n")
    assert text != nominal_deck.text
    deck = Deck("nand2-unknown-cell", text, nominal_deck.expect, nominal_deck.points,
                dict(nominal_deck.meta))

    with pytest.raises(DeckError, match="nand2-unknown-cell"):
        runner.run([deck])

    assert cache_entries(runner) == []


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def test_second_run_is_a_cache_hit(kit, tmp_path, nominal_deck):
    first = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    rows_first = first.run([nominal_deck])
    assert (first.simulated, first.cached) == (1, 0)
    assert len(cache_entries(first)) == 1
    assert nominal_deck.meta["seconds"] > 0

    second = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    rows_second = second.run([nominal_deck])

    assert (second.simulated, second.cached) == (0, 1)
    assert second.transients == 0
    assert nominal_deck.meta["cached"] is True
    assert rows_second == rows_first
    assert "seconds" not in nominal_deck.meta


def test_cache_key_follows_deck_text(kit, nominal_deck):
    text = nominal_deck.text
    changed = text.replace("cload y 0 0.01p", "cload y 0 0.02p")
    assert sum(a != b for a, b in zip(text, changed)) == 1

    files = included_files(text, (str(kit.models), str(kit.cell_netlist.parent)))
    assert sorted(Path(path).name for path in files) == ["cornerMOSlv.lib", "sg13g2_stdcell.spice"]
    digest = hashlib.sha256()
    for part in (text, ngspice_version(), kit.versions_text(), *(f"{p} {files[p]}" for p in sorted(files))):
        digest.update(part.encode() + b"\0")

    assert cache_key(text, kit) == digest.hexdigest()
    assert cache_key(changed, kit) != cache_key(text, kit)


def test_cache_key_follows_corner_library(kit, tmp_path):
    library = tmp_path / "corners.lib"
    library.write_text(".LIB mos_tt\n  .param sg13g2_lv_nmos_vfbo = 1.0\n"
                       "  .include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n")
    before = cache_key(threshold_deck(kit, library, "mos_tt", TT).text, kit)

    library.write_text(library.read_text().replace("= 1.0", "= 0.95"))
    after = cache_key(threshold_deck(kit, library, "mos_tt", TT).text, kit)

    assert after != before


def test_missing_ngspice_raises(runner, nominal_deck, monkeypatch, tmp_path):
    ngspice_version()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DeckError, match="ngspice is not on PATH"):
        runner.run([nominal_deck])
    assert cache_entries(runner) == []


# ----------------------------------------------------------------------------
# Stalled transients
# ----------------------------------------------------------------------------

STALL_OUTPUT = ('doAnalyses: TRAN:  Timestep too small; time = 2.4908e-08, timestep = 2.5e-24: '
                'trouble with node "vdd#branch"\ntran simulation(s) aborted\n')


@pytest.fixture(scope="module")
def mux2_arc():
    arcs = arcs_of("sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", ("A0", "A1", "S"))
    return next(arc for arc in arcs if arc.pin == "A0" and arc.side_label == "A1&!S")


# The straight ramp of the former decks, a shape that no driver table can hold.
RAMP = Shape((0.0, 1 / 0.6), (0.0, 1.0), "000000000000", "former ramp")


def test_stalled_deck_runs_again_with_gear(kit, tmp_path, mux2_arc, monkeypatch):
    # The kit's threshold span as the decks print it; under the trapezoidal rule and a 2 ps
    # step this deck of the former ramp stops at the end of its falling edge, and 2.8 uV less
    # lets it finish. The driver waveform moves the stall away, so the ramp is put back here.
    # The step rule gives this point 10 ps, under which it finishes, so the step is set here.
    monkeypatch.setattr(nldm, "driver_shape", lambda: RAMP)
    stalled = arc_deck(kit, TT, mux2_arc, 2.5074, 0.3, 0.3, [0.0755328], [1.0], step_ps=2.0)
    neighbour = arc_deck(kit, TT, mux2_arc, 2.5074, 0.3, 0.3, [0.07553], [1.0], step_ps=2.0)
    first = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    rows = first.run([stalled, neighbour])

    assert [stalled.meta["integration"], neighbour.meta["integration"]] == ["gear", "trap"]
    assert first.gear == [stalled.name]
    gear = arc_values(stalled, rows[0], TT.vdd)[0]
    trap = arc_values(neighbour, rows[1], TT.vdd)[0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert gear[name] == pytest.approx(trap[name], rel=1e-3), name

    second = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    assert second.run([stalled]) == rows[:1]
    assert (second.cached, second.gear) == (1, [stalled.name])


def test_fourth_stall_raises(runner, nominal_deck, monkeypatch):
    texts = []
    monkeypatch.setattr(sweep, "ngspice", lambda name, text, *_: texts.append(text) or STALL_OUTPUT)

    with pytest.raises(DeckError, match="stalls under trapezoidal and Gear integration, at its step and at half"):
        runner.run([nominal_deck])

    assert [".option reltol=1e-4 abstol=1e-10 method=gear" in text for text in texts] == [False, True, False, True]
    # the step as the deck writes it, and half of it
    step = re.search(r"tran (\S+)p ", texts[0]).group(1)
    half = f"{float(step) / 2:.6g}"
    for text in texts[2:]:
        assert f"tran {half}p " in text and f" 0 {half}p" in text
    assert f"tran {step}p " in texts[1]
    assert cache_entries(runner) == []


def test_deck_that_stalls_twice_runs_at_half_the_step(kit, tmp_path, nominal_deck, monkeypatch):
    # the first two runs stall before any measurement; the third, at half the step, runs ngspice
    real, texts = sweep.ngspice, []

    def stalls_twice(name, text, *rest):
        texts.append(text)
        return STALL_OUTPUT if len(texts) < 3 else real(name, text, *rest)

    monkeypatch.setattr(sweep, "ngspice", stalls_twice)
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    rows = runner.run([nominal_deck])
    assert nominal_deck.meta["integration"] == "half step" and len(texts) == 3
    assert runner.gear == [f"{nominal_deck.name} (half step)"] and rows[0][0]["delay_first"] > 0


def test_half_step_refuses_a_deck_without_a_tran_line(nominal_deck):
    broken = copy.copy(nominal_deck)
    broken.text = nominal_deck.text.replace("tran ", "trans ")
    with pytest.raises(DeckError, match="no tran line"):
        sweep.half_step_text(broken)


def test_stall_after_the_last_measurement_keeps_the_rows(kit, runner, nominal_deck, monkeypatch):
    texts = []
    real = sweep.ngspice

    def stalled_at_the_end(name, text, *rest):
        texts.append(text)
        return real(name, text, *rest) + STALL_OUTPUT

    monkeypatch.setattr(sweep, "ngspice", stalled_at_the_end)
    rows = runner.run([nominal_deck])

    assert len(texts) == 1 and nominal_deck.meta["integration"] == "trap"
    assert runner.gear == []
    assert set(rows[0][0]) == set(nominal_deck.expect)


def test_stalled_deck_without_option_line_raises(runner, nominal_deck, monkeypatch):
    text = nominal_deck.text.replace(".option reltol=1e-4 abstol=1e-10\n", "")
    assert text != nominal_deck.text
    deck = Deck("nand2-without-options", text, nominal_deck.expect, nominal_deck.points,
                dict(nominal_deck.meta))
    monkeypatch.setattr(sweep, "ngspice", lambda *_: STALL_OUTPUT)

    with pytest.raises(DeckError, match="no .option line"):
        runner.run([deck])


def test_gear_goes_on_the_first_option_line_only(nominal_deck):
    deck = Deck("two-option-lines", nominal_deck.text.replace(
        ".option reltol=1e-4 abstol=1e-10\n", ".option reltol=1e-4 abstol=1e-10\n.option gmin=1e-12\n"),
        nominal_deck.expect)

    text = gear_text(deck)

    assert ".option reltol=1e-4 abstol=1e-10 method=gear\n.option gmin=1e-12\n" in text
    assert text.count("method=gear") == 1


def test_cache_entry_without_integration_is_simulated_again(kit, tmp_path, nominal_deck):
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    rows = runner.run([nominal_deck])
    [entry] = cache_entries(runner)
    entry.write_text(json.dumps({"deck": nominal_deck.name, "rows": rows[0]}))

    again = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    assert again.run([nominal_deck]) == rows
    assert (again.simulated, again.cached) == (1, 0)
    assert json.loads(entry.read_text())["integration"] == "trap"


def test_garbled_cache_entry_fails(kit, tmp_path, nominal_deck):
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    runner.run([nominal_deck])
    [entry] = cache_entries(runner)
    entry.write_text('{"deck": "cut short", "rows": [')

    again = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    with pytest.raises(DeckError, match="not readable JSON"):
        again.run([nominal_deck])


def test_every_finished_deck_is_cached_when_another_fails(kit, tmp_path, nominal_deck):
    broken = Deck("nand2-unknown-cell", nominal_deck.text.replace(" sg13g2_nand2_1\n", " sg13g2_nand2_0\n"),
                  nominal_deck.expect, nominal_deck.points, dict(nominal_deck.meta))
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=2)

    with pytest.raises(DeckError, match="nand2-unknown-cell"):
        runner.run([broken, nominal_deck])

    assert len(cache_entries(runner)) == 1


# ----------------------------------------------------------------------------
# Point blocks
# ----------------------------------------------------------------------------

# Two points of a nand2_1 A arc deck and of an inv_8 gate-source direct deck, as ngspice
# printed them. A test that needs an unsettled point changes the first.
ARC_POINTS = [
    {"k": 0, "dv": 0.0, "ls": 1.0, "delay_first": 9.842026e-11, "delay_second": 8.265516e-11,
     "slew_first": 7.14719e-11, "slew_second": 5.751894e-11, "settle_first": 2.171901e-07, "settle_second": 1.2},
    {"k": 1, "dv": 0.02, "ls": 1.0, "delay_first": 1.025033e-10, "delay_second": 8.544275e-11,
     "slew_first": 7.394606e-11, "slew_second": 5.838848e-11, "settle_first": 1.474633e-07, "settle_second": 1.2},
]
ARC_MEASURES = ("delay_first", "delay_second", "slew_first", "slew_second", "settle_first", "settle_second")
DIRECT_POINTS = [
    {"offset": -0.04, "level_start": 1.2, "level_first": 1.2808e-07, "level_second": 1.2,
     "delay_first": 5.530419e-11, "slew_first": -3.642625e-11, "delay_second": 5.882834e-11,
     "slew_second": 4.392798e-11},
    {"offset": 0.04, "level_start": 1.2, "level_first": 2.600788e-08, "level_second": 1.2,
     "delay_first": 6.608617e-11, "slew_first": -3.661011e-11, "delay_second": 6.954636e-11,
     "slew_second": 4.408791e-11},
]
DIRECT_MEASURES = ("level_start", "level_first", "level_second", "delay_first", "slew_first",
                   "delay_second", "slew_second")
TRANSIENT_HEAD = """
Circuit: {title}

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2


No. of Data Rows : 1490"""


def transient_output(deck, points, measures, prefix):
    """Batch output of a deck that runs one transient a point, with the meas lines as they
    run and then the point's own print between its markers."""
    lines = ["", "Note: No compatibility mode selected!", ""]
    for number, point in enumerate(points, start=1):
        lines += TRANSIENT_HEAD.format(title=deck.text.splitlines()[0]).splitlines()
        for name in measures:
            level = name.startswith(("settle", "level"))
            crossings = "" if level else " targ=  1.333335e-10 trig=  2.317538e-10"
            lines.append(f"{name:<20}=  {point[name]:e}{crossings}")
        lines.append("@@point")
        lines += [f"{prefix(name, number)}{name} = {point[name]:.10e}" for name in deck.expect]
        lines.append("@@end")
    return "\n".join(lines + ["ngspice-45 done", ""])


def arc_output(deck, points):
    return transient_output(deck, points, ARC_MEASURES,
                            lambda name, number: "const." if name in ("k", "dv", "ls") else f"tran{number}.")


def direct_output(deck, points):
    return transient_output(deck, points, DIRECT_MEASURES, lambda name, number: "")


@pytest.fixture
def arc_pair(kit, nand_arc):
    return arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [0.0, 0.02], [1.0, 1.0])


@pytest.fixture
def direct_pair(kit):
    return direct_deck(kit, TT, "sg13g2_inv_8", "A", {}, 0.1, 0.05, 2.4, [-0.04, 0.04], "gate_source")


def marked_prints(text):
    """For each print line of a deck, whether it lies between an @@point and its @@end."""
    inside, prints = False, []
    for line in text.splitlines():
        word = line.strip()
        if word == "echo @@point":
            assert not inside, line
            inside = True
        elif word == "echo @@end":
            assert inside, line
            inside = False
        elif word.startswith("print ") or word == "${prints}":
            prints.append(inside)
    assert not inside
    return prints


def test_every_printed_point_ends(direct_pair):
    templates = [path for path in sorted(DECKS.glob("*.sp")) if "@@point" in path.read_text()]
    assert len(templates) == 8
    for path in templates:
        text = path.read_text()
        assert text.count("echo @@point") == text.count("echo @@end") == 1, path.name
        assert all(marked_prints(text)), path.name

    assert direct_pair.text.count("echo @@end") == 2
    assert marked_prints(direct_pair.text) == [True, True]


def test_settled_points_each_read_their_own_values(arc_pair, direct_pair):
    rows = parse_output(arc_pair, arc_output(arc_pair, ARC_POINTS))
    assert rows == [{name: float(point[name]) for name in arc_pair.expect} for point in ARC_POINTS]
    values = arc_values(arc_pair, rows, TT.vdd)
    assert [value["cell_fall"] for value in values] == pytest.approx([0.09842026, 0.1025033])

    rows = parse_output(direct_pair, direct_output(direct_pair, DIRECT_POINTS))
    assert [row["level_first"] for row in rows] == [1.2808e-07, 2.600788e-08]
    values = direct_values(direct_pair, rows, TT.vdd)
    assert [value["cell_fall"] for value in values] == pytest.approx([0.05530419, 0.06608617])


def test_an_unsettled_arc_point_fails_before_a_settled_one(arc_pair):
    # Point 1's meas line prints its settled level before point 1's @@point.
    output = arc_output(arc_pair, [{**ARC_POINTS[0], "settle_first": 0.4137}, ARC_POINTS[1]])
    assert output.index("settle_first        =  1.474633e-07") < output.rindex("@@point")

    rows = parse_output(arc_pair, output)
    with pytest.raises(ArcError, match="output at 0.4137 V, not settled to 0 V"):
        arc_values(arc_pair, rows, TT.vdd)


def test_an_unsettled_direct_point_fails_before_a_settled_one(direct_pair):
    output = direct_output(direct_pair, [{**DIRECT_POINTS[0], "level_first": 0.3127}, DIRECT_POINTS[1]])
    assert output.index("level_first         =  2.600788e-08") < output.rindex("@@point")

    rows = parse_output(direct_pair, output)
    with pytest.raises(DirectError, match="output at 0.3127 V has not settled"):
        direct_values(direct_pair, rows, TT.vdd)


@pytest.mark.parametrize("change, message", [
    (lambda output: output.replace("@@end\n", "", 1), "point 0 has no @@end"),
    (lambda output: output[:output.rindex("@@end")], "point 1 has no @@end"),
    (lambda output: "@@end\n" + output, "an @@end after 0 points closes no point"),
    (lambda output: output[:output.rindex("@@point")], "1 of 2 points printed"),
])
def test_a_point_without_its_end_or_a_missing_point_fails(arc_pair, change, message):
    output = arc_output(arc_pair, ARC_POINTS)
    with pytest.raises(DeckError, match=f"deck {arc_pair.name}: {message}"):
        parse_output(arc_pair, change(output))
